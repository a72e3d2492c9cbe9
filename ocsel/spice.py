"""ngspice plumbing shared by the benches: kit models, .spiceinit, runs.

The kit's `.lib .../combined/sky130.lib.spice <corner>` costs ~6 s per
process; the same section written out as plain `.include`s with absolute
paths gives identical results in a fraction of that (characterization.md).
"""
from __future__ import annotations

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = {  # name -> (process section, temperature C, supply V)
    "tt_025C_1v80": ("tt", 25, 1.80),
    "ss_100C_1v60": ("ss", 100, 1.60),
    "ff_n40C_1v95": ("ff", -40, 1.95),
}


def pdk_root() -> str:
    p = os.environ.get("PDK_ROOT")
    if not p or not os.path.isdir(os.path.join(p, "sky130A")):
        raise SystemExit("PDK_ROOT is not set or holds no sky130A (the kit is needed for simulation)")
    return p


def combined_dir() -> str:
    return os.path.join(pdk_root(), "sky130A/libs.tech/combined")


def models(section: str, outdir: str | None = None) -> str:
    """Path of a flattened model file for a kit .lib section (tt, ss, tt_mm, ...)."""
    outdir = outdir or os.path.join(ROOT, "build/models")
    out = os.path.join(outdir, f"{section}.spice")
    if os.path.exists(out):
        return out
    lib = os.path.join(combined_dir(), "sky130.lib.spice")
    lines, inside = [], False
    for ln in open(lib):
        s = ln.strip()
        if re.fullmatch(rf"\.lib\s+{re.escape(section)}", s, re.I):
            inside = True
            continue
        if inside and re.match(r"\.endl\b", s, re.I):
            break
        if inside:
            m = re.match(r"\.include\s+\"?([^\"\s]+)\"?", s, re.I)
            lines.append(f'.include "{os.path.join(combined_dir(), m.group(1))}"' if m else s)
    if not inside:
        raise SystemExit(f"kit model library has no section '{section}'")
    os.makedirs(outdir, exist_ok=True)
    tmp = f"{out}.{os.getpid()}.tmp"
    with open(tmp, "w") as f:
        f.write(f"* sky130A combined models, section {section}, flattened\n" + "\n".join(lines) + "\n")
    os.replace(tmp, out)
    return out


def spiceinit(rundir: str) -> None:
    """Kit spinit settings plus one thread per process (ngspice's OpenMP default
    of 2 threads oversubscribes parallel runs)."""
    os.makedirs(rundir, exist_ok=True)
    body = open(os.path.join(combined_dir(), "spinit")).read()
    with open(os.path.join(rundir, ".spiceinit"), "w") as f:
        f.write(body + "\nset num_threads=1\n")


def run(deck: str, rundir: str, name: str = "bench", timeout: int = 600) -> str:
    """Run a deck in batch mode; return stdout.  Raises on ngspice failure."""
    spiceinit(rundir)
    path = os.path.join(rundir, f"{name}.sp")
    with open(path, "w") as f:
        f.write(deck)
    p = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=rundir, capture_output=True,
                       text=True, timeout=timeout)
    with open(os.path.join(rundir, f"{name}.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    if p.returncode != 0 or "Simulation interrupted" in p.stdout or "fatal" in p.stderr.lower():
        raise RuntimeError(f"ngspice failed on {path} (see {name}.log)")
    return p.stdout


def subckt_ports(netlist: str, cell: str) -> list[str]:
    txt = open(netlist).read()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)", txt, re.M | re.I)
    if not m:
        raise SystemExit(f"{netlist}: no .subckt {cell}")
    return m.group(1).split()
