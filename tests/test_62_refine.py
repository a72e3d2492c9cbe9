"""The two-pass arc transient (coarse window + fine edges, ocsel.char.arcs)
agrees with the one-pass fine reference, and the comparison sees a step
that is too coarse."""
import os

import pytest

from conftest import BUILD

from ocsel.char import arcs, refine

TIER = "libcheck"      # tests/tiers.py

CELLS = "ocsel__inv_1,ocsel__buf_4"


def _args(tmp_path):
    for c in CELLS.split(","):
        if not os.path.exists(os.path.join(BUILD, "ext", c, f"{c}.rc.spice")):
            pytest.skip("extracted netlists not built: run through `make test`")
    return ["--cells", CELLS, "--slews", "0,3", "--netlist-dir", os.path.join(BUILD, "ext"),
            "--work", str(tmp_path), "--jobs", str(min(4, os.cpu_count() or 1))]


def test_two_pass_matches_reference(tmp_path, capsys):
    assert refine.main(_args(tmp_path)) == 0, capsys.readouterr().out


def test_refine_check_sees_a_coarse_step(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(arcs, "FINE_DIV", 1.0)      # pass 2 at the coarse step
    assert refine.main(_args(tmp_path)) == 1
    assert "OVER" in capsys.readouterr().out
