"""Tier 4: blocks placed and routed on our cells, signed off on the merged GDS.

The block results come from `make block` (build/block/<design>/); a design
that was not built is skipped with the reason.  Damaged copies of a routed
block (a routing wire moved, a met1 sliver, a shape on a layer nobody maps)
and damaged inputs of the other checks must fail sign-off.
"""
import glob
import json
import os
import re
import shutil
import subprocess

import pytest

from ocsel.block import designs, flow, netlist, platform, signoff

from conftest import BUILD, run

TIER = "blocks"      # tests/tiers.py

NAMES = designs.names()


def built(design):
    so = os.path.join(BUILD, "block", design, "signoff", "signoff.json")
    gds = os.path.join(flow.results_dir(BUILD, design), "6_final.gds")
    if not (os.path.exists(so) and os.path.exists(gds)):
        try:
            miss = designs.missing(design, BUILD)
        except SystemExit as e:
            miss = [str(e)]
        pytest.skip(f"block {design} was not built: " +
                    (f"the library lacks {', '.join(miss)}" if miss else "run `make block`"))
    return json.load(open(so)), gds


@pytest.mark.parametrize("design", NAMES)
def test_block_signed_off(design):
    r, gds = built(design)
    assert os.path.getmtime(os.path.join(BUILD, "block", design, "signoff", "signoff.json")) >= os.path.getmtime(gds), \
        "sign-off is older than the routed GDS"
    assert r["gds"] == os.path.abspath(gds)
    assert r["fails"] == [] and r["pass"], r["fails"]
    assert r["magic_drc"] == 0 and r["klayout_drc"] == 0
    assert r["layers"]["pass"] and r["lvs"]["pass"] and r["cells"]["pass"]
    cells = designs.platform_cells(BUILD)
    count = r["cells"]["count"]
    assert set(count) <= set(cells["cells"]), "a cell that is not ours"
    assert count[cells["tap"]] > 0
    for c in designs.config(design, BUILD).get("OCSEL_REQUIRED_CELLS", "").split():
        assert count.get(c, 0) > 0, f"{c} unused"
    if designs.config(design, BUILD).get("OCSEL_USE_EVERY_CELL") == "1":
        for c in cells["logic"]:
            if c not in cells["no_liberty"]:
                assert count.get(c, 0) > 0, f"{c} of the library is not in the block"
    assert set(r["sta"]) == set(cells["corners"])
    for corner, s in r["sta"].items():
        assert s["setup_wns"] >= 0 and s["hold_wns"] >= 0, (corner, s)
        assert s["slew_violations"] == s["cap_violations"] == s["fanout_violations"] == 0, (corner, s)
        assert s["rc"] in platform.RC_CORNERS, (corner, s)
    assert os.path.exists(os.path.join(BUILD, "block", design, "block.png"))


def _a_built_block():
    for d in ["invchain"] + NAMES:
        so = os.path.join(BUILD, "block", d, "signoff", "signoff.json")
        gds = os.path.join(flow.results_dir(BUILD, d), "6_final.gds")
        if os.path.exists(so) and os.path.exists(gds):
            return d, gds
    pytest.skip("no block was built: run `make block`")


def _signoff_damaged(tmp_path, op, *args):
    design, gds = _a_built_block()
    bad = tmp_path / "damaged.gds"
    r = run("ocsel.block.block_damage", gds, str(bad), op, *map(str, args))
    assert r.returncode == 0, r.stdout + r.stderr
    r = run("ocsel.block.signoff", design, "--gds", str(bad), "--out", str(tmp_path / "so"), "--no-png")
    assert r.returncode == 1, r.stdout + r.stderr
    return json.load(open(tmp_path / "so" / "signoff.json"))


def test_moved_routing_wire_is_caught(tmp_path):
    """The longest met1 signal wire moved one track up: its vias lose it (open)."""
    res = _signoff_damaged(tmp_path, "move", "met1", 0, 0.37)
    assert any(f.startswith("lvs") for f in res["fails"]), res["fails"]


def test_met1_sliver_is_caught_by_both_drc(tmp_path):
    res = _signoff_damaged(tmp_path, "add", "68/20", 0.2, 0.2, 0.3, 0.3)
    assert res["magic_drc"] > 0 and res["klayout_drc"] > 0, res["fails"]


def test_shape_on_unmapped_layer_is_caught(tmp_path):
    """What the shipped sky130hs.lyt does to routing with KLayout 0.30 (notes G1)."""
    res = _signoff_damaged(tmp_path, "add", "68/0", 0.2, 0.2, 1.3, 1.3)
    assert any(f.startswith("layers") for f in res["fails"]), res["fails"]


def test_cell_use_check_refuses_foreign_and_missing_cells():
    cells = {"cells": ["ocsel__inv_1", "ocsel__inv_2", "t", "f"], "logic": ["ocsel__inv_1", "ocsel__inv_2"],
             "no_liberty": [], "tap": "t", "fills": ["f"]}
    db = {"die": [0, 0, 10, 10], "core": [1, 1, 9, 9], "rows": 2, "sites": 30,
          "insts": [("a", "ocsel__inv_1", 0.96, 3.33), ("b", "sky130_fd_sc_hs__inv_1", 1.44, 3.33),
                    ("c", "t", 0.48, 3.33), ("d", "f", 0.48, 3.33)]}
    r = signoff.cell_use(db, cells, {"OCSEL_REQUIRED_CELLS": "ocsel__inv_1", "OCSEL_USE_EVERY_CELL": "1"})
    probs = " ".join(r["problems"])
    assert not r["pass"] and "sky130_fd_sc_hs__inv_1" in probs and "ocsel__inv_2" in probs
    db["insts"] = [i for i in db["insts"] if i[1] not in ("t", "f")]
    probs = " ".join(signoff.cell_use(db, cells, {})["problems"])
    assert "no tap cell" in probs and "no fill cell" in probs


def test_structural_netlist_must_survive():
    cfg = designs.config("invchain", BUILD)
    _, insts = netlist.parse(cfg["SYNTH_NETLIST_FILES"], "invchain")
    db = {"insts": [(n, c, 1.0, 3.33) for c, n, _ in insts]}
    assert signoff.netlist_kept(db, cfg)["pass"] and signoff.netlist_kept(db, cfg)["checked"] == len(insts)
    db["insts"][0] = (db["insts"][0][0], "ocsel__inv_4", 1.0, 3.33)     # resized
    del db["insts"][1]                                                  # removed
    r = signoff.netlist_kept(db, cfg)
    assert not r["pass"] and len(r["problems"]) == 2, r


def test_timing_violations_fail_signoff(tmp_path):
    """A 50 ps clock (setup), outputs held 5 ns (hold), a 1 pF load (capacitance) and a
    fanout limit of 1 (fanout), at every corner."""
    design, _ = _a_built_block()
    work = os.path.join(BUILD, "block", design, "signoff")
    sdc = tmp_path / "tight.sdc"
    text = open(os.path.join(flow.results_dir(BUILD, design), "6_final.sdc")).read()
    text = re.sub(r"-period\s+[\d.]+", "-period 0.05", text)
    text += ("\nset_output_delay -min -5 -clock [lindex [all_clocks] 0] [all_outputs]"
             "\nset_load 1.0 [all_outputs]\nset_max_fanout 1 [current_design]\n")
    sdc.write_text(text)
    for f in ["sta.v"] + [f"block_{rc}.spef" for rc in platform.RC_CORNERS]:
        shutil.copy(os.path.join(work, f), tmp_path / f)
    top = designs.config(design, BUILD)["DESIGN_NAME"]
    r = json.load(open(os.path.join(work, "signoff.json")))
    r["sta"] = {}
    for corner, lib in designs.platform_cells(BUILD)["corners"].items():
        s = signoff.run_sta(corner, lib, top, str(tmp_path), str(sdc))
        assert s["setup_wns"] < 0 and s["hold_wns"] < 0 and s["cap_violations"] > 0, (corner, s)
        assert s["fanout_violations"] > 0, (corner, s)
        r["sta"][corner] = s
    fails = signoff.verdict(r)
    for corner, s in r["sta"].items():
        for k in ("setup_wns", "hold_wns", "cap_violations", "fanout_violations"):
            assert any(f.startswith(f"sta {corner} (rc {s['rc']}):") and k in f for f in fails), (corner, k, fails)
    # a corner that passes everything else but fails one check alone still fails sign-off
    ok = {"rc": "max", "setup_wns": 0.1, "hold_wns": 0.1, "slew_violations": 0, "cap_violations": 0,
          "fanout_violations": 0}
    r["sta"] = {c: dict(ok, rc=rc) for c, rc in zip(signoff.sta_corners(), ("nom", "max", "min"))}
    assert signoff.sta_corners() == ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]
    assert not [f for f in signoff.verdict(r) if f.startswith("sta ")], signoff.verdict(r)
    r0 = dict(r, sta={c: dict(s, setup_wns=0.0, hold_wns=0.0) for c, s in r["sta"].items()})
    assert not [f for f in signoff.verdict(r0) if f.startswith("sta ")]     # zero slack meets
    for c in signoff.sta_corners():
        for k, bad in (("setup_wns", -0.001), ("hold_wns", -0.001), ("slew_violations", 1),
                       ("cap_violations", 1), ("fanout_violations", 1)):
            r2 = dict(r, sta=dict(r["sta"], **{c: dict(r["sta"][c], **{k: bad})}))
            fails = [f for f in signoff.verdict(r2) if f.startswith("sta ")]
            assert len(fails) == 1 and fails[0].startswith(f"sta {c} ") and k in fails[0], (c, k, fails)
        # a corner that did not run fails too
        r2 = dict(r, sta={k: v for k, v in r["sta"].items() if k != c})
        assert [f for f in signoff.verdict(r2) if f.startswith("sta ")] == [f"sta {c}: no result"]


def _build_copy(tmp_path):
    """A copy of the build the platform reads: LEFs of build/lib, the checked
    Liberty the test graph releases (build/libcheck), the GDS."""
    shutil.copytree(os.path.join(BUILD, "lib"), tmp_path / "lib")
    libs = glob.glob(os.path.join(BUILD, "libcheck", "ocsel__*.lib"))
    if not libs:
        pytest.fail("build/libcheck holds no Liberty: run the tests through `make test`")
    for f in libs:
        shutil.copy(f, tmp_path / "lib")
    shutil.copytree(os.path.join(BUILD, "gds"), tmp_path / "gds")


def test_platform_refuses_a_cell_without_gds(tmp_path):
    _build_copy(tmp_path)
    os.remove(tmp_path / "gds" / "ocsel__inv_1.gds")
    r = run("ocsel.block.platform", str(tmp_path))
    assert r.returncode != 0 and "ocsel__inv_1" in r.stderr and "missing" in r.stderr


def test_design_that_lacks_cells_is_refused_by_name(tmp_path):
    cells = designs.platform_cells(BUILD)
    cells["liberty"] = {k: v for k, v in cells["liberty"].items() if k != "ocsel__inv_2"}
    (tmp_path / "platform").mkdir()
    (tmp_path / "platform" / "cells.json").write_text(json.dumps(cells))
    r = run("ocsel.block.designs", "prepare", "invchain", str(tmp_path))
    assert r.returncode != 0 and "ocsel__inv_2" in r.stderr


def test_platform_files_follow_the_row_template():
    from ocsel.tech import row
    d = os.path.join(BUILD, "platform")
    if not os.path.exists(os.path.join(d, "cells.mk")):
        pytest.skip("the platform was not generated: run `make block`")
    pdn = open(os.path.join(d, "pdn.tcl")).read()
    assert f"-layer {{met1}} -width {{{row.RAIL_W:g}}} -pitch {{{2 * row.ROW_H:g}}} -offset {{0}} -followpins" in pdn
    tracks = open(os.path.join(d, "make_tracks.tcl")).read()
    assert "make_tracks li1 -x_offset 0.24 -x_pitch 0.48" in tracks
    assert "make_tracks met1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37" in tracks
    assert "make_tracks met2 -x_offset 0.24 -x_pitch 0.48" in tracks
    assert "tapcell -distance 14" in open(os.path.join(d, "tapcell.tcl")).read()
    lyt = open(os.path.join(d, "ocsel.lyt")).read()
    for name, ld in (("met1.drawing", "68/20"), ("via.drawing", "68/44"), ("met2.pin", "69/16"),
                     ("mcon.drawing", "67/44"), ("met5.drawing", "72/20")):
        assert f"'{name} : {ld}'" in lyt
    assert "<routing-datatype-string>20</routing-datatype-string>" in lyt


def test_platform_refuses_a_gate_without_all_timing_arcs(tmp_path):
    """Yosys's ABC crashes ("failed with status B") on a gate it cannot time from every input."""
    _build_copy(tmp_path)
    lib = tmp_path / "lib" / f"ocsel__{platform.TT}.lib"
    text = lib.read_text()
    i = text.index('cell ("ocsel__inv_1")')
    j = text.index('related_pin : "A"', i)
    lib.write_text(text[:j] + 'related_pin : "Z"' + text[j + len('related_pin : "A"'):])
    r = run("ocsel.block.platform", str(tmp_path))
    assert r.returncode != 0 and "ocsel__inv_1 output Y has no timing arc from A" in r.stderr, r.stderr


@pytest.mark.parametrize("design", NAMES)
def test_orfs_runs_with_a_fixed_router_seed(design, tmp_path):
    """flow/designs/common.mk fixes OR_SEED (the detailed router's -or_seed): ORFS reads
    that value for every design, also when the environment names another one."""
    m = re.search(r"^export OR_SEED\s*=\s*(\d+)\s*$", open(os.path.join(designs.DESIGNS, "common.mk")).read(), re.M)
    assert m, "flow/designs/common.mk sets no fixed OR_SEED (export OR_SEED = <n>)"
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.exists(os.path.join(flow_home, "Makefile")):
        pytest.fail(f"FLOW_HOME={flow_home!r} holds no OpenROAD-flow-scripts Makefile: run through `make test`")
    env = flow.make_env(OR_SEED=str(int(m.group(1)) + 1))
    p = subprocess.run(["make", "-s", "-f", os.path.join(flow_home, "Makefile"),
                        f"DESIGN_CONFIG={os.path.join(designs.DESIGNS, design, 'config.mk')}",
                        f"OCSEL_BUILD={BUILD}", f"WORK_HOME={tmp_path / 'orfs'}", "print-OR_SEED"],
                       cwd=tmp_path, env=env, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    assert f"OR_SEED: {m.group(1)}" in p.stdout.splitlines(), p.stdout + p.stderr
    # and the routed block (make block) was routed with it
    log = os.path.join(flow.logs_dir(BUILD, design), "5_2_route.log")
    assert os.path.exists(log), f"{log} missing: run the tests through `make test` (make block)"
    assert re.search(rf"^detailed_route .*-or_seed {m.group(1)}\b", open(log).read(), re.M), \
        f"{log}: detailed_route ran without -or_seed {m.group(1)}"
