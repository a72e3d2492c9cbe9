"""The test structures' report: python -m ocsel.structures.structure_report OUT.md [--build DIR] [NAME...]

For every structure of the library (default: all of library.STRUCTURES): its
block sign-off (DRC, LVS against the flow's netlist and against the hand
schematic, STA per corner with what is not timed) and its bench after
extraction (frequency per corner against the Liberty estimate, the tt/ss ratio,
the controls that must not oscillate), with the run times.  Stamped with the
commit.  Reads BUILD/block/NAME/{flow.json, signoff/signoff.json} and
BUILD/structures/NAME/bench/bench.json; a structure without them is listed as
not built.
"""
from __future__ import annotations

import argparse
import json
import os
import sys

from .. import library
from ..stamp import commit
from . import design


def _load(path):
    return json.load(open(path)) if os.path.exists(path) else None


def section(name: str, build: str) -> list[str]:
    c = library.STRUCTURES[name]
    fl = _load(os.path.join(build, "block", name, "flow.json"))
    so = _load(os.path.join(build, "block", name, "signoff", "signoff.json"))
    be = _load(os.path.join(build, "structures", name, "bench", "bench.json"))
    L = [f"## {name}", "",
         f"Family `{c.family}` ({c.module.__name__}), params "
         + ", ".join(f"{k} = {v}" for k, v in c.params) + "; hand views `cells/" + name + "/`.", ""]
    if not (fl and so and be):
        return L + ["Not built (run `make structures`).", ""]
    lv, hand, loops = so["lvs"], so.get("lvs_hand", {}), so.get("loops", {})
    L += [f"**Block sign-off: {'PASS' if so['pass'] else 'FAIL'}** "
          f"(`make block-{name}`; die {so['cells']['die_um'][0]} x {so['cells']['die_um'][1]} um, "
          f"{so['cells']['instances']} instances with taps and fills)", "",
          "| check | result |", "|---|---|",
          f"| Magic DRC, drc(full) / KLayout sky130A_mr.drc | {so['magic_drc']} / {so['klayout_drc']} |",
          f"| LVS against the flow's netlist | {'match' if lv['pass'] else 'MISMATCH'} ({lv.get('summary', '')}) |",
          f"| LVS against the hand schematic cells/{name}/{name}.spice | "
          f"{'match' if hand.get('pass') else 'MISMATCH'} ({hand.get('summary', '')}) |",
          f"| netlist kept (protected) | {so['netlist_kept']['checked']} instances unchanged |",
          f"| combinational loops | {'broken by the SDC only' if loops.get('pass') else '; '.join(loops.get('problems', []))}; "
          f"not timed: {', '.join(loops.get('not_timed', [])) or 'none'} |", ""]
    L += ["STA (OpenSTA, every corner of ocsel/block/corners.tcl): the EN -> OUT path through one pass of "
          "the loop is timed against a virtual clock, and slew, capacitance and fanout are checked on every "
          "pin; the loop's closing arc (listed above as not timed) is disabled in the generated SDC, so the "
          "oscillation itself is not a timing path: the bench below measures it.", "",
          "| corner | RC | EN -> OUT arrival ns | setup WNS ns | hold WNS ns | slew / cap / fanout violations |",
          "|---|---|---|---|---|---|"]
    from ..block import signoff
    for corner in signoff.sta_corners():
        s = so["sta"].get(corner, {"error": "no result"})
        if "error" in s:
            L.append(f"| {corner} | {s['error']} | | | | |")
            continue
        L.append(f"| {corner} | {s['rc']} | {s['critical'].get('arrival', '?')} | {s['setup_wns']:+.3f} | "
                 f"{s['hold_wns']:+.3f} | {s['slew_violations']} / {s['cap_violations']} / {s['fanout_violations']} |")
    st = be["settings"]
    L += ["", f"**Bench after extraction: {'PASS' if be['pass'] else 'FAIL'}** (`make structures`: Magic "
          "extraction of the routed GDS with parasitic capacitance, ngspice one thread per run; EN rises after "
          f"{st['en_at_periods']} estimated periods, {st['stop_periods']} estimated periods are simulated, time "
          f"step at most 1/{st['steps_per_period']} of one; frequency over {st['measure']} periods at OUT after "
          f"{st['skip']} settling ones, swing at least {100 * st['amplitude']:.0f} % of VDD; OUT load "
          f"{1000 * st['load_pf']:g} fF)", ""]
    if be.get("fails"):
        L += ["Failures: " + "; ".join(be["fails"]), ""]
    L += ["| corner | frequency GHz | period ps | swing V | Liberty estimate GHz (stage delay ps) | "
          "measured / estimate |", "|---|---|---|---|---|---|"]
    for corner in c.module.BENCH_CORNERS:
        r = be["corners"][corner]
        e = r["estimate"]
        if not r["oscillates"]:
            L.append(f"| {corner} | {r['error']} | | | {e['freq_ghz']:.4f} ({e['stage_delay_ps']:.1f}) | |")
            continue
        L.append(f"| {corner} | {r['freq_ghz']:.4f} | {1000 * r['period_ns']:.1f} | {r['swing_v']:.3f} | "
                 f"{e['freq_ghz']:.4f} ({e['stage_delay_ps']:.1f}) | {r['ratio']:.3f} |")
    if "tt_ss_ratio" in be:
        L += ["", f"tt / ss frequency ratio: **{be['tt_ss_ratio']:.3f}**."]
    L += ["", f"The estimate: every stage of the loop (the NAND's B -> Y arc, {be['stages']} inverters) from "
          "the committed Liberty of the corner at its pin load, self-consistent slews, period = the sum of "
          f"every stage's rise and fall delay; the measured / estimate ratio must lie in {st['ratio'][0]} .. "
          f"{st['ratio'][1]} (why: ocsel/structures/ring_bench.py), so that a factor-2 error either way fails.", "",
          "Controls (each must fail the measurement above, or hold its figure):", "",
          "| control | expected | result | |", "|---|---|---|---|"]
    for k, r in be["controls"].items():
        got = r.get("error") or f"{r['freq_ghz']:.4f} GHz" + (f" ({100 * r['change']:+.3f} %)" if "change" in r else "")
        L.append(f"| {k} | {r['expect']} | {got} | {'ok' if r['pass'] else '**NOT AS EXPECTED**'} |")
    L += ["", "Run time (wall seconds): flow " + f"{fl['wall_s']}, block sign-off {so['seconds']['total']}, "
          f"extraction {be['seconds']['extract']}, ngspice {be['seconds']['ngspice']} "
          f"({len(be['corners']) + len(be['controls'])} runs, at most 3 at a time).", ""]
    return L


def report(out: str, build: str, names: list[str]) -> str:
    L = ["# Test structures", "",
         f"Generated by `python -m ocsel.structures.structure_report` (`make structures`) at commit {commit()}. Each test "
         "structure is generated from its parameters by its family module (ocsel/structures/), placed and routed "
         "by OpenROAD-flow-scripts on the Ocsel platform without synthesis, signed off like the blocks, and "
         "simulated after extraction.", ""]
    for n in names:
        L += section(n, build)
    text = "\n".join(L).rstrip() + "\n"
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as f:
        f.write(text)
    return text


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("out")
    ap.add_argument("names", nargs="*")
    ap.add_argument("--build", default=os.path.join(design.ROOT, "build"))
    a = ap.parse_intermixed_args()
    report(a.out, os.path.abspath(a.build), a.names or list(library.STRUCTURES))


if __name__ == "__main__":
    sys.exit(main())
