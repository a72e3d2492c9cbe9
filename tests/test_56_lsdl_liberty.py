"""Clocked Liberty view of the LSDL latches (docs/lsdl_liberty.md): the view has
the groups OpenSTA needs (ff with next_state/clocked_on, CLK->Q_N rising_edge
arcs, setup_rising for every data pin, hold_rising for a falling input,
hold_falling for a rising one, min_pulse_width, the VBIAS capacitance), OpenSTA
times a path through each latch, and damaged netlists (tree or header device
removed, minder bias gate open) make characterization fail with a clear error.
Every check is also run on a damaged input to show that it fails.

The lib under test: $OCSEL_TEST_LSDL_LIB if set (never read under CI=true), else the committed
lib/ocsel_lsdl__tt_025C_1v80.lib (make lsdl-lib: extracted netlists, full
tables), else (OCSEL_TEST_LSDL_QUICK=1, or no committed file) one characterized
here with reduced tables (--quick, tt only) from the hand schematics into
build/char/test56/ (a few minutes with 3 ngspice processes; reused while the
schematics and ocsel/char/ are unchanged).  Needs ngspice, PDK_ROOT and (for
the STA tests) `sta`.
"""
from __future__ import annotations

import hashlib
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ocsel.library import lsdl_cells, lsdl_lib_cells

from conftest import input_env, scale_tables
from schematic_edits import damaged, declarations

TIER = "liberty"      # tests/tiers.py

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "lsdl"
CELLS = tuple(lsdl_lib_cells())  # library order: invm, nand2m, invk, invmsvt
CORNER = "tt_025C_1v80"
LIBNAME = f"ocsel_lsdl__{CORNER}"
BASE_LIB = REPO / "lib" / f"ocsel__{CORNER}.lib"
COMMITTED = REPO / "lib" / f"{LIBNAME}.lib"
JOBS = 3


def need_tool(t):
    if shutil.which(t) is None:
        pytest.skip(f"{t} not on PATH")


def schematic(cell):
    return REPO / "cells" / cell / f"{cell}.spice"


def _stamp():
    h = hashlib.sha1()
    for c in CELLS:
        h.update(c.encode() + schematic(c).read_bytes())
    for f in sorted((REPO / "ocsel" / "char").glob("*.py")):
        h.update(f.name.encode() + f.read_bytes())
    return h.hexdigest()


@pytest.fixture(scope="session")
def lsdl_lib():
    env = input_env("OCSEL_TEST_LSDL_LIB")
    if env:
        return Path(env).resolve()
    if COMMITTED.exists() and not input_env("OCSEL_TEST_LSDL_QUICK"):
        return COMMITTED
    need_tool("ngspice")
    work = REPO / "build" / "char" / "test56"
    out = work / f"{LIBNAME}.lib"
    stamp = work / "stamp.json"
    key = _stamp()
    if out.exists() and stamp.exists() and json.loads(stamp.read_text()).get("key") == key:
        return out
    raw = work / f"ocsel__{CORNER}.lib"
    p = subprocess.run(
        [sys.executable, "-m", "ocsel.char", "--cells", ",".join(CELLS), "--corner-name", CORNER,
         "--out", raw, "--work", work, "--jobs", str(JOBS), "--quick",
         "--netlist", ",".join(f"{c}={schematic(c)}" for c in CELLS),
         # area is not under test (no layout yet)
         "--area", ",".join(f"{c}=0" for c in CELLS)],
        cwd=REPO, capture_output=True, text=True, timeout=1200)
    assert p.returncode == 0, p.stdout + p.stderr
    p = subprocess.run([sys.executable, "-m", "ocsel.char.liberty", "merge", out, LIBNAME, raw],
                       cwd=REPO, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    stamp.write_text(json.dumps({"key": key}))
    return out


def damage(text, fn):
    t2 = fn(text)
    assert t2 != text, "damage did not change the text"
    return t2


def cell_span(t, cell):
    a = t.index(f'cell ("{cell}")')
    b = t.find("\n    cell (", a + 1)
    return a, (len(t) if b < 0 else b)


def in_cell(cell, fn):
    def f(t):
        a, b = cell_span(t, cell)
        return t[:a] + fn(t[a:b]) + t[b:]
    return f


def drop_group(kind):
    """Remove every timing group of timing_type `kind` (a damaged view)."""
    def f(t):
        out, pos = [], 0
        for m in re.finditer(r"\n\s*timing \(\) \{", t):
            if m.start() < pos:
                continue
            depth, i = 0, m.end() - 1
            while True:
                depth += {"{": 1, "}": -1}.get(t[i], 0)
                if depth == 0:
                    break
                i += 1
            if f'timing_type : "{kind}"' in t[m.start():i]:
                out.append(t[pos:m.start()])
                pos = i + 1
        return "".join(out) + t[pos:]
    return f


def _groups_of(t, kind):
    """[(start, end)] of the timing groups of timing_type `kind` in t."""
    spans = []
    for m in re.finditer(r"\n\s*timing \(\) \{", t):
        depth, i = 0, m.end() - 1
        while True:
            depth += {"{": 1, "}": -1}.get(t[i], 0)
            if depth == 0:
                break
            i += 1
        if f'timing_type : "{kind}"' in t[m.start():i]:
            spans.append((m.start(), i + 1))
    return spans


def _in_groups(kind, fn):
    def f(t):
        for a, b in reversed(_groups_of(t, kind)):
            t = t[:a] + fn(t[a:b]) + t[b:]
        return t
    return f


def drop_fall_constraint(kind):
    """Remove the fall_constraint tables of the `kind` groups."""
    return _in_groups(kind, lambda g: re.sub(r"\n\s*fall_constraint \([^)]*\) \{[^}]*\}", "",
                                             g))


def flip_fall_constraint(kind):
    """Make every value of the `kind` groups' fall_constraint tables positive."""
    def one(g):
        return re.sub(r"(fall_constraint \([^)]*\) \{[^}]*\})",
                      lambda m: re.sub(r"(?<=[\s\",])-(?=\d)", "", m.group(1)), g)
    return _in_groups(kind, one)


# ---------------------------------------------------------------------------
# the view's groups

def view_problems(text):
    """What the clocked view of every LSDL cell lacks (empty: complete)."""
    from ocsel.char import liberty, specs
    lib = liberty.parse(text)
    probs = []
    if f"library ({LIBNAME})" not in text.replace('"', ""):
        probs.append(f"library is not named {LIBNAME}")
    for cell in CELLS:
        info = specs.seq_info(specs.get(cell))
        cg = lib.sub("cell", cell)
        if len(cg) != 1:
            probs.append(f"{cell}: {len(cg)} cell groups")
            continue
        cg = cg[0]
        ff = cg.sub("ff")
        if len(ff) != 1 or tuple(ff[0].args) != ("IQ", "IQN") \
                or ff[0].attr("clocked_on") != "CLK" \
                or ff[0].attr("next_state") != info.next_state:
            probs.append(f"{cell}: ff group wrong or missing")
        pins = {p.args[0]: p for p in cg.sub("pin")}
        q = pins.get("Q_N")
        if q is None or q.attr("function") != "IQN":
            probs.append(f"{cell}: Q_N function is not IQN")
        else:
            arcs = [t for t in q.sub("timing") if t.attr("timing_type") == "rising_edge"
                    and t.attr("related_pin") == "CLK"]
            if len(arcs) != 1 or arcs[0].attr("timing_sense") != "non_unate" or not all(
                    arcs[0].sub(n) for n in ("cell_rise", "cell_fall", "rise_transition",
                                             "fall_transition")):
                probs.append(f"{cell}: no complete CLK->Q_N rising_edge arc")
        ck = pins.get("CLK")
        if ck is None or ck.attr("clock") != "true":
            probs.append(f"{cell}: CLK is not a clock pin")
        else:
            mpw = [t for t in ck.sub("timing") if t.attr("timing_type") == "min_pulse_width"]
            if len(mpw) != 1 or not (mpw[0].sub("rise_constraint")
                                     and mpw[0].sub("fall_constraint")):
                probs.append(f"{cell}: no min_pulse_width (high and low) on CLK")
        # data pins: setup both directions; hold: falling input to the rising
        # edge, rising input to the falling edge (domino)
        # with a minder (recharge) a falling input is held to the falling edge too
        want = {"setup_rising": ("rise_constraint", "fall_constraint"),
                "hold_rising": ("fall_constraint",),
                "hold_falling": ("rise_constraint",) + (("fall_constraint",)
                                                        if info.recharge else ())}
        for d in info.datas:
            g = pins.get(d)
            have = {} if g is None else {t.attr("timing_type"): t for t in g.sub("timing")}
            for tt, tabs in want.items():
                t = have.get(tt)
                if t is None or t.attr("related_pin") != "CLK" or not all(t.sub(x) for x in tabs):
                    probs.append(f"{cell}: pin {d} lacks {tt} {'/'.join(tabs)}")
            if "hold_rising" in have and have["hold_rising"].sub("rise_constraint"):
                probs.append(f"{cell}: pin {d} has a hold_rising rise_constraint (a rising "
                             "input is held to the falling edge)")
            hf = have.get("hold_falling")
            if hf is not None and info.recharge and hf.sub("fall_constraint"):
                vals = [float(x) for x in re.findall(
                    r"-?\d+\.?\d*(?:e-?\d+)?", " ".join(
                        " ".join(map(str, g.cattr("values") or [])) for g in
                        hf.sub("fall_constraint")))]
                if not vals or max(vals) >= 0:
                    probs.append(f"{cell}: pin {d} hold_falling fall_constraint not negative "
                                 "(a falling input may fall about the recharge time before "
                                 "CLK falls)")
            if hf is not None and not info.recharge and hf.sub("fall_constraint"):
                probs.append(f"{cell}: pin {d} has a hold_falling fall_constraint without a "
                             "minder")
        vb = pins.get("VBIAS")
        if vb is None or vb.attr("direction") != "input":
            probs.append(f"{cell}: no VBIAS input pin")
        else:
            if not float(vb.attr("capacitance", 0)) > 0:
                probs.append(f"{cell}: VBIAS has no capacitance")
            if vb.sub("timing") or vb.attr("clock") == "true":
                probs.append(f"{cell}: VBIAS has timing or is a clock")
    return probs


def test_view_groups(lsdl_lib):
    text = Path(lsdl_lib).read_text()
    assert view_problems(text) == []
    for cell, fn, what in [
            (CELLS[0], drop_group("hold_falling"), "lacks hold_falling"),
            (CELLS[1], drop_fall_constraint("hold_falling"),
             "lacks hold_falling rise_constraint/fall_constraint"),
            (CELLS[0], flip_fall_constraint("hold_falling"), "fall_constraint not negative"),
            (CELLS[0], lambda x: x, f"not named {LIBNAME}"),
            (CELLS[1], lambda x: x.replace('pin ("B")', 'pin ("BX")', 1), "pin B lacks setup"),
            (CELLS[2], lambda x: re.sub(r'(pin \("VBIAS"\) \{.*?capacitance : )\S+;',
                                        r"\g<1>0.0;", x, count=1, flags=re.S),
             "VBIAS has no capacitance"),
            (CELLS[0], lambda x: x.replace('next_state : "A"', 'next_state : "!A"'), "ff group"),
            (CELLS[1], drop_group("min_pulse_width"), "min_pulse_width"),
            (CELLS[2], lambda x: x.replace('timing_type : "rising_edge"',
                                           'timing_type : "combinational"'), "rising_edge arc")]:
        bad = (text.replace(f'library ("{LIBNAME}")', 'library ("ocsel__x")', 1)
               if what.startswith("not named") else damage(text, in_cell(cell, fn)))
        assert bad != text
        probs = view_problems(bad)
        assert any(what in p for p in probs), (cell, what, probs)


# ---------------------------------------------------------------------------
# OpenSTA: a path through each latch

def sta(libs, tmp_path, body):
    tcl = tmp_path / "t.tcl"
    tcl.write_text("".join(f"read_liberty {x}\n" for x in libs)
                   + f"read_verilog {CASES / 'lsdl_top.v'}\nlink_design lsdl_top\n"
                   + f"read_sdc {CASES / 'lsdl_top.sdc'}\n" + body)
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)],
                       capture_output=True, text=True, timeout=60)
    return p.returncode, p.stdout + p.stderr


def problems(out):
    return [ln for ln in out.splitlines() if re.search(r"\b(warning|error)\b", ln, re.I)]


REPORT = """puts "== check_setup"
check_setup -verbose -unconstrained_endpoints
puts "== end"
report_checks -path_delay max -to [get_pins {L}/{D}] -digits 4
report_checks -path_delay min -to [get_pins {L}/{D}] -digits 4
report_checks -path_delay max -through [get_pins {L}/Q_N] -digits 4
report_check_types -min_pulse_width -max_count 20 -digits 4
"""


@pytest.mark.parametrize("inst,cell,pin", [("l1", CELLS[0], "A"), ("l2", CELLS[1], "B"),
                                           ("l3", CELLS[2], "A")])
def test_sta_path_through_latch(lsdl_lib, tmp_path, inst, cell, pin):
    need_tool("sta")
    if not BASE_LIB.exists():
        pytest.skip(f"{BASE_LIB} missing")
    body = REPORT.format(L=inst, D=pin)
    rc, out = sta([BASE_LIB, lsdl_lib], tmp_path, body)
    assert rc == 0, out
    assert not problems(out), "\n".join(problems(out))
    ok_path(out, inst, pin)
    # damaged: the latch's setup groups removed -> no setup check at its pin
    bad = tmp_path / "nosetup.lib"
    bad.write_text(damage(Path(lsdl_lib).read_text(), in_cell(cell, drop_group("setup_rising"))))
    rc, out2 = sta([BASE_LIB, bad], tmp_path, body)
    with pytest.raises(AssertionError):
        ok_path(out2, inst, pin)
    # damaged: no min_pulse_width group -> no pulse width check on the latch clock
    bad.write_text(damage(Path(lsdl_lib).read_text(), in_cell(cell, drop_group("min_pulse_width"))))
    rc, out3 = sta([BASE_LIB, bad], tmp_path, body)
    with pytest.raises(AssertionError):
        ok_path(out3, inst, pin)


def ok_path(out, inst, pin):
    """A setup check at inst/pin, its hold check to the falling edge, the CLK->Q_N
    arc launching a path, pulse width checks of inst/CLK, no unconstrained pins."""
    chk = out[out.index("== check_setup"):out.index("== end")]
    assert f"{inst}/" not in chk, chk
    setup, hold, launch = (out.split("Startpoint:") + ["", "", ""])[1:4]
    edge = f"Endpoint: {inst} (rising edge-triggered flip-flop clocked by clk)"
    assert edge in setup and f"{inst}/{pin} (ocsel__lsdl" in setup, setup
    assert "library setup time" in setup, setup
    # hold of the rising input: to the falling clock edge (hold_falling)
    assert edge in hold and "library hold time" in hold, hold
    assert re.search(rf"v {inst}/CLK", hold) and "clock clk (fall edge)" in hold, hold
    # the latch launches: CLK -> Q_N arc
    assert launch.lstrip().startswith(f"{inst} (rising edge-triggered flip-flop"), launch
    assert re.search(rf"\^ {inst}/CLK .*\n.*[v^] {inst}/Q_N \(ocsel__lsdl", launch), launch
    for level in ("high", "low"):
        assert re.search(rf"^{inst}/CLK \({level}\)\s+\d+\.\d+\s+\d+\.\d+\s+\d+\.\d+ \(MET\)",
                         out, re.M), out


# ---------------------------------------------------------------------------
# damaged netlists: characterization fails with a clear error

@pytest.fixture(scope="module")
def case(tmp_path_factory):
    """The damaged netlist `name` of `cell` (tests/cases/lsdl/damages.toml),
    written into this module's own folder."""
    d = tmp_path_factory.mktemp("lsdl_damaged")

    def make(cell, name):
        assert declarations()[name]["cell"] == cell, (cell, name)
        return Path(damaged(name, d))
    return make


@pytest.fixture(scope="module")
def plan():
    need_tool("ngspice")
    from ocsel import spice
    from ocsel.char import sequential, specs
    section, temp, vdd = spice.CORNERS[CORNER]
    work = str(REPO / "build" / "char" / "test56" / "damaged")
    models = spice.flatten_models(section, work)

    def make(cell, netlist):
        return sequential.SeqPlan(cell, specs.get(cell), None, models, section, temp, vdd, work,
                           netlist=str(netlist))
    return make


def test_damaged_netlists_fail(plan, case):
    from ocsel.char import combinational, sequential
    cell = CELLS[0]
    good = plan(cell, schematic(cell))
    r = good.arc_job(combinational.SLEW_INDEX[0], [good.loads["Q_N"][0]], "t56_good").run()
    assert r[0]["arc"]["rise"]["delay"] > 0 and r[0]["arc"]["fall"]["delay"] > 0
    for name, q in (("no_tree", 0), ("no_header", 1)):
        bad = plan(cell, case(cell, name))
        with pytest.raises(RuntimeError, match=rf"Q_N .*(never crossed|wrong side of) 50 % "
                                               rf"(towards|\(want) {q}.*does not capture "
                                               r"next_state"):
            bad.arc_job(combinational.SLEW_INDEX[0], [bad.loads["Q_N"][0]], f"t56_{name}").run()
    # the minder bias gate left open (the case of test_85): VBIAS draws no charge
    bc = sequential.BiasCapJob(good.bench, good.info, "Q_N", good.loads["Q_N"][0],
                        good._dir("t56_bias_good")).run()
    assert bc["VBIAS"]["rise"] > sequential.BIAS_CAP_MIN and bc["VBIAS"]["fall"] > sequential.BIAS_CAP_MIN
    bad = plan(cell, case(cell, "gate_open"))
    with pytest.raises(RuntimeError, match="VBIAS draws almost no charge"):
        sequential.BiasCapJob(bad.bench, bad.info, "Q_N", bad.loads["Q_N"][0],
                       bad._dir("t56_bias_open")).run()


def test_hold_falling_probe(plan):
    """A rising input is harmless after the falling edge, not inside the high phase."""
    cell = CELLS[0]
    pl = plan(cell, schematic(cell))
    job = pl.cons_job(0, 0, 0, tag="t56_hf")
    assert job.what == ("setup", "hold_falling")
    assert job.probe_one("hold_falling", 0.3)          # A rises 0.3 ns after CLK falls
    assert not job.probe_one("hold_falling", -0.3)     # ... 0.3 ns before: Q_N upset


def test_slow_recovery_is_not_settled(plan, case):
    """The window-settling check on a node that recovers slowly: the keeper in its
    first order (switched device at dyn: keeper_at_dyn in tests/cases/lsdl/damages.toml) with
    VBIAS at VPWR - 0.4 V dips dyn at a capture of 0 and recovers over tens of ns,
    so the default 1 ns CLK->Q windows are refused; the cell as drawn now
    (switched device at VPWR, the library's bias) settles in the same windows
    (docs/lsdl_liberty.md).  Also the damaged input of the
    static-current rule, which must not take a recovering current for a static one."""
    from ocsel.char import combinational, sequential, specs
    from ocsel.char.arcs import NotSettled
    cell = CELLS[2]
    assert specs.get(cell).settle_ns is None
    good = plan(cell, schematic(cell))
    good.arc_job(combinational.SLEW_INDEX[2], [good.loads["Q_N"][0]], "t56_keeper_1ns").run()
    # at the library's bias the first order recovers within 1 ns at tt too; at
    # VPWR - 0.4 V (the first operating point) it takes tens of ns
    import dataclasses
    from ocsel import spice
    spec = specs.get(cell)
    weak = dataclasses.replace(spec, seq={**spec.seq, "bias": {"VBIAS": -0.4}})
    section, temp, vdd = spice.CORNERS[CORNER]
    work = str(REPO / "build" / "char" / "test56" / "damaged")
    bad = sequential.SeqPlan(cell, weak, None, spice.flatten_models(section, work), section, temp, vdd, work,
                      netlist=str(case(cell, "keeper_at_dyn")))
    with pytest.raises(NotSettled, match="window H .*has not settled"):
        bad.arc_job(combinational.SLEW_INDEX[2], [bad.loads["Q_N"][0]], "t56_keeper_at_dyn_1ns").run()


def test_recharge_hold_falling_probe(plan, tmp_path):
    """Minder cells: a falling input is harmless only while the minder has not yet
    recharged the node, i.e. up to about the recharge time before CLK falls
    (hold_falling fall_constraint).  Without the minder (damaged) the node is
    never recharged and the search stops with a clear error."""
    cell = CELLS[0]
    pl = plan(cell, schematic(cell))
    job = pl.hf_job(2, 2, tag="t56_hf_fall")
    assert job.what == ("hold_falling",) and job.v == 1
    assert job.probe_one("hold_falling", -3.0, b=64)       # falls 3 ns before CLK falls: ok
    assert not job.probe_one("hold_falling", -60.0, b=64)  # 60 ns before: Q_N follows it
    src = schematic(cell).read_text()
    bad = tmp_path / f"{cell}.no_minder.spice"
    bad.write_text(damage(src, lambda t: re.sub(r"^XMIND_B .*$", "", t, flags=re.M)))
    bpl = plan(cell, bad)
    with pytest.raises(RuntimeError, match="Q still holds .* is the minder missing"):
        bpl.hf_job(2, 2, tag="t56_hf_nominder").run()


def test_domino_negative_delay_rule(tmp_path):
    """ff_n40C, slowest CLK slew: a domino latch may switch Q_N before CLK reaches
    50 % (negative delay, accepted), but a wrong capture still stops the run
    (tree or header removed), and Q_N away from its old value where the CLK
    ramp begins is refused (a damaged measurement)."""
    need_tool("ngspice")
    from ocsel import spice
    from ocsel.char import combinational, sequential, specs
    corner = "ff_n40C_1v95"
    section, temp, vdd = spice.CORNERS[corner]
    work = str(REPO / "build" / "char" / "test56" / "ff")
    models = spice.flatten_models(section, work)
    cell = CELLS[0]

    def job(netlist, tag):
        pl = sequential.SeqPlan(cell, specs.get(cell), None, models, section, temp, vdd, work,
                         netlist=str(netlist))
        return pl.arc_job(combinational.SLEW_INDEX[6], [pl.loads["Q_N"][0]], tag)

    good = job(schematic(cell), "t56_ff_good")
    seen = {}
    real_run = spice.run

    def keep(deck, rundir, *a, **k):
        seen["out"] = real_run(deck, rundir, *a, **k)
        return seen["out"]
    sequential.spice.run = keep
    try:
        r = good.run()
    finally:
        sequential.spice.run = real_run
    d = r[0]["arc"]
    r_ns = combinational.SLEW_INDEX[6] * sequential.RAMP_PER_SLEW
    assert -r_ns / 2 < min(d["rise"]["delay"], d["fall"]["delay"]), d
    for name, q in (("no_tree", 0), ("no_header", 1)):
        with pytest.raises(RuntimeError, match=rf"Q_N .*(never crossed|wrong side of) 50 % "
                                               rf"(towards|\(want) {q}.*does not capture "):
            job(damaged(name, tmp_path), f"t56_ff_{name}").run()
    # damaged measurement: Q_N not at its old value where the CLK ramp of window C begins
    out = seen["out"]
    m = re.search(r"^\s*(m0c_vst\s*=\s*)(\S+)", out, re.M)
    assert m, "no m0c_vst in the output"
    bad = out[:m.start(2)] + repr(0.5 * vdd) + out[m.end(2):]
    sequential.spice.run = lambda *a, **k: bad
    try:
        with pytest.raises(RuntimeError, match="Q moved before the clock edge"):
            job(schematic(cell), "t56_ff_vst")._run_once_()
    finally:
        sequential.spice.run = real_run


FALL_REPORT = """report_checks -path_delay min -fall_to [get_pins {L}/{D}] -digits 4 \\
    -group_path_count 5 -endpoint_path_count 5
"""


def fall_hold_to_falling_edge(out, inst):
    """The library hold time of a hold check of a falling input at the falling
    CLK edge (None: no such check)."""
    for p in out.split("Startpoint:")[1:]:
        if "clock clk (fall edge)" in p.split("data arrival time")[1] \
                and re.search(rf"v {inst}/CLK", p):
            m = re.search(r"^\s*(-?\d+\.\d+)\s+-?\d+\.\d+\s+library hold time", p, re.M)
            return float(m.group(1)) if m else None
    return None


@pytest.mark.parametrize("inst,cell,pin", [("l1", CELLS[0], "A"), ("l2", CELLS[1], "B"),
                                           ("l3", CELLS[2], "A")])
def test_sta_falling_input_hold(lsdl_lib, tmp_path, inst, cell, pin):
    """Minder cells: a falling input is also checked against the falling CLK edge
    (hold_falling fall_constraint, a large negative number); the keeper cell has
    no such check.  Damaged: without the fall_constraint the check is gone."""
    need_tool("sta")
    if not BASE_LIB.exists():
        pytest.skip(f"{BASE_LIB} missing")
    body = FALL_REPORT.format(L=inst, D=pin)
    rc, out = sta([BASE_LIB, lsdl_lib], tmp_path, body)
    assert rc == 0 and not problems(out), out
    h = fall_hold_to_falling_edge(out, inst)
    if inst == "l3":
        assert h is None, out
        return
    assert h is not None and h < -1.0, out
    bad = tmp_path / "nofall.lib"
    bad.write_text(damage(Path(lsdl_lib).read_text(),
                          in_cell(cell, drop_fall_constraint("hold_falling"))))
    rc, out2 = sta([BASE_LIB, bad], tmp_path, body)
    assert fall_hold_to_falling_edge(out2, inst) is None, out2


# ---------------------------------------------------------------------------
# re-simulation of the committed file on this build's extraction (make libcheck)

def _resim(lib, cell, tmp_path, *extra):
    return subprocess.run([sys.executable, "-m", "ocsel.char.resim", str(lib), cell,
                           "--netlist-dir", str(REPO / "build" / "ext"), "--tol", "0.02",
                           "--work", str(tmp_path / "w"), *extra],
                          cwd=REPO, capture_output=True, text=True, timeout=900)


@pytest.mark.parametrize("cons", ["1,2,0", "2,0,1"])
def test_resim_committed_lsdl_lib(tmp_path, cons):
    """resim of the two-input cell (worst over both data pins' CLK->Q runs, as
    assembled) at one table point, with a captured 0 (setup fall, hold_falling rise)
    and a captured 1 (setup rise, hold_rising fall): the committed file agrees at
    2 %; the same file with halved CLK->Q delays and constraints moved by 0.1 ns
    fails on each, and one made at another bias is refused."""
    need_tool("ngspice")
    cell = CELLS[1]
    if not (REPO / "build" / "ext" / cell / f"{cell}.rc.spice").exists():
        pytest.skip("no extracted netlist (make signoff)")
    p = _resim(COMMITTED, cell, tmp_path, "--point", "3,2", "--cons", cons)
    msg = p.stdout + p.stderr
    assert p.returncode == 0 and "resim: PASS" in p.stdout, msg
    hold = "hold_falling rise_constraint" if cons.endswith("0") else "hold_rising fall_constraint"
    for name in ("cell_rise", "cell_fall", "setup_rising", hold, "VBIAS rise_capacitance",
                 "CLK rise_capacitance", "B fall_capacitance"):
        assert re.search(rf"ok\s+{name}", p.stdout), (name, msg)
    bad = tmp_path / f"{LIBNAME}.lib"
    bad.write_text(damage(COMMITTED.read_text(), in_cell(cell, lambda x: scale_tables(
        ["rise_constraint", "fall_constraint"], add=0.1)(scale_tables(["cell_rise", "cell_fall"], k=0.5)(x)))))
    p = _resim(bad, cell, tmp_path, "--point", "3,2", "--cons", cons)
    assert p.returncode == 1, p.stdout + p.stderr
    for name in ("cell_rise", "cell_fall", "setup_rising", hold):
        assert re.search(rf"FAIL\s+{name}", p.stdout), (name, p.stdout)
    if cons.endswith("0"):
        other = tmp_path / "other_bias" / f"{LIBNAME}.lib"
        other.parent.mkdir()
        from ocsel.char.sequential import bias_note
        from ocsel.lsdl.bench import op_bias
        note = bias_note(cell, "VBIAS", -op_bias(cell))
        other.write_text(damage(COMMITTED.read_text(), lambda t: t.replace(
            note, bias_note(cell, "VBIAS", -op_bias(cell) + 0.1), 1)))
        p = _resim(other, cell, tmp_path, "--point", "3,2", "--cons", cons)
        assert p.returncode != 0 and "another bias" in p.stderr, p.stdout + p.stderr


def test_every_lsdl_latch_characterised(figures):
    """Every LSDL latch of the library (ocsel.library.lsdl_cells) has its cell
    group in the committed lib/ocsel_lsdl__<corner>.lib at every corner of the
    Makefile's CORNERS; the ones that do not yet are rows of unmet.toml (the
    complex-output latches, docs/lsdl_liberty.md), and the family says so
    (liberty=False) exactly for those."""
    corners = re.search(r"^CORNERS := (.+)$", (REPO / "Makefile").read_text(), re.M).group(1).split()
    assert corners
    groups = {c: set(re.findall(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)', (REPO / "lib" / f"ocsel_lsdl__{c}.lib")
                                .read_text(), re.M)) for c in corners}
    assert set().union(*groups.values()) <= set(lsdl_cells()), groups
    for cell in lsdl_cells():
        have = sum(cell in g for g in groups.values())
        assert (have == len(corners)) == (cell in lsdl_lib_cells()), (cell, have)
        figures.check(f"liberty/lsdl/{cell}", have, have == len(corners),
                      f"= {len(corners)} corners", "corners")
    figures.done()
