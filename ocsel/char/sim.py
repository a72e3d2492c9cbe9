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

    def deck(self) -> str:
        b, vdd = self.bench, self.bench.vdd
        srcs = [f"Vin_{self.pin.lower()} {node(self.pin)} 0 PWL(0 0 1e-9 0)"]
        for p in b.inputs:
            if p != self.pin:
                srcs.append(f"Vin_{p.lower()} {node(p)} 0 DC {fnum(vdd * self.side[p])}")
        loads = dict(self.other_loads)
        loads[self.out] = self.loads[0]
        L = b.header(f"{b.cell} {self.pin}->{self.out} side={self.side} slew={self.slew}",
                     srcs, loads)
        L += [".control"]
        on = node(self.out)
        for k, c in enumerate(self.loads):
            ta, tb, ts, r = self.edges(c)
            tm = tmax_ns(r, c)
            pwl = [0, 0, ta, 0, ta + r, vdd, tb, vdd, tb + r, 0]
            pwl = " ".join(fnum(v * 1e-9 if i % 2 == 0 else v) for i, v in enumerate(pwl))
            L += [f"alter @vin_{self.pin.lower()}[pwl] = [ {pwl} ]",
                  f"alter cl_{self.out.lower()} = {fnum(c * 1e-12)}",
                  # run 2 steps past the last window so that `find ... at=` the end is inside
                  f"tran {fnum(tm * 1e-9)} {fnum((ts + 2 * tm) * 1e-9)} 0 {fnum(tm * 1e-9)}"]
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

    def _run_once(self) -> dict:
        out = spice.run(self.deck(), self.rundir)
        m = spice.results(out, "m")
        vdd = self.bench.vdd
        res = {}
        for k, c in enumerate(self.loads):
            ta, tb, ts, r = self.edges(c)
            for e, t_s, v1 in (("r", ta, self.f1), ("f", tb, self.f0)):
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
                                       f"(load {c} pF, input edge {e}); see deck.log")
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

    def deck(self) -> str:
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
