"""Tier 1: generated layout (geometry, grid, determinism, pins, errors)."""
import hashlib
import os

import klayout.db as kdb
import pytest

from ocsel import build, family, library
from ocsel.tech import LAYER, row

from conftest import run

TIER = "layout"      # tests/tiers.py

CELLS = list(library.CELLS)


def load(path):
    ly = kdb.Layout()
    ly.read(path)
    (top,) = ly.top_cells()
    return ly, top


@pytest.mark.parametrize("cell", CELLS)
def test_cell_frame(built_gds, cell):
    ly, top = load(os.path.join(built_gds, f"{cell}.gds"))
    assert top.name == cell
    b = top.dbbox_per_layer(ly.find_layer(81, 4))
    assert (b.left, b.bottom) == (0, 0) and abs(b.top - row.ROW_H) < 1e-9
    sites = b.width() / row.SITE_W
    assert abs(sites - round(sites)) < 1e-9
    # every shape on every layer lies on the 5 nm grid
    for li in ly.layer_indexes():
        reg = kdb.Region(top.begin_shapes_rec(li))
        assert reg.grid_check(5, 5).is_empty(), f"{cell}: off-grid shape on {ly.get_info(li)}"


@pytest.mark.parametrize("cell", [n for n, c in library.CELLS.items() if c.kind is family.LOGIC])
def test_signal_pins_on_li1_tracks(built_gds, cell):
    ly, top = load(os.path.join(built_gds, f"{cell}.gds"))
    pins = kdb.Region(top.begin_shapes_rec(ly.find_layer(67, 16)))
    spec = library.spec(cell)
    texts = {s.text.string: s.text for s in top.shapes(ly.find_layer(67, 5)).each() if s.is_text()}
    assert set(texts) == set(spec.inputs) | set(spec.outputs)
    width = top.dbbox_per_layer(ly.find_layer(81, 4)).width()
    tracks = [row.track(k) for k in range(int(width / row.SITE_W))]
    for name, t in texts.items():
        shape = [p for p in pins.each() if p.bbox().contains(t.trans.disp.to_p())][0]
        x0, x1 = shape.bbox().left * ly.dbu, shape.bbox().right * ly.dbu
        assert any(x0 + 0.085 - 1e-9 <= x <= x1 - 0.085 + 1e-9 for x in tracks), \
            f"{cell} pin {name} ({x0}..{x1}) holds no li1 track with a full li1 width"


def test_rebuild_is_byte_identical(tmp_path, built_gds):
    for cell in ("ocsel__inv_2", "ocsel__tapvpwrvgnd_1"):
        out = tmp_path / f"{cell}.gds"
        r = run("ocsel.build", cell, str(out))
        assert r.returncode == 0, r.stderr
        h = hashlib.sha256(out.read_bytes()).hexdigest()
        assert h == hashlib.sha256(open(os.path.join(built_gds, f"{cell}.gds"), "rb").read()).hexdigest()


def test_unknown_cell_is_refused(tmp_path):
    r = run("ocsel.build", "ocsel__nand9_7", str(tmp_path / "x.gds"))
    assert r.returncode != 0 and "unknown cell 'ocsel__nand9_7'" in r.stderr
    assert not (tmp_path / "x.gds").exists()


def test_bad_parameters_are_refused():
    import ocsel.tech  # noqa: F401
    from ocsel.cells import core, frame
    with pytest.raises(ValueError, match="drive must be"):
        core.inv("ocsel__inv_3", 4, 3)
    with pytest.raises(ValueError, match="whole number of sites"):
        frame.frame("ocsel__bad_1", 1.5)


# half of each layer's spacing rule: what every cell keeps free along its
# left and right edges so that any two cells abut cleanly (docs/template.md)
from ocsel.tech import rules as R  # noqa: E402

KEEP = {(66, 20): R.POLY_S / 2, (65, 20): R.DIFF_S / 2, (65, 44): R.DIFF_S / 2,
        (67, 20): R.LI_S / 2, (68, 20): R.M1_S / 2, (66, 44): R.LICON_S / 2, (67, 44): R.MCON_S / 2}


def edge_violations(path):
    ly, top = load(path)
    w = top.dbbox_per_layer(ly.find_layer(81, 4)).width()
    bad = []
    for (l, d), keep in KEEP.items():
        li = ly.find_layer(l, d)
        if li is None:
            continue
        reg = kdb.Region(top.begin_shapes_rec(li)).merged()
        for poly in reg.each():
            b = poly.bbox().to_dtype(ly.dbu)
            if b.left <= 1e-9 and b.right >= w - 1e-9:
                continue   # a rail (or the li1 rail) runs through the cell by design
            if b.left < keep - 1e-9 or b.right > w - keep + 1e-9:
                bad.append(f"{l}/{d} {b} within {keep} of an edge")
    return bad


@pytest.mark.parametrize("cell", CELLS)
def test_edge_keepout(built_gds, cell):
    assert edge_violations(os.path.join(built_gds, f"{cell}.gds")) == []


def test_edge_keepout_sees_a_poly_pad_at_the_edge(built_gds, tmp_path):
    from ocsel.signoff import cell_damage as damage
    dst = str(tmp_path / "inv.gds")
    damage.damage(os.path.join(built_gds, "ocsel__inv_1.gds"), dst, "add", ["poly"], (0.05, 1.28, 0.2, 1.6))
    assert any(v.startswith("66/20") for v in edge_violations(dst))
