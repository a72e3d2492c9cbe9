"""Make a damaged copy of a cell's GDS, to show that sign-off catches it.

python -m ocsel.signoff.damage IN.gds OUT.gds OP LAYER[,LAYER..] X0 Y0 X1 Y1
  OP = add     draw the box on each layer
  OP = remove  cut the box out of each layer (all shapes flattened first)
LAYER is a kit name from ocsel.tech.LAYER (li1, li1_pin, met1, licon1, ...).
"""
from __future__ import annotations

import sys

import klayout.db as kdb

from ..tech.layers import LAYER


def damage(src: str, dst: str, op: str, layers: list[str], box: tuple[float, float, float, float]) -> None:
    if op not in ("add", "remove"):
        raise SystemExit(f"unknown damage op {op!r} (add or remove)")
    ly = kdb.Layout()
    ly.read(src)
    tops = ly.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{src}: expected one top cell")
    top = tops[0]
    r = kdb.Region(kdb.DBox(*box).to_itype(ly.dbu))
    for name in layers:
        if name not in LAYER.__members__:
            raise SystemExit(f"unknown layer {name!r}")
        li = ly.layer(LAYER[name].layer, LAYER[name].datatype)
        if op == "add":
            top.shapes(li).insert(r)
        else:
            reg = kdb.Region(top.begin_shapes_rec(li))
            before = reg.area()
            for c in ly.each_cell():
                c.shapes(li).clear()
            reg -= r
            if reg.area() == before:
                raise SystemExit(f"damage removes nothing on {name} in {box}")
            top.shapes(li).insert(reg)
    opt = kdb.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(dst, opt)


if __name__ == "__main__":
    a = sys.argv[1:]
    if len(a) != 8:
        raise SystemExit(__doc__)
    damage(a[0], a[1], a[2], a[3].split(","), tuple(float(v) for v in a[4:8]))
