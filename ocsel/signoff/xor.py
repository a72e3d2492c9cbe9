"""XOR an Ocsel cell against every kit standard cell (klayout.db, no GUI).

python -m ocsel.signoff.xor GDS CELL OUT.txt

Our cell's diff (65/20), poly (66/20), li1 (67/20) and met1 (68/20) are
flattened and compared with every cell of the kit's hd library
($PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds) and of
the hs library ($FLOW_HOME/platforms/sky130hs/gds/*.gds), each kit cell at
its own origin.  Our cell is compared as drawn and flipped about its
boundary centre (left-right, top-bottom and both), since a traced copy may
be flipped.  A kit cell is "equal" when the XOR is empty on all four layers.

Writes the number of kit cells compared and the closest kit cell (smallest
total XOR area) to OUT.txt.  Exit 1 if any kit cell is equal, if a kit
library is missing or holds no cell, or if our cell cannot be read.

Speed: the kit libraries are read and flattened once per process; the
full XOR is then computed for every kit cell and variant (no pre-filter),
so "closest" is over all kit cells.  About 1-2 s per cell in all.
"""
from __future__ import annotations

import glob
import os
import sys

import klayout.db as kdb

from .. import spice

# kit GDS layer numbers (same numbers as ocsel.tech.LAYER; checked by the tests)
LAYERS = {"diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}
BOUNDARY = (81, 4)
VARIANTS = ("as-drawn", "flip-x", "flip-y", "rot180")


class XorError(Exception):
    pass


def kit_files(env=None) -> list[str]:
    env = os.environ if env is None else env
    pdk, flow = env.get("PDK_ROOT"), env.get("FLOW_HOME")
    if not pdk:
        raise XorError("PDK_ROOT is not set")
    if not flow:
        raise XorError("FLOW_HOME is not set")
    try:
        kit = spice.kit(env)
    except SystemExit as e:
        raise XorError(str(e)) from None
    hd = os.path.join(pdk, kit, "libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")
    if not os.path.isfile(hd):
        raise XorError(f"kit hd library missing: {hd}")
    hs = sorted(glob.glob(os.path.join(flow, "platforms", "sky130hs", "gds", "*.gds")))
    if not hs:
        raise XorError(f"no kit hs library in {os.path.join(flow, 'platforms', 'sky130hs', 'gds')}")
    return [hd] + hs


def _scale(ly: kdb.Layout, path: str) -> kdb.ICplxTrans:
    s = ly.dbu / 0.001
    if abs(s - round(s)) > 1e-6 or round(s) < 1:
        raise XorError(f"{path}: database unit {ly.dbu} is not a whole number of nm")
    return kdb.ICplxTrans(float(round(s)))


def _regions(ly, cell, tr) -> dict:
    out = {}
    for name, ld in LAYERS.items():
        li = ly.find_layer(kdb.LayerInfo(*ld))
        r = kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))
        out[name] = r.transformed(tr).merged()
    return out


_KIT: dict = {}


def load_kit(path: str) -> list[tuple[str, dict]]:
    """All cells of one kit GDS as (name, {layer: Region in nm}), cached."""
    if path not in _KIT:
        if not os.path.isfile(path):
            raise XorError(f"kit library missing: {path}")
        ly = kdb.Layout()
        ly.read(path)
        tr = _scale(ly, path)
        cells = [(c.name, _regions(ly, c, tr)) for c in ly.each_cell()]
        if not cells:
            raise XorError(f"kit library {path} holds no cell")
        _KIT[path] = sorted(cells)
    return _KIT[path]


def our_variants(gds: str, cell: str) -> dict:
    if not os.path.isfile(gds):
        raise XorError(f"GDS not found: {gds}")
    ly = kdb.Layout()
    ly.read(gds)
    c = ly.cell(cell)
    if c is None:
        raise XorError(f"{gds}: no cell {cell}")
    tr = _scale(ly, gds)
    regs = _regions(ly, c, tr)
    if all(r.is_empty() for r in regs.values()):
        raise XorError(f"{cell}: nothing on {' '.join(f'{a}/{b}' for a, b in LAYERS.values())}")
    li = ly.find_layer(kdb.LayerInfo(*BOUNDARY))
    b = kdb.Region() if li is None else kdb.Region(c.begin_shapes_rec(li)).transformed(tr)
    if b.is_empty():
        raise XorError(f"{cell}: no {BOUNDARY[0]}/{BOUNDARY[1]} boundary to flip about")
    bb = b.bbox()
    sx, sy = bb.left + bb.right, bb.bottom + bb.top      # twice the centre
    trans = {"as-drawn": kdb.Trans(),
             "flip-x": kdb.Trans(kdb.Trans.M90, sx, 0),    # x -> sx - x
             "flip-y": kdb.Trans(kdb.Trans.M0, 0, sy),     # y -> sy - y
             "rot180": kdb.Trans(kdb.Trans.R180, sx, sy)}
    return {v: {k: r.transformed(trans[v]) for k, r in regs.items()} for v in VARIANTS}


def compare(ours: dict, kit: dict) -> tuple[bool, int]:
    """(equal, total XOR area in nm^2) of one variant against one kit cell."""
    area, empty = 0, True
    for k in LAYERS:
        x = ours[k] ^ kit[k]
        if not x.is_empty():
            empty = False
            area += x.area()
    return empty, area


def run(gds: str, cell: str, files: list[str] | None = None) -> tuple[list[str], bool]:
    """Returns (report lines, ok)."""
    files = kit_files() if files is None else files
    if not files:
        raise XorError("no kit library given")
    ours = our_variants(gds, cell)
    n = 0
    best = None                     # (area, kitcell, variant)
    equal = []
    per_lib = []
    for path in files:
        kit = load_kit(path)
        per_lib.append(f"kit_library {path} cells {len(kit)}")
        for name, kregs in kit:
            n += 1
            for v in VARIANTS:
                eq, area = compare(ours[v], kregs)
                if eq:
                    equal.append(f"{name} ({v})")
                key = (area, name, VARIANTS.index(v))
                if best is None or key < best:
                    best = key
    lines = [f"xor {cell} {os.path.abspath(gds)}",
             "layers " + " ".join(f"{k}={a}/{b}" for k, (a, b) in LAYERS.items()),
             "variants " + " ".join(VARIANTS)] + per_lib
    lines.append(f"kit_cells_compared {n}")
    if best is not None:
        lines.append(f"closest {best[1]} {VARIANTS[best[2]]} xor_area_um2 {best[0] / 1e6:.6f}")
    lines.append(f"equal {len(equal)}" + ("" if not equal else " " + " ".join(equal)))
    ok = n > 0 and not equal
    lines.append("XOR_VERDICT " + ("PASS" if ok else "FAIL"))
    return lines, ok


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python -m ocsel.signoff.xor GDS CELL OUT.txt")
    gds, cell, out = argv
    try:
        lines, ok = run(gds, cell)
    except XorError as e:
        lines, ok = [f"xor {cell}: ERROR: {e}", "XOR_VERDICT FAIL"], False
    d = os.path.dirname(os.path.abspath(out))
    os.makedirs(d, exist_ok=True)
    with open(out + ".tmp", "w") as f:
        f.write("\n".join(lines) + "\n")
    os.replace(out + ".tmp", out)
    if not ok:
        print("\n".join(lines), file=sys.stderr)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
