"""Margin benches of the LSDL latches (issue benches 1-7), on any netlist of
the cells: the hand schematics (stand-ins) or the extracted RC netlists.

  python -m ocsel.studies.lsdl_margins --netlist CELL=PATH ... [--node [CELL:]dyn=NAME]
         [--full | --ci] [--bench function,glitch,...] --out build/lsdl

Benches (definitions and limits: docs/lsdl_margins.md):
  function  every ordered pair of input vectors through the latch, every corner
  glitch    excursion of a Q_N that must stay put, every corner (< 10 % VDD)
  hold      long evaluate with the tree off at the leaky corners, then two
            ordinary cycles; the minder-response check for minder cells
  window    per corner the VBIAS range that holds (static, leakage side) and
            evaluates on time (speed side); common window; operating bias inside?
  mc        mismatch Monte Carlo yield of the window at the operating bias
  keeper    current injected into dyn: I_hold_min (leaky) vs I_eval_max (slow)
  pulse     minimum clock-high and clock-low pulse widths per corner

Each bench prints PASS/FAIL per cell and corner against its limit and writes
<out>/<bench>.json and <out>/<bench>.png.  `python -m ocsel.studies.lsdl_margins_report`
turns them into reports/lsdl_latch.md.  At most MAX_PROCS ngspice processes.
Exit status 3 if any bench fails (0 if all pass; anything else: an error).
"""
from __future__ import annotations

import argparse
import itertools
import json
import math
import os
import sys
import time

from ..lsdl import bench as b
from ..stamp import commit
from ..lsdl.corners import BY_ROLE, CORNERS, LEAKY, tag

ROOT = b.ROOT
BENCHES = ("function", "glitch", "hold", "window", "mc", "keeper", "pulse")
# operating bias VDD - delta: per cell from its family module (bench.op_bias:
# minder 0.5 V, keeper 0.7 V), unless --op-delta sets one for all cells
GLITCH_LIMIT = 0.10     # fraction of VDD (the paper's limit)
SPEED_LIMIT = 1.10      # speed side: dfall <= 1.10 x its feedback-off value
HOLD_LEVEL = 0.90       # dyn (or Q_N) >= 0.9 VDD
RESPONSE_LIMIT = 10.0   # minder current ratio bias 0 / bias VDD
KEEPER_MARGIN = 10.0    # I_eval_max / I_hold_min
PULSE_LIMIT = 0.5e-9    # minimum pulse width <= half the 1 ns phase of the 2 ns clock
MC_SEED = 20240501
ALL = tuple(c.role for c in CORNERS)
SLOW = ("slow", "slow_hot", "fight")

# what --full and --ci run (docs/lsdl_margins.md)
CONFIGS = {
    "full": dict(
        function=ALL, hold=LEAKY, tlong=1e-3,
        window=ALL, window_step=0.05,
        mc=ALL, mc_n=100,
        keeper_hold=LEAKY, keeper_eval=SLOW, keeper_per_decade=8,
        pulse=ALL, widths=[w * 1e-12 for w in (40, 50, 60, 70, 80, 90, 100, 120, 140, 170, 200, 250,
                                                  300, 400, 500)],
    ),
    "ci": dict(
        function=("typ", "slow_hot", "fast", "fight", "leaky"), hold=("leaky_ff", "leaky", "leaky_warm"), tlong=20e-6,
        window=("typ", "fight", "leaky", "leaky_warm"), window_step=0.2,
        mc=("fight", "leaky"), mc_n=10,
        keeper_hold=LEAKY, keeper_eval=("fight",), keeper_per_decade=4,
        pulse=("slow", "fast"), widths=[w * 1e-12 for w in (40, 60, 80, 100, 150, 200, 300, 500)],
    ),
}


# ---- vectors -----------------------------------------------------------------

def all_pairs(cell):
    """Input vectors per cycle such that every ordered pair of vectors (previous
    cycle, this cycle) occurs: a de Bruijn sequence of order 2 over the 2^n
    vectors (1 input: 5 cycles, 2 inputs: 17)."""
    ins = b.CELLS[cell]["inputs"]
    vs = list(itertools.product((0, 1), repeat=len(ins)))
    k = len(vs)
    # de Bruijn B(k, 2) (Lyndon-word construction)
    a, seq = [0] * (2 * k), []

    def db(t, p):
        if t > 2:
            if 2 % p == 0:
                seq.extend(a[1:p + 1])
        else:
            a[t] = a[t - p]
            db(t + 1, p)
            for j in range(a[t - p] + 1, k):
                a[t] = j
                db(t + 1, t)
    db(1, 1)
    seq = seq + seq[:1]
    return [dict(zip(ins, vs[i])) for i in seq]


def short_vectors(cell):
    """Short sequence for the Monte Carlo and keeper runs: both output
    transitions, a held low Q_N, and (2 inputs) the one-device-off vectors;
    (3 inputs, two trees) each tree evaluating alone and both together."""
    ins = b.CELLS[cell]["inputs"]
    if len(ins) == 1:
        return [{"A": a} for a in (0, 1, 1, 0, 1)]
    if len(ins) == 2:
        return [{"A": x, "B": y} for x, y in ((0, 0), (1, 1), (1, 0), (1, 1), (0, 1), (1, 1))]
    return [dict(zip(ins, v)) for v in ((0, 0, 0), (1, 1, 1), (1, 0, 0), (1, 1, 0), (0, 0, 0), (0, 0, 1),
                                        (0, 1, 0), (1, 1, 1), (1, 1, 1))]


def off_vectors(cell):
    """Input vectors with the tree off (dyn must hold): 1 input A=0; 2 inputs
    00 and the one-device-off vectors 10 (charge sharing) and 01."""
    ins = b.CELLS[cell]["inputs"]
    fn = b.CELLS[cell]["fn"]
    return [dict(zip(ins, v)) for v in itertools.product((0, 1), repeat=len(ins))
            if not fn(dict(zip(ins, v)))]


def hold_vectors(cell):
    """Input vectors with at least one tree off: the nodes of those trees must
    hold (held_nodes).  One tree: the tree-off vectors (off_vectors).  Two
    trees: also the vectors where the other tree evaluates (the complex-output
    latches; in the NAND form Q_N then falls, in the NOR form it stays high)."""
    ins = b.CELLS[cell]["inputs"]
    out = []
    for v in itertools.product((0, 1), repeat=len(ins)):
        d = dict(zip(ins, v))
        if held_nodes(cell, d):
            out.append(d)
    return out


def held_nodes(cell, v):
    """Indices of the dynamic nodes whose tree is off at input vector v."""
    return [j for j, t in enumerate(b.CELLS[cell]["trees"]) if not t(v)]


def vs(v):
    return "".join(str(v[k]) for k in sorted(v))


# ---- helpers -------------------------------------------------------------------

class Ctx:
    """What every bench needs: netlists, probed node, corners, configuration."""

    def __init__(self, netlists, nodes, mode, out, op_delta=None, seed=MC_SEED):
        self.netlists, self.nodes, self.mode, self.out = netlists, nodes, mode, out
        self.cfg = CONFIGS[mode]
        self.op_delta = {c: (b.op_bias(c) if op_delta is None else op_delta) for c in netlists}
        self.seed = seed
        self._fn = None

    def kw(self, cell):
        return dict(path=self.netlists[cell], dyn=self.nodes[cell])

    def vb(self, c, cell):
        """VBIAS of `cell` at corner c (its operating bias)."""
        return round(c.vdd - self.op_delta[cell], 4)

    def op_text(self):
        return ", ".join(f"{c.replace('ocsel__', '')} VDD - {d} V" for c, d in self.op_delta.items())


def kind(cell, path):
    """schematic (cells/<cell>/<cell>.spice), extracted (build/ext or .rc.spice)
    or variant (anything else, e.g. a damaged test input)."""
    p = os.path.realpath(path)
    if p == os.path.realpath(b.cell_path(cell)):
        return "schematic"
    if ".rc." in os.path.basename(p) or f"{os.sep}ext{os.sep}" in p:
        return "extracted"
    return "variant"


def finite(x):
    return isinstance(x, float) and not math.isnan(x) and x >= 0


def _run(jobs):
    return b.run_decks(jobs)


def _mark(ok):
    return "PASS" if ok else "FAIL"


def _fmt_s(x):
    if not finite(x):
        return "-"
    for unit, f in (("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9), ("ps", 1e-12)):
        if x >= f:
            return f"{x / f:.3g} {unit}"
    return f"{x:.3g} s"


# ---- 1 + 2: function and glitch --------------------------------------------------

def _function_rows(ctx):
    """One ngspice process per cell and corner: every ordered vector pair at the
    operating bias (op) and with the feedback off (off, bias = VDD)."""
    if ctx._fn is not None:
        return ctx._fn
    jobs, keys = [], []
    for cell in ctx.netlists:
        vec = all_pairs(cell)
        for r in ctx.cfg["function"]:
            c = BY_ROLE[r]
            pts = [(c.temp, c.vdd, ctx.vb(c, cell), "op"), (c.temp, c.vdd, c.vdd, "off")]
            jobs.append((f"fn_{cell}_{r}", b.function_deck(cell, c.section, pts, vec=vec, **ctx.kw(cell))))
            keys.append((cell, r))
    res = {}
    for (cell, r), rows in zip(keys, _run(jobs)):
        if len(rows) != 2:
            raise RuntimeError(f"function {cell} {r}: ngspice printed {len(rows)} rows")
        res.setdefault(cell, {})[r] = {row["tag"]: b.summarize(cell, row, all_pairs(cell)) for row in rows}
    ctx._fn = res
    return res


def bench_function(ctx):
    rows = _function_rows(ctx)
    out = {"limit": "Q_N within 10 % of VDD of !f at the end of every evaluate phase and of the following "
                    "precharge, every ordered pair of input vectors, at the operating bias and with the "
                    "feedback off (bias = VDD); clock 2 ns, 50 % duty, 40 ps edges, 5 fF on Q_N",
           "cells": {}}
    for cell, per in rows.items():
        cd = {"vectors": [vs(v) for v in all_pairs(cell)], "corners": {}}
        for r, parts in per.items():
            op, off = parts["op"], parts["off"]
            ok = not op["fail"] and not off["fail"]
            cd["corners"][r] = dict(pass_=ok, fail_op=op["fail"], fail_off=off["fail"],
                                    dfall=op["dfall"], drise=op["drise"], precharge=op["precharge"],
                                    dfall_off=off["dfall"], drise_off=off["drise"], energy=op["energy"])
            print(f"function {cell:20} {r:10} {tag(BY_ROLE[r]):18} {_mark(ok)}  dfall {_fmt_s(op['dfall'])} "
                  f"drise {_fmt_s(op['drise'])} precharge {_fmt_s(op['precharge'])}"
                  + ("" if ok else f"  {(op['fail'] + off['fail'])[:3]}"))
        cd["pass"] = all(x["pass_"] for x in cd["corners"].values())
        out["cells"][cell] = cd
    return out


def bench_glitch(ctx):
    rows = _function_rows(ctx)
    out = {"limit": f"largest excursion of a Q_N that must stay put (held high or low through a cycle) "
                    f"< {GLITCH_LIMIT:.0%} of VDD, at the operating bias and with the feedback off",
           "cells": {}}
    for cell, per in rows.items():
        cd = {"corners": {}}
        for r, parts in per.items():
            g = {p: parts[p]["glitch"] for p in ("op", "off")}
            ok = all(finite(x) and x < GLITCH_LIMIT for x in g.values())
            cd["corners"][r] = dict(pass_=ok, glitch_op=g["op"], glitch_off=g["off"])
            print(f"glitch   {cell:20} {r:10} {tag(BY_ROLE[r]):18} {_mark(ok)}  op {g['op']:.2%} off {g['off']:.2%}"
                  f" of VDD (limit {GLITCH_LIMIT:.0%})")
        cd["pass"] = all(x["pass_"] for x in cd["corners"].values())
        out["cells"][cell] = cd
    return out


# ---- 3: hold ----------------------------------------------------------------------

def bench_hold(ctx):
    tl = ctx.cfg["tlong"]
    jobs, keys = [], []
    for cell in ctx.netlists:
        for v in hold_vectors(cell):
            for sec in sorted({BY_ROLE[r].section for r in ctx.cfg["hold"]}):
                pts = [(BY_ROLE[r].temp, BY_ROLE[r].vdd, ctx.vb(BY_ROLE[r], cell), r)
                       for r in ctx.cfg["hold"] if BY_ROLE[r].section == sec]
                jobs.append((f"hold_{cell}_{vs(v)}_{sec}",
                             b.long_eval_deck(cell, sec, pts, tl, vec=v, **ctx.kw(cell))))
                keys.append((cell, v))
    resp_jobs, resp_keys = [], []
    for cell in ctx.netlists:
        if b.CELLS[cell]["form"] != "minder":
            continue
        for j, lab in enumerate(b.CELLS[cell]["labels"]):
            # each node's minder on its own: that node alone discharged
            for r in ("typ", "leaky", "leaky_ff"):
                c = BY_ROLE[r]
                resp_jobs.append((f"resp_{cell}_{lab}_{r}", b.response_deck(
                    cell, c.section, [(c.temp, c.vdd, 0, r)], node=j, **ctx.kw(cell))))
                resp_keys.append((cell, lab))
    allrows = _run(jobs + resp_jobs)
    out = {"limit": f"evaluate phase of {_fmt_s(tl)} at the operating bias with a tree off (every input vector "
                    "that leaves a tree off): Q_N never crosses VDD/2 away from !f, Q_N within 10 % of VDD of !f "
                    f"at its end, every dynamic node whose tree is off >= 0.9 VDD from {b.SETTLE*1e9:.0f} ns "
                    "into it to its end (each node watched on its own), and the next two cycles right "
                    "(the same vector; all inputs 1: Q_N low); minder cells also: supply current with each dynamic "
                    f"node alone low (each node in turn) at bias 0 / bias VDD > {RESPONSE_LIMIT:.0f} (typ, leaky, leaky_ff)",
           "tlong": tl, "cells": {}}
    for (cell, v), rows in zip(keys, allrows[:len(jobs)]):
        labels = b.CELLS[cell]["labels"]
        cd = out["cells"].setdefault(cell, {"corners": {}, "dyn_known": bool(ctx.nodes[cell]),
                                            "nodes": list(labels)})
        low = b.CELLS[cell]["fn"](v)
        watched = held_nodes(cell, v) if ctx.nodes[cell] else []
        for row in rows:
            vdd = row["vdd"]
            flip = row["qflip"] if 0 < row["qflip"] < tl else None
            fails = []
            if flip is not None:
                fails.append(f"Q_N {'rose' if low else 'fell'} through VDD/2 after {_fmt_s(flip)}")
            per = {}
            for j in watched:
                sfx, lab = (f"_{j}" if j else ""), labels[j]
                dyn_fail = None
                if 0 < row[f"dyndrop{sfx}"] < tl:
                    dyn_fail = row[f"dyndrop{sfx}"]
                    fails.append(f"{lab} fell below 0.9 VDD after {_fmt_s(dyn_fail)}")
                elif row[f"dynmin{sfx}"] < HOLD_LEVEL * vdd:
                    # below 0.9 VDD already SETTLE after the edge: the coupling dip
                    rec = row[f"dynrec{sfx}"]
                    dyn_fail = b.SETTLE
                    fails.append(f"{lab} below 0.9 VDD from the clock edge "
                                 + (f"until {_fmt_s(rec)} (recovered)" if 0 < rec < tl else "on (never recovered)"))
                rec = row[f"dynrec{sfx}"]
                per[lab] = dict(dyn_fail=dyn_fail, dynrec=rec if 0 < rec < tl else None,
                                dynmin=row[f"dynmin{sfx}"], dynend=row[f"dynend{sfx}"])
            want_hi = not low
            for key, what in (("q1", "at the end of the long evaluate"), ("qa", "next cycle (same inputs)")):
                q = row[key]
                if (q < HOLD_LEVEL * vdd) if want_hi else (q > (1 - HOLD_LEVEL) * vdd):
                    fails.append(f"Q_N {q:.2f} V {what}, want {'high' if want_hi else 'low'}")
            if row["qb"] > (1 - HOLD_LEVEL) * vdd:
                fails.append(f"cycle after (all 1) Q_N {row['qb']:.2f} V")
            # the worst watched node in the cell-level fields (the report's columns)
            worst = min(per.values(), key=lambda x: x["dynmin"]) if per else None
            cd["corners"].setdefault(row["tag"], {})[vs(v)] = dict(
                pass_=not fails, fails=fails, hold=flip if flip is not None else tl, held_full=flip is None,
                qn_expected="low" if low else "high", nodes=per,
                dyn_fail=next((x["dyn_fail"] for x in per.values() if x["dyn_fail"] is not None), None),
                dynrec=max((x["dynrec"] for x in per.values() if x["dynrec"] is not None), default=None),
                dynmin=worst["dynmin"] if worst else None,
                dynend=min(x["dynend"] for x in per.values()) if per else None, q1=row["q1"])
    rr = {}
    for (cell, lab), rows in zip(resp_keys, allrows[len(jobs):]):
        rr.setdefault(cell, {}).setdefault(lab, {}).update(b.responses(rows))
    for cell, cd in out["cells"].items():
        ok = True
        for r, per in cd["corners"].items():
            for v, x in per.items():
                ok &= x["pass_"]
                hs = "Q_N " + (">= " if x["held_full"] else "") + _fmt_s(x["hold"])
                dm = "".join(f" {lab} min {y['dynmin']:.3f} V" for lab, y in x["nodes"].items())
                print(f"hold     {cell:20} {r:10} {tag(BY_ROLE[r]):18} in={v} {_mark(x['pass_'])}  held {hs}{dm}"
                      + ("" if x["pass_"] else f"  {x['fails']}"))
        if cell in rr:
            # per node (the cell-level `response`: the worse node per corner)
            cd["response_nodes"] = {lab: {r: dict(i_b0=x["i_b0"], i_bvdd=x["i_bvdd"], ratio=x["ratio"],
                                                  pass_=x["ratio"] > RESPONSE_LIMIT) for r, x in per.items()}
                                    for lab, per in rr[cell].items()}
            cd["response"] = {r: min((per[r] for per in cd["response_nodes"].values()), key=lambda x: x["ratio"])
                              for r in next(iter(cd["response_nodes"].values()))}
            for lab, per in cd["response_nodes"].items():
                for r, x in per.items():
                    ok &= x["pass_"]
                    who = "" if len(cd["response_nodes"]) == 1 else f" {lab}"
                    print(f"hold     {cell:20} {r:10} minder response{who} I(b=0)/I(b=VDD) = {x['ratio']:.3g} "
                          f"{_mark(x['pass_'])} (limit > {RESPONSE_LIMIT:.0f})")
        # Q_N kept its state this long at every corner and vector (the run length if it always held)
        cd["longest_hold"] = min(x["hold"] for per in cd["corners"].values() for x in per.values())
        cd["longest_hold_full"] = all(x["held_full"] for per in cd["corners"].values() for x in per.values())
        cd["pass"] = ok
    return out


# ---- 4: bias window -----------------------------------------------------------------

def _deltas(vdd, step):
    n = int(math.floor(vdd / step + 1e-9))
    d = [round(i * step, 4) for i in range(n + 1)]
    if d[-1] < vdd - 1e-9:
        d.append(round(vdd, 4))
    return d


def window_rows(ctx, roles, step):
    """speed: cell -> role -> delta -> summarize(); hold: cell -> role -> vec -> dc row."""
    jobs, keys = [], []
    for cell in ctx.netlists:
        for r in roles:
            c = BY_ROLE[r]
            pts = [(c.temp, c.vdd, round(c.vdd - d, 4), f"{d!r}") for d in _deltas(c.vdd, step)]
            jobs.append((f"win_sp_{cell}_{r}", b.function_deck(cell, c.section, pts, **ctx.kw(cell))))
            keys.append(("speed", cell, None))
        for v in hold_vectors(cell):
            for sec in sorted({BY_ROLE[r].section for r in roles}):
                pts = [(BY_ROLE[r].temp, BY_ROLE[r].vdd, 0.0, r) for r in roles if BY_ROLE[r].section == sec]
                jobs.append((f"win_dc_{cell}_{vs(v)}_{sec}", b.dc_deck(cell, sec, pts, vec=v, **ctx.kw(cell))))
                keys.append(("hold", cell, vs(v)))
    speed, hold = {}, {}
    roles_iter = {}
    for (what, cell, v), (name, _), rows in zip(keys, jobs, _run(jobs)):
        if what == "speed":
            r = name[len(f"win_sp_{cell}_"):]
            speed.setdefault(cell, {})[r] = {float(row["tag"]): b.summarize(cell, row) for row in rows}
        else:
            for row in rows:
                hold.setdefault(cell, {}).setdefault(row["tag"], {})[v] = row
    return speed, hold


def edges(speed_r, hold_r, vdd):
    """(hold edge, speed edge, functional edge) in VDD - bias for one corner.
    hold edge: smallest VDD-bias at which the static latch holds (all tree-off
    vectors); speed edge: largest VDD-bias up to which (from 0) every point is
    functional and dfall <= SPEED_LIMIT x dfall(bias VDD) (inf: all the way to
    bias 0); functional edge: the same with correct function only."""
    vbmax = min(row["vbmax"] for row in hold_r.values())
    hold_e = math.inf if vbmax < 0 else round(vdd - vbmax, 4)
    ref = speed_r[0.0]["dfall"]
    sp = fn = None
    prev = -math.inf
    for d in sorted(speed_r):
        m = speed_r[d]
        okf = not m["fail"]
        oks = okf and finite(m["dfall"]) and finite(ref) and m["dfall"] <= SPEED_LIMIT * ref
        if fn is None and not okf:
            fn = prev
        if sp is None and not oks:
            sp = prev
        prev = d
    sp = math.inf if sp is None else sp
    fn = math.inf if fn is None else fn
    return hold_e, sp, fn


def bench_window(ctx):
    roles = ctx.cfg["window"]
    step = ctx.cfg["window_step"]
    speed, hold = window_rows(ctx, roles, step)
    out = {"limit": f"the operating bias ({ctx.op_text()}) inside the window of every corner run; "
                    f"window = [hold edge, speed edge] in VDD - bias: hold edge = smallest VDD - bias at which the "
                    f"stopped latch (CLK high, tree off, every tree-off vector, DC = infinite time) keeps dyn "
                    f">= 0.9 VDD (Q_N if the dynamic node is not known); speed edge = largest VDD - bias up to "
                    f"which every vector is right and CLK->Q_N falling <= {SPEED_LIMIT:.2f} x its value with "
                    f"the feedback off (bias = VDD); resolution {step} V",
           "step": step, "op_delta": ctx.op_delta, "cells": {}}
    for cell in ctx.netlists:
        cd = {"corners": {}, "dyn_known": bool(ctx.nodes[cell])}
        lo, hi = 0.0, math.inf
        for r in roles:
            c = BY_ROLE[r]
            he, se, fe = edges(speed[cell][r], hold[cell][r], c.vdd)
            od = ctx.op_delta[cell]
            inside = he <= od <= se
            cd["corners"][r] = dict(hold_edge=he, speed_edge=se, func_edge=fe, vdd=c.vdd,
                                    bias_lo=c.vdd - se if math.isfinite(se) else (0.0 if se > 0 else None),
                                    bias_hi=c.vdd - he if math.isfinite(he) else None,
                                    dfall_off=speed[cell][r][0.0]["dfall"],
                                    dfall_op=min(speed[cell][r].items(), key=lambda kv: abs(kv[0] - od))[1]["dfall"],
                                    window=he <= se, pass_=inside)
            lo, hi = max(lo, he), min(hi, se)

            def f(x):
                return "VDD (bias 0 ok)" if x == math.inf else ("never" if x == -math.inf else f"{x:.2f}")
            print(f"window   {cell:20} {r:10} {tag(c):18} VDD-bias {f(he)} .. {f(se)} V "
                  f"(functional to {f(fe)})  op {od} {_mark(inside)}")
        common = lo <= hi
        cd.update(common_lo=lo, common_hi=hi, common=common,
                  gap=None if common else lo - hi,
                  suggested=round((lo + hi) / 2, 3) if common and math.isfinite(hi) else None)
        cd["pass"] = all(x["pass_"] for x in cd["corners"].values())
        out["cells"][cell] = cd
        print(f"window   {cell:20} common VDD-bias window: "
              + (f"{lo:.2f} .. {'VDD' if hi == math.inf else f'{hi:.2f}'} V" if common else
                 f"NONE (gap {lo - hi:.2f} V)") + f"  -> {_mark(cd['pass'])}")
    return out


# ---- 5: Monte Carlo -------------------------------------------------------------------

def bench_mc(ctx):
    n = ctx.cfg["mc_n"]
    jobs, keys = [], []
    for ci, cell in enumerate(ctx.netlists):
        for r in ctx.cfg["mc"]:
            c = BY_ROLE[r]
            seed = ctx.seed + 1000 * list(b.CELLS).index(cell) + ALL.index(r)
            jobs.append((f"mc_{cell}_{r}", b.mc_deck(cell, c.section + "_mm", c.temp, c.vdd, ctx.vb(c, cell), n, seed,
                                                     short_vectors(cell), hold_vectors(cell), **ctx.kw(cell))))
            keys.append((cell, r, seed))
    out = {"limit": "every sample passes both window sides at the operating bias: hold = static dyn (Q_N) >= "
                    "0.9 VDD with CLK high for every vector that leaves a tree off (each node whose tree is off); speed = every vector right and CLK->Q_N "
                    f"falling <= {SPEED_LIMIT:.2f} x the same sample's feedback-off value; per-instance "
                    "mismatch (<section>_mm), fresh draw per sample",
           "n": n, "cells": {}}
    for (cell, r, seed), rows in zip(keys, _run(jobs)):
        c = BY_ROLE[r]
        vec = short_vectors(cell)
        smp = {}
        for row in rows:
            smp.setdefault(int(row["k"]), {})[row["part"]] = row
        n_hold = n_speed = n_both = 0
        slow = []
        for k, p in sorted(smp.items()):
            hold_ok = all(_mc_held(cell, hv, p[f"hold{i}"], ctx.nodes[cell], c.vdd)
                          for i, hv in enumerate(hold_vectors(cell)))
            off = b.summarize(cell, dict(p["off"], vdd=c.vdd), vec)
            op = b.summarize(cell, dict(p["op"], vdd=c.vdd), vec)
            sp_ok = (not op["fail"] and finite(op["dfall"]) and finite(off["dfall"])
                     and op["dfall"] <= SPEED_LIMIT * off["dfall"])
            if finite(op["dfall"]) and finite(off["dfall"]):
                slow.append(op["dfall"] / off["dfall"])
            n_hold += hold_ok
            n_speed += sp_ok
            n_both += hold_ok and sp_ok
        got = len(smp)
        d = dict(samples=got, seed=seed, section=c.section + "_mm", hold_pass=n_hold, speed_pass=n_speed,
                 both_pass=n_both, yield_=n_both / got if got else 0.0,
                 slowdown_max=max(slow) if slow else None, pass_=got == n and n_both == n)
        cd = out["cells"].setdefault(cell, {"corners": {}})
        cd["corners"][r] = d
        print(f"mc       {cell:20} {r:10} {tag(c):18} yield {n_both}/{got} (hold {n_hold}, speed {n_speed}; "
              f"worst dfall op/off {d['slowdown_max'] or float('nan'):.3f}) seed {seed} {_mark(d['pass_'])}")
    for cd in out["cells"].values():
        cd["pass"] = all(x["pass_"] for x in cd["corners"].values())
    return out


def _mc_held(cell, v, h, known, vdd):
    """One Monte Carlo sample's static hold at vector v: every node whose
    tree is off >= 0.9 VDD (Q_N, expected high, when the nodes are unknown)."""
    if not known:
        return h["qn"] >= HOLD_LEVEL * vdd
    return all(h["dyn" if j == 0 else f"dyn_{j}"] >= HOLD_LEVEL * vdd for j in held_nodes(cell, v))


# ---- 6: keeper strength ----------------------------------------------------------------

def _logspace(lo, hi, per_decade):
    n = int(round(math.log10(hi / lo) * per_decade))
    return [float(f"{lo * 10 ** (i / per_decade):.4g}") for i in range(n + 1)]


def bench_keeper(ctx):
    pd = ctx.cfg["keeper_per_decade"]
    i_hold = [0.0] + _logspace(1e-12, 1e-5, pd)
    i_eval = [0.0] + _logspace(1e-7, 1e-3, pd)
    jobs, keys = [], []
    cells = list(ctx.netlists)       # main() refuses a cell whose dyn is unknown
    for cell in cells:
        for j, lab in enumerate(b.CELLS[cell]["labels"]):
            # node j: hold with its tree off (every such vector), evaluate against the current
            for v in hold_vectors(cell):
                if j not in held_nodes(cell, v):
                    continue
                for sec in sorted({BY_ROLE[r].section for r in ctx.cfg["keeper_hold"]}):
                    pts = [(BY_ROLE[r].temp, BY_ROLE[r].vdd, BY_ROLE[r].vdd, r)
                           for r in ctx.cfg["keeper_hold"] if BY_ROLE[r].section == sec]
                    jobs.append((f"kh_{cell}_{lab}_{vs(v)}_{sec}",
                                 b.inject_dc_deck(cell, sec, pts, i_hold, vec=v, node=j, **ctx.kw(cell))))
                    keys.append(("hold", cell, lab))
            for r in ctx.cfg["keeper_eval"]:
                c = BY_ROLE[r]
                pts = [(c.temp, c.vdd, c.vdd, f"{i!r}", f"alter iinj dc={i!r}") for i in i_eval]
                jobs.append((f"ke_{cell}_{lab}_{r}", b.function_deck(
                    cell, c.section, pts, vec=short_vectors(cell), extra=f"Iinj vpwr {b.dynp(j)} DC 0\n",
                    **ctx.kw(cell))))
                keys.append(("eval", cell, lab, r))
    out = {"limit": f"I_eval_max / I_hold_min >= {KEEPER_MARGIN:.0f}, with the cell's own feedback off "
                    "(bias = VDD) and an ideal current source from VPWR into one dynamic node (each in turn): I_hold_min = smallest current "
                    "with which the stopped latch (CLK high, every vector with that node's tree off, DC) keeps "
                    "it >= 0.9 VDD, worst (largest) over the leaky corners and the nodes; I_eval_max = largest current up to which every "
                    f"vector is right and CLK->Q_N falling <= {SPEED_LIMIT:.2f} x its value at 0, worst "
                    f"(smallest) over the slow corners and the nodes; {pd} points per decade",
           "cells": {}}
    hold, ev = {}, {}
    for key, rows in zip(keys, _run(jobs)):
        cell, lab = key[1], key[2]
        if key[0] == "hold":
            for row in rows:
                hold.setdefault(cell, {}).setdefault(lab, {}).setdefault(row["tag"], {}).setdefault(
                    row["i"], []).append(row["dyn"] >= HOLD_LEVEL * row["vdd"])
        else:
            ev.setdefault(cell, {}).setdefault(lab, {})[key[3]] = {
                float(row["tag"]): b.summarize(cell, row, short_vectors(cell)) for row in rows}
    for cell in cells:
        cd = {"corners": {}, "nodes": {}}
        for lab in b.CELLS[cell]["labels"]:
            nd = cd["nodes"].setdefault(lab, {})
            for r, per in hold[cell][lab].items():
                ihm = None      # smallest current from which on every larger one holds
                for i in sorted(per, reverse=True):
                    if all(per[i]):
                        ihm = i
                    else:
                        break
                nd.setdefault(r, {})["i_hold_min"] = ihm
            for r, per in ev[cell][lab].items():
                ref = per[0.0]["dfall"]
                iem = None
                for i in sorted(per):
                    m = per[i]
                    if not m["fail"] and finite(m["dfall"]) and finite(ref) and m["dfall"] <= SPEED_LIMIT * ref:
                        iem = i
                    else:
                        break
                nd.setdefault(r, {})["i_eval_max"] = iem
        # per corner the worst node: the largest I_hold_min, the smallest I_eval_max
        for lab, nd in cd["nodes"].items():
            for r, x in nd.items():
                cc = cd["corners"].setdefault(r, {})
                for k, worse in (("i_hold_min", max), ("i_eval_max", min)):
                    if k not in x:
                        continue
                    if k not in cc:
                        cc[k] = x[k]
                    elif cc[k] is None or x[k] is None:
                        cc[k] = None
                    else:
                        cc[k] = worse(cc[k], x[k])
        ih = [x["i_hold_min"] for r, x in cd["corners"].items() if "i_hold_min" in x]
        ie = [x["i_eval_max"] for r, x in cd["corners"].items() if "i_eval_max" in x]
        ihw = None if any(x is None for x in ih) else max(ih)
        iew = None if any(x is None for x in ie) else min(ie)
        if ihw is not None and iew is not None:
            margin = iew / ihw if ihw > 0 else math.inf
        else:
            margin = None
        cd.update(i_hold_min=ihw, i_eval_max=iew, margin=margin,
                  pass_=margin is not None and margin >= KEEPER_MARGIN)
        cd["pass"] = cd["pass_"]
        out["cells"][cell] = cd
        for r, x in cd["corners"].items():
            print(f"keeper   {cell:20} {r:10} {tag(BY_ROLE[r]):18} "
                  + " ".join(f"{k} {_fmt_a(v)}" for k, v in x.items()))
        ms = "none" if margin is None else ("inf" if margin == math.inf else f"{margin:.3g}")
        print(f"keeper   {cell:20} I_hold_min {_fmt_a(ihw)} (leaky) I_eval_max {_fmt_a(iew)} (slow) "
              f"margin {ms} {_mark(cd['pass'])} (limit >= {KEEPER_MARGIN:.0f})")
    return out


def _fmt_a(x):
    if x is None:
        return "none"
    if x == 0:
        return "0"
    for unit, f in (("mA", 1e-3), ("uA", 1e-6), ("nA", 1e-9), ("pA", 1e-12)):
        if x >= f:
            return f"{x / f:.3g} {unit}"
    return f"{x:.3g} A"


# ---- 7: pulse widths --------------------------------------------------------------------

def min_width(rows, cell, vec, vdd):
    """rows for one corner and mode -> (minimum passing width, per-width pass):
    smallest tested width from which on every larger tested width is right."""
    fn = b.CELLS[cell]["fn"]
    ok = {}
    for row in rows:
        good = True
        for k in range(1, len(vec)):
            exp = (1 - fn(vec[k])) * vdd
            q = row.get(f"q{k}")
            good &= isinstance(q, float) and abs(q - exp) <= 0.1 * vdd
        ok[row["tw"]] = good
    mw = None
    for w in sorted(ok, reverse=True):
        if ok[w]:
            mw = w
        else:
            break
    return mw, ok


def bench_pulse(ctx):
    widths = ctx.cfg["widths"]
    jobs, keys = [], []
    for cell in ctx.netlists:
        for r in ctx.cfg["pulse"]:
            c = BY_ROLE[r]
            for mode in ("high", "low"):
                jobs.append((f"pw_{cell}_{r}_{mode}", b.pulse_deck(cell, c.section, [(c.temp, c.vdd, ctx.vb(c, cell), r)],
                                                                   widths, mode, **ctx.kw(cell))))
                keys.append((cell, r, mode))
    out = {"limit": f"shortest clock-high and clock-low pulse (width at VDD/2, {b.SLEW*1e12:.0f} ps edges) from "
                    f"which on every longer tested pulse gives the right Q_N in every cycle <= "
                    f"{PULSE_LIMIT*1e9:.1f} ns; widths tested {', '.join(f'{w*1e12:.0f}' for w in widths)} ps",
           "widths": widths, "cells": {}}
    for (cell, r, mode), rows in zip(keys, _run(jobs)):
        c = BY_ROLE[r]
        mw, ok = min_width(rows, cell, b.vectors(cell), c.vdd)
        cd = out["cells"].setdefault(cell, {"corners": {}})
        x = cd["corners"].setdefault(r, {})
        x[f"min_{mode}"] = mw
        x[f"ok_{mode}"] = {f"{w:.3e}": v for w, v in ok.items()}
    for cell, cd in out["cells"].items():
        for r, x in cd["corners"].items():
            x["pass_"] = all(x[f"min_{m}"] is not None and x[f"min_{m}"] <= PULSE_LIMIT for m in ("high", "low"))
            at_floor = {m: x[f"min_{m}"] == min(widths) for m in ("high", "low")}
            x["at_floor"] = at_floor

            def f(m):
                v = x[f"min_{m}"]
                return "none" if v is None else ("<= " if at_floor[m] else "") + _fmt_s(v)
            print(f"pulse    {cell:20} {r:10} {tag(BY_ROLE[r]):18} min high {f('high')}  min low {f('low')}  "
                  f"{_mark(x['pass_'])} (limit {PULSE_LIMIT*1e9:.1f} ns)")
        cd["pass"] = all(x["pass_"] for x in cd["corners"].values())
    return out


# ---- plots -------------------------------------------------------------------------------

def plot(name, data, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    cells = list(data["cells"])
    short = {c: c.replace("ocsel__lsdl", "") for c in cells}
    fig, ax = plt.subplots(figsize=(7.5, 3.6), dpi=90)
    lab = data.get("label", "")

    def bars(getter, ylabel, limit=None, log=False, limit_label=None):
        roles = [r for r in ALL if any(r in data["cells"][c]["corners"] for c in cells)]
        wdt = 0.8 / max(1, len(cells))
        for j, c in enumerate(cells):
            ys = [getter(c, r) for r in roles]
            ys = [y if y is not None and isinstance(y, (int, float)) and math.isfinite(y) else float("nan")
                  for y in ys]
            ax.bar([i + j * wdt for i in range(len(roles))], ys, wdt, label=short[c])
        ax.set_xticks([i + 0.4 - wdt / 2 for i in range(len(roles))])
        ax.set_xticklabels(roles, rotation=30, fontsize=8)
        if limit is not None:
            ax.axhline(limit, color="r", ls="--", lw=1, label=limit_label or "limit")
        if log:
            ax.set_yscale("log")
        ax.set_ylabel(ylabel)

    def g(c, r, *ks):
        x = data["cells"][c]["corners"].get(r)
        for k in ks:
            if x is None:
                return None
            x = x.get(k) if isinstance(x, dict) else None
        return x

    if name == "function":
        bars(lambda c, r: (g(c, r, "dfall") or float("nan")) * 1e12, "CLK->Q_N falling (ps)")
    elif name == "glitch":
        bars(lambda c, r: 100 * max(g(c, r, "glitch_op") or 0, g(c, r, "glitch_off") or 0), "glitch (% VDD)",
             limit=100 * GLITCH_LIMIT)
    elif name == "hold":
        bars(lambda c, r: min(x["hold"] for x in data["cells"][c]["corners"][r].values())
             if r in data["cells"][c]["corners"] else None, "hold (s, run length if held)", log=True,
             limit=1e-6, limit_label="1 us")
    elif name == "window":
        roles = [r for r in ALL if any(r in data["cells"][c]["corners"] for c in cells)]
        for j, c in enumerate(cells):
            for i, r in enumerate(roles):
                x = data["cells"][c]["corners"].get(r)
                if not x:
                    continue
                lo = x["hold_edge"]
                hi = x["speed_edge"] if math.isfinite(x["speed_edge"]) else x["vdd"]
                y = i + j * 0.25
                if math.isfinite(lo) and lo <= hi:
                    ax.plot([lo, hi], [y, y], lw=4, color=f"C{j}", label=short[c] if i == 0 else None)
                else:
                    ax.plot([lo if math.isfinite(lo) else 0], [y], "x", color=f"C{j}")
        ods = data["op_delta"] if isinstance(data["op_delta"], dict) else {"": data["op_delta"]}
        for k, od in enumerate(sorted(set(ods.values()))):
            ax.axvline(od, color="r", ls="--", lw=1, label="operating" if k == 0 else None)
        ax.set_yticks(range(len(roles)))
        ax.set_yticklabels(roles, fontsize=8)
        ax.set_xlabel("VDD - bias (V): hold edge .. speed edge")
    elif name == "mc":
        bars(lambda c, r: 100 * (g(c, r, "yield") or 0), f"yield (%), n = {data['n']}", limit=100)
    elif name == "keeper":
        roles = [r for r in ALL if any(r in data["cells"][c]["corners"] for c in cells)]
        for j, c in enumerate(cells):
            for i, r in enumerate(roles):
                x = data["cells"][c]["corners"].get(r, {})
                if x.get("i_hold_min"):
                    ax.plot(i + 0.1 * j, x["i_hold_min"], "v", color=f"C{j}",
                            label=f"{short[c]} I_hold_min" if r == "leaky" else None)
                if x.get("i_eval_max"):
                    ax.plot(i + 0.1 * j, x["i_eval_max"], "^", color=f"C{j}",
                            label=f"{short[c]} I_eval_max" if r == "fight" else None)
        ax.set_yscale("log")
        ax.set_xticks(range(len(roles)))
        ax.set_xticklabels(roles, rotation=30, fontsize=8)
        ax.set_ylabel("current into dyn (A)")
    elif name == "pulse":
        bars(lambda c, r: max((g(c, r, "min_high") or float("nan")), (g(c, r, "min_low") or float("nan"))) * 1e12,
             "longer of min high / min low pulse (ps)", limit=PULSE_LIMIT * 1e12)
    ax.set_title(f"{name} ({lab})", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


# ---- CLI ----------------------------------------------------------------------------------



def _json_safe(x):
    if isinstance(x, float):
        if math.isnan(x):
            return None
        if math.isinf(x):
            return "inf" if x > 0 else "-inf"
    if isinstance(x, dict):
        return {str(k).rstrip("_"): _json_safe(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_json_safe(v) for v in x]
    return x


def parse_args(argv):
    ap = argparse.ArgumentParser(prog="python -m ocsel.studies.lsdl_margins", description=__doc__.split("\n\n")[0])
    ap.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH",
                    help="netlist of a cell (repeat; default: every LSDL cell's hand schematic)")
    ap.add_argument("--node", action="append", default=[], metavar="[CELL:]dyn=NAME",
                    help="name of the dynamic node in the netlist (dyn1=, dyn2= for a latch with two; "
                         "empty NAME: unknown, judge from Q_N)")
    g = ap.add_mutually_exclusive_group()
    g.add_argument("--full", action="store_const", dest="mode", const="full")
    g.add_argument("--ci", action="store_const", dest="mode", const="ci")
    ap.add_argument("--bench", default=",".join(BENCHES), help="comma list of " + ",".join(BENCHES))
    ap.add_argument("--out", default=os.path.join("build", "lsdl"))
    ap.add_argument("--op-delta", type=float, default=None,
                    help="operating bias VDD - bias (V) for every cell (default: each cell's from its family module)")
    ap.add_argument("--seed", type=int, default=MC_SEED)
    ap.add_argument("--mc-n", type=int, default=None, help="override the Monte Carlo sample count")
    a = ap.parse_args(argv)
    a.mode = a.mode or "ci"
    return a


def named_nodes(netlists, node_args):
    """cell -> its dynamic nodes' netlist names in node order (a tuple), or
    None when unknown: given with --node (CELL:dyn=NAME, CELL:dyn1=NAME ...;
    an empty NAME: unknown), else by name where the netlist has devices on
    them (the hand schematics)."""
    nodes = {}
    for cell, path in netlists.items():
        # by name (the hand schematics: dyn, or dyn1, dyn2), else unknown
        labels = b.CELLS[cell]["labels"]
        words = {w for ln in open(path).read().splitlines() if ln.startswith(("X", "x")) for w in ln.split()}
        nodes[cell] = labels if set(labels) <= words else None
    given = {}
    for item in node_args:
        lhs, _, name = item.partition("=")
        cell, _, key = lhs.rpartition(":")
        for c in ([cell] if cell else netlists):
            if c not in netlists:
                raise SystemExit(f"--node {item}: no netlist given for {c}")
            if key not in b.CELLS[c]["labels"]:
                raise SystemExit(f"--node {item}: {c} has the dynamic node(s) "
                                 + ", ".join(b.CELLS[c]["labels"]) + f", not {key!r}")
            given.setdefault(c, {})[key] = name or None
    for c, kv in given.items():
        labels = b.CELLS[c]["labels"]
        if any(v is None for v in kv.values()):
            nodes[c] = None
        elif set(kv) != set(labels):
            raise SystemExit(f"{c}: name every dynamic node ({', '.join(labels)}), got {', '.join(kv)}")
        else:
            nodes[c] = tuple(kv[k] for k in labels)
    return nodes


def main(argv=None):
    a = parse_args(argv)
    netlists = {}
    for item in a.netlist or [f"{c}={b.cell_path(c)}" for c in b.CELLS]:
        cell, _, path = item.partition("=")
        if cell not in b.CELLS:
            raise SystemExit(f"unknown cell {cell} (known: {', '.join(b.CELLS)})")
        if not os.path.exists(path):
            raise SystemExit(f"{cell}: no netlist {path}")
        netlists[cell] = os.path.abspath(path)
    nodes = named_nodes(netlists, a.node)
    unknown = [c for c in netlists if not nodes[c]]
    if unknown:     # no bench runs on a cell it cannot judge: an error, not a skip
        raise SystemExit("dynamic node not found in " + ", ".join(f"{c} ({netlists[c]})" for c in unknown)
                         + ": name it with --node CELL:dyn=NAME (ocsel.lsdl.nodes finds it in an extraction)")
    benches = [x for x in a.bench.split(",") if x]
    for x in benches:
        if x not in BENCHES:
            raise SystemExit(f"unknown bench {x}")
    os.makedirs(a.out, exist_ok=True)
    b.WORK = os.path.abspath(os.path.join(a.out, "work"))
    ctx = Ctx(netlists, nodes, a.mode, a.out, a.op_delta, a.seed)
    if a.mc_n:
        ctx.cfg = dict(ctx.cfg, mc_n=a.mc_n)
    kinds = {c: kind(c, p) for c, p in netlists.items()}
    label = "/".join(sorted(set(kinds.values()))) + f" netlists, --{a.mode}"
    rev = commit()     # once, at the start: the code that ran
    print(f"LSDL margins ({label}); commit {rev}; operating bias {ctx.op_text()}")
    for c in netlists:
        print(f"  {c}: {kinds[c]} {os.path.relpath(netlists[c], ROOT)} "
              + (" ".join(f"{k}={n}" for k, n in zip(b.CELLS[c]["labels"], nodes[c])) if nodes[c]
                 else "dyn=(unknown: judged from Q_N)"))
    allok = True
    for name in benches:
        t0 = time.time()
        res = globals()[f"bench_{name}"](ctx)
        res.update(bench=name, mode=a.mode, commit=rev, op_delta=ctx.op_delta, label=label, procs=b.MAX_PROCS,
                   wall_s=round(time.time() - t0, 1),
                   netlists={c: dict(path=os.path.relpath(p, ROOT), kind=kinds[c],
                                     dyn=nodes[c][0] if nodes[c] and len(nodes[c]) == 1 else
                                     (dict(zip(b.CELLS[c]["labels"], nodes[c])) if nodes[c] else None))
                             for c, p in netlists.items()},
                   corners={r: dict(section=BY_ROLE[r].section, temp=BY_ROLE[r].temp, vdd=BY_ROLE[r].vdd,
                                    why=BY_ROLE[r].why) for r in ALL})
        res["pass"] = all(cd["pass"] for cd in res["cells"].values())
        allok &= res["pass"]
        res = _json_safe(res)
        with open(os.path.join(a.out, f"{name}.json"), "w") as f:
            json.dump(res, f, indent=1)
        plot(name, json.loads(json.dumps(res), parse_constant=float,
                              object_hook=lambda d: {k: (math.inf if v == "inf" else -math.inf if v == "-inf"
                                                         else v) for k, v in d.items()}),
             os.path.join(a.out, f"{name}.png"))
        print(f"== {name}: {_mark(res['pass'])}  ({res['wall_s']:.0f} s)  limit: {res['limit']}\n", flush=True)
    return 0 if allok else 3


if __name__ == "__main__":
    sys.exit(main())
