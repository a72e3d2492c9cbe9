"""Tier 5: reports/adders.md (our adders beside the kit's hd cells).

(a) the committed report holds sane figures for every row of the bench's table,
    on both sides and at every corner;
(b) the bench fails clearly on a damaged cell: an inverter whose output port is
    disconnected (tests/cases/adders/) gives no delay -> an error naming the arc,
    where its intact twin measures.  One corner, one tiny cell: a few seconds.
"""
import os
import re
from concurrent.futures import ProcessPoolExecutor

import pytest

from ocsel.studies import adders_vs_kit as adders, transition_walk as walk

from conftest import ROOT

TIER = "studies"      # tests/tiers.py

REPORT = os.path.join(ROOT, "reports", "adders.md")
CASES = os.path.join(ROOT, "tests", "cases", "adders")
TT = "tt_025C_1v80"


def report_rows():
    if not os.path.exists(REPORT):
        pytest.fail("reports/adders.md is missing: make reports/adders.md")
    text = open(REPORT).read()
    sec = text.split("## Summary", 1)
    assert len(sec) == 2, "report has no Summary section"
    rows = {}
    for ln in sec[1].split("\n## ", 1)[0].splitlines():
        c = [x.strip() for x in ln.strip().strip("|").split("|")]
        if len(c) == 9 and c[1] in adders.DEFAULT_CORNERS:
            rows[(c[0], c[1])] = c
    return text, rows


def num(s):
    m = re.match(r"\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)", s)
    assert m, f"not a number: {s!r}"
    return float(m.group(1))


def expected_labels(e):
    kit = f"2 x {e.kit[2:]}" if e.kit.startswith("2x") else e.kit
    return [e.ours, kit]


@pytest.mark.parametrize("key", adders.DEFAULT_CELLS)
def test_report_figures(key):
    text, rows = report_rows()
    e = adders.TABLE[key]
    for label in expected_labels(e):
        for c in adders.DEFAULT_CORNERS:
            r = rows.get((label, c))
            assert r, f"no summary row for {label} at {c} in reports/adders.md"
            area, load, worst, energy, leak = num(r[2]), num(r[3]), num(r[5]), num(r[6]), num(r[7])
            assert area > 0, f"{label} {c}: area {area}"
            assert 0 < load < 0.2e3, f"{label} {c}: load {load} fF"
            assert 0 < worst < 5, f"{label} {c}: worst delay {worst} ns"
            assert energy > 0, f"{label} {c}: energy {energy} fJ"
            assert leak >= 0, f"{label} {c}: leakage {leak} nW"
            caps = dict(x.split("=") for x in r[4].split())
            assert set(caps) == set(e.inputs), f"{label} {c}: caps for {sorted(caps)}"
            assert all(0 < float(v) < 100 for v in caps.values()), f"{label} {c}: caps {caps}"
        # every arc row of the cell: all delays present, > 0 and < 5 ns
        for c in adders.DEFAULT_CORNERS:
            sec = text.split(f"### {key} at {c}", 1)
            assert len(sec) == 2, f"no arc table for {key} at {c}"
            arcs = [ln for ln in sec[1].split("\n### ", 1)[0].splitlines() if "->" in ln and ln.startswith("|")]
            assert arcs, f"{key} {c}: empty arc table"
            for ln in arcs:
                cells = [x.strip() for x in ln.strip("|").split("|")]
                for v in (cells[1], cells[3], cells[4]):      # ours, ours@kit load, kit
                    assert v != "-", f"{key} {c}: arc {cells[0]} has no delay ({ln})"
                    assert 0 < float(v) < 5, f"{key} {c}: arc {cells[0]} delay {v} ns"


def test_report_headline_and_commit():
    text, _ = report_rows()
    assert re.search(r"from commit `[0-9a-f]{7,}", text), "report does not name its commit"
    assert re.search(r"ocsel__fa_1 [0-9.]+ um2 against the hs fa_1 target [0-9.]+ um2", text)
    for c in adders.DEFAULT_CORNERS:
        assert re.search(rf"\* {c}: CIN->COUT at hd fa_1's FO4 load [0-9.]+ fF.*COUT rise [0-9.]+ ns vs "
                         r"[0-9.]+ ns.*COUT fall [0-9.]+ ns vs [0-9.]+ ns", text), f"no CIN->COUT headline at {c}"


def test_makefile_lists_the_table():
    mk = open(os.path.join(ROOT, "Makefile")).read()
    m = re.search(r"^ADDERS\s*:=\s*(.*)$", mk, re.M)
    assert m, "Makefile has no ADDERS list"
    assert m.group(1).split() == [adders.TABLE[k].ours for k in adders.DEFAULT_CELLS]
    assert re.search(r"^report:.*reports/adders\.md", mk, re.M)


def test_kit_extractions_stay_out_of_the_committed_tree():
    """The kit's extractions go to the run's folder below build/ (the default) or
    outside the repository; a folder in the committed tree is refused before Magic runs."""
    from ocsel.studies import kit_cells as kit
    assert kit.default_scratch() == os.path.join(ROOT, "build", "bench", "kit_ext")
    mk = open(os.path.join(ROOT, "Makefile")).read()
    assert re.search(r"ocsel\.studies\.adders_vs_kit .*--scratch build/bench/kit_ext", mk), \
        "make reports/adders.md names no run folder below build/"
    for bad in (ROOT, os.path.join(ROOT, "cells", "kit_ext"), os.path.join(ROOT, "build")):
        with pytest.raises(SystemExit, match="inside the repository but not below"):
            kit.extract("sky130_fd_sc_hd__inv_1", bad)


def case_side(name):
    e = adders.TABLE["inv_1"]
    return adders.Side(e, "ours", name, name, os.path.join(CASES, name.replace("case_", "") + ".spice"),
                       "test case", 1.0, "test case")


def test_bench_measures_intact_case(tmp_path):
    s = case_side("case_inv_ok")
    with ProcessPoolExecutor(2) as pool:
        r = adders.measure([s], [TT], str(tmp_path), pool)[(s.id, TT)]
    arcs = r["at"][0]["arcs"]
    assert set(arcs) == {("A", "Y", "rise"), ("A", "Y", "fall")}
    assert all(0 < a["worst"] < 1 for a in arcs.values()), arcs
    assert r["at"][0]["energy_fJ"] > 0 and r["at"][0]["n_trans"] == 2
    assert 0 < r["caps"]["A"] < 20


def test_bench_rejects_disconnected_output(tmp_path):
    s = case_side("case_inv_y_open")
    # the whole bench: the DC check at every vector already fails, naming the output
    with ProcessPoolExecutor(2) as pool:
        with pytest.raises(walk.BenchError, match=r"DC value of Y"):
            adders.measure([s], [TT], str(tmp_path / "bench"), pool)
    # the transient measurement on its own: no delay -> error naming the arc
    job = adders.walk_jobs(s, TT, [0.005], str(tmp_path / "walk"), "fo4", 20)[0]
    with pytest.raises(walk.BenchError, match=r"no delay measured for A (rise|fall) -> Y"):
        job.run()


def test_euler_walk_covers_every_transition():
    for n in range(1, 6):
        steps = walk.euler_walk(n)
        assert len(steps) == len(set(steps)) == n * 2 ** n
        v = 0
        for u, p in steps:
            assert u == v
            v = u ^ (1 << p)
        assert v == 0
