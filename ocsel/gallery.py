"""Picture of the library: every cell in a row between taps, plus the
second row mirrored, rendered with the kit's colours.

python -m ocsel.gallery GDS_DIR OUT.png
"""
from __future__ import annotations

import os
import sys

import klayout.db as kdb

from . import library
from .render import render
from .tech import row


def gallery(gds_dir: str, out_png: str) -> None:
    ly = kdb.Layout()
    ly.dbu = 0.001
    for n in library.CELLS:
        ly.read(os.path.join(gds_dir, f"{n}.gds"))
    top = ly.create_cell("ocsel__gallery")
    tap = ly.cell(library.TAP_CELL)
    names = [n for n in library.CELLS if n != library.TAP_CELL]
    for r, order in enumerate((names, names[::-1])):
        x = 0.0
        for n in [library.TAP_CELL] + order + [library.TAP_CELL]:
            c = ly.cell(n)
            y = r * row.ROW_H if r % 2 == 0 else (r + 1) * row.ROW_H
            top.insert(kdb.DCellInstArray(c.cell_index(), kdb.DCplxTrans(1, 0, r % 2 == 1, x, y)))
            x += c.dbbox_per_layer(ly.find_layer(81, 4)).width()
    tmp = out_png[:-4] + ".gds"
    opt = kdb.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(tmp, opt)
    render(tmp, out_png, 1400)
    os.remove(tmp)
    _ = tap


if __name__ == "__main__":
    gallery(sys.argv[1], sys.argv[2])
