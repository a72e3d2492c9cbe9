"""XOR of Ocsel cells against every kit standard cell (ocsel.signoff.xor)."""
from __future__ import annotations

import os
import subprocess
import sys

import klayout.db as kdb
import pytest

from ocsel.signoff import xor

TIER = "signoff"      # tests/tiers.py

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PY = sys.executable
OURS = ["ocsel__inv_1", "ocsel__inv_2", "ocsel__tapvpwrvgnd_1", "ocsel__fill_1"]


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    d = tmp_path_factory.mktemp("gds")
    code = ("import sys; from ocsel import build\n"
            "for c in sys.argv[2:]: build.write(c, f'{sys.argv[1]}/{c}.gds')\n")
    r = subprocess.run([PY, "-c", code, str(d), *OURS], capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 0, r.stderr
    return {c: str(d / f"{c}.gds") for c in OURS}


@pytest.fixture(scope="module")
def kit():
    try:
        return xor.kit_files()
    except xor.XorError as e:
        pytest.fail(f"kit libraries not found: {e}")


def _extract(src: str, cell: str, dst: str, edit=None) -> str:
    """One kit cell copied into its own GDS (tmp only), optionally edited."""
    ly = kdb.Layout()
    ly.read(src)
    out = kdb.Layout()
    out.dbu = ly.dbu
    c = out.create_cell(cell)
    c.copy_tree(ly.cell(cell))
    if edit:
        edit(out, c)
    out.write(dst)
    return dst


def _xor_cli(gds, cell, out, env=None):
    return subprocess.run([PY, "-m", "ocsel.signoff.xor", gds, cell, str(out)], capture_output=True,
                          text=True, cwd=ROOT, env=env)


def test_layers_are_the_tech_layers():
    from ocsel.tech import LAYER
    assert xor.LAYERS == {k: tuple(getattr(LAYER, k)) for k in ("diff", "poly", "li1", "met1")}
    assert xor.BOUNDARY == tuple(LAYER.areaid_standardc)


def test_our_cells_differ_from_every_kit_cell(gds, kit):
    total = 0
    for path in kit:
        ly = kdb.Layout()
        ly.read(path)
        total += ly.cells()
    for c in OURS:
        lines, ok = xor.run(gds[c], c, kit)
        assert ok, lines
        assert f"kit_cells_compared {total}" in lines and total > 800
        assert any(ln.startswith("closest sky130_fd_sc_") for ln in lines)
        assert "equal 0" in lines and lines[-1] == "XOR_VERDICT PASS"


def test_cli_writes_report(gds, kit, tmp_path):
    r = _xor_cli(gds["ocsel__inv_1"], "ocsel__inv_1", tmp_path / "x.txt")
    assert r.returncode == 0, r.stderr
    txt = (tmp_path / "x.txt").read_text()
    assert "kit_cells_compared " in txt and "\nclosest " in txt and "XOR_VERDICT PASS" in txt


def test_kit_cell_itself_is_flagged_equal(kit, tmp_path):
    d = _extract(kit[0], "sky130_fd_sc_hd__inv_1", str(tmp_path / "k.gds"))
    out = tmp_path / "k.txt"
    r = _xor_cli(d, "sky130_fd_sc_hd__inv_1", out)
    assert r.returncode == 1
    txt = out.read_text()
    assert "sky130_fd_sc_hd__inv_1 (as-drawn)" in txt and "XOR_VERDICT FAIL" in txt
    assert "closest sky130_fd_sc_hd__inv_1 as-drawn xor_area_um2 0.000000" in txt


def test_flipped_kit_cell_is_flagged(kit, tmp_path):
    """An hs inv_1 mirrored left-right about its boundary centre is still caught."""
    def flip(ly, c):
        b = kdb.Region(c.begin_shapes_rec(ly.layer(81, 4))).bbox()
        c.transform(kdb.Trans(kdb.Trans.M90, b.left + b.right, 0))
    d = _extract(kit[1], "sky130_fd_sc_hs__inv_1", str(tmp_path / "f.gds"), flip)
    lines, ok = xor.run(d, "sky130_fd_sc_hs__inv_1", kit)
    assert not ok
    assert any("sky130_fd_sc_hs__inv_1 (flip-x)" in ln for ln in lines), lines


def test_kit_cell_with_one_sliver_is_not_equal(kit, tmp_path):
    def sliver(ly, c):
        c.shapes(ly.layer(68, 20)).insert(kdb.Box(600, 1300, 700, 1400))
    d = _extract(kit[0], "sky130_fd_sc_hd__inv_1", str(tmp_path / "s.gds"), sliver)
    lines, ok = xor.run(d, "sky130_fd_sc_hd__inv_1", kit)
    assert ok, lines
    assert "closest sky130_fd_sc_hd__inv_1 as-drawn xor_area_um2 0.010000" in lines


def test_missing_kit_is_an_error(gds, tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nopdk"))
    r = _xor_cli(gds["ocsel__inv_1"], "ocsel__inv_1", tmp_path / "m.txt", env)
    assert r.returncode == 1
    assert "kit hd library missing" in (tmp_path / "m.txt").read_text()
    (tmp_path / "flow" / "platforms" / "sky130hs" / "gds").mkdir(parents=True)
    with pytest.raises(xor.XorError, match="no kit hs library"):
        xor.kit_files(dict(os.environ, FLOW_HOME=str(tmp_path / "flow")))
    with pytest.raises(xor.XorError, match="PDK_ROOT is not set"):
        xor.kit_files({"FLOW_HOME": "/x"})


def test_no_kit_cell_is_an_error(gds, tmp_path):
    empty = tmp_path / "empty.gds"
    kdb.Layout().write(str(empty))
    with pytest.raises(xor.XorError, match="holds no cell"):
        xor.run(gds["ocsel__inv_1"], "ocsel__inv_1", [str(empty)])
    with pytest.raises(xor.XorError, match="kit library missing"):
        xor.run(gds["ocsel__inv_1"], "ocsel__inv_1", [str(tmp_path / "gone.gds")])
    with pytest.raises(xor.XorError, match="no kit library given"):
        xor.run(gds["ocsel__inv_1"], "ocsel__inv_1", [])


def test_unreadable_cell_is_an_error(gds, kit, tmp_path):
    with pytest.raises(xor.XorError, match="no cell"):
        xor.run(gds["ocsel__inv_1"], "ocsel__nope", kit)
    r = _xor_cli(str(tmp_path / "none.gds"), "ocsel__inv_1", tmp_path / "n.txt")
    assert r.returncode == 1 and "GDS not found" in (tmp_path / "n.txt").read_text()


def test_our_side_damage_is_an_error(gds, kit, tmp_path):
    def nothing(ly, c):
        for ld in xor.LAYERS.values():
            c.shapes(ly.layer(*ld)).clear()
    d = _extract(gds["ocsel__inv_1"], "ocsel__inv_1", str(tmp_path / "e.gds"), nothing)
    with pytest.raises(xor.XorError, match="nothing on 65/20"):
        xor.run(d, "ocsel__inv_1", kit)
    d = _extract(gds["ocsel__inv_1"], "ocsel__inv_1", str(tmp_path / "b.gds"),
                 lambda ly, c: c.shapes(ly.layer(81, 4)).clear())
    with pytest.raises(xor.XorError, match="no 81/4 boundary"):
        xor.run(d, "ocsel__inv_1", kit)
    ly = kdb.Layout()
    ly.dbu = 0.0005
    ly.create_cell("ocsel__inv_1").shapes(ly.layer(67, 20)).insert(kdb.Box(0, 0, 100, 100))
    ly.write(str(tmp_path / "h.gds"))
    with pytest.raises(xor.XorError, match="not a whole number of nm"):
        xor.run(str(tmp_path / "h.gds"), "ocsel__inv_1", kit)
