"""Sequential cells: a positive-edge D flip-flop (clock pin, data pin, one output),
and its generalisation (specs.SeqInfo): next_state a function of several data
pins (each switches in turn, the others held at a value where it matters),
bias pins held at DC in every run (capacitance by BiasCapJob, no timing), and
domino latches (the LSDL cells: data edges in the CLK low phase, hold of a
rising input to the falling edge, static evaluate current out of the window
energy); docs/lsdl_liberty.md.  The flip-flop's decks are unchanged.

What is measured (every time in ns, at 50 % of VDD unless said otherwise):

* CLK->Q arc (timing_type rising_edge), 7x7 over CLK slew x Q load, one batch
  ngspice process per CLK slew running one transient per load (`alter`).
  Each transient plays a fixed sequence, each edge in its own window:
      A CLK^ (initialise Q)  A2 CLKv  B D^  C CLK^ (Q changes)  D CLKv
      E CLK^ (Q holds)  F CLKv  G Dv  H CLK^ (Q changes back)  I CLKv
      K CLK^ (Q holds)  L CLKv
  D edges use the same slew as CLK and happen while CLK is low.  C and H give
  cell_rise/cell_fall/transitions and the output internal power (related pin
  CLK; supply energy of the window minus 1/2 C V^2, as for combinational
  arcs).  The CLK edges that do not switch Q (E, K rising; A2, D, F, I, L
  falling) give the CLK pin's internal power (power_inputs_1, worst case);
  B and G the D pin's.  Pin capacitances as for combinational cells (charge
  of the input source over the edge window at slew index 2, load index 0;
  worst case over the edges of that direction).
* setup_rising / hold_rising of D to CLK, 3x3 over CLK slew (index_1,
  related_pin_transition) x D slew (index_2, constrained_pin_transition), by
  bisection to RES_NS with Q loaded by load index CONS_LOAD_K.  A probe
  *passes* if Q reaches the value D had at the clock edge (final value within
  1 % of VDD) and CLK->Q is at most (1 + DEGRADE) x the reference CLK->Q
  (D settled long before the edge, never changing after it).
    setup: D changes to the new value s before the clock edge (50 % points);
           setup = smallest passing s.  rise_constraint: D rising.
    hold:  D is at the new value long before the edge and changes back h after
           it; hold = smallest passing h.  rise_constraint: the D edge that
           must not come too early is rising (i.e. a 0 was captured).
* min_pulse_width of CLK (timing group on CLK, like the kit), over CLK slew:
  rise_constraint = shortest high pulse, fall_constraint = shortest low pulse
  (50 % to 50 %) for which the captured value still passes the same test, by
  bisection, worst case over both data values.  The search starts at the
  CLK ramp time (shorter pulses do not reach the rail): if that already
  passes, the table holds the ramp time.
* leakage for every (CLK, D, Q) state: the state is set by a transient, then
  the transient runs on to LEAK_T_S so that internal nodes between off
  transistors (time constants of micro- to milliseconds) settle; the supply
  current at the end must agree with that at half the time within LEAK_RTOL.
"""
from __future__ import annotations

import itertools
import os
from dataclasses import dataclass

from .. import spice
from ..spice import fnum, node
from .pipe import AnalysisFailed, NgPipe
from .arcs import (LEAK_ABSTOL, RAMP_PER_SLEW, SETTLE_TOL, T0_NS, TAIL_NS_AT_CMAX,
                  Bench, NotSettled, TailRetry, leak_quantize, tmax_ns)

CONS_INDEX = (0.01, 0.5, 1.5)     # constraint and pulse-width slews (the kit's vio_3_3_1)
CONS_LOAD_K = 2                   # Q load (load index) while probing constraints
DEGRADE = 0.10                    # allowed CLK->Q degradation (kit: violation_delay_degrade_pct 10)
RES_NS = 0.001                    # bisection resolution
Q_SETTLE_NS = 1.0                 # Q window beyond the ramp (plus the load tail)
EDGE_SETTLE_NS = 0.6              # window beyond the ramp for edges that do not switch Q
TAIL_FRAC = 0.1                   # last fraction of a window ...
TAIL_TOL_PJ = 1e-4                # ... may hold at most 1 % of the window energy + this
INIT_HOLD_NS = 0.5                # D stays this long after an initialising clock edge
INIT_RAMP_NS = 0.02               # ramp of the clock pulse that only sets the initial state
LOW_MIN_NS = 1.0                  # a comfortable clock phase (beyond the ramps)
Q_WAIT_NS = 2.0                   # probe window after the clock edge, plus the CLK ramp
                                  # (checked against the reference CLK->Q)
BRACKET_NS = 1.0                  # first constraint bracket: +-(this + ramps/2)
BRACKET_TRIES = 4                 # doublings of the bracket before giving up
LEAK_SET_NS = 4.0                 # transient that sets each leakage state
MPW_D_SLEW = 0.0531329            # D slew while probing pulse widths (slew index 2)
# domino cells (docs/lsdl_liberty.md)
DOMINO_GAP_NS = 0.05              # D's first edge starts this long after the init pulse ends
HOLD_HIGH_NS = 1.0                # hold_falling probes: CLK high at least this beyond its ramp
GLITCH_TOL = 0.10                 # ... and Q may move at most this x VDD after the capture
                                  # (the held-output glitch limit of docs/lsdl.md)
HF_BRACKET_MAX_NS = 300.0         # recharge cells: hold_falling of a falling input searched
                                  # down to this much before the falling CLK edge
HF_TMAX_FLOOR_NS = 0.025          # ... with probes' max timestep at least this (the floor
                                  # of the 0.5 / 1.5 ns slew probes; against 5 ps it moved
                                  # invm tt c0/d0 by 52 ps of -39.5 ns, 5x faster)
DOMINO_SETTLE_MAX_NS = 120.0      # domino CLK->Q windows grow (x2 per retry) up to this
STATIC_RTOL = 0.01                # CLK->Q windows: a steady (static) supply current
BIAS_STEP_V = 0.1                 # bias pin capacitance: step of the bias source (V)
BIAS_WIN_NS = 1.0                 # ... window after each step's ramp
BIAS_CAP_MIN = 5e-5               # pF: a bias pin drawing less is connected to no gate
                                  # (a tenth of the smallest gate, 0.42 x 0.15 um, ~0.5 fF)


def bias_note(cell, pin, dv):
    """The Liberty header line that records a cell's bias pin DC level (VPWR + dv):
    written by python -m ocsel.char, checked by ocsel.char.resim."""
    return f"BIAS: {cell} {pin} held at VPWR {dv:+.3f} V (DC) in every run"



PROBE_TMAX_FLOOR_NS = 0.005
# a probe whose analysis fails (timestep too small, or pipe.MAX_POINTS time points
# reached) is played again with its max step scaled by the next factor: a fixed
# number of tries; a hung ngspice (pipe.NgspiceHang) is never retried
PROBE_STEPS = (1, 0.93, 0.81)


def probe_tmax(rc: float, rd: float) -> float:
    """Max timestep of constraint / pulse-width probes: ramp/8, at least 5 ps.
    Against a 2 ps floor this moves setup/hold by at most 1 ps (= RES_NS) at
    2-3x less cost (build/char/dev/tmax.py); delays at 50 % hardly depend on it."""
    return max(min(rc, rd, 0.2) / 8, PROBE_TMAX_FLOOR_NS)


class Wave:
    """A PWL source built from edges given by their 50 % time (ns)."""

    def __init__(self, v0: float):
        self.pts = [(0.0, v0)]
        self.v = v0

    def edge(self, t50: float, v: float, ramp: float):
        t0 = t50 - ramp / 2
        last = self.pts[-1][0]
        if t0 < last - 1e-6:
            raise ValueError(f"edge at {t50} ns overlaps the previous one (ends {last} ns)")
        if t0 > last + 1e-6:
            self.pts.append((t0, self.v))
        else:                                 # touching: a triangle (or a ramp continued)
            t0 = last
        self.pts.append((t0 + ramp, v))
        self.v = v
        return self

    def pwl(self) -> str:
        # times on a 1 fs grid: ngspice 45 has been seen to fail ("timestep too
        # small" at tstop) on a PWL corner at a full-precision multiple of tmax/2
        return " ".join(f"{fnum(round(t * 1e6) * 1e-15)} {fnum(v)}" for t, v in self.pts)


def _q(info, out, iq):
    return iq if info.polarity[out] > 0 else 1 - iq


def sources(bench: Bench, info, side=None) -> list:
    """Input sources: PWL (set by `alter` per run) for the clock and the data
    pins under test, DC for the bias pins (info.bias) and for data pins held at
    a side value (side: {pin: 0/1})."""
    vdd, bv, side = bench.vdd, info.bias_v(bench.vdd), side or {}
    out = []
    for p in bench.inputs:
        if p in bv:
            out.append(f"Vin_{p.lower()} {node(p)} 0 DC {fnum(bv[p])}")
        elif p in side:
            out.append(f"Vin_{p.lower()} {node(p)} 0 DC {fnum(side[p] * vdd)}")
        else:
            out.append(f"Vin_{p.lower()} {node(p)} 0 PWL(0 0 1e-9 0)")
    return out


def seq_bench(bench: Bench, info):
    if bench.inputs != (info.clock, info.data) and set(bench.inputs) != {info.clock, info.data}:
        raise SystemExit(f"{bench.cell}: inputs {bench.inputs} are not clock + data")


# ---------------------------------------------------------------------------
# CLK -> Q arc, pin power and capacitance: one batch process per CLK slew

@dataclass
class SeqArcJob(TailRetry):
    bench: Bench
    info: object            # specs.SeqInfo
    out: str
    slew: float             # ns, 20-80 %, CLK and D
    loads: list             # [C pF] of out
    cmax: float
    rundir: str = ""
    tail_scale: float = 1.0   # doubled on a rerun when a window had not settled
    dpin: str = ""            # the data pin that switches (default info.data) ...
    side: dict = None         # ... while the others are held here (info.side)
    corner: str = ""          # for error messages

    @property
    def d(self):
        return self.dpin or self.info.data

    def seq(self, full=True):
        """[(name, pin, new value, iq after, q switches)] of the fixed sequence.
        The pin-power windows E, F, I, K, L do not depend on the Q load: only the
        first load's transient (full) has them."""
        c, d = self.info.clock, self.d
        s = [("A", c, 1, 0, None), ("A2", c, 0, 0, False), ("B", d, 1, 0, False),
             ("C", c, 1, 1, True), ("D", c, 0, 1, False), ("E", c, 1, 1, False),
             ("F", c, 0, 1, False), ("G", d, 0, 1, False), ("H", c, 1, 0, True),
             ("I", c, 0, 0, False), ("K", c, 1, 0, False), ("L", c, 0, 0, False)]
        return s if full else [w for w in s if w[0] not in ("E", "F", "I", "K", "L")]

    def windows(self, c, full=True):
        """[(name, pin, value, q after, q switches, t_start, t_end)], ramp."""
        r = self.slew * RAMP_PER_SLEW
        settle = max(Q_SETTLE_NS, self.bench.settle_ns)
        if self.info.domino:
            # a domino cell's slow internal recovery (the keeper form's dynamic
            # node, docs/lsdl_liberty.md) does not scale with the load: its
            # retries lengthen the whole window
            settle *= self.tail_scale
        wq = r + settle + self.tail_scale * TAIL_NS_AT_CMAX * c / self.cmax
        # domino: slow charge sharing in the tree (an input rising while CLK is
        # low) also lengthens the windows of edges that do not switch Q
        wi = r + EDGE_SETTLE_NS * (self.tail_scale if self.info.domino else 1)
        t, out = T0_NS, []
        for name, pin, v, iq, sw in self.seq(full):
            w = wq if sw is not False else wi
            out.append((name, pin, v, _q(self.info, self.out, iq), sw, t, t + w))
            t += w
        return out, r

    def est(self) -> float:
        """Rough cost (time steps) for scheduling longest jobs first."""
        r = self.slew * RAMP_PER_SLEW
        return sum(self.windows(c, k == 0)[0][-1][6] / tmax_ns(r, c) * 2
                   for k, c in enumerate(self.loads))

    def deck(self) -> str:
        b, vdd = self.bench, self.bench.vdd
        srcs = sources(b, self.info, self.side)
        L = b.header(f"{b.cell} {self.info.clock}->{self.out} slew={self.slew}", srcs,
                     {self.out: self.loads[0]})
        L += [".control"]
        on = node(self.out)
        for k, c in enumerate(self.loads):
            wins, r = self.windows(c, k == 0)
            waves = {p: Wave(0.0) for p in b.inputs if p in (self.info.clock, self.d)}
            for _n, pin, v, _q1, _sw, ts, _te in wins:
                waves[pin].edge(ts + r / 2, v * vdd, r)
            tm = tmax_ns(r, c)
            for p, w in waves.items():
                L.append(f"alter @vin_{p.lower()}[pwl] = [ {w.pwl()} ]")
            L += [f"alter cl_{self.out.lower()} = {fnum(c * 1e-12)}",
                  f"tran {fnum(tm * 1e-9)} {fnum((wins[-1][6] + 2 * tm) * 1e-9)} 0 "
                  f"{fnum(tm * 1e-9)}"]
            for name, pin, v, q1, sw, ts, te in wins:
                n = f"m{k}{name.lower()}"
                ts_s, te_s = fnum(ts * 1e-9), fnum(te * 1e-9)
                tt_s = fnum((te - TAIL_FRAC * (te - ts)) * 1e-9)
                if sw:
                    d = "rise" if q1 else "fall"
                    if self.info.domino:     # Q where the CLK ramp begins
                        L.append(f"meas tran {n}_vst find v({on}) at={ts_s}")
                    for pct in (50, 20, 80):
                        L.append(f"meas tran {n}_t{pct} when v({on})={fnum(pct / 100 * vdd)} "
                                 f"{d}=1 td={ts_s}")
                L += [f"meas tran {n}_qdd integ i(vvpwr) from={ts_s} to={te_s}",
                      f"meas tran {n}_qtl integ i(vvpwr) from={tt_s} to={te_s}",
                      f"meas tran {n}_qin integ i(vin_{pin.lower()}) from={ts_s} to={te_s}",
                      f"meas tran {n}_vend find v({on}) at={te_s}"]
                if self.info.domino:      # the static current the window ends in
                    L.append(f"meas tran {n}_imid find i(vvpwr) "
                             f"at={fnum((ts + r + te) / 2 * 1e-9)}")
            L.append("destroy all")
        L += [".endc", ".end", ""]
        return "\n".join(L)

    def run(self) -> dict:
        """{k: {"arc": {"rise"|"fall": {delay, trans, energy}},
                "clk_rise"/"clk_fall"/"d_rise"/"d_fall": {"energy", "cap"}}}"""
        if not self.info.domino:
            return self.run_settled()
        try:
            return self.run_settled()
        except NotSettled as e:
            r = self.slew * RAMP_PER_SLEW
            w = max(Q_SETTLE_NS, self.bench.settle_ns) * self.tail_scale
            raise NotSettled(f"{self.bench.cell} at {self.corner or '?'}: a window of the "
                             f"CLK->Q run has not settled even with the windows lengthened "
                             f"{self.tail_scale:g}x (Q windows {w:g} ns beyond the {r:g} ns "
                             f"ramp); no Liberty for this cell and corner: {e}") from None

    def _run_once(self) -> dict:
        if self.info.domino:
            r = self.slew * RAMP_PER_SLEW
            w = max(Q_SETTLE_NS, self.bench.settle_ns) * self.tail_scale
            if w > DOMINO_SETTLE_MAX_NS:
                raise NotSettled(f"{self.rundir}: window of {w:g} ns is beyond "
                                 f"DOMINO_SETTLE_MAX_NS = {DOMINO_SETTLE_MAX_NS:g} ns")
        return self._run_once_()

    def _run_once_(self) -> dict:
        out = spice.run(self.deck(), self.rundir)
        m = spice.results(out, "m")
        vdd = self.bench.vdd
        res = {}
        for k, c in enumerate(self.loads):
            wins, r = self.windows(c, k == 0)
            arc, pins = {}, {}
            for name, pin, v, q1, sw, ts, te in wins:
                n = f"m{k}{name.lower()}"
                need = ["qdd", "qtl", "qin", "vend"] + (["t50", "t20", "t80"] if sw else [])
                miss = [q for q in need if f"{n}_{q}" not in m]
                if f"{n}_vend" in m and abs(m[f"{n}_vend"] - q1 * vdd) > 0.5 * vdd:
                    what = ("hold its state" if sw is False else
                            f"capture next_state = {self.info.next_state} = "
                            f"{_q(self.info, self.out, q1)}")
                    raise RuntimeError(
                        f"{self.rundir}: {self.out} is at {m[f'{n}_vend']:.3f} V at the end of "
                        f"window {name} (load {c} pF), on the wrong side of 50 % (want {q1}): "
                        f"the netlist does not {what}; see deck.log")
                if sw and f"{n}_t50" in miss:
                    raise RuntimeError(
                        f"{self.rundir}: {self.out} never crossed 50 % towards {q1} after "
                        f"{self.info.clock} rose in window {name} (load {c} pF): the netlist "
                        f"does not capture next_state = {self.info.next_state} = "
                        f"{_q(self.info, self.out, q1)}; see deck.log")
                if miss:
                    raise RuntimeError(f"{self.rundir}: measurement(s) {miss} of window {name} "
                                       f"failed (load {c} pF); see deck.log")
                vend = m[f"{n}_vend"]
                if abs(vend - q1 * vdd) > SETTLE_TOL * vdd:
                    raise NotSettled(f"{self.rundir}: {self.out} at {vend:.4f} V, not "
                                       f"{q1 * vdd} V at the end of window {name} (load {c} pF)")
                e_sup = -vdd * m[f"{n}_qdd"] * 1e12
                e_tail = -vdd * m[f"{n}_qtl"] * 1e12
                if self.info.domino:
                    # a domino cell evaluating 1 keeps drawing a static current
                    # (minder against the tree: the leakage_power of that state).
                    # If the mean supply current over the window's last
                    # TAIL_FRAC equals the current half way between the ramp's
                    # end and the window's end (within STATIC_RTOL), it is that
                    # static current: it is taken out of the window's energy from
                    # the edge's 50 % point on, and the window has settled.  A
                    # current still changing (a node recovering) stays in the
                    # energy, and the tail test below applies to it.
                    if f"{n}_imid" not in m:
                        raise RuntimeError(f"{self.rundir}: no supply current in window "
                                           f"{name}; see deck.log")
                    i_tail = m[f"{n}_qtl"] / (TAIL_FRAC * (te - ts) * 1e-9)
                    if abs(i_tail - m[f"{n}_imid"]) <= STATIC_RTOL * abs(i_tail):
                        p_st = -vdd * i_tail * 1e12 * 1e-9        # pJ per ns
                        e_sup -= p_st * (te - (ts + r / 2))
                        e_tail -= p_st * TAIL_FRAC * (te - ts)
                if abs(e_tail) > 0.01 * abs(e_sup) + TAIL_TOL_PJ:
                    raise NotSettled(f"{self.rundir}: window {name} (load {c} pF) has not "
                                       f"settled: {e_tail:.3g} pJ in its last "
                                       f"{100 * TAIL_FRAC:.0f} % of {e_sup:.3g} pJ")
                if sw:
                    d = "rise" if q1 else "fall"
                    arc[d] = {"delay": m[f"{n}_t50"] * 1e9 - (ts + r / 2),
                              "trans": abs(m[f"{n}_t80"] - m[f"{n}_t20"]) * 1e9,
                              "energy": e_sup - 0.5 * c * vdd * vdd}
                    if self.info.domino:
                        # a domino latch with a slow CLK ramp may switch Q before
                        # CLK reaches 50 % (the foot turns on near the n-FET
                        # threshold): a negative 50-50 delay is physical.  What
                        # must hold is that Q is still at its old value (within
                        # GLITCH_TOL x VDD) where the CLK ramp begins, and that it
                        # crosses 50 % after that (the t50 search starts there).
                        vst = m.get(f"{n}_vst")
                        if vst is None or abs(vst - (1 - q1) * vdd) > GLITCH_TOL * vdd:
                            raise RuntimeError(
                                f"{self.rundir}: window {name} (load {c} pF): {self.out} is at "
                                f"{'?' if vst is None else f'{vst:.3f}'} V where the "
                                f"{self.info.clock} ramp begins, not at its old value "
                                f"{(1 - q1) * vdd} V: Q moved before the clock edge")
                    elif arc[d]["delay"] <= 0:
                        raise RuntimeError(f"{self.rundir}: window {name}: Q moved before the "
                                           f"clock edge")
                if sw is None:
                    continue            # A: initialisation only
                key = f"{'clk' if pin == self.info.clock else 'd'}_{'rise' if v else 'fall'}"
                cap = abs(m[f"{n}_qin"]) * 1e12 / vdd
                p = pins.setdefault(key, {"energy": None, "cap": None})
                p["cap"] = cap if p["cap"] is None else max(p["cap"], cap)
                if not sw:
                    p["energy"] = e_sup if p["energy"] is None else max(p["energy"], e_sup)
            res[k] = {"arc": arc, **pins}
        return res


# ---------------------------------------------------------------------------
# constraints and pulse widths: one loaded ngspice per job, bisection in Python

class Prober:
    """A loaded ngspice with CLK/D PWL sources; probe() plays one stimulus."""

    def __init__(self, bench: Bench, info, out: str, load: float, rundir: str,
                 dpin: str = "", side: dict = None):
        self.b, self.info, self.out, self.vdd = bench, info, out, bench.vdd
        self.dpin = dpin or info.data
        srcs = sources(bench, info, side)
        deck = "\n".join(bench.header(f"{bench.cell} constraint probes", srcs, {out: load})
                         + [".end", ""])
        self.ng = NgPipe(deck, rundir)
        self.count = 0

    def close(self):
        self.ng.close()

    def probe(self, clk: Wave, d: Wave, t_edge: float, qv: int, t_end: float, tmax: float,
              ext_from: float = None):
        """Play the waves; return (Q crossed 50 % towards qv after t_edge: delay or None,
        final Q value in V); with ext_from (ns) also the extreme of Q away from qv
        (its minimum if qv = 1, else its maximum) from ext_from to t_end."""
        self.count += 1
        c, dp = self.info.clock.lower(), self.dpin.lower()
        on = node(self.out)
        dirn = "rise" if qv else "fall"
        for attempt, k in enumerate(PROBE_STEPS):
            tm = tmax * k
            try:
                out = self.ng.cmd("\n".join([
                    f"alter @vin_{c}[pwl] = [ {clk.pwl()} ]",
                    f"alter @vin_{dp}[pwl] = [ {d.pwl()} ]",
                    f"tran {fnum(tm * 1e-9)} {fnum((t_end + 2 * tm) * 1e-9)} 0 {fnum(tm * 1e-9)}",
                    f"meas tran pb_t50 when v({on})={fnum(0.5 * self.vdd)} {dirn}=1 "
                    f"td={fnum(t_edge * 1e-9)}",
                    f"meas tran pb_vend find v({on}) at={fnum(t_end * 1e-9)}",
                    *([] if ext_from is None else [
                        f"meas tran pb_ext {'min' if qv else 'max'} v({on}) "
                        f"from={fnum(ext_from * 1e-9)} to={fnum(t_end * 1e-9)}"]),
                    "destroy all"]))
                break
            except AnalysisFailed:
                self.ng.cmd("destroy all")
                if attempt == len(PROBE_STEPS) - 1:
                    raise
        self.retries = getattr(self, "retries", 0) + attempt
        m = spice.results(out, "pb_")
        if "pb_vend" not in m:
            raise RuntimeError(f"{self.ng.rundir}: probe {self.count}: no final Q value; "
                               "see deck.log")
        t50 = m.get("pb_t50")
        dly = None if t50 is None else t50 * 1e9 - t_edge
        if ext_from is None:
            return dly, m["pb_vend"]
        if "pb_ext" not in m:
            raise RuntimeError(f"{self.ng.rundir}: probe {self.count}: no Q extreme; "
                               "see deck.log")
        return dly, m["pb_vend"], m["pb_ext"]


def _bisect(test, lo, hi):
    """test(x) -> bool, False at lo, True at hi; smallest passing x within RES_NS."""
    n = 0
    while hi - lo > RES_NS:
        mid = 0.5 * (lo + hi)
        if test(mid):
            hi = mid
        else:
            lo = mid
        n += 1
    return hi, n


@dataclass
class ConsJob:
    """setup and hold of one D direction at one (CLK slew, D slew) point.

    Domino cells (info.domino): D's edges are kept in the CLK low phase (an
    input rising while CLK is high evaluates at once), and "hold_falling"
    replaces "hold" for v = 0: D rises h after the *falling* CLK edge (50 %
    points) following a capture of 0; it passes if Q is captured as for the
    other probes and then never moves more than GLITCH_TOL x VDD towards the
    other value up to the end of the probe (CLK low again, the latch holding)."""
    bench: Bench
    info: object
    out: str
    clk_slew: float
    d_slew: float
    load: float
    v: int                  # the value D changes to (setup) / D holds at the edge (hold)
    rundir: str = ""
    what: tuple = ("setup", "hold")
    dpin: str = ""          # the constrained data pin (default info.data) ...
    side: dict = None       # ... while the others are held here (info.side)
    tmax_floor: float = 0.0  # ns: a larger floor for the probes' max timestep

    def _timeline(self, b):
        """Probe timing for bracket +-(b + ramps/2): a fast initialising clock pulse
        (Q = !v), then the test edge at t_c (50 %); for hold_falling the CLK
        falls again at t_cf (50 %)."""
        vdd = self.bench.vdd
        rc, rd = self.clk_slew * RAMP_PER_SLEW, self.d_slew * RAMP_PER_SLEW
        span = b + (rc + rd) / 2
        early = span + rd + 0.2                 # D's first edge in hold probes
        t_a = T0_NS + INIT_RAMP_NS / 2
        t_f = t_a + LOW_MIN_NS
        t_c = max(t_f + INIT_RAMP_NS / 2 + LOW_MIN_NS + rc / 2,
                  t_a + INIT_RAMP_NS / 2 + INIT_HOLD_NS + rd / 2 + early)
        if self.info.domino:                    # D's first edge after the init pulse
            t_c = max(t_c, t_f + INIT_RAMP_NS / 2 + early + rd / 2 + DOMINO_GAP_NS)
        t_cf = t_c + max(HOLD_HIGH_NS + rc, early + rc / 2)
        tail = rc / 2 + Q_WAIT_NS + rc          # after the edge (or after D's last edge)

        def clk(fall=False):
            w = (Wave(0.0).edge(t_a, vdd, INIT_RAMP_NS)
                 .edge(t_f, 0.0, INIT_RAMP_NS).edge(t_c, vdd, rc))
            return w.edge(t_cf, 0.0, rc) if fall else w
        return dict(rc=rc, rd=rd, span=span, early=early, t_c=t_c, t_cf=t_cf, tail=tail,
                    tmax=max(probe_tmax(rc, rd), self.tmax_floor), clk=clk)

    def est(self) -> float:
        if self.what == ("hold_falling",) and self.v == 1:      # long probes (recharge)
            T = self._timeline(HF_BRACKET_MAX_NS / 4)
            return 30 * (T["t_cf"] + T["tail"]) / T["tmax"]
        T = self._timeline(BRACKET_NS)
        return 30 * (T["t_c"] + T["tail"] + T["span"] / 2) / T["tmax"]

    def _tests(self, pr, b):
        """Run the reference probe for bracket b; return ({kind: pass(x)}, span)."""
        vdd, v = self.bench.vdd, self.v
        qv = _q(self.info, self.out, v)
        T = self._timeline(b)
        t_c, rd = T["t_c"], T["rd"]

        def run_d(d, t_last=0.0):
            """t_last: D's last edge relative to t_c (hold probes)."""
            t_end = t_c + max(0.0, t_last + rd / 2) + T["tail"]
            return pr.probe(T["clk"](), d, t_c - T["rc"] / 2, qv, t_end, T["tmax"])

        dly, vend = run_d(Wave((1 - v) * vdd).edge(t_c - T["early"], v * vdd, rd))
        if dly is None or abs(vend - qv * vdd) > SETTLE_TOL * vdd:
            raise RuntimeError(f"{self.rundir}: reference probe failed (Q {vend:.3f} V)")
        if dly > (Q_WAIT_NS + T["rc"]) / 2:
            raise RuntimeError(f"{self.rundir}: reference CLK->Q {dly:.3f} ns is too long "
                               f"for the {Q_WAIT_NS + T['rc']} ns probe window")
        ref = dly
        lim = (1 + DEGRADE) * ref

        def ok(res):
            d_, ve = res[:2]
            return d_ is not None and d_ <= lim and abs(ve - qv * vdd) <= SETTLE_TOL * vdd

        def setup_ok(s):
            return ok(run_d(Wave((1 - v) * vdd).edge(t_c - s, v * vdd, rd)))

        def hold_ok(h):
            if self.info.recharge and v == 1:
                # the minder would recharge the node (and Q follows) if CLK
                # stayed high: the captured value is what Q holds once CLK is
                # low, so this probe has the falling edge too (as hold_falling)
                return fall_probe(t_c + h)
            return ok(run_d(Wave((1 - v) * vdd).edge(t_c - T["early"], v * vdd, rd)
                            .edge(t_c + h, (1 - v) * vdd, rd), t_last=h))

        # hold_falling: Q must have settled before the falling edge starts
        t_from = t_c - T["rc"] / 2 + 2 * ref + 0.1
        if (("hold_falling" in self.what or self.info.recharge and v == 1)
                and t_from > T["t_cf"] - T["rc"] / 2):
            raise RuntimeError(f"{self.rundir}: CLK->Q {ref:.3f} ns leaves no settled "
                               "high phase for the hold_falling probes")

        def fall_probe(t_d):
            """D back to 1 - v at t_d (50 %); CLK falls at t_cf: Q captured, then
            within GLITCH_TOL x VDD of it up to the end (CLK low, holding)."""
            t_cf = T["t_cf"]
            d = (Wave((1 - v) * vdd).edge(t_c - T["early"], v * vdd, rd)
                 .edge(t_d, (1 - v) * vdd, rd))
            t_end = t_cf + max(T["rc"] / 2, t_d - t_cf + rd / 2) + T["tail"]
            r = pr.probe(T["clk"](True), d, t_c - T["rc"] / 2, qv, t_end, T["tmax"],
                         ext_from=t_from)
            return ok(r) and abs(r[2] - qv * vdd) <= GLITCH_TOL * vdd

        def hold_falling_ok(h):
            return fall_probe(T["t_cf"] + h)

        self.ref = ref
        return {"setup": setup_ok, "hold": hold_ok, "hold_falling": hold_falling_ok}, T["span"]

    def probe_one(self, kind, x, b=BRACKET_NS) -> bool:
        """One probe (tests): does `kind` ("setup", "hold", "hold_falling") pass at x ns?"""
        pr = Prober(self.bench, self.info, self.out, self.load, self.rundir, self.dpin,
                    self.side)
        try:
            return self._tests(pr, b)[0][kind](x)
        finally:
            pr.close()

    def _run_recharge(self, pr) -> dict:
        """hold_falling of a falling input (a 1 captured) in a recharge cell: the
        input may fall up to about the node's recharge time before CLK falls.
        The bracket (and with it the CLK high phase of the probes) doubles until
        the input falling sp before CLK falls upsets Q, up to HF_BRACKET_MAX_NS."""
        b = BRACKET_NS
        while True:
            tests, sp = self._tests(pr, b)
            t = tests["hold_falling"]
            if not t(-sp):
                if not t(sp):
                    raise RuntimeError(f"{self.rundir}: hold_falling of falling "
                                       f"{self.dpin or self.info.data}: fails even with the "
                                       f"input falling {sp:.2f} ns after CLK falls")
                return {"hold_falling": _bisect(t, -sp, sp)[0], "ref": self.ref,
                        "probes": pr.count}
            if 2 * sp > HF_BRACKET_MAX_NS:
                raise RuntimeError(
                    f"{self.rundir}: hold_falling of falling {self.dpin or self.info.data}: "
                    f"Q still holds with the input falling {sp:.1f} ns before CLK falls "
                    "(no recharge of the dynamic node within HF_BRACKET_MAX_NS = "
                    f"{HF_BRACKET_MAX_NS:g} ns: is the minder missing?)")
            b *= 2

    def run(self) -> dict:
        pr = Prober(self.bench, self.info, self.out, self.load, self.rundir, self.dpin,
                    self.side)
        try:
            if self.what == ("hold_falling",) and self.v == 1:
                return self._run_recharge(pr)
            b = BRACKET_NS
            for _ in range(BRACKET_TRIES):
                tests, sp = self._tests(pr, b)
                if any(tests[w](-sp) or not tests[w](sp) for w in self.what):
                    b *= 2
                    continue
                res = {w: _bisect(tests[w], -sp, sp)[0] for w in self.what}
                return {**res, "ref": self.ref, "probes": pr.count}
            raise RuntimeError(f"{self.rundir}: {'/'.join(self.what)} of "
                               f"{self.dpin or self.info.data} not bracketed within "
                               f"+-{sp:.2f} ns")
        finally:
            pr.close()


@dataclass
class MpwJob:
    """Shortest CLK high ('high') or low ('low') pulse at one CLK slew, both data values."""
    bench: Bench
    info: object
    out: str
    clk_slew: float
    load: float
    level: str              # "high" | "low"
    rundir: str = ""
    dpin: str = ""          # the data pin that switches (default info.data) ...
    side: dict = None       # ... while the others are held here (info.side)

    def values(self):
        """Captured values probed.  Domino: a low pulse only has to precharge the
        dynamic node, which matters only after a 1 was evaluated, so the low pulse
        is probed capturing 0 after 1 (D falls while CLK is high, which a domino
        tree ignores); a 1 after 0 would need D to rise inside the low pulse."""
        return (0,) if self.info.domino and self.level == "low" else (0, 1)

    def est(self) -> float:
        rc, rd = self.clk_slew * RAMP_PER_SLEW, MPW_D_SLEW * RAMP_PER_SLEW
        return 26 * (3 * rc + 2 * LOW_MIN_NS + Q_WAIT_NS + BRACKET_NS) / probe_tmax(rc, rd)

    def run(self) -> dict:
        vdd = self.bench.vdd
        rc, rd = self.clk_slew * RAMP_PER_SLEW, MPW_D_SLEW * RAMP_PER_SLEW
        tmax = probe_tmax(rc, rd)
        t_a = T0_NS + INIT_RAMP_NS / 2                     # initialising edge: Q = !v
        t_d = t_a + INIT_RAMP_NS / 2 + INIT_HOLD_NS + rd / 2   # D -> v while CLK is high
        pr = Prober(self.bench, self.info, self.out, self.load, self.rundir, self.dpin,
                    self.side)
        widths, refs = {}, {}
        try:
            for v in self.values():
                qv = _q(self.info, self.out, v)

                def play(w, v=v, qv=qv):
                    d = Wave((1 - v) * vdd).edge(t_d, v * vdd, rd)
                    clk = Wave(0.0).edge(t_a, vdd, INIT_RAMP_NS)
                    if self.level == "high" and self.info.domino:
                        # D changes in the low phase after the initialising pulse
                        t_f = t_a + INIT_RAMP_NS + INIT_HOLD_NS
                        t_dd = t_f + INIT_RAMP_NS / 2 + 0.1 + rd / 2
                        d = Wave((1 - v) * vdd).edge(t_dd, v * vdd, rd)
                        t_c = t_dd + rd / 2 + LOW_MIN_NS + rc / 2
                        clk.edge(t_f, 0.0, INIT_RAMP_NS).edge(t_c, vdd, rc) \
                           .edge(t_c + w, 0.0, rc)
                        t_end = t_c + w + rc + Q_WAIT_NS
                    elif self.level == "high":
                        # fast fall, a long low phase, then the pulse under test
                        t_f = t_d + rd / 2 + INIT_RAMP_NS / 2 + 0.1
                        t_c = t_f + INIT_RAMP_NS / 2 + LOW_MIN_NS + rc / 2
                        clk.edge(t_f, 0.0, INIT_RAMP_NS).edge(t_c, vdd, rc) \
                           .edge(t_c + w, 0.0, rc)
                        t_end = t_c + w + rc + Q_WAIT_NS
                    else:
                        # the low pulse under test, then the capturing edge
                        t_f = t_d + rd / 2 + rc / 2 + 0.1
                        t_c = t_f + w
                        clk.edge(t_f, 0.0, rc).edge(t_c, vdd, rc)
                        t_end = t_c + rc / 2 + Q_WAIT_NS + rc
                    return pr.probe(clk, d, t_c - rc / 2, qv, t_end, tmax)

                lo, hi = rc, rc + BRACKET_NS
                dly, vend = play(hi + LOW_MIN_NS)
                if dly is None or abs(vend - qv * vdd) > SETTLE_TOL * vdd:
                    raise RuntimeError(f"{self.rundir}: reference probe failed (Q {vend:.3f} V)")
                if dly > (Q_WAIT_NS + rc) / 2:
                    raise RuntimeError(f"{self.rundir}: reference CLK->Q {dly:.3f} ns is too long")
                lim = (1 + DEGRADE) * dly
                refs[v] = dly

                def ok(w, play=play, qv=qv, lim=lim):
                    d_, ve = play(w)
                    return d_ is not None and d_ <= lim and abs(ve - qv * vdd) <= SETTLE_TOL * vdd

                if ok(lo):
                    widths[v] = lo
                    continue
                for _ in range(BRACKET_TRIES):
                    if ok(hi):
                        break
                    hi = lo + 2 * (hi - lo)
                else:
                    raise RuntimeError(f"{self.rundir}: no passing {self.level} pulse up to "
                                       f"{hi} ns")
                widths[v], _n = _bisect(ok, lo, hi)
            return {"width": max(widths.values()), "widths": widths, "refs": refs,
                    "ramp": rc, "probes": pr.count}
        finally:
            pr.close()


# ---------------------------------------------------------------------------

@dataclass
class SeqLeakJob:
    """Leakage of every (CLK, D..., Q) state by DC `op`.

    A flop has a bistable loop whose state `op` cannot know, and the internal
    node names differ between schematic and extracted netlists.  So one deck
    holds one copy of the cell per state (own supplies and inputs); a short
    transient sets every copy's state and writes all node voltages at its end;
    a second deck runs `op` with every node `.nodeset` to those voltages, so
    Newton settles in the set state.  Q at the op point must be the state's Q.

    Domino cells: with CLK high the tree decides the state (a discharged node
    with the tree off is pulled up by the minder, so the only DC state is
    Q = that of next_state): those states only; bias pins at their DC value.
    """
    bench: Bench
    info: object
    out: str
    load: float
    rundir: str = ""

    def pins(self):
        return (self.info.clock, *self.info.datas)

    def states(self):
        """[(clk, d..., q)] in the order of the `when` strings."""
        st = list(itertools.product((0, 1), repeat=len(self.pins()) + 1))
        if self.info.domino:
            st = [s for s in st if not s[0] or s[-1] == _q(
                self.info, self.out, self.info.f(dict(zip(self.info.datas, s[1:-1]))))]
        return st

    def _body(self, stim):
        b, vdd = self.bench, self.bench.vdd
        bv = self.info.bias_v(vdd)
        pm = spice.port_map(b.ports, b.inputs, b.outputs)
        L = [f'.include "{b.models}"', f'.include "{b.netlist}"', f".temp {fnum(b.temp)}",
             f".option gmin=1e-15 abstol={LEAK_ABSTOL!r}"]
        for s, st in enumerate(self.states()):
            nm = {"vpwr": f"vpwr{s}", "vpb": f"vpb{s}", "0": "0"}
            L += [f"Vvpwr{s} vpwr{s} 0 {fnum(vdd)}", f"Vvpb{s} vpb{s} 0 {fnum(vdd)}"]
            for p in b.inputs:
                src = f"DC {fnum(bv[p])}" if p in bv else stim(s, st, p)
                L.append(f"Vin{s}_{p.lower()} {node(p)}_{s} 0 {src}")
            conn = [nm.get(pm[p], f"{pm[p]}_{s}") for p in b.ports]
            L.append(f"Xdut{s} " + " ".join(conn) + f" {b.cell}")
            L.append(f"Cl{s} {node(self.out)}_{s} 0 {fnum(self.load * 1e-12)}")
        return L

    def _waves(self, st):
        vdd, r = self.bench.vdd, 0.05
        ck, dv, qf = st[0], st[1:-1], st[-1]
        iq = _q(self.info, self.out, qf)                # the map is its own inverse
        if not self.info.domino:
            clk = Wave(0.0).edge(0.5, vdd, r)           # capture D = iq
            d = Wave(iq * vdd)
            if ck:
                d.edge(1.5, dv[0] * vdd, r)
            else:
                clk.edge(1.5, 0.0, r)
                d.edge(2.5, dv[0] * vdd, r)
            return {self.info.clock: clk, self.info.data: d}
        # domino: data only change while CLK is low
        clk = Wave(0.0).edge(0.5, vdd, r)
        if ck:                                          # evaluate dv itself (q = f(dv))
            return {self.info.clock: clk,
                    **{p: Wave(x * vdd) for p, x in zip(self.info.datas, dv)}}
        cap = self.info.vector(iq)
        clk.edge(1.5, 0.0, r)
        return {self.info.clock: clk,
                **{p: Wave(cap[p] * vdd).edge(2.5, x * vdd, r) if cap[p] != x
                   else Wave(x * vdd) for p, x in zip(self.info.datas, dv)}}

    def run(self) -> list:
        """[(clk, d..., q, leakage nW)]"""
        vdd = self.bench.vdd
        w = {s: self._waves(st) for s, st in enumerate(self.states())}
        set_deck = ["* state setting"] + self._body(
            lambda s, st, p: f"PWL({w[s][p].pwl()})") + [
            ".control", "set filetype=ascii",
            f"tran 1e-11 {fnum(LEAK_SET_NS * 1e-9)} 0 1e-11",
            "write state.raw", ".endc", ".end", ""]
        spice.run("\n".join(set_deck), self.rundir, name="set")
        final = _raw_last(os.path.join(self.rundir, "state.raw"))
        # plain nodes only: not the models' internal (#body ...) nodes
        nodes = {k if k.startswith("v(") else f"v({k})": v for k, v in final.items()
                 if "#" not in k}
        if not any(k.startswith("v(xdut0.") for k in nodes):
            raise RuntimeError(f"{self.rundir}: no internal node voltages in state.raw")
        pins = self.pins()
        op_deck = ["* leakage op"] + self._body(
            lambda s, st, p: f"DC {fnum(vdd * st[pins.index(p)])}")
        op_deck += [".nodeset " + " ".join(f"{k}={fnum(v)}" for k, v in sorted(nodes.items()))]
        op_deck += [".control", "set numdgt=10", "op"]
        for s in range(len(self.states())):
            op_deck += [f"let lk{s} = -(i(vvpwr{s}) + i(vvpb{s})) * {fnum(vdd)} * 1e9",
                        f"let lkq{s} = v({node(self.out)}_{s})", f"print lk{s} lkq{s}"]
        op_deck += [".endc", ".end", ""]
        out = spice.run("\n".join(op_deck), self.rundir, name="op")
        m = spice.results(out, "lk")
        res = []
        for s, st in enumerate(self.states()):
            qf = st[-1]
            if f"lk{s}" not in m or f"lkq{s}" not in m:
                raise RuntimeError(f"{self.rundir}: leakage state {s} missing; see op.log")
            if abs(m[f"lkq{s}"] - qf * vdd) > SETTLE_TOL * vdd:
                sn = " ".join(f"{p}={x}" for p, x in zip(pins, st))
                raise RuntimeError(f"{self.rundir}: leakage state {sn}: {self.out} is "
                                   f"{m[f'lkq{s}']:.3f} V at the op point, not {qf * vdd} V")
            res.append((*st, leak_quantize(m[f"lk{s}"], vdd)))
        return res


@dataclass
class BiasCapJob:
    """Capacitance of the bias pins (held at DC in every other run): the charge
    the bias source delivers over a BIAS_STEP_V step (ramp of slew index
    CAP_SLEW_I) up, and back down, divided by the step, in three states: CLK
    low (precharged, holding), CLK high having evaluated 0, CLK high having
    evaluated 1 (dynamic node low).  rise/fall = worst (largest) over states;
    each window must settle like the arc windows.  A bias pin that draws less
    than BIAS_CAP_MIN is reported as an error (a gate not connected)."""
    bench: Bench
    info: object
    out: str
    load: float
    rundir: str = ""

    def plan(self):
        """[(state name, t_step_up, t_step_down)] and the waves (ns)."""
        from .combinational import CAP_SLEW_I, SLEW_INDEX
        vdd, r = self.bench.vdd, SLEW_INDEX[CAP_SLEW_I] * RAMP_PER_SLEW
        w = r + BIAS_WIN_NS
        v0, v1 = self.info.vector(0), self.info.vector(1)
        clk = Wave(0.0)
        dw = {p: Wave(v0[p] * vdd) for p in self.info.datas}
        steps = []
        t = T0_NS + 0.5
        clk.edge(t, vdd, INIT_RAMP_NS)                      # evaluate 0 ...
        t += 0.5
        steps.append(("CLK high, evaluated 0", t, t + w))
        t += 2 * w + 0.5                                    # quiet before the next edge
        clk.edge(t, 0.0, INIT_RAMP_NS)                      # ... precharge
        for p in self.info.datas:                           # D -> next_state 1 (CLK low)
            if v1[p] != v0[p]:
                dw[p].edge(t + 0.2, v1[p] * vdd, INIT_RAMP_NS)
        t += 0.5
        steps.append(("CLK low, holding", t, t + w))
        t += 2 * w + 0.5                                    # quiet before the next edge
        clk.edge(t, vdd, INIT_RAMP_NS)                      # evaluate 1 (node low)
        t += 0.5
        steps.append(("CLK high, evaluated 1", t, t + w))
        t += 2 * w + 0.5                                    # quiet before the next edge
        return steps, clk, dw, r, w, t

    def run(self) -> dict:
        """{pin: {"rise": pF, "fall": pF, "states": {state: (rise, fall)}}}"""
        b, vdd = self.bench, self.bench.vdd
        steps, clk, dw, r, w, t_end = self.plan()
        bv = self.info.bias_v(vdd)
        res = {}
        for bp in bv:
            srcs = []
            for p in b.inputs:
                if p == bp:
                    wb = Wave(bv[p])
                    for _n, tu, td in steps:
                        wb.edge(tu + r / 2, bv[p] + BIAS_STEP_V, r).edge(td + r / 2, bv[p], r)
                    srcs.append(f"Vin_{p.lower()} {node(p)} 0 PWL({wb.pwl()})")
                elif p in bv:
                    srcs.append(f"Vin_{p.lower()} {node(p)} 0 DC {fnum(bv[p])}")
                else:
                    wv = clk if p == self.info.clock else dw[p]
                    srcs.append(f"Vin_{p.lower()} {node(p)} 0 PWL({wv.pwl()})")
            L = b.header(f"{b.cell} bias pin {bp} capacitance", srcs, {self.out: self.load})
            tm = probe_tmax(r, r)
            L += [".control", f"tran {fnum(tm * 1e-9)} {fnum((t_end + 2 * tm) * 1e-9)} 0 "
                  f"{fnum(tm * 1e-9)}"]
            for k, (_n, tu, td) in enumerate(steps):
                for e, ts in (("u", tu), ("d", td)):
                    n = f"bc{k}{e}"
                    te = ts + w
                    tt = te - TAIL_FRAC * w
                    L += [f"meas tran {n}_q integ i(vin_{bp.lower()}) from={fnum(ts * 1e-9)} "
                          f"to={fnum(te * 1e-9)}",
                          f"meas tran {n}_qt integ i(vin_{bp.lower()}) from={fnum(tt * 1e-9)} "
                          f"to={fnum(te * 1e-9)}"]
            L += [".endc", ".end", ""]
            out = spice.run("\n".join(L), os.path.join(self.rundir, bp.lower()))
            m = spice.results(out, "bc")
            states = {}
            for k, (name, _tu, _td) in enumerate(steps):
                c = []
                for e in ("u", "d"):
                    n = f"bc{k}{e}"
                    if f"{n}_q" not in m or f"{n}_qt" not in m:
                        raise RuntimeError(f"{self.rundir}: bias pin {bp}: measurement of "
                                           f"{name} failed; see deck.log")
                    q, qt = abs(m[f"{n}_q"]), abs(m[f"{n}_qt"])
                    if qt > 0.01 * q + 1e-18:
                        raise RuntimeError(f"{self.rundir}: bias pin {bp}, {name}: the charge "
                                           f"has not settled ({qt:.3g} C in the last "
                                           f"{100 * TAIL_FRAC:.0f} % of {q:.3g} C)")
                    c.append(q / BIAS_STEP_V * 1e12)
                states[name] = tuple(c)
            rise = max(c[0] for c in states.values())
            fall = max(c[1] for c in states.values())
            if min(rise, fall) < BIAS_CAP_MIN:
                raise RuntimeError(f"{self.rundir}: bias pin {bp} draws almost no charge "
                                   f"({min(rise, fall) * 1e3:.4f} fF for a {BIAS_STEP_V} V "
                                   "step): is it connected to a gate?")
            res[bp] = {"rise": rise, "fall": fall, "states": states}
        return res


def _raw_last(path):
    """{node name: voltage at the last point} of an ASCII rawfile (real data).

    A point is an "index<TAB>value" line followed by one line per further vector."""
    with open(path) as f:
        lines = f.read().splitlines()
    names, nv = [], 0
    for i, ln in enumerate(lines):
        if ln.startswith("No. Variables:"):
            nv = int(ln.split(":")[1])
        elif ln.startswith("Variables:"):
            names = [lines[i + 1 + j].split()[1:3] for j in range(nv)]
        elif ln.startswith("Values:"):
            vals = [ln2.split()[-1] for ln2 in lines[i + 1:] if ln2.strip()]
            break
    else:
        raise RuntimeError(f"{path}: no Values section")
    if not nv or len(vals) < nv or len(vals) % nv:
        raise RuntimeError(f"{path}: {len(vals)} values for {nv} vectors")
    last = [float(v) for v in vals[-nv:]]
    return {n.lower(): v for (n, typ), v in zip(names, last) if typ == "voltage"}


# ---------------------------------------------------------------------------

class SeqPlan:
    """Everything needed to characterize one flip-flop at one corner."""

    def __init__(self, cell, spec, netlist_dir, models, corner, temp, vdd, workdir,
                 cmax=None, netlist=None):
        from . import combinational
        from .specs import seq_info
        self.cell, self.spec = cell, spec
        self.info = seq_info(spec)
        self.inputs, self.outputs = tuple(spec.inputs), tuple(spec.outputs)
        self.out = self.outputs[0]
        netlist = combinational.snapshot(netlist or combinational.cell_netlist(netlist_dir, cell), workdir)
        ports = spice.subckt_ports(netlist, cell)
        spice.port_map(ports, self.inputs, self.outputs)      # fail early
        self.bench = Bench(cell, netlist, ports, self.inputs, self.outputs, models, temp, vdd,
                           **({"settle_ns": spec.settle_ns} if spec.settle_ns else {}))
        self.cname = combinational.corner_name(corner, temp, vdd)
        self.workdir = workdir
        self.cmax = cmax or {self.out: combinational.sig(combinational.C_MAX_PER_DRIVE * combinational.drive(cell))}
        self.loads = {self.out: combinational.load_index(self.cmax[self.out])}

    def _dir(self, tag):
        from .arcs import job_dir
        return job_dir(self.workdir, self.cname, self.cell, tag)

    def arc_job(self, slew, loads, tag, dpin=""):
        dpin = dpin or self.info.data
        return SeqArcJob(self.bench, self.info, self.out, slew, loads, self.cmax[self.out],
                         self._dir(tag), dpin=dpin, side=self.info.side(dpin),
                         corner=self.cname)

    def _ptag(self, p):
        """Job directory suffix of data pin p (none for a single data pin)."""
        return "" if len(self.info.datas) == 1 else f"_{p}"

    def cons_what(self, v):
        """What a constraint job of captured value v measures (see ConsJob)."""
        if self.info.domino and v == 0:
            return ("setup", "hold_falling")
        return ("setup", "hold")

    def cons_job(self, i, j, v, tag=None, dpin="", what=None):
        dpin = dpin or self.info.data
        return ConsJob(self.bench, self.info, self.out, CONS_INDEX[i], CONS_INDEX[j],
                       self.loads[self.out][CONS_LOAD_K], v,
                       self._dir(tag or f"cons_c{i}_d{j}_v{v}{self._ptag(dpin)}"),
                       what=what or self.cons_what(v), dpin=dpin, side=self.info.side(dpin))

    def hf_job(self, i, j, tag=None, dpin=""):
        """Recharge cells: hold_falling of a falling input (a 1 captured)."""
        dpin = dpin or self.info.data
        job = self.cons_job(i, j, 1, tag or f"hf_c{i}_d{j}{self._ptag(dpin)}", dpin,
                            what=("hold_falling",))
        job.tmax_floor = HF_TMAX_FLOOR_NS
        return job

    def mpw_job(self, i, level, tag=None):
        return MpwJob(self.bench, self.info, self.out, CONS_INDEX[i],
                      self.loads[self.out][CONS_LOAD_K], level,
                      self._dir(tag or f"mpw_{level}_c{i}"), dpin=self.info.data,
                      side=self.info.side(self.info.data))

    def jobs(self, cons_index=None, slew_index=None):
        """cons_index / slew_index: reduced tables (tests); default the full ones."""
        from .combinational import SLEW_INDEX
        ci = range(len(CONS_INDEX)) if cons_index is None else cons_index
        si = range(len(SLEW_INDEX)) if slew_index is None else slew_index
        js = []
        for p in self.info.datas:
            for i in ci:
                for j in ci:
                    for v in (0, 1):
                        js.append((("cons", p, i, j, v), self.cons_job(i, j, v, dpin=p)))
                    if self.info.recharge:
                        js.append((("hf", p, i, j), self.hf_job(i, j, dpin=p)))
        for i in ci:
            for level in ("high", "low"):
                js.append((("mpw", i, level), self.mpw_job(i, level)))
        for p in self.info.datas:
            for i in si:
                js.append((("arc", p, i), self.arc_job(SLEW_INDEX[i], self.loads[self.out],
                                                       f"arc_s{i}{self._ptag(p)}", p)))
        js.append((("leak",), SeqLeakJob(self.bench, self.info, self.out,
                                         self.loads[self.out][0], self._dir("leak"))))
        if self.info.bias:
            js.append((("biascap",), BiasCapJob(self.bench, self.info, self.out,
                                                self.loads[self.out][0], self._dir("biascap"))))
        return js

    def assemble(self, res, area):
        from .boolfn import when
        from .combinational import CAP_LOAD_K, CAP_SLEW_I, SLEW_INDEX, sig
        info, ck, out = self.info, self.info.clock, self.out
        # the tables present (all, or the reduced set of jobs(cons_index, slew_index))
        si = sorted({k[2] for k in res if k[0] == "arc"})
        ci = sorted({k[2] for k in res if k[0] == "cons"})
        slews, cidx = [SLEW_INDEX[i] for i in si], [CONS_INDEX[i] for i in ci]
        n2 = len(self.loads[out])
        if CAP_SLEW_I not in si:
            raise RuntimeError(f"{self.cell}: pin capacitances need slew index {CAP_SLEW_I}")

        def tab(f):
            return [[sig(f(i, k)) for k in range(n2)] for i in si]

        def arc(i, k, d, q):
            """Worst case (largest) over the data pins' CLK->Q runs."""
            return max(res[("arc", p, i)][k]["arc"][d][q] for p in info.datas)

        timing = {"related_pin": ck, "timing_sense": "non_unate", "timing_type": "rising_edge",
                  "cell_rise": tab(lambda i, k: arc(i, k, "rise", "delay")),
                  "cell_fall": tab(lambda i, k: arc(i, k, "fall", "delay")),
                  "rise_transition": tab(lambda i, k: arc(i, k, "rise", "trans")),
                  "fall_transition": tab(lambda i, k: arc(i, k, "fall", "trans"))}
        power = {"related_pin": ck,
                 "rise_power": tab(lambda i, k: arc(i, k, "rise", "energy")),
                 "fall_power": tab(lambda i, k: arc(i, k, "fall", "energy"))}

        def pinval(p, i, d, q):
            if p == ck:           # the clock: worst over the data pins' runs
                return max(res[("arc", dp, i)][CAP_LOAD_K][f"clk_{d}"][q] for dp in info.datas)
            return res[("arc", p, i)][CAP_LOAD_K][f"d_{d}"][q]

        def pin(p, clock, constraints):
            capr, capf = pinval(p, CAP_SLEW_I, "rise", "cap"), pinval(p, CAP_SLEW_I, "fall", "cap")
            return {"name": p, "clock": clock,
                    "rise_capacitance": sig(capr, 6), "fall_capacitance": sig(capf, 6),
                    "capacitance": sig((capr + capf) / 2, 6),
                    "power": {"index_1": slews,
                              "rise_power": [sig(pinval(p, i, "rise", "energy")) for i in si],
                              "fall_power": [sig(pinval(p, i, "fall", "energy")) for i in si]},
                    "constraints": constraints}

        def ctab(p, kind, v):
            return [[sig(res[("cons", p, i, j, v)][kind]) for j in ci] for i in ci]

        def hftab(p):
            return [[sig(res[("hf", p, i, j)]["hold_falling"]) for j in ci] for i in ci]

        mpw = {"related_pin": ck, "timing_type": "min_pulse_width", "index_1": cidx,
               "rise_constraint": [sig(res[("mpw", i, "high")]["width"]) for i in ci],
               "fall_constraint": [sig(res[("mpw", i, "low")]["width"]) for i in ci]}

        def cons(p):
            c = {"related_pin": ck, "index_1": cidx, "index_2": cidx}
            out_ = [{**c, "timing_type": "setup_rising",
                     "rise_constraint": ctab(p, "setup", 1), "fall_constraint": ctab(p, "setup", 0)}]
            if info.domino:
                # D falling after the edge (a 1 captured): ordinary hold.  D rising
                # (a 0 captured) would still discharge the node until CLK falls:
                # a hold to the falling edge, rise_constraint only (docs/lsdl_liberty.md)
                # With a minder (recharge), a falling input is held to the
                # falling edge too: the node is recharged (and Q follows) once
                # the tree is off for about the recharge time while CLK is high
                hf = {**c, "timing_type": "hold_falling",
                      "rise_constraint": ctab(p, "hold_falling", 0)}
                if info.recharge:
                    hf["fall_constraint"] = hftab(p)
                out_ += [{**c, "timing_type": "hold_rising",
                          "fall_constraint": ctab(p, "hold", 1)}, hf]
            else:
                out_.append({**c, "timing_type": "hold_rising",
                             "rise_constraint": ctab(p, "hold", 0),
                             "fall_constraint": ctab(p, "hold", 1)})
            return out_

        bias = res.get(("biascap",), {})

        def biaspin(p):
            r, f = bias[p]["rise"], bias[p]["fall"]
            return {"name": p, "rise_capacitance": sig(r, 6), "fall_capacitance": sig(f, 6),
                    "capacitance": sig((r + f) / 2, 6)}

        leak = res[("leak",)]
        pins = (ck, *info.datas, out)
        inputs = []
        for p in self.inputs:
            if p == ck:
                inputs.append(pin(p, True, [mpw]))
            elif p in bias:
                inputs.append(biaspin(p))
            else:
                inputs.append(pin(p, False, cons(p)))
        return {"name": self.cell, "area": area,
                "leakage": [(when(pins, dict(zip(pins, st[:-1]))), sig(st[-1], 6))
                            for st in leak],
                "cell_leakage_power": sig(sum(st[-1] for st in leak) / len(leak), 6),
                "ff": {"names": tuple(info.state), "clocked_on": ck,
                       "next_state": info.next_state},
                "inputs": inputs,
                "outputs": [{"name": out, "function": self.spec.function[out],
                             "max_capacitance": self.cmax[out],
                             "index_1": slews, "index_2": self.loads[out],
                             "timing": [timing], "power": [power]}]}
