"""Testbench decks and their measurements.

One *arc job* = one batch ngspice process for (cell, output, switching input,
side-input state, input slew): the circuit and models are loaded once and a
.control block runs one transient per load (`alter` of the load and of the
input PWL).  Each transient applies an input rise and then an input fall, so
one transient gives both output edges.
"""
from __future__ import annotations

import os
from dataclasses import dataclass, field

from .. import spice
from ..spice import fnum, node

T0_NS = 0.1            # quiet time before the first input edge
SETTLE_NS = 0.3        # fixed part of the window after the input ramp
# load-dependent part of the window: at the pin's max_capacitance the window
# is RAMP + 0.3 ns + 7.2 ns (= 40 kOhm * 0.18 pF, ~8 RC of an x1 pull-up);
# the window scales with C/Cmax since Cmax scales with drive.  Every edge is
# checked to have settled to within SETTLE_TOL of the rail at window end.
TAIL_NS_AT_CMAX = 7.2
SETTLE_TOL = 0.01      # fraction of VDD
RAMP_PER_SLEW = 1 / 0.6  # 0-100 % ramp time per 20-80 % slew index
LEAK_ABSTOL = 1e-16      # A: `op` current tolerance of the leakage decks


def leak_quantize(nw: float, vdd: float) -> float:
    """Leakage (nW) on the grid of the op's current tolerance (abstol * VDD):
    digits below it are solver noise (a tie cell otherwise shows -2e-8 nW)."""
    q = LEAK_ABSTOL * vdd * 1e9
    return round(nw / q) * q + 0.0


REF_FINER = 4           # the one-pass reference (refine=False) steps 4x finer than tmax_ns
FINE_DIV = 16            # pass-2 step: 1/16 of the faster of input ramp and output edge
COARSE_PER_FINE = 4      # pass-1 step: 4x the fine step, at least COARSE_MIN_NS
COARSE_MIN_NS = 0.02
REFINE_TRANS = 2.0       # pass 2 runs this many 20-80 % transitions past the later crossing
REFINE_QUIET = 0.01      # ... and past the last coarse supply current above 1 % of its peak
REFINE_PAD_STEPS = 4     # ... plus this many coarse steps (the crossing's own uncertainty)

TAIL_TRIES = 3          # a job whose edges have not settled is rerun with the tail doubled


class NotSettled(RuntimeError):
    """An edge had not settled by the end of its window."""


def tmax_ns(ramp_ns: float, c_pf: float) -> float:
    """Max timestep: min(ramp, 10 ps + 8 kOhm * C, 200 ps) / 16.

    ngspice's LTE control alone leaves fast 20-80 % transitions 15-35 % off
    (`meas` interpolates linearly between coarse points).  The notes' /4 bound
    still left transitions up to 6 % off at mid loads against a 0.2 ps
    reference (build/char/tstep_check2.py); /16 gives <= 0.5 % on delay,
    transition and energy for ~4x the (small) transient cost."""
    return min(ramp_ns, 0.010 + 8.0 * c_pf, 0.200) / 16


class TailRetry:
    """Mixin for transient jobs: rerun `_run_once` with the settling tail
    doubled (up to TAIL_TRIES times) while an edge has not settled."""

    def run_settled(self) -> dict:
        for attempt in range(TAIL_TRIES):
            try:
                return self._run_once()
            except NotSettled:
                if attempt == TAIL_TRIES - 1:
                    raise
                self.tail_scale *= 2


@dataclass
class Bench:
    """What every deck of one cell at one corner shares."""
    cell: str
    netlist: str            # absolute path
    ports: list             # .subckt port order
    inputs: tuple
    outputs: tuple
    models: str             # flattened corner models (absolute path)
    temp: float
    vdd: float
    settle_ns: float = SETTLE_NS   # fixed window after an input ramp (cells of several stages: more)

    def header(self, title: str, sources: list, loads: dict, options: str = "") -> list:
        pm = spice.port_map(self.ports, self.inputs, self.outputs)
        L = [f"* {title}",
             f'.include "{self.models}"',
             f'.include "{self.netlist}"',
             f".temp {fnum(self.temp)}"]
        if options:
            L.append(options)
        L += [f"Vvpwr vpwr 0 {fnum(self.vdd)}",
              f"Vvpb vpb 0 {fnum(self.vdd)}"]
        L += sources
        L.append("Xdut " + " ".join(pm[p] for p in self.ports) + f" {self.cell}")
        for o in self.outputs:
            L.append(f"Cl_{o.lower()} {node(o)} 0 {fnum(loads[o] * 1e-12)}")
        return L


@dataclass
class ArcJob(TailRetry):
    bench: Bench
    out: str
    pin: str
    side: dict              # other input -> 0/1
    f0: int                 # output value with pin = 0
    f1: int                 # output value with pin = 1
    slew: float             # ns, 20-80 %
    loads: list             # [C pF] of `out`
    cmax: float             # max_capacitance of `out`
    other_loads: dict = field(default_factory=dict)   # other outputs -> C pF
    rundir: str = ""
    tail_scale: float = 1.0   # doubled on a rerun when an edge had not settled (weak pull-ups)
    refine: bool = True       # two passes (coarse window + fine edges); False: one fine pass

    def edges(self, c):
        """Timing of one transient at load c (ns): (t_rise_start, t_fall_start, t_stop, ramp)."""
        r = self.slew * RAMP_PER_SLEW
        w = r + self.tail_scale * (self.bench.settle_ns + TAIL_NS_AT_CMAX * c / self.cmax)
        ta = T0_NS
        tb = ta + w
        return ta, tb, tb + w, r

    def est(self) -> float:
        """Rough cost (time steps) for scheduling longest jobs first."""
        return sum(self.edges(c)[2] / tmax_ns(self.edges(c)[3], c) for c in self.loads)

    def _head(self, tag: str) -> list:
        """Deck up to .control: the switching input's PWL (set per run by
        `alter`), the side inputs at DC, the loads."""
        b, vdd = self.bench, self.bench.vdd
        srcs = [f"Vin_{self.pin.lower()} {node(self.pin)} 0 PWL(0 0 1e-9 0)"]
        for p in b.inputs:
            if p != self.pin:
                srcs.append(f"Vin_{p.lower()} {node(p)} 0 DC {fnum(vdd * self.side[p])}")
        loads = dict(self.other_loads)
        loads[self.out] = self.loads[0]
        return b.header(f"{b.cell} {self.pin}->{self.out} side={self.side} slew={self.slew}{tag}",
                        srcs, loads) + [".control"]

    def deck(self, coarse: bool = False) -> str:
        b, vdd = self.bench, self.bench.vdd
        L = self._head("")
        on = node(self.out)
        for k, c in enumerate(self.loads):
            ta, tb, ts, r = self.edges(c)
            tm = self.coarse_tm(r, c) if coarse else tmax_ns(r, c)
            pwl = [0, 0, ta, 0, ta + r, vdd, tb, vdd, tb + r, 0]
            pwl = " ".join(fnum(v * 1e-9 if i % 2 == 0 else v) for i, v in enumerate(pwl))
            L += [f"alter @vin_{self.pin.lower()}[pwl] = [ {pwl} ]",
                  f"alter cl_{self.out.lower()} = {fnum(c * 1e-12)}",
                  # run 2 steps past the last window so that `find ... at=` the end is inside
                  f"tran {fnum(tm * 1e-9)} {fnum((ts + 2 * tm) * 1e-9)} 0 {fnum(tm * 1e-9)}"]
            if coarse:
                L.append(f"wrdata coarse_{k}.txt i(vvpwr) i(vin_{self.pin.lower()})")
            for e, (t_s, t_e, v_out0, v_out1) in (("r", (ta, tb, self.f0, self.f1)),
                                                  ("f", (tb, ts, self.f1, self.f0))):
                d = "rise" if v_out1 > v_out0 else "fall"
                n = f"m{k}{e}"
                ts_s, te_s = fnum(t_s * 1e-9), fnum(t_e * 1e-9)
                L += [f"meas tran {n}_t50 when v({on})={fnum(0.5 * vdd)} {d}=1 td={ts_s}",
                      f"meas tran {n}_t20 when v({on})={fnum(0.2 * vdd)} {d}=1 td={ts_s}",
                      f"meas tran {n}_t80 when v({on})={fnum(0.8 * vdd)} {d}=1 td={ts_s}",
                      f"meas tran {n}_qdd integ i(vvpwr) from={ts_s} to={te_s}",
                      f"meas tran {n}_qin integ i(vin_{self.pin.lower()}) from={ts_s} to={te_s}",
                      f"meas tran {n}_vend find v({on}) at={te_s}"]
            L.append("destroy all")
        L += [".endc", ".end", ""]
        return "\n".join(L)

    def run(self) -> dict:
        """{(k, input_edge 'r'|'f'): {delay, trans, energy, cap, out_dir}} (ns, pJ, pF)."""
        return self.run_settled()

    # --- two passes -------------------------------------------------------
    # The fine step (tmax_ns) is needed only while the input ramps and the
    # output moves; held over a whole multi-ns settling window it dominates
    # the cost of slow multi-stage cells.  Pass 1 runs the deck above with a
    # coarse step: it checks settling, finds where each output edge lies and
    # integrates the quiet tail.  Pass 2 reruns each edge from its DC state
    # with the fine step, only up to REFINE_TRANS past its coarse 20/80 %
    # crossings; delay, transition and the charges up to there come from it.
    # `python -m ocsel.char.refine` compares this against the reference
    # (refine=False): the same edges from DC, each over its whole window at
    # tmax_ns / REF_FINER (the old one-pass bound tmax_ns alone left buf_4's
    # 45 ps output edge 1.7 % long; the two passes agree with the finer
    # reference to 0.07 % there).
    # Starting each edge from DC, not from the end of the previous edge's
    # window, matters where a node floats (a mirror adder's stack nodes
    # drift on leakage for microseconds): fa_1 SUM falls 2 % later from DC.

    def coarse_tm(self, r, c):
        return max(COARSE_PER_FINE * tmax_ns(r, c), COARSE_MIN_NS)

    def cuts(self, m=None) -> dict:
        """{(k, e): (end of the fine run in window time, its step) (ns)}: past
        the coarse crossings in m, or the whole window at tmax_ns without m
        (the reference)."""
        out = {}
        for k, c in enumerate(self.loads):
            ta, tb, ts, r = self.edges(c)
            for e, t_s, t_e in (("r", ta, tb), ("f", tb, ts)):
                if m is None:
                    out[(k, e)] = (t_e, tmax_ns(r, c) / REF_FINER)
                    continue
                n = f"m{k}{e}"
                x20, x80 = m[f"{n}_t20"] * 1e9, m[f"{n}_t80"] * 1e9
                pad = REFINE_PAD_STEPS * self.coarse_tm(r, c)
                cut = max(max(x20, x80) + REFINE_TRANS * abs(x80 - x20), t_s + r,
                          self._quiet_from(k, t_s, t_e)) + pad
                # the fine step resolves the input ramp and this edge's own
                # output transition (tmax_ns guesses the latter from the load)
                tm = min(r, abs(x80 - x20), 0.200) / FINE_DIV
                out[(k, e)] = (min(cut, t_e), tm)
        return out

    def fine_deck(self, cuts) -> str:
        """One fine transient per load and edge, each from the DC state before
        its edge (the input held long, as Liberty assumes), the edge moved to
        T0_NS, run to its cut."""
        b, vdd = self.bench, self.bench.vdd
        L = self._head(" fine")
        on = node(self.out)
        for k, c in enumerate(self.loads):
            ta, tb, ts, r = self.edges(c)
            L.append(f"alter cl_{self.out.lower()} = {fnum(c * 1e-12)}")
            for e, t_s, v_in0, v_out0, v_out1 in (("r", ta, 0, self.f0, self.f1),
                                                  ("f", tb, vdd, self.f1, self.f0)):
                n = f"m{k}{e}"
                cut, tm = cuts[(k, e)]
                a, z = T0_NS, cut - t_s + T0_NS
                pwl = [0, v_in0, a, v_in0, a + r, vdd - v_in0]
                pwl = " ".join(fnum(v * 1e-9 if i % 2 == 0 else v) for i, v in enumerate(pwl))
                d = "rise" if v_out1 > v_out0 else "fall"
                as_, zs = fnum(a * 1e-9), fnum(z * 1e-9)
                L += [f"alter @vin_{self.pin.lower()}[pwl] = [ {pwl} ]",
                      f"tran {fnum(tm * 1e-9)} {fnum((z + 2 * tm) * 1e-9)} 0 {fnum(tm * 1e-9)}",
                      f"meas tran {n}_t50 when v({on})={fnum(0.5 * vdd)} {d}=1 td={as_}",
                      f"meas tran {n}_t20 when v({on})={fnum(0.2 * vdd)} {d}=1 td={as_}",
                      f"meas tran {n}_t80 when v({on})={fnum(0.8 * vdd)} {d}=1 td={as_}",
                      f"meas tran {n}_qdd integ i(vvpwr) from={as_} to={zs}",
                      f"meas tran {n}_qin integ i(vin_{self.pin.lower()}) from={as_} to={zs}",
                      f"meas tran {n}_vend find v({on}) at={zs}",
                      "destroy all"]
        L += [".endc", ".end", ""]
        return "\n".join(L)

    def _run_once(self) -> dict:
        if not self.refine:
            cuts = self.cuts()
            fm = spice.results(spice.run(self.fine_deck(cuts), self.rundir, name="fine"), "m")
            return self._measure(self._shift(fm, cuts, None, False))
        m = self._measure_raw(spice.results(spice.run(self.deck(coarse=True), self.rundir), "m"))
        cuts = self.cuts(m)
        fm = spice.results(spice.run(self.fine_deck(cuts), self.rundir, name="fine"), "m")
        return self._measure(self._shift(fm, cuts, m, True))

    def _shift(self, fm, cuts, m, tails):
        """Fine-run measurements in window time, plus (tails) the coarse
        tail charges from the cut to the window end; vend from the coarse run
        when there is one."""
        out = {}
        for (k, e), (cut, _tm) in cuts.items():
            n = f"m{k}{e}"
            ta, tb, ts, r = self.edges(self.loads[k])
            t_s, t_e = (ta, tb) if e == "r" else (tb, ts)
            sh = (t_s - T0_NS) * 1e-9
            for q in ("t50", "t20", "t80"):
                if f"{n}_{q}" in fm:
                    out[f"{n}_{q}"] = fm[f"{n}_{q}"] + sh
            tail = self._tail_charges(k, cut, t_e) if tails and cut < t_e else (0.0, 0.0)
            for j, q in enumerate(("qdd", "qin")):
                if f"{n}_{q}" in fm:
                    out[f"{n}_{q}"] = fm[f"{n}_{q}"] + tail[j]
            v = (m or fm).get(f"{n}_vend")
            if v is not None:
                out[f"{n}_vend"] = v
        return out

    def _quiet_from(self, k, t0, t1):
        """Last time in [t0, t1] at which the coarse supply current exceeds
        REFINE_QUIET of its peak there: other outputs and inner nodes that
        move after this output (a compressor's second adder) stay in pass 2."""
        rows = [r for r in self._coarse_rows(k) if t0 <= r[0] <= t1]
        peak = max((abs(r[1]) for r in rows), default=0.0)
        busy = [r[0] for r in rows if abs(r[1]) > REFINE_QUIET * peak]
        return busy[-1] if busy else t0

    def _coarse_rows(self, k):
        path = os.path.join(self.rundir, f"coarse_{k}.txt")
        rows = []
        with open(path) as f:
            for line in f:
                v = line.split()
                if len(v) >= 4:
                    try:
                        rows.append((float(v[0]) * 1e9, float(v[1]), float(v[3])))
                    except ValueError:
                        continue
        if not rows:
            raise RuntimeError(f"{path}: no coarse waveform")
        return rows

    def _tail_charges(self, k, t0, t1):
        """Trapezoid integrals of i(vvpwr) and of the input source's current
        over [t0, t1] ns, on the coarse pass's own time points (as `meas integ`)."""
        rows = self._coarse_rows(k)
        path = os.path.join(self.rundir, f"coarse_{k}.txt")
        if rows[-1][0] < t1 - 1e-6:
            raise RuntimeError(f"{path}: coarse waveform does not reach {t1} ns")

        def at(t):
            for (ta, *va), (tb, *vb) in zip(rows, rows[1:]):
                if ta <= t <= tb:
                    w = 0.0 if tb == ta else (t - ta) / (tb - ta)
                    return [x + w * (y - x) for x, y in zip(va, vb)]
            raise RuntimeError(f"{path}: {t} ns outside the waveform")
        pts = [(t0, *at(t0))] + [r for r in rows if t0 < r[0] < t1] + [(t1, *at(t1))]
        q = [0.0, 0.0]
        for (ta, *va), (tb, *vb) in zip(pts, pts[1:]):
            for j in range(2):
                q[j] += 0.5 * (va[j] + vb[j]) * (tb - ta) * 1e-9
        return q

    def _measure_raw(self, m):
        """Check that every edge settled and was measured; return m."""
        vdd = self.bench.vdd
        for k, c in enumerate(self.loads):
            for e, v1 in (("r", self.f1), ("f", self.f0)):
                n = f"m{k}{e}"
                need = [f"{n}_{q}" for q in ("t50", "t20", "t80", "qdd", "qin", "vend")]
                miss = [q for q in need if q not in m]
                vend = m.get(f"{n}_vend")
                # an output that has not settled by the window's end (a slow
                # multi-stage path) also leaves its crossings unmeasured: that
                # is a too-short window, retried with a longer tail
                if vend is not None and abs(vend - v1 * vdd) > SETTLE_TOL * vdd:
                    raise NotSettled(f"{self.rundir}: {self.out} at {vend:.4f} V, not settled "
                                       f"to {v1 * vdd} V at window end (load {c} pF, edge {e})")
                if miss:
                    raise RuntimeError(f"{self.rundir}: measurement(s) {miss} failed "
                                       f"(load {c} pF, input edge {e}); see the deck logs")
        return m

    def _measure(self, m) -> dict:
        self._measure_raw(m)
        vdd = self.bench.vdd
        res = {}
        for k, c in enumerate(self.loads):
            ta, tb, ts, r = self.edges(c)
            for e, t_s, v1 in (("r", ta, self.f1), ("f", tb, self.f0)):
                n = f"m{k}{e}"
                t50 = m[f"{n}_t50"] * 1e9
                res[(k, e)] = {
                    "delay": t50 - (t_s + r / 2),
                    "trans": abs(m[f"{n}_t80"] - m[f"{n}_t20"]) * 1e9,
                    "energy": -vdd * m[f"{n}_qdd"] * 1e12 - 0.5 * c * vdd * vdd,
                    "cap": abs(m[f"{n}_qin"]) * 1e12 / vdd,
                    "out_dir": "rise" if v1 else "fall",
                }
        return res


@dataclass
class LeakJob:
    bench: Bench
    states: list            # [dict pin -> 0/1]
    loads: dict             # output -> C pF (no effect on `op`)
    rundir: str = ""

    def deck(self, coarse: bool = False) -> str:
        b, vdd = self.bench, self.bench.vdd
        srcs = [f"Vin_{p.lower()} {node(p)} 0 DC 0" for p in b.inputs]
        # gmin/abstol: the default gmin (1e-12 S across every junction) adds pA,
        # as much as the leakage itself
        L = b.header(f"{b.cell} leakage", srcs, self.loads,
                     options=f".option gmin=1e-15 abstol={LEAK_ABSTOL!r}")
        L += [".control", "set numdgt=10"]
        for s, st in enumerate(self.states):
            for p in b.inputs:
                L.append(f"alter vin_{p.lower()} dc = {fnum(vdd * st[p])}")
            L += ["op",
                  f"let lk{s} = -(i(vvpwr) + i(vvpb)) * {fnum(vdd)} * 1e9",
                  f"print lk{s}"]
            for k, o in enumerate(b.outputs):
                L += [f"let lkv{s}_{k} = v({node(o)})", f"print lkv{s}_{k}"]
        L += [".endc", ".end", ""]
        return "\n".join(L)

    def run(self) -> dict:
        """{"leak": [nW per state], "vout": [{output: V} per state]}."""
        out = spice.run(self.deck(), self.rundir)
        m = spice.results(out, "lk")
        vals, vout = [], []
        for s in range(len(self.states)):
            need = [f"lk{s}"] + [f"lkv{s}_{k}" for k in range(len(self.bench.outputs))]
            if any(n not in m for n in need):
                raise RuntimeError(f"{self.rundir}: leakage op {s} failed; see deck.log")
            vals.append(leak_quantize(m[f"lk{s}"], self.bench.vdd))
            vout.append({o: m[f"lkv{s}_{k}"] for k, o in enumerate(self.bench.outputs)})
        return {"leak": vals, "vout": vout}


def job_dir(workdir: str, corner_name: str, cell: str, name: str) -> str:
    return os.path.abspath(os.path.join(workdir, "run", corner_name, cell, name))
