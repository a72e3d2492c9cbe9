"""Abutment test arrays for sign-off.

python -m ocsel.signoff.array CELL_GDS TAP_GDS OUT.gds [--copies N]

Row r = tap | N x cell | tap (more taps wherever a run of copies would pass
row.SIGNOFF_TAP_RUN, the template's tap policy), abutted on the cell's areaid.standardc
boundary; row 1 is mirrored about the shared VPWR rail so that wells and
rails are shared as in a placed block.  Individual instances (no AREFs:
Magic's ext2spice mishandles arrays).  The top cell is <cell>__array.
"""
from __future__ import annotations

import argparse
import os

import klayout.db as kdb

from ..tech.row import ROW_H, SIGNOFF_TAP_RUN

BOUNDARY = (81, 4)


def top_of(layout: kdb.Layout, path: str) -> kdb.Cell:
    tops = [c for c in layout.top_cells()]
    if len(tops) != 1:
        raise SystemExit(f"{path}: expected one top cell, found {[c.name for c in tops]}")
    return tops[0]


def width(layout: kdb.Layout, cell: kdb.Cell, path: str) -> float:
    li = layout.find_layer(*BOUNDARY)
    if li is None or cell.bbox_per_layer(li).empty():
        raise SystemExit(f"{path}: cell {cell.name} has no areaid.standardc boundary (81/4)")
    b = cell.dbbox_per_layer(li)
    if abs(b.bottom) > 1e-6 or abs(b.top - ROW_H) > 1e-6:
        raise SystemExit(f"{path}: boundary of {cell.name} is not a {ROW_H} um row: {b}")
    return b.width()


def build(cell_gds: str, tap_gds: str, out: str, copies: int = 4, rows: int = 2) -> str:
    ly = kdb.Layout()
    ly.dbu = 0.001
    ly.read(cell_gds)
    cell = top_of(ly, cell_gds)
    if os.path.abspath(tap_gds) != os.path.abspath(cell_gds):
        ly.read(tap_gds)
    tops = {c.name for c in ly.top_cells()}
    tap_name = [n for n in tops if "tap" in n and n != cell.name] or [cell.name]
    tap = ly.cell(tap_name[0])
    wc, wt = width(ly, cell, cell_gds), width(ly, tap, tap_gds)
    top = ly.create_cell(f"{cell.name}__array")
    seq, run = [tap], 0.0
    for _ in range(copies):       # a tap wherever a run would pass the limit
        if run + wc > SIGNOFF_TAP_RUN and run > 0:
            seq.append(tap)
            run = 0.0
        seq.append(cell)
        run += wc
    seq.append(tap)
    for r in range(rows):
        x = 0.0
        for inst in seq:
            if r % 2 == 0:
                t = kdb.DCplxTrans(1, 0, False, x, r * ROW_H)
            else:  # mirror about x axis, then move up: shares the rail at (r)*H... (r+1)*H
                t = kdb.DCplxTrans(1, 0, True, x, (r + 1) * ROW_H)
            top.insert(kdb.DCellInstArray(inst.cell_index(), t))
            x += wt if inst is tap else wc
    tmp = out[:-4] + ".tmp.gds"
    opt = kdb.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(tmp, opt)
    os.replace(tmp, out)
    return top.name


if __name__ == "__main__":
    ap = argparse.ArgumentParser()
    ap.add_argument("cell_gds"); ap.add_argument("tap_gds"); ap.add_argument("out")
    ap.add_argument("--copies", type=int, default=4)
    ap.add_argument("--rows", type=int, default=2)
    a = ap.parse_args()
    print(build(a.cell_gds, a.tap_gds, a.out, a.copies, a.rows))
