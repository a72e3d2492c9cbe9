"""Cell area from the GDS cell boundary (areaid.standardc, 81/4)."""
from __future__ import annotations

import os


def cell_box(gds: str, cell: str):
    """(width, height) in um of the 81/4 boundary of `cell` in `gds`."""
    import klayout.db as db
    if not os.path.exists(gds):
        raise SystemExit(f"missing GDS {gds} (build it with python -m ocsel.build {cell} {gds})")
    ly = db.Layout()
    ly.read(gds)
    c = ly.cell(cell)
    if c is None:
        raise SystemExit(f"{gds}: no cell named {cell}")
    li = ly.find_layer(81, 4)
    if li is None:
        raise SystemExit(f"{gds}: no areaid.standardc (81/4) boundary")
    b = c.dbbox_per_layer(li)
    if b.empty():
        raise SystemExit(f"{gds}: {cell} has an empty 81/4 boundary")
    return round(b.width(), 6), round(b.height(), 6)


def area(gds: str, cell: str) -> float:
    """sites * SITE_W * ROW_H, checked against the GDS boundary."""
    from ..tech import row as r     # imports gdsfactory (~2.5 s): only done here
    w, h = cell_box(gds, cell)
    sites = round(w / r.SITE_W)
    if abs(sites * r.SITE_W - w) > 1e-6 or abs(h - r.ROW_H) > 1e-6:
        raise SystemExit(f"{gds}: boundary {w} x {h} um is not n x {r.SITE_W} x {r.ROW_H}")
    return round(sites * r.SITE_W * r.ROW_H, 6)
