"""Technology LEF generated from ocsel.tech, deterministic.

python -m ocsel.views.techlef OUT.lef

Every rule value (li1..met5, mcon..via4) comes from ocsel.tech.rules, the
site and the routing tracks from ocsel.tech.row.
"""
from __future__ import annotations

import math
import sys

from ..tech import rules as R, row
from .lef import HEADER, _write


def n(x: float) -> str:
    """Shortest exact decimal for a value on a 0.0001 um grid."""
    s = f"{round(x, 6):.6f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


# (name, direction, (offset, pitch), width, spacing, area)
ROUTING = [
    ("li1", "VERTICAL", row.LI1_TRACK, R.LI_W, R.LI_S, R.LI_AREA),
    ("met1", "HORIZONTAL", row.MET1_TRACK, R.M1_W, R.M1_S, R.M1_AREA),
    ("met2", "VERTICAL", row.MET2_TRACK, R.M2_W, R.M2_S, R.M2_AREA),
    ("met3", "HORIZONTAL", row.MET3_TRACK, R.M3_W, R.M3_S, R.M3_AREA),
    ("met4", "VERTICAL", row.MET4_TRACK, R.M4_W, R.M4_S, R.M4_AREA),
    ("met5", "HORIZONTAL", row.MET5_TRACK, R.M5_W, R.M5_S, R.M5_AREA),
]
# (cut, size, spacing, below layer, (enc, enc 1D) below, above layer, (enc, enc 1D) above)
CUTS = [
    ("mcon", R.MCON, R.MCON_S, (R.LI_ENC_MCON, R.LI_ENC_MCON), (R.M1_ENC_MCON, R.M1_ENC_MCON_1D)),
    ("via", R.VIA, R.VIA_S, (R.M1_ENC_VIA, R.M1_ENC_VIA_1D), (R.M2_ENC_VIA, R.M2_ENC_VIA_1D)),
    ("via2", R.VIA2, R.VIA2_S, (R.M2_ENC_VIA2, R.M2_ENC_VIA2_1D), (R.M3_ENC_VIA2, R.M3_ENC_VIA2)),
    ("via3", R.VIA3, R.VIA3_S, (R.M3_ENC_VIA3, R.M3_ENC_VIA3_1D), (R.M4_ENC_VIA3, R.M4_ENC_VIA3)),
    ("via4", R.VIA4, R.VIA4_S, (R.M4_ENC_VIA4, R.M4_ENC_VIA4), (R.M5_ENC_VIA4, R.M5_ENC_VIA4)),
]
VIA_NAMES = ["L1M1", "M1M2", "M2M3", "M3M4", "M4M5"]


def _pad(enc, direction, cut, rotate=False):
    """Half sizes (x, y) of a metal pad around a cut: the one-direction
    enclosure along the layer's preferred direction (across it if rotate)."""
    e, e1 = enc
    along_x = (direction == "HORIZONTAL") != rotate
    ex, ey = (e1, e) if along_x else (e, e1)
    return cut / 2 + ex, cut / 2 + ey


STRETCH = ("met3", "met4", "met5")


def _fit(hx: float, hy: float, layer) -> tuple:
    """Stretch a via pad on met3..met5 along its layer's direction until it
    meets the layer's minimum area, so that a power-grid via stack leaves no
    pad under met3.6 / met4.4a.  li1, met1 and met2 pads stay minimal: cell
    pins sit 0.48 apart and the router patches those layers' areas itself."""
    name, direction, _, _, _, area = layer
    if name not in STRETCH:
        return hx, hy
    grid = R.GRID
    if 4 * hx * hy >= area - 1e-12:
        return hx, hy
    if direction == "HORIZONTAL":
        hx = math.ceil(area / (4 * hy) / grid - 1e-9) * grid
    else:
        hy = math.ceil(area / (4 * hx) / grid - 1e-9) * grid
    return round(hx, 3), round(hy, 3)


def techlef() -> str:
    for name, _, (off, pitch), w, s, _ in ROUTING:
        if pitch + 1e-9 < w + s:
            raise ValueError(f"{name}: pitch {pitch} below width + spacing {w + s}")
    L = [HEADER.rstrip("\n"),
         "",
         "UNITS",
         "  DATABASE MICRONS 1000 ;",
         "END UNITS",
         "",
         f"MANUFACTURINGGRID {n(R.GRID)} ;",
         "",
         "PROPERTYDEFINITIONS",
         "  LAYER LEF58_TYPE STRING ;",
         "END PROPERTYDEFINITIONS",
         "",
         f"SITE {row.SITE_NAME}",
         "  CLASS CORE ;",
         "  SYMMETRY Y ;",
         f"  SIZE {n(row.SITE_W)} BY {n(row.ROW_H)} ;",
         f"END {row.SITE_NAME}",
         ""]
    for well in ("nwell", "pwell"):
        L += [f"LAYER {well}", "  TYPE MASTERSLICE ;",
              f'  PROPERTY LEF58_TYPE "TYPE {well.upper()} ;" ;', f"END {well}", ""]
    for i, (name, d, (off, pitch), w, s, area) in enumerate(ROUTING):
        L += [f"LAYER {name}", "  TYPE ROUTING ;", f"  DIRECTION {d} ;",
              f"  PITCH {n(pitch)} ;", f"  OFFSET {n(off)} ;", f"  WIDTH {n(w)} ;",
              f"  SPACING {n(s)} ;", f"  AREA {n(area)} ;", f"END {name}", ""]
        if i < len(CUTS):
            cut, size, sp, eb, ea = CUTS[i]
            L += [f"LAYER {cut}", "  TYPE CUT ;", f"  WIDTH {n(size)} ;", f"  SPACING {n(sp)} ;",
                  f"  ENCLOSURE BELOW {n(eb[0])} {n(eb[1])} ;",
                  f"  ENCLOSURE ABOVE {n(ea[0])} {n(ea[1])} ;", f"END {cut}", ""]
    for i, (cut, size, sp, eb, ea) in enumerate(CUTS):
        lo, hi = ROUTING[i], ROUTING[i + 1]
        for rot in (False, True):
            if rot and eb[0] == eb[1] and ea[0] == ea[1]:
                continue        # symmetric: the rotated via is the same
            vname = VIA_NAMES[i] + ("_R" if rot else "")
            L.append(f"VIA {vname} DEFAULT")
            for lname, hx, hy in ((lo[0], *_fit(*_pad(eb, lo[1], size, rot), lo)),
                                  (cut, size / 2, size / 2),
                                  (hi[0], *_fit(*_pad(ea, hi[1], size, rot), hi))):
                L += [f"  LAYER {lname} ;", f"    RECT {n(-hx)} {n(-hy)} {n(hx)} {n(hy)} ;"]
            L += [f"END {vname}", ""]
    L.append("END LIBRARY")
    return "\n".join(L) + "\n"


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python -m ocsel.views.techlef OUT.lef")
    _write(argv[0], techlef())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
