"""Compare the flow spec (flow/spec.toml) with the values the flow uses.

python -m ocsel.flowspec [--spec FILE] [--root DIR] [--build DIR] [--pdk-root DIR]

ROOT (default: this repository) holds the flow's own tables, read from their
files (so that a copy with one value changed can be checked):
  Makefile                          CORNERS (the Liberty corners it builds)
  ocsel/spice.py                    CORNERS (Liberty corner -> section, temp, supply)
  ocsel/lsdl/corners.py             CORNERS (LSDL bench role -> section, temp, supply)
  lib/ocsel__<c>.lib, lib/ocsel_lsdl__<c>.lib
                                    header (nom_*, operating_conditions, voltage_map),
                                    default_max_transition, every input pin's
                                    max_transition, every output's max_capacitance
                                    by drive strength
  flow/designs/<d>/constraint.sdc   clock, period, uncertainty, input/output delay,
                                    input transition, load, max fanout
  BUILD/structures/<s>/constraint.sdc
                                    the same for every test structure of the library
                                    (written from its family module by make block),
                                    against the spec table of its family
  ocsel/block/corners.tcl           block STA: RC corner and derates per Liberty corner
BUILD (default ROOT/build) holds the generated platform/setRC_<rc>.tcl (and
setRC.tcl = nom), compared with the spec's per-layer R and C (the same numbers
are recomputed from the kit's extraction data, $PDK_ROOT/.../sky130A.tech with
the spec's style and variant, and compared too), and block/<d>/signoff/signoff.json,
whose per-corner RC corner and derates (what sta.tcl applied) are compared.  The spec's own cross references
(block corners = Liberty corners, SDC max_fanout = the limit, a spec table for
every design) are checked as well.

Every difference is printed as `FILE: what the file has, spec KEY = value`;
exit status 1 if there is any, else 0.
"""
from __future__ import annotations

import argparse
import glob
import importlib.util
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = os.path.join("flow", "spec.toml")
STA_CORNERS = os.path.join("ocsel", "block", "corners.tcl")
ABS = 1e-9          # ns, V, C, pF: values are written, not computed
REL_RC = 1e-4       # the spec and setRC state R/C to 5 significant digits


class Check:
    def __init__(self, root: str, spec_path: str):
        self.root = root
        self.spec_path = spec_path
        self.diffs: list[str] = []
        self.checked = 0

    def rel(self, path: str) -> str:
        p = os.path.relpath(path, self.root)
        return path if p.startswith("..") else p

    def fail(self, path: str, msg: str):
        self.diffs.append(f"{self.rel(path)}: {msg}")

    def same(self, path: str, what: str, have, key: str, want, rel: float = 0.0) -> bool:
        self.checked += 1
        if isinstance(want, (int, float)) and not isinstance(want, bool):
            ok = have is not None and not isinstance(have, str) and \
                math.isclose(float(have), float(want), rel_tol=rel, abs_tol=0.0 if rel else ABS)
        else:
            ok = have == want
        if not ok:
            self.fail(path, f"{what} = {'absent' if have is None else _fmt(have)}, spec {key} = {_fmt(want)}")
        return ok


def _fmt(v) -> str:
    if isinstance(v, float):
        return f"{v:g}"
    if isinstance(v, (list, tuple, set)):
        return "[" + ", ".join(_fmt(x) for x in v) + "]"
    return str(v)


def _num(s: str):
    try:
        return float(s)
    except ValueError:
        return None


def _load_module(path: str, name: str):
    """A module of the flow loaded from its file (ROOT may be a copy)."""
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


# ---------------------------------------------------------------- spec


def load(path: str) -> dict:
    with open(path, "rb") as f:
        return tomllib.load(f)


def check_spec_self(c: Check, spec: dict, path: str):
    lib = list(spec["liberty"]["corners"])
    blk = list(spec["block"]["corners"])
    c.same(path, "block.corners", sorted(blk), "liberty.corners", sorted(lib))
    for name, b in spec["block"]["corners"].items():
        if b["rc"] not in spec["rc"] or not isinstance(spec["rc"][b["rc"]], dict):
            c.fail(path, f"block.corners.{name}.rc = {b['rc']}, not an RC corner of the spec "
                         f"({', '.join(k for k, v in spec['rc'].items() if isinstance(v, dict))})")
    for key, s in [*((f"sdc.{d}", s) for d, s in spec["sdc"].items()),
                   *((f"structure_sdc.{f}", s) for f, s in spec.get("structure_sdc", {}).items())]:
        c.same(path, f"{key}.max_fanout", s["max_fanout"], "limits.max_fanout", spec["limits"]["max_fanout"])


# ---------------------------------------------------------------- code tables


def check_makefile(c: Check, spec: dict):
    path = os.path.join(c.root, "Makefile")
    m = re.search(r"^CORNERS\s*:?=\s*(.*)$", open(path).read(), re.M)
    have = sorted(m.group(1).split()) if m else None
    c.same(path, "CORNERS", have, "liberty.corners", sorted(spec["liberty"]["corners"]))


def check_spice(c: Check, spec: dict):
    path = os.path.join(c.root, "ocsel", "spice.py")
    table = _load_module(path, "_flowspec_spice").CORNERS
    want = spec["liberty"]["corners"]
    c.same(path, "CORNERS", sorted(table), "liberty.corners", sorted(want))
    for name, w in want.items():
        if name not in table:
            continue
        sec, temp, vdd = table[name]
        key = f"liberty.corners.{name}"
        c.same(path, f"CORNERS[{name!r}] section", sec, f"{key}.section", w["section"])
        c.same(path, f"CORNERS[{name!r}] temperature", temp, f"{key}.temperature", w["temperature"])
        c.same(path, f"CORNERS[{name!r}] supply", vdd, f"{key}.supply", w["supply"])


def check_lsdl(c: Check, spec: dict):
    path = os.path.join(c.root, "ocsel", "lsdl", "corners.py")
    table = {k.role: k for k in _load_module(path, "_flowspec_lsdl_corners").CORNERS}
    want = spec["lsdl_bench"]
    c.same(path, "CORNERS roles", sorted(table), "lsdl_bench", sorted(want))
    for role, w in want.items():
        if role not in table:
            continue
        k, key = table[role], f"lsdl_bench.{role}"
        c.same(path, f"{role} section", k.section, f"{key}.section", w["section"])
        c.same(path, f"{role} temperature", k.temp, f"{key}.temperature", w["temperature"])
        c.same(path, f"{role} supply", k.vdd, f"{key}.supply", w["supply"])


# ---------------------------------------------------------------- Liberty


def _drive(cell: str):
    m = re.search(r"_(\d+)$", cell)
    return int(m.group(1)) if m else None


def check_liberty(c: Check, spec: dict):
    from .char import liberty
    corners = spec["liberty"]["corners"]
    lim = spec["limits"]
    caps = {int(k): v for k, v in lim["max_capacitance"].items()}
    for pattern in spec["liberty"]["files"]:
        found = glob.glob(os.path.join(c.root, pattern.replace("{corner}", "*")))
        pre, post = pattern.split("{corner}")
        have = sorted(os.path.relpath(p, c.root)[len(pre):-len(post) or None] for p in found)
        c.same(os.path.join(c.root, os.path.dirname(pattern)), f"{pattern} corners", have,
               "liberty.corners", sorted(corners))
        for name, w in corners.items():
            path = os.path.join(c.root, pattern.format(corner=name))
            if not os.path.exists(path):
                continue
            key = f"liberty.corners.{name}"
            lib = liberty.read(path)
            f = lambda g, a: _num(g.attr(a)) if g is not None and g.attr(a) is not None else None
            c.same(path, "library", lib.args[0], "(file name)", os.path.basename(path)[:-len(".lib")])
            c.same(path, "nom_process", f(lib, "nom_process"), "liberty.nom_process", spec["liberty"]["nom_process"])
            c.same(path, "nom_temperature", f(lib, "nom_temperature"), f"{key}.temperature", w["temperature"])
            c.same(path, "nom_voltage", f(lib, "nom_voltage"), f"{key}.supply", w["supply"])
            c.same(path, "default_operating_conditions", (lib.attr("default_operating_conditions") or "").strip('"'),
                   "liberty.corners", name)
            oc = (lib.sub("operating_conditions", name) or [None])[0]
            c.same(path, f"operating_conditions ({name}) process", f(oc, "process"),
                   "liberty.nom_process", spec["liberty"]["nom_process"])
            c.same(path, f"operating_conditions ({name}) temperature", f(oc, "temperature"),
                   f"{key}.temperature", w["temperature"])
            c.same(path, f"operating_conditions ({name}) voltage", f(oc, "voltage"), f"{key}.supply", w["supply"])
            vmap = {a[0].strip('"'): _num(a[1]) for k, a in lib.complex if k == "voltage_map" and len(a) == 2}
            for pg, v in (("VPWR", w["supply"]), ("VPB", w["supply"]), ("VGND", 0.0), ("VNB", 0.0)):
                c.same(path, f"voltage_map {pg}", vmap.get(pg), f"{key}.supply" if v else "(ground)", v)
            c.same(path, "default_max_transition", f(lib, "default_max_transition"),
                   "limits.max_transition", lim["max_transition"])
            for cell in lib.sub("cell"):
                cname = cell.args[0]
                for pin in cell.sub("pin"):
                    d = (pin.attr("direction") or "").strip('"')
                    where = f"{cname}/{pin.args[0]}"
                    if d == "input":
                        c.same(path, f"{where} max_transition", f(pin, "max_transition"),
                               "limits.max_transition", lim["max_transition"])
                    elif d == "output" and (pin.sub("timing") or pin.attr("max_capacitance") is not None):
                        drv = _drive(cname)
                        if drv not in caps:
                            c.fail(path, f"{where}: drive strength {drv} has no limits.max_capacitance")
                            continue
                        c.same(path, f"{where} max_capacitance", f(pin, "max_capacitance"),
                               f"limits.max_capacitance.{drv}", caps[drv])


# ---------------------------------------------------------------- SDC


def _words(line: str) -> list[str]:
    """Tcl words at bracket/brace depth 0."""
    out, cur, depth = [], "", 0
    for ch in line:
        if ch in "[{":
            depth += 1
        elif ch in "]}":
            depth -= 1
        if ch.isspace() and depth == 0:
            if cur:
                out.append(cur)
            cur = ""
        else:
            cur += ch
    if cur:
        out.append(cur)
    return out


_WITH_VALUE = {"-name", "-period", "-clock", "-waveform", "-reference_pin", "-pin_load", "-wire_load"}


def parse_sdc(path: str) -> list[tuple[str, dict, list[str]]]:
    """[(command, {option: value or True}, positional words)] of an SDC file."""
    text = re.sub(r"\\\n", " ", open(path).read())
    cmds = []
    for line in text.splitlines():
        line = line.split("#", 1)[0].strip() if not line.lstrip().startswith("#") else ""
        if not line:
            continue
        w = _words(line)
        opts, pos, i = {}, [], 1
        while i < len(w):
            if w[i].startswith("-") and _num(w[i]) is None:
                if w[i] in _WITH_VALUE and i + 1 < len(w):
                    opts[w[i]] = w[i + 1]
                    i += 1
                else:
                    opts[w[i]] = True
            else:
                pos.append(w[i])
            i += 1
        cmds.append((w[0], opts, pos))
    return cmds


def sdc_tables(c: Check, spec: dict, build: str) -> list[tuple[str, str, dict]]:
    """(design, its constraint file, its spec table, the table's key) for every block design of
    flow/designs/ (table sdc.<design>) and every test structure of the library
    (its generated SDC, table structure_sdc.<family>: one per family, so that a
    new variant needs no spec edit)."""
    from . import library
    designs = sorted(os.path.basename(os.path.dirname(p))
                     for p in glob.glob(os.path.join(c.root, "flow", "designs", "*", "config.mk")))
    c.same(os.path.join(c.root, "flow", "designs"), "designs", designs, "sdc", sorted(spec["sdc"]))
    out = [(d, os.path.join(c.root, w["file"]), w, f"sdc.{d}") for d, w in spec["sdc"].items()]
    fams = spec.get("structure_sdc", {})
    have = sorted({s.family for s in library.STRUCTURES.values()})
    c.same(os.path.join(c.root, "ocsel", "structures"), "structure families", have, "structure_sdc", sorted(fams))
    for name, s in library.STRUCTURES.items():
        if s.family in fams:
            out.append((name, os.path.join(build, "structures", name, "constraint.sdc"), fams[s.family],
                        f"structure_sdc.{s.family}"))
    return out


def check_sdc(c: Check, spec: dict, build: str):
    for d, path, w, key in sdc_tables(c, spec, build):
        if not os.path.exists(path):
            c.fail(path, f"missing (spec {key})")
            continue
        cmds = parse_sdc(path)
        clocks = [(o, p) for k, o, p in cmds if k == "create_clock"]
        c.same(path, "create_clock -name", [o.get("-name") for o, _ in clocks], f"{key}.clock", [w["clock"]])
        for o, p in clocks:
            c.same(path, f"create_clock -period (clock {o.get('-name')})", _num(str(o.get("-period"))),
                   f"{key}.period", w["period"])
            port = re.fullmatch(r"\[get_ports\s+\{?(\S+?)\}?\]", p[0]) if p else None
            c.same(path, f"create_clock port (clock {o.get('-name')})", port.group(1) if port else (p[0] if p else ""),
                   f"{key}.clock_port", w["clock_port"])
        for cmd, name in (("set_clock_uncertainty", "uncertainty"), ("set_input_delay", "input_delay"),
                          ("set_output_delay", "output_delay"), ("set_input_transition", "input_transition"),
                          ("set_load", "load"), ("set_max_fanout", "max_fanout")):
            vals = [(_num(p[0]) if p else None, o) for k, o, p in cmds if k == cmd]
            if not vals:
                if name == "uncertainty":          # absent: no uncertainty
                    vals = [(0.0, {})]
                else:
                    c.same(path, cmd, None, f"{key}.{name}", w[name])
                    continue
            for v, o in vals:
                c.same(path, cmd, v, f"{key}.{name}", w[name])
                if "-clock" in o:
                    c.same(path, f"{cmd} -clock", o["-clock"], f"{key}.clock", w["clock"])


# ---------------------------------------------------------------- block STA corners


def check_sta_corners(c: Check, spec: dict):
    path = os.path.join(c.root, STA_CORNERS)
    try:
        from .block import platform
        have = platform.sta_corner_table(path)
    except (OSError, ValueError) as e:
        c.fail(path, str(e))
        return
    want = spec["block"]["corners"]
    c.same(path, "corners", sorted(have), "block.corners", sorted(want))
    for name, w in want.items():
        h = have.get(name)
        if h is None:
            continue
        key = f"block.corners.{name}"
        c.same(path, f"{name} rc", h.get("rc"), f"{key}.rc", w["rc"])
        for k in ("derate_early", "derate_late"):
            c.same(path, f"{name} {k}", _num(h[k]) if k in h else None, f"{key}.{k}", w[k])


def check_signoff(c: Check, spec: dict, build: str):
    """What block STA applied (signoff.json of every block, from sta.tcl's summary)."""
    import json
    want = spec["block"]["corners"]
    from . import library
    for d in [*spec["sdc"], *library.STRUCTURES]:
        path = os.path.join(build, "block", d, "signoff", "signoff.json")
        if not os.path.exists(path):
            c.fail(path, "missing (make block)")
            continue
        sta = json.load(open(path)).get("sta", {})
        c.same(path, "sta corners", sorted(sta), "block.corners", sorted(want))
        for name, w in want.items():
            s = sta.get(name, {})
            key = f"block.corners.{name}"
            c.same(path, f"sta {name} rc", s.get("rc"), f"{key}.rc", w["rc"])
            for k in ("derate_early", "derate_late"):
                c.same(path, f"sta {name} {k}", s.get(k), f"{key}.{k}", w[k])


# ---------------------------------------------------------------- RC corners


def parse_set_rc(path: str) -> tuple[dict, dict]:
    layers, vias = {}, {}
    for ln in open(path):
        m = re.match(r"\s*set_layer_rc\s+-layer\s+(\S+)\s+-resistance\s+(\S+)\s+-capacitance\s+(\S+)", ln)
        if m:
            layers[m.group(1)] = (float(m.group(2)), float(m.group(3)))
        m = re.match(r"\s*set_layer_rc\s+-via\s+(\S+)\s+-resistance\s+(\S+)", ln)
        if m:
            vias[m.group(1)] = float(m.group(2))
    return layers, vias


def _rc_corners(spec: dict) -> dict:
    return {k: v for k, v in spec["rc"].items() if isinstance(v, dict)}


def _compare_rc(c: Check, path: str, rc: str, layers: dict, vias: dict, w: dict, src: str):
    key = f"rc.{rc}"
    c.same(path, f"{src} layers", sorted(layers), f"{key}.layer", sorted(w["layer"]))
    c.same(path, f"{src} vias", sorted(vias), f"{key}.via", sorted(w["via"]))
    for name, lw in w["layer"].items():
        if name in layers:
            c.same(path, f"{src} {name} R (kohm/um)", layers[name][0], f"{key}.layer.{name}.r", lw["r"], REL_RC)
            c.same(path, f"{src} {name} C (pF/um)", layers[name][1], f"{key}.layer.{name}.c", lw["c"], REL_RC)
    for name, r in w["via"].items():
        if name in vias:
            c.same(path, f"{src} {name} R (kohm)", vias[name], f"{key}.via.{name}", r, REL_RC)


def check_set_rc(c: Check, spec: dict, platdir: str):
    for rc, w in _rc_corners(spec).items():
        for f in ([f"setRC_{rc}.tcl"] + (["setRC.tcl"] if rc == "nom" else [])):
            path = os.path.join(platdir, f)
            if not os.path.exists(path):
                c.fail(path, f"missing (the platform's RC corner {rc}: python -m ocsel.block.platform)")
                continue
            layers, vias = parse_set_rc(path)
            _compare_rc(c, path, rc, layers, vias, w, "set_layer_rc")


def check_kit_rc(c: Check, spec: dict, pdk_root: str):
    from .block import platform
    src = spec["rc"]["source"]
    c.same(c.spec_path, "rc.source", src, "(the platform's Magic technology file)",
           f"$PDK_ROOT/{platform.magic_tech()}")
    c.same(c.spec_path, "rc.style", spec["rc"]["style"], "(the platform's extraction style)",
           "ngspice")
    path = src.replace("$PDK_ROOT", pdk_root)
    code = os.path.join(c.root, "ocsel", "block", "platform.py")
    for rc, w in _rc_corners(spec).items():
        variant = w["variant"]
        c.same(code, f"RC_CORNERS[{rc!r}]", f"({platform.RC_CORNERS.get(rc, '?')})", f"rc.{rc}.variant", variant)
        try:
            got = platform.wire_rc(pdk_root, variant=variant.strip("()"))
        except SystemExit as e:
            c.fail(path, str(e))
            continue
        layers = {k: v for k, v in got.items() if isinstance(v, tuple)}
        vias = {k: v for k, v in got.items() if not isinstance(v, tuple)}
        _compare_rc(c, path, rc, layers, vias, w, f"recomputed ngspice{variant}")


# ---------------------------------------------------------------- all


def check(spec_path: str, root: str, build: str, pdk_root: str) -> Check:
    c = Check(root, spec_path)
    spec = load(spec_path)
    check_spec_self(c, spec, spec_path)
    check_makefile(c, spec)
    check_spice(c, spec)
    check_lsdl(c, spec)
    check_liberty(c, spec)
    check_sdc(c, spec, build)
    check_sta_corners(c, spec)
    check_signoff(c, spec, build)
    check_set_rc(c, spec, os.path.join(build, "platform"))
    check_kit_rc(c, spec, pdk_root)
    return c


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--root", default=ROOT)
    ap.add_argument("--spec", help="default ROOT/flow/spec.toml")
    ap.add_argument("--build", help="the build: BUILD/platform, BUILD/block (default ROOT/build)")
    ap.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    a = ap.parse_args(argv)
    root = os.path.abspath(a.root)
    c = check(os.path.abspath(a.spec or os.path.join(root, SPEC)), root,
              os.path.abspath(a.build or os.path.join(root, "build")), a.pdk_root)
    for d in c.diffs:
        print(d)
    print(f"flow spec: {c.checked} values compared, {len(c.diffs)} differ{'' if c.diffs else ' (none)'}")
    return 1 if c.diffs else 0


if __name__ == "__main__":
    sys.exit(main())
