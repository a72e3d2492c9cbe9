"""Characterize combinational cells into Liberty-ready tables."""
from __future__ import annotations

import hashlib
import itertools
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor, as_completed

from .. import spice
from .boolfn import Expr, when
from .pipe import NgspiceHang
from .arcs import SETTLE_NS, ArcJob, Bench, LeakJob, job_dir

# input slew index (20-80 %, ns): the kit's sky130_fd_sc_hd del_1_7_7 index_1
SLEW_INDEX = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
CAP_SLEW_I = 2          # pin capacitance: measured at this slew index ...
CAP_LOAD_K = 0          # ... and this load index
# load index: geometric series of 7 from C_MIN to max_capacitance (the kit
# builds its index_2 the same way).  Our choice: max_capacitance =
# C_MAX_PER_DRIVE * drive strength (the _N suffix of the cell name); the kit's
# hd inv_1 / inv_2 use 0.181 / 0.331 pF.
C_MIN = 0.0005
C_MAX_PER_DRIVE = 0.18
N_LOAD = 7

STATE_TOL = 0.05        # DC output vs function, fraction of VDD

# Side-state screening: an arc (output, related pin, sense) with more than
# SCREEN_MAX sensitizing side states (a full adder's SUM has 2 per pin and
# sense, a 4:2 compressor's 8)
# is first simulated for every side at one table point (slew index
# SCREEN_SLEW_I, load index SCREEN_LOAD_K); the full table is then built from the side with the largest mean
# delay there (both edges; timing and power from that side only).  Arcs with one side
# (every single-stage gate) are simulated in full directly.
SCREEN_MAX = 1
SCREEN_SLEW_I = 3
SCREEN_LOAD_K = 3

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SENSES = ("positive_unate", "negative_unate")


def sig(x: float, n: int = 7) -> float:
    return float(f"{x:.{n}g}")


def corner_name(corner: str, temp: float, vdd: float) -> str:
    """Kit style: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95."""
    t = int(round(temp))
    if abs(t - temp) > 1e-9:
        raise SystemExit(f"temperature must be whole degrees, got {temp}")
    ts = f"n{-t:02d}" if t < 0 else f"{t:03d}"
    v = f"{vdd:.2f}".replace(".", "v")
    return f"{corner}_{ts}C_{v}"


def drive(cell: str) -> int:
    m = re.search(r"_(\d+)$", cell)
    if not m:
        raise SystemExit(f"{cell}: no _N drive-strength suffix to scale max_capacitance from")
    return int(m.group(1))


def cell_netlist(netlist_dir: str, cell: str) -> str:
    """The netlist convention: DIR/X/X.rc.spice (magic-extracted layout)."""
    return os.path.join(netlist_dir, cell, f"{cell}.rc.spice")


def snapshot(netlist: str, workdir: str) -> str:
    """Copy the netlist (by content hash) into the scratch directory and return the
    copy's absolute path: every process of a run then simulates the same netlist
    even if the source file is rewritten meanwhile."""
    if not os.path.exists(netlist):
        raise SystemExit(f"missing netlist {netlist}")
    with open(netlist, "rb") as f:
        data = f.read()
    h = hashlib.sha1(data).hexdigest()[:12]
    base = os.path.splitext(os.path.basename(netlist))[0]
    dst = os.path.abspath(os.path.join(workdir, "netlists", f"{base}.{h}.spice"))
    if not os.path.exists(dst):
        os.makedirs(os.path.dirname(dst), exist_ok=True)
        tmp = f"{dst}.{os.getpid()}.tmp"
        with open(tmp, "wb") as f:
            f.write(data)
        os.replace(tmp, dst)
    return dst


def load_index(cmax: float) -> list:
    return [sig(C_MIN * (cmax / C_MIN) ** (k / (N_LOAD - 1))) for k in range(N_LOAD)]


def vectors(expr: Expr, inputs, pin):
    """Sensitizing side states of `pin`: [(side dict, f0, f1, sense)]."""
    others = [p for p in inputs if p != pin]
    out = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        f0 = expr({**side, pin: 0})
        f1 = expr({**side, pin: 1})
        if f0 != f1:
            out.append((side, f0, f1, "positive_unate" if f1 > f0 else "negative_unate"))
    return out


def _sidename(side, inputs):
    return "".join(f"{p}{side[p]}" for p in inputs if p in side) or "none"


class CellPlan:
    """Everything needed to characterize one cell at one corner."""

    def __init__(self, cell, spec, netlist_dir, models, corner, temp, vdd, workdir,
                 cmax=None, netlist=None):
        self.cell, self.spec = cell, spec
        self.inputs, self.outputs = tuple(spec.inputs), tuple(spec.outputs)
        if not self.outputs:
            raise SystemExit(f"{cell}: not a logic cell (no outputs)")
        netlist = snapshot(netlist or cell_netlist(netlist_dir, cell), workdir)
        ports = spice.subckt_ports(netlist, cell)
        self.bench = Bench(cell, netlist, ports, self.inputs, self.outputs, models, temp, vdd,
                           settle_ns=spec.settle_ns or SETTLE_NS)
        spice.port_map(ports, self.inputs, self.outputs)      # fail early
        self.exprs = {}
        for o in self.outputs:
            if o not in spec.function:
                raise SystemExit(f"{cell}: no function for output {o}")
            e = Expr(spec.function[o])
            extra = set(e.pins) - set(self.inputs)
            if extra:
                raise SystemExit(f"{cell}: function of {o} uses unknown pins {sorted(extra)}")
            self.exprs[o] = e
        # constant outputs (tie cells, function "0"/"1"): no arcs, no loads
        self.const = {o: e({}) for o, e in self.exprs.items() if not e.pins}
        if not self.inputs and len(self.const) != len(self.outputs):
            raise SystemExit(f"{cell}: no inputs but non-constant outputs")
        if self.inputs and self.const:
            raise SystemExit(f"{cell}: constant outputs {sorted(self.const)} next to inputs "
                             "are not supported")
        self.cname = corner_name(corner, temp, vdd)
        self.workdir = workdir
        if self.const:
            self.cmax = {}
            self.loads = {o: [0.0] for o in self.outputs}
        else:
            self.cmax = cmax or {o: sig(C_MAX_PER_DRIVE * drive(cell)) for o in self.outputs}
            self.loads = {o: load_index(self.cmax[o]) for o in self.outputs}

    def other_loads(self, out):
        return {o: self.loads[o][0] for o in self.outputs if o != out}

    def arc_job(self, out, pin, side, f0, f1, slew, loads, tag):
        return ArcJob(self.bench, out, pin, side, f0, f1, slew, loads, self.cmax[out],
                      self.other_loads(out),
                      job_dir(self.workdir, self.cname, self.cell, tag))

    def jobs(self):
        """[(key, job)] for the full tables, plus ('leak', LeakJob); arcs with
        many side states get only their screening jobs here (see followup)."""
        js = []
        self.screened = {}          # (o, p, sense) -> [(side, f0, f1, sn)]
        self.chosen = {}            # (o, p, sense) -> sn kept after screening
        for o in self.outputs:
            for p in self.inputs:
                groups = {}
                for side, f0, f1, sense in vectors(self.exprs[o], self.inputs, p):
                    groups.setdefault(sense, []).append((side, f0, f1, _sidename(side, self.inputs)))
                for sense, sides in groups.items():
                    screen = len(sides) > SCREEN_MAX
                    if screen:
                        self.screened[(o, p, sense)] = sides
                    for side, f0, f1, sn in sides:
                        for i, s in enumerate(SLEW_INDEX):
                            if screen and i != SCREEN_SLEW_I:
                                continue
                            loads = [self.loads[o][SCREEN_LOAD_K]] if screen else self.loads[o]
                            js.append(((o, p, sn, sense, i, "screen") if screen else (o, p, sn, sense, i),
                                       self.arc_job(o, p, side, f0, f1, s, loads,
                                                    f"{o}_{p}_{sn}_s{i}" + ("_screen" if screen else ""))))
        states = [dict(zip(self.inputs, bits))
                  for bits in itertools.product((0, 1), repeat=len(self.inputs))]
        self.states = states
        js.append((("leak",), LeakJob(self.bench, states, {o: self.loads[o][0] for o in self.outputs},
                                      job_dir(self.workdir, self.cname, self.cell, "leak"))))
        return js

    def followup(self, res, only=None):
        """After the screening jobs have run (res: {key: result}): pick the
        worst side of each screened arc (or of those (out, pin) in `only`)
        and return its remaining table jobs."""
        js = []
        for (o, p, sense), sides in self.screened.items():
            if only is not None and (o, p) not in only:
                continue
            def mean_delay(sn):
                r = res[(o, p, sn, sense, SCREEN_SLEW_I, "screen")]
                return sum(v["delay"] for v in r.values()) / len(r)
            side, f0, f1, sn = max(sides, key=lambda t: mean_delay(t[3]))
            self.chosen[(o, p, sense)] = sn
            for i, s in enumerate(SLEW_INDEX):
                js.append(((o, p, sn, sense, i),
                               self.arc_job(o, p, side, f0, f1, s, self.loads[o],
                                            f"{o}_{p}_{sn}_s{i}")))
        return js

    def check_states(self, vout, vdd):
        """The DC output of every input state must be the function's value."""
        for st, vo in zip(self.states, vout):
            for o, e in self.exprs.items():
                want = e(st) * vdd
                if abs(vo[o] - want) > STATE_TOL * vdd:
                    raise RuntimeError(f"{self.cell}: with inputs {st or '(none)'} output {o} "
                                       f"is {vo[o]:.4f} V at DC, function "
                                       f"{self.spec.function[o]!r} "
                                       f"says {want:.2f} V")

    def assemble(self, res, area):
        """Cell dict for liberty.write from {key: job result}."""
        lr = res[("leak",)]
        leak = lr["leak"]
        self.check_states(lr["vout"], self.bench.vdd)
        cell = {"name": self.cell, "area": area,
                "leakage": ([(when(self.inputs, st), sig(v, 6))
                             for st, v in zip(self.states, leak)] if self.inputs else []),
                "cell_leakage_power": sig(sum(leak) / len(leak), 6),
                "inputs": [], "outputs": []}
        if self.const:
            cell["outputs"] = [{"name": o, "function": self.spec.function[o], "timing": [],
                                "power": []} for o in self.outputs]
            return cell
        cap = {p: {"rise": None, "fall": None} for p in self.inputs}
        for o in self.outputs:
            nk = len(self.loads[o])
            timing, power = {}, {}
            for key, r in res.items():
                if key[0] != o:
                    continue
                if len(key) != 5:           # screening runs (one table point)
                    continue
                _, p, sn, sense, i = key
                kept = self.chosen.get((o, p, sense))
                if (o, p, sense) in self.screened and sn != kept:
                    if kept is None:
                        raise RuntimeError(f"{self.cell}/{o}: screened arc {p} {sense} has no chosen side")
                    continue
                t = timing.setdefault((p, sense), {n: [[None] * nk for _ in SLEW_INDEX]
                                                   for n in TABLES})
                pw = power.setdefault(p, {n: [[None] * nk for _ in SLEW_INDEX]
                                          for n in ("rise_power", "fall_power")})
                for (k, e), v in r.items():
                    d = v["out_dir"]
                    for name, val in ((f"cell_{d}", v["delay"]), (f"{d}_transition", v["trans"])):
                        cur = t[name][i][k]
                        t[name][i][k] = val if cur is None else max(cur, val)
                    cur = pw[f"{d}_power"][i][k]
                    pw[f"{d}_power"][i][k] = v["energy"] if cur is None else max(cur, v["energy"])
                    if i == CAP_SLEW_I and k == CAP_LOAD_K:
                        ed = "rise" if e == "r" else "fall"
                        c0 = cap[p][ed]
                        cap[p][ed] = v["cap"] if c0 is None else max(c0, v["cap"])
            for g in list(timing.values()) + list(power.values()):
                for name, tab in g.items():
                    for row in tab:
                        if any(x is None for x in row):
                            raise RuntimeError(f"{self.cell}/{o}: table {name} incomplete")
                        row[:] = [sig(x) for x in row]
            cell["outputs"].append({
                "name": o, "function": self.spec.function[o], "max_capacitance": self.cmax[o],
                "index_1": list(SLEW_INDEX), "index_2": self.loads[o],
                "timing": [{"related_pin": p, "timing_sense": s, **timing[(p, s)]}
                           for p in self.inputs for s in SENSES if (p, s) in timing],
                "power": [{"related_pin": p, **power[p]} for p in self.inputs if p in power]})
        for p in self.inputs:
            rc, fc = cap[p]["rise"], cap[p]["fall"]
            if rc is None or fc is None:
                raise SystemExit(f"{self.cell}: input {p} controls no output; cannot characterize")
            cell["inputs"].append({"name": p, "rise_capacitance": sig(rc, 6),
                                   "fall_capacitance": sig(fc, 6),
                                   "capacitance": sig((rc + fc) / 2, 6)})
        return cell


def run_jobs(jobs, n, log=None, failed=None):
    """Run [(key, job)] on n threads (each job is one ngspice process).
    failed: a dict: a job's exception is stored there under its key and the
    other jobs go on, except those whose key starts with the same two items
    (corner, cell) as a failed one (else the first failure stops everything).
    A hung ngspice (pipe.NgspiceHang) always stops everything."""
    t0 = time.time()
    out, took = {}, {}

    def timed(k, j):
        t = time.time()
        if failed is not None and any(fk[:2] == k[:2] for fk in list(failed)):
            return None             # a job of the same (corner, cell) failed: skip
        try:
            r = j.run()
        except Exception as e:
            if failed is None or isinstance(e, NgspiceHang):
                raise               # a hung ngspice stops the run, --keep-going or not
            failed[k] = e
            r = None
            if log:
                log(f"FAILED {' '.join(map(str, k))}: {type(e).__name__}: {e}")
        took[k] = (t - t0, time.time() - t)
        return r

    with ThreadPoolExecutor(max_workers=max(1, n)) as ex:
        futs = {ex.submit(timed, k, j): k for k, j in jobs}
        try:
            for f in as_completed(futs):
                r = f.result()
                if failed is None or (futs[f] not in failed and r is not None):
                    out[futs[f]] = r
        except BaseException:
            for f in futs:          # fail fast: drop what has not started
                f.cancel()
            raise
    if log:
        wall = time.time() - t0
        busy = sum(d for _s, d in took.values())
        log(f"{len(jobs)} ngspice processes in {wall:.1f} s on {n} jobs "
            f"({busy:.0f} s of jobs, {busy / max(wall, 1e-9):.1f} busy on average)")
        for k, (st, d) in sorted(took.items(), key=lambda kv: -kv[1][1])[:5]:
            log(f"  longest: {' '.join(map(str, k))}: {d:.1f} s (started at {st:.1f} s)")
    return out
