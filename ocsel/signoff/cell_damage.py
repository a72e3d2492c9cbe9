"""Make a damaged copy of a cell's GDS, to show that sign-off catches it.

python -m ocsel.signoff.cell_damage IN.gds OUT.gds OP LAYER[,LAYER..] X0 Y0 X1 Y1
  OP = add     draw the box on each layer
  OP = remove  cut the box out of each layer (all shapes flattened first)
LAYER is a kit name from ocsel.tech.LAYER (li1, li1_pin, met1, licon1, ...).

python -m ocsel.signoff.cell_damage IN.gds OUT.gds swap PIN1 PIN2
  exchange the texts of two pin labels (two inputs wired the wrong way round)
"""
from __future__ import annotations

import sys

import klayout.db as kdb

from ..tech.layers import LAYER


def _load(src: str):
    ly = kdb.Layout()
    ly.read(src)
    tops = ly.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{src}: expected one top cell")
    return ly, tops[0]


def _save(ly, dst: str) -> None:
    opt = kdb.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(dst, opt)


def damage(src: str, dst: str, op: str, layers: list[str], box: tuple[float, float, float, float]) -> None:
    if op not in ("add", "remove"):
        raise SystemExit(f"unknown damage op {op!r} (add or remove)")
    ly, top = _load(src)
    r = kdb.Region(kdb.DBox(*box).to_itype(ly.dbu))
    for name in layers:
        if name not in LAYER.__members__:
            raise SystemExit(f"unknown layer {name!r}")
        li = ly.layer(LAYER[name].layer, LAYER[name].datatype)
        if op == "add":
            top.shapes(li).insert(r)
        else:
            # materialise the polygons before the shapes they come from are cleared
            orig = kdb.Region([p for p in kdb.Region(top.begin_shapes_rec(li)).each()])
            cut = kdb.Region([p for p in (orig - r).each()])
            removed = orig.area() - cut.area()
            if removed <= 0:
                raise SystemExit(f"damage removes nothing on {name} in {box}")
            for c in ly.each_cell():
                c.shapes(li).clear()
            top.shapes(li).insert(cut)
            print(f"removed {removed * ly.dbu ** 2:.4f} um2 of {name}")
    _save(ly, dst)


def swap(src: str, dst: str, p1: str, p2: str) -> None:
    """Exchange the label texts p1 and p2 on every layer of the top cell."""
    if p1 == p2:
        raise SystemExit("swap needs two different pin names")
    ly, top = _load(src)
    found = {p1: 0, p2: 0}
    for li in ly.layer_indexes():
        for sh in list(top.shapes(li).each()):
            if not sh.is_text() or sh.text_string not in found:
                continue
            found[sh.text_string] += 1
            t = sh.text
            t.string = p2 if sh.text_string == p1 else p1
            sh.text = t
    missing = [p for p, n in found.items() if n == 0]
    if missing:
        raise SystemExit(f"{src}: no label {' or '.join(missing)} to swap")
    _save(ly, dst)
    print(f"swapped {p1} ({found[p1]} labels) and {p2} ({found[p2]} labels)")


if __name__ == "__main__":
    a = sys.argv[1:]
    if len(a) == 5 and a[2] == "swap":
        swap(a[0], a[1], a[3], a[4])
        raise SystemExit(0)
    if len(a) != 8:
        raise SystemExit(__doc__)
    damage(a[0], a[1], a[2], a[3].split(","), tuple(float(v) for v in a[4:8]))
