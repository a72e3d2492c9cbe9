"""Read one Ocsel cell from its GDS for the LEF writer (klayout.db).

Pins are found the fd_sc way: a pin-purpose shape (xx/16, pwell 122/16)
carrying a text on the label purpose (xx/5, pwell 64/59).  Every pin shape
must carry exactly one net name and every pin text must sit on a pin shape;
anything else is an error, not a guess.
"""
from __future__ import annotations

import os
from dataclasses import dataclass, field

import klayout.db as kdb

from ..tech import LAYER, PIN

DBU = 0.001                     # LEF DATABASE MICRONS 1000
# LEF layer name -> (drawing layer or None, pin layer, label layer)
PIN_LAYERS = {}
for _name, (_pin, _lab) in PIN.items():
    PIN_LAYERS[_name] = (tuple(getattr(LAYER, _name)) if _name != "pwell" else None,
                         tuple(_pin), tuple(_lab))
CONDUCTORS = ("li1", "met1", "met2")    # layers that get OBS
BOUNDARY = tuple(LAYER.areaid_standardc)


class ViewError(Exception):
    pass


@dataclass
class CellView:
    name: str
    width: int                                  # dbu
    height: int
    pins: dict = field(default_factory=dict)    # net -> {lef layer: Region}
    obs: dict = field(default_factory=dict)     # lef layer -> Region
    drawn: dict = field(default_factory=dict)   # lef layer -> Region (drawing)


def _layer(ly: kdb.Layout, ld) -> int | None:
    li = ly.find_layer(kdb.LayerInfo(*ld))
    return li


def _region(ly, cell, ld) -> kdb.Region:
    li = _layer(ly, ld)
    if li is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(li)).merged()


def _texts(ly, cell, ld):
    li = _layer(ly, ld)
    out = []
    if li is None:
        return out
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            t = s.text.transformed(it.trans())
            out.append((t.string, kdb.Point(t.x, t.y)))
        it.next()
    return sorted(out, key=lambda t: (t[0], t[1].x, t[1].y))


def load_cell(gds: str, cell: str) -> tuple[kdb.Layout, kdb.Cell]:
    if not os.path.isfile(gds):
        raise ViewError(f"GDS not found: {gds}")
    ly = kdb.Layout()
    ly.read(gds)
    if abs(ly.dbu - DBU) > 1e-12:
        raise ViewError(f"{gds}: database unit {ly.dbu} um, expected {DBU}")
    c = ly.cell(cell)
    if c is None:
        raise ViewError(f"{gds}: no cell {cell} (cells: {' '.join(x.name for x in ly.each_cell())})")
    return ly, c


def boundary(ly, c) -> kdb.Box:
    r = _region(ly, c, BOUNDARY)
    if r.count() != 1 or not r[0].is_box():
        raise ViewError(f"{c.name}: the {BOUNDARY[0]}/{BOUNDARY[1]} boundary must be one rectangle, "
                        f"found {r.count()} polygon(s)")
    return r.bbox()


def read(gds: str, cell: str) -> CellView:
    ly, c = load_cell(gds, cell)
    b = boundary(ly, c)
    if b.left != 0 or b.bottom != 0:
        raise ViewError(f"{cell}: boundary {b} does not start at the origin")
    v = CellView(cell, b.width(), b.height())
    probs = []
    for lname, (draw, pin_ld, lab_ld) in PIN_LAYERS.items():
        pins = _region(ly, c, pin_ld)
        labels = _texts(ly, c, lab_ld)
        if draw is not None:
            v.drawn[lname] = _region(ly, c, draw)
        owner = {}                              # polygon index -> set of nets
        polys = list(pins.each())
        for net, p in labels:
            hit = [i for i, poly in enumerate(polys) if poly.inside(p)]
            if not hit:
                probs.append(f"{lname}: text '{net}' at ({p.x * DBU:.3f}, {p.y * DBU:.3f}) "
                             f"on {lab_ld[0]}/{lab_ld[1]} is on no {pin_ld[0]}/{pin_ld[1]} pin shape")
                continue
            for i in hit:
                owner.setdefault(i, set()).add(net)
        for i, poly in enumerate(polys):
            nets = owner.get(i, set())
            if len(nets) != 1:
                probs.append(f"{lname}: pin shape {poly} on {pin_ld[0]}/{pin_ld[1]} carries "
                             f"{'no net name' if not nets else 'several net names ' + ' '.join(sorted(nets))}")
                continue
            net = nets.pop()
            v.pins.setdefault(net, {}).setdefault(lname, kdb.Region()).insert(poly)
        if draw is not None and not (pins - v.drawn[lname]).is_empty():
            probs.append(f"{lname}: pin shape not on drawn {lname} at "
                         f"{(pins - v.drawn[lname]).bbox()}")
    if probs:
        raise ViewError(f"{cell}: " + "; ".join(probs))
    for lname in CONDUCTORS:
        pin_r = kdb.Region()
        for layers in v.pins.values():
            if lname in layers:
                pin_r += layers[lname]
        v.obs[lname] = (v.drawn[lname] - pin_r).merged()
    for net in v.pins:
        for lname in v.pins[net]:
            v.pins[net][lname] = v.pins[net][lname].merged()
    return v


def rects(region: kdb.Region, what: str) -> list[kdb.Box]:
    """Cover a Manhattan region by disjoint rectangles, deterministically."""
    out = []
    for poly in region.merged().each():
        for t in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            if not t.is_box():
                raise ViewError(f"{what}: non-Manhattan shape {poly}")
            out.append(t.bbox())
    return sorted(out, key=lambda b: (b.bottom, b.left, b.top, b.right))


def um(v: int) -> str:
    """dbu integer -> LEF micron string with three decimals, exact."""
    s = "-" if v < 0 else ""
    v = abs(int(v))
    return f"{s}{v // 1000}.{v % 1000:03d}"
