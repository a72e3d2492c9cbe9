"""reports/adders.md: our static adders beside the kit's hd cells, on one bench.

    python -m ocsel.studies.adders_vs_kit --out reports/adders.md [--cells fa_1,ha_1,cmp42_1]
        [--corners tt_025C_1v80,ss_100C_1v60] [--scratch DIR] [--jobs N]

Both sides of every row of TABLE go through the same testbench (ocsel.studies.transition_walk)
at the same corners, in one pool of ngspice processes:

* ours: the sign-off's extracted R+C netlist build/ext/<cell>/<cell>.rc.spice, area
  from the 81/4 (areaid.standardc) box in build/gds/<cell>.gds;
* the kit's: extracted here from the kit GDS with the same Magic script
  (flow/magic_ext.tcl) into the run's scratch folder (build/bench/kit_ext by
  default; below build/ or outside the repository), area from its LEF SIZE.

Phase 1 (no external load) measures the input capacitances and leakage; the
load of phase 2 is 4x the cell's mean input-pin capacitance (fan-out of 4), on
every output.  Ours are also simulated at their kit partner's load, so that
delays can be compared at the same load.
"""
from __future__ import annotations

import argparse
import json
import os
import subprocess
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass

from .. import spice
from ..char import arcs
from . import kit_cells as kit, transition_walk as walk

SLEW_NS = 0.06          # 20-80 % (kit Liberty index convention); ramp 0-100 % = 0.1 ns
FANOUT = 4
DEFAULT_CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
HS_AREA_CELLS = {"fa_1": "sky130_fd_sc_hs__fa_1", "ha_1": "sky130_fd_sc_hs__ha_1"}


# ---- logic functions (bit dicts in, bit dicts out) ----------------------------

def _maj(a, b, c):
    return (a & b) | (a & c) | (b & c)


def f_fa(x):
    return {"SUM": x["A"] ^ x["B"] ^ x["CIN"], "COUT": _maj(x["A"], x["B"], x["CIN"])}


def f_ha(x):
    return {"SUM": x["A"] ^ x["B"], "COUT": x["A"] & x["B"]}


def f_cmp42(x):
    s1 = x["X1"] ^ x["X2"] ^ x["X3"]
    return {"COUT": _maj(x["X1"], x["X2"], x["X3"]),
            "SUM": s1 ^ x["X4"] ^ x["CIN"], "CARRY": _maj(s1, x["X4"], x["CIN"])}


def f_inv(x):
    return {"Y": 1 - x["A"]}


def f_nand2(x):
    return {"Y": 1 - (x["A"] & x["B"])}


@dataclass(frozen=True)
class Entry:
    key: str
    ours: str
    kit: str                # kit cell, or "2x<cell>" for the cmp42 wrapper
    inputs: tuple
    outputs: tuple
    func: object
    base_ns: float          # window = ramp + base + 40 kOhm * load (doubled while unsettled)
    dev: bool = False       # development rows, not in the default report


# The one table every step iterates.
TABLE = {e.key: e for e in [
    Entry("fa_1", "ocsel__fa_1", "sky130_fd_sc_hd__fa_1", ("A", "B", "CIN"), ("SUM", "COUT"), f_fa, 1.5),
    Entry("ha_1", "ocsel__ha_1", "sky130_fd_sc_hd__ha_1", ("A", "B"), ("SUM", "COUT"), f_ha, 1.2),
    Entry("cmp42_1", "ocsel__cmp42_1", "2xsky130_fd_sc_hd__fa_1", ("X1", "X2", "X3", "X4", "CIN"),
          ("SUM", "CARRY", "COUT"), f_cmp42, 2.5),
    Entry("inv_1", "ocsel__inv_1", "sky130_fd_sc_hd__inv_1", ("A",), ("Y",), f_inv, 0.6, dev=True),
    Entry("nand2_1", "ocsel__nand2_1", "sky130_fd_sc_hd__nand2_1", ("A", "B"), ("Y",), f_nand2, 0.6, dev=True),
]}
DEFAULT_CELLS = tuple(k for k, e in TABLE.items() if not e.dev)

CMP42_WRAP = "kit_cmp42_2x_hd_fa_1"


@dataclass
class Side:
    entry: Entry
    who: str                # "ours" | "kit"
    name: str               # subckt name simulated
    label: str              # what the report calls it
    netlist: str
    netlist_note: str
    area: float
    area_note: str
    lib_cell: str = ""      # kit Liberty cell for the lib figures ("" = none)
    status: str = ""

    @property
    def id(self):
        return (self.who, self.entry.key)

    @property
    def run_id(self):
        return f"{self.who}_{self.entry.key}"


# ---- sides ----------------------------------------------------------------------

def ours_side(e: Entry, ext_dir: str, gds_dir: str, signoff_dir: str) -> Side:
    from ..char import geom
    rc = os.path.abspath(os.path.join(ext_dir, e.ours, f"{e.ours}.rc.spice"))
    if not os.path.exists(rc):
        raise SystemExit(f"missing extracted netlist of {e.ours}: {rc}\n"
                         f"  (the sign-off writes it: make build/signoff/{e.ours}/signoff.json)")
    gds = os.path.join(gds_dir, f"{e.ours}.gds")
    w, h = geom.cell_box(gds, e.ours)
    so = os.path.join(signoff_dir, e.ours, "signoff.json")
    if os.path.exists(so):
        with open(so) as f:
            st = "sign-off pass" if json.load(f).get("pass") else "sign-off FAILED"
    else:
        st = "no signoff.json"
    return Side(e, "ours", e.ours, e.ours, rc,
                f"`{os.path.relpath(rc, spice.ROOT)}` (sign-off extraction, flow/magic_ext.tcl, R+C)",
                round(w * h, 4), f"81/4 box {w:g} x {h:g} um in `{os.path.relpath(gds, spice.ROOT)}`",
                status=st)


def kit_sides(entries, scratch: str, pool) -> dict:
    """Extract every kit cell the entries need (in the pool); {key: Side}."""
    cells = sorted({e.kit.split("x", 1)[1] if e.kit.startswith("2x") else e.kit for e in entries})
    futs = {c: pool.submit(kit.extract, c, scratch) for c in cells}
    ext = {c: f.result() for c, f in futs.items()}
    out = {}
    for e in entries:
        if e.kit.startswith("2x"):
            base = e.kit[2:]
            x = ext[base]
            wrap = wrap_cmp42(base, x["rc"], scratch)
            w, h = kit.lef_size(base)
            out[e.key] = Side(e, "kit", CMP42_WRAP, f"2 x {base}", wrap,
                              f"`{kit.shown(wrap)}`: two instances of `{kit.shown(x['rc'])}` wired FA1(X1,X2,X3)->s1,COUT; "
                              f"FA2(s1,X4,CIN)->SUM,CARRY (no wire parasitics between them); {x['mode']}",
                              round(2 * w * h, 4), f"2 x LEF SIZE {w:g} x {h:g} um ({kit.hd_lef()})")
        else:
            x = ext[e.kit]
            w, h = kit.lef_size(e.kit)
            out[e.key] = Side(e, "kit", e.kit, e.kit, x["rc"], f"`{kit.shown(x['rc'])}`: {x['mode']}",
                              round(w * h, 4), f"LEF SIZE {w:g} x {h:g} um ({kit.hd_lef()})",
                              lib_cell=e.kit)
    return out


def wrap_cmp42(fa: str, rc: str, scratch: str) -> str:
    ports = spice.subckt_ports(rc, fa)

    def inst(name, conn):
        pm = {p: p for p in spice.POWER_PORTS}
        pm.update(conn)
        miss = [p for p in ports if p not in pm]
        if miss:
            raise SystemExit(f"{rc}: unexpected ports {miss} of {fa}")
        return f"{name} " + " ".join(pm[p] for p in ports) + f" {fa}"

    text = "\n".join([
        f"* compressor 4:2 from two kit full adders (bench wrapper, ocsel.studies.adders_vs_kit)",
        f'.include "{rc}"',
        f".subckt {CMP42_WRAP} X1 X2 X3 X4 CIN SUM CARRY COUT VGND VNB VPB VPWR",
        inst("Xfa1", {"A": "X1", "B": "X2", "CIN": "X3", "SUM": "s1", "COUT": "COUT"}),
        inst("Xfa2", {"A": "s1", "B": "X4", "CIN": "CIN", "SUM": "SUM", "COUT": "CARRY"}),
        ".ends", ""])
    path = os.path.join(os.path.abspath(scratch), CMP42_WRAP, f"{CMP42_WRAP}.spice")
    spice._write_if_changed(path, text)
    return path


# ---- jobs -------------------------------------------------------------------------

def _run(job):
    return job.run()


def dut_of(s: Side) -> walk.Dut:
    e = s.entry
    return walk.Dut(s.name, s.netlist, e.inputs, e.outputs, walk.truth_table(e.inputs, e.outputs, e.func))


def leak_job(s: Side, corner: str, workdir: str) -> arcs.LeakJob:
    e = s.entry
    sec, temp, vdd = spice.CORNERS[corner]
    b = arcs.Bench(s.name, s.netlist, spice.subckt_ports(s.netlist, s.name), e.inputs, e.outputs,
                  spice.models(sec), temp, vdd)
    states = [{p: (v >> i) & 1 for i, p in enumerate(e.inputs)} for v in range(1 << len(e.inputs))]
    return arcs.LeakJob(b, states, {o: 0.0 for o in e.outputs},
                       rundir=os.path.join(workdir, corner, s.run_id, "leak"))


def walk_jobs(s: Side, corner: str, loads, workdir: str, phase: str, max_steps: int):
    sec = spice.CORNERS[corner][0]
    return walk.jobs_for(dut_of(s), corner, loads, SLEW_NS, s.entry.base_ns,
                         os.path.join(workdir, corner, s.run_id, phase), spice.models(sec), max_steps)


def check_leak(s: Side, corner: str, r: dict):
    """DC outputs at every vector must be at their logic value (10 % of VDD)."""
    e, vdd = s.entry, spice.CORNERS[corner][2]
    tt = walk.truth_table(e.inputs, e.outputs, e.func)
    for v, vo in enumerate(r["vout"]):
        for i, o in enumerate(e.outputs):
            if abs(vo[o] - tt[v][i] * vdd) > 0.1 * vdd:
                raise walk.BenchError(f"{s.name} {corner}: at {walk._vec(e.inputs, v)} the DC value of "
                                      f"{o} is {vo[o]:.3f} V, expected {tt[v][i] * vdd:.2f} V")


def measure(sides, corners, workdir: str, pool, max_steps: int = 20) -> dict:
    """Run both phases for every side and corner; {(side.id, corner): result}.
    Phase 2 of a row at a corner is submitted as soon as phase 1 of both its
    sides at that corner is done (loads depend on both)."""
    def submit(jobs):
        """Submit jobs longest first; futures in the jobs' order."""
        order = sorted(range(len(jobs)), key=lambda i: -(jobs[i].est() if hasattr(jobs[i], "est") else 0))
        futs = [None] * len(jobs)
        for i in order:
            futs[i] = pool.submit(_run, jobs[i])
        return futs

    rows = {}
    for s in sides:
        rows.setdefault(s.entry.key, []).append(s)
    p1 = {}
    for key, ss in sorted(rows.items(), key=lambda kv: -len(kv[1][0].entry.inputs)):
        for c in corners:
            for s in ss:
                js = walk_jobs(s, c, [0.0], workdir, "cap", max_steps) + [leak_job(s, c, workdir)]
                p1[(s.id, c)] = submit(js)
    res, p2, todo = {}, {}, {(k, c) for k in rows for c in corners}
    while todo:
        ready = [(k, c) for (k, c) in todo if all(f.done() for s in rows[k] for f in p1[(s.id, c)])]
        if not ready:
            wait([f for (k, c) in todo for s in rows[k] for f in p1[(s.id, c)]], return_when=FIRST_COMPLETED)
            continue
        for k, c in sorted(ready):
            todo.discard((k, c))
            for s in rows[k]:
                futs = p1[(s.id, c)]
                lk = futs[-1].result()
                check_leak(s, c, lk)
                recs = [r for f in futs[:-1] for r in f.result()[0]]
                caps = {p: _mean([r["cap_fF"] for r in recs if r["pin"] == p]) for p in s.entry.inputs}
                res[(s.id, c)] = {"caps": caps, "load_pF": FANOUT * _mean(list(caps.values())) * 1e-3,
                                  "leak_nW": _mean(lk["leak"]), "n_leak": len(lk["leak"])}
            kit_side = [s for s in rows[k] if s.who == "kit"]
            for s in rows[k]:
                loads = [res[(s.id, c)]["load_pF"]]
                if s.who == "ours" and kit_side:
                    loads.append(res[(kit_side[0].id, c)]["load_pF"])
                p2[(s.id, c)] = (loads, submit(walk_jobs(s, c, loads, workdir, "fo4", max_steps)))
    for key, (loads, futs) in p2.items():
        outs = [f.result() for f in futs]
        r = res[key]
        r["loads_pF"] = loads
        r["at"] = [summarize([rec for o in outs for rec in o[k]]) for k in range(len(loads))]
    return res


def _mean(xs):
    xs = list(xs)
    if not xs:
        raise walk.BenchError("nothing to average")
    return float(sum(xs) / len(xs))


def summarize(recs) -> dict:
    """Worst delay per arc over side-input states; energy mean over all transitions."""
    arcs = {}
    for r in recs:
        for o, (d, t) in r["arcs"].items():
            k = (r["pin"], o, d)
            a = arcs.setdefault(k, {"worst": t, "n": 0})
            a["worst"] = max(a["worst"], t)
            a["n"] += 1
    return {"arcs": arcs, "energy_fJ": _mean(r["energy_fJ"] for r in recs), "n_trans": len(recs),
            "glitches": sum(len(r["glitches"]) for r in recs)}


# ---- report --------------------------------------------------------------------

def git_rev() -> str:
    try:
        h = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT,
                           capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "ocsel", "flow", "cells"],
                               cwd=spice.ROOT, capture_output=True, text=True).stdout.strip()
        return h + (" (with uncommitted changes under ocsel/, flow/ or cells/)" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"


def hs_areas() -> dict:
    lib = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "sky130hs", "lib",
                       "sky130_fd_sc_hs__tt_025C_1v80.lib")
    if not os.path.exists(lib):
        return {}
    return {k: (kit.lib_area(lib, c), lib) for k, c in HS_AREA_CELLS.items()}


def f3(x, nd=3):
    return f"{x:.{nd}f}"


def arc_key_sort(k):
    return k


def write_report(path: str, entries, sides, corners, res, libfig, hs, png: str | None):
    by = {(s.entry.key, s.who): s for s in sides}
    L = ["# Adders: ours beside the kit's hd cells", "",
         f"Generated by `python -m ocsel.studies.adders_vs_kit` from commit `{git_rev()}`. "
         "Every number below was simulated in one run, on one bench (`ocsel/studies/transition_walk.py`), "
         "with ngspice and the kit's continuous models (flattened `combined/sky130.lib.spice` sections).", ""]
    hd_fa = "fa_1" in [e.key for e in entries]
    if hd_fa:
        L += ["## Where our fa_1 stands", ""]
        o, k = by[("fa_1", "ours")], by[("fa_1", "kit")]
        if "fa_1" in hs:
            a, _ = hs["fa_1"]
            L.append(f"* Area: ocsel__fa_1 {o.area:.2f} um2 against the hs fa_1 target {a:.2f} um2 "
                     f"({100 * (o.area / a - 1):+.1f} %) and hd fa_1 {k.area:.2f} um2 "
                     f"({100 * (o.area / k.area - 1):+.1f} %).")
        for c in corners:
            ro, rk = res[(o.id, c)], res[(k.id, c)]
            load = rk["loads_pF"][0]
            parts = []
            for d in ("rise", "fall"):
                to = ro["at"][1]["arcs"].get(("CIN", "COUT", d))
                tk = rk["at"][0]["arcs"].get(("CIN", "COUT", d))
                if to and tk:
                    parts.append(f"COUT {d} {to['worst']:.3f} ns vs {tk['worst']:.3f} ns "
                                 f"({100 * (to['worst'] / tk['worst'] - 1):+.1f} %)")
            L.append(f"* {c}: CIN->COUT at hd fa_1's FO4 load {load * 1e3:.2f} fF (both cells at that load, "
                     f"worst over side states): ocsel__fa_1 vs sky130_fd_sc_hd__fa_1: " + "; ".join(parts) + ".")
        L += ["",
              "Why (design notes in docs/adders.md): the mirror adder's n and p networks share one Euler gate "
              "order, so every poly line carries both FETs of an input, and staggered gate-contact rows let "
              "neighbouring gates sit at minimum pitch: 16 sites against the hs fa_1's 18. It stays larger "
              "than hd fa_1 because our rows are 3.33 um high against hd's 2.72 um. CIN drives the device "
              "next to the output node in the carry stack, whose n devices are widened (0.74 um), so the "
              "late carry sees two stages; the COUT rise is the closer race because the output p-FETs stop "
              "at 0.63 um (the second contact row bounds the p diffusion). Leakage is far above the kit's "
              "because our cells use pfet_01v8/nfet_01v8, where the kit's hd cells use hvt p-FETs."]
        L.append("")
    L += ["## Method", "",
          f"* Corners: " + ", ".join(f"{c} (models `{spice.CORNERS[c][0]}`, {spice.CORNERS[c][1]} C, "
                                     f"{spice.CORNERS[c][2]} V)" for c in corners) + ".",
          f"* Input: linear ramp, {SLEW_NS} ns 20-80 % (0-100 % ramp {SLEW_NS * walk.RAMP_PER_SLEW:.3f} ns; "
          f"= {SLEW_NS * walk.RAMP_PER_SLEW * 0.8:.3f} ns 10-90 %), from an ideal source.",
          "* Stimulus: every single-input transition from every input vector (n x 2^n for n inputs), applied "
          "once each as a fixed Euler walk through the input cube (no randomness), one time window per "
          "transition (one ngspice session per cell, corner and phase; walks longer than "
          "20 transitions are cut into sessions of at most 20, run in parallel); each window must end with every output within 1 % of VDD of its logic value "
          "(else the windows are doubled and the job rerun). Max time step 12.5 ps (ramp/8).",
          "* Input capacitance: |charge through the input source| / VDD over the window, averaged over all "
          "transitions of that pin (rise and fall, every side-input state), with no external load "
          "(so it includes the Miller charge of the cell's internal nodes).",
          f"* Load: {FANOUT} x the cell's mean input-pin capacitance (fan-out of 4), the same capacitor on every "
          "output; measured per cell and corner (values below). Ours are also run at their kit partner's load.",
          "* Delay: 50 % of the input ramp to the last 50 % crossing of the output in the window. Per arc "
          "(input -> output, output edge) the worst over all side-input states that switch it (count given); "
          "this holds for SUM and for every other output.",
          "* Energy: VDD x charge drawn from VPWR and VPB over the window (includes charging the load; "
          "the input driver's charge is not included), averaged over all transitions, in fJ.",
          "* Leakage: `op` at every input vector (VPWR + VPB current x VDD), averaged over all vectors; "
          "the DC output values are checked against the logic function at every vector.",
          "* Kit Liberty: the kit's own `sky130_fd_sc_hd__<corner>.lib` at the table point closest to "
          f"({SLEW_NS} ns, the kit cell's simulated FO4 load), worst over its timing groups of an arc; "
          "pin capacitance, cell_leakage_power and area as written there.", ""]
    L += ["### Netlists and areas", "", "| cell | netlist simulated | area um2 | area from | status |",
          "|---|---|---|---|---|"]
    for e in entries:
        for who in ("ours", "kit"):
            s = by[(e.key, who)]
            L.append(f"| {s.label} | {s.netlist_note} | {s.area:.4f} | {s.area_note} | {s.status or 'kit'} |")
    if hs:
        L += ["", "Area target (hs, the like-for-like row height): " +
              ", ".join(f"hs {k} {a:.3f} um2" for k, (a, _) in hs.items()) +
              f" (Liberty `area`, {next(iter(hs.values()))[1]})."]
    L.append("")
    L += ["## Summary", "",
          "| cell | corner | area um2 | FO4 load fF | input cap fF | worst delay ns | energy fJ/transition (count) "
          "| leakage nW (vectors) | glitches |",
          "|---|---|---|---|---|---|---|---|---|"]
    for e in entries:
        for who in ("ours", "kit"):
            s = by[(e.key, who)]
            for c in corners:
                r = res[(s.id, c)]
                a = r["at"][0]
                worst = max(v["worst"] for v in a["arcs"].values())
                caps = " ".join(f"{p}={v:.2f}" for p, v in r["caps"].items())
                L.append(f"| {s.label} | {c} | {s.area:.4f} | {r['load_pF'] * 1e3:.2f} | {caps} | {worst:.4f} | "
                         f"{a['energy_fJ']:.2f} ({a['n_trans']}) | {r['leak_nW']:.4f} ({r['n_leak']}) | "
                         f"{a['glitches']} |")
    L += ["", "Glitches: outputs that crossed 50 % in a window where their logic value did not change "
          "(counted over all transitions).", ""]
    if png:
        L += [f"![worst delay and energy per cell]({os.path.basename(png)})", ""]
    L += ["## Arcs", "", "Delays in ns. *ours@kit load*: ours at the kit partner's FO4 load. *kit lib*: the kit "
          "Liberty at its closest table point (slew, load in brackets).", ""]
    for e in entries:
        o, k = by[(e.key, "ours")], by[(e.key, "kit")]
        for c in corners:
            ro, rk = res[(o.id, c)], res[(k.id, c)]
            lf = libfig.get((k.id, c))
            L += [f"### {e.key} at {c}", "",
                  f"Loads: {o.label} {ro['loads_pF'][0] * 1e3:.2f} fF, {k.label} {rk['loads_pF'][0] * 1e3:.2f} fF.",
                  "", "| arc | ours | side states | ours@kit load | kit | side states | kit lib |",
                  "|---|---|---|---|---|---|---|"]
            keys = sorted(set(ro["at"][0]["arcs"]) | set(rk["at"][0]["arcs"]),
                          key=lambda x: (e.inputs.index(x[0]), e.outputs.index(x[1]), x[2]))
            for key in keys:
                ao = ro["at"][0]["arcs"].get(key)
                ak = ro["at"][1]["arcs"].get(key) if len(ro["at"]) > 1 else None
                kk = rk["at"][0]["arcs"].get(key)
                lv = lf["arcs"].get(key) if lf else None
                L.append(f"| {key[0]}->{key[1]} {key[2]} | {f3(ao['worst']) if ao else '-'} | "
                         f"{ao['n'] if ao else '-'} | {f3(ak['worst']) if ak else '-'} | "
                         f"{f3(kk['worst']) if kk else '-'} | {kk['n'] if kk else '-'} | "
                         + (f"{lv[0]:.3f} [{lv[1]:g}, {lv[2]:g}]" if lv else "-") + " |")
            L.append("")
            if len(ro["at"]) > 1:
                L.append(f"Energy of ours at the kit load: {ro['at'][1]['energy_fJ']:.2f} fJ/transition.")
                L.append("")
            if lf:
                L += [f"Kit Liberty ({lf['lib']}): area {lf['area']:g} um2, cell_leakage_power "
                      f"{lf['leakage_nW']:.4f} nW, pin capacitance "
                      + ", ".join(f"{p}={v * 1e3:.2f} fF" for p, v in lf["caps"].items()) + ".", ""]
    tmp = f"{path}.{os.getpid()}.tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(L))
    return tmp


def plot(path: str, entries, sides, corners, res) -> str | None:
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        return None
    by = {(s.entry.key, s.who): s for s in sides}
    fig, axs = plt.subplots(1, 2, figsize=(8, 3.2))
    labels, xs = [], 0
    for ai, (metric, title) in enumerate((("delay", "worst delay at own FO4 (ns)"),
                                          ("energy", "energy per transition (fJ)"))):
        ax = axs[ai]
        x = 0
        ticks, names = [], []
        for e in entries:
            for ci, c in enumerate(corners):
                for wi, who in enumerate(("ours", "kit")):
                    a = res[(by[(e.key, who)].id, c)]["at"][0]
                    v = max(t["worst"] for t in a["arcs"].values()) if metric == "delay" else a["energy_fJ"]
                    ax.bar(x, v, color=("tab:blue", "tab:gray")[wi], alpha=(1.0, 0.55)[ci],
                           label=f"{who} {c}" if e is entries[0] else None)
                    x += 1
            ticks.append(x - 1 - (2 * len(corners) - 1) / 2)
            names.append(e.key)
            x += 1
        ax.set_xticks(ticks)
        ax.set_xticklabels(names)
        ax.set_title(title, fontsize=9)
        ax.tick_params(labelsize=8)
    axs[0].legend(fontsize=6)
    fig.tight_layout()
    tmp = f"{path}.{os.getpid()}.tmp.png"
    fig.savefig(tmp, dpi=90)
    plt.close(fig)
    return tmp


# ---- main --------------------------------------------------------------------------

def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", required=True, help="report path (markdown); a PNG is written beside it")
    ap.add_argument("--cells", default=",".join(DEFAULT_CELLS),
                    help=f"rows of the table (default {','.join(DEFAULT_CELLS)}; known: {','.join(TABLE)})")
    ap.add_argument("--corners", default=",".join(DEFAULT_CORNERS))
    ap.add_argument("--scratch", default=kit.default_scratch(),
                    help="this run's folder for the kit extractions, below build/ or outside the "
                         "repository [build/bench/kit_ext]")
    ap.add_argument("--workdir", default=os.path.join(spice.ROOT, "build", "bench", "adders"))
    ap.add_argument("--ext-dir", default=os.path.join(spice.ROOT, "build", "ext"))
    ap.add_argument("--gds-dir", default=os.path.join(spice.ROOT, "build", "gds"))
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--max-steps", type=int, default=20,
                    help="transitions per ngspice session (longer walks are split)")
    ap.add_argument("--no-plot", action="store_true")
    a = ap.parse_args(argv)
    t0 = time.time()
    keys = [k for k in a.cells.split(",") if k]
    bad = [k for k in keys if k not in TABLE]
    if bad:
        raise SystemExit(f"unknown cells {bad}; known: {', '.join(TABLE)}")
    corners = [c for c in a.corners.split(",") if c]
    bad = [c for c in corners if c not in spice.CORNERS]
    if bad:
        raise SystemExit(f"unknown corners {bad}; known: {', '.join(spice.CORNERS)}")
    kit.need_tool("ngspice")
    entries = [TABLE[k] for k in keys]
    ours = [ours_side(e, a.ext_dir, a.gds_dir, os.path.join(spice.ROOT, "build", "signoff")) for e in entries]
    workdir = os.path.abspath(a.workdir)
    with ProcessPoolExecutor(max_workers=a.jobs) as pool:
        kits = kit_sides(entries, a.scratch, pool)
        sides = []
        for o, e in zip(ours, entries):
            sides += [o, kits[e.key]]
        for c in corners:                       # flatten each model section once, before the pool reads it
            spice.models(spice.CORNERS[c][0])
        res = measure(sides, corners, workdir, pool, a.max_steps)
    libfig = {}
    for s in sides:
        if s.lib_cell:
            for c in corners:
                lib = kit.hd_lib(c)
                f = kit.lib_figures(lib, s.lib_cell, SLEW_NS, res[(s.id, c)]["load_pF"])
                f["lib"] = os.path.basename(lib)
                libfig[(s.id, c)] = f
    hs = hs_areas()
    out = os.path.abspath(a.out)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    png = None if a.no_plot else plot(os.path.splitext(out)[0] + ".png", entries, sides, corners, res)
    tmp = write_report(out, entries, sides, corners, res, libfig, hs,
                       os.path.splitext(out)[0] + ".png" if png else None)
    if png:
        os.replace(png, os.path.splitext(out)[0] + ".png")
    os.replace(tmp, out)
    with open(os.path.join(workdir, "results.json"), "w") as f:
        json.dump({f"{n[0]}|{n[1]}|{c}": {k: v for k, v in r.items() if k != "at"} |
                   {"at": [{"energy_fJ": x["energy_fJ"], "n_trans": x["n_trans"],
                            "arcs": {"|".join(k): v for k, v in x["arcs"].items()}} for x in r["at"]]}
                   for (n, c), r in res.items()}, f, indent=1, sort_keys=True)
    print(f"wrote {out}" + (" and its plot" if png else " (no plot: matplotlib absent or --no-plot)")
          + f" in {time.time() - t0:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (walk.BenchError, RuntimeError) as ex:
        print(f"adders bench failed: {ex}", file=sys.stderr)
        sys.exit(1)
