"""Sign off a routed block: the gate every block passes.

python -m ocsel.block.signoff DESIGN [--build DIR] [--gds PATH] [--out DIR] [--no-png]

Inputs: the ORFS results of DESIGN (6_final.gds, 6_final.odb, 6_final.sdc) in
BUILD/block/DESIGN/orfs; --gds signs off another GDS (a damaged copy) against
the same database.  Steps (independent ones run concurrently):
  layers   every GDS layer/datatype is one our cells or the platform's DEF map
           write (routing that lands on an unmapped layer, notes G1, is refused)
  magic    Magic full DRC (flow/magic_drc.tcl): zero
  klayout  the kit's sky130A_mr.drc with feol, beol, offgrid: zero
  lvs      Magic extraction of the GDS against the flow's power-pin netlist
           (write_verilog -include_pwr_gnd) with cells/<cell>/<cell>.spice as
           cell netlists, netgen, ocsel.signoff.lvs strict verdict
  lvs_hand a test structure (library.STRUCTURES) also against its hand schematic
           cells/DESIGN/DESIGN.spice (its rails named as the platform's global
           connections name them, pdn.tcl): the routed block is the circuit that
           was drawn by hand, not only the one the flow was given
  kept     a structural netlist fed in under protection comes out unchanged
  cells    every instance is an Ocsel cell; the design's required cells are used;
           with OCSEL_USE_EVERY_CELL every logic cell of the library is used;
           taps and fills are placed
  sta      OpenSTA per Liberty corner, each with the parasitics (estimated from
           placement) of its RC corner and its early/late derates (corners.tcl);
           at every corner: setup and hold met, no slew, capacitance or fanout
           violation
  loops    no combinational loop that OpenSTA breaks by itself: every arc it
           disables as "loop" (report_disabled_edges) is disabled by the SDC
           (set_disable_timing); the arcs the SDC disables are recorded as not timed
Writes OUT/signoff.json (default BUILD/block/DESIGN/signoff) and, unless
--no-png, BUILD/block/DESIGN/block.png; exits 1 naming every failed step.
"""
from __future__ import annotations

import argparse
import collections
import concurrent.futures as cf
import json
import os
import re
import subprocess
import sys
import time

import klayout.db as kdb

from ..signoff import lvs, run as cellrun
from . import designs, flow, netlist, platform

HERE = os.path.dirname(os.path.abspath(__file__))
TT = platform.TT

def _timed(fn, *a):
    t0 = time.time()
    r = fn(*a)
    return r, round(time.time() - t0, 1)

# ---------------------------------------------------------------- layers

def allowed_layers(cells: dict) -> set:
    ok = set()
    for g in cells["gds"].values():
        ly = kdb.Layout()
        ly.read(g)
        ok |= {(ly.get_info(i).layer, ly.get_info(i).datatype) for i in ly.layer_indexes()}
    for entry in platform.layer_map():
        l, d = entry.split(":")[1].strip().split("/")
        ok.add((int(l), int(d)))
    return ok

def layer_check(gds: str, top: str, cells: dict) -> dict:
    ly = kdb.Layout()
    ly.read(gds)
    tops = [c.name for c in ly.top_cells()]
    if tops != [top]:
        return {"pass": False, "problems": [f"top cells {tops}, expected [{top}]"]}
    cell = ly.top_cell()
    ok = allowed_layers(cells)
    probs, counts = [], {}
    for i in ly.layer_indexes():
        info = ly.get_info(i)
        n = sum(1 for _ in cell.begin_shapes_rec(i))
        if not n:
            continue
        key = (info.layer, info.datatype)
        counts[f"{info.layer}/{info.datatype}"] = n
        if key not in ok:
            probs.append(f"{n} shapes on {info.layer}/{info.datatype}, a layer neither our cells nor "
                         "the platform's DEF map write")
    own = {f"{ly.get_info(i).layer}/{ly.get_info(i).datatype}": cell.shapes(i).size()
           for i in ly.layer_indexes()}
    for lay in ("met1", "met2"):
        l, d = platform.gds_of(lay)
        if not own.get(f"{l}/{d}"):
            probs.append(f"no routing on {lay} ({l}/{d}) in the top cell")
    return {"pass": not probs, "problems": probs, "shapes": counts}

# ---------------------------------------------------------------- database

def block_db(res: str, out: str, cells: dict, platdir: str) -> dict:
    os.makedirs(out, exist_ok=True)
    for f in ["pg.v", "sta.v", "db.txt"] + [f"block_{rc}.spef" for rc in platform.RC_CORNERS]:
        if os.path.exists(os.path.join(out, f)):
            os.remove(os.path.join(out, f))
    env = dict(os.environ, ODB=os.path.join(res, "6_final.odb"), SDC=os.path.join(res, "6_final.sdc"),
               LIB=cells["corners"][TT], RC_DIR=platdir, OUT=out,
               FILLS=" ".join(cells["fills"]), TAP=cells["tap"])
    with open(os.path.join(out, "block_db.log"), "w") as log:
        subprocess.run(["openroad", "-no_init", "-exit", os.path.join(HERE, "block_db.tcl")], env=env,
                       stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, cwd=out)
    if not os.path.exists(os.path.join(out, "db.txt")):
        raise RuntimeError(f"block_db.tcl wrote nothing (see {out}/block_db.log)")
    db = {"insts": []}
    for ln in open(os.path.join(out, "db.txt")):
        t = ln.split()
        if t[0] in ("die", "core"):
            db[t[0]] = [float(x) for x in t[1:5]]
        elif t[0] == "rows":
            db["rows"], db["sites"] = int(t[1]), int(t[2])
        elif t[0] == "inst":
            db["insts"].append((t[1], t[2], float(t[3]), float(t[4])))
    return db

def cell_use(db: dict, cells: dict, cfg: dict) -> dict:
    count = collections.Counter(m for _, m, _, _ in db["insts"])
    probs = []
    foreign = sorted(m for m in count if m not in cells["cells"])
    if foreign:
        probs.append(f"cells that are not Ocsel cells: {foreign}")
    req = cfg.get("OCSEL_REQUIRED_CELLS", "").split()
    unused = [c for c in req if not count.get(c)]
    if unused:
        probs.append(f"required cells unused: {unused}")
    if cfg.get("OCSEL_USE_EVERY_CELL") == "1":
        unused = [c for c in cells["logic"] if c not in cells["no_liberty"] and not count.get(c)]
        if unused:
            probs.append(f"logic cells of the library missing from the block: {unused}")
    if not count.get(cells["tap"]):
        probs.append("no tap cell placed")
    if not any(count.get(f) for f in cells["fills"]):
        probs.append("no fill cell placed")
    area = collections.Counter()
    for _, m, w, h in db["insts"]:
        area[m] += w * h
    die = db["die"]
    core = db["core"]
    core_a = (core[2] - core[0]) * (core[3] - core[1])
    placed = sum(a for m, a in area.items() if m not in cells["fills"])
    logic = sum(a for m, a in area.items() if m in cells["logic"])
    return {"pass": not probs, "problems": probs,
            "count": {c: count.get(c, 0) for c in cells["cells"]} | {m: count[m] for m in foreign},
            "instances": sum(count.values()),
            "die_um": [round(die[2] - die[0], 3), round(die[3] - die[1], 3)],
            "die_area_um2": round((die[2] - die[0]) * (die[3] - die[1]), 2),
            "core_area_um2": round(core_a, 2),
            "logic_area_um2": round(logic, 2),
            "utilisation": round(placed / core_a, 4) if core_a else None,
            "logic_utilisation": round(logic / core_a, 4) if core_a else None,
            "rows": db["rows"], "sites": db["sites"]}

def netlist_kept(db: dict, cfg: dict) -> dict:
    """A structural netlist fed in whole under protection (SYNTH_NETLIST_FILES with
    PROTECT_INSTANCES = *) must come out with every instance, on the same master."""
    files = cfg.get("SYNTH_NETLIST_FILES", "").split()
    if not files or cfg.get("PROTECT_INSTANCES", "").strip() != "*":
        return {"pass": True, "checked": 0, "problems": []}
    want = {}
    for f in files:
        _, insts = netlist.parse(f, cfg["DESIGN_NAME"])
        want |= {name: cell for cell, name, _ in insts}
    have = {name: m for name, m, _, _ in db["insts"]}
    probs = [f"{n} ({c}) is {have.get(n, 'gone')}" for n, c in sorted(want.items()) if have.get(n) != c]
    return {"pass": not probs, "checked": len(want), "problems": probs[:20]}


# ---------------------------------------------------------------- LVS

def run_lvs(gds: str, top: str, pg: str, out: str) -> dict:
    ext = os.path.join(out, "ext")
    os.makedirs(ext, exist_ok=True)
    lay = os.path.join(ext, f"{top}.spice")
    if os.path.exists(lay):
        os.remove(lay)
    cellrun.magic(os.path.join(HERE, "magic_ext.tcl"), ext, {"GDS": gds, "TOP": top, "OUT": lay, "MODE": "lvs"},
                  "ext.log")
    if not os.path.exists(lay):
        return {"pass": False, "problems": [f"Magic extraction wrote no netlist (see {ext}/ext.log)"]}
    sch = os.path.join(out, f"{top}.schematic.spice")
    info = netlist.to_spice(pg, top, sch)
    probs = lvs.run(lay, sch, top, os.path.join(out, "lvs"))
    return {"pass": not probs, "problems": probs, "summary": _lvs_summary(out, "lvs"), "schematic": info}

def global_nets(platdir: str) -> dict:
    """{cell pin: block net} of the platform's add_global_connection lines (pdn.tcl)."""
    out = {}
    for m in re.finditer(r"add_global_connection\s+-net\s+\{?(\w+)\}?.*?-pin_pattern\s+\{?\^?(\w+)\$?\}?",
                         open(os.path.join(platdir, "pdn.tcl")).read()):
        out[m.group(2)] = m.group(1)
    return out


def hand_schematic(hand: str, top: str, out: str, platdir: str) -> dict:
    """The hand schematic of a structure for netgen: the schematics of the cells
    it instantiates, then its .subckt with the rail nets renamed as the platform
    connects them (VPWR -> VDD, VGND -> VSS)."""
    from ..structures import check
    ports, insts = check.read_spice(hand, top)
    ren = global_nets(platdir)
    for r in ("VPWR", "VGND"):
        if r not in ren:
            raise SystemExit(f"{platdir}/pdn.tcl connects no {r}")
    cells = sorted({c for c, _, _ in insts})
    L = [f"* {top}: hand schematic {os.path.relpath(hand, designs.ROOT)}, rails renamed "
         + ", ".join(f"{k} -> {v}" for k, v in ren.items()) + " (ocsel.block.signoff)"]
    for c in cells:
        L.append(open(os.path.join(designs.ROOT, "cells", c, f"{c}.spice")).read().rstrip())
    L.append(f".subckt {top} " + " ".join(ren.get(p, p) for p in ports))
    for c, i, pins in insts:
        order = spice_ports(c)
        L.append(f"X{i} " + " ".join(ren.get(pins[p], pins[p]) if pins[p] in ("VPWR", "VGND") else pins[p]
                                     for p in order) + f" {c}")
    L.append(".ends")
    with open(out, "w") as f:
        f.write("\n".join(L) + "\n")
    return {"instances": len(insts), "cells": cells}


def spice_ports(cell: str) -> list:
    from ..spice import subckt_ports
    return subckt_ports(os.path.join(designs.ROOT, "cells", cell, f"{cell}.spice"), cell)


def run_hand_lvs(design: str, top: str, out: str, platdir: str, hand: str | None = None) -> dict:
    """LVS of the extracted routed block (run_lvs's ext/TOP.spice) against the hand
    schematic cells/DESIGN/DESIGN.spice (or `hand`); required for a test structure."""
    hand = hand or os.path.join(designs.ROOT, "cells", design, f"{design}.spice")
    if not designs.is_structure(design):
        return {"pass": True, "checked": False, "problems": [], "why": "not a test structure"}
    if not os.path.exists(hand):
        return {"pass": False, "checked": False, "problems": [f"hand schematic {hand} missing"]}
    lay = os.path.join(out, "ext", f"{top}.spice")
    if not os.path.exists(lay):
        return {"pass": False, "checked": False, "problems": ["no extracted layout netlist"]}
    sch = os.path.join(out, f"{top}.hand.spice")
    info = hand_schematic(hand, top, sch, platdir)
    probs = lvs.run(lay, sch, top, os.path.join(out, "lvs_hand"))
    return {"pass": not probs, "checked": True, "problems": probs, "schematic": info,
            "summary": _lvs_summary(out, "lvs_hand")}


def _lvs_summary(out: str, base: str) -> str:
    txt = "".join(open(os.path.join(out, f)).read() for f in (f"{base}.out", f"{base}.log")
                  if os.path.exists(os.path.join(out, f)))
    m = re.findall(r"Circuit 1 contains (\d+) devices, Circuit 2 contains (\d+) devices\.\s*\n"
                   r"Circuit 1 contains (\d+) nets,\s+Circuit 2 contains (\d+) nets", txt)
    if not m:
        return ""
    d1, d2, n1, n2 = m[-1]
    return f"{d1}/{d2} instances, {n1}/{n2} nets"


# ---------------------------------------------------------------- STA

def parse_path(rpt: str) -> dict:
    txt = open(rpt).read() if os.path.exists(rpt) else ""
    out = {}
    for k, pat in (("startpoint", r"Startpoint: (.*)"), ("endpoint", r"Endpoint: (.*)"),
                   ("arrival", r"([-\d.]+)\s+data arrival time"), ("slack", r"([-\d.]+)\s+slack")):
        m = re.search(pat, txt)
        if m:
            out[k] = m.group(1).strip()
    out["cells"] = re.findall(r"\s\S+/\S+ \((ocsel__\w+)\)", txt)
    return out

def run_sta(corner: str, lib: str, top: str, work: str, sdc: str) -> dict:
    """One Liberty corner; sta.tcl takes its RC corner (work/block_<rc>.spef) and
    derates from corners.tcl."""
    base = os.path.join(work, corner)
    for ext in (".sum", ".max.rpt", ".min.rpt", ".limits.rpt", ".disabled"):
        if os.path.exists(base + ext):
            os.remove(base + ext)
    env = dict(os.environ, CORNER=corner, LIB=lib, VERILOG=os.path.join(work, "sta.v"), TOP=top,
               SDC=sdc, SPEF_DIR=work, OUT=base)
    with open(base + ".log", "w") as log:
        subprocess.run(["sta", "-no_init", "-exit", os.path.join(HERE, "sta.tcl")], env=env,
                       stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, cwd=work)
    if not os.path.exists(base + ".sum"):
        return {"error": f"OpenSTA wrote no summary (see {base}.log)"}
    r = {}
    for ln in open(base + ".sum"):
        k, v = ln.split()
        r[k] = v if k == "rc" else float(v) if "." in v or "e" in v else int(v)
    r["critical"] = parse_path(base + ".max.rpt")
    r["critical_hold"] = parse_path(base + ".min.rpt")
    if os.path.exists(base + ".disabled"):
        r["disabled"] = parse_disabled(open(base + ".disabled").read())
    return r


def parse_disabled(text: str) -> list[dict]:
    """report_disabled_edges: `inst from to why[, why]` (or `inst from to why` with a
    library cell arc) -> [{"inst", "from", "to", "why": [...]}]."""
    out = []
    for ln in text.splitlines():
        t = ln.split(None, 3)
        if len(t) == 4:
            out.append({"inst": t[0], "from": t[1], "to": t[2],
                        "why": [w.strip() for w in t[3].split(",") if w.strip()]})
    return out


def loop_check(sta: dict) -> dict:
    """At every corner that ran: no arc disabled only by OpenSTA's loop breaking
    (a loop the SDC does not break at a named pin).  not_timed: the arcs the SDC
    disables (set_disable_timing)."""
    probs, not_timed = [], set()
    for c, s in sta.items():
        if "error" in s:
            continue
        if "disabled" not in s:
            probs.append(f"{c}: no report of disabled timing arcs")
            continue
        for e in s["disabled"]:
            arc = f"{e['inst']} {e['from']}->{e['to']}"
            if "constraint" in e["why"]:
                not_timed.add(arc)
            elif "loop" in e["why"]:
                probs.append(f"{c}: OpenSTA breaks a combinational loop at {arc}, which the SDC does not "
                             "disable (set_disable_timing)")
    return {"pass": not probs, "problems": probs, "not_timed": sorted(not_timed)}

def sta_corners() -> list[str]:
    """The Liberty corners of corners.tcl (the block timing corners)."""
    return list(platform.sta_corner_table())

# ---------------------------------------------------------------- all

def verdict(r: dict) -> list[str]:
    """Every failed step of a sign-off result, named."""
    fails = []
    if not r["layers"]["pass"]:
        fails.append("layers: " + "; ".join(r["layers"]["problems"]))
    if r["magic_drc"] != 0:
        fails.append(f"magic_drc: {r['magic_drc']} errors")
    if r["klayout_drc"] != 0:
        fails.append(f"klayout_drc: {r['klayout_drc']} errors")
    if not r["lvs"]["pass"]:
        fails.append("lvs: " + "; ".join(r["lvs"]["problems"]))
    hand = r.get("lvs_hand", {"pass": False, "problems": ["not checked"]})
    if not hand["pass"]:
        fails.append("lvs_hand: " + "; ".join(hand["problems"]))
    loops = r.get("loops", {"pass": False, "problems": ["not checked"]})
    if not loops["pass"]:
        fails.append("loops: " + "; ".join(loops["problems"]))
    if not r["cells"]["pass"]:
        fails.append("cells: " + "; ".join(r["cells"]["problems"]))
    if not r.get("netlist_kept", {"pass": False, "problems": ["not checked"]})["pass"]:
        fails.append("netlist_kept: " + "; ".join(r["netlist_kept"]["problems"]))
    for c in sta_corners():             # every corner of the STA table must have run
        if c not in r["sta"]:
            fails.append(f"sta {c}: no result")
    for c, s in r["sta"].items():      # every corner gates, each with its RC corner and derates
        if "error" in s:
            fails.append(f"sta {c}: {s['error']}")
            continue
        for k in ("setup_wns", "hold_wns"):
            if s[k] < 0:
                fails.append(f"sta {c} (rc {s.get('rc', '?')}): {k} {s[k]} ns")
        for k in ("slew_violations", "cap_violations", "fanout_violations"):
            if s.get(k, 1):
                fails.append(f"sta {c} (rc {s.get('rc', '?')}): {s.get(k, 'no count of')} {k}")
    return fails


def signoff(design: str, build: str, gds: str | None, out: str, png: bool) -> dict:
    for t in ("magic", "netgen", "klayout", "openroad", "sta"):
        cellrun.need(t)
    cfg = designs.config(design, build)
    top = cfg["DESIGN_NAME"]
    platdir = os.path.join(build, "platform")
    cells = designs.platform_cells(build)
    res = flow.results_dir(build, design)
    for f in ("6_final.gds", "6_final.odb", "6_final.sdc"):
        if not os.path.exists(os.path.join(res, f)):
            raise SystemExit(f"block {design} was not built: {res}/{f} missing (run `make block`)")
    gds = os.path.abspath(gds or os.path.join(res, "6_final.gds"))
    if not os.path.exists(gds):
        raise SystemExit(f"GDS not found: {gds}")
    os.makedirs(out, exist_ok=True)
    r = {"design": design, "top": top, "gds": gds, "seconds": {}}
    t0 = time.time()
    with cf.ThreadPoolExecutor(6) as ex:
        fut = {"layers": ex.submit(_timed, layer_check, gds, top, cells),
               "magic_drc": ex.submit(_timed, cellrun.magic_drc, gds, top, os.path.join(out, "magic_drc.txt")),
               "klayout_drc": ex.submit(_timed, cellrun.klayout_drc, gds, top,
                                        os.path.join(out, "klayout_drc.txt"))}
        db, r["seconds"]["db"] = _timed(block_db, res, out, cells, platdir)
        fut["lvs"] = ex.submit(_timed, run_lvs, gds, top, os.path.join(out, "pg.v"), out)
        sta = {c: ex.submit(_timed, run_sta, c, lib, top, out, os.path.join(res, "6_final.sdc"))
               for c, lib in cells["corners"].items()}
        r["cells"] = cell_use(db, cells, cfg)
        r["netlist_kept"] = netlist_kept(db, cfg)
        for k, f in fut.items():
            r[k], r["seconds"][k] = f.result()
        r["sta"] = {}
        for c, f in sta.items():
            r["sta"][c], r["seconds"][f"sta_{c}"] = f.result()
    r["lvs_hand"], r["seconds"]["lvs_hand"] = _timed(run_hand_lvs, design, top, out, platdir)
    r["loops"] = loop_check(r["sta"])
    if png:
        from ..render import render
        render(gds, os.path.join(build, "block", design, "block.png"), 900)
    r["seconds"]["total"] = round(time.time() - t0, 1)
    fails = verdict(r)
    r["fails"] = fails
    r["pass"] = not fails
    with open(os.path.join(out, "signoff.json"), "w") as f:
        json.dump(r, f, indent=1, sort_keys=True)
    return r

def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("design")
    ap.add_argument("--build", default=os.path.join(designs.ROOT, "build"))
    ap.add_argument("--gds")
    ap.add_argument("--out")
    ap.add_argument("--no-png", action="store_true")
    a = ap.parse_args()
    build = os.path.abspath(a.build)
    out = os.path.abspath(a.out or os.path.join(build, "block", a.design, "signoff"))
    r = signoff(a.design, build, a.gds, out, not a.no_png)
    print(f"block {a.design}: {'SIGNOFF PASS' if r['pass'] else 'SIGNOFF FAIL'} ({r['seconds']['total']} s)")
    for f in r["fails"]:
        print("  " + (f if len(f) < 400 else f[:400] + " ..."))
    sys.exit(0 if r["pass"] else 1)

if __name__ == "__main__":
    main()
