"""The LSDL complex-output latches (issue 13) beside the basic latch pair +
static gate computing the same function, the sizing record of the complex
cells, and the keeper forms.

  python -m ocsel.studies.lsdl_complex [--netlist CELL=PATH ...] [--node CELL:dyn1=NAME ...]
         [--compare] [--size] [--keepers] [--step V] [--hold-mode ci|full]
         [--out build/lsdl-complex] [--report reports/lsdl_complex.md]

  --compare  (default part) each complex cell beside ocsel__lsdlnand2m_1 (A, B) +
             ocsel__lsdlinvm_1 (C) into ocsel__nand2_1 (NAND form) or ocsel__nor2_1
             (NOR form), with and without ocsel__inv_1 after the gate, at typ, slow,
             slow_hot: area, CLK->out delay per edge, energy per cycle (clock pin
             included), leakage (clock stopped low), bias window
  --size     the sizing record: long-evaluate recovery of the dynamic nodes at
             leaky_warm over predriver variants x minder bias, and the glitch of
             the drawn sizes at every corner (schematics)
  --keepers  the NAND form with keepers (a variant netlist built in the run folder)
             and ocsel__lsdlnand3k_1 through lsdl_margins' hold bench

With none of the three, all three run.  Each part writes <out>/<part>.json;
the report is written from every part's JSON present in <out>.  Definitions:
docs/lsdl_complex.md.  Netlists: build/ext/<cell>/<cell>.rc.spice by default
for every cell involved; --netlist CELL=PATH overrides (e.g. a schematic
cells/<cell>/<cell>.spice).  At most OCSEL_LSDL_PROCS ngspice processes.
"""
from __future__ import annotations

import argparse
import itertools
import json
import math
import os
import sys
import time

from .. import library, spice
from ..lsdl import bench as b
from ..lsdl import nodes as lsdl_nodes
from ..lsdl.corners import BY_ROLE, CORNERS, tag
from ..stamp import commit
from . import lsdl_margins as m
from .lsdl_margins_report import table

ROOT = b.ROOT
SITE_W, ROW_H = 0.48, 3.33          # um
ROLES = ("typ", "slow", "slow_hot")
COMPLEX = ("ocsel__lsdlaoi21m_1", "ocsel__lsdlnand3m_1", "ocsel__lsdlnand3k_1")
LATCH2, LATCH1 = "ocsel__lsdlnand2m_1", "ocsel__lsdlinvm_1"
NAND2, NOR2, INV = "ocsel__nand2_1", "ocsel__nor2_1", "ocsel__inv_1"
GATE = {"nand": NAND2, "nor": NOR2}
ALL_CELLS = COMPLEX + (LATCH2, LATCH1, NAND2, NOR2, INV)
WINDOW_STEP = 0.05                  # V, the bias window's resolution
DELAY_TOL = 0.05                    # the test's agreement with lsdl_margins' function bench


def form_of(cell):
    return library.spec(cell).param["out"]


def default_netlist(cell):
    return os.path.join(ROOT, "build", "ext", cell, f"{cell}.rc.spice")


# ---- designs: the complex cell, the pair + gate, the pair + gate + inv ------------------

def designs_for(cell):
    """(name, design) of the complex cell and its alternatives.  A design is a
    dict: insts = [(instance name, cell, {port: node})], out = the final output
    node (always q_n: bench.CLOAD is on it), fn(v) = its expected level (0/1),
    latches = [(cell, bias node)]."""
    g = form_of(cell)
    f = b.CELLS[cell]["fn"]                      # Q_N = !f
    nodes = {"A": "in_a", "B": "in_b", "C": "in_c", "CLK": "clk"}
    out = [("complex", dict(insts=[("Xc", cell, dict(nodes, VBIAS="vb_c", Q_N="q_n"))],
                            fn=lambda v, f=f: 1 - f(v), latches=[(cell, "vb_c")],
                            polarity="Q_N = !f"))]
    pair = [("Xl2", LATCH2, dict(A="in_a", B="in_b", CLK="clk", VBIAS="vb_2", Q_N="x1")),
            ("Xl1", LATCH1, dict(A="in_c", CLK="clk", VBIAS="vb_1", Q_N="x2"))]
    lat = [(LATCH2, "vb_2"), (LATCH1, "vb_1")]
    gate = GATE[g]
    out.append((f"pair_{g}", dict(insts=pair + [("Xg", gate, dict(A="x1", B="x2", Y="q_n"))],
                                  fn=lambda v, f=f: f(v), latches=lat, polarity="out = f (= out_b)")))
    out.append((f"pair_{g}_inv", dict(insts=pair + [("Xg", gate, dict(A="x1", B="x2", Y="y")),
                                                    ("Xi", INV, dict(A="y", Y="q_n"))],
                                      fn=lambda v, f=f: 1 - f(v), latches=lat, polarity="Q_N = !f")))
    return out


def design_cells(d):
    return [c for _, c, _ in d["insts"]]


def area(d):
    """um2: the cells' site widths x SITE_W x ROW_H."""
    return sum(library.spec(c).sites for c in design_cells(d)) * SITE_W * ROW_H


def _inst_line(name, cell, conn, path, sfx="", power=("vpwr", "vpwr")):
    """Instance line by port name; VGND/VNB at 0, VPWR/VPB at power."""
    ports = spice.subckt_ports(path, cell)
    base = {"VGND": "0", "VNB": "0", "VPWR": power[0], "VPB": power[1]}
    nodes = []
    for p in ports:
        if p in base:
            nodes.append(base[p])
        elif p in conn:
            n = conn[p]
            nodes.append(n if n in ("0", "clk", "hi") or n.startswith("vb_") else n + sfx)
        else:
            raise SystemExit(f"{path}: port {p} of {cell} is not connected by the design")
    missing = set(conn) - set(ports)
    if missing:
        raise SystemExit(f"{path}: {cell} has no ports {sorted(missing)}")
    return f"{name}{sfx} {' '.join(nodes)} {cell}"


def compose(d, netlists, copies=None):
    """Netlist text of design d: each cell's subckt once, then the instances
    (copies: list of suffixes, each copy with its own supply vpwr<sfx> and its
    own input nodes; None: one copy on vpwr)."""
    subs, seen = [], set()
    for c in design_cells(d):
        if c not in seen:
            seen.add(c)
            subs.append(b.load(c, netlists[c]))
    lines = []
    for sfx in (copies or [""]):
        pw = ("vpwr" + sfx,) * 2 if copies else ("vpwr", "vpwr")
        for name, c, conn in d["insts"]:
            lines.append(_inst_line(name, c, conn, netlists[c], sfx, pw))
    return "".join(subs) + "\n".join(lines) + "\n"


def connections(text):
    """Instance name -> (cell, [nodes]) of a composed netlist's top-level instances."""
    out, depth = {}, 0
    for ln in text.splitlines():
        t = ln.split()
        if not t:
            continue
        if t[0].lower() == ".subckt":
            depth += 1
        elif t[0].lower() == ".ends":
            depth -= 1
        elif depth == 0 and t[0][0] in "Xx":
            out[t[0]] = (t[-1], t[1:-1])
    return out


def wiring(text, nets):
    """Instance name -> (cell, {port: node}) of a composed netlist (ports by
    name from each cell's netlist)."""
    out = {}
    for name, (cell, nds) in connections(text).items():
        ports = spice.subckt_ports(nets[cell], cell)
        if len(ports) != len(nds):
            raise ValueError(f"{name}: {len(nds)} nodes for the {len(ports)} ports of {cell}")
        out[name] = (cell, dict(zip(ports, nds)))
    return out


def pair_problems(text, nets, gate, inv):
    """What is wrong with a composed pair netlist: the two latches (nand2m on
    A, B; invm on C) must drive the gate's two inputs with their Q_N and
    nothing else; the gate (then inv_1 if `inv`) drives q_n."""
    w = wiring(text, nets)
    bad = []
    by_cell = {}
    for name, (cell, conn) in w.items():
        by_cell.setdefault(cell, []).append(conn)
    want = [LATCH2, LATCH1, gate] + ([INV] if inv else [])
    if sorted(by_cell) != sorted(want) or any(len(v) != 1 for v in by_cell.values()):
        return [f"cells {sorted(by_cell)}, want one each of {sorted(want)}"]
    l2, l1, g = by_cell[LATCH2][0], by_cell[LATCH1][0], by_cell[gate][0]
    if (l2["A"], l2["B"], l1["A"]) != ("in_a", "in_b", "in_c"):
        bad.append(f"latch inputs {l2['A']}, {l2['B']}, {l1['A']}: want in_a, in_b, in_c")
    if l2["CLK"] != "clk" or l1["CLK"] != "clk":
        bad.append("the latches are not clocked together by clk")
    if {g["A"], g["B"]} != {l2["Q_N"], l1["Q_N"]} or l2["Q_N"] == l1["Q_N"]:
        bad.append(f"gate inputs {g['A']}, {g['B']} are not the latches' Q_N {l2['Q_N']}, {l1['Q_N']}")
    for q in (l2["Q_N"], l1["Q_N"]):
        loads = [(n, p) for n, (c, conn) in w.items() for p, x in conn.items() if x == q]
        if len(loads) != 2:        # the latch's own Q_N and one gate input
            bad.append(f"{q} has {len(loads) - 1} loads besides its latch: {loads}")
    fin = by_cell[INV][0] if inv else g
    if fin["Y"] != "q_n" or (inv and fin["A"] != g["Y"]):
        bad.append("the final output q_n is not driven by the " + ("inv_1 after the gate" if inv else "gate"))
    return bad


def agrees(x, ref, tol=DELAY_TOL):
    """A delay of the study against an independent bench's: within tol."""
    return isinstance(x, float) and isinstance(ref, float) and ref > 0 and abs(x / ref - 1) <= tol


def includes_clock(summary):
    """Energy per cycle counts the clock pins: the total is the sum of its
    parts and exceeds the total without the clock's share."""
    parts = summary["e_vpwr"] + summary["e_clk"] + summary["e_vb"]
    return (summary["e_clk"] > 0 and abs(summary["energy"] - parts) <= 1e-3 * abs(parts)
            and summary["energy"] - summary["e_clk"] < summary["energy"])


# ---- the comparison decks -------------------------------------------------------------

def _sources(d, cell):
    """VBIAS sources of the design's latches (each at its own operating bias)."""
    out = []
    for lc, node in d["latches"]:
        out.append(f"V{node} {node} 0 {{vdd-{b.op_bias(lc)!r}}}")
    return out


def vectors(cell):
    return b.vectors(cell)


def tran_deck(cell, d, netlists, section, points):
    """Clocked run of bench.vectors(cell) (bench.cycle_sources: 2 ns clock,
    50 %, 40 ps edges, inputs 0.2 ns into the precharge, CLOAD on q_n) through
    design d.  Per point and cycle k >= 1: q<k>/h<k> (out at the end of evaluate
    / of the next precharge), d<k> (CLK 50 % rising -> out 50 % where out
    moves), g<k> (excursion of an out that stays, fraction of VDD); charges
    over cycles 1..n-1: qvdd (VPWR), qclkp (positive part of the clock
    source's current into the CLK pins), eclkraw (the clock source's delivered
    energy, integral of v*i), qvb (every VBIAS source)."""
    vec = vectors(cell)
    ins = b.CELLS[cell]["inputs"]
    T, n = b.PERIOD, len(vec)
    tstop = (n + 0.5) * T
    src = b.cycle_sources(ins, vec) + _sources(d, cell)
    body = compose(d, netlists) + "\n".join(src) + "\n"
    deck = (f"* LSDL complex comparison\n.include \"{b._models(section)}\"\n.option gmin={b.GMIN!r}\n"
            f".param vdd=1.8\n{body}Vvpwr vpwr 0 {{vdd}}\n")
    fn = d["fn"]
    vbs = [nd for _, nd in d["latches"]]
    ctl = [".control", "set noaskquit"]
    for temp, vdd, tg in points:
        ctl.append(f"alterparam vdd={vdd!r}\nreset\noption temp={temp}")
        ctl.append(f"tran 2p {tstop!r}")
        names = []
        h = vdd / 2
        for k in range(1, n):
            te = k * T + T / 2
            exp, prev = fn(vec[k]), fn(vec[k - 1])
            ctl.append(f"meas tran q{k} FIND v(q_n) AT={te + T / 2 - 0.05e-9!r}")
            ctl.append(f"meas tran h{k} FIND v(q_n) AT={te + T - 0.05e-9!r}")
            names += [f"q{k}", f"h{k}"]
            if exp != prev:
                ctl.append(f"let d{k}=-1")
                ctl.append(f"meas tran d{k} TRIG v(clk) VAL={h!r} TD={te - 0.1e-9!r} RISE=1 "
                           f"TARG v(q_n) VAL={h!r} TD={te - 0.1e-9!r} {'RISE' if exp else 'FALL'}=1")
                names.append(f"d{k}")
            else:
                mm = "MIN" if exp else "MAX"
                ctl.append(f"meas tran gx{k} {mm} v(q_n) FROM={te!r} TO={te + T!r}")
                ctl.append(f"let g{k} = " + (f"({vdd!r}-gx{k})/{vdd!r}" if exp else f"gx{k}/{vdd!r}"))
                names.append(f"g{k}")
        t0, t1 = T, n * T
        ctl.append("let iclk = -i(vclk)\nlet iclkp = (iclk + abs(iclk))/2\nlet pclk = v(clk)*iclk")
        ctl.append(f"meas tran qvdd INTEG i(vvpwr) FROM={t0!r} TO={t1!r}")
        ctl.append(f"meas tran qclkp INTEG iclkp FROM={t0!r} TO={t1!r}")
        ctl.append(f"meas tran eclkraw INTEG pclk FROM={t0!r} TO={t1!r}")
        ctl.append("let evb = 0")
        for j, nd in enumerate(vbs):
            ctl.append(f"meas tran qvb{j} INTEG i(v{nd}) FROM={t0!r} TO={t1!r}")
            ctl.append(f"let evb = evb - qvb{j} * v({nd})[0]")
        names += ["qvdd", "qclkp", "eclkraw", "evb"]
        ctl.append("echo \"R " + f"tag={tg} temp={temp} vdd={vdd} ncyc={n - 1} "
                   + " ".join(f"{x}=$&{x}" for x in names) + "\"")
    ctl += ["quit", ".endc", ".end"]
    return deck + "\n".join(ctl) + "\n"


def tran_summary(cell, d, row):
    """Per-edge worst delays (with the cycle and vector pair), function check,
    glitch, energy per cycle and its parts (J)."""
    vec = vectors(cell)
    fn = d["fn"]
    vdd = row["vdd"]
    fails, rise, fall, glitch = [], [], [], []
    for k in range(1, len(vec)):
        exp = fn(vec[k]) * vdd
        for key in (f"q{k}", f"h{k}"):
            v = row.get(key)
            if not isinstance(v, float) or abs(v - exp) > 0.1 * vdd:
                fails.append(f"{key}={v} want {exp:.2f}")
        if f"d{k}" in row:
            x = row[f"d{k}"]
            pair = (m.vs(vec[k - 1]), m.vs(vec[k]))
            (rise if fn(vec[k]) else fall).append((x if isinstance(x, float) and x > 0 else math.nan, k, pair))
        if f"g{k}" in row and isinstance(row[f"g{k}"], float):
            glitch.append(row[f"g{k}"])

    def worst(xs):
        if not xs or any(math.isnan(x[0]) for x in xs):
            return dict(delay=math.nan, cycle=None, pair=None, all=[list(x) for x in xs])
        w = max(xs)
        return dict(delay=w[0], cycle=w[1], pair=list(w[2]), all=[list(x) for x in xs])
    ncyc = row["ncyc"]
    e_vpwr = -row["qvdd"] * vdd / ncyc
    e_clk = row["qclkp"] * vdd / ncyc
    e_vb = row["evb"] / ncyc
    return dict(fail=fails, rise=worst(rise), fall=worst(fall), glitch=max(glitch) if glitch else math.nan,
                e_vpwr=e_vpwr, e_clk=e_clk, e_vb=e_vb, energy=e_vpwr + e_clk + e_vb,
                e_clk_raw=row["eclkraw"] / ncyc)


def leak_deck(cell, d, netlists, section, points):
    """Clock stopped low (precharge, the idle state), each of the 8 input
    vectors on its own copy of the design with its own VPWR source; every
    latch's state set by .nodeset to what evaluating that vector leaves (its
    Q_N = !tree); DC operating point.  Prints per copy the VPWR current and the
    final output."""
    ins = b.CELLS[cell]["inputs"]
    vecs = [dict(zip(ins, v)) for v in itertools.product((0, 1), repeat=len(ins))]
    sfx = [f"_{m.vs(v)}" for v in vecs]
    vmax = max(p[1] for p in points)
    body = [compose(d, netlists, copies=sfx)]
    ns = []
    for s, v in zip(sfx, vecs):
        body.append(f"Vvpwr{s} vpwr{s} 0 {{vdd}}")
        for p in ins:
            body.append(f"V{p.lower()}{s} in_{p.lower()}{s} 0 {{vdd*{v[p]}}}")
        for name, c, conn in d["insts"]:
            if c in b.CELLS:       # a latch: its Q_N = !f of its own inputs
                lv = {p: v[{"in_a": "A", "in_b": "B", "in_c": "C"}[conn[p]]] for p in b.CELLS[c]["inputs"]}
                ns.append(f"v({conn['Q_N']}{s})={vmax * (1 - b.CELLS[c]['fn'](lv))!r}")
    body.append("Vclk clk 0 0")
    body += _sources(d, cell)
    deck = (f"* LSDL complex leakage\n.include \"{b._models(section)}\"\n.option gmin={b.GMIN!r}\n"
            f".param vdd=1.8\n" + "\n".join(body) + "\n.nodeset " + " ".join(ns) + "\n")
    ctl = [".control", "set noaskquit"]
    for temp, vdd, tg in points:
        ctl.append(f"alterparam vdd={vdd!r}\nreset\noption temp={temp}\nop")
        parts = []
        for s in sfx:
            ctl.append(f"let i{s} = -i(vvpwr{s})\nlet o{s} = v(q_n{s})")
            parts.append(f"i{s}=$&i{s} o{s}=$&o{s}")
            for name, c, conn in d["insts"]:
                if c in b.CELLS and conn["Q_N"] != "q_n":     # a pair's latch outputs too
                    ctl.append(f"let l{name}{s} = v({conn['Q_N']}{s})")
                    parts.append(f"l{name}{s}=$&l{name}{s}")
        ctl.append("echo \"R " + f"tag={tg} temp={temp} vdd={vdd} " + " ".join(parts) + "\"")
    ctl += ["quit", ".endc", ".end"]
    return deck + "\n".join(ctl) + "\n", vecs, sfx


def leak_summary(cell, d, row, vecs, sfx):
    vdd = row["vdd"]
    cur, bad = {}, []
    for v, s in zip(vecs, sfx):
        cur[m.vs(v)] = row[f"i{s}"]
        want = d["fn"](v) * vdd
        if abs(row[f"o{s}"] - want) > 0.1 * vdd:
            bad.append(f"in={m.vs(v)} out {row[f'o{s}']:.2f} V want {want:.2f}")
        for name, c, conn in d["insts"]:
            if f"l{name}{s}" in row:       # each latch of a pair holds !tree of its own inputs
                lv = {p: v[{"in_a": "A", "in_b": "B", "in_c": "C"}[conn[p]]] for p in b.CELLS[c]["inputs"]}
                wl = (1 - b.CELLS[c]["fn"](lv)) * vdd
                if abs(row[f"l{name}{s}"] - wl) > 0.1 * vdd:
                    bad.append(f"in={m.vs(v)} {name} Q_N {row[f'l{name}{s}']:.2f} V want {wl:.2f}")
    return dict(mean=sum(cur.values()) / len(cur), worst=max(cur.values()),
                worst_vec=max(cur, key=cur.get), per_vector=cur, state_fail=bad)


# ---- netlists and dynamic nodes ------------------------------------------------------------

def resolve(netlist_args, node_args, cells):
    """cell -> netlist path (default build/ext), cell -> dynamic nodes (LSDL cells)."""
    nets = {c: default_netlist(c) for c in cells}
    for item in netlist_args:
        c, _, p = item.partition("=")
        if c not in ALL_CELLS:
            raise SystemExit(f"--netlist {item}: not a cell of this study ({', '.join(ALL_CELLS)})")
        nets[c] = p
    for c in cells:
        if not os.path.exists(nets[c]):
            raise SystemExit(f"{c}: no netlist {nets[c]} (give one with --netlist {c}=PATH)")
        nets[c] = os.path.abspath(nets[c])
    # --node or by name (lsdl_margins.named_nodes), else found in the extraction
    latches = {c: nets[c] for c in cells if c in b.CELLS}
    dyn = m.named_nodes(latches, node_args)
    for c, d in dyn.items():
        if d is None:
            dyn[c] = lsdl_nodes.dyn_nodes(nets[c], c)
    return nets, dyn


def kinds(nets):
    """cell -> schematic / extracted / variant (lsdl_margins.kind: by path)."""
    return {c: m.kind(c, p) for c, p in nets.items()}


# ---- part 1: the comparison ------------------------------------------------------------------

def compare(cells, nets, dyn, roles=ROLES, step=WINDOW_STEP, window=True):
    """Every figure of the comparison for each complex cell of `cells` and its alternatives."""
    designs = {}
    for cell in cells:
        for name, d in designs_for(cell):
            key = name if name != "complex" else cell
            designs.setdefault(key, (cell, d))
    jobs, keys = [], []
    secs = sorted({BY_ROLE[r].section for r in roles})
    for key, (cell, d) in designs.items():
        for sec in secs:
            pts = [(BY_ROLE[r].temp, BY_ROLE[r].vdd, r) for r in roles if BY_ROLE[r].section == sec]
            jobs.append((f"cmp_tran_{key}_{sec}", tran_deck(cell, d, nets, sec, pts)))
            keys.append(("tran", key, None))
            deck, vecs, sfx = leak_deck(cell, d, nets, sec, pts)
            jobs.append((f"cmp_leak_{key}_{sec}", deck))
            keys.append(("leak", key, (vecs, sfx)))
    rows = b.run_decks(jobs)
    res = {}
    for (what, key, extra), rr in zip(keys, rows):
        cell, d = designs[key]
        dd = res.setdefault(key, dict(cell=cell, cells=design_cells(d), area=area(d), polarity=d["polarity"],
                                      corners={}))
        for row in rr:
            x = dd["corners"].setdefault(row["tag"], {})
            if what == "tran":
                x.update(tran_summary(cell, d, row))
            else:
                x["leak"] = leak_summary(cell, d, row, *extra)
    if window:
        latches = sorted({c for key, (cell, d) in designs.items() for c in design_cells(d) if c in b.CELLS})
        win = windows(latches, nets, dyn, roles, step)
        for key, (cell, d) in designs.items():
            lat = [c for c in design_cells(d) if c in b.CELLS]
            dd = res[key]
            for r in roles:
                lo = max(win[c][r]["hold_edge"] for c in lat)
                hi = min(win[c][r]["speed_edge"] for c in lat)
                dd["corners"][r]["window"] = dict(lo=lo, hi=hi, per_latch={c: win[c][r] for c in lat})
            lo = max(dd["corners"][r]["window"]["lo"] for r in roles)
            hi = min(dd["corners"][r]["window"]["hi"] for r in roles)
            dd["window"] = dict(lo=lo, hi=hi, op={c: b.op_bias(c) for c in lat},
                                op_inside=all(lo <= b.op_bias(c) <= hi for c in lat))
    return dict(designs=res, roles=list(roles), step=step)


def windows(latches, nets, dyn, roles, step):
    """lsdl_margins' window bench (window_rows/edges through its Ctx) per latch."""
    ctx = m.Ctx({c: nets[c] for c in latches}, {c: dyn[c] for c in latches}, "ci",
                os.path.join(b.work(), "window"))
    speed, hold = m.window_rows(ctx, roles, step)
    out = {}
    for c in latches:
        for r in roles:
            he, se, fe = m.edges(speed[c][r], hold[c][r], BY_ROLE[r].vdd)
            out.setdefault(c, {})[r] = dict(hold_edge=he, speed_edge=se, func_edge=fe)
    return out


# ---- part 2: the sizing record -----------------------------------------------------------------

SIZE_CELLS = ("ocsel__lsdlaoi21m_1", "ocsel__lsdlnand3m_1")
SIZE_VARIANTS = {
    "drawn": {},
    "XPRED_N 0.84": {"XPRED_N1": 0.84, "XPRED_N2": 0.84},
    "XPRED_P 0.84": {"XPRED_P1": 0.84, "XPRED_P2": 0.84},
}
SIZE_DELTAS = (0.5, 0.6, 0.7)
SIZE_TLONG = 200e-9
SIZE_VECS = ({"A": 0, "B": 0, "C": 0}, {"A": 1, "B": 0, "C": 0})


def sizing(cells=SIZE_CELLS, glitch=COMPLEX):
    """Long-evaluate recovery of each node at leaky_warm per variant and bias,
    on the schematics of `cells`; the glitch of the drawn sizes at every corner
    for the cells of `glitch` (the keeper cell has the same predriver)."""
    c = BY_ROLE["leaky_warm"]
    jobs, keys = [], []
    for cell in cells:
        for vn, sizes in SIZE_VARIANTS.items():
            for v in SIZE_VECS:
                pts = [(c.temp, c.vdd, round(c.vdd - dl, 4), f"{dl}") for dl in SIZE_DELTAS]
                jobs.append((f"size_{cell}_{vn.replace(' ', '_')}_{m.vs(v)}",
                             b.long_eval_deck(cell, c.section, pts, SIZE_TLONG, vec=v, path=b.cell_path(cell),
                                              dyn=b.CELLS[cell]["labels"], sizes=sizes)))
                keys.append((cell, vn, m.vs(v)))
    out = {"corner": "leaky_warm", "tlong": SIZE_TLONG, "rows": []}
    for (cell, vn, v), rows in zip(keys, b.run_decks(jobs)):
        for row in rows:
            per = {}
            for j, lab in enumerate(b.CELLS[cell]["labels"]):
                sfx = f"_{j}" if j else ""
                rec, dmin = row.get(f"dynrec{sfx}"), row.get(f"dynmin{sfx}")
                # the first rise through 0.9 VDD after the edge; one after the
                # long evaluate (the next cycles') means the node never dipped
                # (its minimum from SETTLE on still >= 0.9 VDD) or never recovered
                if not isinstance(rec, float) or rec <= 0 or rec > SIZE_TLONG:
                    rec = 0.0 if dmin >= m.HOLD_LEVEL * row["vdd"] else None
                per[lab] = dict(dynrec=rec, dynmin=dmin)
            q_ok = row["q1"] >= 0.9 * row["vdd"] and row["qa"] >= 0.9 * row["vdd"]
            out["rows"].append(dict(cell=cell, variant=vn, vec=v, delta=float(row["tag"]), nodes=per,
                                    q_ok=q_ok, vdd=row["vdd"]))
    if glitch:
        ctx = m.Ctx({x: b.cell_path(x) for x in glitch}, {x: b.CELLS[x]["labels"] for x in glitch}, "full",
                    os.path.join(b.work(), "glitch"))
        g = m.bench_glitch(ctx)
        out["glitch"] = {cell: {r: dict(op=x["glitch_op"], off=x["glitch_off"]) for r, x in cd["corners"].items()}
                         for cell, cd in g["cells"].items()}
        out["glitch_limit"] = m.GLITCH_LIMIT
    return out


# ---- part 3: the keeper forms -----------------------------------------------------------------

NAND_KEEPER = "ocsel__lsdlaoi21m_1"


def keeper_variant(path_out):
    """aoi21m's schematic with its four XMIND_* rows replaced by nand3k's four
    XKEEP_* rows (same subckt name and ports): the NAND form with keepers."""
    src = open(b.cell_path(NAND_KEEPER)).read().splitlines()
    keep = [ln for ln in open(b.cell_path("ocsel__lsdlnand3k_1")).read().splitlines() if ln.startswith("XKEEP_")]
    if len(keep) != 4:
        raise SystemExit(f"ocsel__lsdlnand3k_1: want 4 XKEEP_* rows, found {len(keep)}")
    out, done = [], False
    for ln in src:
        if ln.startswith("XMIND_"):
            if not done:
                out.append("* keepers of ocsel__lsdlnand3k_1 in place of the minders (variant, lsdl_complex --keepers)")
                out += keep
                done = True
            continue
        out.append(ln)
    if not done or sum(ln.startswith("XMIND_") for ln in src) != 4:
        raise SystemExit(f"{b.cell_path(NAND_KEEPER)}: want 4 XMIND_* rows")
    os.makedirs(os.path.dirname(path_out), exist_ok=True)
    with open(path_out, "w") as f:
        f.write("\n".join(out) + "\n")
    return path_out


def keepers(nets, dyn, mode="ci"):
    """lsdl_margins' hold bench (Ctx, bench_hold) at the leaky corners, op delta
    0.7 V: the NAND-form keeper variant (schematic-based) and nand3k (schematic,
    and its given netlist if that is not the schematic)."""
    var = keeper_variant(os.path.join(b.work(), "variant", f"{NAND_KEEPER}.keeper.spice"))
    runs = [("aoi21 + keepers (variant)", NAND_KEEPER, var, b.CELLS[NAND_KEEPER]["labels"]),
            ("nand3k_1 (schematic)", "ocsel__lsdlnand3k_1", b.cell_path("ocsel__lsdlnand3k_1"),
             b.CELLS["ocsel__lsdlnand3k_1"]["labels"])]
    k3 = "ocsel__lsdlnand3k_1"
    if k3 in nets and os.path.realpath(nets[k3]) != os.path.realpath(b.cell_path(k3)):
        runs.append((f"nand3k_1 ({m.kind(k3, nets[k3])})", k3, nets[k3], dyn[k3]))
    out = {"mode": mode, "tlong": m.CONFIGS[mode]["tlong"], "corners": list(m.CONFIGS[mode]["hold"]),
           "op_delta": 0.7, "runs": []}
    for label, cell, path, nd in runs:
        ctx = m.Ctx({cell: path}, {cell: nd}, mode, os.path.join(b.work(), "keepers"), op_delta=0.7)
        h = m.bench_hold(ctx)["cells"][cell]
        per = []
        for r, pv in h["corners"].items():
            for v, x in pv.items():
                per.append(dict(corner=r, vec=v, q_expected=x["qn_expected"], q_ok=x["held_full"] and not any(
                    f.startswith(("Q_N", "cycle")) for f in x["fails"]),
                    nodes={lab: dict(held=y["dyn_fail"] is None, lost_after=y["dyn_fail"], dynmin=y["dynmin"],
                                     dynrec=y["dynrec"]) for lab, y in x["nodes"].items()},
                    fails=x["fails"]))
        out["runs"].append(dict(label=label, cell=cell, path=os.path.relpath(path, ROOT),
                                kind=m.kind(cell, path), rows=per))
    return out


# ---- report --------------------------------------------------------------------------------------

def _ps(x):
    return "-" if x is None or not isinstance(x, (int, float)) or math.isnan(x) else f"{x * 1e12:.1f}"


def _fj(x):
    return "-" if x is None or math.isnan(x) else f"{x * 1e15:.1f}"


def _na(x):
    if x is None or math.isnan(x):
        return "-"
    for u, f in (("uA", 1e-6), ("nA", 1e-9), ("pA", 1e-12)):
        if abs(x) >= f:
            return f"{x / f:.3g} {u}"
    return f"{x / 1e-15:.3g} fA"


def _edge(x):
    if x == math.inf or x == "inf":
        return "VDD"
    if x == -math.inf or x == "-inf":
        return "none"
    return f"{x:.2f}"


def _t(x):
    return m._fmt_s(x) if isinstance(x, float) else "-"


def report(out_dir, path):
    parts = {}
    for p in ("compare", "size", "keepers"):
        f = os.path.join(out_dir, f"{p}.json")
        if os.path.exists(f):
            with open(f) as fh:
                parts[p] = json.load(fh, object_hook=lambda o: {
                    k: (math.inf if v == "inf" else -math.inf if v == "-inf" else
                        math.nan if v is None and k in NAN_KEYS else v) for k, v in o.items()})
    L = ["# LSDL complex-output latches beside a basic latch pair + static gate",
         "",
         f"Written by `python -m ocsel.studies.lsdl_complex` (`make lsdl-complex`) at commit {commit()}; "
         "definitions in docs/lsdl_complex.md. Each section gives the commit and netlists it ran on.", ""]
    if "compare" in parts:
        L += _report_compare(parts["compare"])
    if "size" in parts:
        L += _report_size(parts["size"])
    if "keepers" in parts:
        L += _report_keepers(parts["keepers"])
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as f:
        f.write("\n".join(L) + "\n")


NAN_KEYS = ("delay", "glitch", "e_vpwr", "e_clk", "e_vb", "energy", "e_clk_raw")


def _netlist_lines(j):
    out = []
    for c, x in j["netlists"].items():
        out.append(f"- `{c}`: {x['kind']} `{x['path']}`"
                   + (f", dynamic nodes {', '.join(x['dyn'])}" if x.get("dyn") else ""))
    return out


def _report_compare(j):
    L = ["## 1. Comparison", "",
         f"Run at commit {j['commit']} ({j['wall_s']:.0f} s, {j['procs']} ngspice processes). Netlists "
         f"({j['label']}):", ""] + _netlist_lines(j) + [
        "",
        "Same bench for every design: bench.vectors of the complex cell (14 cycles, every vector, each tree "
        "evaluating alone and both together), 2 ns clock, 50 %, 40 ps edges, inputs 0.2 ns into the precharge, "
        "5 fF on the final output only, each latch's VBIAS at its own operating bias (VDD - "
        + ", ".join(f"{c.replace('ocsel__', '')} {d}" for c, d in j["op"].items()) + " V). "
        "The pair: lsdlnand2m_1 (A, B) and lsdlinvm_1 (C) clocked together, their Q_N into the gate; "
        "`+inv`: inv_1 after the gate (the complex cell's polarity). The library has no two-input keeper "
        "latch, so lsdlnand3k_1 (keepers) is compared with the same minder pair.",
        "",
        "Delay: CLK 50 % rising -> final output 50 %, worst over the cycles with that output edge "
        "(in parentheses the vector pair previous>this, inputs ABC). Energy per cycle: (VPWR + clock pins "
        "+ VBIAS) / cycles, clock share = VDD x charge into the CLK pins (in parentheses). Leakage: VPWR "
        "current, clock stopped low, DC operating point, mean / worst over the 8 input vectors. "
        "Window: VDD - bias, common [hold edge, speed edge] of lsdl_margins' window bench over the three "
        f"corners (step {j['step']} V; a pair: the intersection of its two latches' windows).", ""]
    head = ["design", "cells", "area um2", "corner", "out rise ps", "out fall ps", "E/cycle fJ (clock)",
            "leak mean / worst", "glitch % VDD", "function"]
    by_cell = {}
    for cell in [k for k in j["designs"] if k in COMPLEX]:
        by_cell[cell] = [(cell, j["designs"][cell])] + [
            (k, d) for k, d in j["designs"].items() if k.startswith(f"pair_{form_of(cell)}")]
    for cell, ds in by_cell.items():
        L += [f"### {cell}", ""]
        rows = []
        for key, dd in ds:
            name = "complex (Q_N)" if key == cell else key.replace("pair_", "pair+").replace("_inv", "+inv")
            for r in j["roles"]:
                x = dd["corners"][r]

                def dl(e):
                    y = x[e]
                    return _ps(y["delay"]) + (f" ({'>'.join(y['pair'])})" if y.get("pair") else "")
                lk = x["leak"]
                fn = "ok" if not x["fail"] and not lk["state_fail"] else "**FAIL** " + "; ".join(
                    (x["fail"] + lk["state_fail"])[:2])
                rows.append([name, "+".join(c.replace("ocsel__", "") for c in dd["cells"]),
                             f"{dd['area']:.2f}", f"{r} {tag(BY_ROLE[r])}", dl("rise"), dl("fall"),
                             f"{_fj(x['energy'])} ({_fj(x['e_clk'])})",
                             f"{_na(lk['mean'])} / {_na(lk['worst'])}",
                             "-" if math.isnan(x["glitch"]) else f"{100 * x['glitch']:.2f}", fn])
        L.append(table(head, rows))
        if any("window" in dd for _, dd in ds):
            wrows = []
            for key, dd in ds:
                name = "complex" if key == cell else key
                w = dd["window"]
                per = "; ".join(f"{r} {_edge(dd['corners'][r]['window']['lo'])}..{_edge(dd['corners'][r]['window']['hi'])}"
                                for r in j["roles"])
                wrows.append([name, f"{_edge(w['lo'])} .. {_edge(w['hi'])}", per,
                              ", ".join(f"{c.replace('ocsel__', '')} {d}" for c, d in w["op"].items()),
                              "yes" if w["op_inside"] else "**no**"])
            L.append(table(["design", "common window VDD-bias (V)", "per corner", "operating VDD-bias",
                              "inside"], wrows))
        L.append("")
    L += _speed_lines(j)
    return L


def _speed_lines(j):
    """The paper's claim, in numbers: worst edge of the complex cell against the pair + gate (+inv)."""
    L = ["Speed claim (the complex cell against the basic latch + static gate; worst of the two output edges):", ""]
    for key, dd in j["designs"].items():
        if key not in COMPLEX:
            continue
        for r in j["roles"]:
            own = max(dd["corners"][r]["rise"]["delay"], dd["corners"][r]["fall"]["delay"])
            alts = []
            for k2, d2 in j["designs"].items():
                if k2.startswith("pair_" + form_of(key)):
                    o = max(d2["corners"][r]["rise"]["delay"], d2["corners"][r]["fall"]["delay"])
                    alts.append(f"{k2} {_ps(o)} ps ({100 * (own / o - 1):+.0f} %)")
            L.append(f"- {key.replace('ocsel__', '')} {r}: {_ps(own)} ps against " + ", ".join(alts))
    return L + [""]


def _rec(x):
    return "never" if x is None else ("no dip" if x == 0 else _t(x))


def _report_size(j):
    L = ["## 2. Sizing record", "",
         f"Run at commit {j['commit']} ({j['wall_s']:.0f} s), hand schematics with size overrides "
         f"(bench.load sizes=). Long-evaluate hold deck (bench.long_eval_deck, {j['tlong'] * 1e9:.0f} ns evaluate "
         f"after an all-1 cycle), {j['corner']} {tag(BY_ROLE[j['corner']])}: per node the recovery time to 0.9 VDD "
         "after the clock edge (no dip: it stayed above; lsdl_margins' hold bench counts a node still below 0.9 VDD "
         f"{b.SETTLE * 1e9:.0f} ns after the edge as lost) and its minimum from {b.SETTLE * 1e9:.0f} ns on.", ""]
    groups = {}
    for x in j["rows"]:
        groups.setdefault((x["cell"], x["variant"], x["vec"]), {})[x["delta"]] = x
    deltas = sorted({x["delta"] for x in j["rows"]})
    rows = []
    for (cell, vn, v), per in groups.items():
        cols = []
        for dl in deltas:
            x = per[dl]
            labs = list(x["nodes"])
            cols.append(" / ".join(_rec(x["nodes"][k]["dynrec"]) for k in labs)
                        + f" (min {min(y['dynmin'] for y in x['nodes'].values()):.2f} V)"
                        + ("" if x["q_ok"] else " **Q_N wrong**"))
        rows.append([cell.replace("ocsel__", ""), vn, v] + cols)
    L.append(table(["cell", "variant", "ABC"] + [f"VDD - bias {dl:.1f} V: dyn1 / dyn2 recovery (min)"
                                                 for dl in deltas], rows))
    if "glitch" in j:
        L += [f"Glitch of the drawn sizes (lsdl_margins function/glitch, every ordered vector pair; op / "
              f"feedback off, % of VDD; limit {100 * j['glitch_limit']:.0f} %):", ""]
        cells = list(j["glitch"])
        roles = [c.role for c in CORNERS]
        rows = [[r] + [f"{100 * j['glitch'][c][r]['op']:.2f} / {100 * j['glitch'][c][r]['off']:.2f}"
                       for c in cells] for r in roles if all(r in j["glitch"][c] for c in cells)]
        L.append(table(["corner"] + [c.replace("ocsel__", "") for c in cells], rows))
    return L + [""]


def _report_keepers(j):
    L = ["## 3. Keeper forms", "",
         f"Run at commit {j['commit']} ({j['wall_s']:.0f} s). lsdl_margins' hold bench (bench_hold via Ctx, "
         f"--{j['mode']}: {_t(j['tlong'])} evaluate with the vector's trees off, after an all-1 cycle; corners "
         f"{', '.join(j['corners'])}), keeper reference VDD - {j['op_delta']} V. The NAND-form variant is "
         "lsdlaoi21m_1's schematic with its four XMIND_* rows replaced by lsdlnand3k_1's four XKEEP_* rows "
         "(built in the run folder); its minder-response check is not applied (it is for minders). "
         "Watched: the nodes whose tree is off; held = >= 0.9 VDD from 10 ns after the edge to the end; Q_N: its "
         "expected level.", ""]
    for run in j["runs"]:
        L += [f"**{run['label']}** (`{run['path']}`, {run['kind']}):", ""]
        corners = list(dict.fromkeys(x["corner"] for x in run["rows"]))
        per = {}
        for x in run["rows"]:
            per.setdefault(x["vec"], {})[x["corner"]] = x
        rows = []
        for v, pc in per.items():
            cols = []
            for r in corners:
                x = pc[r]
                lost = [(lab, y) for lab, y in x["nodes"].items() if not y["held"]]
                txt = "held" if not lost else "; ".join(
                    f"{lab} " + ("below 0.9 VDD from the edge on" if y["lost_after"] == b.SETTLE
                                 else f"lost after {_t(y['lost_after'])}") + f" (min {y['dynmin']:.2f} V)"
                    for lab, y in lost)
                cols.append(txt + ("" if x["q_ok"] else ", **Q_N wrong**"))
            first = next(iter(pc.values()))
            rows.append([v, ", ".join(first["nodes"]), f"{first['q_expected']}"] + cols)
        L.append(table(["ABC", "watched", "Q_N"] + corners, rows))
        L.append("Q_N stayed right in every row." if all(x["q_ok"] for x in run["rows"]) else
                 "**Q_N went wrong** where marked.")
        L.append("")
    return L + [""]


# ---- CLI -----------------------------------------------------------------------------------------------

def parse_args(argv):
    ap = argparse.ArgumentParser(prog="python -m ocsel.studies.lsdl_complex", description=__doc__.split("\n\n")[0])
    ap.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH")
    ap.add_argument("--node", action="append", default=[], metavar="CELL:dyn1=NAME")
    ap.add_argument("--compare", action="store_true")
    ap.add_argument("--size", action="store_true")
    ap.add_argument("--keepers", action="store_true")
    ap.add_argument("--cells", default=",".join(COMPLEX), help="complex cells of the comparison")
    ap.add_argument("--roles", default=",".join(ROLES), help="corners of the comparison (ocsel/lsdl/corners.py roles)")
    ap.add_argument("--step", type=float, default=WINDOW_STEP, help="bias window resolution (V)")
    ap.add_argument("--hold-mode", default="full", choices=("ci", "full"), help="lsdl_margins hold configuration")
    ap.add_argument("--out", default=os.path.join("build", "lsdl-complex"))
    ap.add_argument("--report", default=os.path.join("reports", "lsdl_complex.md"),
                    help="the report, written from every part's JSON in --out ('none': not written)")
    ap.add_argument("--report-only", action="store_true", help="only write the report from the JSON in --out")
    a = ap.parse_args(argv)
    if not (a.compare or a.size or a.keepers or a.report_only):
        a.compare = a.size = a.keepers = True
    return a


def main(argv=None):
    a = parse_args(argv)
    if a.report_only:
        report(a.out, a.report)
        print(f"wrote {a.report}")
        return 0
    cells = [c for c in a.cells.split(",") if c]
    for c in cells:
        if c not in COMPLEX:
            raise SystemExit(f"--cells: {c} is not a complex-output latch ({', '.join(COMPLEX)})")
    need = set()
    if a.compare:
        need |= {x for c in cells for _, d in designs_for(c) for x in design_cells(d)}
    if a.keepers:
        need.add("ocsel__lsdlnand3k_1")
    need = sorted(need)
    nets, dyn = resolve(a.netlist, a.node, need)
    os.makedirs(a.out, exist_ok=True)
    b.WORK = os.path.abspath(os.path.join(a.out, "work"))
    rev = commit()
    kd = kinds(nets)
    meta = dict(commit=rev, procs=b.MAX_PROCS,
                netlists={c: dict(path=os.path.relpath(nets[c], ROOT), kind=kd[c],
                                  dyn=list(dyn[c]) if c in dyn else None) for c in need},
                label="/".join(sorted(set(kd.values()))))
    print(f"LSDL complex study; commit {rev}")
    for c in need:
        print(f"  {c}: {kd[c]} {os.path.relpath(nets[c], ROOT)}" + (f" dyn {dyn[c]}" if c in dyn else ""))
    parts = []
    if a.compare:
        parts.append(("compare", lambda: compare(cells, nets, dyn, roles=tuple(a.roles.split(",")), step=a.step)))
    if a.size:
        parts.append(("size", lambda: sizing()))
    if a.keepers:
        parts.append(("keepers", lambda: keepers(nets, dyn, a.hold_mode)))
    for name, fn in parts:
        t0 = time.time()
        res = fn()
        res.update(meta, wall_s=round(time.time() - t0, 1))
        if name == "compare":
            res["op"] = {c: b.op_bias(c) for c in need if c in b.CELLS}
        with open(os.path.join(a.out, f"{name}.json"), "w") as f:
            json.dump(m._json_safe(res), f, indent=1)
        print(f"== {name}: {res['wall_s']:.0f} s", flush=True)
    if a.report != "none":
        report(a.out, a.report)
        print(f"wrote {a.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
