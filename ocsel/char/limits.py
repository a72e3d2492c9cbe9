"""Design limits a Liberty file must be able to keep: a cell driving its own
max_capacitance from an input at its max_transition must give an output
transition within the output's max_transition (else the limits of the file
contradict each other, and a tool that trusts max_capacitance makes slew
violations).

    python -m ocsel.char.limits LIB [LIB ...]     one line per output; exit 1 if any fails

The figure of an output pin: the largest value of its rise_transition and
fall_transition tables over input transitions up to the related input's
max_transition (or the library's default_max_transition) and loads up to the
pin's max_capacitance, linearly interpolated where max_capacitance falls
between two table loads.  An output without max_capacitance (a tie cell) or
without timing is not rated.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass

from . import liberty


@dataclass(frozen=True)
class Rating:
    library: str
    cell: str
    pin: str
    value: float          # worst output transition (ns) within the limits
    limit: float          # the output's max_transition (ns)
    max_capacitance: float

    @property
    def ok(self) -> bool:
        return self.value <= self.limit


def _interp_row(row, index, x):
    """Values of one table row at the loads of `index` up to x, with x itself."""
    out = [v for v, c in zip(row, index) if c <= x]
    for k in range(1, len(index)):
        if index[k - 1] < x < index[k]:
            f = (x - index[k - 1]) / (index[k] - index[k - 1])
            out.append(row[k - 1] + f * (row[k] - row[k - 1]))
    if x > index[-1]:
        raise ValueError(f"max_capacitance {x} lies beyond the table's last load {index[-1]}")
    return out


def rate(lib: liberty.Group) -> list[Rating]:
    default = lib.attr("default_max_transition")
    if default is None:
        raise ValueError(f"library {lib.args[0]}: no default_max_transition")
    default = float(default)
    out = []
    for cell in lib.sub("cell"):
        pins = {p.args[0]: p for p in cell.sub("pin")}
        for pin in pins.values():
            if pin.attr("direction") != "output" or pin.attr("max_capacitance") is None:
                continue
            cmax = float(pin.attr("max_capacitance"))
            limit = float(pin.attr("max_transition", default))
            worst = None
            for t in pin.sub("timing"):
                rel = pins.get(t.attr("related_pin"))
                slew_max = float(rel.attr("max_transition", default)) if rel is not None else default
                for g in t.groups:
                    if g.type not in ("rise_transition", "fall_transition"):
                        continue
                    i1, i2 = g.floats("index_1")[0], g.floats("index_2")[0]
                    vals = g.floats("values")
                    for s, row in zip(i1, vals):
                        if s > slew_max * (1 + 1e-9):
                            continue
                        for v in _interp_row(row, i2, cmax):
                            worst = v if worst is None else max(worst, v)
            if worst is not None:
                out.append(Rating(lib.args[0], cell.args[0], pin.args[0], worst, limit, cmax))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("libs", nargs="+")
    a = ap.parse_args(argv)
    bad = 0
    for path in a.libs:
        for r in rate(liberty.read(path)):
            bad += not r.ok
            print(f"{'ok  ' if r.ok else 'FAIL'} {r.library} {r.cell} {r.pin}: output transition "
                  f"{r.value:.4f} ns at max_capacitance {r.max_capacitance} pF, limit {r.limit} ns")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
