"""The dynamic node(s) of an extracted LSDL latch, found by connectivity.

    python -m ocsel.lsdl.nodes CELL=NETLIST ...      ->  --node CELL:dyn=NAME ...
                                                         (--node CELL:dyn1=NAME --node CELL:dyn2=NAME
                                                          for a latch with two dynamic nodes)

Magic names internal nets after their position (a_251_502), so the benches
cannot ask for `dyn` by name.  A dynamic node is the drain of a precharge
device: a pfet whose gate is the cell's clock port and whose other terminal
is VPWR.  The cell has as many as it has trees (ocsel.cells.lsdl.dyn_trees);
each is told apart by the tree it tops: an nfet on that node is gated by an
input of that tree (dyn1: the A-B tree, dyn2: the C tree).  Any other count
or an ambiguous node stops with what was found.
"""
from __future__ import annotations

import re
import sys

from .. import library
from ..cells.lsdl import dyn_trees
from ..char.boolfn import Expr


def _base(tok: str) -> str:
    """Extracted RC netlists split a net into subnodes NET.t3; the net is NET."""
    return re.sub(r"\.t\d+$", "", re.sub(r"\.n\d+$", "", tok))


def _fets(netlist: str, cell: str, kind: str):
    """(d, g, s) of every `kind` ('pfet' or 'nfet') device of `.subckt cell`."""
    text = open(netlist).read()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise SystemExit(f"{netlist}: no .subckt {cell}")
    for ln in m.group(1).replace("\n+", " ").splitlines():
        t = ln.split()
        if len(t) < 6 or not t[0].upper().startswith("X"):
            continue
        model = next((x for x in t[1:] if x.startswith("sky130_fd_pr__")), "")
        if model.startswith(f"sky130_fd_pr__{kind}"):
            yield t[1], t[2], t[3]


def _precharged(netlist: str, cell: str) -> list:
    """Drains of the precharge pfets (gate the clock, other side VPWR)."""
    clock = library.spec(cell).clock
    found = []
    for d, g, s in _fets(netlist, cell, "pfet"):
        if _base(g) != clock:
            continue
        if _base(s) == "VPWR" and _base(d) != "VPWR":
            found.append(d)
        elif _base(d) == "VPWR" and _base(s) != "VPWR":
            found.append(s)
    return found


def dyn_nodes(netlist: str, cell: str) -> tuple:
    """The cell's dynamic nodes in node order (one per tree)."""
    found = _precharged(netlist, cell)
    pins = [set(Expr(t).pins) for t in dyn_trees(library.spec(cell).param)]
    if len(found) != len(pins):
        raise SystemExit(f"{netlist}: expected {len(pins)} precharge pfet(s) (gate {library.spec(cell).clock}, "
                         f"one side VPWR), found {len(found)}: {found}")
    if len(pins) == 1:
        return tuple(found)
    gates = {f: set() for f in found}
    for d, g, s in _fets(netlist, cell, "nfet"):
        for f in found:
            if _base(f) in (_base(d), _base(s)):
                gates[f].add(_base(g))
    order = []
    for j, ps in enumerate(pins):
        hit = [f for f in found if gates[f] & ps]
        if len(hit) != 1:
            raise SystemExit(f"{netlist}: tree {j + 1} (inputs {sorted(ps)}) tops {len(hit)} of the precharged "
                             f"nodes {found} (nfet gates on them: {gates})")
        order.append(hit[0])
    if len(set(order)) != len(order):
        raise SystemExit(f"{netlist}: one precharged node tops two trees: {order}")
    return tuple(order)


def dyn_node(netlist: str, cell: str) -> str:
    """The dynamic node of a latch with one."""
    found = dyn_nodes(netlist, cell)
    if len(found) != 1:
        raise SystemExit(f"{netlist}: {cell} has {len(found)} dynamic nodes {found}: use dyn_nodes")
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
        names = dyn_nodes(path, cell)
        labels = ("dyn",) if len(names) == 1 else tuple(f"dyn{k + 1}" for k in range(len(names)))
        out += [f"--node {cell}:{lab}={n}" for lab, n in zip(labels, names)]
    print(" ".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
