"""Tier 3: damaged copies of our cells must fail sign-off, at the right step.

The damages are listed in tests/cases/damages.json.  Each is applied to a
copy of the built GDS and fed to the same sign-off command the build uses.
"""
import json
import os

import pytest

from conftest import ROOT, run

TIER = "signoff"      # tests/tiers.py

CASES = {k: v for k, v in json.load(open(os.path.join(ROOT, "tests/cases/damages.json"))).items()
         if not k.startswith("_")}


@pytest.mark.parametrize("name", sorted(CASES))
def test_damage_is_caught(name, tmp_path, built_gds):
    d = CASES[name]
    src = os.path.join(built_gds, f"{d['cell']}.gds")
    dst = tmp_path / f"{d['cell']}.gds"
    if d["op"] == "swap":
        r = run("ocsel.signoff.cell_damage", src, str(dst), "swap", *d["pins"])
    else:
        r = run("ocsel.signoff.cell_damage", src, str(dst), d["op"], ",".join(d["layers"]), *map(str, d["box"]))
    assert r.returncode == 0, r.stderr
    r = run("ocsel.signoff.run", d["cell"], "--gds", str(dst), "--out", str(tmp_path / "so"))
    assert r.returncode == 1, r.stdout + r.stderr
    res = json.load(open(tmp_path / "so" / "signoff.json"))
    failed = " ".join(res["fails"])
    for step in d["expect"]:
        assert step in failed, f"{name}: expected {step} to fail, got {res['fails']}"


def test_damage_that_misses_is_refused(tmp_path, built_gds):
    r = run("ocsel.signoff.cell_damage", os.path.join(built_gds, "ocsel__inv_1.gds"), str(tmp_path / "x.gds"),
            "remove", "met2", "0", "0", "0.1", "0.1")
    assert r.returncode != 0 and "removes nothing" in r.stderr


def test_swap_of_an_absent_pin_is_refused(tmp_path, built_gds):
    r = run("ocsel.signoff.cell_damage", os.path.join(built_gds, "ocsel__nand2_1.gds"), str(tmp_path / "x.gds"),
            "swap", "A", "Q")
    assert r.returncode != 0 and "no label Q" in r.stderr


def test_signoff_on_missing_gds_names_it(tmp_path):
    r = run("ocsel.signoff.run", "ocsel__inv_1", "--gds", str(tmp_path / "none.gds"), "--out", str(tmp_path))
    assert r.returncode != 0 and "GDS not found" in r.stderr


def test_signoff_without_a_tool_names_it(tmp_path, built_gds):
    env = dict(os.environ, PATH=os.path.dirname(os.path.realpath(os.sys.executable)))
    r = run("ocsel.signoff.run", "ocsel__inv_1", "--gds", os.path.join(built_gds, "ocsel__inv_1.gds"),
            "--out", str(tmp_path), env=env)
    assert r.returncode != 0 and "required tool 'magic' is not on PATH" in r.stderr


def test_wrong_verilog_model_fails_simulation(tmp_path):
    bad = tmp_path / "bad.v"
    good = open(os.path.join(ROOT, "cells/ocsel__inv_1/ocsel__inv_1.v")).read()
    bad.write_text(good.replace("assign Y = ~A;", "assign Y = A;"))
    net = os.path.join(ROOT, "build/ext/ocsel__inv_1/ocsel__inv_1.rc.spice")
    r = run("ocsel.signoff.function", "ocsel__inv_1", net, str(bad), str(tmp_path / "sim"))
    assert r.returncode == 1 and "model says" in r.stdout


def test_wrong_flop_model_fails_simulation(tmp_path):
    bad = tmp_path / "bad.v"
    good = open(os.path.join(ROOT, "cells/ocsel__dfxtp_1/ocsel__dfxtp_1.v")).read()
    bad.write_text(good.replace("posedge CLK", "negedge CLK"))
    net = os.path.join(ROOT, "build/ext/ocsel__dfxtp_1/ocsel__dfxtp_1.rc.spice")
    r = run("ocsel.signoff.function", "ocsel__dfxtp_1", net, str(bad), str(tmp_path / "sim"))
    assert r.returncode == 1 and "model says" in r.stdout
