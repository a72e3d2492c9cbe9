"""Test structures (library.STRUCTURES): the ring oscillator ring_inv10.

Fast (no flow): the generator's netlist against the hand schematic and, in
iverilog with our cells' models, against the hand model; the checks catch a
damaged schematic, a damaged netlist and a loop of the wrong length; the
bench's measurement and estimate at their limits.

From the build (`make block` routes and signs off the structure, `make
structures` runs its bench; the tests fail, never skip, when they are missing):
the block sign-off with LVS against the hand schematic and the loop broken by
the SDC only; damaged inputs of both fail; the bench's frequencies at tt and ss
against the Liberty estimate, and its controls (EN = 0, an even number of
inversions, four times the pin load).
"""
from __future__ import annotations

import json
import math
import os
import re
import shutil

import pytest

from ocsel import library
from ocsel.block import designs, flow, platform, signoff
from ocsel.structures import check, design, ring, ring_bench as rb

from conftest import BUILD, ROOT

TIER = "blocks"
NAME = "ring_inv10"         # the variant the checks' damaged inputs are made from
RINGS = [n for n, c in library.STRUCTURES.items() if c.family == "ring"]
STAGES = {n: library.STRUCTURES[n].param["stages"] for n in RINGS}
HAND = os.path.join(ROOT, "cells", NAME, f"{NAME}.spice")
MODEL = os.path.join(ROOT, "cells", NAME, f"{NAME}.v")


def _netlist(tmp_path, text=None, stages=10):
    p = tmp_path / f"{NAME}.v"
    p.write_text(text if text is not None else ring.ring(NAME, 0, stages))
    return str(p)


# ---------------------------------------------------------------- the library

def test_rings_are_structures_and_go_to_the_block_flow():
    assert NAME in RINGS and library.STRUCTURES[NAME].param == {"stages": 10}
    for name in RINGS:
        c = library.STRUCTURES[name]
        assert c.kind.name == "structure" and c.kind.flow == "block" and c.kind.lef_class is None
        assert name not in library.CELLS and library.ALL[name] is c
        assert c.inputs == ("EN",) and c.outputs == ("OUT",) and c.param["stages"] % 2 == 0
        assert name in designs.all_names() and name not in designs.names()
        assert not os.path.exists(os.path.join(designs.DESIGNS, name)), "a hand-kept copy under flow/designs/"


@pytest.mark.parametrize("bad", [9, 0, 1, -2, "10", 10.0])
def test_generator_refuses_a_loop_that_cannot_oscillate(bad):
    with pytest.raises(ValueError, match="even number"):
        ring.ring(NAME, 0, bad)


def test_generator_follows_its_parameter():
    for n in (2, 10, 32):
        v = ring.ring(NAME, 0, n)
        assert len(re.findall(r"^\s*ocsel__inv_1 s\d+ ", v, re.M)) == n
        assert v.count("ocsel__nand2_1 g_en") == 1 and v.count("ocsel__buf_1 b_out") == 1
        assert f".B(r{n})" in v and f".A(r{n}), .X(OUT)" in v


# ---------------------------------------------------------------- netlist vs hand views

@pytest.mark.parametrize("name", RINGS)
def test_generated_netlist_matches_the_hand_schematic(tmp_path, name):
    net = tmp_path / f"{name}.v"
    net.write_text(ring.ring(name, 0, STAGES[name]))
    assert check.compare(str(net), name, os.path.join(ROOT, "cells", name, f"{name}.spice")) == []


def _damaged_hand(tmp_path, old, new):
    text = open(HAND).read()
    assert old in text, old
    p = tmp_path / "hand.spice"
    p.write_text(text.replace(old, new, 1))
    return str(p)


@pytest.mark.parametrize("old,new,says", [
    ("Xs5        r4  ", "Xs5        r3  ", "net"),                   # s5 driven by r3: connectivity
    ("r10 ocsel__inv_1", "r10 ocsel__inv_2", "ocsel__inv_2"),         # a cell of another size
    ("Xs7        r6  VGND VGND VPWR VPWR r7  ocsel__inv_1\n", "", "s7"),    # an instance gone
    ("Xs1        r0  VGND VGND VPWR", "Xs1        r0  VGND VGND VGND", "VPB on VGND"),  # well on the wrong rail
    ("Xg_en      EN  r10", "Xg_en      r10 EN ", "net"),              # NAND inputs swapped
])
def test_compare_catches_a_damaged_schematic(tmp_path, old, new, says):
    probs = check.compare(_netlist(tmp_path), NAME, _damaged_hand(tmp_path, old, new))
    assert probs and any(says in p for p in probs), probs


@pytest.mark.parametrize("name", RINGS)
def test_netlist_simulates_like_the_model(tmp_path, name):
    net = tmp_path / f"{name}.v"
    net.write_text(ring.ring(name, 0, STAGES[name]))
    r = check.logic(name, str(tmp_path), str(net), stages=STAGES[name])
    assert r["problems"] == [], r
    # every half period of the EN = 1 window seen in the unit-delay run (the judge checks
    # each one's length), the model toggling throughout, the zero-delay run held
    half_periods = (check.EN_FALL_NS - check.EN_RISE_NS) // (STAGES[name] + 1)
    assert r["events"]["unit_delay"] >= half_periods and r["events"]["model"] > 40 and r["events"]["zero_delay"] == 1


def test_logic_check_catches_an_even_loop_and_a_wrong_loop_length(tmp_path):
    even = ring.ring(NAME, 0, 10).replace("ocsel__inv_1 s4 (.A(r3), .Y(r4))", "ocsel__buf_1 s4 (.A(r3), .X(r4))")
    probs = check.logic(NAME, str(tmp_path / "even"), _netlist(tmp_path, even))["problems"]
    assert any("EN = 1: OUT changed 0 times" in p for p in probs), probs
    # a loop of 4 inverters: right when 4 is expected, caught when the variant's 10 is
    short = _netlist(tmp_path, ring.ring(NAME, 0, 4))
    assert check.logic(NAME, str(tmp_path / "four"), short, stages=4)["problems"] == []
    probs = check.logic(NAME, str(tmp_path / "ten"), short)["problems"]
    assert any("half periods [5000] ps, expected exactly 11000 ps" in p for p in probs), probs


def test_unit_delay_copies_change_only_the_delay():
    for cell in ("ocsel__inv_1", "ocsel__nand2_1", "ocsel__buf_1"):
        text = open(os.path.join(ROOT, "cells", cell, f"{cell}.v")).read()
        u = check.unit_delay(text)
        assert u.replace("assign #1 ", "assign ") == text and u.count("#1") == text.count("assign")
    with pytest.raises(SystemExit):
        check.unit_delay("module m(input a, output reg y); always @* y = a; endmodule")


def test_logic_judge_at_its_limits():
    us = 1000 * check.EN_RISE_NS
    hold = [(0, "1")]
    run = [(us + 60000 + 11000 * k, "01"[(k + 1) % 2]) for k in range(4)]
    fall = [(1000 * check.EN_FALL_NS + 1000, "1")]
    assert check.judge(hold + run + fall, False, 11000) == []
    assert any("changed 3 times" in p for p in check.judge(hold + run[:3] + fall, False))
    assert any("half periods" in p for p in check.judge(hold + run[:3] + [(run[3][0] + 1, run[3][1])] + fall,
                                                        False, 11000))
    assert any("held at 1" in p for p in check.judge([(0, "1"), (100000, "0"), (100001, "1")], True))
    assert any("held at 1" in p for p in check.judge([(0, "0")], True))


# ---------------------------------------------------------------- bench pieces at their limits

def _wave(freq_ghz, amp, vdd=1.8, periods=30, t_en=1e-9, step=1e-12):
    """OUT at mid rail until t_en, then a cosine from its minimum: rising crossings of
    VDD/2 at t_en + (k + 1/4) periods, k = 0, 1, ..."""
    t, v, i = [], [], 0
    f = freq_ghz * 1e9
    while i * step < t_en + periods / f:
        x = i * step
        t.append(x)
        v.append(vdd / 2 if x < t_en else vdd / 2 - amp / 2 * math.cos(2 * math.pi * f * (x - t_en)))
        i += 1
    return t, v


def test_measurement_at_its_limits():
    vdd = 1.8
    t, v = _wave(1.0, 0.901 * vdd)
    r = rb.analyse(t, v, vdd, 1e-9)
    assert abs(r["freq_ghz"] - 1.0) < 1e-4 and r["swing_v"] >= rb.AMPLITUDE * vdd
    t, v = _wave(1.0, 0.899 * vdd)
    with pytest.raises(rb.NoOscillation, match="below 90 % of VDD"):
        rb.analyse(t, v, vdd, 1e-9)
    need = rb.SKIP + rb.MEASURE + 1
    t, v = _wave(1.0, vdd, periods=need - 0.5)           # exactly `need` rising crossings
    assert len(rb.rising(t, v, vdd / 2, 1e-9)) == need
    assert abs(rb.analyse(t, v, vdd, 1e-9)["freq_ghz"] - 1.0) < 1e-4
    t, v = _wave(1.0, vdd, periods=need - 1.5)           # one short
    assert len(rb.rising(t, v, vdd / 2, 1e-9)) == need - 1
    with pytest.raises(rb.NoOscillation, match="does not oscillate"):
        rb.analyse(t, v, vdd, 1e-9)
    with pytest.raises(rb.NoOscillation, match="0 rising crossings"):
        rb.analyse([i * 1e-11 for i in range(1000)], [vdd] * 1000, vdd, 1e-9)


def test_ratio_band_refuses_a_factor_two():
    lo, hi = rb.RATIO
    assert rb.ratio_ok(lo, 1.0) and rb.ratio_ok(hi, 1.0) and rb.ratio_ok(1.3, 1.0)
    assert not rb.ratio_ok(lo * 0.999, 1.0) and not rb.ratio_ok(hi * 1.001, 1.0)
    assert hi / lo < 2          # a factor 2 from any ratio in the band leaves it
    for k in range(101):
        r = lo + (hi - lo) * k / 100
        assert not rb.ratio_ok(2 * r, 1.0) and not rb.ratio_ok(r / 2, 1.0), r


def test_liberty_estimate_counts_every_stage_twice():
    tt10, tt20 = rb.estimate("tt_025C_1v80", 10), rb.estimate("tt_025C_1v80", 20)
    ss10 = rb.estimate("ss_100C_1v60", 10)
    assert tt10["stages"] == 11 and tt20["stages"] == 21
    assert abs(tt20["period_ns"] / tt10["period_ns"] / (42 / 22) - 1) < 0.03
    assert ss10["period_ns"] > tt10["period_ns"]
    assert 20 < tt10["stage_delay_ps"] < 80, tt10      # an inverter at FO1 of this library, in ps


# ---------------------------------------------------------------- from the build

def _need(path, what):
    if not os.path.exists(path):
        pytest.fail(f"{path} missing: run the tests through `make test` ({what})")
    return path


def _signoff(name=NAME):
    p = _need(os.path.join(BUILD, "block", name, "signoff", "signoff.json"), "make block")
    return json.load(open(p))


def _bench(name=NAME):
    p = _need(os.path.join(BUILD, "structures", name, "bench", "bench.json"), "make structures")
    return json.load(open(p))


@pytest.mark.parametrize("NAME", RINGS)
def test_design_folder_is_generated_from_the_library(tmp_path, NAME):
    d = os.path.join(BUILD, "structures", NAME)
    cfg = _need(os.path.join(d, "config.mk"), "make block")
    assert designs.config_path(NAME, BUILD) == cfg
    c = designs.config(NAME, BUILD)
    assert c["SYNTH_NETLIST_FILES"] == os.path.join(d, f"{NAME}.v") and c["PROTECT_INSTANCES"] == "*"
    assert c["OCSEL_REQUIRED_CELLS"].split() == ["ocsel__buf_1", "ocsel__inv_1", "ocsel__nand2_1"]
    # written again from the library into another build: the same files
    design.write(NAME, str(tmp_path))
    for f in (f"{NAME}.v", "constraint.sdc"):
        assert (tmp_path / "structures" / NAME / f).read_text() == open(os.path.join(d, f)).read(), f
    # the netlist the flow was fed is the generated one
    fed = os.path.join(flow.results_dir(BUILD, NAME), "1_2_yosys.v")
    assert open(_need(fed, "make block")).read() == ring.ring(NAME, 0, STAGES[NAME])
    sdc = open(os.path.join(flow.results_dir(BUILD, NAME), "6_final.sdc")).read()
    assert re.search(r"set_disable_timing -from \{?B\}? -to \{?Y\}? \[get_cells \{?g_en\}?\]", sdc), sdc


@pytest.mark.parametrize("NAME", RINGS)
def test_structure_is_signed_off_like_a_block(NAME):
    n = STAGES[NAME]
    r = _signoff(NAME)
    gds = os.path.join(flow.results_dir(BUILD, NAME), "6_final.gds")
    assert os.path.getmtime(os.path.join(BUILD, "block", NAME, "signoff", "signoff.json")) >= os.path.getmtime(gds)
    assert r["pass"] and r["fails"] == [], r["fails"]
    assert r["magic_drc"] == 0 and r["klayout_drc"] == 0 and r["layers"]["pass"] and r["lvs"]["pass"]
    assert r["lvs_hand"]["checked"] and r["lvs_hand"]["pass"], r["lvs_hand"]
    # the NAND, N inverters, the buffer; EN, OUT, r0..rN and the two rails
    assert r["lvs_hand"]["summary"] == r["lvs"]["summary"] == f"{n + 2}/{n + 2} instances, {n + 5}/{n + 5} nets"
    assert r["netlist_kept"]["pass"] and r["netlist_kept"]["checked"] == n + 2
    assert r["loops"]["pass"] and r["loops"]["not_timed"] == ["g_en B->Y"], r["loops"]
    assert set(r["sta"]) == set(signoff.sta_corners())
    for c, s in r["sta"].items():
        assert s["setup_wns"] >= 0 and s["hold_wns"] >= 0, (c, s)
        assert s["slew_violations"] == s["cap_violations"] == s["fanout_violations"] == 0, (c, s)
        # EN -> OUT: one pass through the loop (the NAND's A arc, every inverter, the buffer)
        assert s["critical"]["startpoint"].startswith("EN ") and s["critical"]["endpoint"].startswith("OUT ")
        assert s["critical"]["cells"] == ["ocsel__nand2_1"] + ["ocsel__inv_1"] * n + ["ocsel__buf_1"], s
        assert [e for e in s["disabled"] if "constraint" in e["why"]] == \
            [{"inst": "g_en", "from": "B", "to": "Y", "why": ["constraint", "loop"]}], s["disabled"]


def test_loop_left_to_sta_fails_signoff(tmp_path):
    """The same STA without the SDC's set_disable_timing: OpenSTA breaks the loop by
    itself, and sign-off refuses that at every corner."""
    work = os.path.join(BUILD, "block", NAME, "signoff")
    for f in ["sta.v"] + [f"block_{rc}.spef" for rc in platform.RC_CORNERS]:
        shutil.copy(_need(os.path.join(work, f), "make block"), tmp_path / f)
    sdc = open(os.path.join(flow.results_dir(BUILD, NAME), "6_final.sdc")).read()
    bad = tmp_path / "loop.sdc"
    bad.write_text("\n".join(ln for ln in sdc.splitlines() if "set_disable_timing" not in ln) + "\n")
    assert "set_disable_timing" not in bad.read_text()
    sta = {c: signoff.run_sta(c, lib, NAME, str(tmp_path), str(bad))
           for c, lib in designs.platform_cells(BUILD)["corners"].items()}
    res = signoff.loop_check(sta)
    assert not res["pass"] and res["not_timed"] == []
    for c in sta:
        assert any(p.startswith(f"{c}: OpenSTA breaks a combinational loop at g_en B->Y") for p in res["problems"]), res
    r = dict(_signoff(), sta=sta, loops=res)
    assert any(f.startswith("loops: ") for f in signoff.verdict(r))
    # the SDC as generated passes the same check
    good = {c: signoff.run_sta(c, lib, NAME, str(tmp_path), os.path.join(flow.results_dir(BUILD, NAME), "6_final.sdc"))
            for c, lib in designs.platform_cells(BUILD)["corners"].items()}
    assert signoff.loop_check(good)["pass"]
    # a corner without the report of disabled arcs is not a pass
    good[next(iter(good))].pop("disabled")
    assert not signoff.loop_check(good)["pass"]


def test_hand_lvs_catches_a_damaged_hand_schematic(tmp_path):
    out = tmp_path / "so"
    os.makedirs(out / "ext")
    lay = os.path.join(BUILD, "block", NAME, "signoff", "ext", f"{NAME}.spice")
    shutil.copy(_need(lay, "make block"), out / "ext" / f"{NAME}.spice")
    plat = os.path.join(BUILD, "platform")
    ok = signoff.run_hand_lvs(NAME, NAME, str(out), plat)
    assert ok["checked"] and ok["pass"], ok
    bad = _damaged_hand(tmp_path, "Xs5        r4  ", "Xs5        r3  ")
    r = signoff.run_hand_lvs(NAME, NAME, str(out), plat, hand=bad)
    assert r["checked"] and not r["pass"] and r["problems"], r
    r = signoff.run_hand_lvs(NAME, NAME, str(out), plat, hand=str(tmp_path / "none.spice"))
    assert not r["pass"] and "missing" in r["problems"][0]
    rr = dict(_signoff(), lvs_hand=r)
    assert any(f.startswith("lvs_hand: ") for f in signoff.verdict(rr))
    rr.pop("lvs_hand")
    assert any(f.startswith("lvs_hand: not checked") for f in signoff.verdict(rr))


@pytest.mark.parametrize("NAME", RINGS)
def test_ring_oscillates_at_tt_and_ss_after_extraction(NAME):
    b = _bench(NAME)
    gds = os.path.join(flow.results_dir(BUILD, NAME), "6_final.gds")
    assert b["gds"] == gds and os.path.getmtime(
        os.path.join(BUILD, "structures", NAME, "bench", "bench.json")) >= os.path.getmtime(gds)
    assert b["pass"] and b["fails"] == [], b["fails"]
    assert list(ring.BENCH_CORNERS) == ["tt_025C_1v80", "ss_100C_1v60"] and set(b["corners"]) == set(ring.BENCH_CORNERS)
    for c, r in b["corners"].items():
        vdd = {"tt_025C_1v80": 1.8, "ss_100C_1v60": 1.6}[c]
        assert r["oscillates"] and r["crossings"] >= rb.SKIP + rb.MEASURE + 1, r
        assert r["swing_v"] >= rb.AMPLITUDE * vdd, r
        assert rb.RATIO[0] <= r["ratio"] <= rb.RATIO[1], r
        assert abs(r["ratio"] - r["freq_ghz"] / r["estimate"]["freq_ghz"]) < 1e-9
        assert r["period_spread"] < 0.01, r          # a steady oscillation over the measured periods
        assert r["estimate"]["liberty"] == f"lib/ocsel__{c}.lib"
    tt, ss = b["corners"]["tt_025C_1v80"], b["corners"]["ss_100C_1v60"]
    assert abs(b["tt_ss_ratio"] - tt["freq_ghz"] / ss["freq_ghz"]) < 1e-9
    # ss (slow devices, 100 C, 1.6 V) is slower, by about the Liberty's own tt/ss ratio
    est = tt["estimate"]["freq_ghz"] / ss["estimate"]["freq_ghz"]
    assert 1.0 < b["tt_ss_ratio"] and abs(b["tt_ss_ratio"] / est - 1) < 0.15, (b["tt_ss_ratio"], est)


@pytest.mark.parametrize("NAME", RINGS)
def test_bench_fails_where_the_ring_cannot_oscillate(NAME):
    n = STAGES[NAME]
    b = _bench(NAME)
    e, d, ld = b["controls"]["en_low"], b["controls"]["even"], b["controls"]["load"]
    assert e["pass"] and not e["oscillates"] and "does not oscillate" in e["error"]
    assert e["out_min_v"] >= 0.9 * 1.8 and e["out_max_v"] <= 1.8 * 1.01          # held at VDD
    assert d["pass"] and not d["oscillates"] and "does not oscillate" in d["error"]
    assert "ocsel__inv_1 -> ocsel__buf_1" in d["expect"]
    assert d["out_max_v"] - d["out_min_v"] < 0.1 * 1.8                               # latched
    even = open(os.path.join(BUILD, "structures", NAME, "bench", f"{NAME}.even.spice")).read()
    top = even[even.index(f".subckt {NAME}"):]
    assert len(re.findall(r" ocsel__inv_1\s*$", top, re.M)) == n - 1 and len(re.findall(r" ocsel__buf_1\s*$", top, re.M)) == 2
    assert ld["pass"] and ld["oscillates"] and abs(ld["change"]) <= rb.LOAD_TOL and ld["load_pf"] == 4 * rb.LOAD_PF


def test_report_shows_the_bench():
    rpt = _need(os.path.join(BUILD, "structures", "structures.md"), "make structures")
    text = open(rpt).read()
    assert re.search(r"at commit [0-9a-f]{7}", text)
    for name in RINGS:
        b = _bench(name)
        for c, r in b["corners"].items():
            assert re.search(rf"\| {c} \| {r['freq_ghz']:.4f} \|", text), (name, c)
        assert f"{b['tt_ss_ratio']:.3f}" in text, name


@pytest.mark.parametrize("NAME", RINGS)
def test_structure_is_routed_with_the_fixed_router_seed(NAME):
    """The generated config.mk includes flow/designs/common.mk, whose OR_SEED the
    detailed router of the routed structure used."""
    m = re.search(r"^export OR_SEED\s*=\s*(\d+)\s*$", open(os.path.join(designs.DESIGNS, "common.mk")).read(), re.M)
    assert m
    cfg = open(designs.config_path(NAME, BUILD)).read()
    assert f"include {os.path.join(designs.DESIGNS, 'common.mk')}" in cfg
    log = _need(os.path.join(flow.logs_dir(BUILD, NAME), "5_2_route.log"), "make block")
    assert re.search(rf"^detailed_route .*-or_seed {m.group(1)}\b", open(log).read(), re.M)


def test_twice_the_stages_halve_the_frequency():
    """ring_inv20 beside ring_inv10: the period is the sum of the loop's stage delays
    (the NAND's and N inverters', each rising and falling), so the longer ring is
    slower by the ratio of those sums: the two rings' frequency ratio after
    extraction must be the Liberty estimates' ratio within 5 % at every corner of
    the bench (the rings share their cells; only their wires differ), which is
    below the inverter-only 21 / 11 because the NAND's stage is the slowest."""
    a, b = _bench("ring_inv10"), _bench("ring_inv20")
    for c in ring.BENCH_CORNERS:
        fa, fb = a["corners"][c]["freq_ghz"], b["corners"][c]["freq_ghz"]
        ea, eb = a["corners"][c]["estimate"]["freq_ghz"], b["corners"][c]["estimate"]["freq_ghz"]
        assert 1.5 < ea / eb < 21 / 11, (c, ea / eb)
        assert rb.length_ratio_ok(fa, fb, ea, eb), (c, fa / fb, ea / eb)


def test_length_ratio_at_its_limits():
    """5 % either way of the estimates' ratio: 4.9 % passes, 5.1 % fails, on each
    side; a factor 2 fails."""
    est = (1.2, 0.65)
    for k, ok in ((1.049, True), (1.051, False), (0.951, True), (0.949, False), (2.0, False), (0.5, False)):
        assert rb.length_ratio_ok(1.2 * k, 0.65, *est) is ok, k
        assert rb.length_ratio_ok(1.2, 0.65 / k, *est) is ok, k
