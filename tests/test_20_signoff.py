"""Tier 2: every cell of the library passed its sign-off in this build."""
import json
import os

import pytest

from ocsel import library

from conftest import BUILD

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
    if library.spec(cell).kind == "logic":
        assert set(r["sim"]) == {"tt_025C_1v80", "ss_100C_1v60"}
        for corner in r["sim"].values():
            assert corner["pass"] and corner["vectors"] >= 2 ** len(library.spec(cell).inputs)
    else:
        assert r["sim"]["dc"]["pass"]
