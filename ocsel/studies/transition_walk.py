"""A transition-walk bench for a combinational cell.

Every single-input transition from every input vector (n * 2**n of them for n
inputs) is applied exactly once, as one walk through the input hypercube (an
Euler circuit of its directed edges, found deterministically), in one transient
per load: one fixed time window per transition.  The cell's nodes, supply
currents and input currents are written out with `wrdata` and measured here:

* delay of every output that the transition switches: 50 % of the input ramp
  to the *last* 50 % crossing of the output inside the window;
* energy drawn from the supply (VPWR and VPB) over the window, in fJ;
* charge through the switching input's source over the window -> capacitance;
* every output must have settled to its logic value at window end (else the
  whole job is rerun with doubled windows), and an output that should switch
  but never crosses 50 % is an error naming the arc and vector.

A long walk may be cut into several jobs (each starts from its own vector, set
by the operating point), so that the jobs of one cell run in parallel.
"""
from __future__ import annotations

import os
from dataclasses import dataclass

import numpy as np

from .. import spice
from ..spice import fnum, node
from ..char.arcs import NotSettled, TailRetry   # the characteriser's settle-and-retry loop

RAMP_PER_SLEW = 1 / 0.6     # 0-100 % ramp per 20-80 % slew (kit convention)
T0_NS = 0.2                 # quiet time before the first transition
SETTLE_TOL = 0.01           # outputs within 1 % of VDD of their value at window end
R_TAIL_KOHM = 40.0          # window grows by 40 kOhm * load (x1 pull-up, ~5 RC)


class BenchError(RuntimeError):
    """A measurement the bench needs could not be made (damaged cell, bad netlist)."""


def euler_walk(n: int) -> list:
    """[(vector, pin)]: each directed edge v -> v ^ (1 << pin) of the n-cube once,
    a closed walk from vector 0 (Hierholzer, lowest pin first: deterministic)."""
    if n == 0:
        return []
    used = {v: [False] * n for v in range(1 << n)}
    stack, circuit = [(0, None)], []
    while stack:
        v, via = stack[-1]
        for p in range(n):
            if not used[v][p]:
                used[v][p] = True
                stack.append((v ^ (1 << p), p))
                break
        else:
            stack.pop()
            circuit.append((v, via))
    circuit.reverse()               # [(0, None), (v1, p1), ...]
    steps = []
    for (v, _), (_, p) in zip(circuit, circuit[1:]):
        steps.append((v, p))
    assert len(steps) == n * (1 << n)
    return steps


def truth_table(inputs, outputs, func) -> list:
    """[tuple of output bits] per input vector (bit i of the vector = inputs[i])."""
    tt = []
    for v in range(1 << len(inputs)):
        o = func({p: (v >> i) & 1 for i, p in enumerate(inputs)})
        tt.append(tuple(int(o[q]) for q in outputs))
    return tt


@dataclass
class Dut:
    """One cell as the bench sees it."""
    name: str               # subckt name
    netlist: str            # absolute path
    inputs: tuple
    outputs: tuple
    table: list             # truth_table(...)

    def ports(self):
        return spice.subckt_ports(self.netlist, self.name)


@dataclass
class WalkJob(TailRetry):
    dut: Dut
    corner: str             # name in spice.CORNERS
    steps: list             # [(vector, pin index)] consecutive in the walk
    loads: list             # pF on every output, one transient each
    slew: float             # ns 20-80 %
    base_ns: float          # window = ramp + base + 40 kOhm * max load
    rundir: str
    tag: str = ""
    tail_scale: float = 1.0   # doubled by TailRetry while an output has not settled
    models: str = ""        # flattened model file (filled in by the caller)

    @property
    def ramp(self) -> float:
        return self.slew * RAMP_PER_SLEW

    def window(self) -> float:
        return self.tail_scale * (self.ramp + self.base_ns + R_TAIL_KOHM * max(self.loads))  # kOhm * pF = ns

    def tmax(self) -> float:
        # ramp/8 = 12.5 ps at 0.06 ns: against ramp/16 it moved no fa_1 delay by more
        # than 0.25 ps and the mean energy by 0.005 % (hd fa_1, tt, FO4), at half the cost
        return min(self.ramp, 0.2) / 8

    def est(self) -> float:
        """Rough cost for scheduling longest first: time steps x netlist bytes."""
        return len(self.loads) * len(self.steps) * self.window() / self.tmax() * _size(self.dut.netlist)

    def vdd(self) -> float:
        return spice.CORNERS[self.corner][2]

    def deck(self) -> str:
        d, vdd = self.dut, self.vdd()
        _, temp, _ = spice.CORNERS[self.corner]
        W, r = self.window(), self.ramp
        v0 = self.steps[0][0]
        n = len(d.inputs)
        pwl = {i: [(0.0, (v0 >> i) & 1)] for i in range(n)}
        for k, (v, p) in enumerate(self.steps):
            t = T0_NS + k * W
            old = (v >> p) & 1
            pwl[p] += [(t, old), (t + r, 1 - old)]
        tstop = T0_NS + len(self.steps) * W
        pm = spice.port_map(d.ports(), d.inputs, d.outputs)
        L = [f"* walk {d.name} {self.corner} {self.tag}",
             f'.include "{self.models}"',
             f'.include "{d.netlist}"',
             f".temp {fnum(temp)}",
             f"Vvpwr vpwr 0 {fnum(vdd)}",
             f"Vvpb vpb 0 {fnum(vdd)}"]
        for i, p in enumerate(d.inputs):
            pts = " ".join(f"{fnum(t * 1e-9)} {fnum(b * vdd)}" for t, b in pwl[i])
            L.append(f"Vin_{p.lower()} {node(p)} 0 PWL({pts})")
        L.append("Xdut " + " ".join(pm[p] for p in d.ports()) + f" {d.name}")
        for o in d.outputs:
            L.append(f"Cl_{o.lower()} {node(o)} 0 {fnum(self.loads[0] * 1e-12)}")
        vecs = ([f"v({node(p)})" for p in d.inputs] + [f"v({node(o)})" for o in d.outputs]
                + ["i(vvpwr)", "i(vvpb)"] + [f"i(vin_{p.lower()})" for p in d.inputs])
        L += [".control", "set wr_singlescale", "set wr_vecnames"]
        tm = self.tmax()
        for k, c in enumerate(self.loads):
            for o in d.outputs:
                L.append(f"alter cl_{o.lower()} = {fnum(c * 1e-12)}")
            L += [f"tran {fnum(tm * 1e-9)} {fnum((tstop + 2 * tm) * 1e-9)} 0 {fnum(tm * 1e-9)}",
                  f"wrdata data{k}.txt " + " ".join(vecs),
                  "destroy all"]
        L += [".endc", ".end", ""]
        return "\n".join(L)

    def run(self) -> dict:
        return self.run_settled()

    def _run_once(self) -> dict:
        spice.run(self.deck(), self.rundir)
        res = {k: self._measure(k) for k in range(len(self.loads))}
        for k in range(len(self.loads)):      # waveforms are large; kept only when a job fails
            os.remove(os.path.join(self.rundir, f"data{k}.txt"))
        return res

    def _measure(self, k: int) -> list:
        d, vdd = self.dut, self.vdd()
        path = os.path.join(self.rundir, f"data{k}.txt")
        if not os.path.exists(path):
            raise BenchError(f"{self.rundir}: ngspice wrote no data{k}.txt; see deck.log")
        a = np.loadtxt(path, skiprows=1, ndmin=2)
        t = a[:, 0] * 1e9                                    # ns
        n, m = len(d.inputs), len(d.outputs)
        vo = a[:, 1 + n:1 + n + m]
        isup = -(a[:, 1 + n + m] + a[:, 2 + n + m])          # A out of the supplies
        iin = a[:, 3 + n + m:3 + 2 * n + m]
        # cumulative charges (trapezoid), read at window bounds by interpolation
        dt = np.diff(t) * 1e-9
        qsup = np.concatenate([[0.0], np.cumsum(0.5 * (isup[1:] + isup[:-1]) * dt)])
        qin = np.concatenate([np.zeros((1, n)), np.cumsum(0.5 * (iin[1:] + iin[:-1]) * dt[:, None], axis=0)])
        W, r, half = self.window(), self.ramp, 0.5 * vdd
        recs = []
        for j, (v, p) in enumerate(self.steps):
            ts, te = T0_NS + j * W, T0_NS + (j + 1) * W
            v1 = v ^ (1 << p)
            before, after = d.table[v], d.table[v1]
            e = vdd * (np.interp(te, t, qsup) - np.interp(ts, t, qsup)) * 1e15    # fJ
            q = np.interp(te, t, qin[:, p]) - np.interp(ts, t, qin[:, p])
            cap = abs(q) / vdd * 1e15                                          # fF
            sel = (t >= ts) & (t <= te)
            tw = t[sel]
            rec = {"vector": v, "pin": d.inputs[p], "in_dir": "rise" if (v1 >> p) & 1 else "fall",
                   "energy_fJ": e, "cap_fF": cap, "arcs": {}, "glitches": []}
            for oi, o in enumerate(d.outputs):
                w = vo[sel, oi]
                vend = float(np.interp(te, t, vo[:, oi]))
                if abs(vend - after[oi] * vdd) > SETTLE_TOL * vdd:
                    if before[oi] != after[oi] and not _crossings(tw, w, half):
                        raise BenchError(
                            f"{d.name} {self.corner}: no delay measured for {d.inputs[p]} "
                            f"{rec['in_dir']} -> {o} from vector {_vec(d.inputs, v)}: {o} never "
                            f"crossed {half:.2f} V (ends at {vend:.3f} V, expected "
                            f"{after[oi] * vdd:.2f} V); output disconnected or cell broken? "
                            f"(run dir {self.rundir})")
                    raise NotSettled(f"{d.name} {self.corner}: {o} at {vend:.4f} V at window end "
                                     f"(expected {after[oi] * vdd} V), step {j} in {self.rundir}")
                xs = _crossings(tw, w, half)
                if before[oi] != after[oi]:
                    if not xs:
                        raise BenchError(f"{d.name} {self.corner}: no delay measured for "
                                         f"{d.inputs[p]} {rec['in_dir']} -> {o} from vector "
                                         f"{_vec(d.inputs, v)}: {o} never crossed {half:.2f} V "
                                         f"(output disconnected or cell broken?) (run dir {self.rundir})")
                    rec["arcs"][o] = ("rise" if after[oi] else "fall", xs[-1] - (ts + r / 2))
                elif xs:
                    rec["glitches"].append(o)
            recs.append(rec)
        return recs


def _size(netlist: str) -> int:
    """Bytes of a netlist and the files it .includes (one level)."""
    n = os.path.getsize(netlist)
    with open(netlist) as f:
        for ln in f:
            if ln.lower().startswith(".include"):
                p = ln.split(None, 1)[1].strip().strip('"')
                if os.path.exists(p):
                    n += os.path.getsize(p)
    return n


def _crossings(t, v, h) -> list:
    """Times (interpolated) where v crosses h, in order."""
    s = v - h
    idx = np.nonzero((s[:-1] < 0) != (s[1:] < 0))[0]
    out = []
    for i in idx:
        if s[i + 1] == s[i]:
            continue
        out.append(float(t[i] + (t[i + 1] - t[i]) * (-s[i]) / (s[i + 1] - s[i])))
    return out


def _vec(inputs, v) -> str:
    return " ".join(f"{p}={(v >> i) & 1}" for i, p in enumerate(inputs))


def jobs_for(dut: Dut, corner: str, loads: list, slew: float, base_ns: float, rundir: str,
             models: str, max_steps: int = 20) -> list:
    """The walk of `dut` cut into ceil(N / max_steps) jobs of near-equal length."""
    steps = euler_walk(len(dut.inputs))
    nj = max(1, -(-len(steps) // max_steps))
    size = -(-len(steps) // nj)
    out = []
    for j in range(nj):
        part = steps[j * size:(j + 1) * size]
        out.append(WalkJob(dut, corner, part, list(loads), slew, base_ns,
                           os.path.join(rundir, f"walk{j}"), tag=f"part {j + 1}/{nj}", models=models))
    return out
