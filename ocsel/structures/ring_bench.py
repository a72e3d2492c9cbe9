"""The ring oscillator's bench after extraction (the ring family's kind sim).

bench(name, netlist, verilog, outdir, corners) runs ngspice (one thread each,
at most JOBS at a time) on the extracted netlist of the routed block (devices and
parasitic capacitance, ocsel/block/magic_ext.tcl MODE pex) at each corner:

  * EN = 0 from t = 0 (the DC operating point holds the ring), EN rises at
    EN_AT estimated periods; the transient runs a fixed STOP estimated periods
    past EN with a time step of at most 1/STEPS_PER_PERIOD of one: its length is
    set by counts, the estimated period being the Liberty one below
  * OUT, the buffered tap, is loaded with the SDC's pin load LOAD_PF
  * measure: the rising crossings of VDD/2 at OUT after EN rose; the first
    SKIP periods are settling; the frequency is MEASURE periods over the time
    they take; the swing over those periods must reach AMPLITUDE of VDD, and
    there must be SKIP + MEASURE + 1 crossings.  Otherwise the run fails with the
    reason (does not oscillate / amplitude below 90 % of VDD)
  * the measured frequency against an independent estimate from the Liberty
    of that corner (lib/ocsel__<corner>.lib): every stage of the loop (the
    NAND's B -> Y arc, each inverter) at its pin load (the next stage's input
    capacitance; the last stage also the buffer's), with self-consistent input
    slews; period = the sum of each stage's rise and fall delay = 2 (N + 1)
    stage delays.  f_measured / f_estimate must lie in RATIO (0.7 .. 1.35, why:
    below); a factor-2 error either way falls outside

and the controls, which must fail the same measurement:
  * en_low: the same deck with EN held at 0: OUT must not toggle and must stay at VDD
  * even: the extracted netlist with one inverting stage of the loop replaced by
    the buffer (an even number of inversions): the ring latches and must not
    oscillate
  * load: the tt deck with LOAD_FACTOR (4) times the pin load: the frequency must
    stay within LOAD_TOL (2 %; the buffer keeps the pin off the loop)

Returns the dict written as bench.json by ocsel.structures.measure.
"""
from __future__ import annotations

import bisect
import concurrent.futures as cf
import os
import re

from .. import spice
from . import ring

LOAD_PF = ring.LOAD            # the SDC's pin load
EN_AT = 2                      # EN rises after this many estimated periods
STOP = 60                      # the transient runs this many estimated periods past EN
STEPS_PER_PERIOD = 200         # maximum time step: estimated period / this
SKIP, MEASURE = 4, 20          # settling periods, measured periods
AMPLITUDE = 0.90               # required swing over the measured periods, of VDD
# f_measured / f_estimate.  The estimate leaves out the routing's capacitance
# (slower in silicon) and the table delays were characterised on the cells' R+C
# extraction with ramp inputs, while the bench's netlist has capacitance only
# (faster); with this placement the two nearly cancel: the measured ratio is
# 1.05 at tt and 1.00 at ss (reports/structures.md).  0.7 .. 1.35 leaves room
# for longer routing (down to 0.7) and for the missing resistance (up to
# 1.35), and spans less than a factor 2 (1.93), so that a factor-2 error of a
# ratio anywhere in the band falls outside it: both edges counted as periods,
# half or twice the loop, a stage's delay counted twice, a time unit slip.
RATIO = (0.7, 1.35)
LOAD_FACTOR, LOAD_TOL = 4, 0.02
JOBS = 3
LIB = os.path.join(spice.ROOT, "lib", "ocsel__{corner}.lib")


class NoOscillation(Exception):
    """The ring did not oscillate (too few transitions, or too small a swing)."""


# ---------------------------------------------------------------- Liberty estimate


def _interp(x: list, y: list, table: list, a: float, b: float) -> float:
    """Bilinear interpolation (linear extrapolation past the edges) of table[i][j] at
    index_1 = a, index_2 = b."""
    def bracket(idx, v):
        i = min(max(bisect.bisect_right(idx, v) - 1, 0), len(idx) - 2)
        return i, (v - idx[i]) / (idx[i + 1] - idx[i])
    i, u = bracket(x, a)
    j, w = bracket(y, b)
    return ((1 - u) * (1 - w) * table[i][j] + u * (1 - w) * table[i + 1][j]
            + (1 - u) * w * table[i][j + 1] + u * w * table[i + 1][j + 1])


def _arc(lib, cell: str, pin: str, out: str) -> dict:
    c = lib.sub("cell", cell)
    if not c:
        raise SystemExit(f"{cell} is not in the Liberty")
    op = c[0].sub("pin", out)[0]
    for t in op.sub("timing"):
        if (t.attr("related_pin") or "").strip('"') == pin:
            tabs = {}
            for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                g = t.sub(k)[0]
                tabs[k] = (g.floats("index_1")[0], g.floats("index_2")[0], g.floats("values"))
            return tabs
    raise SystemExit(f"{cell}: no timing arc {pin} -> {out} in the Liberty")


def _cap(lib, cell: str, pin: str) -> float:
    return float(lib.sub("cell", cell)[0].sub("pin", pin)[0].attr("capacitance"))


def estimate(corner: str, stages: int, lib_path: str | None = None) -> dict:
    """Period of the ring from the Liberty of `corner`: the loop's stages (ring.loop)
    with the input capacitance of the pins they drive; slews iterated around the
    loop a fixed 8 times from 50 ps."""
    from ..char import liberty
    path = lib_path or LIB.format(corner=corner)
    lib = liberty.read(path)
    loop = ring.loop(stages)
    n = len(loop)
    arcs, loads = [], []
    for k, (inst, cell, pin) in enumerate(loop):
        out = "Y"
        arcs.append(_arc(lib, cell, pin, out))
        nxt_inst, nxt_cell, nxt_pin = loop[(k + 1) % n]
        load = _cap(lib, nxt_cell, nxt_pin)
        if k == n - 1:      # the last stage also drives the output buffer
            load += _cap(lib, ring.BUF, "A")
        loads.append(load)
    # edge at stage k's output alternates; all stages are inverting: an output
    # rise is caused by an input fall.  slew[k][edge] at stage k's output.
    slew = [{"rise": 0.05, "fall": 0.05} for _ in range(n)]
    for _ in range(8):
        for k in range(n):
            s_in = slew[k - 1]
            for edge, in_edge in (("rise", "fall"), ("fall", "rise")):
                x, y, t = arcs[k][f"{edge}_transition"]
                slew[k][edge] = _interp(x, y, t, s_in[in_edge], loads[k])
    delays = []
    for k in range(n):
        s_in = slew[k - 1]
        d = {}
        for edge, in_edge in (("rise", "fall"), ("fall", "rise")):
            x, y, t = arcs[k][f"cell_{edge}"]
            d[edge] = _interp(x, y, t, s_in[in_edge], loads[k])
        delays.append(d)
    period_ns = sum(d["rise"] + d["fall"] for d in delays)
    return {"liberty": os.path.relpath(path, spice.ROOT), "period_ns": period_ns,
            "freq_ghz": 1.0 / period_ns, "stages": n,
            "stage_delay_ps": 1000 * period_ns / (2 * n),
            "loads_ff": [round(1000 * c, 3) for c in loads]}


# ---------------------------------------------------------------- deck and measurement


def ports_map(netlist: str, top: str, rails: dict) -> list[str]:
    """Nodes for the extracted top's ports, by name: EN, OUT, and the platform's rail
    nets (rails: {"VPWR": net, "VGND": net})."""
    nodes = {"EN": "en", "OUT": "out", rails["VPWR"]: "vpwr", rails["VGND"]: "0"}
    out = []
    for p in spice.subckt_ports(netlist, top):
        if p not in nodes:
            raise SystemExit(f"{netlist}: port {p} of {top} is neither EN, OUT nor a rail {rails}")
        out.append(nodes[p])
    return out


def deck(top: str, netlist: str, nodes: list[str], corner: str, models: str, period_ns: float,
         enable: bool, load_pf: float) -> str:
    section, temp, vdd = spice.CORNERS[corner]
    t_en = EN_AT * period_ns
    stop = t_en + STOP * period_ns
    tmax = period_ns / STEPS_PER_PERIOD
    en = (f"PWL(0 0 {spice.fnum(t_en)}n 0 {spice.fnum(t_en + 0.02)}n {vdd})" if enable else "0")
    return "\n".join([
        f"* {top} ring bench: corner {corner}, EN {'rises at ' + format(t_en, '.4g') + ' ns' if enable else 'held at 0'}, "
        f"OUT load {load_pf * 1000:g} fF",
        f'.include "{models}"',
        f'.include "{os.path.abspath(netlist)}"',
        f".temp {temp}",
        f"Vdd vpwr 0 {vdd}",
        f"Ven en 0 {en}",
        f"Xdut {' '.join(nodes)} {top}",
        f"Cload out 0 {spice.fnum(load_pf)}p",
        ".control",
        f"tran {spice.fnum(tmax)}n {spice.fnum(stop)}n 0 {spice.fnum(tmax)}n",
        "wrdata out.txt v(out)",
        ".endc",
        ".end"]) + "\n"


def read_wave(path: str) -> tuple[list, list]:
    t, v = [], []
    for ln in open(path):
        f = ln.split()
        if len(f) >= 2:
            t.append(float(f[0]))
            v.append(float(f[1]))
    if not t:
        raise RuntimeError(f"{path}: no waveform")
    return t, v


def rising(t: list, v: list, level: float, after: float) -> list[float]:
    """Times (linear interpolation) at which v rises through level after time `after`."""
    out = []
    for i in range(1, len(t)):
        if t[i] <= after:
            continue
        if v[i - 1] < level <= v[i]:
            out.append(t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]))
    return out


def analyse(t: list, v: list, vdd: float, t_en: float, skip: int = SKIP, measure: int = MEASURE,
            amplitude: float = AMPLITUDE) -> dict:
    """Frequency over `measure` periods after `skip` settling ones; raises NoOscillation
    with the reason when there are too few rising crossings of VDD/2 or the swing over
    the measured periods is below amplitude x VDD."""
    cr = rising(t, v, vdd / 2, t_en)
    need = skip + measure + 1
    if len(cr) < need:
        raise NoOscillation(f"OUT does not oscillate: {len(cr)} rising crossings of VDD/2 after EN's "
                            f"rise time {t_en * 1e9:.4g} ns "
                            f"(need {need}: {skip} settling + {measure} measured periods)")
    a, b = cr[skip], cr[skip + measure]
    win = [x for tt, x in zip(t, v) if a <= tt <= b]
    swing = max(win) - min(win)
    if swing < amplitude * vdd:
        raise NoOscillation(f"OUT swings {swing:.3f} V over the measured periods, below "
                            f"{100 * amplitude:.0f} % of VDD ({amplitude * vdd:.3f} V)")
    periods = [cr[i + 1] - cr[i] for i in range(skip, skip + measure)]
    return {"freq_ghz": measure / (b - a) * 1e-9, "period_ns": (b - a) / measure * 1e9, "swing_v": swing,
            "v_min": min(win), "v_max": max(win), "crossings": len(cr),
            "period_spread": (max(periods) - min(periods)) / ((b - a) / measure)}


def ratio_ok(measured_ghz: float, estimate_ghz: float, band=RATIO) -> bool:
    r = measured_ghz / estimate_ghz
    return band[0] <= r <= band[1]


# two rings of the family side by side: their frequency ratio after extraction
# against their Liberty estimates' ratio (the rings share their cells; only
# their wires differ, so the ratio is much tighter than RATIO)
LENGTH_TOL = 0.05


def length_ratio_ok(f_a: float, f_b: float, est_a: float, est_b: float, tol: float = LENGTH_TOL) -> bool:
    """Ring a's frequency over ring b's, against the same ratio of their
    estimates: within tol (relative), either way."""
    return abs((f_a / f_b) / (est_a / est_b) - 1) < tol


# ---------------------------------------------------------------- damaged netlist


def even_inversions(netlist: str, top: str, out: str) -> str:
    """A copy of the extracted netlist with the first inverter instance of the top
    cell replaced by the buffer (ports matched by name: A -> A, Y -> X; the
    buffer's other ports on fresh nodes), so that the loop holds an even number of
    inversions.  Returns the description of the change."""
    text = open(netlist).read()
    lines = text.replace("\n+", " ").splitlines()
    inv_ports = spice.subckt_ports(netlist, ring.INV)
    buf_ports = spice.subckt_ports(netlist, ring.BUF)
    inside, done, out_lines = False, None, []
    for ln in lines:
        t = ln.split()
        if t and t[0].lower() == ".subckt":
            inside = t[1] == top
        if inside and not done and t and t[0].upper().startswith("X") and t[-1] == ring.INV:
            conn = dict(zip(inv_ports, t[1:-1]))
            nets = []
            for p in buf_ports:                 # the buffer's X where the inverter had Y
                q = "Y" if p == "X" else p
                nets.append(conn[q] if q in conn else f"even_{t[0]}_{p}".replace("#", "_"))
            ln = f"{t[0]} {' '.join(nets)} {ring.BUF}"
            done = f"{t[0]} ({ring.INV} -> {ring.BUF}, its input {conn['A']}, output {conn['Y']})"
        out_lines.append(ln)
    if not done:
        raise SystemExit(f"{netlist}: no {ring.INV} instance in {top} to replace")
    with open(out, "w") as f:
        f.write("\n".join(out_lines) + "\n")
    return done


# ---------------------------------------------------------------- the bench


def _run(job: dict) -> dict:
    """One ngspice run; returns the measurement or the NoOscillation reason, plus
    OUT's range over the whole run after EN."""
    out = {k: job[k] for k in ("corner", "enable", "load_pf")}
    out["netlist"] = os.path.basename(job["netlist"])
    vdd = spice.CORNERS[job["corner"]][2]
    spice.run(job["deck"], job["dir"], "bench")
    t, v = read_wave(os.path.join(job["dir"], "out.txt"))
    after = [x for tt, x in zip(t, v) if tt >= job["t_en"]]
    out["out_min_v"], out["out_max_v"] = min(after), max(after)
    out["points"] = len(t)
    try:
        out.update(analyse(t, v, vdd, job["t_en"]))
        out["oscillates"] = True
    except NoOscillation as e:
        out["oscillates"] = False
        out["error"] = str(e)
    return out


def bench(name: str, netlist: str, verilog: str, outdir: str, corners) -> dict:
    from .. import library
    stages = library.spec(name).param["stages"]
    rails = _rails()
    nodes = ports_map(netlist, name, rails)
    os.makedirs(outdir, exist_ok=True)
    even_net = os.path.join(outdir, f"{name}.even.spice")
    damage = even_inversions(netlist, name, even_net)
    est = {c: estimate(c, stages) for c in corners}
    build = _build()
    jobs = {}

    def add(key, corner, net, enable, load):
        section = spice.CORNERS[corner][0]
        models = spice.flatten_models(section, build)
        p = est[corner]["period_ns"]
        jobs[key] = {"corner": corner, "enable": enable, "load_pf": load, "netlist": net,
                     "t_en": EN_AT * p * 1e-9, "dir": os.path.join(outdir, key),
                     "deck": deck(name, net, nodes, corner, models, p, enable, load)}
    for c in corners:
        add(c, c, netlist, True, LOAD_PF)
    tt = corners[0]
    add("en_low", tt, netlist, False, LOAD_PF)
    add("even", tt, even_net, True, LOAD_PF)
    add("load", tt, netlist, True, LOAD_PF * LOAD_FACTOR)
    with cf.ThreadPoolExecutor(JOBS) as ex:
        res = dict(zip(jobs, ex.map(_run, jobs.values())))
    fails = []
    corner_res = {}
    for c in corners:
        r = res[c]
        r["estimate"] = est[c]
        if not r["oscillates"]:
            fails.append(f"{c}: {r['error']}")
        else:
            r["ratio"] = r["freq_ghz"] / est[c]["freq_ghz"]
            if not ratio_ok(r["freq_ghz"], est[c]["freq_ghz"]):
                fails.append(f"{c}: {r['freq_ghz']:.4f} GHz is {r['ratio']:.3f} x the Liberty estimate "
                             f"{est[c]['freq_ghz']:.4f} GHz, outside {RATIO}")
        corner_res[c] = r
    controls = {}
    vdd = spice.CORNERS[tt][2]
    e = res["en_low"]
    e["expect"] = "no oscillation, OUT held at VDD"
    e["pass"] = (not e["oscillates"]) and e["out_min_v"] >= AMPLITUDE * vdd
    controls["en_low"] = e
    d = res["even"]
    d["expect"] = "no oscillation (even number of inversions): " + damage
    d["pass"] = not d["oscillates"]
    controls["even"] = d
    ld = res["load"]
    ld["expect"] = f"frequency within {100 * LOAD_TOL:g} % of the {LOAD_PF * 1000:g} fF run"
    if ld["oscillates"] and corner_res[tt]["oscillates"]:
        ld["change"] = ld["freq_ghz"] / corner_res[tt]["freq_ghz"] - 1
        ld["pass"] = abs(ld["change"]) <= LOAD_TOL
    else:
        ld["pass"] = False
    controls["load"] = ld
    for k, ctl in controls.items():
        if not ctl["pass"]:
            fails.append(f"control {k}: expected {ctl['expect']}, got "
                         + (f"{ctl['freq_ghz']:.4f} GHz" if ctl.get("oscillates") else ctl.get("error", "?")))
    out = {"structure": name, "stages": stages, "corners": corner_res, "controls": controls,
           "settings": {"en_at_periods": EN_AT, "stop_periods": STOP, "steps_per_period": STEPS_PER_PERIOD,
                        "skip": SKIP, "measure": MEASURE, "amplitude": AMPLITUDE, "ratio": list(RATIO),
                        "load_pf": LOAD_PF, "load_factor": LOAD_FACTOR, "load_tol": LOAD_TOL},
           "fails": fails, "pass": not fails}
    if len(corners) > 1 and all(corner_res[c]["oscillates"] for c in corners[:2]):
        out["tt_ss_ratio"] = corner_res[corners[0]]["freq_ghz"] / corner_res[corners[1]]["freq_ghz"]
    return out


def _build() -> str:
    """The build folder: $OCSEL_BUILD (set by ocsel.structures.measure), else build/."""
    return os.path.abspath(os.environ.get("OCSEL_BUILD") or os.path.join(spice.ROOT, "build"))


def _rails() -> dict:
    """{"VPWR": block net, "VGND": block net} as the platform's pdn.tcl connects them."""
    from ..block import signoff
    g = signoff.global_nets(os.path.join(_build(), "platform"))
    return {"VPWR": g["VPWR"], "VGND": g["VGND"]}


if __name__ == "__main__":
    print(re.sub(r"\n\n+", "\n\n", __doc__))
