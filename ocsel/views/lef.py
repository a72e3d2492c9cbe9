"""Cell LEF from the cell's GDS (klayout.db), deterministic.

python -m ocsel.views.lef CELL GDS OUT.lef
python -m ocsel.views.lef --merge OUT.lef A.lef B.lef ...

MACRO: CLASS from the cell's kind (Kind.lef_class: logic, seq and lsdl CORE,
tap CORE WELLTAP, fill CORE SPACER), ORIGIN 0 0, SIZE from the 81/4 boundary,
SYMMETRY X Y, SITE from the row template.  PIN ports are the pin-purpose shapes
of each net (li1/met1/met2/nwell/pwell); DIRECTION and USE come from the cell's
port table (ocsel/family.py).  Power pins follow the kit's sky130_fd_sc_hs
convention: DIRECTION INOUT; VPWR/VPB USE POWER, VGND/VNB USE GROUND; the rails
(roles power and ground) also SHAPE ABUTMENT.  A bias pin (the LSDL VBIAS, met2
strip, docs/template.md) is USE ANALOG.
OBS: every li1/met1/met2 conductor not covered by a pin shape.
"""
from __future__ import annotations

import os
import re
import sys

from .. import library
from ..tech import row
from .gds import CONDUCTORS, ViewError, read, rects, um

HEADER = ('VERSION 5.7 ;\n'
          'BUSBITCHARS "[]" ;\n'
          'DIVIDERCHAR "/" ;\n')
LAYER_ORDER = ("li1", "met1", "met2", "nwell", "pwell")


def macro(cell: str, gds: str) -> str:
    spec = library.spec(cell)
    if not spec.kind.lef_class:
        raise ViewError(f"{cell}: no LEF class for kind {spec.kind.name!r}")
    v = read(gds, cell)
    want = spec.pin_names
    got = set(v.pins)
    if got != want:
        raise ViewError(f"{cell}: GDS pins {sorted(got)} differ from the port table's "
                        f"{sorted(want)} (missing {sorted(want - got)}, extra {sorted(got - want)})")
    L = [f"MACRO {cell}",
         f"  CLASS {spec.kind.lef_class} ;",
         f"  FOREIGN {cell} ;",
         "  ORIGIN 0.000 0.000 ;",
         f"  SIZE {um(v.width)} BY {um(v.height)} ;",
         "  SYMMETRY X Y ;",
         f"  SITE {row.SITE_NAME} ;"]
    for net in sorted(v.pins):
        p = spec.port(net)
        L += [f"  PIN {net}", f"    DIRECTION {p.direction.upper()} ;", f"    USE {p.use} ;"]
        if p.role in ("power", "ground"):
            L.append("    SHAPE ABUTMENT ;")
        L.append("    PORT")
        for lname in LAYER_ORDER:
            if lname in v.pins[net]:
                L.append(f"      LAYER {lname} ;")
                for b in rects(v.pins[net][lname], f"{cell} pin {net} {lname}"):
                    L.append(f"        RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;")
        L += ["    END", f"  END {net}"]
    obs = [(l, rects(v.obs[l], f"{cell} obs {l}")) for l in CONDUCTORS if not v.obs[l].is_empty()]
    if obs:
        L.append("  OBS")
        for lname, bs in obs:
            L.append(f"    LAYER {lname} ;")
            for b in bs:
                L.append(f"      RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;")
        L.append("  END")
    L.append(f"END {cell}")
    return "\n".join(L) + "\n"


def _write(out: str, text: str) -> None:
    d = os.path.dirname(os.path.abspath(out))
    os.makedirs(d, exist_ok=True)
    tmp = out + ".tmp"
    with open(tmp, "w", newline="\n") as f:
        f.write(text)
    os.replace(tmp, out)


def cell_lef(cell: str, gds: str) -> str:
    return HEADER + "\n" + macro(cell, gds) + "\nEND LIBRARY\n"


MACRO_RE = re.compile(r"^MACRO (\S+)\n.*?^END \1\n", re.S | re.M)


def merge(paths: list[str]) -> str:
    """Concatenate the MACROs of cell LEFs written by cell_lef, sorted by name."""
    macros = {}
    for p in paths:
        try:
            text = open(p).read()
        except OSError as e:
            raise ViewError(f"cannot read {p}: {e}")
        if not text.startswith(HEADER) or not text.rstrip().endswith("END LIBRARY"):
            raise ViewError(f"{p}: not a cell LEF written by ocsel.views.lef")
        found = MACRO_RE.findall(text)
        blocks = [m.group(0) for m in MACRO_RE.finditer(text)]
        rest = MACRO_RE.sub("", text[len(HEADER):]).replace("END LIBRARY", "").strip()
        if not blocks or rest:
            raise ViewError(f"{p}: expected only MACRO blocks, left over: {rest[:80]!r}")
        for name, blk in zip(found, blocks):
            if name in macros:
                raise ViewError(f"MACRO {name} appears twice (in {p})")
            macros[name] = blk
    return HEADER + "".join("\n" + macros[n] for n in sorted(macros)) + "\nEND LIBRARY\n"


def main(argv: list[str]) -> int:
    try:
        if argv and argv[0] == "--merge":
            if len(argv) < 3:
                raise SystemExit("usage: python -m ocsel.views.lef --merge OUT.lef A.lef [B.lef ...]")
            _write(argv[1], merge(argv[2:]))
            return 0
        if len(argv) != 3:
            raise SystemExit("usage: python -m ocsel.views.lef CELL GDS OUT.lef")
        cell, gds, out = argv
        _write(out, cell_lef(cell, gds))
        return 0
    except ViewError as e:
        print(f"lef: ERROR: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
