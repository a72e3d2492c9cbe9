"""Design limits of the committed Liberty: a cell driving its max_capacitance
from an input at max_transition stays within its output's max_transition
(ocsel.char.limits).  Outputs that do not are rows of unmet.toml; the check
itself is shown to fail and pass just either side of its limit.
"""
from __future__ import annotations

import glob
import os

import pytest

from conftest import ROOT, Figures, run
from ocsel import unmet
from ocsel.char import liberty, limits

TIER = "liberty"      # tests/tiers.py

LIBS = sorted(glob.glob(os.path.join(ROOT, "lib", "*.lib")))
FIG = "liberty/transition_at_max_load/{cell}/{pin}"


def test_every_library_is_rated():
    names = {os.path.basename(p) for p in LIBS}
    for corner in ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"):
        for prefix in ("ocsel", "ocsel_lsdl"):
            assert f"{prefix}__{corner}.lib" in names, f"lib/{prefix}__{corner}.lib missing"


def test_output_transition_at_max_load_within_max_transition(figures):
    """Per output: the worst over the corners (each corner's Liberty)."""
    worst = {}
    for path in LIBS:
        corner = os.path.basename(path)[:-4].split("__", 1)[1]
        ratings = limits.rate(liberty.read(path))
        assert ratings, f"{path}: no output rated"
        for r in ratings:
            k = (r.cell, r.pin)
            if k not in worst or r.value - r.limit > worst[k][0].value - worst[k][0].limit:
                worst[k] = (r, corner)
    for (cell, pin), (r, corner) in sorted(worst.items()):
        figures.check(FIG.format(cell=cell, pin=pin), round(r.value, 4), r.ok,
                      f"<= {r.limit} ns", "ns")
    figures.done()


# ---- the check at its limit ------------------------------------------------

def _lib(tr_at_cmax: float, cmax: float = 0.18, beyond: float = 9.0) -> str:
    """A one-cell Liberty whose largest output transition at load cmax (input at
    1.5 ns = max_transition) is tr_at_cmax; at the next load, 0.20 pF (beyond
    max_capacitance while cmax < 0.20), it is `beyond`."""
    table = (f'index_1 ("0.01, 1.5"); index_2 ("0.01, {cmax}, 0.20"); '
             f'values ("0.1, 0.5, 0.8", "0.2, {tr_at_cmax}, {beyond}");')
    return f"""library (t) {{
  default_max_transition : 1.5;
  cell (c) {{
    pin (A) {{ direction : input; max_transition : 1.5; }}
    pin (Y) {{ direction : output; max_capacitance : {cmax};
      timing () {{ related_pin : "A";
        rise_transition (x) {{ {table} }}
        fall_transition (x) {{ {table.replace(f"{tr_at_cmax}, ", "0.7, ")} }}
      }}
    }}
  }}
}}
"""


@pytest.mark.parametrize("value,ok", [(1.5, True), (1.4985, True), (1.5015, False)])
def test_rating_either_side_of_the_limit(value, ok):
    (r,) = limits.rate(liberty.parse(_lib(value)))
    assert r.value == pytest.approx(value) and r.ok is ok


def test_loads_beyond_max_capacitance_are_not_rated():
    # a 9 ns transition at 0.20 pF does not count while max_capacitance is 0.18 pF ...
    (r,) = limits.rate(liberty.parse(_lib(1.2, cmax=0.18, beyond=9.0)))
    assert r.ok and r.value == pytest.approx(1.2)


def test_max_capacitance_between_loads_is_interpolated():
    # max_capacitance 0.19 pF: halfway between 0.18 (1.2 ns) and 0.20 (1.8 ns) -> 1.5 ns
    t = _lib(1.2, cmax=0.18, beyond=1.8).replace("max_capacitance : 0.18", "max_capacitance : 0.19")
    (r,) = limits.rate(liberty.parse(t))
    assert r.value == pytest.approx(1.5)
    t2 = t.replace("max_capacitance : 0.19", "max_capacitance : 0.1901")
    (r2,) = limits.rate(liberty.parse(t2))
    assert not r2.ok


def test_cli_fails_on_a_violating_library(tmp_path):
    bad, good = tmp_path / "bad.lib", tmp_path / "good.lib"
    bad.write_text(_lib(1.5015))
    good.write_text(_lib(1.5))
    assert run("ocsel.char.limits", str(good)).returncode == 0
    p = run("ocsel.char.limits", str(bad))
    assert p.returncode == 1 and "FAIL t c Y" in p.stdout, p.stdout + p.stderr


# ---- the list judges figures both ways --------------------------------------

ROW = {"id": "x", "what": "w", "limit": "<= 1.5 ns", "value": 1.6, "unit": "ns", "where": "tt",
       "test": "tests/test_58_limits.py::t", "closes": "c"}


@pytest.mark.parametrize("listed,value,ok,problem", [
    (False, 1.5, True, None),                    # meets, not listed
    (False, 1.5015, False, "has no row"),        # fails, not listed
    (True, 1.6, False, None),                    # fails, listed with its value
    (True, 1.5, True, "now meets"),              # listed but passes now
    (True, 1.6319, False, None),                 # 1.99 % off the listed 1.6: still the row's value
    (True, 1.6321, False, "update the row"),     # 2.01 % above it
    (True, 1.5679, False, "update the row"),     # 2.01 % below it
])
def test_judge(listed, value, ok, problem):
    rows = {"x": ROW} if listed else {}
    p = unmet.judge(rows, "x", value, ok, "<= 1.5 ns", "ns")
    if problem is None:
        assert p is None
    else:
        assert p and problem in p


def test_figures_collector_asserts_every_problem():
    f = Figures({"x": ROW})
    f.check("x", 1.5, True, "<= 1.5 ns")
    f.check("y", 1.6, False, "<= 1.5 ns")
    with pytest.raises(AssertionError) as e:
        f.done()
    assert "x: 1.5  now meets" in str(e.value) and "y: 1.6  fails" in str(e.value)
