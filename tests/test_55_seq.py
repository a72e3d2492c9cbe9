"""Liberty of the flip-flop and the tie cells (issue 3): OpenSTA reads it and times
a path through the flop with our setup/hold/pulse-width tables, one arc of each
cell re-simulates within 10 % at a point drawn with a fixed seed, and the
characterizer refuses netlists that do not do what the library says.

Every check is also run on a damaged input to show that it fails.
Needs `sta` and `ngspice` on PATH.

The lib under test: $OCSEL_TEST_SEQ_LIB if set, else the first of lib/ and
build/lib/ ocsel__tt_025C_1v80.lib that holds the flop and both tie cells,
else one characterized here into build/char/test55/ (about 30 s on 8 cores;
reused while its netlists and ocsel/char/ are unchanged).  The flop's netlist
is build/ext/ocsel__dfxtp_1/ocsel__dfxtp_1.rc.spice when it exists, else the
hand schematic cells/ocsel__dfxtp_1/ocsel__dfxtp_1.spice.
"""
from __future__ import annotations

import hashlib
import json
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import input_env, scale_tables
from schematic_edits import damaged

TIER = "liberty"      # tests/tiers.py

REPO = Path(__file__).resolve().parents[1]
PY = sys.executable
CHAR_DAMAGES = REPO / "tests" / "cases" / "char" / "damages.toml"   # edits of hand schematics
FLOP, HI, LO = "ocsel__dfxtp_1", "ocsel__tiehi_1", "ocsel__tielo_1"
CELLS = ("ocsel__inv_1", FLOP, HI, LO)
CORNER = "tt_025C_1v80"
LIBNAME = f"ocsel__{CORNER}"
SEED = 55                 # the flop's resim point (test_resim_flop_at_a_random_point)


def need_tool(t):
    if shutil.which(t) is None:
        pytest.skip(f"{t} not on PATH")


def netlist(cell):
    ext = REPO / "build" / "ext" / cell / f"{cell}.rc.spice"
    if ext.exists():
        return ext
    sch = REPO / "cells" / cell / f"{cell}.spice"
    if cell != "ocsel__inv_1" and sch.exists():
        return sch
    pytest.skip(f"no netlist for {cell} (run make views)")


def run_mod(mod, *args, timeout=300):
    return subprocess.run([PY, "-m", mod, *map(str, args)], cwd=REPO,
                          capture_output=True, text=True, timeout=timeout)


def lib_cells(path):
    return re.findall(r'^\s*cell \("([^"]+)"\)', Path(path).read_text(), re.M)


def _stamp():
    h = hashlib.sha1()
    for c in CELLS:
        p = netlist(c)
        h.update(f"{c}={p}\n".encode() + p.read_bytes())
    for f in sorted((REPO / "ocsel" / "char").glob("*.py")):
        h.update(f.name.encode() + f.read_bytes())
    return h.hexdigest()


@pytest.fixture(scope="session")
def seqlib():
    need_tool("ngspice")
    env = input_env("OCSEL_TEST_SEQ_LIB")
    if env:
        return Path(env).resolve()
    for cand in (REPO / "lib" / f"{LIBNAME}.lib", REPO / "build" / "lib" / f"{LIBNAME}.lib"):
        if cand.exists() and set(CELLS) <= set(lib_cells(cand)):
            return cand
    work = REPO / "build" / "char" / "test55"
    out = work / f"{LIBNAME}.lib"
    stamp = work / "stamp.json"
    key = _stamp()
    if out.exists() and stamp.exists() and json.loads(stamp.read_text()).get("key") == key:
        return out
    args = ["--cells", ",".join(CELLS), "--corner-name", CORNER, "--out", out,
            "--work", work, "--netlist", ",".join(f"{c}={netlist(c)}" for c in CELLS)]
    miss = [c for c in CELLS if not (REPO / "build" / "gds" / f"{c}.gds").exists()]
    if miss:       # area is not under test here
        args += ["--area", ",".join(f"{c}=0" for c in miss)]
    p = run_mod("ocsel.char", *args, timeout=600)
    assert p.returncode == 0, p.stdout + p.stderr
    stamp.write_text(json.dumps({"key": key}))
    return out


def damage(src, dst, fn):
    t = Path(src).read_text()
    t2 = fn(t)
    assert t2 != t, "damage did not change the file"
    Path(dst).write_text(t2)
    return dst


def cell_text(t, cell):
    """(start, end) of a cell group in the lib text."""
    a = t.index(f'cell ("{cell}")')
    b = t.find("\n    cell (", a + 1)
    return a, (len(t) if b < 0 else b)


def in_cell(cell, fn):
    def f(t):
        a, b = cell_text(t, cell)
        return t[:a] + fn(t[a:b]) + t[b:]
    return f


# ---------------------------------------------------------------------------
# OpenSTA

TOP_V = """module top (clk, din, dout, hi, lo);
  input clk, din;
  output dout, hi, lo;
  wire q1, n1, q2;
  ocsel__dfxtp_1 r1 (.CLK(clk), .D(din), .Q(q1));
  ocsel__inv_1 u1 (.A(q1), .Y(n1));
  ocsel__dfxtp_1 r2 (.CLK(clk), .D(n1), .Q(q2));
  ocsel__inv_1 u2 (.A(q2), .Y(dout));
  ocsel__tiehi_1 t1 (.HI(hi));
  ocsel__tielo_1 t0 (.LO(lo));
endmodule
"""


def sta(lib, tmp_path, body):
    (tmp_path / "top.v").write_text(TOP_V)
    tcl = tmp_path / "t.tcl"
    tcl.write_text(f"read_liberty {lib}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
                   + body)
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)],
                       capture_output=True, text=True, timeout=60)
    return p.returncode, p.stdout + p.stderr


def problems(out):
    return [ln for ln in out.splitlines() if re.search(r"\b(warning|error)\b", ln, re.I)]


# the D pin of r1 is driven by the din port with slew 0.5 and the clock has slew
# 0.5: the checks read exactly entry [1][1] of our 3x3 tables (index 0.01, 0.5, 1.5)
CHECKS = """create_clock -name clk -period 5.0 [get_ports clk]
set_clock_transition 0.5 [get_clocks clk]
set_input_transition 0.5 [get_ports din]
set_input_delay 0.2 -clock clk [get_ports din]
set_output_delay 0.2 -clock clk [get_ports dout]
set_load 0.002 [all_outputs]
report_checks -path_delay max -to [get_pins r1/D] -digits 6
report_checks -path_delay min -to [get_pins r1/D] -digits 6
report_checks -path_delay max -from [get_pins r1/CLK] -to [get_pins r2/D] -digits 6
report_check_types -min_pulse_width -verbose -digits 6
"""


def table(lib_text, cell, pin, group_type, table_name):
    """Values of table_name in pin's timing group of timing_type group_type."""
    a, b = cell_text(lib_text, cell)
    t = lib_text[a:b]
    p = t.index(f'pin ("{pin}")')
    g = t.index(f'timing_type : "{group_type}"', p)
    i = t.index(f"{table_name} (", g)
    v = t.index("values(", i) + len("values(")
    rows = t[v:t.index(");", v)].split("\\\n")
    return [[float(x) for x in r.strip().strip(",").strip().strip('"').split(",")] for r in rows]


def sta_numbers(out):
    def grab(label):
        return [float(m.group(1)) for m in
                re.finditer(rf"^\s*(-?\d+\.\d+)\s+-?\d+\.\d+\s+{label}\s*$", out, re.M)]
    width = [float(m.group(1)) for m in
             re.finditer(r"^\s*(-?\d+\.\d+)\s+required pulse width", out, re.M)]
    return grab("library setup time"), grab("library hold time"), width


def test_sta_times_the_flop_with_our_tables(seqlib, tmp_path):
    need_tool("sta")
    rc, out = sta(seqlib, tmp_path, CHECKS)
    assert rc == 0, out
    assert not problems(out), "\n".join(problems(out))
    assert "Startpoint: r1 (rising edge-triggered flip-flop clocked by clk)" in out, out
    assert "Endpoint: r2 (rising edge-triggered flip-flop clocked by clk)" in out, out
    setup, hold, width = sta_numbers(out)
    t = Path(seqlib).read_text()
    su = [table(t, FLOP, "D", "setup_rising", n)[1][1] for n in ("rise_constraint",
                                                                 "fall_constraint")]
    ho = [table(t, FLOP, "D", "hold_rising", n)[1][1] for n in ("rise_constraint",
                                                                "fall_constraint")]
    mpw = [table(t, FLOP, "CLK", "min_pulse_width", n)[0][1] for n in ("rise_constraint",
                                                                      "fall_constraint")]
    # (clock slew 0.5, D slew 0.5) = entry [1][1]: sta's library setup time at
    # r1/D (shown as -setup in the required-time sum) is one of our two entries,
    # so is its hold time; the clock pulse width check uses our entry at slew 0.5
    assert setup and any(abs(-setup[0] - x) < 2e-6 for x in su), (setup, su, out)
    assert hold and any(abs(hold[0] - x) < 2e-6 for x in ho), (hold, ho, out)
    assert width and any(abs(width[0] - x) < 2e-6 for x in mpw), (width, mpw, out)

    # damaged: one setup row a value short -> sta warns
    def short_row(x):
        i = x.index('timing_type : "setup_rising"')
        v = x.index("values(", i) + len("values(")
        e = x.index(", ", v)
        return x[:v] + '"' + x[e + 2:]
    bad = damage(seqlib, tmp_path / "short.lib", in_cell(FLOP, short_row))
    rc, out2 = sta(bad, tmp_path, CHECKS)
    assert problems(out2), f"sta accepted a short setup table row:\n{out2}"
    # damaged: setup and hold tables shifted by +0.123 ns -> sta reports other times
    bad = damage(seqlib, tmp_path / "shift.lib",
                 in_cell(FLOP, scale_tables(["rise_constraint", "fall_constraint"], add=0.123)))
    rc, out3 = sta(bad, tmp_path, CHECKS)
    assert not problems(out3), out3
    s3, h3, w3 = sta_numbers(out3)
    assert not any(abs(-s3[0] - x) < 2e-6 for x in su), (s3, su)
    assert any(abs(-s3[0] - (x + 0.123)) < 2e-6 for x in su), (s3, su)
    assert not any(abs(h3[0] - x) < 2e-6 for x in ho), (h3, ho)
    assert not any(abs(w3[0] - x) < 2e-6 for x in mpw), (w3, mpw)


def test_sta_reports_the_flop_and_ties(seqlib, tmp_path):
    need_tool("sta")
    rc, out = sta(seqlib, tmp_path, "".join(
        f"report_lib_cell {LIBNAME}/{c}\n" for c in (FLOP, HI, LO)))
    assert rc == 0 and not problems(out), out
    for want in ("Reg Clk to Q", "setup", "hold", "width", "IQ internal",
                 "HI output function=1", "LO output function=0"):
        assert want in out, (want, out)
    # the tie cells have no timing arcs
    tie = out[out.index(f"Cell {HI}"):]
    assert "Timing arcs" not in tie, tie
    # damaged: a tie with a timing arc (a Liberty error: no related pin exists)
    bad = damage(seqlib, tmp_path / "tiearc.lib", in_cell(HI, lambda x: x.replace(
        'function : "1";', 'function : "1";\n            timing () {\n'
        '                related_pin : "A";\n            }', 1)))
    rc, out2 = sta(bad, tmp_path, f"report_lib_cell {LIBNAME}/{HI}\n")
    assert problems(out2), out2


# ---------------------------------------------------------------------------
# re-simulation of one arc per cell at a point the test picks

def resim(lib, cell, *extra, work):
    return run_mod("ocsel.char.resim", lib, cell, "--netlist", netlist(cell),
                   "--work", work, *extra)


def test_resim_flop_at_a_random_point(seqlib, tmp_path):
    # a fixed seed; OCSEL_TEST_SEED picks another point by hand (never read under CI=true)
    seed = int(input_env("OCSEL_TEST_SEED") or SEED)
    rng = random.Random(seed)
    point = f"{rng.randrange(7)},{rng.randrange(7)}"
    cons = f"{rng.randrange(3)},{rng.randrange(3)},{rng.randrange(2)}"
    p = resim(seqlib, FLOP, "--point", point, "--cons", cons, work=tmp_path / "w")
    msg = f"(OCSEL_TEST_SEED={seed})\n" + p.stdout + p.stderr
    assert p.returncode == 0, msg
    assert "resim: PASS" in p.stdout, msg
    for name in ("cell_rise", "cell_fall", "setup_rising", "hold_rising"):
        assert re.search(rf"ok\s+{name}", p.stdout), msg
    # damaged: CLK->Q delays x0.5 and constraints +0.1 ns (a cheap point)
    bad = damage(seqlib, tmp_path / "bad.lib", in_cell(FLOP, lambda x: scale_tables(
        ["rise_constraint", "fall_constraint"], add=0.1)(
        scale_tables(["cell_rise", "cell_fall"], k=0.5)(x))))
    p = resim(bad, FLOP, "--point", "0,0", "--cons", "0,0,1", work=tmp_path / "w")
    assert p.returncode == 1, p.stdout + p.stderr
    for name in ("cell_rise", "cell_fall", "setup_rising", "hold_rising"):
        assert re.search(rf"FAIL\s+{name}", p.stdout), (name, p.stdout)


@pytest.mark.parametrize("cell", [HI, LO])
def test_resim_tie(seqlib, tmp_path, cell):
    p = resim(seqlib, cell, work=tmp_path / "w")
    assert p.returncode == 0 and "resim: PASS" in p.stdout, p.stdout + p.stderr
    # damaged lib: leakage raised by 1 nW
    bad = damage(seqlib, tmp_path / "leak.lib", in_cell(cell, lambda x: re.sub(
        r"cell_leakage_power : (\S+);",
        lambda m: f"cell_leakage_power : {float(m.group(1)) + 1:.10f};", x)))
    p = resim(bad, cell, work=tmp_path / "w")
    assert p.returncode == 1 and re.search(r"FAIL\s+cell_leakage_power", p.stdout), \
        p.stdout + p.stderr
    # damaged lib: the constant swapped
    bad = damage(seqlib, tmp_path / "fn.lib", in_cell(cell, lambda x: re.sub(
        r'function : "([01])"', lambda m: f'function : "{1 - int(m.group(1))}"', x)))
    p = resim(bad, cell, work=tmp_path / "w")
    assert p.returncode != 0 and "Liberty function" in p.stderr, p.stdout + p.stderr


# ---------------------------------------------------------------------------
# the characterizer refuses netlists that contradict the library

def test_characterizer_refuses_wrong_netlists(tmp_path):
    need_tool("ngspice")
    from ocsel import spice
    from ocsel.char import combinational, sequential, specs
    section, temp, vdd = spice.CORNERS[CORNER]
    work = str(tmp_path / "w")
    models = spice.flatten_models(section, work)
    # the real flop passes one CLK->Q transient ...
    good = sequential.SeqPlan(FLOP, specs.get(FLOP), None, models, section, temp, vdd, work,
                       netlist=str(netlist(FLOP)))
    r = good.arc_job(combinational.SLEW_INDEX[0], [good.loads["Q"][0]], "good").run()
    assert r[0]["arc"]["rise"]["delay"] > 0 and r[0]["arc"]["fall"]["delay"] > 0
    # ... the flop with Q = !D does not
    bad = sequential.SeqPlan(FLOP, specs.get(FLOP), None, models, section, temp, vdd, work,
                      netlist=damaged("inverted_q", tmp_path, CHAR_DAMAGES))
    with pytest.raises(RuntimeError, match=r"Q is at .* V at the end of window .*wrong side of 50 %"):
        bad.arc_job(combinational.SLEW_INDEX[0], [bad.loads["Q"][0]], "bad").run()
    # a tie cell's DC output must be its constant
    for nl, ok in ((netlist(HI), True), (damaged("gives_0", tmp_path, CHAR_DAMAGES), False)):
        plan = combinational.CellPlan(HI, specs.get(HI), None, models, section, temp, vdd, work,
                              netlist=str(nl))
        (_k, job), = plan.jobs()
        res = job.run()
        if ok:
            plan.assemble({("leak",): res}, 0.0)
        else:
            with pytest.raises(RuntimeError, match="function '1' says"):
                plan.assemble({("leak",): res}, 0.0)


# ---------------------------------------------------------------------------
# the probes' ngspice pipe: bounded by counts; a hang guard that is never retried

RC_DECK = """* rc
R1 a b 1k
C1 b 0 1p
V1 a 0 pulse(0 1 1n 0.1n 0.1n 5n 10n)
.end
"""


def test_pipe_stops_an_analysis_at_its_point_limit(tmp_path):
    """`stop after` ends an analysis at max_points accepted time points: the command
    fails as AnalysisFailed (which a probe retries with another step), the process
    goes on, and an analysis within the limit runs through."""
    need_tool("ngspice")
    from ocsel import spice
    from ocsel.char.pipe import AnalysisFailed, NgPipe
    with NgPipe(RC_DECK, str(tmp_path / "p"), max_points=300) as ng:
        with pytest.raises(AnalysisFailed, match="limit of 300 time points"):
            ng.cmd("tran 1p 10n 0 1p")           # 1 ps max step over 10 ns: > 10000 points
        ng.cmd("destroy all")
        out = ng.cmd("tran 0.1n 10n 0 0.1n\nmeas tran pt_t50 when v(b)=0.5 rise=1\ndestroy all")
        assert 1.6e-9 < spice.results(out, "pt_")["pt_t50"] < 1.9e-9, out    # 1n + 0.05n + RC ln2


def test_pipe_hang_is_loud_and_never_retried(tmp_path):
    """A process that never answers trips the hang guard: NgspiceHang, which is no
    AnalysisFailed (so no probe retries it), and the process is killed."""
    from ocsel.char.pipe import AnalysisFailed, NgPipe, NgspiceHang
    assert not issubclass(NgspiceHang, AnalysisFailed) and not issubclass(AnalysisFailed, NgspiceHang)
    silent = tmp_path / "silent_ngspice"
    silent.write_text("#!/bin/sh\nexec sleep 3600\n")     # reads nothing, answers nothing
    silent.chmod(0o755)
    (tmp_path / "p").mkdir()
    with pytest.raises(NgspiceHang, match="no answer in 1 s .*not retried"):
        NgPipe(RC_DECK, str(tmp_path / "p"), ngspice=str(silent), hang_guard_s=1)
    assert "killed (hang guard)" in (tmp_path / "p" / "deck.log").read_text()
