"""LSDL latch layouts (ocsel/cells/lsdl.py, docs/lsdl_layout.md), from a build.

Each geometric check runs on the built cell (must hold) and on a damaged
copy made with ocsel.signoff.cell_damage (must fail), so that a check that
cannot fail does not pass unnoticed.
"""
import json
import os

import klayout.db as kdb
import pytest

from ocsel import library
from ocsel.devices import plan_of
from ocsel.signoff import cell_damage as damage
from ocsel.tech import LAYER, row

from conftest import BUILD

TIER = "layout"      # tests/tiers.py

CELLS = library.lsdl_cells()
PARAMS = {c: library.spec(c).param for c in CELLS}     # tree, form, vt (basic); out, form (complex)
# the tree inputs: the basic latches' one tree, the complex latches' two (A-B and C)
TREE = {c: tuple(p["tree"]) if "tree" in p else ("A", "B", "C") for c, p in PARAMS.items()}
# the tree's threshold flavour: lvt trees sit under lvtn, svt trees have none
# (the complex latches' trees are lvt)
LVT = {c: p.get("vt", "lvt") == "lvt" for c, p in PARAMS.items()}
# the gates on VBIAS: the bias device of each minder / the reference device of
# each keeper (one per dynamic node), from the cell's device plan
VBIAS_GATES = {c: len(plan_of(c).select(g="VBIAS")) for c in CELLS}


def load(path):
    ly = kdb.Layout()
    ly.read(path)
    (top,) = ly.top_cells()
    return ly, top


def reg(ly, top, name):
    li = ly.find_layer(*tuple(LAYER[name]))
    return kdb.Region() if li is None else kdb.Region(top.begin_shapes_rec(li)).merged()


def texts(ly, top, name):
    li = ly.find_layer(*tuple(LAYER[name]))
    out = {}
    if li is None:
        return out
    for s in top.shapes(li).each():
        if s.is_text():
            d = s.text.trans.disp
            out.setdefault(s.text_string, []).append(kdb.Point(d.x, d.y))
    return out


class Nets:
    """Conductor nets of a cell (poly/diff - licon - li1 - mcon - met1 - via - met2),
    devices not extracted: two shapes share a net only if wired together."""

    STACK = ("poly", "licon1", "li1", "mcon", "met1", "via", "met2")

    def __init__(self, path):
        self.ly, self.top = load(path)
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.ly, self.top, []))
        self.r = {}
        for n in self.STACK + ("diff",):
            li = self.ly.find_layer(*tuple(LAYER[n]))
            self.r[n] = self.l2n.make_layer(li, n) if li is not None else self.l2n.make_layer(n)
        # source/drain: diffusion outside the gates (a FET does not conduct here)
        self.r["sd"] = self.r["diff"] - self.r["poly"]
        self.l2n.register(self.r["sd"], "sd")
        for a, b in zip(self.STACK, self.STACK[1:]):
            self.l2n.connect(self.r[a], self.r[b])
        self.l2n.connect(self.r["sd"], self.r["licon1"])
        for n in self.STACK + ("sd",):
            self.l2n.connect(self.r[n])
        self.l2n.extract_netlist()

    def net(self, layer, x, y):
        return self.l2n.probe_net(self.r[layer], kdb.DPoint(x, y))

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, self.r[layer], True)


def width(ly, top):
    return top.dbbox_per_layer(ly.find_layer(81, 4)).width()


# ---- checks (each returns a list of problems) -------------------------------

def check_vbias_strip(path):
    ly, top = load(path)
    w = width(ly, top)
    probs = []
    t = texts(ly, top, "met2_label").get("VBIAS", [])
    if len(t) != 1:
        return [f"{len(t)} VBIAS labels on met2"]
    pins = reg(ly, top, "met2_pin")
    hit = [p for p in pins.each() if p.bbox().contains(t[0])]
    if len(hit) != 1:
        return ["VBIAS label on no met2 pin shape"]
    b = hit[0].bbox().to_dtype(ly.dbu)
    if not hit[0].is_box():
        probs.append("VBIAS pin is not one rectangle")
    if abs(b.left) > 1e-6 or abs(b.right - w) > 1e-6:
        probs.append(f"VBIAS pin spans x {b.left}..{b.right}, not 0..{w}")
    if abs(b.center().y - row.MINDER_M2_Y) > 1e-6 or abs(b.height() - 0.14) > 1e-6:
        probs.append(f"VBIAS pin y {b.bottom}..{b.top}, not 0.14 centred on {row.MINDER_M2_Y}")
    m2 = reg(ly, top, "met2")
    if not (kdb.Region(hit[0]) - m2).is_empty():
        probs.append("VBIAS pin not on drawn met2")
    return probs


def check_vbias_isolated(path, n_gates=1):
    """VBIAS is its own net: not on VPWR or VGND, and it ends on exactly
    n_gates gates, all of p devices (the bias device of each minder / the
    reference device of each keeper)."""
    n = Nets(path)
    w = width(n.ly, n.top)
    vb = n.net("met2", w / 2, row.MINDER_M2_Y)
    vp = n.net("met1", w / 2, row.ROW_H)
    vg = n.net("met1", w / 2, 0.0)
    if vb is None:
        return ["no met2 at the VBIAS line"]
    probs = []
    same = [k for k, q in (("VPWR", vp), ("VGND", vg)) if q is not None and q.cluster_id == vb.cluster_id]
    if vp is None or vg is None or vp.cluster_id == vg.cluster_id:
        probs.append("rails not found apart (net extraction broken)")
    if same:
        probs.append("VBIAS is on the same net as " + " and ".join(same))
    poly = n.shapes(vb, "poly")
    gates = poly & reg(n.ly, n.top, "diff")
    nw = reg(n.ly, n.top, "nwell")
    if gates.count() != n_gates:
        probs.append(f"VBIAS drives {gates.count()} gates, expected {n_gates}")
    elif not (gates - nw).is_empty():
        probs.append("a VBIAS gate is not a p device")
    return probs


def check_lvtn(path, tree):
    """lvtn covers exactly the gates driven by the tree inputs, each with the
    kit's 0.18 um enclosure."""
    n = Nets(path)
    ly, top = n.ly, n.top
    pin_t = texts(ly, top, "li1_label")
    gates = reg(ly, top, "poly") & reg(ly, top, "diff")
    tree_g = kdb.Region()
    for p in tree:
        (d,) = pin_t[p]
        net = n.net("li1", d.x * ly.dbu, d.y * ly.dbu)
        tree_g += n.shapes(net, "poly") & reg(ly, top, "diff")
    tree_g.merge()
    lv = reg(ly, top, "lvtn")
    probs = []
    if tree_g.count() != len(tree):
        probs.append(f"{tree_g.count()} tree gates found, expected {len(tree)}")
    covered = gates.interacting(lv)
    if not (covered ^ gates.interacting(tree_g)).is_empty():
        probs.append(f"lvtn touches {covered.count()} gates, the tree has {tree_g.count()}")
    if not (tree_g.sized(int(round(0.18 / ly.dbu))) - lv).is_empty():
        probs.append("lvtn encloses a tree gate by less than 0.18")
    return probs


# ---- tests -------------------------------------------------------------------

def gds(built_gds, cell):
    return os.path.join(built_gds, f"{cell}.gds")


def via_x(path):
    """x of the (first) VBIAS via: the complex latches have one per bias pair."""
    ly, top = load(path)
    vias = sorted(p.bbox().to_dtype(ly.dbu).center().x for p in reg(ly, top, "via").each())
    return vias[0]


@pytest.mark.parametrize("cell", CELLS)
def test_vbias_met2_strip(built_gds, cell, tmp_path):
    src = gds(built_gds, cell)
    assert check_vbias_strip(src) == []
    # damaged: the strip (drawing and pin) stops 0.3 short of the right edge
    bad = str(tmp_path / "cut.gds")
    ly, top = load(src)
    w = width(ly, top)
    damage.damage(src, bad, "remove", ["met2", "met2_pin"], (w - 0.3, 1.5, w, 1.8))
    assert check_vbias_strip(bad)


@pytest.mark.parametrize("cell", CELLS)
def test_vbias_not_tied_to_rails(built_gds, cell, tmp_path):
    src = gds(built_gds, cell)
    assert check_vbias_isolated(src, VBIAS_GATES[cell]) == []
    # damaged: a met1 strap from the VBIAS via up to the VPWR rail
    x = via_x(src)
    bad = str(tmp_path / "short.gds")
    damage.damage(src, bad, "add", ["met1"], (x - 0.07, 1.6, x + 0.07, row.ROW_H))
    assert any("same net as VPWR" in p for p in check_vbias_isolated(bad, VBIAS_GATES[cell]))


@pytest.mark.parametrize("cell", [c for c in CELLS if VBIAS_GATES[c] > 1])
def test_one_vbias_strip_feeds_every_bias_gate(built_gds, cell, tmp_path):
    """The complex latches: one strip, one via per bias pair; a pair whose via
    is missing is not on VBIAS."""
    src = gds(built_gds, cell)
    assert check_vbias_isolated(src, VBIAS_GATES[cell]) == []
    x = via_x(src)
    bad = str(tmp_path / "novia.gds")
    damage.damage(src, bad, "remove", ["via"], (x - 0.2, 1.4, x + 0.2, 1.9))
    assert any("expected" in p for p in check_vbias_isolated(bad, VBIAS_GATES[cell]))


@pytest.mark.parametrize("cell", [c for c in CELLS if LVT[c]])
def test_lvtn_covers_exactly_the_tree(built_gds, cell, tmp_path):
    src = gds(built_gds, cell)
    tree = TREE[cell]
    assert check_lvtn(src, tree) == []
    ly, top = load(src)
    lv = reg(ly, top, "lvtn").bbox().to_dtype(ly.dbu)
    # damaged 1: lvtn pulled 0.1 back from the tree's right gate
    bad = str(tmp_path / "short.gds")
    damage.damage(src, bad, "remove", ["lvtn"], (lv.right - 0.1, 0, lv.right, row.ROW_H))
    assert check_lvtn(bad, tree)
    # damaged 2: lvtn also over the foot (the next gate to the right)
    bad2 = str(tmp_path / "wide.gds")
    damage.damage(src, bad2, "add", ["lvtn"], (lv.left, lv.bottom, lv.right + 0.6, lv.top))
    assert check_lvtn(bad2, tree)


def check_no_lvtn(path):
    """An svt cell: no lvtn at all, so every n-FET extracts as nfet_01v8."""
    ly, top = load(path)
    lv = reg(ly, top, "lvtn")
    return [] if lv.is_empty() else [f"lvtn present ({lv.count()} shapes) in an svt cell"]


@pytest.mark.parametrize("cell", [c for c in CELLS if not LVT[c]])
def test_svt_cell_has_no_lvtn(built_gds, cell, tmp_path):
    src = gds(built_gds, cell)
    assert check_no_lvtn(src) == []
    # damaged: lvtn drawn over the tree gate (as in the lvt pair)
    ly, top = load(src)
    tree_x = texts(ly, top, "li1_label")[TREE[cell][0]][0].x * ly.dbu
    bad = str(tmp_path / "lvt.gds")
    damage.damage(src, bad, "add", ["lvtn"], (tree_x - 0.5, 0.2, tree_x + 0.5, 1.2))
    assert check_no_lvtn(bad)


def test_flavour_pair_shares_the_footprint(built_gds):
    """The svt cell is the lvt cell's pair: same width, same pins."""
    pairs = [(c, l) for c in CELLS if not LVT[c] for l in CELLS
             if LVT[l] and "tree" in PARAMS[l]
             and (PARAMS[l]["tree"], PARAMS[l]["form"]) == (PARAMS[c]["tree"], PARAMS[c]["form"])]
    assert pairs, "no svt cell with an lvt pair"
    for c, lvt in pairs:
        (la, ta), (lb, tb) = load(gds(built_gds, c)), load(gds(built_gds, lvt))
        assert width(la, ta) == width(lb, tb)
        assert set(texts(la, ta, "li1_label")) == set(texts(lb, tb, "li1_label"))


def test_vbias_never_on_a_static_cell_line(built_gds):
    """Static cells keep met2 out of the band around the bias line."""
    band = (row.MINDER_M2_Y - 0.07 - 0.14, row.MINDER_M2_Y + 0.07 + 0.14)
    for n, s in library.CELLS.items():
        if s.bias_pins:
            continue
        ly, top = load(gds(built_gds, n))
        m2 = reg(ly, top, "met2")
        b = kdb.DBox(-1, band[0], 1000, band[1]).to_itype(ly.dbu)
        assert (m2 & kdb.Region(b)).is_empty(), n


@pytest.mark.parametrize("cell", CELLS)
def test_lsdl_signoff_drc_lvs(cell):
    """The per-cell sign-off of this build: DRC zero everywhere, strict LVS."""
    f = os.path.join(BUILD, "signoff", cell, "signoff.json")
    if not os.path.exists(f):
        pytest.skip(f"{cell} not signed off in this build")
    r = json.load(open(f))
    for k in ("magic_drc_framed", "magic_drc_array", "klayout_drc_framed", "klayout_drc_array"):
        assert r[k] == 0, k
    assert r["lvs"]["pass"], r["lvs"]["problems"]
    assert r["xor"]["pass"]


def check_li1_pins(path, spec):
    """Every signal pin except the bias pin is li1 holding a full li1 track."""
    ly, top = load(path)
    pins = reg(ly, top, "li1_pin")
    want = (set(spec.inputs) | set(spec.outputs)) - set(spec.bias_pins)
    t = texts(ly, top, "li1_label")
    probs = [f"li1 pin labels {sorted(t)}, expected {sorted(want)}"] if set(t) != want else []
    tracks = [row.track(k) for k in range(int(round(width(ly, top) / row.SITE_W)))]
    for name, pts in t.items():
        shapes = [p for p in pins.each() if p.bbox().contains(pts[0])]
        if not shapes:
            probs.append(f"{name}: label on no li1 pin shape")
            continue
        b = shapes[0].bbox().to_dtype(ly.dbu)
        if not any(b.left + 0.085 - 1e-9 <= x <= b.right - 0.085 + 1e-9 for x in tracks):
            probs.append(f"{name} ({b.left}..{b.right}) holds no li1 track")
    return probs


@pytest.mark.parametrize("cell", CELLS)
def test_signal_pins_on_li1_tracks(built_gds, cell, tmp_path):
    src = gds(built_gds, cell)
    spec = library.spec(cell)
    assert check_li1_pins(src, spec) == []
    # damaged: the CLK pin shape trimmed to 0.1 um wide (no track fits)
    ly, top = load(src)
    t = texts(ly, top, "li1_label")["CLK"][0]
    x = t.x * ly.dbu
    bad = str(tmp_path / "pin.gds")
    damage.damage(src, bad, "remove", ["li1_pin"], (x - 0.5, 0, x - 0.05, row.ROW_H))
    damage.damage(bad, bad, "remove", ["li1_pin"], (x + 0.05, 0, x + 0.5, row.ROW_H))
    assert check_li1_pins(bad, spec)
