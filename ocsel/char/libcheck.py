"""Release a committed Liberty file to the build once it has been checked.

    python -m ocsel.char.libcheck LIB --cells A,B,... --copy OUT

The make graph has already re-simulated table points of every cell of LIB on
this build's extracted netlists (ocsel.char.resim, one .ok file per cell and
corner).  This step checks what resim cannot see: that LIB holds exactly the
library's timed cells (a cell added to the library but never characterised,
or one left in lib/ after it was dropped, fails here), each with an area
equal to its boundary in this build's GDS.  Then LIB is copied to OUT
(written to OUT.tmp first, so a failed check leaves no OUT behind).
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import sys

from . import geom


def lib_cells(text: str) -> dict:
    """{cell: area} of a Liberty text."""
    out = {}
    for m in re.finditer(r'^\s*cell \("([^"]+)"\)\s*\{(.*?)^\s*area\s*:\s*([0-9.eE+-]+)', text,
                         re.M | re.S):
        out[m.group(1)] = float(m.group(3))
    return out


def check(lib: str, cells: list, gds_dir: str) -> list:
    text = open(lib).read()
    have = lib_cells(text)
    probs = []
    for c in sorted(set(cells) - set(have)):
        probs.append(f"{lib}: no cell {c} (a timed cell of the library): run `make lib`")
    for c in sorted(set(have) - set(cells)):
        probs.append(f"{lib}: cell {c} is not a timed cell of the library: run `make lib`")
    for c in sorted(set(cells) & set(have)):
        g = os.path.join(gds_dir, f"{c}.gds")
        if not os.path.exists(g):
            probs.append(f"{c}: no GDS {g}")
            continue
        a = geom.area(g, c)
        if abs(a - have[c]) > 1e-4 * max(a, 1.0):
            probs.append(f"{lib}: {c} area {have[c]} but its boundary in {g} is {a}: run `make lib`")
    return probs


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ocsel.char.libcheck", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("lib")
    ap.add_argument("--cells", required=True, help="comma-separated timed cells")
    ap.add_argument("--gds-dir", default="build/gds")
    ap.add_argument("--copy", required=True, help="where the checked file goes")
    a = ap.parse_args(argv)
    if not os.path.exists(a.lib):
        raise SystemExit(f"Liberty not found: {a.lib}")
    probs = check(a.lib, [c for c in a.cells.split(",") if c], a.gds_dir)
    for p in probs:
        print("libcheck:", p)
    if probs:
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(a.copy)), exist_ok=True)
    shutil.copyfile(a.lib, a.copy + ".tmp")
    os.replace(a.copy + ".tmp", a.copy)
    print(f"libcheck: {a.lib} OK ({len(a.cells.split(','))} cells) -> {a.copy}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
