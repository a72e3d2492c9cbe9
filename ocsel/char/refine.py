"""Check the two-pass arc transient against a one-pass reference at 4x its finest step.

    python -m ocsel.char.refine --cells ocsel__inv_1,ocsel__cmp42_1 [--corner-name tt_025C_1v80] [--jobs N]
        [--slews 0,3,6] [--work build/char/refine_check] [--tol 0.5]

For each cell, every arc group's first side state at the chosen slews is run
both ways (ArcJob.refine True / False, all loads); the largest relative
difference of delay, transition, energy (per table point) and input
capacitance (the mean over the table, as Liberty gives it) is printed per
quantity, and the run fails if one exceeds --tol percent.  Energies near zero
are compared against the largest energy of the same job instead (a relative
error of a number that crosses zero means nothing)."""
from __future__ import annotations

import argparse
import dataclasses
import os
import sys
import time

from .. import spice
from . import combinational, specs


def compare(a: dict, b: dict) -> dict:
    """Largest relative difference (%) of b against a, per quantity."""
    worst = {q: 0.0 for q in ("delay", "trans", "energy")}
    escale = max(abs(v["energy"]) for v in a.values()) or 1.0
    for key, ra in a.items():
        rb = b[key]
        for q in worst:
            ref = escale if q == "energy" else abs(ra[q])
            if ref == 0:
                continue
            worst[q] = max(worst[q], 100.0 * abs(rb[q] - ra[q]) / ref)
    # input capacitance: Liberty gives one value per pin and edge, the mean
    # over the pin's table points; compare that (single points carry
    # integration noise of +-0.3 % even in the reference)
    worst["cap"] = 0.0
    for e in ("r", "f"):
        ca = [v["cap"] for k, v in a.items() if k[1] == e]
        cb = [b[k]["cap"] for k, v in a.items() if k[1] == e]
        if ca and sum(ca):
            worst["cap"] = max(worst["cap"], 100.0 * abs(sum(cb) - sum(ca)) / abs(sum(ca)))
    return worst


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells", required=True)
    ap.add_argument("--corner-name", default="tt_025C_1v80", choices=sorted(spice.CORNERS))
    ap.add_argument("--netlist-dir", default="build/ext")
    ap.add_argument("--slews", default="0,3,6")
    ap.add_argument("--work", default="build/char/refine_check")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--tol", type=float, default=0.5)
    a = ap.parse_args(argv)
    corner, temp, vdd = spice.CORNERS[a.corner_name]
    models = spice.flatten_models(corner, a.work)
    slews = [int(s) for s in a.slews.split(",")]
    pairs = []
    for cell in a.cells.split(","):
        pl = combinational.CellPlan(cell, specs.get(cell), a.netlist_dir, models, corner, temp, vdd,
                            a.work)
        seen = set()
        for key, job in pl.jobs():
            if key[0] == "leak":
                continue
            o, p, sn, sense, i = key[:5]
            if (o, p, sense, i) in seen or i not in slews:
                continue
            seen.add((o, p, sense, i))
            loads = pl.loads[o]
            ref = dataclasses.replace(job, loads=loads, refine=False,
                                      rundir=job.rundir + "_ref")
            two = dataclasses.replace(job, loads=loads, refine=True,
                                      rundir=job.rundir + "_two")
            pairs.append((f"{cell} {o}<-{p} {sense} {sn} s{i}", ref, two))
    jobs = [((n, w), j) for n, r, t in pairs for w, j in (("ref", r), ("two", t))]
    t0 = time.time()
    took = {}

    def timed(j):
        t = time.time()
        r = j.run()
        return r, time.time() - t
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=a.jobs) as ex:
        res = dict(zip([k for k, _ in jobs], ex.map(lambda kj: timed(kj[1]), jobs)))
    bad = 0
    tot = {"ref": 0.0, "two": 0.0}
    print(f"{'arc':52s} {'delay%':>7s} {'trans%':>7s} {'energy%':>8s} {'cap%':>6s} "
          f"{'ref s':>6s} {'two s':>6s}")
    for n, _r, _t in pairs:
        (ra, ta), (rb, tb) = res[(n, "ref")], res[(n, "two")]
        tot["ref"] += ta
        tot["two"] += tb
        w = compare(ra, rb)
        flag = "" if max(w.values()) <= a.tol else "  OVER"
        bad += bool(flag)
        print(f"{n:52s} {w['delay']:7.3f} {w['trans']:7.3f} {w['energy']:8.3f} {w['cap']:6.3f} "
              f"{ta:6.1f} {tb:6.1f}{flag}")
    print(f"{len(pairs)} arcs, {time.time() - t0:.0f} s wall; ngspice time one-pass "
          f"{tot['ref']:.0f} s, two-pass {tot['two']:.0f} s; "
          f"{bad} over {a.tol} %")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
