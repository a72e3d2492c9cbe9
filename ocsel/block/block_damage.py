"""Damaged copies of a routed block, to show that block sign-off catches them.

python -m ocsel.block.block_damage IN.gds OUT.gds move LAYER DX DY
    move the longest minimum-width wire of LAYER in the top cell by (DX, DY) um
python -m ocsel.block.block_damage IN.gds OUT.gds add L/D X0 Y0 X1 Y1
    draw a box on GDS layer L/D in the top cell
LAYER is a routing layer name (met1 ... met5).  Prints what it changed.
"""
from __future__ import annotations

import sys

import klayout.db as kdb

from .platform import gds_of
from ..views.techlef import ROUTING as _ROUTING


def min_width(layer: str) -> float:
    return {name: w for name, _, _, w, *_ in _ROUTING}[layer]


def _load(src: str):
    ly = kdb.Layout()
    ly.read(src)
    tops = ly.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{src}: expected one top cell")
    return ly, tops[0]


def _save(ly, dst):
    opt = kdb.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(dst, opt)


def move(src: str, dst: str, layer: str, dx: float, dy: float) -> str:
    ly, top = _load(src)
    li = ly.find_layer(*gds_of(layer))
    if li is None:
        raise SystemExit(f"{src}: no {layer} layer")
    w = round(min_width(layer) / ly.dbu)
    wires = [s for s in top.shapes(li).each() if s.is_box() or s.is_polygon() or s.is_path()]
    wires = [s for s in wires if min(s.bbox().width(), s.bbox().height()) == w]
    if not wires:
        raise SystemExit(f"{src}: no minimum-width {layer} wire in the top cell")
    s = max(wires, key=lambda s: max(s.bbox().width(), s.bbox().height()))
    before = s.dbbox()
    s.transform(kdb.DTrans(dx, dy))
    _save(ly, dst)
    return f"moved the {layer} wire {before} by ({dx}, {dy}) um"


def add(src: str, dst: str, ld: str, box) -> str:
    ly, top = _load(src)
    l, d = (int(x) for x in ld.split("/"))
    top.shapes(ly.layer(l, d)).insert(kdb.DBox(*box))
    _save(ly, dst)
    return f"added {box} on {ld}"


if __name__ == "__main__":
    a = sys.argv[1:]
    if len(a) == 6 and a[2] == "move":
        print(move(a[0], a[1], a[3], float(a[4]), float(a[5])))
    elif len(a) == 8 and a[2] == "add":
        print(add(a[0], a[1], a[3], [float(x) for x in a[4:8]]))
    else:
        raise SystemExit(__doc__)
