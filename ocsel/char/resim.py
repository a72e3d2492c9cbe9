"""Re-simulate one arc of a Liberty file at a random table point.

    python -m ocsel.char.resim LIB CELL [--netlist-dir build/ext] [--seed S] [--tol 0.10]

The seed picks an output pin, a timing group (related pin, timing_sense) and a
table point [i, j].  At (index_1[i], index_2[j]) read from the Liberty, every
sensitizing side-input state is simulated as the characterizer does; the
worst case is checked against cell_rise, cell_fall, rise_transition,
fall_transition and the related pin's rise_power/fall_power, and the related
pin's rise/fall_capacitance against a simulation at their own point.
A value passes if |lib - sim| <= tol * max(|lib|, |sim|) + floor, with floors
of 1 ps (times), 0.1 fJ (energies) and 0.01 fF (capacitances) so that
near-zero entries (negative delays, energies near 0) do not make the check
meaningless.  Exit 0 on pass, 1 on fail.
"""
from __future__ import annotations

import argparse
import os
import random
import re
import sys
import time

from .. import library
from .. import spice
from . import charz, liberty

FLOOR = {"time": 0.001, "energy": 0.0001, "cap": 0.00001}
KIND = {"cell_rise": "time", "cell_fall": "time", "rise_transition": "time",
        "fall_transition": "time", "rise_power": "energy", "fall_power": "energy",
        "rise_capacitance": "cap", "fall_capacitance": "cap"}


def parse_corner(name: str):
    m = re.fullmatch(r"ocsel__([a-z_]+?)_(n?)(\d+)C_(\d+)v(\d+)", name)
    if not m:
        raise SystemExit(f"library name {name!r} is not ocsel__<corner>_<temp>C_<v>v<mv>")
    corner = m.group(1)
    temp = -int(m.group(3)) if m.group(2) else int(m.group(3))
    vdd = float(f"{m.group(4)}.{m.group(5)}")
    return corner, temp, vdd


def _one(g):
    if len(g) != 1:
        raise SystemExit(f"expected one group, found {len(g)}")
    return g[0]


def resim(lib_path, cell, netlist_dir, seed, tol, workdir, log=print):
    lib = liberty.read(lib_path)
    corner, temp, vdd = parse_corner(lib.args[0])
    for a, want in (("nom_temperature", temp), ("nom_voltage", vdd)):
        if abs(float(lib.attr(a)) - want) > 1e-9:
            raise SystemExit(f"{lib_path}: {a} {lib.attr(a)} disagrees with name {lib.args[0]}")
    cg = _one(lib.sub("cell", cell))
    spec = library.spec(cell)
    outs = [p for p in cg.sub("pin") if p.attr("direction") == "output"]
    for p in outs:
        if p.attr("function") != spec.function.get(p.args[0]):
            raise SystemExit(f"{cell}/{p.args[0]}: Liberty function {p.attr('function')!r} "
                             f"!= registry {spec.function.get(p.args[0])!r}")
    rng = random.Random(seed)
    outg = rng.choice([p for p in outs if p.sub("timing")])
    out = outg.args[0]
    tg = rng.choice(outg.sub("timing"))
    pin, sense = tg.attr("related_pin"), tg.attr("timing_sense")
    idx1 = tg.sub("cell_rise")[0].floats("index_1")[0]
    idx2 = tg.sub("cell_rise")[0].floats("index_2")[0]
    i, j = rng.randrange(len(idx1)), rng.randrange(len(idx2))
    log(f"resim: {cell} {pin}->{out} {sense} point [{i},{j}] = "
        f"slew {idx1[i]} ns, load {idx2[j]} pF (seed {seed})")

    models = spice.flatten_models(corner, workdir)
    cmax = {p.args[0]: float(p.attr("max_capacitance")) for p in outs}
    plan = charz.CellPlan(cell, spec, netlist_dir, models, corner, temp, vdd, workdir, cmax=cmax)
    # other outputs carry their first load index, as in characterization
    for p in outs:
        t = p.sub("timing")
        if t:
            plan.loads[p.args[0]] = t[0].sub("cell_rise")[0].floats("index_2")[0]
    vecs = charz.vectors(plan.exprs[out], plan.inputs, pin)
    jobs = []
    for n, (side, f0, f1, s) in enumerate(vecs):
        jobs.append((("pt", n, s), plan.arc_job(out, pin, side, f0, f1, idx1[i], [idx2[j]],
                                                f"resim_{out}_{pin}_{n}_pt")))
        jobs.append((("cap", n, s), plan.arc_job(
            out, pin, side, f0, f1, charz.SLEW_INDEX[charz.CAP_SLEW_I],
            [plan.loads[out][charz.CAP_LOAD_K]], f"resim_{out}_{pin}_{n}_cap")))
    t0 = time.time()
    res = charz.run_jobs(jobs, min(len(jobs), os.cpu_count() or 1))
    simv = {}

    def worst(name, v):
        simv[name] = v if name not in simv else max(simv[name], v)

    for (what, _n, s), r in res.items():
        for (_k, e), v in r.items():
            d = v["out_dir"]
            if what == "pt":
                if s == sense:
                    worst(f"cell_{d}", v["delay"])
                    worst(f"{d}_transition", v["trans"])
                worst(f"{d}_power", v["energy"])
            else:
                worst(f"{'rise' if e == 'r' else 'fall'}_capacitance", v["cap"])
    libv = {}
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        libv[name] = tg.sub(name)[0].floats("values")[i][j]
    pw = _one([g for g in outg.sub("internal_power") if g.attr("related_pin") == pin])
    for name in ("rise_power", "fall_power"):
        libv[name] = pw.sub(name)[0].floats("values")[i][j]
    ping = _one(cg.sub("pin", pin))
    for name in ("rise_capacitance", "fall_capacitance"):
        libv[name] = float(ping.attr(name))
    ok = True
    for name, lv in libv.items():
        sv = simv[name]
        lim = tol * max(abs(lv), abs(sv)) + FLOOR[KIND[name]]
        bad = abs(lv - sv) > lim
        ok &= not bad
        rel = (lv - sv) / abs(sv) if sv else float("inf")
        log(f"  {'FAIL' if bad else 'ok  '} {name:17s} lib {lv:.7g}  sim {sv:.7g}  "
            f"({100 * rel:+.2f} %)")
    log(f"resim: {'PASS' if ok else 'FAIL'} ({len(jobs)} ngspice runs, {time.time() - t0:.1f} s)")
    return ok


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m ocsel.char.resim", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("lib")
    ap.add_argument("cell")
    ap.add_argument("--netlist-dir", default="build/ext")
    ap.add_argument("--seed", type=int, default=0)
    ap.add_argument("--tol", type=float, default=0.10)
    ap.add_argument("--work", default="build/char")
    a = ap.parse_args(argv)
    return 0 if resim(a.lib, a.cell, a.netlist_dir, a.seed, a.tol, a.work) else 1


if __name__ == "__main__":
    sys.exit(main())
