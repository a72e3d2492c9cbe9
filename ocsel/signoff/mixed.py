"""Every cell of the library abutted to every kind of neighbour.

python -m ocsel.signoff.mixed GDS_DIR OUTDIR

Two rows, the second mirrored onto the shared VPWR rail, holding all cells
in library order (row 0) and in reverse order (row 1), with a tap at both
ends and wherever a run of cells would pass MAX_RUN um (so that LU.2/LU.3
hold by the template's tap policy).  Magic full DRC and the kit's KLayout
deck must report zero.  This catches template faults that a cell abutted
only to copies of itself cannot show (implant, npc and well edges between
different cells).  Writes OUTDIR/mixed.json; exit 1 on any error.
"""
from __future__ import annotations

import json
import os
import sys

import klayout.db as kdb

from .. import library
from ..tech import row

MAX_RUN = row.SIGNOFF_TAP_RUN


def build(gds_dir: str, out_gds: str, rows: int = 2) -> str:
    ly = kdb.Layout()
    ly.dbu = 0.001
    for n in library.CELLS:
        ly.read(os.path.join(gds_dir, f"{n}.gds"))
    top = ly.create_cell("ocsel__mixed")
    b = ly.find_layer(81, 4)
    names = [n for n in library.CELLS if n != library.TAP_CELL]
    for r in range(rows):
        order = names if r % 2 == 0 else names[::-1]
        seq, run = [library.TAP_CELL], 0.0
        for n in order:
            w = ly.cell(n).dbbox_per_layer(b).width()
            if run + w > MAX_RUN:
                seq.append(library.TAP_CELL)
                run = 0.0
            seq.append(n)
            run += w
        seq.append(library.TAP_CELL)
        x = 0.0
        for n in seq:
            c = ly.cell(n)
            y = r * row.ROW_H if r % 2 == 0 else (r + 1) * row.ROW_H
            top.insert(kdb.DCellInstArray(c.cell_index(), kdb.DCplxTrans(1, 0, r % 2 == 1, x, y)))
            x += c.dbbox_per_layer(b).width()
    opt = kdb.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(out_gds, opt)
    return top.name


def main(gds_dir: str, outdir: str) -> int:
    from .run import klayout_drc, magic_drc
    os.makedirs(outdir, exist_ok=True)
    g = os.path.abspath(os.path.join(outdir, "mixed.gds"))
    top = build(gds_dir, g)
    res = {"magic_drc": magic_drc(g, top, os.path.join(outdir, "magic_drc.txt")),
           "klayout_drc": klayout_drc(g, top, os.path.join(outdir, "klayout_drc.txt")),
           "cells": len(library.CELLS)}
    res["pass"] = res["magic_drc"] == 0 and res["klayout_drc"] == 0
    with open(os.path.join(outdir, "mixed.json"), "w") as f:
        json.dump(res, f, indent=1, sort_keys=True)
    print(f"mixed abutment: Magic {res['magic_drc']}, KLayout {res['klayout_drc']} errors")
    return 0 if res["pass"] else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))
