"""Tier 0: the technology tables themselves, and the kit they come from."""
import subprocess
import sys

import pytest

from ocsel import draw
from ocsel.block.flow import make_env
from ocsel.tech import LAYER, rules as R, row

from conftest import ROOT

TIER = "tech"      # tests/tiers.py


def on_grid(v):
    return abs(round(v / R.GRID) * R.GRID - v) < 1e-9


# the one rule whose kit value is zero: li1 may end at the mcon's edge (ct.4)
ZERO_RULES = {"LI_ENC_MCON"}


def test_rule_values_on_grid_and_positive():
    vals = {k: v for k, v in vars(R).items() if k.isupper()}
    assert len(vals) > 40
    for k, v in vals.items():
        if k in ZERO_RULES:
            assert v == 0, f"{k}={v}: the kit's rule is zero"
        else:
            assert v > 0, k
        if k not in ("LI_AREA", "M1_AREA", "M2_AREA"):
            assert on_grid(v), f"{k}={v} off the 5 nm grid"


def test_layer_numbers_are_the_kits():
    want = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44),
            "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
            "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "hvtp": (78, 44), "lvtn": (125, 44),
            "areaid_standardc": (81, 4), "pwell_pin": (122, 16), "pwell_label": (64, 59)}
    for name, ld in want.items():
        assert (LAYER[name].layer, LAYER[name].datatype) == ld, name


def test_row_template_consistent():
    assert row.ROW_H == 3.33 and row.SITE_W == 0.48
    assert row.MET1_TRACK == (0.185, 0.37)
    # nine met1 tracks fit between the rails' centres
    assert row.track(8, "met1") < row.ROW_H
    assert row.DIFF_EDGE * 2 >= R.DIFF_S
    assert row.NDIFF_Y1_MAX + R.NWELL_S_NDIFF <= row.NWELL_Y0 + 1e-9
    assert row.PDIFF_Y0_MIN - R.NWELL_ENC_PDIFF >= row.NWELL_Y0 - 1e-9
    # tap implants: split one implant spacing below the logic split
    assert row.IMPLANT_SPLIT - row.TAP_SPLIT >= R.IMPLANT_S
    assert row.TAP_BAND >= R.IMPLANT_W


def test_snap_refuses_off_grid():
    assert draw.snap(0.125) == 0.125
    with pytest.raises(draw.OffGridError, match="off the 5 nm grid"):
        draw.snap(0.1234)


def test_unknown_kit_is_refused_by_name(tmp_path):
    """The kit's name comes from $PDK: a name Ocsel is not written for (the made-up
    `nokit`) stops `make tools` and the Python steps with an error naming it, and so
    does a PDK_ROOT that does not hold the kit."""
    from ocsel import spice
    assert spice.kit({}) == "sky130A" and spice.kit({"PDK": "sky130A"}) == "sky130A"
    with pytest.raises(SystemExit, match=r"^PDK=nokit: unknown kit; Ocsel is written for sky130A$"):
        spice.kit({"PDK": "nokit"})
    p = subprocess.run(["make", "-s", "tools"], cwd=ROOT, env=make_env(PDK="nokit"), capture_output=True, text=True)
    assert p.returncode != 0 and "PDK=nokit: unknown kit" in p.stdout + p.stderr, p.stdout + p.stderr
    # a Python step that needs the kit's models: a clear message, no traceback
    resim = [sys.executable, "-m", "ocsel.char.resim", "lib/ocsel__tt_025C_1v80.lib", "ocsel__inv_1",
             "--netlist-dir", "build/ext", "--work", str(tmp_path / "w")]
    p = subprocess.run(resim, cwd=ROOT, env=make_env(PDK="nokit"), capture_output=True, text=True)
    assert p.returncode != 0 and p.stderr.strip() == "PDK=nokit: unknown kit; Ocsel is written for sky130A", \
        p.stdout + p.stderr
    # the kit's name is right but PDK_ROOT does not hold it
    empty = tmp_path / "pdk_root"
    empty.mkdir()
    p = subprocess.run(resim, cwd=ROOT, env=make_env(PDK_ROOT=str(empty)), capture_output=True, text=True)
    assert p.returncode != 0 and p.stderr.strip().startswith(f"PDK_ROOT={empty} holds no sky130A"), \
        p.stdout + p.stderr
