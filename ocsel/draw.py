"""Drawing primitives: grid-checked rectangles, pins, contacts, FET strips.

Every coordinate passes through `snap`, which refuses a value off the
5 nm manufacturing grid instead of rounding it silently.
"""
from __future__ import annotations

import math

import gdsfactory as gf

from .tech import LAYER, PIN, rules as R


class OffGridError(ValueError):
    pass


def snap(v: float, what: str = "coordinate") -> float:
    n = round(v / R.GRID)
    if abs(n * R.GRID - v) > 1e-6:
        raise OffGridError(f"{what} {v:.6f} um is off the {R.GRID * 1000:.0f} nm grid")
    return round(n * R.GRID, 3)


def rect(c: gf.Component, layer, x0: float, y0: float, x1: float, y1: float):
    x0, y0, x1, y1 = (snap(v, f"{c.name} {layer.name}") for v in (x0, y0, x1, y1))
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"{c.name}: empty {layer.name} rectangle {(x0, y0, x1, y1)}")
    c.add_polygon([(x0, y0), (x1, y0), (x1, y1), (x0, y1)], layer=layer)
    return (x0, y0, x1, y1)


def pin(c: gf.Component, name: str, conductor: str, x0, y0, x1, y1, draw: bool = False):
    """A pin: pin-purpose shape plus text on the label purpose, as fd_sc does.

    `draw=True` also draws the conductor itself (for a pin that is only pin).
    """
    pin_layer, label_layer = PIN[conductor]
    if draw:
        rect(c, getattr(LAYER, conductor), x0, y0, x1, y1)
    rect(c, pin_layer, x0, y0, x1, y1)
    cx = snap(round((x0 + x1) / 2 / R.GRID) * R.GRID)
    cy = snap(round((y0 + y1) / 2 / R.GRID) * R.GRID)
    c.add_label(name, position=(cx, cy), layer=label_layer)


def contact_positions(y0: float, y1: float, size: float, space: float) -> list[float]:
    """Bottom edges of as many contacts as fit in [y0, y1], centred, on grid."""
    pitch = size + space
    n = int(math.floor((y1 - y0 - size) / pitch + 1e-9)) + 1
    if n < 1:
        raise ValueError(f"no room for a {size} contact in [{y0}, {y1}]")
    span = (n - 1) * pitch + size
    start = y0 + (y1 - y0 - span) / 2
    start = math.floor(start / R.GRID + 1e-9) * R.GRID
    return [round(start + i * pitch, 3) for i in range(n)]


def licon_column(c, x0: float, y0: float, y1: float, enc: float) -> tuple[float, float]:
    """A column of licon1 squares at x0 (left edge) inside [y0+enc, y1-enc].
    Returns the y span of the licons."""
    ys = contact_positions(y0 + enc, y1 - enc, R.LICON, R.LICON_S)
    for y in ys:
        rect(c, LAYER.licon1, x0, y, x0 + R.LICON, y + R.LICON)
    return ys[0], ys[-1] + R.LICON


def mcon_row(c, y0: float, x_centers) -> None:
    for x in x_centers:
        rect(c, LAYER.mcon, x - R.MCON / 2, y0, x + R.MCON / 2, y0 + R.MCON)


class Columns:
    """x plan of a FET strip: a sequence of 'c' (contact) and 'g' (gate).

    Spacing: diff edge -> contact DIFF_ENC_LICON, contact -> gate
    LICON_S_GATE, gate -> gate (series, shared diff) POLY_S.
    `x0` is the left diff edge.
    """

    def __init__(self, plan: str, x0: float, gate_l: float = R.FET_L_MIN):
        self.plan, self.items, self.gate_l = plan, [], gate_l
        x = x0 + (R.DIFF_ENC_LICON if plan[0] == "c" else R.DIFF_EXT_GATE)
        prev = None
        for k in plan:
            if prev == "c" and k == "g":
                x += R.LICON_S_GATE
            elif prev == "g" and k == "c":
                x += R.LICON_S_GATE
            elif prev == "g" and k == "g":
                x += R.POLY_S
            elif prev == "c" and k == "c":
                raise ValueError("two contacts in a row in FET plan " + plan)
            w = R.LICON if k == "c" else gate_l
            self.items.append((k, round(x, 3), round(x + w, 3)))
            x += w
            prev = k
        self.x0 = x0
        self.x1 = round(x + (R.DIFF_ENC_LICON if plan[-1] == "c" else R.DIFF_EXT_GATE), 3)

    def contacts(self):
        return [(a, b) for k, a, b in self.items if k == "c"]

    def gates(self):
        return [(a, b) for k, a, b in self.items if k == "g"]


def fet_strip(c, cols: Columns, y0: float, y1: float):
    """Diffusion of one FET strip with licon columns at every contact.
    Returns the licon y span (same for every column)."""
    rect(c, LAYER.diff, cols.x0, y0, cols.x1, y1)
    span = None
    for a, _ in cols.contacts():
        span = licon_column(c, a, y0, y1, R.DIFF_ENC_LICON_1D)
    return span
