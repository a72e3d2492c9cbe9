"""Tier 2: every cell of the library passed its sign-off in this build."""
import json
import os

import pytest

from ocsel import library

from conftest import BUILD

TIER = "signoff"      # tests/tiers.py

STEPS = ("magic_drc_framed", "magic_drc_array", "klayout_drc_framed", "klayout_drc_array")


@pytest.mark.parametrize("cell", list(library.CELLS))
def test_cell_signed_off(cell):
    f = os.path.join(BUILD, "signoff", cell, "signoff.json")
    assert os.path.exists(f), f"{cell} was not signed off: run through `make test`"
    r = json.load(open(f))
    assert r["fails"] == [] and r["pass"]
    for k in STEPS:
        assert r[k] == 0, k
    assert r["lvs"]["pass"] and r["xor"]["pass"]
    spec = library.spec(cell)
    if spec.clock:                  # clocked bench: the flip-flop, the LSDL latches
        assert set(r["sim"]) == {"tt_025C_1v80", "ss_100C_1v60"}
        assert all(c["pass"] and c["vectors"] >= 10 for c in r["sim"].values())
    elif spec.outputs:              # logic: every input vector
        assert set(r["sim"]) == {"tt_025C_1v80", "ss_100C_1v60"}
        for corner in r["sim"].values():
            assert corner["pass"] and corner["vectors"] >= 2 ** len(library.spec(cell).inputs)
    else:
        assert r["sim"]["dc"]["pass"]


def test_mixed_abutment_clean():
    f = os.path.join(BUILD, "signoff", "mixed", "mixed.json")
    assert os.path.exists(f), "mixed abutment not run: run through `make test`"
    r = json.load(open(f))
    assert r["magic_drc"] == 0 and r["klayout_drc"] == 0 and r["pass"]
    assert r["cells"] == len(library.CELLS)


def test_mixed_abutment_sees_a_template_fault(tmp_path, built_gds):
    """An npc band pulled 0.1 um back from one cell's edge leaves a gap under
    npc.2 against its neighbour's band: each cell alone is still clean."""
    import shutil
    from ocsel.signoff import cell_damage as damage
    d = tmp_path / "gds"
    shutil.copytree(built_gds, d)
    src = d / "ocsel__nand2_1.gds"
    damage.damage(str(src), str(src), "remove", ["npc"], (0.0, 1.0, 0.1, 2.0))
    from conftest import run
    r = run("ocsel.signoff.mixed", str(d), str(tmp_path / "out"))
    assert r.returncode == 1 and "KLayout 0 errors" not in r.stdout, r.stdout
