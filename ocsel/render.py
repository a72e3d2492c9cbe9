"""PNG of a GDS top cell with the kit's layer colours.

python -m ocsel.render IN.gds OUT.png [WIDTH_PX]
"""
from __future__ import annotations

import os
import sys

import klayout.lay as lay


def render(gds: str, png: str, width: int = 900) -> None:
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    v = lay.LayoutView()
    v.load_layout(gds)
    if os.path.exists(lyp):
        v.load_layer_props(lyp)
    v.max_hier()
    v.zoom_fit()
    b = v.active_cellview().cell.dbbox()
    h = max(200, int(width * b.height() / max(b.width(), 1e-3)))
    v.save_image(png, width, h)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 900)
