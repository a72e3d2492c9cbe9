"""Tier 0: one device plan per cell (ocsel/devices.py, PLANS in each family
module), before any flow step; no Magic, no ngspice.

  * every generated cell's plan equals its hand schematic cells/<cell>/<cell>.spice:
    the same devices, model, W, L, gate and body, source/drain up to the swap
    (devices.compare names each difference); a cell without devices (tap,
    fillers) has neither plan rows nor X lines;
  * the generator draws the plan: the gates in the built layout (poly over
    diffusion: n or p by the nwell, lvt by lvtn, W across, L along) are the
    plan's devices, one gate per row (a finger is a row);
  * the column plans take their widths from the table: no width in a column
    token of ocsel/cells, and a Builder with a plan refuses a gate that names
    no device;
  * the damaged LSDL netlists (tests/cases/lsdl/damages.toml) all differ from
    the plan, and the stored extracted-style netlist has the plan's devices.

Each check is shown failing on an edit: one W by one grid step, nets swapped
between two devices, a device dropped or added, a model flavour swapped, L,
body, mult, and a plan row off by one grid step against the drawn layout.
"""
from __future__ import annotations

import ast
import collections
import os
import re
import subprocess
import sys

import klayout.db as kdb
import pytest

from ocsel import devices, library
from ocsel.devices import NFET, NFET_LVT, Dev, Plan, compare, read_spice
from ocsel.tech import rules as R

import schematic_edits as E

TIER = "tech"      # tests/tiers.py

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = list(library.CELLS)


plan_of = devices.plan_of


def schematic_text(cell: str) -> str:
    return E.schematic(cell).read_text()


def problems(cell: str, text: str | None = None, p: Plan | None = None) -> list[str]:
    sch = read_spice(schematic_text(cell) if text is None else text, cell)
    return compare(plan_of(cell) if p is None else p, sch)


# ---- the plan against the hand schematic -------------------------------------
@pytest.mark.parametrize("cell", CELLS)
def test_plan_matches_the_hand_schematic(cell):
    assert problems(cell) == []


def test_plan_check_command(tmp_path):
    """make's step before any flow step (build/plans.ok): exit 0 on the tree; on a
    copy whose one schematic width is off by one grid step, exit 1 naming it."""
    assert devices.main([]) == 0
    (tmp_path / "cells" / "ocsel__nand2_1").mkdir(parents=True)
    text = schematic_text("ocsel__nand2_1")
    w = re.search(r"^X\S+ .*?\bw=([0-9.]+)", text, re.M)
    for step in (0.005, -0.005):            # one grid step either way
        bad = text[:w.start(1)] + f"{float(w.group(1)) + step:g}" + text[w.end(1):]
        (tmp_path / "cells" / "ocsel__nand2_1" / "ocsel__nand2_1.spice").write_text(bad)
        probs = devices.check(["ocsel__nand2_1"], str(tmp_path))
        assert len(probs) == 1 and "W " in probs[0] and "in the plan" in probs[0], (step, probs)
    r = subprocess.run([sys.executable, "-m", "ocsel.devices", "ocsel__nand2_1"], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 0 and "0 difference(s)" in r.stdout, r.stdout + r.stderr


def test_every_cell_with_devices_has_a_plan():
    with_devices = [c for c in CELLS if read_spice(schematic_text(c), c).devices]
    assert len(with_devices) >= 18
    assert [c for c in with_devices if plan_of(c) is None] == []
    assert [c for c in CELLS if plan_of(c) is None and c not in with_devices]   # tap, fillers


# (cell, edits of its hand schematic, the difference that must be named)
EDITS = [
    ("ocsel__lsdlinvm_1", [{"size": "XFOOT", "w": 0.84 + R.GRID}],
     "XFOOT: W 0.84 in the plan, 0.845 in the schematic"),
    ("ocsel__fa_1", [{"size": "XSN_B2", "w": 0.50 - R.GRID}],
     "XSN_B2: W 0.5 in the plan, 0.495 in the schematic"),
    ("ocsel__ha_1", [{"net": "XMN_NAND_A", "pin": "g", "to": "B"}, {"net": "XMN_NAND_B", "pin": "g", "to": "A"}],
     "XMN_NAND_A: gate on A in the plan, on B in the schematic"),
    ("ocsel__dfxtp_1", [{"net": "XMTG_N", "pin": "d", "to": "m2"}],
     "XMTG_N: source/drain m1, D in the plan, m2, D in the schematic"),
    ("ocsel__dfxtp_1", [{"drop": "XSFB_P2"}],
     "XSFB_P2 (pfet_01v8 W 0.42) is in the plan, not in the schematic"),
    ("ocsel__nand2_1", [{"add": "XMNC Y A x VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15"}],
     "XMNC (nfet_01v8 W 0.74) is in the schematic, not in the plan"),
    ("ocsel__lsdlinvm_1", [{"model": "XEVAL_A", "to": "sky130_fd_pr__nfet_01v8"}],
     "XEVAL_A: model sky130_fd_pr__nfet_01v8_lvt in the plan, sky130_fd_pr__nfet_01v8 in the schematic"),
    ("ocsel__lsdlinvmsvt_1", [{"model": "XEVAL_A", "to": "sky130_fd_pr__nfet_01v8_lvt"}],
     "XEVAL_A: model sky130_fd_pr__nfet_01v8 in the plan, sky130_fd_pr__nfet_01v8_lvt in the schematic"),
    ("ocsel__inv_2", [{"size": "XMP1", "l": 0.18}], "XMP1: L 0.15 in the plan, 0.18 in the schematic"),
    ("ocsel__tiehi_1", [{"net": "XMP", "pin": "b", "to": "VNB"}], "XMP: body on VPB in the plan, on VNB"),
    ("ocsel__inv_1", [{"drop": "XMN"}, {"add": "XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 mult=2"}],
     "XMN: mult 2 nf 1 in the schematic"),
    ("ocsel__cmp42_1", [{"net": "XFA2_CN_C", "pin": "g", "to": "X3"}],
     "XFA2_CN_C: gate on s1 in the plan, on X3 in the schematic"),
]


@pytest.mark.parametrize("cell,edits,want", EDITS, ids=[f"{e[0]}:{e[2][:24]}" for e in EDITS])
def test_plan_check_names_each_difference(cell, edits, want):
    bad = E.apply(schematic_text(cell), edits)
    got = problems(cell, bad)
    assert any(want in g for g in got), got


def test_source_drain_swap_is_no_difference():
    bad = E.apply(schematic_text("ocsel__lsdlinvm_1"), [{"net": "XFOOT", "pin": "d", "to": "VGND"},
                                                        {"net": "XFOOT", "pin": "s", "to": "nf"}])
    assert "XFOOT VGND CLK nf VNB" in bad
    assert problems("ocsel__lsdlinvm_1", bad) == []


@pytest.mark.parametrize("name", list(E.declarations()))
def test_every_declared_lsdl_damage_differs_from_the_plan(name):
    cell, text = E.damaged_text(name)
    assert problems(cell, text), f"damage {name} is invisible to the plan check"


def test_extracted_style_netlist_has_the_plans_devices():
    """The stored extracted-style stand-in (tests/cases/lsdl/, for the margins
    CLI) has other names and nodes, but the plan's models and sizes."""
    cell = "ocsel__lsdlinvm_1"
    path = os.path.join(ROOT, "tests", "cases", "lsdl", f"{cell}.extracted_style.spice")

    def sizes(devs):
        return collections.Counter((d.model, round(d.w, 4), round(d.l, 4)) for d in devs)
    text = open(path).read()
    assert sizes(read_spice(text, cell).devices) == sizes(plan_of(cell))
    bad = text.replace("X2 a_112_21# CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.84",
                       "X2 a_112_21# CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.845")
    assert bad != text and sizes(read_spice(bad, cell).devices) != sizes(plan_of(cell))


# ---- the generator draws the plan ----------------------------------------------
def drawn_gates(gds: str) -> collections.Counter:
    """{(polarity, lvt, W, L): count} of the gates of a cell's layout: each
    merged poly-over-diffusion shape, p inside the nwell, lvt inside lvtn,
    W its extent across the strip (y), L along it (x)."""
    ly = kdb.Layout()
    ly.read(gds)
    (top,) = ly.top_cells()

    def reg(l, d):
        i = ly.find_layer(l, d)
        return kdb.Region() if i is None else kdb.Region(top.begin_shapes_rec(i)).merged()
    gates = (reg(66, 20) & reg(65, 20)).merged()
    nwell, lvtn = reg(64, 20), reg(125, 44)
    out = collections.Counter()
    for g in gates.each():
        r = kdb.Region(g)
        b = g.bbox()
        assert g.is_box(), f"{gds}: a gate that is not a rectangle {b}"
        pol = "p" if not (r & nwell).is_empty() else "n"
        lvt = not (r & lvtn).is_empty()
        out[(pol, lvt, round(b.height() * ly.dbu, 4), round(b.width() * ly.dbu, 4))] += 1
    return out


def planned_gates(p: Plan) -> collections.Counter:
    return collections.Counter((d.polarity, d.model == NFET_LVT, round(d.w, 4), round(d.l, 4)) for d in p)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Each cell with a plan, built by its generator into this module's folder."""
    import ocsel.tech  # noqa: F401
    d = tmp_path_factory.mktemp("gds")
    out = {}
    for cell in CELLS:
        if plan_of(cell) is None:
            continue
        path = str(d / f"{cell}.gds")
        library.spec(cell).component().write_gds(path, with_metadata=False)
        out[cell] = drawn_gates(path)
    return out


@pytest.mark.parametrize("cell", [c for c in CELLS if plan_of(c) is not None])
def test_layout_draws_the_plan(drawn, cell):
    assert drawn[cell] == planned_gates(plan_of(cell))


def test_layout_check_sees_a_plan_off_by_one_grid_step(drawn):
    """A plan row edited after the layout was drawn (or a generator that draws
    a literal instead of the row) no longer matches the drawn gates."""
    for cell, dev in (("ocsel__buf_2", "XMN2b"), ("ocsel__lsdlinvk_1", "XKEEP_R")):
        p = plan_of(cell)
        rows = [Dev(*(r.name, r.model, r.w + R.GRID, *list(vars(r).values())[3:8])) if r.name == dev else r
                for r in p]
        assert drawn[cell] != planned_gates(Plan(cell, rows))
    # and the lvt flavour: the svt cell's plan read as lvt
    p = plan_of("ocsel__lsdlinvmsvt_1")
    rows = [Dev(r.name, NFET_LVT, *list(vars(r).values())[2:8]) if r.name == "XEVAL_A" else r for r in p]
    assert drawn["ocsel__lsdlinvmsvt_1"] != planned_gates(Plan("ocsel__lsdlinvmsvt_1", rows))


def test_builder_refuses_a_gate_without_its_device():
    import ocsel.tech  # noqa: F401
    from ocsel.cells import gates
    from ocsel.stack import Builder
    p = gates.PLANS["ocsel__nand2_1"]
    good = ("c:VGND g:A:XMNA - g:B:XMNB c:Y", "c:VPWR g:A:XMPA c:Y g:B:XMPB c:VPWR")
    Builder("t03_ok", 3, *good, plan=p)
    for k, (n, want) in enumerate((("c:VGND g:A:0.74 - g:B:XMNB c:Y", "names no device"),
                    ("c:VGND g:A:XMNA - g:A:XMNB c:Y", "XMNB: gate on B in the plan, on A"),
                    ("c:VGND g:A:XMNA c:Y g:B:XMNB c:Y", "XMNA: source/drain x, VGND in the plan, contact Y"),
                    ("c:VGND g:A:XMNA - g:B:XMPB c:Y", "XMPB is a pfet, drawn on the n strip"))):
        with pytest.raises(ValueError, match=re.escape(want)):
            Builder(f"t03_bad{k}", 3, n, good[1], plan=p)


# ---- no width in a column token --------------------------------------------------
WIDTH_TOKEN = re.compile(r"\bg:[^\s:]+:\d*\.\d+")


def width_tokens(src: str, path: str) -> list[str]:
    """Column tokens with a width literal in a module's strings (docstrings aside)."""
    tree = ast.parse(src)
    docs = {id(n.body[0].value) for n in ast.walk(tree)
            if isinstance(n, (ast.Module, ast.FunctionDef, ast.ClassDef)) and n.body
            and isinstance(n.body[0], ast.Expr) and isinstance(n.body[0].value, ast.Constant)}
    return [f"{path}:{n.lineno}: {m.group(0)}" for n in ast.walk(tree)
            if isinstance(n, ast.Constant) and isinstance(n.value, str) and id(n) not in docs
            for m in WIDTH_TOKEN.finditer(n.value)]


def test_no_width_in_a_column_token():
    d = os.path.join(ROOT, "ocsel", "cells")
    found = [w for f in sorted(os.listdir(d)) if f.endswith(".py")
             for w in width_tokens(open(os.path.join(d, f)).read(), f"ocsel/cells/{f}")]
    assert found == []
    src = open(os.path.join(d, "seq.py")).read()
    bad = src.replace('"c:VGND g:s1:XQ_N c:Q"', '"c:VGND g:s1:0.65 c:Q"', 1)
    assert bad != src and any(w.endswith(": g:s1:0.65") for w in width_tokens(bad, "ocsel/cells/seq.py"))


def test_plan_rows_are_buildable_devices():
    """Every row: a kit model, W and L on the grid and at least the bins both
    model sets accept."""
    for cell in CELLS:
        p = plan_of(cell)
        for d in p or ():
            assert d.model in devices.MODELS
            assert d.w >= R.FET_W_MIN - 1e-9 and d.l >= R.FET_L_MIN - 1e-9, (cell, d)
            for v in (d.w, d.l):
                assert abs(round(v / R.GRID) * R.GRID - v) < 1e-9, (cell, d)
    with pytest.raises(ValueError, match="body VPB"):
        Plan("t03", [("XM", NFET, 0.42, 0.15, "Y", "A", "VGND", "VPB")])
    with pytest.raises(ValueError, match="appears twice"):
        Plan("t03", [("XM", NFET, 0.42, 0.15, "Y", "A", "VGND", "VNB")] * 2)
