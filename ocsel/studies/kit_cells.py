"""The kit's side of a comparison: extraction of kit cells with Magic (into the
run's scratch folder, build/bench/kit_ext by default), LEF sizes and Liberty figures.

The kit layout is measured, never copied into the repository: the extracted
netlists live under the scratch folder only, which is below build/ (ignored by
git, never committed) or outside the repository.
"""
from __future__ import annotations

import os
import re
import subprocess

from .. import spice

ROOT = spice.ROOT
FLOW = os.path.join(ROOT, "flow")
HD = "sky130_fd_sc_hd"


def hd_dir() -> str:
    return os.path.join(spice.kit_dir(), "libs.ref", HD)


def hd_gds() -> str:
    return os.path.join(hd_dir(), "gds", f"{HD}.gds")


def hd_spice() -> str:
    return os.path.join(hd_dir(), "spice", f"{HD}.spice")


def hd_lef() -> str:
    return os.path.join(hd_dir(), "lef", f"{HD}.lef")


def hd_lib(corner: str) -> str:
    return os.path.join(hd_dir(), "lib", f"{HD}__{corner}.lib")


def need_file(path: str, what: str) -> str:
    if not os.path.exists(path):
        raise SystemExit(f"missing {what}: {path}")
    return path


from ..signoff.run import need as need_tool  # noqa: E402  (one tool check for every step)


def default_scratch() -> str:
    return os.path.join(ROOT, "build", "bench", "kit_ext")


def shown(path: str) -> str:
    """A path as a report names it: relative to the repository when inside it."""
    p = os.path.abspath(path)
    return os.path.relpath(p, ROOT) if p.startswith(ROOT + os.sep) else p


def subckt_text(netlist: str, cell: str) -> str:
    """The `.subckt cell ... .ends` block of a SPICE file (continuations kept)."""
    with open(need_file(netlist, "kit SPICE netlist")) as f:
        lines = f.read().splitlines()
    out, inside = [], False
    for ln in lines:
        t = ln.split()
        if not inside and len(t) >= 2 and t[0].lower() == ".subckt" and t[1] == cell:
            inside = True
        if inside:
            out.append(ln)
            if t and t[0].lower() == ".ends":
                return "\n".join(out) + "\n"
    raise SystemExit(f"{netlist}: no '.subckt {cell}'")


def extract(cell: str, scratch: str) -> dict:
    """Extract kit `cell` from the kit GDS with flow/magic_ext.tcl (the script
    our sign-off uses: devices; +C; +RC with extresist), ports named and
    ordered as in the kit SPICE netlist.  Returns {"rc": path, "dir": dir,
    "mode": text}.  Re-extracts when the output is older than its inputs."""
    scratch = os.path.abspath(scratch)
    build = os.path.join(ROOT, "build")
    if (scratch == ROOT or scratch.startswith(ROOT + os.sep)) and not scratch.startswith(build + os.sep):
        raise SystemExit(f"kit scratch folder {scratch} is inside the repository but not below "
                         f"{build}: kit layout must stay out of the committed tree (use --scratch)")
    d = os.path.join(scratch, cell)
    os.makedirs(d, exist_ok=True)
    rc = os.path.join(d, f"{cell}.rc.spice")
    tcl = os.path.join(FLOW, "magic_ext.tcl")
    gds = need_file(hd_gds(), "kit GDS")
    ref = os.path.join(d, f"{cell}.ref.spice")
    ref_text = subckt_text(hd_spice(), cell)
    spice._write_if_changed(ref, ref_text)
    inputs = [gds, tcl, ref]
    fresh = os.path.exists(rc) and all(os.path.getmtime(rc) >= os.path.getmtime(p) for p in inputs)
    mode = ("Magic `flow/magic_ext.tcl` (the sign-off's script): extract all, ext2spice lvs, "
            "cthresh 0, extresist tolerance 10, R+C (`.rc.spice`)")
    if not fresh:
        need_tool("magic")
        rcfile = spice.kit_file("libs.tech/magic/{kit}.magicrc", "Magic rc file")
        env = dict(os.environ, GDS=gds, CELL=cell, REF=ref)
        with open(os.path.join(d, "ext.log"), "w") as log:
            p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, tcl],
                               cwd=d, env=env, stdout=log, stderr=subprocess.STDOUT)
        if p.returncode != 0 or not os.path.exists(rc) or os.path.getmtime(rc) < os.path.getmtime(ref):
            raise RuntimeError(f"Magic extraction of {cell} failed (rc {p.returncode}); see {d}/ext.log")
    return {"rc": rc, "dir": d, "mode": mode}


def lef_size(cell: str, lef: str | None = None):
    """(width, height) um from the MACRO's SIZE in the kit LEF."""
    lef = need_file(lef or hd_lef(), "kit LEF")
    with open(lef) as f:
        text = f.read()
    m = re.search(r"^MACRO\s+" + re.escape(cell) + r"\s*$(.*?)^END\s+" + re.escape(cell),
                  text, re.M | re.S)
    if not m:
        raise SystemExit(f"{lef}: no MACRO {cell}")
    s = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", m.group(1))
    if not s:
        raise SystemExit(f"{lef}: MACRO {cell} has no SIZE")
    return float(s.group(1)), float(s.group(2))


# ---- Liberty: a small reader for one cell group ------------------------------

_TOK = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|\\\n|[^\s{}();:,"]+', re.S)


def _parse_group(toks, i):
    """Parse statements until the matching '}' ; return (list, i)."""
    items = []
    while i < len(toks):
        t = toks[i]
        if t == "}":
            return items, i + 1
        if t == "\\\n":
            i += 1
            continue
        name = t
        i += 1
        if toks[i] == ":":
            j = i + 1
            val = []
            while toks[j] != ";":
                val.append(toks[j])
                j += 1
            items.append((name, "attr", " ".join(v.strip('"') for v in val)))
            i = j + 1
        elif toks[i] == "(":
            j = i + 1
            args = []
            while toks[j] != ")":
                if toks[j] not in (",", "\\\n"):
                    args.append(toks[j].strip('"'))
                j += 1
            j += 1
            if j < len(toks) and toks[j] == "{":
                body, j = _parse_group(toks, j + 1)
                items.append((name, "group", (args, body)))
            else:
                if j < len(toks) and toks[j] == ";":
                    j += 1
                items.append((name, "complex", args))
            i = j
        else:
            raise ValueError(f"liberty parse error near {name!r} {toks[i]!r}")
    return items, i


def lib_cell(lib: str, cell: str) -> list:
    """Parsed body of `cell ("name") { ... }` in a Liberty file."""
    with open(need_file(lib, "kit Liberty")) as f:
        text = f.read()
    m = re.search(r'\bcell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', text)
    if not m:
        raise SystemExit(f"{lib}: no cell {cell}")
    depth, k = 1, m.end()
    while depth:
        c = text[k]
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
        k += 1
    toks = _TOK.findall(text[m.end():k])
    body, _ = _parse_group(toks, 0)
    return body


def _attrs(body):
    return {n: v for n, kind, v in body if kind == "attr"}


def _groups(body, name):
    return [v for n, kind, v in body if kind == "group" and n == name]


def _floats(s: str):
    return [float(x) for x in re.split(r"[,\s]+", s.strip()) if x]


def _table(body):
    """(index_1, index_2, values[i][j]) of a timing/power table group body."""
    cx = {n: v for n, kind, v in body if kind == "complex"}
    i1 = _floats(cx["index_1"][0])
    i2 = _floats(cx["index_2"][0])
    vals = [_floats(r) for r in cx["values"]]
    return i1, i2, vals


def lib_figures(lib: str, cell: str, slew: float, load: float) -> dict:
    """Kit Liberty figures of `cell` at the table point closest to (slew ns, load pF).
    {"area", "leakage_nW", "caps": {pin: pF}, "arcs": {(pin, out, dir): (ns, slew_pt, load_pt)}}
    where delay is the worst over the timing groups of that arc."""
    body = lib_cell(lib, cell)
    a = _attrs(body)
    res = {"area": float(a["area"]), "leakage_nW": float(a["cell_leakage_power"]),
           "caps": {}, "arcs": {}}
    for args, pb in _groups(body, "pin"):
        pin = args[0]
        pa = _attrs(pb)
        if pa.get("direction") == "input":
            res["caps"][pin] = float(pa["capacitance"])
        for _, tb in _groups(pb, "timing"):
            rel = _attrs(tb)["related_pin"]
            for tname, d in (("cell_rise", "rise"), ("cell_fall", "fall")):
                for _, tab in _groups(tb, tname):
                    i1, i2, vals = _table(tab)
                    r = min(range(len(i1)), key=lambda k: abs(i1[k] - slew))
                    c = min(range(len(i2)), key=lambda k: abs(i2[k] - load))
                    key = (rel, pin, d)
                    v = vals[r][c]
                    if key not in res["arcs"] or v > res["arcs"][key][0]:
                        res["arcs"][key] = (v, i1[r], i2[c])
    return res


def lib_area(lib: str, cell: str) -> float:
    return float(_attrs(lib_cell(lib, cell))["area"])
