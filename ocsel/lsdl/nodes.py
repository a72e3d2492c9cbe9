"""The dynamic node of an extracted LSDL latch, found by connectivity.

    python -m ocsel.lsdl.nodes CELL=NETLIST ...      ->  --node CELL:dyn=NAME ...

Magic names internal nets after their position (a_251_502), so the benches
cannot ask for `dyn` by name.  The dynamic node is the drain of the
precharge device: the one pfet whose gate is the cell's clock port and whose
other terminal is VPWR.  Exactly one such device must exist, else this stops
and says so.
"""
from __future__ import annotations

import re
import sys

from .. import library


def _base(tok: str) -> str:
    """Extracted RC netlists split a net into subnodes NET.t3; the net is NET."""
    return re.sub(r"\.t\d+$", "", re.sub(r"\.n\d+$", "", tok))


def dyn_node(netlist: str, cell: str) -> str:
    text = open(netlist).read()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise SystemExit(f"{netlist}: no .subckt {cell}")
    body = m.group(1).replace("\n+", " ")
    clock = library.spec(cell).clock
    found = []
    for ln in body.splitlines():
        t = ln.split()
        if len(t) < 6 or not t[0].upper().startswith("X"):
            continue
        model = next((x for x in t[1:] if x.startswith("sky130_fd_pr__")), "")
        if not model.startswith("sky130_fd_pr__pfet"):
            continue
        d, g, s = t[1], t[2], t[3]
        if _base(g) != clock:
            continue
        if _base(s) == "VPWR" and _base(d) != "VPWR":
            found.append(d)
        elif _base(d) == "VPWR" and _base(s) != "VPWR":
            found.append(s)
    if len(found) != 1:
        raise SystemExit(f"{netlist}: expected one precharge pfet (gate {clock}, one side VPWR), "
                         f"found {len(found)}: {found}")
    return found[0]


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        raise SystemExit(__doc__)
    out = []
    for a in argv:
        cell, _, path = a.partition("=")
        if not path:
            raise SystemExit(f"want CELL=NETLIST, got {a!r}")
        out.append(f"--node {cell}:dyn={dyn_node(path, cell)}")
    print(" ".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
