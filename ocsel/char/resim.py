"""Re-simulate one arc of a Liberty file at a random table point.

    python -m ocsel.char.resim LIB CELL [--netlist-dir build/ext] [--netlist PATH]
                                        [--seed S] [--tol 0.10]

The seed picks an output pin, a timing group (related pin, timing_sense) and a
table point [i, j].  At (index_1[i], index_2[j]) read from the Liberty, every
sensitizing side-input state is simulated as the characterizer does; the
worst case is checked against cell_rise, cell_fall, rise_transition,
fall_transition and the related pin's rise_power/fall_power, and the related
pin's rise/fall_capacitance against a simulation at their own point.
A value passes if |lib - sim| <= tol * max(|lib|, |sim|) + floor, with floors
of 1 ps (times), 0.1 fJ (energies) and 0.01 fF (capacitances) so that
near-zero entries (negative delays, energies near 0) do not make the check
meaningless.

Flip-flops: the seed picks a CLK->Q table point [i, j] (cell_rise,
cell_fall, transitions, Q rise/fall_power, and CLK's and D's input power at
slew i; pin capacitances at their own point) and a constraint point
[i, j] and D direction: setup and hold there are found again by bisection
(floor 2 ps: two bisections to 1 ps).
Cells without inputs (tie cells): the constant output at DC and
cell_leakage_power (floor 1e-6 nW).

Exit 0 on pass, 1 on fail.
"""
from __future__ import annotations

import argparse
import os
import random
import re
import sys
import time

from .. import spice
from . import combinational, liberty, sequential, specs

FLOOR = {"time": 0.001, "energy": 0.0001, "cap": 0.00001, "constraint": 0.002,
         "leak": 1e-6}
KIND = {"cell_rise": "time", "cell_fall": "time", "rise_transition": "time",
        "fall_transition": "time", "rise_power": "energy", "fall_power": "energy",
        "rise_capacitance": "cap", "fall_capacitance": "cap"}


def _kind(name):
    for k, v in KIND.items():
        if name == k or name.endswith(" " + k):
            return v
    if "setup" in name or "hold" in name:
        return "constraint"
    if "leakage" in name:
        return "leak"
    raise KeyError(name)


def judge(libv, simv, tol, log):
    """Compare {name: value}; log one line each; True if all pass."""
    ok = True
    for name, lv in libv.items():
        sv = simv[name]
        lim = tol * max(abs(lv), abs(sv)) + FLOOR[_kind(name)]
        bad = abs(lv - sv) > lim
        ok &= not bad
        rel = (lv - sv) / abs(sv) if sv else (0.0 if lv == sv else float("inf"))
        log(f"  {'FAIL' if bad else 'ok  '} {name:28s} lib {lv:.7g}  sim {sv:.7g}  "
            f"({100 * rel:+.2f} %)")
    return ok


def parse_corner(name: str):
    m = re.fullmatch(r"ocsel(?:_[a-z]+)?__([a-z_]+?)_(n?)(\d+)C_(\d+)v(\d+)", name)
    if not m:
        raise SystemExit(f"library name {name!r} is not ocsel[_<family>]__<corner>_<temp>C_<v>v<mv>")
    corner = m.group(1)
    temp = -int(m.group(3)) if m.group(2) else int(m.group(3))
    vdd = float(f"{m.group(4)}.{m.group(5)}")
    return corner, temp, vdd


def _one(g):
    if len(g) != 1:
        raise SystemExit(f"expected one group, found {len(g)}")
    return g[0]


def resim(lib_path, cell, netlist_dir, seed, tol, workdir, log=print, netlist=None,
          point=None, cons_point=None):
    """point: (i, j) of the delay table instead of a random one; cons_point: (i, j, v)
    of the flop's constraint tables (v: the D value captured / D rising = 1)."""
    lib = liberty.read(lib_path)
    corner, temp, vdd = parse_corner(lib.args[0])
    for a, want in (("nom_temperature", temp), ("nom_voltage", vdd)):
        if abs(float(lib.attr(a)) - want) > 1e-9:
            raise SystemExit(f"{lib_path}: {a} {lib.attr(a)} disagrees with name {lib.args[0]}")
    cg = _one(lib.sub("cell", cell))
    spec = specs.get(cell)
    outs = [p for p in cg.sub("pin") if p.attr("direction") == "output"]
    for p in outs:
        if p.attr("function") != spec.function.get(p.args[0]):
            raise SystemExit(f"{cell}/{p.args[0]}: Liberty function {p.attr('function')!r} "
                             f"!= library {spec.function.get(p.args[0])!r}")
    rng = random.Random(seed)
    models = spice.flatten_models(corner, workdir)
    if specs.sequential(spec) and spec.seq.get("domino"):
        return resim_domino(lib_path, cg, spec, outs, rng, seed, netlist_dir, netlist, models,
                            corner, temp, vdd, tol, workdir, log, point, cons_point)
    if specs.sequential(spec):
        return resim_seq(cg, spec, outs, rng, seed, netlist_dir, netlist, models, corner, temp,
                         vdd, tol, workdir, log, point, cons_point)
    if not spec.inputs:
        return resim_tie(cg, spec, seed, netlist_dir, netlist, models, corner, temp, vdd, tol,
                         workdir, log)
    outg = rng.choice([p for p in outs if p.sub("timing")])
    out = outg.args[0]
    tg = rng.choice(outg.sub("timing"))
    pin, sense = tg.attr("related_pin"), tg.attr("timing_sense")
    idx1 = tg.sub("cell_rise")[0].floats("index_1")[0]
    idx2 = tg.sub("cell_rise")[0].floats("index_2")[0]
    i, j = rng.randrange(len(idx1)), rng.randrange(len(idx2))
    if point:
        i, j = point
    log(f"resim: {cell} {pin}->{out} {sense} point [{i},{j}] = "
        f"slew {idx1[i]} ns, load {idx2[j]} pF (seed {seed})")

    cmax = {p.args[0]: float(p.attr("max_capacitance")) for p in outs}
    plan = combinational.CellPlan(cell, spec, netlist_dir, models, corner, temp, vdd, workdir, cmax=cmax,
                          netlist=netlist)
    # other outputs carry their first load index, as in characterization
    for p in outs:
        t = p.sub("timing")
        if t:
            plan.loads[p.args[0]] = t[0].sub("cell_rise")[0].floats("index_2")[0]
    # the Liberty's pin capacitance is the largest over every output's arcs
    # from this pin at (CAP_SLEW_I, CAP_LOAD_K) (combinational.assemble): the cap jobs
    # cover all outputs, the table point only `out`.  Arcs whose tables came
    # from one screened side (combinational.SCREEN_MAX): screen again the same way and
    # keep that side only
    allj = dict(plan.jobs())
    scr = [(k, j) for k, j in allj.items()
           if k[0] != "leak" and k[1] == pin and (k[0], pin, k[3]) in plan.screened]
    keep = None
    if scr:
        sres = combinational.run_jobs(scr, min(len(scr), os.cpu_count() or 1))
        plan.followup(sres, only={(o, pin) for o in plan.outputs})
        keep = {(o_, sense_, sn) for (o_, p_, sense_), sn in plan.chosen.items() if p_ == pin}
        log(f"resim: screened {len(scr)} side states, kept {sorted(keep)}")

    def kept(o):
        vs = combinational.vectors(plan.exprs[o], plan.inputs, pin)
        return [v for v in vs if (o, pin, v[3]) not in plan.screened
                or (o, v[3], combinational._sidename(v[0], plan.inputs)) in keep]
    jobs = []
    for n, (side, f0, f1, s) in enumerate(kept(out)):
        jobs.append((("pt", n, s), plan.arc_job(out, pin, side, f0, f1, idx1[i], [idx2[j]],
                                                f"resim_{out}_{pin}_{n}_pt")))
    for o in plan.outputs:
        for n, (side, f0, f1, s) in enumerate(kept(o)):
            jobs.append((("cap", f"{o}{n}", s), plan.arc_job(
                o, pin, side, f0, f1, combinational.SLEW_INDEX[combinational.CAP_SLEW_I],
                [plan.loads[o][combinational.CAP_LOAD_K]], f"resim_{o}_{pin}_{n}_cap")))
    t0 = time.time()
    res = combinational.run_jobs(jobs, min(len(jobs), os.cpu_count() or 1))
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
    ok = judge(libv, simv, tol, log)
    log(f"resim: {'PASS' if ok else 'FAIL'} ({len(jobs)} ngspice runs, {time.time() - t0:.1f} s)")
    return ok


def resim_tie(cg, spec, seed, netlist_dir, netlist, models, corner, temp, vdd, tol, workdir, log):
    """Cells without inputs: DC output = function, and cell_leakage_power (no table
    point to draw; the seed is named like every run's)."""
    cell = spec.name
    plan = combinational.CellPlan(cell, spec, netlist_dir, models, corner, temp, vdd, workdir,
                          netlist=netlist)
    (_k, job), = [kj for kj in plan.jobs() if kj[0] == ("leak",)]
    log(f"resim: {cell} (no inputs): DC output and leakage (seed {seed})")
    t0 = time.time()
    r = job.run()
    plan.check_states(r["vout"], vdd)          # raises if the output is not the constant
    for o in spec.outputs:
        log(f"  ok   {o} = {r['vout'][0][o]:.4f} V at DC (function {spec.function[o]!r})")
    libv = {"cell_leakage_power": float(cg.attr("cell_leakage_power"))}
    simv = {"cell_leakage_power": sum(r["leak"]) / len(r["leak"])}
    ok = judge(libv, simv, tol, log)
    log(f"resim: {'PASS' if ok else 'FAIL'} (1 ngspice run, {time.time() - t0:.1f} s)")
    return ok


def _seq_plan(cg, spec, outs, netlist_dir, netlist, models, corner, temp, vdd, workdir):
    """The characteriser's plan of a clocked cell, after checking the Liberty's
    ff group, clock pin and rising_edge arc against the spec: (plan, output pin
    group, its rising_edge timing group)."""
    cell = spec.name
    cmax = {p.args[0]: float(p.attr("max_capacitance")) for p in outs}
    plan = sequential.SeqPlan(cell, spec, netlist_dir, models, corner, temp, vdd, workdir, cmax=cmax,
                       netlist=netlist)
    info, ck = plan.info, plan.info.clock
    ff = cg.sub("ff")
    if len(ff) != 1 or tuple(ff[0].args) != tuple(info.state) \
            or ff[0].attr("clocked_on") != ck or ff[0].attr("next_state") != info.next_state:
        raise SystemExit(f"{cell}: Liberty ff group does not match the spec {spec.seq}")
    if _one(cg.sub("pin", ck)).attr("clock") != "true":
        raise SystemExit(f"{cell}: pin {ck} is not marked as a clock")
    outg = _one(cg.sub("pin", plan.out))
    tg = _one([t for t in outg.sub("timing") if t.attr("timing_type") == "rising_edge"])
    if tg.attr("related_pin") != ck:
        raise SystemExit(f"{cell}: rising_edge arc related to {tg.attr('related_pin')}, not {ck}")
    return plan, outg, tg


def _table_point(tg, rng, point=None):
    """(index_1, index_2, i, j): a random CLK->Q table point, or `point`."""
    idx1 = tg.sub("cell_rise")[0].floats("index_1")[0]
    idx2 = tg.sub("cell_rise")[0].floats("index_2")[0]
    i, j = rng.randrange(len(idx1)), rng.randrange(len(idx2))
    if point:
        i, j = point
    return idx1, idx2, i, j


def _cons_point(cg, cell, dp, ck, types, rng, cons_point=None):
    """(timing groups of data pin dp by type, index_1, index_2, ci, cj, v): a random
    constraint point and captured value v, or `cons_point`; every group of
    `types` must be there, related to the clock."""
    cons = {t.attr("timing_type"): t for t in _one(cg.sub("pin", dp)).sub("timing")}
    for tt in types:
        if tt not in cons or cons[tt].attr("related_pin") != ck:
            raise SystemExit(f"{cell}: no {tt} group of {dp} related to {ck}")
    cidx1 = cons["setup_rising"].sub("rise_constraint")[0].floats("index_1")[0]
    cidx2 = cons["setup_rising"].sub("rise_constraint")[0].floats("index_2")[0]
    ci, cj, v = rng.randrange(len(cidx1)), rng.randrange(len(cidx2)), rng.randrange(2)
    if cons_point:
        ci, cj, v = cons_point
    return cons, cidx1, cidx2, ci, cj, v


def resim_seq(cg, spec, outs, rng, seed, netlist_dir, netlist, models, corner, temp, vdd, tol,
              workdir, log, point=None, cons_point=None):
    """Flip-flop: one CLK->Q table point and one setup/hold point."""
    cell = spec.name
    plan, outg, tg = _seq_plan(cg, spec, outs, netlist_dir, netlist, models, corner, temp, vdd, workdir)
    ck, dp, out = plan.info.clock, plan.info.data, plan.out
    idx1, idx2, i, j = _table_point(tg, rng, point)
    plan.loads[out] = idx2
    cons, cidx1, cidx2, ci, cj, v = _cons_point(cg, cell, dp, ck, ("setup_rising", "hold_rising"),
                                                rng, cons_point)
    log(f"resim: {cell} {ck}->{out} point [{i},{j}] = slew {idx1[i]} ns, load {idx2[j]} pF; "
        f"{dp} {'rising' if v else 'falling'} constraint point [{ci},{cj}] = {ck} slew "
        f"{cidx1[ci]} ns, {dp} slew {cidx2[cj]} ns (seed {seed})")
    cap_slew = combinational.SLEW_INDEX[combinational.CAP_SLEW_I]
    cap_load = idx2[combinational.CAP_LOAD_K]
    jobs = [(("pt",), plan.arc_job(idx1[i], [idx2[j]], f"resim_arc_{i}_{j}")),
            (("cap",), plan.arc_job(cap_slew, [cap_load], "resim_arc_cap")),
            *[((w,), sequential.ConsJob(plan.bench, plan.info, out, cidx1[ci], cidx2[cj],
                                 plan.loads[out][sequential.CONS_LOAD_K], v,
                                 plan._dir(f"resim_{w}_{ci}_{cj}_v{v}"), what=(w,)))
              for w in ("setup", "hold")]]
    t0 = time.time()
    res = combinational.run_jobs(jobs, len(jobs))
    pt, cap = res[("pt",)][0], res[("cap",)][0]
    cr = {"setup": res[("setup",)]["setup"], "hold": res[("hold",)]["hold"],
          "probes": res[("setup",)]["probes"] + res[("hold",)]["probes"]}
    libv, simv = {}, {}
    for d in ("rise", "fall"):
        libv[f"cell_{d}"] = tg.sub(f"cell_{d}")[0].floats("values")[i][j]
        simv[f"cell_{d}"] = pt["arc"][d]["delay"]
        libv[f"{d}_transition"] = tg.sub(f"{d}_transition")[0].floats("values")[i][j]
        simv[f"{d}_transition"] = pt["arc"][d]["trans"]
    pw = _one([g for g in outg.sub("internal_power") if g.attr("related_pin") == ck])
    for d in ("rise", "fall"):
        libv[f"{out} {d}_power"] = pw.sub(f"{d}_power")[0].floats("values")[i][j]
        simv[f"{out} {d}_power"] = pt["arc"][d]["energy"]
    for p, key in ((ck, "clk"), (dp, "d")):
        pg = _one(cg.sub("pin", p))
        ip = _one(pg.sub("internal_power"))
        for d in ("rise", "fall"):
            libv[f"{p} {d}_power"] = ip.sub(f"{d}_power")[0].floats("values")[0][i]
            simv[f"{p} {d}_power"] = pt[f"{key}_{d}"]["energy"]
            libv[f"{p} {d}_capacitance"] = float(pg.attr(f"{d}_capacitance"))
            simv[f"{p} {d}_capacitance"] = cap[f"{key}_{d}"]["cap"]
    # rise_constraint: D rising; setup captures v=1 on a D rise, hold keeps v=0 against one
    setup_tab = "rise_constraint" if v == 1 else "fall_constraint"
    hold_tab = "rise_constraint" if v == 0 else "fall_constraint"
    libv[f"setup_rising {setup_tab}"] = \
        cons["setup_rising"].sub(setup_tab)[0].floats("values")[ci][cj]
    simv[f"setup_rising {setup_tab}"] = cr["setup"]
    libv[f"hold_rising {hold_tab}"] = cons["hold_rising"].sub(hold_tab)[0].floats("values")[ci][cj]
    simv[f"hold_rising {hold_tab}"] = cr["hold"]
    ok = judge(libv, simv, tol, log)
    log(f"resim: {'PASS' if ok else 'FAIL'} ({len(jobs)} ngspice processes, "
        f"{cr['probes']} constraint probes, {time.time() - t0:.1f} s)")
    return ok



def resim_domino(lib_path, cg, spec, outs, rng, seed, netlist_dir, netlist, models, corner,
                 temp, vdd, tol, workdir, log, point=None, cons_point=None):
    """LSDL latch (kind lsdl, docs/lsdl_liberty.md): the Liberty's bias level must
    be the spec's; one CLK->Q table point (worst over the data pins' runs, as
    assembled), the pin capacitances, the bias pin's capacitance, and one
    constraint point of one data pin: captured 1 (D rising) -> setup_rising
    rise_constraint and hold_rising fall_constraint; captured 0 -> setup_rising
    fall_constraint and hold_falling rise_constraint (held to the falling edge).
    The minder cells' hold_falling fall_constraint (recharge probes of up to
    300 ns) is not re-simulated here."""
    cell = spec.name
    head = open(lib_path).read(4000)
    for p, dv in (spec.seq.get("bias") or {}).items():
        if sequential.bias_note(cell, p, dv) not in head:
            raise SystemExit(f"{lib_path}: its header does not say {sequential.bias_note(cell, p, dv)!r}: the "
                             f"Liberty was made at another bias than the cell's "
                             f"(regenerate it: make lsdl-lib)")
    plan, outg, tg = _seq_plan(cg, spec, outs, netlist_dir, netlist, models, corner, temp, vdd, workdir)
    info, ck, out = plan.info, plan.info.clock, plan.out
    idx1, idx2, i, j = _table_point(tg, rng, point)
    plan.loads[out] = idx2
    datas = list(info.datas)
    dp = rng.choice(datas)
    cons, cidx1, cidx2, ci, cj, v = _cons_point(
        cg, cell, dp, ck, ("setup_rising", "hold_rising", "hold_falling"), rng, cons_point)
    hw = "hold" if v == 1 else "hold_falling"
    log(f"resim: {cell} {ck}->{out} point [{i},{j}] = slew {idx1[i]} ns, load {idx2[j]} pF "
        f"(data pins {' '.join(datas)}); {dp} captures {v}: setup and {hw} at [{ci},{cj}] = "
        f"{ck} slew {cidx1[ci]} ns, {dp} slew {cidx2[cj]} ns (seed {seed})")
    cap_slew = combinational.SLEW_INDEX[combinational.CAP_SLEW_I]
    cap_load = idx2[combinational.CAP_LOAD_K]
    jobs = []
    for p in datas:
        jobs.append((("pt", p), plan.arc_job(idx1[i], [idx2[j]], f"resim_arc_{p}_{i}_{j}", p)))
        jobs.append((("cap", p), plan.arc_job(cap_slew, [cap_load], f"resim_arc_{p}_cap", p)))
    for w in ("setup", hw):
        jobs.append(((w,), sequential.ConsJob(plan.bench, info, out, cidx1[ci], cidx2[cj],
                                       plan.loads[out][sequential.CONS_LOAD_K], v,
                                       plan._dir(f"resim_{w}_{dp}_{ci}_{cj}_v{v}"), what=(w,),
                                       dpin=dp, side=info.side(dp))))
    if info.bias:
        jobs.append((("biascap",), sequential.BiasCapJob(plan.bench, info, out, idx2[0],
                                                  plan._dir("resim_biascap"))))
    t0 = time.time()
    res = combinational.run_jobs(jobs, min(len(jobs), os.cpu_count() or 1))
    libv, simv = {}, {}
    for d in ("rise", "fall"):
        for q, name in (("delay", f"cell_{d}"), ("trans", f"{d}_transition")):
            libv[name] = tg.sub(name)[0].floats("values")[i][j]
            simv[name] = max(res[("pt", p)][0]["arc"][d][q] for p in datas)
    pw = _one([g for g in outg.sub("internal_power") if g.attr("related_pin") == ck])
    for d in ("rise", "fall"):
        libv[f"{out} {d}_power"] = pw.sub(f"{d}_power")[0].floats("values")[i][j]
        simv[f"{out} {d}_power"] = max(res[("pt", p)][0]["arc"][d]["energy"] for p in datas)
    for p in [ck, *datas]:
        pg = _one(cg.sub("pin", p))
        for d in ("rise", "fall"):
            libv[f"{p} {d}_capacitance"] = float(pg.attr(f"{d}_capacitance"))
            simv[f"{p} {d}_capacitance"] = (
                max(res[("cap", x)][0][f"clk_{d}"]["cap"] for x in datas) if p == ck
                else res[("cap", p)][0][f"d_{d}"]["cap"])
    for p, _dv in info.bias:
        pg = _one(cg.sub("pin", p))
        for d in ("rise", "fall"):
            libv[f"{p} {d}_capacitance"] = float(pg.attr(f"{d}_capacitance"))
            simv[f"{p} {d}_capacitance"] = res[("biascap",)][p][d]
    setup_tab = "rise_constraint" if v == 1 else "fall_constraint"
    libv[f"setup_rising {setup_tab}"] = \
        cons["setup_rising"].sub(setup_tab)[0].floats("values")[ci][cj]
    simv[f"setup_rising {setup_tab}"] = res[("setup",)]["setup"]
    if v == 1:
        name, tab = "hold_rising", "fall_constraint"
    else:
        name, tab = "hold_falling", "rise_constraint"
    libv[f"{name} {tab}"] = cons[name].sub(tab)[0].floats("values")[ci][cj]
    simv[f"{name} {tab}"] = res[(hw,)][hw]
    ok = judge(libv, simv, tol, log)
    probes = res[("setup",)]["probes"] + res[(hw,)]["probes"]
    log(f"resim: {'PASS' if ok else 'FAIL'} ({len(jobs)} ngspice processes, "
        f"{probes} constraint probes, {time.time() - t0:.1f} s)")
    return ok


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m ocsel.char.resim", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("lib")
    ap.add_argument("cell")
    ap.add_argument("--netlist-dir", default="build/ext")
    ap.add_argument("--netlist", help="the cell's netlist instead of DIR/CELL/CELL.rc.spice")
    ap.add_argument("--seed", type=int, default=0)
    ap.add_argument("--point", help="I,J: this delay-table point instead of a random one")
    ap.add_argument("--cons", help="I,J,V: this constraint point of a flop (V=1: D rising)")
    ap.add_argument("--tol", type=float, default=0.10)
    ap.add_argument("--work", default="build/char")
    a = ap.parse_args(argv)
    point = tuple(int(x) for x in a.point.split(",")) if a.point else None
    cons = tuple(int(x) for x in a.cons.split(",")) if a.cons else None
    if (point and len(point) != 2) or (cons and len(cons) != 3):
        raise SystemExit("--point wants I,J and --cons I,J,V")
    return 0 if resim(a.lib, a.cell, a.netlist_dir, a.seed, a.tol, a.work,
                      netlist=a.netlist, point=point, cons_point=cons) else 1


if __name__ == "__main__":
    sys.exit(main())
