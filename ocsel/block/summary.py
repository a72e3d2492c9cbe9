"""The block report: python -m ocsel.block.summary OUT.md [--build DIR] [DESIGN...]

For every design (default: all of flow/designs) the report gives area and
utilisation, the use of every library cell, Magic/KLayout DRC and LVS, timing
per Liberty corner with the critical path, the flow's wall times per stage and
a picture of the routed block (copied next to OUT.md as block_<design>.png).
A design that was not built is listed with what the library lacks for it.
"""
from __future__ import annotations

import argparse
import json
import os
import shutil
import sys

from ..stamp import commit
from . import designs


def _load(path):
    return json.load(open(path)) if os.path.exists(path) else None


def _short(s: str, n: int = 240) -> str:
    return s if len(s) <= n else s[:n] + " ..."


def _ns(v):
    return "n/a" if v is None else f"{v:+.3f}"


def _kept(k: dict) -> str:
    if not k["pass"]:
        return "CHANGED: " + "; ".join(k["problems"])
    return f"{k['checked']} instances unchanged" if k["checked"] else "n/a (synthesised)"


def section(design: str, build: str, outdir: str) -> list[str]:
    d = os.path.join(build, "block", design)
    so, fl = _load(os.path.join(d, "signoff", "signoff.json")), _load(os.path.join(d, "flow.json"))
    L = [f"## {design}", ""]
    if not so or not fl:
        try:
            miss = designs.missing(design, build)
        except SystemExit as e:
            miss = [str(e)]
        why = ("the library lacks " + ", ".join(miss)) if miss else "not built (run `make block`)"
        return L + [f"Not built: {why}.", ""]
    c = so["cells"]
    L += [f"**Sign-off: {'PASS' if so['pass'] else 'FAIL'}**" + ("" if so["pass"] else
          " — " + "; ".join(_short(f) for f in so["fails"])), ""]
    png = os.path.join(d, "block.png")
    if os.path.exists(png):
        dst = os.path.join(outdir, f"block_{design}.png")
        shutil.copyfile(png, dst)
        L += [f"![{design}, routed](block_{design}.png)", ""]
    L += ["| item | value |", "|---|---|",
          f"| die | {c['die_um'][0]} x {c['die_um'][1]} um ({c['die_area_um2']} um²) |",
          f"| core | {c['core_area_um2']} um², {c['rows']} rows, {c['sites']} sites |",
          f"| logic cell area | {c['logic_area_um2']} um² |",
          f"| utilisation (logic + taps / core) | {100 * c['utilisation']:.1f} % |",
          f"| utilisation (logic / core) | {100 * c['logic_utilisation']:.1f} % |",
          f"| instances (with taps and fills) | {c['instances']} |", ""]
    L += ["### Cells", "", "| cell | instances |", "|---|---|"]
    for cell, n in c["count"].items():
        L.append(f"| {cell} | {n if n else '**0**'} |")
    if c["problems"]:
        L += ["", "Cell use problems: " + "; ".join(c["problems"])]
    lv = so["lvs"]
    L += ["", "### DRC and LVS", "", "| check | result |", "|---|---|",
          f"| Magic DRC, drc(full) | {so['magic_drc']} |",
          f"| KLayout sky130A_mr.drc (feol, beol, offgrid) | {so['klayout_drc']} |",
          f"| structural netlist kept (protected designs) | {_kept(so['netlist_kept'])} |",
          f"| GDS layers (all known, routing present) | {'ok' if so['layers']['pass'] else '; '.join(so['layers']['problems'])} |",
          f"| netgen LVS vs the flow's power-pin netlist, cells = hand schematics | "
          f"{'match' if lv['pass'] else 'MISMATCH: ' + _short('; '.join(lv['problems']))}"
          f"{' (' + lv['summary'] + ')' if lv.get('summary') else ''} |", ""]
    L += ["### Timing (OpenSTA, our Liberty, parasitics estimated from placement)", "",
          "Every corner is gated (setup, hold, slew, capacitance, fanout), each with the parasitics "
          "of its RC corner (Magic extraction variant of the kit: min = (lrlc), nom = (), max = (hrhc)) "
          "and its early/late derates (ocsel/block/corners.tcl, flow/spec.toml).", "",
          "| corner | RC | derate early / late | setup WNS ns | setup TNS ns | hold WNS ns | "
          "slew / cap / fanout violations | critical path | arrival ns | cells on it |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, s in so["sta"].items():
        if "error" in s:
            L.append(f"| {corner} | {s['error']} | | | | | | | | |")
            continue
        cp = s["critical"]
        L.append(f"| {corner} | {s.get('rc', '?')} | {s.get('derate_early', '?')} / {s.get('derate_late', '?')} | "
                 f"{_ns(s['setup_wns'])} | {_ns(s['setup_tns'])} | {_ns(s['hold_wns'])} | "
                 f"{s['slew_violations']} / {s['cap_violations']} / {s.get('fanout_violations', '?')} | "
                 f"{cp.get('startpoint', '?')} → "
                 f"{cp.get('endpoint', '?')} | {cp.get('arrival', '?')} | {len(cp.get('cells', []))} |")
    rpt = os.path.join(d, "signoff", "tt_025C_1v80.max.rpt")
    if os.path.exists(rpt):
        L += ["", "Critical path at tt_025C_1v80:", "", "```", open(rpt).read().strip(), "```"]
    L += ["", "### Run time (wall seconds)", "",
          f"Flow on {fl['cpus']} CPUs, OpenROAD with {fl['cores']} threads: {fl['wall_s']} s; "
          f"sign-off {so['seconds']['total']} s.", "",
          "| " + " | ".join(fl["stages"]) + " | sign-off |", "|" + "---|" * (len(fl["stages"]) + 1),
          "| " + " | ".join(str(v) for v in fl["stages"].values()) + f" | {so['seconds']['total']} |", ""]
    return L


def report(out: str, build: str, names: list[str]) -> str:
    outdir = os.path.dirname(os.path.abspath(out))
    os.makedirs(outdir, exist_ok=True)
    L = ["# Blocks", "",
         f"Generated by `python -m ocsel.block.summary` at commit {commit()}. Each block is placed and "
         "routed by OpenROAD-flow-scripts on the Ocsel platform (our cells only) and signed off on the "
         "merged GDS: Magic full DRC, the kit's KLayout deck, Magic extraction + netgen LVS against the "
         "flow's netlist with our hand schematics as cell netlists.", ""]
    for n in names:
        L += section(n, build, outdir)
    text = "\n".join(L).rstrip() + "\n"
    with open(out, "w") as f:
        f.write(text)
    return text


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("out")
    ap.add_argument("designs", nargs="*")
    ap.add_argument("--build", default=os.path.join(designs.ROOT, "build"))
    a = ap.parse_intermixed_args()
    report(a.out, os.path.abspath(a.build), a.designs or designs.names())


if __name__ == "__main__":
    sys.exit(main())
