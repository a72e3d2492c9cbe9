"""LSDL margin benches (python -m ocsel.studies.lsdl_margins): every pass/fail check
passes on the hand schematic and fails on a damaged one (edits of the hand
schematic declared in tests/cases/lsdl/damages.toml, each saying what was
damaged, written into this module's tmp folder), at one or two corners each;
plus the CLI on an extracted-style netlist (tests/cases/lsdl/, other port
order, generated node names, parasitics).

Schematic stand-ins only (no layout yet).  Needs ngspice and PDK_ROOT; each
test well under a minute (about 2.5 min in all with 3 ngspice processes).
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys

import pytest

from ocsel.library import lsdl_cells
from ocsel.lsdl.bench import op_bias
from ocsel.lsdl import bench as b
from ocsel.studies import lsdl_margins as m

TIER = "studies"      # tests/tiers.py

from schematic_edits import damaged, declarations

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "lsdl")
INVM, NAND, INVK = "ocsel__lsdlinvm_1", "ocsel__lsdlnand2m_1", "ocsel__lsdlinvk_1"
_DAMAGED = {}     # "dir": this module's folder for the damaged netlists


@pytest.fixture(scope="module", autouse=True)
def need_tools(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.skip("ngspice not on PATH")
    if not os.path.isdir(os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A")):
        pytest.skip("PDK_ROOT holds no sky130A")
    old = b.WORK
    b.WORK = str(tmp_path_factory.mktemp("lsdl_work"))
    _DAMAGED["dir"] = str(tmp_path_factory.mktemp("lsdl_damaged"))
    yield
    b.WORK = old


def case(cell, name):
    """The damaged netlist `name` of `cell` (declared in damages.toml, written
    into this module's folder), or the stored extracted-style netlist."""
    if name == "extracted_style":
        p = os.path.join(CASES, f"{cell}.{name}.spice")
        assert os.path.exists(p), p
        return p
    assert declarations()[name]["cell"] == cell, (cell, name)
    return damaged(name, _DAMAGED["dir"])


def bench(name, cell, path=None, dyn="dyn", **cfg):
    """Run one bench on one netlist with a reduced configuration -> that cell's result."""
    ctx = m.Ctx({cell: path or b.cell_path(cell)}, {cell: dyn}, "ci", "/nonexistent")
    ctx.cfg = dict(ctx.cfg, **cfg)
    return getattr(m, f"bench_{name}")(ctx)["cells"][cell]


def test_all_pairs_covers_every_transition():
    for cell in b.CELLS:
        vec = m.all_pairs(cell)
        pairs = {(m.vs(a), m.vs(c)) for a, c in zip(vec, vec[1:])}
        n = 2 ** len(b.CELLS[cell]["inputs"])
        assert len(pairs) == n * n and len(vec) == n * n + 1


def test_function_and_glitch_good():
    for cell in (INVM, NAND):
        r = bench("function", cell, function=("typ", "slow_hot"))
        assert r["pass"], r
        g = bench("glitch", cell, function=("typ", "slow_hot"))
        assert g["pass"], g


def test_function_fails_when_the_tree_never_evaluates():
    r = bench("function", INVM, case(INVM, "tree_off"), function=("typ",))
    assert not r["pass"] and r["corners"]["typ"]["fail_op"]


def test_glitch_fails_on_a_slow_tree():
    """The slow tree still gives the right Q_N (function passes) but the held-low
    Q_N glitches far beyond 10 % of VDD."""
    p = case(INVM, "slow_tree")
    assert bench("function", INVM, p, function=("typ",))["pass"]
    g = bench("glitch", INVM, p, function=("typ",))
    assert not g["pass"] and g["corners"]["typ"]["glitch_op"] > m.GLITCH_LIMIT


def test_hold_good_minder_and_keeper():
    for cell in (INVM, INVK):
        r = bench("hold", cell, hold=("leaky", "leaky_ff"))
        assert r["pass"], r


def test_hold_fails_without_minder():
    r = bench("hold", INVM, case(INVM, "no_minder"), hold=("leaky",))
    assert not r["pass"]
    x = r["corners"]["leaky"]["0"]
    assert not x["pass_"] and x["hold"] < m.CONFIGS["ci"]["tlong"]


def test_hold_fails_with_minder_gate_open():
    """The open minder gate holds the 20 us evaluate (as the findings said) but the
    minder no longer answers its bias: the hold bench's response check fails."""
    r = bench("hold", INVM, case(INVM, "gate_open"), hold=("leaky",))
    assert not r["pass"]
    assert all(not x["pass_"] for x in r["response"].values())


def test_hold_fails_with_weak_keeper():
    r = bench("hold", INVK, case(INVK, "weak_keeper"), hold=("leaky",))
    assert not r["pass"] and not r["corners"]["leaky"]["0"]["pass_"]


def test_hold_judged_from_q_n_alone_still_fails_without_minder():
    r = bench("hold", INVM, case(INVM, "no_minder"), dyn=None, hold=("leaky",))
    assert not r["pass"]


def test_window_good_and_damaged():
    cfg = dict(window=("fight", "leaky"), window_step=0.2)
    good = bench("window", INVK, **cfg)
    assert good["pass"] and good["common"], good
    # without a minder the stopped latch never holds at the leaky corner
    nom = bench("window", INVM, case(INVM, "no_minder"), window=("leaky",), window_step=0.4)
    assert not nom["pass"] and nom["corners"]["leaky"]["hold_edge"] == float("inf")
    # a too-strong keeper slows evaluation beyond 10 % at the operating bias
    strong = bench("window", INVK, case(INVK, "strong_keeper"), window=("fight",), window_step=0.2)
    assert not strong["pass"] and strong["corners"]["fight"]["speed_edge"] < op_bias(INVK)


def test_mc_good_and_damaged():
    good = bench("mc", INVM, mc=("leaky",), mc_n=4)
    assert good["pass"] and good["corners"]["leaky"]["samples"] == 4
    bad = bench("mc", INVM, case(INVM, "no_minder"), mc=("leaky",), mc_n=4)
    assert not bad["pass"] and bad["corners"]["leaky"]["hold_pass"] == 0
    strong = bench("mc", INVK, case(INVK, "strong_keeper"), mc=("fight",), mc_n=4)
    assert not strong["pass"] and strong["corners"]["fight"]["speed_pass"] == 0


def test_mc_draws_are_fresh_and_reproducible():
    """setseed + reset: samples differ from each other, the same seed repeats them."""
    c = m.BY_ROLE["typ"]
    vec = m.short_vectors(INVM)
    deck = b.mc_deck(INVM, "tt_mm", c.temp, c.vdd, c.vdd - 0.4, 3, 7, vec, m.off_vectors(INVM))
    r1, r2 = b.run_decks([("mc_a", deck), ("mc_b", deck)])
    d1 = [x["dfall1"] for x in r1 if x["part"] == "off"]
    d2 = [x["dfall1"] for x in r2 if x["part"] == "off"]
    assert d1 == d2 and len(set(d1)) == 3


def test_keeper_margin_good_and_bridged():
    cfg = dict(keeper_hold=("leaky",), keeper_eval=("fight",))
    good = bench("keeper", INVK, **cfg)
    assert good["pass"] and good["margin"] >= m.KEEPER_MARGIN
    bad = bench("keeper", INVM, case(INVM, "bridge"), **cfg)
    assert not bad["pass"] and bad["margin"] < m.KEEPER_MARGIN


def test_pulse_good_too_short_and_weak_precharge():
    good = bench("pulse", INVM, pulse=("slow",))
    assert good["pass"]
    # only pulses shorter than the latch needs: no passing width at all
    short = bench("pulse", INVM, pulse=("slow",), widths=[40e-12, 50e-12])
    assert not short["pass"] and short["corners"]["slow"]["min_low"] is None
    weak = bench("pulse", INVM, case(INVM, "weak_precharge"), pulse=("slow",))
    assert not weak["pass"]


def test_cli_extracted_style_netlist(tmp_path):
    """The CLI on a netlist with Magic-like port order, generated node names and
    parasitics: passes with --node dyn=<name>; the minder-less schematic fails
    (exit status 3) and its JSON says why."""
    ext = case(INVM, "extracted_style")
    out = tmp_path / "ext"
    p = subprocess.run([sys.executable, "-m", "ocsel.studies.lsdl_margins", "--ci", "--bench", "function,hold",
                        "--netlist", f"{INVM}={ext}", "--node", "dyn=a_112_47#", "--out", str(out)],
                       cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert p.returncode == 0, p.stdout + p.stderr
    j = json.load(open(out / "hold.json"))
    assert j["pass"] and j["netlists"][INVM]["kind"] == "variant" and j["netlists"][INVM]["dyn"] == "a_112_47#"
    assert (out / "hold.png").stat().st_size > 1000
    out2 = tmp_path / "bad"
    p = subprocess.run([sys.executable, "-m", "ocsel.studies.lsdl_margins", "--ci", "--bench", "hold",
                        "--netlist", f"{INVM}={case(INVM, 'no_minder')}", "--out", str(out2)],
                       cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert p.returncode == 3 and "FAIL" in p.stdout, p.stdout + p.stderr
    assert not json.load(open(out2 / "hold.json"))["pass"]


def test_dynamic_node_found_in_extracted_netlists(tmp_path):
    """ocsel.lsdl.nodes finds one precharge drain per tree in each extracted
    latch, each on the tree it tops, and refuses a netlist with a precharge
    device removed."""
    from ocsel.lsdl import nodes
    for cell in lsdl_cells():
        net = os.path.join(ROOT, "build", "ext", cell, f"{cell}.rc.spice")
        if not os.path.exists(net):
            pytest.fail(f"{net} missing: run the tests through `make test`")
        found = nodes.dyn_nodes(net, cell)
        assert len(found) == len(b.CELLS[cell]["labels"]) and len(set(found)) == len(found), found
        assert all(n.split(".")[0] not in ("VPWR", "VGND", "CLK", "Q_N") for n in found)
        text = open(net).read()
        pre = [ln for ln in text.splitlines() if ln.startswith("X") and "pfet" in ln
               and ln.split()[2].startswith("CLK.") and "VPWR" in " ".join(ln.split()[1:4:2])]
        assert len(pre) == len(found), pre
        bad = tmp_path / f"{cell}.spice"
        bad.write_text(text.replace(pre[0] + "\n", ""))
        with pytest.raises(SystemExit, match=f"expected {len(found)} precharge pfet"):
            nodes.dyn_nodes(str(bad), cell)
        if len(found) == 1:
            assert nodes.dyn_node(net, cell) == found[0]
        else:
            with pytest.raises(SystemExit, match="use dyn_nodes"):
                nodes.dyn_node(net, cell)


def test_dynamic_nodes_told_apart_by_their_trees(tmp_path):
    """In a two-node latch dyn1 is the node the A-B tree tops and dyn2 the C
    tree's, whatever the netlist calls them; a node that tops no tree stops."""
    from ocsel.lsdl import nodes
    src = open(b.cell_path(AOI)).read()
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(src.replace("dyn1", "zz").replace("dyn2", "dyn1").replace("zz", "dyn2"))
    assert nodes.dyn_nodes(b.cell_path(AOI), AOI) == ("dyn1", "dyn2")
    assert nodes.dyn_nodes(str(swapped), AOI) == ("dyn2", "dyn1")
    cut = tmp_path / "cut.spice"
    cut.write_text(src.replace("XEVAL_C dyn2 C nf2", "XEVAL_C xx C nf2"))
    with pytest.raises(SystemExit, match="tree 2"):
        nodes.dyn_nodes(str(cut), AOI)


BENCHES = ("function", "glitch", "hold", "window", "mc", "keeper", "pulse")


@pytest.mark.parametrize("bench", BENCHES)
def test_ci_sweep_on_extracted_netlists_passes(bench):
    """`make lsdl-margins-ci` (in the test graph) ran every bench on the library's
    latches' extracted netlists with their found dynamic nodes, and each
    passed its limit at the corners of the reduced sweep (docs/lsdl_margins.md;
    the full sweep's verdicts are in reports/lsdl_latch.md)."""
    f = os.path.join(ROOT, "build", "lsdl-ci", f"{bench}.json")
    if not os.path.exists(f):
        pytest.fail(f"{f} missing: run the tests through `make test`")
    d = json.load(open(f))
    assert d["mode"] == "ci" and d["label"].startswith("extracted"), d["label"]
    assert set(d["cells"]) == set(lsdl_cells())
    bad = [c for c, v in d["cells"].items() if not v.get("pass")]
    assert not bad and d.get("pass"), f"{bench} failed for {bad}: see build/lsdl-ci/lsdl_latch.md"


def test_planted_fault_minder_gate_contact_fails_hold(tmp_path, built_gds):
    """Planted fault 1 of the issue, on the layout: the minder bias device's
    only gate contact removed (tests/cases/damages.json), the copy extracted,
    and the hold bench (reduced sweep) run on it: it must fail, on the minder
    response (the bias no longer reaches the minder); the intact cell passes
    the same bench in test_ci_sweep_on_extracted_netlists_passes."""
    from ocsel.lsdl import nodes
    from ocsel.signoff import cell_damage as damage
    from ocsel.signoff.run import extract
    d = json.load(open(os.path.join(ROOT, "tests", "cases", "damages.json")))["lsdl_minder_gate_contact"]
    cell = d["cell"]
    bad = str(tmp_path / f"{cell}.gds")
    damage.damage(os.path.join(built_gds, f"{cell}.gds"), bad, d["op"], d["layers"], tuple(d["box"]))
    net = extract(cell, bad, os.path.join(ROOT, "cells", cell, f"{cell}.spice"),
                  str(tmp_path / "ext"))["rc"]
    dyn = nodes.dyn_node(net, cell)
    r = subprocess.run([sys.executable, "-m", "ocsel.studies.lsdl_margins", "--ci", "--bench", "hold",
                        "--netlist", f"{cell}={net}", "--node", f"{cell}:dyn={dyn}",
                        "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 3, r.stdout[-2000:] + r.stderr[-2000:]
    assert "minder response" in r.stdout and "FAIL" in r.stdout


def test_cli_refuses_a_cell_whose_dynamic_node_is_unknown(tmp_path):
    """No bench skips a cell it cannot judge: without --node, the extracted-style
    netlist (generated node names) is refused, naming the cell and the option."""
    ext = case(INVM, "extracted_style")
    p = subprocess.run([sys.executable, "-m", "ocsel.studies.lsdl_margins", "--ci", "--bench", "keeper",
                        "--netlist", f"{INVM}={ext}", "--out", str(tmp_path / "o")],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 1, p.stdout + p.stderr
    assert f"dynamic node not found in {INVM}" in p.stderr and "--node CELL:dyn=NAME" in p.stderr
    assert not (tmp_path / "o" / "keeper.json").exists()


# ---- latches with two dynamic nodes (the complex-output latches) ----------------

AOI, NAND3M, NAND3K = "ocsel__lsdlaoi21m_1", "ocsel__lsdlnand3m_1", "ocsel__lsdlnand3k_1"
TWO = ("dyn1", "dyn2")


def test_two_node_cells_pass_function_and_hold_on_their_schematics():
    for cell in (AOI, NAND3M, NAND3K):
        assert b.CELLS[cell]["labels"] == TWO
        assert bench("function", cell, dyn=TWO, function=("typ",))["pass"], cell
        r = bench("hold", cell, dyn=TWO, hold=("leaky_warm",))
        assert r["pass"], (cell, r)
        # every vector that leaves a tree off is run, each off node watched
        per = r["corners"]["leaky_warm"]
        assert set(per) == {m.vs(v) for v in m.hold_vectors(cell)} and len(per) == 7
        for v, x in per.items():
            want = {TWO[j] for j in m.held_nodes(cell, dict(zip("ABC", map(int, v))))}
            assert set(x["nodes"]) == want, (cell, v, x["nodes"])


def test_hold_watches_each_dynamic_node():
    """dyn2 without its minder: the hold bench fails on dyn2, and only there:
    every check on dyn1 passes, so a bench that watched dyn1 alone would pass."""
    r = bench("hold", AOI, case(AOI, "no_minder2"), dyn=TWO, hold=("leaky",))
    assert not r["pass"]
    per = r["corners"]["leaky"]
    assert any(x["nodes"].get("dyn2", {}).get("dyn_fail") for x in per.values()), per
    assert all(x["nodes"]["dyn1"]["dyn_fail"] is None for x in per.values() if "dyn1" in x["nodes"]), per
    assert any(f.startswith("dyn2 ") for x in per.values() for f in x["fails"])
    assert not any("dyn1" in f for x in per.values() for f in x["fails"])


def test_static_hold_needs_every_off_node():
    """The window's static hold (dc_deck) at a vector where tree 1 evaluates and
    tree 2 is off asks dyn2 alone to hold; with every tree on it refuses."""
    deck = b.dc_deck(AOI, "tt", [(25, 1.8, 0.0, "t")], vec={"A": 1, "B": 1, "C": 0}, dyn=TWO)
    assert f"v({b.dynp(1)}) ge" in deck and f"v({b.dynp(0)}) ge" not in deck
    with pytest.raises(ValueError, match="every tree is on"):
        b.dc_deck(AOI, "tt", [(25, 1.8, 0.0, "t")], vec={"A": 1, "B": 1, "C": 1}, dyn=TWO)


def test_keeper_margin_fails_on_a_bridge_on_the_second_node():
    r = bench("keeper", NAND3K, case(NAND3K, "bridge2"), dyn=TWO, keeper_hold=("leaky",),
              keeper_eval=("fight",), keeper_per_decade=2)
    assert not r["pass"]
    nodes = r["nodes"]
    assert nodes["dyn2"]["leaky"]["i_hold_min"] is None or \
        nodes["dyn2"]["leaky"]["i_hold_min"] > 100 * (nodes["dyn1"]["leaky"]["i_hold_min"] or 1e-12), nodes


def test_planted_fault_second_minder_gate_contact_fails_that_node_alone(tmp_path, built_gds):
    """Planted fault 1 of issue 13, on the layout: the VBIAS gate contact of
    dyn2's minder removed (tests/cases/damages.json), the copy extracted, its
    two dynamic nodes found, and the hold bench (reduced sweep) run on it: it
    fails, on dyn2's minder response alone; every check of dyn1 (its response,
    its hold in every vector) passes, so a bench that watched dyn1 alone would
    have passed this copy.  (With the gate floating the simulator leaves the
    minder on, so the long evaluate itself holds: the response check is the
    one that sees a minder deaf to its bias, as for the basic latch.)"""
    from ocsel.lsdl import nodes
    from ocsel.signoff import cell_damage as damage
    from ocsel.signoff.run import extract
    d = json.load(open(os.path.join(ROOT, "tests", "cases", "damages.json")))["lsdl_complex_minder2_gate_contact"]
    cell = d["cell"]
    bad = str(tmp_path / f"{cell}.gds")
    damage.damage(os.path.join(built_gds, f"{cell}.gds"), bad, d["op"], d["layers"], tuple(d["box"]))
    net = extract(cell, bad, os.path.join(ROOT, "cells", cell, f"{cell}.spice"), str(tmp_path / "ext"))["rc"]
    d1, d2 = nodes.dyn_nodes(net, cell)
    r = subprocess.run([sys.executable, "-m", "ocsel.studies.lsdl_margins", "--ci", "--bench", "hold",
                        "--netlist", f"{cell}={net}", "--node", f"{cell}:dyn1={d1}", "--node", f"{cell}:dyn2={d2}",
                        "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 3, r.stdout[-2000:] + r.stderr[-2000:]
    j = json.load(open(tmp_path / "out" / "hold.json"))["cells"][cell]
    resp = j["response_nodes"]
    assert all(not x["pass"] for x in resp["dyn2"].values()), resp
    assert all(x["pass"] and x["ratio"] > 100 for x in resp["dyn1"].values()), resp
    fails = [f for per in j["corners"].values() for x in per.values() for f in x["fails"]]
    assert not any(f.startswith("dyn1") for f in fails), fails
