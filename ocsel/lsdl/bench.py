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

ROOT = spice.ROOT
WORK = os.environ.get("OCSEL_LSDL_WORK", "/tmp/ocsel_lsdl")
MAX_PROCS = 3          # the machine is shared with builds
CLOAD = 5e-15          # load on Q_N (about an inv_4 input plus wire)
PERIOD = 2e-9          # 500 MHz, 50 % duty
SLEW = 40e-12          # clock and input edges (0-100 %)
# ngspice's default gmin (1e-12 S across every junction) is a pA-level leak of
# its own, larger than the real device leakage below 25 C: it would pull a
# floating dyn to mid-rail within a millisecond.  Keep it far below leakage.
GMIN = 1e-15

CELLS = {
    "ocsel__lsdlinvm_1": dict(inputs=("A",), form="minder", fn=lambda v: v["A"]),
    "ocsel__lsdlnand2m_1": dict(inputs=("A", "B"), form="minder", fn=lambda v: v["A"] & v["B"]),
    "ocsel__lsdlinvk_1": dict(inputs=("A",), form="keeper", fn=lambda v: v["A"]),
}
FEEDBACK = {"minder": ("XMIND_B", "XMIND_G"), "keeper": ("XKEEP_R", "XKEEP_F")}


def cell_path(cell: str) -> str:
    return os.path.join(ROOT, "cells", cell, f"{cell}.spice")


def load(cell: str, path: str | None = None, sizes: dict | None = None,
         flavour: str = "lvt", drop=(), rename: str | None = None,
         expose: str | None = None) -> str:
    """Subckt text of `cell` (from `path`, default cells/<cell>/<cell>.spice) with
    device sizes overridden ({'XFOOT': (w, l)} or {'XFOOT': w}), the tree flavour
    set ('lvt' -> nfet_01v8_lvt, 'svt' -> nfet_01v8 on every XEVAL_*), devices in
    `drop` removed, the subckt renamed to `rename` if given, and the internal
    node `expose` appended to the port list of `.subckt <cell>` (so a bench can
    probe it or inject into it whatever it is called: extracted netlists have
    no `dyn`).  A bare `.end` (extracted netlists end with one) is dropped.
    Size overrides and the flavour apply by device name, i.e. to the hand
    schematics only."""
    with open(path or cell_path(cell)) as f:
        lines = f.read().splitlines()
    lines = [ln for ln in lines if ln.strip().lower() != ".end"]
    if expose:
        _expose(lines, cell, expose, path or cell_path(cell))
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
                raise SystemExit(f"{src}: no node '{node}' in .subckt {cell} (give it with --node dyn=NAME)")
            ports = " ".join(ln2 for ln2 in lines[i:j + 1]).split()
            if node in ports:
                raise SystemExit(f"{src}: '{node}' is already a port of {cell}")
            lines[j] = lines[j] + " " + node
            return
    raise SystemExit(f"{src}: no '.subckt {cell}'")


DYNP = "dynp"          # top-level node the exposed dynamic node is wired to


def dut(cell, path=None, dyn="dyn", **load_kw):
    """(subckt text, instance line) of the device under test; with `dyn` given,
    that internal node is exposed as an extra port wired to node DYNP."""
    sub = load(cell, path, expose=dyn, **load_kw)
    inst = _instance(cell, path)
    if dyn:
        inst = inst.replace(f" {cell}\n", f" {DYNP} {cell}\n")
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


def _models(section: str) -> str:
    return spice.flatten_models(section, WORK)


def _instance(cell: str, path: str | None) -> str:
    ports = spice.subckt_ports(path or cell_path(cell), cell)
    m = {"VGND": "0", "VNB": "0", "VPWR": "vpwr", "VPB": "vpwr", "Q_N": "q_n",
         "CLK": "clk", "VBIAS": "vbias"}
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
    # two inputs: every vector, both transitions into and out of A&B=1
    seq = [(0, 0), (1, 1), (1, 1), (1, 0), (1, 1), (0, 1), (0, 0), (1, 1), (0, 0), (1, 0), (0, 1)]
    return [{"A": a, "B": b} for a, b in seq]


def _points(points):
    """points: list of (temp, vdd, vb, tag) -> control prologue per point."""
    for temp, vdd, vb, tag in points:
        yield temp, vdd, vb, tag, (f"alterparam vdd={vdd!r}\nalterparam vb={vb!r}\nreset\n"
                                    f"option temp={temp}\n")


def function_deck(cell, section, points, path=None, vec=None, dyn="dyn", **load_kw) -> str:
    """Clocked transient over `vectors(cell)`; per point prints, per cycle k,
    q<k> (Q_N sampled at the end of evaluate), h<k> (at the end of the next
    precharge), the CLK->Q_N delays dfall<k>/drise<k> where Q_N moves, the
    glitch g<k> (fraction of VDD) where Q_N stays, and the supply charge.
    `vec`: input vectors per cycle (default `vectors(cell)`); `dyn`: the
    dynamic node's name in the netlist (None: no precharge measurement)."""
    vec = vec or vectors(cell)
    ins = CELLS[cell]["inputs"]
    fn = CELLS[cell]["fn"]
    T, n = PERIOD, len(vec)
    tstop = (n + 0.5) * T
    src = []
    for p in ins:
        pts = [(0.0, f"{{vdd*{vec[0][p]}}}")]
        for k in range(1, n):
            if vec[k][p] != vec[k - 1][p]:
                t0 = k * T + 0.2e-9
                pts += [(t0, f"{{vdd*{vec[k-1][p]}}}"), (t0 + SLEW, f"{{vdd*{vec[k][p]}}}")]
        src.append(f"V{p.lower()} in_{p.lower()} 0 {_pwl(pts)}")
    src.append(f"Vclk clk 0 PULSE(0 {{vdd}} {T/2!r} {SLEW!r} {SLEW!r} {T/2 - SLEW!r} {T!r})")
    src.append(f"Cl q_n 0 {CLOAD!r}")
    sub, inst = dut(cell, path, dyn, **load_kw)
    deck = _header(section, sub + "\n".join(src), inst, 1.8, 0.0)
    ctl = [".control", "set noaskquit"]
    for temp, vdd, vb, tag, pro in _points(points):
        ctl.append(pro)
        ctl.append(f"tran 2p {tstop!r}")
        h = vdd / 2
        names = []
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
            if fn(vec[k]) and dyn:           # dyn fell: time to precharge it again
                tf = te + T / 2
                ctl.append(f"let pre{k}=-1")
                ctl.append(f"meas tran pre{k} TRIG v(clk) VAL={h!r} TD={tf - 0.1e-9!r} FALL=1 "
                           f"TARG v({DYNP}) VAL={0.9*vdd!r} TD={tf - 0.1e-9!r} RISE=1")
                names.append(f"pre{k}")
        ctl.append(f"meas tran qvdd INTEG i(vvpwr) FROM={T/2!r} TO={tstop!r}")
        names.append("qvdd")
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
        if dyn:
            ctl.append(f"meas tran dynend FIND v({DYNP}) AT={tmax*0.999!r}")
            ctl.append(f"meas tran dynmin MIN v({DYNP}) FROM=2e-9 TO={tmax!r}")
        ctl.append("echo \"R " + f"tag={tag} temp={temp} vdd={vdd} vb={vb} tmax={tmax!r} "
                   "q0=$&q0 hold=$&hold dynend=$&dynend dynmin=$&dynmin\"")
    ctl += ["quit", ".endc", ".end"]
    return deck + "\n".join(ctl) + "\n"


def dc_deck(cell, section, points, vec=None, step=0.01, path=None, dyn="dyn", **load_kw) -> str:
    """Static (clock stopped high, tree off, infinite time) operating point of dyn
    and Q_N against VBIAS swept 0..VDD; per point prints the highest bias at which
    dyn stays >= 0.9 VDD (`vbmax`, -1 if none) and dyn/Q_N at bias 0 and VDD.
    With dyn=None the criterion is Q_N >= 0.9 VDD instead (dyn_* print -1).
    `vb` of the points is ignored."""
    ins = CELLS[cell]["inputs"]
    vec = vec or {p: 0 for p in ins}
    src = [f"V{p.lower()} in_{p.lower()} 0 {{vdd*{vec[p]}}}" for p in ins]
    src.append("Vclk clk 0 {vdd}")
    sub, inst = dut(cell, path, dyn, **load_kw)
    probe = f"v({DYNP})" if dyn else "v(q_n)"
    ns = f".nodeset v(q_n)=1.8{f' v({DYNP})=1.8' if dyn else ''}\n"
    deck = _header(section, sub + "\n".join(src), inst, 1.8, 0.0, extra=ns)
    ctl = [".control", "set noaskquit"]
    for temp, vdd, vb, tag, pro in _points(points):
        ctl.append(pro)
        ctl.append(f"dc vvbias 0 {vdd!r} {step!r}")
        ctl.append(f"let ok = {probe} ge {0.9*vdd!r}")
        ctl.append("let vbmax = -1")
        ctl.append("let j = 0")
        ctl.append("while j < length(ok)")
        ctl.append("  if ok[j] > 0.5")
        ctl.append("    let vbmax = v(vbias)[j]")
        ctl.append("  end")
        ctl.append("  let j = j + 1")
        ctl.append("end")
        ctl.append("let n1 = length(ok) - 1")
        ctl.append(f"let dyn0 = {'v(%s)[0]' % DYNP if dyn else '-1'}")
        ctl.append(f"let dyn1 = {'v(%s)[n1]' % DYNP if dyn else '-1'}")
        ctl.append("let qn0 = v(q_n)[0]")
        ctl.append("let qn1 = v(q_n)[n1]")
        ctl.append("echo \"R " + f"tag={tag} temp={temp} vdd={vdd} "
                   "vbmax=$&vbmax dyn_b0=$&dyn0 dyn_bvdd=$&dyn1 qn_b0=$&qn0 qn_bvdd=$&qn1\"")
    ctl += ["quit", ".endc", ".end"]
    return deck + "\n".join(ctl) + "\n"


def response_deck(cell, section, points, path=None, dyn="dyn", **load_kw) -> str:
    """Minder response: CLK high, tree on (all inputs 1) so dyn is low; supply
    current at VBIAS = 0 and VBIAS = VDD (op).  A working minder: ratio >> 10;
    a minder whose gate does not follow VBIAS: ratio ~ 1."""
    ins = CELLS[cell]["inputs"]
    src = [f"V{p.lower()} in_{p.lower()} 0 {{vdd}}" for p in ins]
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
            ctl.append(f"let d = {'v(%s)' % DYNP if dyn else '-1'}")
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
        return parse(spice.run(deck, os.path.join(WORK, "runs", name), name="deck"))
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
