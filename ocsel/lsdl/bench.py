"""Decks for the LSDL latch schematics: loading a cell with size overrides,
a function/delay/glitch transient, a static (clock stopped) hold transient,
a DC bias sweep of the stopped latch, and the minder-response check.

Every deck runs one ngspice process per model section and loops over the
(temperature, supply, bias) points inside it (alterparam + reset), printing one
`R <tag> key=value ...` line per point, parsed by `parse`.
"""
from __future__ import annotations

import os
import re
from concurrent.futures import ThreadPoolExecutor

from .. import spice
from .. import library
from ..cells.lsdl import dyn_trees
from ..char.boolfn import Expr

ROOT = spice.ROOT
# the run folder (flattened models, one folder per deck): each caller names its
# own below build/ (margins: <out>/work, size: --work, tests: a tmp_path)
WORK = None
MAX_PROCS = int(os.environ.get("OCSEL_LSDL_PROCS", "3"))   # the machine is shared with builds
CLOAD = 5e-15          # load on Q_N (about an inv_4 input plus wire)
PERIOD = 2e-9          # 500 MHz, 50 % duty
SLEW = 40e-12          # clock and input edges (0-100 %)
# ngspice's default gmin (1e-12 S across every junction) is a pA-level leak of
# its own, larger than the real device leakage below 25 C: it would pull a
# floating dyn to mid-rail within a millisecond.  Keep it far below leakage.
GMIN = 1e-15

FORMS = {"m": "minder", "k": "keeper"}     # the lsdl family's `form` parameter


def _bench_cell(cell):
    """inputs (the trees' gates: the cell's data ports), form, the latch
    function f (Q_N = !f: the cell's next_state), and per dynamic node its
    tree function (`trees`: that node falls in an evaluate exactly when its
    function is 1) and its label (`labels`: dyn, or dyn1, dyn2)."""
    s = library.spec(cell)
    ins = s.data
    fx = Expr(s.seq["next_state"])
    trees = tuple(Expr(t) for t in dyn_trees(s.param))
    labels = ("dyn",) if len(trees) == 1 else tuple(f"dyn{k + 1}" for k in range(len(trees)))
    return dict(inputs=ins, form=FORMS[s.param["form"]], fn=lambda v, fx=fx: int(bool(fx(v))),
                trees=tuple((lambda v, t=t: int(bool(t(v)))) for t in trees), labels=labels)


def op_bias(cell: str) -> float:
    """The cell's operating bias as VPWR - VBIAS (V), from its bias port's level."""
    s = library.spec(cell)
    if len(s.bias_pins) != 1:
        raise KeyError(f"{cell!r} is not an LSDL latch with one bias pin")
    return -s.bias[s.bias_pins[0]]


CELLS = {c: _bench_cell(c) for c in library.lsdl_cells()}
FEEDBACK = {"minder": ("XMIND_B", "XMIND_G"), "keeper": ("XKEEP_R", "XKEEP_F")}


def cell_path(cell: str) -> str:
    return os.path.join(ROOT, "cells", cell, f"{cell}.spice")


def load(cell: str, path: str | None = None, sizes: dict | None = None,
         flavour: str = "lvt", drop=(), rename: str | None = None,
         expose=None) -> str:
    """Subckt text of `cell` (from `path`, default cells/<cell>/<cell>.spice) with
    device sizes overridden ({'XFOOT': (w, l)} or {'XFOOT': w}), the tree flavour
    set ('lvt' -> nfet_01v8_lvt, 'svt' -> nfet_01v8 on every XEVAL_*), devices in
    `drop` removed, the subckt renamed to `rename` if given, and the internal
    node(s) `expose` (a name or a tuple) appended to the port list of `.subckt <cell>` (so a bench can
    probe it or inject into it whatever it is called: extracted netlists have
    no `dyn`).  A bare `.end` (extracted netlists end with one) is dropped.
    Size overrides and the flavour apply by device name, i.e. to the hand
    schematics only."""
    with open(path or cell_path(cell)) as f:
        lines = f.read().splitlines()
    lines = [ln for ln in lines if ln.strip().lower() != ".end"]
    for node in dyns(expose):
        _expose(lines, cell, node, path or cell_path(cell))
    sizes = dict(sizes or {})
    out, seen = [], set()
    for ln in lines:
        t = ln.split()
        name = t[0] if t else ""
        if name in drop:
            seen.add(name)
            continue
        if name.startswith("XEVAL_"):
            model = "sky130_fd_pr__nfet_01v8_lvt" if flavour == "lvt" else "sky130_fd_pr__nfet_01v8"
            ln = re.sub(r"sky130_fd_pr__nfet_01v8(_lvt)?\b", model, ln)
        if name in sizes:
            seen.add(name)
            v = sizes[name]
            w, l = (v if isinstance(v, tuple) else (v, None))
            ln = re.sub(r"\bw=[0-9.e+-]+", f"w={w:.3f}", ln)
            if l is not None:
                ln = re.sub(r"\bl=[0-9.e+-]+", f"l={l:.3f}", ln)
        if rename and t[:1] == [".subckt"]:
            ln = ln.replace(t[1], rename, 1)
        out.append(ln)
    missing = (set(sizes) | set(drop)) - seen
    if missing:
        raise SystemExit(f"{cell}: no devices {sorted(missing)}")
    return "\n".join(out) + "\n"


def _expose(lines, cell, node, src):
    for i, ln in enumerate(lines):
        t = ln.split()
        if len(t) >= 2 and t[0].lower() == ".subckt" and t[1] == cell:
            j = i
            while j + 1 < len(lines) and lines[j + 1].startswith("+"):
                j += 1
            body = []
            for ln2 in lines[j + 1:]:
                if ln2.split()[:1] and ln2.split()[0].lower() == ".ends":
                    break
                body.append(ln2)
            if not any(node in ln2.split() for ln2 in body if not ln2.startswith("*")):
                raise SystemExit(f"{src}: no node '{node}' in .subckt {cell} (give it with --node CELL:dyn=NAME)")
            ports = " ".join(ln2 for ln2 in lines[i:j + 1]).split()
            if node in ports:
                raise SystemExit(f"{src}: '{node}' is already a port of {cell}")
            lines[j] = lines[j] + " " + node
            return
    raise SystemExit(f"{src}: no '.subckt {cell}'")


DYNP = "dynp"          # top-level node the exposed (first) dynamic node is wired to


def dynp(j: int) -> str:
    """Top-level node of the cell's dynamic node j (0: DYNP, 1: dynp2, ...)."""
    return DYNP if j == 0 else f"{DYNP}{j + 1}"


def dyns(dyn) -> tuple:
    """The dynamic nodes' netlist names as a tuple (dyn: None, a name, or a
    sequence of names in node order)."""
    if not dyn:
        return ()
    return (dyn,) if isinstance(dyn, str) else tuple(dyn)


def dut(cell, path=None, dyn="dyn", **load_kw):
    """(subckt text, instance line) of the device under test; with `dyn` given
    (a name or a tuple of names in node order), each such internal node is
    exposed as an extra port wired to node dynp(j)."""
    names = dyns(dyn)
    sub = load(cell, path, expose=names, **load_kw)
    inst = _instance(cell, path)
    if names:
        inst = inst.replace(f" {cell}\n", " " + " ".join(dynp(j) for j in range(len(names))) + f" {cell}\n")
    return sub, inst


def devices(cell: str, path: str | None = None) -> dict:
    """Device name -> (model, w, l) of a cell file."""
    d = {}
    with open(path or cell_path(cell)) as f:
        for ln in f:
            t = ln.split()
            if t and t[0].startswith("X"):
                kv = dict(x.split("=") for x in t if "=" in x)
                d[t[0]] = (t[5].replace("sky130_fd_pr__", ""), float(kv["w"]), float(kv["l"]))
    return d


def work() -> str:
    if not WORK:
        raise RuntimeError("ocsel.lsdl.bench.WORK is not set: the caller names its run folder")
    return WORK


def _models(section: str) -> str:
    return spice.flatten_models(section, work())


def _instance(cell: str, path: str | None) -> str:
    ports = spice.subckt_ports(path or cell_path(cell), cell)
    s = library.spec(cell)
    # the deck's nodes by port role: clock clk, bias vbias, the output q_n
    (bias,), (out,) = s.bias_pins, s.outputs
    m = {"VGND": "0", "VNB": "0", "VPWR": "vpwr", "VPB": "vpwr", out: "q_n", s.clock: "clk", bias: "vbias"}
    for p in ports:
        m.setdefault(p, "in_" + p.lower())
    return f"Xdut {' '.join(m[p] for p in ports)} {cell}\n"


def _pwl(times_values) -> str:
    pts = " ".join(f"{t!r} {v}" for t, v in times_values)
    return f"PWL({pts})"


def _header(section, body, inst, vdd, vb, extra=""):
    return (f"* LSDL bench\n.include \"{_models(section)}\"\n"
            f".option gmin={GMIN!r}\n"
            f".param vdd={vdd!r} vb={vb!r}\n{body}\n"
            "Vvpwr vpwr 0 {vdd}\nVvbias vbias 0 {vb}\n"
            f"{extra}{inst}")


def parse(stdout: str) -> list:
    """R lines -> list of dicts (values float where possible)."""
    rows = []
    for ln in stdout.splitlines():
        if not ln.startswith("R "):
            continue
        d = {}
        for kv in ln.split()[1:]:
            k, _, v = kv.partition("=")
            try:
                d[k] = float(v)
            except ValueError:
                d[k] = v
        rows.append(d)
    return rows


def vectors(cell: str) -> list:
    """Input vectors per cycle, covering every output transition and both
    held states (held-low output after a 3-transition evaluate: the glitch case)."""
    ins = CELLS[cell]["inputs"]
    if len(ins) == 1:
        seq = [0, 1, 1, 0, 0, 1, 0, 1, 1]
        return [{"A": a} for a in seq]
    if len(ins) == 2:
        # every vector, both transitions into and out of A&B=1
        seq = [(0, 0), (1, 1), (1, 1), (1, 0), (1, 1), (0, 1), (0, 0), (1, 1), (0, 0), (1, 0), (0, 1)]
        return [{"A": a, "B": b} for a, b in seq]
    # three inputs (the complex-output latches: trees A-B and C): every vector,
    # each tree evaluating alone and both together, after and before each other
    seq = [(0, 0, 0), (1, 1, 1), (1, 1, 1), (1, 1, 0), (0, 0, 1), (0, 0, 1), (1, 0, 0), (0, 1, 1),
           (1, 1, 1), (0, 0, 0), (0, 1, 0), (1, 1, 0), (1, 0, 1), (0, 0, 0)]
    return [dict(zip(ins, v)) for v in seq]


def _points(points):
    """points: list of (temp, vdd, vb, tag[, extra control lines]) -> control
    prologue per point (the extra lines run after the reset, e.g. `alter`s)."""
    for pt in points:
        temp, vdd, vb, tag = pt[:4]
        extra = pt[4] if len(pt) > 4 else ""
        yield temp, vdd, vb, tag, (f"alterparam vdd={vdd!r}\nalterparam vb={vb!r}\nreset\n"
                                    f"option temp={temp}\n" + (extra + "\n" if extra else ""))


def cycle_sources(ins, vec, series_dc=False) -> list:
    """Input PWL sources (each input changes 0.2 ns into the precharge phase of
    its cycle) and the 50 % duty clock of PERIOD.  With series_dc every input
    and the clock get a series DC source `vdc_<name>` (0 V) that a control
    block can `alter` to force a static state for an `op`."""
    T, n = PERIOD, len(vec)
    src = []
    for p in ins:
        pts = [(0.0, f"{{vdd*{vec[0][p]}}}")]
        for k in range(1, n):
            if vec[k][p] != vec[k - 1][p]:
                t0 = k * T + 0.2e-9
                pts += [(t0, f"{{vdd*{vec[k-1][p]}}}"), (t0 + SLEW, f"{{vdd*{vec[k][p]}}}")]
        nd = f"in_{p.lower()}"
        if series_dc:
            src.append(f"V{p.lower()} {nd} s_{p.lower()} {_pwl(pts)}")
            src.append(f"Vdc_{p.lower()} s_{p.lower()} 0 DC 0")
        else:
            src.append(f"V{p.lower()} {nd} 0 {_pwl(pts)}")
    clk = f"PULSE(0 {{vdd}} {T/2!r} {SLEW!r} {SLEW!r} {T/2 - SLEW!r} {T!r})"
    if series_dc:
        src += [f"Vclk clk s_clk {clk}", "Vdc_clk s_clk 0 DC 0"]
    else:
        src.append(f"Vclk clk 0 {clk}")
    src.append(f"Cl q_n 0 {CLOAD!r}")
    return src


def cycle_meas(cell, vec, vdd, dyn="dyn"):
    """Control lines measuring every cycle k >= 1 of a cycle_sources run and
    the names they define: q<k>/h<k> (Q_N at the end of evaluate / of the next
    precharge), dfall<k>/drise<k> (CLK->Q_N where Q_N moves, -1 if it does
    not), g<k> (glitch of a held Q_N, fraction of VDD), pre<k> (CLK fall -> dyn
    at 0.9 VDD after dyn fell; only with dyn; pre<k>_<j> for node j > 0 of
    several), qvdd (supply charge)."""
    fn, trees = CELLS[cell]["fn"], CELLS[cell]["trees"]
    names_dyn = dyns(dyn)
    T, n = PERIOD, len(vec)
    tstop = (n + 0.5) * T
    h = vdd / 2
    ctl, names = [], []
    for k in range(1, n):
        te = k * T + T / 2               # rising CLK (start of the edge)
        exp = 1 - fn(vec[k])             # Q_N = !f
        prev = 1 - fn(vec[k - 1])
        ctl.append(f"meas tran q{k} FIND v(q_n) AT={te + T/2 - 0.05e-9!r}")
        ctl.append(f"meas tran h{k} FIND v(q_n) AT={te + T - 0.05e-9!r}")
        names += [f"q{k}", f"h{k}"]
        if exp != prev:
            d = "dfall" if exp == 0 else "drise"
            ctl.append(f"let {d}{k}=-1")
            ctl.append(f"meas tran {d}{k} TRIG v(clk) VAL={h!r} TD={te - 0.1e-9!r} RISE=1 "
                       f"TARG v(q_n) VAL={h!r} TD={te - 0.1e-9!r} {'FALL' if exp == 0 else 'RISE'}=1")
            names.append(f"{d}{k}")
        else:
            mm = "MAX" if exp == 0 else "MIN"
            ctl.append(f"meas tran gx{k} {mm} v(q_n) FROM={te!r} TO={te + T!r}")
            ctl.append(f"let g{k} = {'gx%d/%r' % (k, vdd) if exp == 0 else '(%r-gx%d)/%r' % (vdd, k, vdd)}")
            names.append(f"g{k}")
        for j in range(len(names_dyn)):
            if not trees[j](vec[k]):
                continue
            # node j fell: time to precharge it again
            tf, pk = te + T / 2, f"pre{k}" + (f"_{j}" if j else "")
            ctl.append(f"let {pk}=-1")
            ctl.append(f"meas tran {pk} TRIG v(clk) VAL={h!r} TD={tf - 0.1e-9!r} FALL=1 "
                       f"TARG v({dynp(j)}) VAL={0.9*vdd!r} TD={tf - 0.1e-9!r} RISE=1")
            names.append(pk)
    ctl.append(f"meas tran qvdd INTEG i(vvpwr) FROM={T/2!r} TO={tstop!r}")
    names.append("qvdd")
    return ctl, names


def function_deck(cell, section, points, path=None, vec=None, dyn="dyn", extra="", **load_kw) -> str:
    """Clocked transient over `vectors(cell)`; per point prints, per cycle k,
    q<k> (Q_N sampled at the end of evaluate), h<k> (at the end of the next
    precharge), the CLK->Q_N delays dfall<k>/drise<k> where Q_N moves, the
    glitch g<k> (fraction of VDD) where Q_N stays, and the supply charge.
    `vec`: input vectors per cycle (default `vectors(cell)`); `dyn`: the
    dynamic node's name in the netlist (None: no precharge measurement);
    `extra`: more netlist lines (e.g. a current source into DYNP)."""
    vec = vec or vectors(cell)
    ins = CELLS[cell]["inputs"]
    tstop = (len(vec) + 0.5) * PERIOD
    src = cycle_sources(ins, vec)
    sub, inst = dut(cell, path, dyn, **load_kw)
    deck = _header(section, sub + "\n".join(src), inst, 1.8, 0.0, extra=extra)
    ctl = [".control", "set noaskquit"]
    for temp, vdd, vb, tag, pro in _points(points):
        ctl.append(pro)
        ctl.append(f"tran 2p {tstop!r}")
        m, names = cycle_meas(cell, vec, vdd, dyn)
        ctl += m
        ctl.append("echo \"R " + f"tag={tag} temp={temp} vdd={vdd} vb={vb} "
                   + " ".join(f"{x}=$&{x}" for x in names) + "\"")
    ctl += ["quit", ".endc", ".end"]
    return deck + "\n".join(ctl) + "\n"


def check_function(cell, row, vec=None) -> list:
    """Failures of a function_deck row: Q_N must be within 10 % of the expected
    rail at the end of every evaluate and every following precharge."""
    vec, fn = vec or vectors(cell), CELLS[cell]["fn"]
    bad = []
    vdd = row["vdd"]
    for k in range(1, len(vec)):
        exp = (1 - fn(vec[k])) * vdd
        for key in (f"q{k}", f"h{k}"):
            v = row.get(key)
            if not isinstance(v, float) or abs(v - exp) > 0.1 * vdd:
                bad.append(f"{key}={v} want {exp:.2f}")
    return bad


def summarize(cell, row, vec=None) -> dict:
    """dfall (3-transition: CLK->Q_N falling), drise (2-transition), glitch (worst
    excursion of a held Q_N, fraction of VDD), precharge (CLK fall -> dyn at 0.9 VDD),
    energy (supply energy over the whole vector run)."""
    df = [v for k, v in row.items() if k.startswith("dfall") and isinstance(v, float)]
    dr = [v for k, v in row.items() if k.startswith("drise") and isinstance(v, float)]
    g = [v for k, v in row.items() if re.fullmatch(r"g\d+", k) and isinstance(v, float)]
    pre = [v for k, v in row.items() if k.startswith("pre") and isinstance(v, float)]
    return dict(fail=check_function(cell, row, vec),
                dfall=max(df) if df and min(df) > 0 else float("nan"),
                drise=max(dr) if dr and min(dr) > 0 else float("nan"),
                glitch=max(g) if g else float("nan"),
                precharge=max(pre) if pre and min(pre) > 0 else float("nan"),
                energy=-row.get("qvdd", float("nan")) * row["vdd"])


def hold_deck(cell, section, points, tmax=1e-3, vec=None, path=None, dyn="dyn", **load_kw) -> str:
    """Clock stopped high after one rising edge with the tree off (`vec`, default
    all inputs 0): hold = time until Q_N falls through VDD/2 (-1: held to tmax);
    also dyn at tmax."""
    ins = CELLS[cell]["inputs"]
    vec = vec or {p: 0 for p in ins}
    src = [f"V{p.lower()} in_{p.lower()} 0 {{vdd*{vec[p]}}}" for p in ins]
    src.append(f"Vclk clk 0 PWL(0 0 1e-9 0 {1e-9 + SLEW!r} {{vdd}})")
    src.append(f"Cl q_n 0 {CLOAD!r}")
    sub, inst = dut(cell, path, dyn, **load_kw)
    deck = _header(section, sub + "\n".join(src), inst, 1.8, 0.0)
    ctl = [".control", "set noaskquit"]
    for temp, vdd, vb, tag, pro in _points(points):
        ctl.append(pro)
        ctl.append(f"tran 1n {tmax!r} 0 {tmax/200!r}")
        ctl.append("let dynend=-1\nlet dynmin=-1")
        ctl.append("meas tran q0 FIND v(q_n) AT=3e-9")
        ctl.append("let hold=-1")
        ctl.append(f"meas tran hold WHEN v(q_n)={vdd/2!r} TD=2e-9 FALL=1")
        extra = ""
        for j in range(len(dyns(dyn))):
            sfx = str(j + 1) if j else ""
            if j:
                ctl.append(f"let dynend{sfx}=-1\nlet dynmin{sfx}=-1")
                extra += f" dynend{sfx}=$&dynend{sfx} dynmin{sfx}=$&dynmin{sfx}"
            ctl.append(f"meas tran dynend{sfx} FIND v({dynp(j)}) AT={tmax*0.999!r}")
            ctl.append(f"meas tran dynmin{sfx} MIN v({dynp(j)}) FROM=2e-9 TO={tmax!r}")
        ctl.append("echo \"R " + f"tag={tag} temp={temp} vdd={vdd} vb={vb} tmax={tmax!r} "
                   "q0=$&q0 hold=$&hold dynend=$&dynend dynmin=$&dynmin" + extra + "\"")
    ctl += ["quit", ".endc", ".end"]
    return deck + "\n".join(ctl) + "\n"


def dc_deck(cell, section, points, vec=None, step=0.01, path=None, dyn="dyn", **load_kw) -> str:
    """Static (clock stopped high, `vec` (default all inputs 0), infinite time)
    operating point of the dynamic nodes and Q_N against VBIAS swept 0..VDD;
    per point prints the highest bias at which every dynamic node whose tree is
    off in `vec` stays >= 0.9 VDD (`vbmax`, -1 if none) and the first node and
    Q_N at bias 0 and VDD.  With dyn=None the criterion is Q_N >= 0.9 VDD
    instead (dyn_* print -1).  `vb` of the points is ignored."""
    ins = CELLS[cell]["inputs"]
    vec = vec or {p: 0 for p in ins}
    src = [f"V{p.lower()} in_{p.lower()} 0 {{vdd*{vec[p]}}}" for p in ins]
    src.append("Vclk clk 0 {vdd}")
    sub, inst = dut(cell, path, dyn, **load_kw)
    held = [j for j in range(len(dyns(dyn))) if not CELLS[cell]["trees"][j](vec)]
    if dyn and not held:
        raise ValueError(f"{cell}: every tree is on at {vec}: no dynamic node to hold")
    ns = ".nodeset v(q_n)=1.8" + "".join(f" v({dynp(j)})=1.8" for j in held) + "\n"
    deck = _header(section, sub + "\n".join(src), inst, 1.8, 0.0, extra=ns)
    ctl = [".control", "set noaskquit"]
    for temp, vdd, vb, tag, pro in _points(points):
        ctl.append(pro)
        ctl.append(f"dc vvbias 0 {vdd!r} {step!r}")
        ctl.append("let ok = " + (" & ".join(f"(v({dynp(j)}) ge {0.9*vdd!r})" for j in held)
                                  if dyn else f"v(q_n) ge {0.9*vdd!r}"))
        ctl.append("let vbmax = -1")
        ctl.append("let j = 0")
        ctl.append("while j < length(ok)")
        ctl.append("  if ok[j] > 0.5")
        ctl.append("    let vbmax = v(vbias)[j]")
        ctl.append("  end")
        ctl.append("  let j = j + 1")
        ctl.append("end")
        ctl.append("let n1 = length(ok) - 1")
        ctl.append(f"let dyn0 = {'v(%s)[0]' % dynp(held[0]) if dyn else '-1'}")
        ctl.append(f"let dyn1 = {'v(%s)[n1]' % dynp(held[0]) if dyn else '-1'}")
        ctl.append("let qn0 = v(q_n)[0]")
        ctl.append("let qn1 = v(q_n)[n1]")
        ctl.append("echo \"R " + f"tag={tag} temp={temp} vdd={vdd} "
                   "vbmax=$&vbmax dyn_b0=$&dyn0 dyn_bvdd=$&dyn1 qn_b0=$&qn0 qn_bvdd=$&qn1\"")
    ctl += ["quit", ".endc", ".end"]
    return deck + "\n".join(ctl) + "\n"


def response_vector(cell, node=0) -> dict:
    """The input vector that discharges dynamic node `node` alone: its tree's
    inputs 1, every other input 0 (one tree: all inputs 1)."""
    pins = set(Expr(dyn_trees(library.spec(cell).param)[node]).pins)
    v = {p: int(p in pins) for p in CELLS[cell]["inputs"]}
    trees = CELLS[cell]["trees"]
    if not trees[node](v) or any(t(v) for j, t in enumerate(trees) if j != node):
        raise ValueError(f"{cell}: no vector discharges node {node} alone")
    return v


def response_deck(cell, section, points, path=None, dyn="dyn", node=0, **load_kw) -> str:
    """Minder response of dynamic node `node`: CLK high, its tree on and every
    other tree off (response_vector) so that node alone is low; supply current
    at VBIAS = 0 and VBIAS = VDD (op).  A working minder: ratio >> 10; a
    minder whose gate does not follow VBIAS: ratio ~ 1."""
    ins = CELLS[cell]["inputs"]
    vec = response_vector(cell, node)
    src = [f"V{p.lower()} in_{p.lower()} 0 {{vdd*{vec[p]}}}" for p in ins]
    src.append("Vclk clk 0 {vdd}")
    sub, inst = dut(cell, path, dyn, **load_kw)
    deck = _header(section, sub + "\n".join(src), inst, 1.8, 0.0,
                   extra=".option rshunt=1e12\n")
    ctl = [".control", "set noaskquit"]
    for temp, vdd, vb, tag, pro in _points(points):
        ctl.append(pro)
        for part, v in (("b0", 0.0), ("bvdd", vdd)):
            ctl.append(f"alter vvbias dc={v!r}")
            ctl.append("op")
            ctl.append("let i = -i(vvpwr)")
            ctl.append(f"let d = {'v(%s)' % dynp(node) if dyns(dyn) else '-1'}")
            ctl.append("echo \"R " + f"tag={tag} part={part} temp={temp} vdd={vdd} i=$&i dyn=$&d\"")
    ctl += ["quit", ".endc", ".end"]
    return deck + "\n".join(ctl) + "\n"


def responses(rows) -> dict:
    """response_deck rows -> tag -> {i_b0, i_bvdd, ratio, dyn_b0}."""
    out = {}
    for r in rows:
        d = out.setdefault(r["tag"], {})
        d["i_" + r["part"]] = r["i"]
        d["dyn_" + r["part"]] = r["dyn"]
    for d in out.values():
        d["ratio"] = d["i_b0"] / d["i_bvdd"]
    return out


def run_decks(jobs, workers=MAX_PROCS) -> list:
    """jobs: list of (name, deck) -> list of parsed rows per job (same order)."""
    def one(job):
        name, deck = job
        return parse(spice.run(deck, os.path.join(work(), "runs", name), name="deck"))
    with ThreadPoolExecutor(max_workers=workers) as ex:
        return list(ex.map(one, jobs))


def device_deck(section, points) -> str:
    """On and off current of 1/0.15 um nfet_01v8, nfet_01v8_lvt, pfet_01v8
    (|Vgs| = |Vds| = VDD and Vgs = 0): which device each section makes fast or leaky."""
    body = ("Vd d 0 {vdd}\nVg g 0 {vdd}\nVdp dp 0 0\nVgp gp 0 0\n"
            "Xn d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
            "Vd2 d2 0 {vdd}\nXl d2 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n"
            "Xp dp gp vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
            "Vdo do 0 {vdd}\nXno do 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
            "Vdl dl 0 {vdd}\nXlo dl 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n"
            "Vdq dq 0 0\nXpo dq vpwr vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15\n")
    deck = _header(section, body, "", 1.8, 0.0)
    ctl = [".control", "set noaskquit"]
    for temp, vdd, vb, tag, pro in _points(points):
        ctl.append(pro)
        ctl.append("op")
        ctl.append("let inon = -i(vd)\nlet ilon = -i(vd2)\nlet ipon = i(vdp)\n"
                   "let inoff = -i(vdo)\nlet iloff = -i(vdl)\nlet ipoff = i(vdq)")
        ctl.append("echo \"R " + f"tag={tag} temp={temp} vdd={vdd} "
                   "ion_n=$&inon ion_lvt=$&ilon ion_p=$&ipon ioff_n=$&inoff ioff_lvt=$&iloff ioff_p=$&ipoff\"")
    ctl += ["quit", ".endc", ".end"]
    return deck + "\n".join(ctl) + "\n"


# ---- decks of the margin benches (python -m ocsel.studies.lsdl_margins) --------------

SETTLE = 10e-9          # long-evaluate dyn checks start this long after the clock edge


def long_eval_deck(cell, section, points, tlong, vec=None, path=None, dyn="dyn", **load_kw) -> str:
    """A cycle with every input 1 (Q_N low, out_b high: the next evaluate then
    pulls out_b down and couples dyn down, the worst start for a hold), its
    precharge, then an evaluate phase `tlong` long with the tree off (`vec`,
    default all inputs 0), then two ordinary cycles of PERIOD: the first with
    `vec` (Q_N must stay high), the second with every input 1 (Q_N must fall:
    the latch still evaluates after the long hold).
    Per point: qflip (first time Q_N crosses VDD/2 away from its expected
    level !f(vec) (falls; rises where f(vec) = 1, a complex-output latch with
    one tree on), seconds after the start of the long evaluate; compare with
    tlong), and per watched dynamic node (every node whose tree is off in
    `vec`; suffix _<j> for node j): dyndrop (first time it falls through 0.9
    VDD from SETTLE into the evaluate on, ditto; negative: never; only with
    dyn), dynrec (first time it rises through 0.9 VDD after the edge: the end
    of the coupling dip; ditto), dynmin over the long evaluate from SETTLE on,
    dynend; q1 (Q_N at its end), qa / qb (Q_N at the end of the two cycles)."""
    ins = CELLS[cell]["inputs"]
    vec = vec or {p: 0 for p in ins}
    low = CELLS[cell]["fn"](vec)           # Q_N expected low through the long evaluate
    watched = [j for j in range(len(dyns(dyn))) if not CELLS[cell]["trees"][j](vec)]
    T = PERIOD
    tp = 1e-9                              # rising CLK of the all-1 cycle
    t0 = tp + T                            # rising CLK of the long evaluate
    t1 = t0 + SLEW + tlong                 # its falling edge
    t2, t3, t4, t5 = t1 + T / 2, t1 + T, t1 + 1.5 * T, t1 + 2 * T
    clk = [(0.0, 0), (tp, 0), (tp + SLEW, "{vdd}"), (tp + T / 2, "{vdd}"), (tp + T / 2 + SLEW, 0),
           (t0, 0), (t0 + SLEW, "{vdd}"), (t1, "{vdd}"), (t1 + SLEW, 0),
           (t2, 0), (t2 + SLEW, "{vdd}"), (t3, "{vdd}"), (t3 + SLEW, 0),
           (t4, 0), (t4 + SLEW, "{vdd}"), (t5, "{vdd}"), (t5 + SLEW, 0)]
    tv = tp + T / 2 + 0.2e-9               # inputs go to `vec` in the precharge before the long evaluate
    tin = t3 + T / 4                       # inputs go to 1 in the second cycle's precharge
    src = [f"V{p.lower()} in_{p.lower()} 0 "
           + _pwl([(0.0, "{vdd}"), (tv, "{vdd}"), (tv + SLEW, f"{{vdd*{vec[p]}}}"),
                   (tin, f"{{vdd*{vec[p]}}}"), (tin + SLEW, "{vdd}")])
           for p in ins]
    src.append(f"Vclk clk 0 {_pwl(clk)}")
    src.append(f"Cl q_n 0 {CLOAD!r}")
    sub, inst = dut(cell, path, dyn, **load_kw)
    deck = _header(section, sub + "\n".join(src), inst, 1.8, 0.0)
    tend = t5 + T / 2
    ctl = [".control", "set noaskquit"]
    for temp, vdd, vb, tag, pro in _points(points):
        ctl.append(pro)
        ctl.append(f"tran 1p {tend!r} 0 {min(tlong / 200, 20e-9)!r}")
        ctl.append("let qf=-1")
        # Q_N crossing away from its expected level; when it is low from the
        # all-1 cycle on (f(vec) = 1), from SETTLE on (the clock edge's glitch)
        ctl.append(f"meas tran qf WHEN v(q_n)={vdd/2!r} TD={t0 + (SETTLE if low else 0)!r} "
                   f"{'RISE' if low else 'FALL'}=1")
        ctl.append(f"let qflip = qf - {t0 + SLEW / 2!r}")
        dnames = []
        for j in watched:   # from SETTLE on: the first ns is charge sharing and clock coupling
            x, sfx = dynp(j), (f"_{j}" if j else "")
            ctl.append(f"let dd{sfx}=-1\nlet dynmin{sfx}=-1\nlet dyndrop{sfx}=-1\nlet dynend{sfx}=-1\n"
                       f"let dynrec{sfx}=-1\nlet dr{sfx}=-1")
            ctl.append(f"meas tran dd{sfx} WHEN v({x})={0.9*vdd!r} TD={t0 + SETTLE!r} FALL=1")
            ctl.append(f"let dyndrop{sfx} = dd{sfx} - {t0 + SLEW / 2!r}")
            ctl.append(f"meas tran dynmin{sfx} MIN v({x}) FROM={t0 + SETTLE!r} TO={t1!r}")
            ctl.append(f"meas tran dynend{sfx} FIND v({x}) AT={t1 - 1e-12!r}")
            ctl.append(f"meas tran dr{sfx} WHEN v({x})={0.9*vdd!r} TD={t0 + 2 * SLEW!r} RISE=1")
            ctl.append(f"let dynrec{sfx} = dr{sfx} - {t0 + SLEW / 2!r}")
            dnames += [f"{k}{sfx}" for k in ("dyndrop", "dynrec", "dynmin", "dynend")]
        if not watched:
            ctl.append("let dynmin=-1\nlet dyndrop=-1\nlet dynend=-1\nlet dynrec=-1")
            dnames = ["dyndrop", "dynrec", "dynmin", "dynend"]
        ctl.append(f"meas tran q1 FIND v(q_n) AT={t1 - 1e-12!r}")
        ctl.append(f"meas tran qa FIND v(q_n) AT={t4 - 0.05e-9!r}")
        ctl.append(f"meas tran qb FIND v(q_n) AT={tend - 0.05e-9!r}")
        ctl.append("echo \"R " + f"tag={tag} temp={temp} vdd={vdd} vb={vb} tlong={tlong!r} qflip=$&qflip "
                   + " ".join(f"{k}=$&{k}" for k in dnames) + " q1=$&q1 qa=$&qa qb=$&qb\"")
    ctl += ["quit", ".endc", ".end"]
    return deck + "\n".join(ctl) + "\n"


def mc_deck(cell, section_mm, temp, vdd, vb, n, seed, vec, hold_vecs, path=None, dyn="dyn",
            **load_kw) -> str:
    """Mismatch Monte Carlo in one ngspice process: `setseed seed`, then per
    sample a `reset` (fresh per-instance draw of the `<section>_mm` models) and,
    on that same draw: the clocked run over `vec` with the feedback off
    (bias VDD, part=off) and at bias `vb` (part=op), then per vector of
    `hold_vecs` the static hold at `vb` (clock forced high, op: every dynamic
    node (dyn, dyn_1, ...) and Q_N; part=hold<i>)."""
    ins = CELLS[cell]["inputs"]
    tstop = (len(vec) + 0.5) * PERIOD
    src = cycle_sources(ins, vec, series_dc=True)
    sub, inst = dut(cell, path, dyn, **load_kw)
    ns = f".nodeset v(q_n)={vdd!r}" + "".join(f" v({dynp(j)})={vdd!r}" for j in range(len(dyns(dyn)))) + "\n"
    deck = _header(section_mm, sub + "\n".join(src), inst, vdd, vdd, extra=ns)
    m, names = cycle_meas(cell, vec, vdd, dyn)
    ctl = [".control", "set noaskquit", f"setseed {int(seed)}",
           "let k = 0", f"while k < {int(n)}", "reset", f"option temp={temp}"]
    for part, b in (("off", vdd), ("op", vb)):
        ctl.append(f"alter vvbias dc={b!r}")
        ctl.append(f"tran 2p {tstop!r}")
        ctl += m
        ctl.append("echo \"R " + f"part={part} k=$&k " + " ".join(f"{x}=$&{x}" for x in names) + "\"")
    ctl.append(f"alter vdc_clk dc={vdd!r}")
    for i, hv in enumerate(hold_vecs):
        for p in ins:
            ctl.append(f"alter vdc_{p.lower()} dc={vdd * hv[p] - vdd * vec[0][p]!r}")
        ctl.append("op")
        ctl.append(f"let hd = {'v(%s)' % DYNP if dyn else '-1'}")
        ctl.append("let hq = v(q_n)")
        more = ""
        for j in range(1, len(dyns(dyn))):
            ctl.append(f"let hd_{j} = v({dynp(j)})")
            more += f" dyn_{j}=$&hd_{j}"
        ctl.append("echo \"R " + f"part=hold{i} k=$&k dyn=$&hd{more} qn=$&hq\"")
    ctl += [f"alter vdc_clk dc=0"] + [f"alter vdc_{p.lower()} dc=0" for p in ins]
    ctl += ["let k = k + 1", "end", "quit", ".endc", ".end"]
    return deck + "\n".join(ctl) + "\n"


def inject_dc_deck(cell, section, points, currents, vec=None, path=None, dyn="dyn", node=0,
                   **load_kw) -> str:
    """Clock stopped high, tree off (`vec`), bias per point, an ideal current
    `I` from VPWR into dynamic node `node` (index in node order); op per
    current of `currents`: prints that node (dyn) and Q_N (keeper-strength
    bench, hold side)."""
    if not dyn:
        raise SystemExit(f"{cell}: the current-injection bench needs the dynamic node (--node)")
    ins = CELLS[cell]["inputs"]
    vec = vec or {p: 0 for p in ins}
    src = [f"V{p.lower()} in_{p.lower()} 0 {{vdd*{vec[p]}}}" for p in ins]
    src.append("Vclk clk 0 {vdd}")
    src.append(f"Iinj vpwr {dynp(node)} DC 0")
    sub, inst = dut(cell, path, dyn, **load_kw)
    held = [j for j in range(len(dyns(dyn))) if not CELLS[cell]["trees"][j](vec)]
    deck = _header(section, sub + "\n".join(src), inst, 1.8, 0.0,
                   extra=".nodeset v(q_n)=1.8" + "".join(f" v({dynp(j)})=1.8" for j in held) + "\n")
    ctl = [".control", "set noaskquit"]
    for temp, vdd, vb, tag, pro in _points(points):
        ctl.append(pro)
        for j, i in enumerate(currents):
            ctl.append(f"alter iinj dc={i!r}")
            ctl.append("op")
            ctl.append(f"let d = v({dynp(node)})")
            ctl.append("let q = v(q_n)")
            ctl.append("echo \"R " + f"tag={tag} temp={temp} vdd={vdd} vb={vb} j={j} i={i!r} dyn=$&d qn=$&q\"")
    ctl += ["quit", ".endc", ".end"]
    return deck + "\n".join(ctl) + "\n"


PULSE_TD = 0.5e-9       # clock edge offset inside the slot
PULSE_PHASE = 1.0e-9    # the other phase after the pulse: half the 2 ns clock


def pulse_slot(tw: float) -> float:
    """One cycle of the pulse-width bench: PULSE_TD, the pulse, PULSE_PHASE."""
    return PULSE_TD + tw + PULSE_PHASE


def pulse_deck(cell, section, points, widths, mode, vec=None, path=None, dyn="dyn", **load_kw) -> str:
    """Minimum clock pulse width.  Cycles of pulse_slot(tw): the pulse under
    test starts PULSE_TD into the slot and has width `tw` at 50 % of VDD (flat
    top tw - SLEW, SLEW edges, so tw >= SLEW); the other phase after it is
    PULSE_PHASE whatever tw is, so a longer pulse never shortens it:
      mode 'high': CLK low, rising PULSE_TD into the slot, high for tw (the
                   evaluate pulse); inputs change at the start of the slot
                   (setup PULSE_TD); Q_N sampled at the end of the slot (held);
      mode 'low':  CLK high, falling PULSE_TD into the slot, low for tw (the
                   precharge pulse); inputs change at the 50 % point of the
                   falling edge; Q_N sampled at the end of the slot (evaluated).
    Per point and width: q<k> for every cycle k >= 1."""
    vec = vec or vectors(cell)
    ins = CELLS[cell]["inputs"]
    n = len(vec)
    slot = f"({PULSE_TD!r}+tw+{PULSE_PHASE!r})"      # pulse_slot(tw) as a deck expression
    src = []
    for p in ins:
        pts = [("0", f"{{vdd*{vec[0][p]}}}")]
        for k in range(1, n):
            if vec[k][p] != vec[k - 1][p]:
                off = 0.05e-9 if mode == "high" else PULSE_TD + SLEW / 2
                pts += [(f"{{{k}*{slot}+{off!r}}}", f"{{vdd*{vec[k-1][p]}}}"),
                        (f"{{{k}*{slot}+{off + SLEW!r}}}", f"{{vdd*{vec[k][p]}}}")]
        src.append(f"V{p.lower()} in_{p.lower()} 0 PWL(" + " ".join(f"{t} {v}" for t, v in pts) + ")")
    if mode == "high":
        src.append(f"Vclk clk 0 PULSE(0 {{vdd}} {PULSE_TD!r} {SLEW!r} {SLEW!r} {{tw-{SLEW!r}}} {{{slot}}})")
    elif mode == "low":
        # starts high: cycle 0 evaluates with the precharge of the initial state
        src.append(f"Vclk clk 0 PULSE({{vdd}} 0 {PULSE_TD!r} {SLEW!r} {SLEW!r} {{tw-{SLEW!r}}} {{{slot}}})")
    else:
        raise ValueError(mode)
    src.append(f"Cl q_n 0 {CLOAD!r}")
    src.append(".param tw=1e-9")
    sub, inst = dut(cell, path, dyn, **load_kw)
    deck = _header(section, sub + "\n".join(src), inst, 1.8, 0.0,
                   extra=(".ic v(q_n)=1.8" + "".join(f" v({dynp(j)})=1.8" for j in range(len(dyns(dyn))))
                          + "\n") if mode == "low" else "")
    ctl = [".control", "set noaskquit"]
    for temp, vdd, vb, tag, pro in _points(points):
        for w in widths:
            ctl.append(pro.replace("reset\n", f"alterparam tw={w!r}\nreset\n"))
            S = pulse_slot(w)
            ctl.append(f"tran 2p {n * S!r}")
            names = []
            for k in range(1, n):
                ctl.append(f"meas tran q{k} FIND v(q_n) AT={(k + 1) * S - 0.03e-9!r}")
                names.append(f"q{k}")
            ctl.append("echo \"R " + f"tag={tag} temp={temp} vdd={vdd} vb={vb} tw={w!r} "
                       + " ".join(f"{x}=$&{x}" for x in names) + "\"")
    ctl += ["quit", ".endc", ".end"]
    return deck + "\n".join(ctl) + "\n"
