"""The complex-output latch study (python -m ocsel.studies.lsdl_complex):
the composed pair netlist is wired as the study says, one delay of the study
agrees with lsdl_margins' function deck (an independent deck) for the same
vector transition and a perturbed or swapped one does not, the energy per
cycle counts the clock pins, the leakage copies sit in the states they were
set to, and the NAND-form keeper variant is what the study says it is.

Hand schematics only (no build needed); ngspice and PDK_ROOT.  About 30 s.
"""
from __future__ import annotations

import itertools
import os
import shutil

import pytest

from ocsel.lsdl import bench as b
from ocsel.lsdl.corners import BY_ROLE
from ocsel.studies import lsdl_complex as lc

TIER = "studies"      # tests/tiers.py

AOI, NAND3M = "ocsel__lsdlaoi21m_1", "ocsel__lsdlnand3m_1"
SCHEM = {c: b.cell_path(c) for c in lc.ALL_CELLS}


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.skip("ngspice not on PATH")
    if not os.path.isdir(os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A")):
        pytest.skip("PDK_ROOT holds no sky130A")
    old = b.WORK
    b.WORK = str(tmp_path_factory.mktemp("lsdl_complex"))
    yield b.WORK
    b.WORK = old


def design(cell, name):
    return dict(lc.designs_for(cell))[name]


@pytest.mark.parametrize("cell,name,gate,inv", [(AOI, "pair_nand", lc.NAND2, False),
                                                (AOI, "pair_nand_inv", lc.NAND2, True),
                                                (NAND3M, "pair_nor_inv", lc.NOR2, True)])
def test_pair_netlist(cell, name, gate, inv):
    """The pair's latches drive the gate's inputs with their Q_N (no other
    load), the gate (then inv_1) drives the loaded q_n; a miswired copy fails."""
    text = lc.compose(design(cell, name), SCHEM)
    assert lc.pair_problems(text, SCHEM, gate, inv) == []
    # the gate's first input on the data input instead of the latch output
    bad = text.replace("Xg x1 ", "Xg in_a ", 1)
    assert bad != text
    assert any("gate inputs" in p for p in lc.pair_problems(bad, SCHEM, gate, inv))
    # an extra load on a latch output
    bad = text + "Xextra x2 0 0 vpwr vpwr zz ocsel__inv_1\n"
    assert lc.pair_problems(bad, SCHEM, gate, inv)
    # the final output off the inverter
    if inv:
        bad = text.replace("Xi y ", "Xi x1 ", 1)
        assert bad != text and lc.pair_problems(bad, SCHEM, gate, inv)


@pytest.mark.parametrize("cell", lc.COMPLEX)
def test_functions(cell):
    """Each design's expected output against the gate equations written out."""
    ds = dict(lc.designs_for(cell))
    nand = lc.form_of(cell) == "nand"
    for a, bb, c in itertools.product((0, 1), repeat=3):
        v = dict(A=a, B=bb, C=c)
        q1, q2 = 1 - (a & bb), 1 - c                       # the basic latches' Q_N
        g = (1 - (q1 & q2)) if nand else (1 - (q1 | q2))   # nand2_1 / nor2_1
        qn = 1 - ((a & bb) | c) if nand else 1 - (a & bb & c)
        assert ds["complex"]["fn"](v) == qn
        assert ds[f"pair_{'nand' if nand else 'nor'}"]["fn"](v) == g
        assert ds[f"pair_{'nand' if nand else 'nor'}_inv"]["fn"](v) == 1 - g
        assert g == 1 - qn          # the pair computes the complement of Q_N


@pytest.fixture(scope="module")
def study_typ(work):
    """The study's figures of the complex NAND-form cell at typ (schematic)."""
    d = design(AOI, "complex")
    c = BY_ROLE["typ"]
    pts = [(c.temp, c.vdd, "typ")]
    deck, vecs, sfx = lc.leak_deck(AOI, d, SCHEM, c.section, pts)
    tran, leak = b.run_decks([("t88_tran", lc.tran_deck(AOI, d, SCHEM, c.section, pts)), ("t88_leak", deck)])
    return lc.tran_summary(AOI, d, tran[0]), lc.leak_summary(AOI, d, leak[0], vecs, sfx)


def _reference(pair):
    """lsdl_margins' function deck (bench.function_deck, the cell's own Q_N
    measurements) over the two cycles prev -> this at typ and the operating bias."""
    c = BY_ROLE["typ"]
    ins = b.CELLS[AOI]["inputs"]
    vec = [dict(zip(ins, map(int, p))) for p in pair]
    row = b.run_decks([(f"t88_ref_{'_'.join(pair)}",
                        b.function_deck(AOI, c.section, [(c.temp, c.vdd, round(c.vdd - b.op_bias(AOI), 4), "op")],
                                        vec=vec, path=SCHEM[AOI], dyn=b.CELLS[AOI]["labels"]))])[0][0]
    return b.summarize(AOI, row, vec)


def test_delay_against_margins_bench(study_typ):
    s, _ = study_typ
    assert not s["fail"], s["fail"]
    got = {}
    for edge, key in (("fall", "dfall"), ("rise", "drise")):
        w = s[edge]
        assert w["pair"], w
        ref = _reference(w["pair"])[key]
        got[edge] = (w["delay"], ref)
        assert lc.agrees(w["delay"], ref), (edge, w, ref)
        # the same comparison fails a delay off by a factor 2 either way, and
        # one just past the 5 % limit (just inside passes)
        assert not lc.agrees(2 * w["delay"], ref) and not lc.agrees(w["delay"] / 2, ref)
        assert lc.agrees(ref * 1.049, ref) and lc.agrees(ref * 0.951, ref)
        assert not lc.agrees(ref * 1.051, ref) and not lc.agrees(ref * 0.949, ref)
    # and the other edge's delay (a swapped edge)
    assert not lc.agrees(got["fall"][0], got["rise"][1]), got
    assert not lc.agrees(got["rise"][0], got["fall"][1]), got


def test_energy_counts_the_clock(study_typ):
    s, _ = study_typ
    assert lc.includes_clock(s), s
    # the clock share is a real part of it: VDD^2 x a clock-pin capacitance of 1..20 fF
    c_clk = s["e_clk"] / 1.8 ** 2
    assert 1e-15 < c_clk < 20e-15, c_clk
    assert not lc.includes_clock(dict(s, energy=s["e_vpwr"] + s["e_vb"]))
    assert not lc.includes_clock(dict(s, e_clk=0.0))
    # a total 0.2 % off the sum of its parts (the check allows 0.1 %)
    assert not lc.includes_clock(dict(s, energy=s["energy"] * 1.002))


def test_leakage_states(study_typ):
    """Every copy of the leakage deck sits in the state its vector leaves, and
    draws a leakage current (positive, below 1 uA)."""
    _, lk = study_typ
    assert lk["state_fail"] == [], lk["state_fail"]
    assert len(lk["per_vector"]) == 8
    assert all(0 < i < 1e-6 for i in lk["per_vector"].values()), lk["per_vector"]
    assert lk["worst"] >= lk["mean"] > 0


def test_keeper_variant(tmp_path):
    """The NAND-form keeper variant: aoi21m's schematic, minders out, nand3k's keepers in."""
    p = lc.keeper_variant(str(tmp_path / "v.spice"))
    text = open(p).read()
    rows = {ln.split()[0]: ln for ln in text.splitlines() if ln[:1] == "X"}
    assert not [k for k in rows if k.startswith("XMIND_")]
    keep = {ln.split()[0]: ln for ln in open(SCHEM["ocsel__lsdlnand3k_1"]).read().splitlines()
            if ln.startswith("XKEEP_")}
    assert len(keep) == 4 and all(rows.get(k) == v for k, v in keep.items())
    orig = {ln.split()[0]: ln for ln in open(SCHEM[AOI]).read().splitlines() if ln[:1] == "X"}
    assert {k: v for k, v in rows.items() if not k.startswith("XKEEP_")} == \
        {k: v for k, v in orig.items() if not k.startswith("XMIND_")}
    from ocsel import spice
    assert spice.subckt_ports(p, AOI) == spice.subckt_ports(SCHEM[AOI], AOI)


def test_pair_leakage_states(work):
    """The pair's leakage copies: every latch holds !tree of its own inputs and
    the final output its level; the same row with one latch flipped fails."""
    d = design(NAND3M, "pair_nor_inv")
    c = BY_ROLE["typ"]
    deck, vecs, sfx = lc.leak_deck(NAND3M, d, SCHEM, c.section, [(c.temp, c.vdd, "typ")])
    row = b.run_decks([("t88_leak_pair", deck)])[0][0]
    lk = lc.leak_summary(NAND3M, d, row, vecs, sfx)
    assert lk["state_fail"] == [], lk["state_fail"]
    key = "lXl1" + sfx[0]                  # invm's Q_N in the copy of vector 000
    assert key in row
    flipped = dict(row, **{key: c.vdd - row[key]})
    assert any("Xl1 Q_N" in f for f in lc.leak_summary(NAND3M, d, flipped, vecs, sfx)["state_fail"])
    assert lk["mean"] > 0
