"""PNG of a GDS top cell with the kit's layer colours.

python -m ocsel.render IN.gds OUT.png [WIDTH_PX]
"""
from __future__ import annotations

import sys

import klayout.lay as lay

from . import spice


def render(gds: str, png: str, width: int = 900) -> None:
    lyp = spice.kit_file("libs.tech/klayout/tech/{kit}.lyp", "KLayout layer properties")
    v = lay.LayoutView()
    v.load_layout(gds)
    v.load_layer_props(lyp)
    v.max_hier()
    v.zoom_fit()
    b = v.active_cellview().cell.dbbox()
    h = max(200, int(width * b.height() / max(b.width(), 1e-3)))
    v.save_image(png, width, h)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 900)
