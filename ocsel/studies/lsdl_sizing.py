"""Schematic-level sizing bench of the LSDL latches (python -m ocsel.studies.lsdl_sizing).

Runs on the hand schematics cells/ocsel__lsdl*/ at the corners of
ocsel.lsdl.corners, at most 3 ngspice processes at a time, and prints:

  1. function, CLK->Q_N delays, glitch on the held output, precharge time,
     feedback off (bias = VDD) and at the operating bias;
  2. the bias window per corner, as absolute bias and as VDD - bias:
       hold edge  = highest bias at which the stopped latch (CLK high, tree off,
                    DC = infinite time) keeps dyn >= 0.9 VDD;
       speed edge = lowest bias at which the 3-transition delay stays within
                    10 % of its feedback-off value and every vector is right;
  3. static hold (clock stopped high after one edge, tree off, up to 1 ms) with
     no minder, minder at bias VDD and at a few VDD-referenced biases;
  4. the minder-response check (supply current with dyn low, bias 0 / bias VDD).

Options: --grid (the 45-point corner grid behind corners.py), --candidates
(minder and keeper size candidates behind the chosen sizes), --flavour (the
tree's threshold flavour, nfet_01v8_lvt against nfet_01v8: off current, hold
without the minder/keeper, the window's hold edge and the evaluate delay),
--cells a,b, --work DIR (the run folder, default build/lsdl-size).
"""
from __future__ import annotations

import argparse
import math
import os
import sys
import time

from .. import library
from ..lsdl import bench as b
from ..lsdl.corners import BY_ROLE, CORNERS, LEAKY, SPEED, tag

# operating bias: each cell's from its family module (bench.op_bias)
DELTAS = [round(0.1 * i, 2) for i in range(0, 20)]
HOLD_DELTAS = (None, 0.0, 0.1, 0.2, 0.3, 0.4)   # None: minder/keeper removed
MINDER_CANDIDATES = {
    "0.42/0.42": {"XMIND_B": 0.42, "XMIND_G": 0.42},
    "0.84/0.84": {"XMIND_B": 0.84, "XMIND_G": 0.84},
    "1.08/1.08": {"XMIND_B": 1.08, "XMIND_G": 1.08},
}
KEEPER_CANDIDATES = {
    "0.42/0.42 L0.15": {"XKEEP_R": 0.42, "XKEEP_F": 0.42},
    "0.42/0.42 L0.30": {"XKEEP_R": (0.42, 0.30), "XKEEP_F": (0.42, 0.30)},
    "0.84/0.84 L0.15": {"XKEEP_R": 0.84, "XKEEP_F": 0.84},
}


def ps(x):
    return "   fail" if not isinstance(x, float) or math.isnan(x) or x < 0 else f"{x*1e12:7.1f}"


def speed_rows(cell, sizes=None, roles=SPEED, deltas=DELTAS, **load_kw):
    """role -> delta (VDD - bias) -> summarize() of the function run (load_kw: e.g. flavour)."""
    jobs = []
    for r in roles:
        c = BY_ROLE[r]
        pts = [(c.temp, c.vdd, round(c.vdd - d, 3), f"{r}|{d}") for d in deltas if d <= c.vdd + 1e-9]
        jobs.append((f"sp_{cell}_{r}", b.function_deck(cell, c.section, pts, sizes=sizes, **load_kw)))
    out = {}
    for (name, _), rows in zip(jobs, b.run_decks(jobs)):
        for row in rows:
            r, d = row["tag"].split("|")
            out.setdefault(r, {})[float(d)] = b.summarize(cell, row)
    return out


def dc_rows(cell, sizes=None, roles=tuple(c.role for c in CORNERS), **load_kw):
    jobs = []
    for sec in sorted({BY_ROLE[r].section for r in roles}):
        pts = [(BY_ROLE[r].temp, BY_ROLE[r].vdd, 0.0, r) for r in roles if BY_ROLE[r].section == sec]
        jobs.append((f"dc_{cell}_{sec}", b.dc_deck(cell, sec, pts, sizes=sizes, **load_kw)))
    return {row["tag"]: row for rows in b.run_decks(jobs) for row in rows}


def window(cell, sizes=None, speed=None, dc=None):
    """role -> (hold-edge delta, speed-edge delta) in VDD - bias."""
    speed = speed or speed_rows(cell, sizes)
    dc = dc or dc_rows(cell, sizes)
    res = {}
    for c in CORNERS:
        row = dc[c.role]
        hold = c.vdd - row["vbmax"] if row["vbmax"] >= 0 else float("inf")
        sp = None
        if c.role in speed:
            s = speed[c.role]
            ref = s[0.0]["dfall"]
            ok = [d for d, m in s.items() if not m["fail"] and m["dfall"] <= 1.1 * ref]
            # the edge: last delta of the contiguous passing run from 0
            sp = 0.0
            for d in sorted(s):
                if d in ok:
                    sp = d
                else:
                    break
            sp = sp if sp < max(s) else float("inf")
        res[c.role] = (hold, sp)
    return res


def print_window(cell, res):
    print(f"\n== {cell}: bias window (hold edge: static dyn >= 0.9 VDD; speed edge: dfall <= 1.1 x feedback-off)")
    print(f"{'corner':11} {'cond':18} {'hold: bias <=':>13} {'VDD-bias >=':>11} {'speed: bias >=':>14} {'VDD-bias <=':>11}")
    lo, hi = 0.0, float("inf")
    for c in CORNERS:
        h, s = res[c.role]
        hs = "never" if h == float("inf") else f"{c.vdd - h:13.2f}"
        hd = "   -" if h == float("inf") else f"{h:11.2f}"
        if s is None:
            ss, sd = f"{'(not run)':>14}", f"{'':>11}"
        elif s == float("inf"):
            ss, sd = f"{'none (0 ok)':>14}", f"{'> VDD':>11}"
        else:
            ss, sd = f"{c.vdd - s:14.2f}", f"{s:11.2f}"
            hi = min(hi, s)
        lo = max(lo, h)
        print(f"{c.role:11} {tag(c):18} {hs:>13} {hd} {ss} {sd}")
    his = "VDD" if hi == float("inf") else f"{hi:.2f} V"
    print(f"common window, VDD-referenced: VDD - bias from {lo:.2f} V to {his}")
    return lo, hi


def print_speed(cell, speed):
    print(f"\n== {cell}: function and timing (CLK->Q_N, {b.CLOAD*1e15:.0f} fF, {b.PERIOD*1e9:.0f} ns clock)")
    print(f"{'corner':11} {'VDD-bias':>8} {'func':>5} {'dfall ps':>8} {'drise ps':>8} {'glitch %':>8} {'prech ps':>8}")
    for r, s in speed.items():
        for d in (0.0, b.op_bias(cell), max(s)):
            m = s[d]
            print(f"{r:11} {d:8.2f} {'ok' if not m['fail'] else 'FAIL':>5} {ps(m['dfall']):>8} {ps(m['drise']):>8} "
                  f"{m['glitch']*100:8.2f} {ps(m['precharge']):>8}")


def hold_table(cell, sizes=None, vecs=None):
    form = b.CELLS[cell]["form"]
    ins = b.CELLS[cell]["inputs"]
    vecs = vecs or [{p: 0 for p in ins}] + ([{"A": 1, "B": 0}] if len(ins) == 2 else [])
    jobs, keys = [], []
    for vec in vecs:
        vs = "".join(str(vec[p]) for p in ins)
        for d in HOLD_DELTAS:
            kw = dict(drop=b.FEEDBACK[form]) if d is None else {}
            for sec in sorted({BY_ROLE[r].section for r in LEAKY}):
                pts = [(BY_ROLE[r].temp, BY_ROLE[r].vdd,
                        BY_ROLE[r].vdd if d is None else round(BY_ROLE[r].vdd - d, 3), r)
                       for r in LEAKY if BY_ROLE[r].section == sec]
                jobs.append((f"hold_{cell}_{vs}_{d}_{sec}", b.hold_deck(cell, sec, pts, vec=vec, sizes=sizes, **kw)))
                keys.append((vs, d))
    res = {}
    for k, rows in zip(keys, b.run_decks(jobs)):
        for row in rows:
            res[(k[0], k[1], row["tag"])] = row
    print(f"\n== {cell}: static hold, clock stopped high after one edge, tree off (1 ms max; 'held' = Q_N never crossed VDD/2)")
    hdr = " ".join(f"{('none' if d is None else f'VDD-{d:.1f}'):>10}" for d in HOLD_DELTAS)
    print(f"{'vector':6} {'corner':11} {hdr}")
    for vec in vecs:
        vs = "".join(str(vec[p]) for p in ins)
        for r in LEAKY:
            cells_ = []
            for d in HOLD_DELTAS:
                row = res[(vs, d, r)]
                if not isinstance(row.get("q0"), float) or row["q0"] < 0.9 * row["vdd"]:
                    cells_.append(f"{'no start':>10}")
                elif row["hold"] < 0:
                    cells_.append(f"{'held':>10}")
                else:
                    cells_.append(f"{row['hold']*1e6:8.2f}us")
            print(f"{vs:6} {r:11} {' '.join(cells_)}")
    return res


def response(cell, path=None, roles=("typ", "leaky", "leaky_ff"), sizes=None):
    jobs = []
    for r in roles:
        c = BY_ROLE[r]
        jobs.append((f"resp_{cell}_{r}", b.response_deck(cell, c.section, [(c.temp, c.vdd, 0, r)], path=path, sizes=sizes)))
    return b.responses([row for rows in b.run_decks(jobs) for row in rows])


def print_response(cell, res):
    print(f"\n== {cell}: minder response (CLK high, tree on, dyn low): supply current at bias 0 / bias VDD")
    for r, row in res.items():
        print(f"{r:11} I(b=0) {row['i_b0']*1e6:9.3f} uA  I(b=VDD) {row['i_bvdd']*1e9:9.3f} nA  ratio {row['ratio']:9.1f}  dyn(b=0) {row['dyn_b0']:.3f} V")


def grid():
    c = "ocsel__lsdlinvm_1"
    T, V = (-40, 25, 125), (1.62, 1.8, 1.98)
    jobs = []
    for s in ("tt", "ss", "ff", "sf", "fs"):
        pts = [(t, v, v, f"{s}_{t}_{v}") for t in T for v in V]
        jobs.append((f"g_dev_{s}", b.device_deck(s, pts)))
        jobs.append((f"g_fn_{s}", b.function_deck(c, s, pts, drop=b.FEEDBACK["minder"])))
        jobs.append((f"g_hold_{s}", b.hold_deck(c, s, pts, drop=b.FEEDBACK["minder"])))
    d = {}
    for (name, _), rows in zip(jobs, b.run_decks(jobs)):
        for r in rows:
            d.setdefault(r["tag"], {})[name.split("_")[1]] = r
    print("== corner grid (ocsel__lsdlinvm_1, minder removed); device currents per um at |Vgs|=|Vds|=VDD / Vgs=0")
    print(f"{'cond':15} {'Ion n':>6} {'lvt':>6} {'p':>6} {'Ioff n':>9} {'lvt':>9} {'p':>9} {'dfall':>7} {'drise':>7} {'glitch%':>7} {'hold':>9}")
    for t, x in d.items():
        dv, s, h = x["dev"], b.summarize(c, x["fn"]), x["hold"]
        hold = "held" if h["hold"] < 0 else f"{h['hold']*1e6:7.2f}us"
        print(f"{t:15} {dv['ion_n']*1e6:6.0f} {dv['ion_lvt']*1e6:6.0f} {dv['ion_p']*1e6:6.0f} {dv['ioff_n']:9.2e} "
              f"{dv['ioff_lvt']:9.2e} {dv['ioff_p']:9.2e} {ps(s['dfall'])} {ps(s['drise'])} {s['glitch']*100:7.2f} {hold:>9}"
              + ("  FUNC FAIL" if s["fail"] else ""))


def candidates():
    for cell, cands in (("ocsel__lsdlinvm_1", MINDER_CANDIDATES), ("ocsel__lsdlinvk_1", KEEPER_CANDIDATES)):
        for name, sz in cands.items():
            print(f"\n#### candidate {cell} feedback {name}")
            print_window(cell, window(cell, sz))


FLAVOURS = ("lvt", "svt")


def flavour_study(cells):
    """The leakage study of the tree flavour (schematics): per flavour and corner,
    the tree device's off current per um, the static hold with the minder/keeper
    removed (the leakage the feedback has to cover), the window's hold edge
    (dc_rows, at the operating feedback device sizes) and CLK->Q_N falling at the
    operating bias and with the feedback off (speed_rows)."""
    leaky = [BY_ROLE[r] for r in LEAKY]
    pts = {sec: [(c.temp, c.vdd, c.vdd, c.role) for c in leaky if c.section == sec]
           for sec in sorted({c.section for c in leaky})}
    jobs = [(f"fl_dev_{sec}", b.device_deck(sec, p)) for sec, p in pts.items()]
    keys = [("dev", None, None)] * len(jobs)
    for cell in cells:
        for fl in FLAVOURS:
            for sec, p in pts.items():
                jobs.append((f"fl_hold_{cell}_{fl}_{sec}", b.hold_deck(
                    cell, sec, p, drop=b.FEEDBACK[b.CELLS[cell]["form"]], flavour=fl)))
                keys.append(("hold", cell, fl))
    res = {}
    for k, rows in zip(keys, b.run_decks(jobs)):
        for row in rows:
            res.setdefault(k, {})[row["tag"]] = row
    for cell in cells:
        for fl in FLAVOURS:
            res[("dc", cell, fl)] = dc_rows(cell, roles=LEAKY, flavour=fl)
            res[("speed", cell, fl)] = speed_rows(cell, deltas=(0.0, b.op_bias(cell)), flavour=fl)
    print("\n== tree flavour: off current per um (Vgs = 0, Vds = VDD), 1/0.15 um")
    print(f"{'corner':11} {'cond':18} {'nfet_01v8':>10} {'nfet_01v8_lvt':>13} {'lvt/svt':>8}")
    dev = res[("dev", None, None)]
    for c in leaky:
        r = dev[c.role]
        print(f"{c.role:11} {tag(c):18} {r['ioff_n']:10.3e} {r['ioff_lvt']:13.3e} {r['ioff_lvt']/r['ioff_n']:8.1f}")
    for cell in cells:
        print(f"\n== {cell}: tree flavour (hold: clock stopped high, tree off, feedback removed, 1 ms max;"
              " hold edge: smallest VDD - bias with static dyn >= 0.9 VDD)")
        print(f"{'corner':11} {'cond':18} " + " ".join(f"{'hold ' + fl:>11} {'edge ' + fl:>8}" for fl in FLAVOURS))
        for c in leaky:
            cols = []
            for fl in FLAVOURS:
                h = res[("hold", cell, fl)][c.role]
                dc = res[("dc", cell, fl)][c.role]
                hs = ("no start" if not isinstance(h.get("q0"), float) or h["q0"] < 0.9 * h["vdd"]
                      else "held" if h["hold"] < 0 else f"{h['hold']*1e6:.2f}us")
                es = "never" if dc["vbmax"] < 0 else f"{c.vdd - dc['vbmax']:.2f}"
                cols.append(f"{hs:>11} {es:>8}")
            print(f"{c.role:11} {tag(c):18} " + " ".join(cols))
        print(f"{'corner':11} {'cond':18} " + " ".join(f"{'fall op ' + fl:>12} {'off ' + fl:>8}" for fl in FLAVOURS))
        for r in SPEED:
            cols = []
            for fl in FLAVOURS:
                sp = res[("speed", cell, fl)][r]
                op, off = sp[b.op_bias(cell)], sp[0.0]
                bad = " FAIL" if op["fail"] or off["fail"] else ""
                cols.append(f"{ps(op['dfall']):>12} {ps(off['dfall']):>8}{bad}")
            print(f"{r:11} {tag(BY_ROLE[r]):18} " + " ".join(cols))
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m ocsel.studies.lsdl_sizing")
    ap.add_argument("--grid", action="store_true")
    ap.add_argument("--candidates", action="store_true")
    ap.add_argument("--flavour", action="store_true")
    ap.add_argument("--cells", default=",".join(b.CELLS))
    ap.add_argument("--work", default=os.path.join("build", "lsdl-size"),
                    help="run folder of this study (default build/lsdl-size)")
    a = ap.parse_args(argv)
    b.WORK = os.path.abspath(a.work)
    t0 = time.time()
    if a.grid:
        grid()
    elif a.candidates:
        candidates()
    elif a.flavour:
        # an svt cell is the flavour pair of an lvt cell: the study sets both flavours itself
        flavour_study([c for c in a.cells.split(",") if library.spec(c).param["vt"] == "lvt"])
    else:
        for cell in a.cells.split(","):
            print(f"\n######## {cell}")
            for n, (m, w, l) in b.devices(cell).items():
                print(f"  {n:9} {m:16} w={w:.2f} l={l:.2f}")
            sp = speed_rows(cell)
            print_speed(cell, sp)
            print_window(cell, window(cell, speed=sp))
            hold_table(cell)
            if b.CELLS[cell]["form"] == "minder":
                print_response(cell, response(cell))
    print(f"\n(wall {time.time() - t0:.0f} s, work dir {b.WORK})", file=sys.stderr)


if __name__ == "__main__":
    main()
