"""The library: the list of every family's variants, which every flow step iterates.

A family module (ocsel/family.py says what it declares) ends with
`FAMILY = Family(...)`; this module only lists the families, in the order the
cells appear everywhere (Makefile lists, the mixed abutment array, reports).

    python -m ocsel.library                 every cell of the cell flow
    python -m ocsel.library --timed         cells of the main Liberty
    python -m ocsel.library --lsdl          cells of the LSDL Liberty
    python -m ocsel.library --structures    test structures (the block flow)
    python -m ocsel.library --make          all of these as make variables (build/library.mk)
"""
from __future__ import annotations

from .cells import adders, core, gates, lsdl, seq
from .family import Cell
from .structures import ring

FAMILIES = (core.FAMILY, gates.FAMILY, seq.FAMILY, adders.FAMILY, lsdl.FAMILY, ring.FAMILY)

ALL = {c.name: c for f in FAMILIES for c in f}
# the cell flow: every cell signed off, with a LEF view (not the test structures)
CELLS = {n: c for n, c in ALL.items() if c.kind.flow == "cell"}
STRUCTURES = {n: c for n, c in ALL.items() if c.kind.flow == "block"}
if len(ALL) != sum(len(f.cells) for f in FAMILIES):
    raise ValueError("a cell name appears in two families")

TAP_CELL = next(n for n, c in CELLS.items() if c.kind.name == "tap")


def spec(name: str) -> Cell:
    try:
        return ALL[name]
    except KeyError:
        raise SystemExit(f"unknown cell '{name}'; known cells: {' '.join(ALL)}") from None


def timed_cells():
    """Cells of the main Liberty: combinational and sequential."""
    return [n for n, c in CELLS.items() if c.kind.liberty == "ocsel" and c.liberty]


def lsdl_cells():
    """The LSDL latches (kind LSDL: their own Liberty, the LSDL benches)."""
    return [n for n, c in CELLS.items() if c.kind.liberty == "ocsel_lsdl"]


def lsdl_lib_cells():
    """The LSDL latches characterised into their own Liberty (make lsdl-lib);
    a latch with liberty=False is not yet (unmet.toml says why)."""
    return [n for n in lsdl_cells() if CELLS[n].liberty]


def margin_cells():
    """Cells the LSDL margin benches run on (ocsel.studies.lsdl_margins)."""
    return [n for n, c in CELLS.items() if c.kind.margins]


if __name__ == "__main__":
    import sys
    arg = sys.argv[1:]
    if arg == ["--make"]:
        lists = {"CELLS": list(CELLS), "TIMED": timed_cells(), "LSDL": lsdl_lib_cells(),
                 "MARGINS": margin_cells(), "STRUCTURES": list(STRUCTURES), "TAP": [TAP_CELL]}
        empty = [k for k, v in lists.items() if not v]
        if empty:
            raise SystemExit(f"ocsel.library: {', '.join(empty)} empty: the library lists no such "
                             "cell (never a build of nothing)")
        print("\n".join(f"{k} := {' '.join(v)}" for k, v in lists.items()))
        raise SystemExit(0)
    pick = {(): list(CELLS), ("--timed",): timed_cells(), ("--lsdl",): lsdl_lib_cells(),
            ("--structures",): list(STRUCTURES)}.get(tuple(arg))
    if pick is None:
        raise SystemExit("usage: python -m ocsel.library [--timed | --lsdl | --structures]")
    print(" ".join(pick))
