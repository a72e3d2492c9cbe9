"""ngspice plumbing shared by every bench: flattened kit models, run
directories, netlist ports, runs.

The kit's `.lib .../combined/sky130.lib.spice <corner>` costs ~6 s per
process; the same section written out as plain `.include`s with absolute
paths gives identical results in a fraction of that (characterization.md).
"""
from __future__ import annotations

import os
import re
import subprocess

POWER_PORTS = ("VGND", "VNB", "VPB", "VPWR")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = {  # Liberty corner name -> (model section, temperature C, supply V)
    "tt_025C_1v80": ("tt", 25, 1.80),
    "ss_100C_1v60": ("ss", 100, 1.60),
    "ff_n40C_1v95": ("ff", -40, 1.95),
}


KITS = ("sky130A",)    # the kits whose rules, decks and models Ocsel is written for


def kit(env=None) -> str:
    """The kit's name: $PDK (sky130A when unset); a name Ocsel is not written for
    is refused by name."""
    env = os.environ if env is None else env
    name = env.get("PDK") or KITS[0]
    if name not in KITS:
        raise SystemExit(f"PDK={name}: unknown kit; Ocsel is written for {', '.join(KITS)}")
    return name


def kit_dir(env=None) -> str:
    """$PDK_ROOT/$PDK, which must exist."""
    env = os.environ if env is None else env
    k, r = kit(env), env.get("PDK_ROOT")
    if not r or not os.path.isdir(os.path.join(r, k)):
        raise SystemExit(f"PDK_ROOT={r or '(not set)'} holds no {k} (the kit {k} is needed here)")
    return os.path.join(r, k)


def kit_file(rel: str, what: str = "kit file") -> str:
    """The kit's file rel (below $PDK_ROOT/$PDK; "{kit}" in it stands for the kit's
    name), which must exist."""
    p = os.path.join(kit_dir(), rel.format(kit=kit()))
    if not os.path.exists(p):
        raise SystemExit(f"{what} not found: {p}")
    return p


def pdk_root() -> str:
    kit_dir()
    return os.environ["PDK_ROOT"]


def combined_dir() -> str:
    return os.path.join(kit_dir(), "libs.tech", "combined")


def _write_if_changed(path: str, text: str):
    if os.path.exists(path):
        with open(path) as f:
            if f.read() == text:
                return
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    tmp = f"{path}.{os.getpid()}.tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, path)


def flatten_models(corner: str, workdir: str) -> str:
    """Write section `corner` of combined/sky130.lib.spice as plain .includes with
    absolute paths (`.lib` costs ~6 s per ngspice process; this ~0.3 s).
    Returns the absolute path of workdir/models/<corner>.spice."""
    d = combined_dir()
    src = os.path.join(d, "sky130.lib.spice")
    with open(src) as f:
        lines = f.read().splitlines()
    body, inside, found = [], False, False
    for ln in lines:
        s = ln.strip()
        low = s.lower()
        if not inside:
            if re.fullmatch(r"\.lib\s+" + re.escape(corner.lower()), low):
                inside = found = True
            continue
        if re.fullmatch(r"\.endl(\s+\S+)?", low):
            inside = False
            break
        m = re.match(r"\.include\s+\"?([^\"\s]+)\"?", s, re.I)
        if m:
            p = m.group(1)
            if not os.path.isabs(p):
                p = os.path.normpath(os.path.join(d, p))
            if not os.path.exists(p):
                raise SystemExit(f"{src} [{corner}]: included file {p} does not exist")
            body.append(f'.include "{p}"')
        elif low.startswith(".lib"):
            raise SystemExit(f"{src} [{corner}]: nested .lib is not supported: {s}")
        else:
            body.append(ln)
    if not found:
        raise SystemExit(f"{src}: no section '.lib {corner}'")
    if inside:
        raise SystemExit(f"{src}: section {corner} has no .endl")
    text = f"* section '{corner}' of {src}, flattened by ocsel.char\n" + "\n".join(body) + "\n"
    out = os.path.abspath(os.path.join(workdir, "models", f"{corner}.spice"))
    _write_if_changed(out, text)
    return out


def models(section: str) -> str:
    """Flattened model file of a kit section, shared by all benches of a build."""
    return flatten_models(section, os.path.join(ROOT, "build"))


def spiceinit_text() -> str:
    with open(os.path.join(combined_dir(), "spinit")) as f:
        kit = f.read()
    # ngspice is built with OpenMP and defaults to 2 threads: with parallel
    # processes that oversubscribes the cores badly (OMP_NUM_THREADS is ignored).
    return kit.rstrip("\n") + "\nset num_threads=1\n"


def subckt_ports(netlist: str, cell: str) -> list:
    """Ports of `.subckt cell ...` (continuation lines joined), in order."""
    if not os.path.exists(netlist):
        raise SystemExit(f"missing netlist {netlist}")
    with open(netlist) as f:
        lines = f.read().splitlines()
    for i, ln in enumerate(lines):
        t = ln.split()
        if len(t) >= 2 and t[0].lower() == ".subckt" and t[1] == cell:
            toks = t[2:]
            for nxt in lines[i + 1:]:
                if nxt.startswith("+"):
                    toks += nxt[1:].split()
                else:
                    break
            ports = [p for p in toks if "=" not in p]
            if len(set(ports)) != len(ports):
                raise SystemExit(f"{netlist}: duplicate ports in .subckt {cell}")
            return ports
    raise SystemExit(f"{netlist}: no '.subckt {cell}'")


def port_map(ports, inputs, outputs) -> dict:
    """Port name -> testbench node; every port must be known (connect by name)."""
    m = {}
    for p in ports:
        if p in ("VGND", "VNB"):
            m[p] = "0"
        elif p == "VPWR":
            m[p] = "vpwr"
        elif p == "VPB":
            m[p] = "vpb"
        elif p in inputs or p in outputs:
            m[p] = node(p)
        else:
            raise SystemExit(f"subckt port {p} is neither a power pin nor a cell pin")
    missing = [p for p in (*POWER_PORTS, *inputs, *outputs) if p not in m]
    if missing:
        raise SystemExit(f"subckt lacks ports {missing}")
    return m


def node(pin: str) -> str:
    return "n_" + pin.lower()


def run(deck: str, rundir: str, name: str = "deck", ngspice: str = "ngspice") -> str:
    """Run one batch ngspice process on `deck` in `rundir`; return its stdout."""
    os.makedirs(rundir, exist_ok=True)
    _write_if_changed(os.path.join(rundir, ".spiceinit"), spiceinit_text())
    with open(os.path.join(rundir, f"{name}.sp"), "w") as f:
        f.write(deck)
    p = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=rundir, capture_output=True, text=True)
    with open(os.path.join(rundir, f"{name}.log"), "w") as f:
        f.write(p.stdout)
        f.write("\n---- stderr ----\n")
        f.write(p.stderr)
    if p.returncode != 0 or "Simulation interrupted" in p.stdout:
        tail = "\n".join((p.stdout + p.stderr).splitlines()[-15:])
        raise RuntimeError(f"ngspice failed in {rundir} (rc {p.returncode}):\n{tail}")
    return p.stdout


_MEAS = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)", re.I | re.M)


def results(stdout: str, prefix: str) -> dict:
    """`name = value` lines whose name starts with prefix (meas / print output)."""
    out = {}
    for m in _MEAS.finditer(stdout):
        k = m.group(1).lower()
        if k.startswith(prefix):
            out[k] = float(m.group(2))
    return out


def fnum(x: float) -> str:
    """Number for a SPICE deck: plain repr, deterministic."""
    return repr(float(x))


if __name__ == "__main__":
    print(kit_dir())      # `make tools`: the kit named by $PDK_ROOT and $PDK, or a clear error
