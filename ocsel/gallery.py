"""Picture of the library: the mixed-abutment rows of the sign-off (every
cell between taps, second row mirrored), rendered with the kit's colours.

python -m ocsel.gallery GDS_DIR OUT.png
"""
from __future__ import annotations

import os
import sys

from .render import render
from .signoff.mixed import build


def gallery(gds_dir: str, out_png: str) -> None:
    tmp = out_png[:-4] + ".gds"
    build(gds_dir, tmp)
    render(tmp, out_png, 1600)
    os.remove(tmp)


if __name__ == "__main__":
    gallery(sys.argv[1], sys.argv[2])
