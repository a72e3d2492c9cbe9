"""LSDL latch schematics (issue 5 preparation, schematic only): the hand
schematics cells/ocsel__lsdl*/ simulate correctly at tt, the minder responds to
its bias, and a damaged schematic (minder bias gate left floating: the edit
gate_open of tests/cases/lsdl/damages.toml) fails that check.  The static hold bench is shown to fail on
a latch without a minder at the leaky corner and to pass with one.

Needs ngspice and PDK_ROOT; about 10 s.
"""
from __future__ import annotations

import os
import shutil

import pytest

from ocsel.lsdl import bench as b
from ocsel.lsdl.corners import BY_ROLE

from schematic_edits import damaged

TIER = "studies"      # tests/tiers.py


@pytest.fixture(scope="module", autouse=True)
def need_tools(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.skip("ngspice not on PATH")
    if not os.path.isdir(os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A")):
        pytest.skip("PDK_ROOT holds no sky130A")
    old = b.WORK
    b.WORK = str(tmp_path_factory.mktemp("lsdl_work"))    # this run's own folder
    yield
    b.WORK = old


def test_function_tt():
    """Every cell, every vector of its sequence (1-input: all four transitions
    0->1, 1->1, 1->0, 0->0; AND2: all four input vectors; three inputs: bench.vectors), feedback off and at the
    operating bias: Q_N right at the end of evaluate and of the next precharge."""
    c = BY_ROLE["typ"]
    jobs = []
    for cell in b.CELLS:
        pts = [(c.temp, c.vdd, c.vdd, "off"), (c.temp, c.vdd, round(c.vdd - b.op_bias(cell), 3), "op")]
        # the schematic's dynamic nodes by name (dyn, or dyn1 and dyn2)
        jobs.append((f"t85_fn_{cell}", b.function_deck(cell, c.section, pts, dyn=b.CELLS[cell]["labels"])))
    for (name, _), rows in zip(jobs, b.run_decks(jobs)):
        cell = name[len("t85_fn_"):]
        assert len(rows) == 2, f"{cell}: ngspice printed {len(rows)} result rows"
        for row in rows:
            s = b.summarize(cell, row)
            assert not s["fail"], f"{cell} {row['tag']}: {s['fail']}"
            assert s["glitch"] < 0.10, f"{cell} {row['tag']}: glitch {s['glitch']:.1%} of VDD"
            assert 0 < s["dfall"] < 1e-9 and 0 < s["drise"] < 1e-9


def test_run_folder_is_named_by_the_caller():
    """No shared default folder: a deck run without WORK set fails at once."""
    old, b.WORK = b.WORK, None
    try:
        with pytest.raises(RuntimeError, match="WORK is not set"):
            b.run_decks([("t85_nowork", "* never run\n.end\n")])
    finally:
        b.WORK = old


def _ratio(path=None):
    out = {}
    for r in ("typ", "leaky"):
        c = BY_ROLE[r]
        rows = b.run_decks([(f"t85_resp_{r}_{'dmg' if path else 'ok'}",
                             b.response_deck("ocsel__lsdlinvm_1", c.section, [(c.temp, c.vdd, 0, r)], path=path))])[0]
        out[r] = b.responses(rows)[r]["ratio"]
    return out


def test_minder_response_good():
    for r, ratio in _ratio().items():
        assert ratio > 10, f"minder current ratio bias 0 / bias VDD at {r}: {ratio:.2f}"


def test_minder_response_damaged_fails(tmp_path):
    bad = damaged("gate_open", tmp_path)
    assert "nc_gate" in open(bad).read()
    for r, ratio in _ratio(bad).items():
        assert ratio < 2, f"damaged minder (gate open) still responds at {r}: ratio {ratio:.2f}"


def test_static_hold_needs_the_minder():
    """Clock stopped high, tree off, sf/125 C/1.62 V: without a minder Q_N flips
    within 1 ms; with the minder at the operating bias it holds."""
    c = BY_ROLE["leaky"]
    cell = "ocsel__lsdlinvm_1"
    pt = [(c.temp, c.vdd, round(c.vdd - b.op_bias(cell), 3), "x")]
    none, withm = b.run_decks([
        ("t85_hold_none", b.hold_deck(cell, c.section, pt, drop=b.FEEDBACK["minder"])),
        ("t85_hold_op", b.hold_deck(cell, c.section, pt)),
    ])
    assert none[0]["q0"] > 0.9 * c.vdd and withm[0]["q0"] > 0.9 * c.vdd
    assert 0 < none[0]["hold"] < 1e-3, f"latch without minder held: {none[0]}"
    assert withm[0]["hold"] < 0, f"latch with minder lost its state after {withm[0]['hold']} s"
