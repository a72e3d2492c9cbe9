"""Column builder for static CMOS cells on the Ocsel row.

A cell is a row of columns shared by the n-strip (bottom) and the p-strip
(top), alternating diffusion slots and gates:

    n:  c:VGND  g:A  -     g:B  c:Y
    p:  c:VPWR  g:A  c:Y   g:B  c:VPWR

slot tokens   c:NET[:K] contact column (licons + li1 strip) on net NET;
                      K limits it to K licons at the rail end of the strip
              -       diffusion continues, no contact (series node)
              x       no diffusion here (only beside absent gates)
gate tokens   g:NET:XDEV  a gate on this strip: device XDEV of the cell's
                      device plan (ocsel/devices.py), which gives its width
              g:NET[:W]  (no plan) a gate of width W (um, default wn/wp)
              x       no gate on this strip: the strip's diffusion breaks

Gate x positions are the same in both strips: each gap is the largest the
rules ask for in either strip.  The builder draws diffusion, licons, the
li1 strips over contacts, poly (one line per column when both strips have
the same gate net, split otherwise), and offers helpers for gate contacts,
rail ties and wiring.  With a device plan the builder checks each gate
column against its device's row (polarity, gate net, body, L, the source and
drain nets of the slots beside it; series nodes '-' agree on both sides) and
that every row is drawn once; the wiring is the author's: LVS checks it.
"""
from __future__ import annotations

from dataclasses import dataclass

import gdsfactory as gf

from . import draw as D
from .cells.frame import frame
from .tech import LAYER, rules as R, row

H = row.ROW_H
LI_RAIL_LO = row.LI_RAIL_W / 2
LI_RAIL_HI = H - row.LI_RAIL_W / 2
GATE_L = R.FET_L_MIN

# spacings derived from the rules and the builder's own shapes: a gate contact's
# poly pad is LICON + 2 POLY_ENC_LICON wide and its li1 pad LICON wide, both
# centred on the gate (gate_contact); a contact column's li1 is LICON wide
PAD_OVH = (R.LICON + 2 * R.POLY_ENC_LICON - GATE_L) / 2   # 0.06: poly pad past its gate, each side
PAD_HALF = R.LICON / 2 + R.LI_ENC_LICON_1D               # 0.165: half height of a gate pad's li1
# contact-to-gate gap where the gate's li1 (a pad or a stub on the gate, 0.01
# past the gate) faces the contact column's li1: li.3
CG_LI = R.LI_S + (R.LICON - GATE_L) / 2                  # 0.18
PAD_ROW_STEP = 0.5        # layout choice: pitch of extra gate-contact rows (pad_row(k))
# an mcon's met1 pad: the short enclosure (m1.4) above and below when its long
# one (m1.5) runs along x (Builder.mcon); a met1 run as tall as its pads
M1_PAD_HALF = R.MCON / 2 + R.M1_ENC_MCON


def gate_gap(pads: int) -> float:
    """Least gap between two gates when `pads` of them (0, 1 or 2) carry a poly
    pad towards the other: poly.2 between the pads (or pad and gate)."""
    return R.POLY_S + pads * PAD_OVH


# spacing (um) from the end of one feature to the start of the next, per strip
_SP = {
    ("c", "g"): R.LICON_S_GATE, ("g", "c"): R.LICON_S_GATE,
    ("c", "G"): R.DIFF_ENC_LICON + R.POLY_S_DIFF, ("G", "c"): R.DIFF_ENC_LICON + R.POLY_S_DIFF,
    ("-", "g"): R.POLY_S / 2, ("g", "-"): R.POLY_S / 2,
    ("x", "G"): R.POLY_S / 2, ("G", "x"): R.POLY_S / 2,
    ("x", "g"): None, ("g", "x"): None, ("-", "G"): None, ("G", "-"): None,
}


@dataclass
class Col:
    kind: str            # "slot" or "gate"
    n: tuple             # (token, net, width or licon count, device name)
    p: tuple
    x0: float = 0.0
    x1: float = 0.0


def _parse(tok: str, is_gate: bool):
    parts = tok.split(":")
    k = parts[0]
    if is_gate:
        if k == "x":
            return ("G", None, None, None)
        if k != "g" or len(parts) not in (2, 3):
            raise ValueError(f"bad gate token {tok!r}")
        if len(parts) == 2:
            return ("g", parts[1], None, None)
        try:
            return ("g", parts[1], float(parts[2]), None)
        except ValueError:
            return ("g", parts[1], None, parts[2])
    if k == "c" and len(parts) in (2, 3):
        return ("c", parts[1], int(parts[2]) if len(parts) == 3 else None, None)
    if k in ("-", "x") and len(parts) == 1:
        return (k, None, None, None)
    raise ValueError(f"bad slot token {tok!r}")


class Uniform:
    """Strip policy (the default): every gate of a diffusion island has the
    island's width; one diffusion rectangle per island, contact columns over
    its full height."""

    def island_width(self, b: "Builder", s: str, i0: int, i1: int) -> float:
        ws = {getattr(c, s)[2] or b.wdef[s] for c in b.cols[i0:i1 + 1] if c.kind == "gate"}
        if not ws:
            raise ValueError(f"{b.name}: {s} island without a gate")
        if len(ws) != 1:
            raise ValueError(f"{b.name}: gates of one {s} island differ in width {ws}")
        return ws.pop()

    def gate_width(self, b: "Builder", s: str, i: int) -> float:
        return b.island_of(s, i)[2]

    def draw(self, b: "Builder") -> None:
        for s in ("n", "p"):
            for x0, x1, w, i0, i1 in b.islands[s]:
                y0, y1 = b.yspan(s, w)
                D.rect(b.c, LAYER.diff, x0, y0, x1, y1)
                for i in range(i0, i1 + 1, 2):
                    if getattr(b.cols[i], s)[0] == "c":
                        b.contact_column(s, i, y0, y1)


class Stepped(Uniform):
    """Strip policy for islands whose gates differ in width (the LSDL latches):
    each gate keeps its own width (explicit on every gate); the diffusion
    changes height at a contact column (the taller device's diffusion stops
    poly.7 past its gate; the contact holds licons in the shorter height) or in
    a series node (the step sits poly.7 in front of the taller gate).  The
    island's nominal width (Builder.islands) is its widest gate."""

    def island_width(self, b: "Builder", s: str, i0: int, i1: int) -> float:
        ws = [getattr(c, s)[2] for c in b.cols[i0:i1 + 1] if c.kind == "gate"]
        if not ws or None in ws:
            raise ValueError(f"{b.name}: {s} island needs explicit gate widths")
        return max(ws)

    def gate_width(self, b: "Builder", s: str, i: int) -> float:
        return getattr(b.cols[i], s)[2]

    def slot_width(self, b: "Builder", s: str, i: int, i0: int, i1: int) -> float:
        """Height of the contact at slot i: the shorter gate beside it in its island."""
        return min(self.gate_width(b, s, j) for j in (i - 1, i + 1)
                   if i0 <= j <= i1 and b.cols[j].kind == "gate")

    def draw(self, b: "Builder") -> None:
        E = R.DIFF_ENC_LICON
        cols = b.cols
        for s in ("n", "p"):
            for _, _, _, i0, i1 in b.islands[s]:
                for g in range(i0 + 1, i1, 2):
                    w = self.gate_width(b, s, g)
                    y0, y1 = b.yspan(s, w)
                    bounds = []
                    for j, side in ((g - 1, 0), (g + 1, 1)):
                        col = cols[j]
                        o = j - 1 if side == 0 else j + 1
                        wo = self.gate_width(b, s, o) if i0 <= o <= i1 else None
                        gx = cols[g].x0 if side == 0 else cols[g].x1
                        sg = -1 if side == 0 else 1
                        if wo is not None and wo < w:
                            # taller than the device beyond the slot: the
                            # step sits poly.7 past this gate (a contact
                            # there holds licons only in the lower height)
                            bounds.append(D.snap(gx + sg * R.DIFF_EXT_GATE))
                        elif getattr(col, s)[0] == "c":
                            bounds.append(col.x0 - E if side == 0 else col.x1 + E)
                        else:   # series node, shorter device: run on under the other gate
                            bounds.append(cols[o].x1 if side == 0 else cols[o].x0)
                    D.rect(b.c, LAYER.diff, bounds[0], y0, bounds[1], y1)
                for i in range(i0, i1 + 1, 2):
                    if getattr(cols[i], s)[0] == "c":
                        b.contact_column(s, i, *b.yspan(s, self.slot_width(b, s, i, i0, i1)))


UNIFORM, STEPPED = Uniform(), Stepped()


class Builder:
    """Draws a cell from its column plan in named steps: parse the columns and
    bind them to the device plan, place them (x), find the diffusion islands,
    draw the strips (diffusion, contacts) and the poly; the generator then
    wires, pins, and calls finish (poly, npc).  Its wiring steps:

      rails, to_rail     rail ties (every VGND n / VPWR p contact, or one)
      join               li1 from a column's n contact to its p contact
      gate_contact       a poly contact and its li1 pad; poly_bar joins gates
      stub, stretch      li1 from a gate pad / a contact column to an mcon's height
      tap, tap_pad       an mcon on li1 with its met1 pad: a tap of a net's met1 run
      reach, span, run, runs  the horizontal met1 run of a net over its taps
      track_pin          an li1 pin widened over its li1 track
      li, mcon, met1, pin  plain shapes

    Public extension points, none of which needs a subclass:
      cg, gg      least contact-to-gate and gate-to-gate gaps everywhere
      cg_at       {slot index: gap}: a wider contact-to-gate gap on both sides of a slot
      min_gap     {(j, i): gap}: column i starts at least `gap` after column j ends
                  (j < i; e.g. two gate pads side by side across a slot, lvtn.3b)
      strips      strip policy: UNIFORM (default) or STEPPED (islands whose gates
                  differ in width), or any object with island_width, gate_width, draw
      plan        the cell's device plan (ocsel/devices.py)
    """

    def __init__(self, name: str, sites: int, n: str, p: str, wn: float | None = None,
                 wp: float | None = None, x_start: float | None = None, cg: float = R.LICON_S_GATE,
                 gg: float = R.POLY_S, cg_at: dict | None = None, plan=None,
                 min_gap: dict | None = None, strips: Uniform = UNIFORM):
        self.c = frame(name, sites)
        self.name, self.sites, self.w = name, sites, D.snap(sites * row.SITE_W)
        nt, pt = n.split(), p.split()
        if len(nt) != len(pt) or len(nt) % 2 == 0:
            raise ValueError(f"{name}: strips need the same odd number of columns (slot gate ... slot)")
        self.cols = [Col("gate" if i % 2 else "slot", _parse(a, i % 2 == 1), _parse(b, i % 2 == 1))
                     for i, (a, b) in enumerate(zip(nt, pt))]
        self.wdef = {"n": wn, "p": wp}
        self.plan = plan
        if plan is not None:
            self._bind(plan)
        # cg: contact-to-gate gap, gg: least gate-to-gate gap; cells that put
        # li1 in the gap beside every gate widen them (see seq.py)
        self.cg, self.gg = cg, gg
        # cg_at: {slot column index: gap}, a wider contact-to-gate gap on both
        # sides of only those slots (e.g. a drain join crossing the gap)
        self.cg_at = dict(cg_at or {})
        self.min_gap = dict(min_gap or {})
        for (j, i) in self.min_gap:
            if not 0 <= j < i < len(self.cols):
                raise ValueError(f"{name}: min_gap ({j}, {i}) is not a pair of columns left to right")
        self.strips = strips
        self._place(row.DIFF_EDGE + R.DIFF_ENC_LICON if x_start is None else x_start)
        if self.cols[-1].x1 + R.DIFF_ENC_LICON > self.w - row.DIFF_EDGE + 1e-9:
            raise ValueError(f"{name}: columns need {self.cols[-1].x1 + R.DIFF_ENC_LICON + row.DIFF_EDGE:.3f} um,"
                             f" the cell has {self.w}")
        self.islands = {"n": self._islands("n"), "p": self._islands("p")}
        self.licon_span = {}
        self.strips.draw(self)
        self._draw_poly()
        self.pads = []
        self.taps: dict[str, list] = {}     # net -> met1 pads (x0, y0, x1, y1) of its run (tap)
        self.tap_y: dict[str, float] = {}   # net -> height of its first tap

    # ---- the device plan ---------------------------------------------------
    def _bind(self, plan) -> None:
        """Take each gate's width from its device's row and check the columns
        against the rows (module docstring)."""
        err = []
        used = {}
        series = {}     # (strip, slot index) -> candidate node names, per side
        for i, col in enumerate(self.cols):
            if col.kind != "gate":
                continue
            for s in ("n", "p"):
                tok, net, w, dev = getattr(col, s)
                if tok != "g":
                    continue
                if dev is None:
                    err.append(f"column {i} {s}: g:{net} names no device of the plan")
                    continue
                if dev not in plan:
                    err.append(f"column {i} {s}: {dev} is not in the plan")
                    continue
                if dev in used:
                    err.append(f"{dev} drawn twice (columns {used[dev]} and {i})")
                used[dev] = i
                d = plan[dev]
                setattr(col, s, (tok, net, d.w, dev))
                if d.polarity != s:
                    err.append(f"{dev} is a {d.polarity}fet, drawn on the {s} strip")
                if d.g != net:
                    err.append(f"{dev}: gate on {d.g} in the plan, on {net} in column {i}")
                if abs(d.l - GATE_L) > 1e-9:
                    err.append(f"{dev}: L {d.l} in the plan, the builder draws {GATE_L}")
                terms = [d.d, d.s]
                open_sides = []
                for j in (i - 1, i + 1):
                    stok, snet = getattr(self.cols[j], s)[:2]
                    if stok == "c":
                        if snet in terms:
                            terms.remove(snet)
                        else:
                            err.append(f"{dev}: source/drain {d.d}, {d.s} in the plan, "
                                       f"contact {snet} beside it in column {j}")
                    elif stok == "-":
                        open_sides.append(j)
                for j in open_sides:
                    series.setdefault((s, j), []).append(set(terms))
        for (s, j), opts in series.items():
            if len(opts) == 2 and not opts[0] & opts[1]:
                err.append(f"series node in column {j} ({s}): the devices beside it share no net "
                           f"({sorted(opts[0])} / {sorted(opts[1])})")
        missing = [r.name for r in plan if r.name not in used]
        if missing:
            err.append(f"devices of the plan not drawn: {missing}")
        if err:
            raise ValueError(f"{self.name}: the columns do not draw the device plan: " + "; ".join(err))

    # ---- placement -------------------------------------------------------
    def _place(self, x: float) -> None:
        prev = None
        for idx, col in enumerate(self.cols):
            brk = col.kind == "gate" and col.n[0] == col.p[0] == "G"   # diffusion break, no poly
            width = (0.0 if brk else GATE_L) if col.kind == "gate" else \
                (R.LICON if "c" in (col.n[0], col.p[0]) else 0.0)
            if prev is not None:
                gap = 0.0
                slot_w = width if col.kind == "slot" else prev.x1 - prev.x0
                for s in ("n", "p"):
                    a, b = getattr(prev, s)[0], getattr(col, s)[0]
                    sp = _SP.get((a, b), 0.0)
                    if (a, b) in (("c", "g"), ("g", "c")):
                        sp = max(sp, self.cg)
                        j = idx - 1 if prev.kind == "slot" else idx
                        sp = max(sp, self.cg_at.get(j, 0.0))
                    if sp is None:
                        raise ValueError(f"{self.name}: {a!r} next to {b!r} on the {s} strip")
                    if "-" in (a, b) or "x" in (a, b):   # gate to gate across an empty slot
                        sp = max(0.0, (max(R.POLY_S, self.gg) - slot_w) / 2)
                    if brk or (prev.kind == "gate" and prev.n[0] == prev.p[0] == "G"):
                        sp = R.DIFF_ENC_LICON + R.DIFF_S / 2           # plain diffusion break
                    gap = max(gap, sp)
                x = _up(prev.x1 + gap)
                for (j, i), g in self.min_gap.items():
                    if i == idx:
                        x = max(x, _up(self.cols[j].x1 + g))
            col.x0, col.x1 = x, D.snap(x + width)
            prev = col

    def _islands(self, s: str):
        """Diffusion islands of a strip: (x0, x1, width, first col, last col)."""
        out, start = [], None
        for i, col in enumerate(self.cols):
            tok = getattr(col, s)[0]
            if col.kind == "slot":
                if tok == "c" and start is None:
                    start = i
                elif tok == "x" and start is not None:
                    raise ValueError(f"{self.name}: diffusion ends without a contact on {s}")
            elif tok == "G" and start is not None:
                out.append(self._island(s, start, i - 1))
                start = None
        if start is not None:
            out.append(self._island(s, start, len(self.cols) - 1))
        return out

    def _island(self, s, i0, i1):
        c0, c1 = self.cols[i0], self.cols[i1]
        if getattr(c1, s)[0] != "c":
            raise ValueError(f"{self.name}: {s} diffusion must end on a contact")
        w = self.strips.island_width(self, s, i0, i1)
        return (D.snap(c0.x0 - R.DIFF_ENC_LICON), D.snap(c1.x1 + R.DIFF_ENC_LICON), w, i0, i1)

    def yspan(self, s: str, w: float):
        if s == "n":
            y0, y1 = row.NDIFF_Y0, D.snap(row.NDIFF_Y0 + w)
            if y1 > row.NDIFF_Y1_MAX + 1e-9:
                raise ValueError(f"{self.name}: n width {w} exceeds the strip")
        else:
            y0, y1 = D.snap(row.PDIFF_Y1 - w), row.PDIFF_Y1
            if y0 < row.PDIFF_Y0_MIN - 1e-9:
                raise ValueError(f"{self.name}: p width {w} exceeds the strip")
        return y0, y1

    def island_of(self, s: str, i: int):
        for isl in self.islands[s]:
            if isl[3] <= i <= isl[4]:
                return isl
        return None

    # ---- drawing ---------------------------------------------------------
    def contact_column(self, s: str, i: int, y0: float, y1: float) -> None:
        """Licons and their li1 in contact column i of strip s over diffusion
        y0..y1; a column that asks for K licons gets them at the rail end only."""
        col = self.cols[i]
        k = getattr(col, s)[2]
        ly0, ly1 = y0, y1
        if k:
            span = k * R.LICON + (k - 1) * R.LICON_S + 2 * R.DIFF_ENC_LICON_1D
            if s == "n":
                ly1 = min(y1, D.snap(y0 + span))
            else:
                ly0 = max(y0, D.snap(y1 - span))
        l0, l1 = D.licon_column(self.c, col.x0, ly0, ly1, R.DIFF_ENC_LICON_1D)
        self.licon_span[(s, i)] = (l0, l1)
        D.rect(self.c, LAYER.li1, col.x0, l0 - R.LI_ENC_LICON_1D, col.x1, l1 + R.LI_ENC_LICON_1D)

    def gate_y(self, s: str, i: int):
        """y span of diffusion under gate column i on strip s (None if absent)."""
        isl = self.island_of(s, i)
        if getattr(self.cols[i], s)[0] != "g" or isl is None:
            return None
        return self.yspan(s, self.strips.gate_width(self, s, i))

    def _draw_poly(self) -> None:
        self.poly = {}
        for i, col in enumerate(self.cols):
            if col.kind != "gate":
                continue
            ny, py = self.gate_y("n", i), self.gate_y("p", i)
            if col.n[0] == "g" and col.p[0] == "g" and col.n[1] == col.p[1]:
                self.poly[(i, "np")] = [ny[0] - R.POLY_EXT_GATE, py[1] + R.POLY_EXT_GATE]
            else:
                if ny:
                    self.poly[(i, "n")] = [ny[0] - R.POLY_EXT_GATE, ny[1] + R.POLY_EXT_GATE]
                if py:
                    self.poly[(i, "p")] = [py[0] - R.POLY_EXT_GATE, py[1] + R.POLY_EXT_GATE]

    def gate_contact(self, i: int, y: float, half: str | None = None, li_dx: tuple = (0.0, 0.0),
                     xc: float | None = None):
        """Poly contact for gate column i centred at height y (in the gap),
        at x = xc if given (a poly bridge joins it to the gate), else on the
        gate.  Returns the li1 pad (x0, y0, x1, y1) over it.  `half` picks the
        n or p half of a split gate; li_dx widens the li pad left/right."""
        col = self.cols[i]
        if col.kind != "gate":
            raise ValueError(f"{self.name}: column {i} is not a gate")
        key = (i, half) if half else next(k for k in ((i, "np"), (i, "n"), (i, "p")) if k in self.poly)
        if key not in self.poly:
            raise ValueError(f"{self.name}: no poly {key}")
        xg = (col.x0 + col.x1) / 2
        xc = xg if xc is None else xc
        lx0 = D.snap(round((xc - R.LICON / 2) / R.GRID) * R.GRID)
        ly0 = D.snap(y - R.LICON / 2)
        D.rect(self.c, LAYER.licon1, lx0, ly0, lx0 + R.LICON, ly0 + R.LICON)
        # poly pad: 0.05 beside, 0.08 above and below (licon.8 / licon.8a)
        px0, px1 = lx0 - R.POLY_ENC_LICON, lx0 + R.LICON + R.POLY_ENC_LICON
        py0, py1 = ly0 - R.POLY_ENC_LICON_1D, ly0 + R.LICON + R.POLY_ENC_LICON_1D
        D.rect(self.c, LAYER.poly, px0, py0, px1, py1)
        if px0 > col.x1:
            D.rect(self.c, LAYER.poly, col.x0, py0, px1, py1)
        elif px1 < col.x0:
            D.rect(self.c, LAYER.poly, px0, py0, col.x1, py1)
        seg = self.poly[key]
        seg[0], seg[1] = min(seg[0], py0), max(seg[1], py1)
        self.pads.append((lx0, ly0))
        pad = (D.snap(lx0 - li_dx[0]), D.snap(ly0 - R.LI_ENC_LICON_1D),
               D.snap(lx0 + R.LICON + li_dx[1]), D.snap(ly0 + R.LICON + R.LI_ENC_LICON_1D))
        D.rect(self.c, LAYER.li1, *pad)
        return pad

    def poly_bar(self, cols, y0: float, y1: float) -> None:
        """Horizontal poly in the gap joining the gates of `cols`."""
        x0 = min(self.cols[i].x0 for i in cols)
        x1 = max(self.cols[i].x1 for i in cols)
        D.rect(self.c, LAYER.poly, x0, y0, x1, y1)
        for i in cols:
            key = next(k for k in ((i, "np"), (i, "n"), (i, "p")) if k in self.poly)
            seg = self.poly[key]
            seg[0], seg[1] = min(seg[0], y0), max(seg[1], y1)

    def gap(self):
        """(lo, hi): top of the n strips' li1 and bottom of the p strips' li1."""
        lo = max(v[1] for (s, _), v in self.licon_span.items() if s == "n") + R.LI_ENC_LICON_1D
        hi = min(v[0] for (s, _), v in self.licon_span.items() if s == "p") - R.LI_ENC_LICON_1D
        return D.snap(lo), D.snap(hi)

    def pad_row(self, k: int = 0) -> float:
        """Centre y of gate contacts: the template's row (k=0), or k rows of
        PAD_ROW_STEP above it (their npc band then rises above the shared band)."""
        lo, hi = self.gap()
        y = row.PAD_Y + PAD_ROW_STEP * k
        ntop = max(self.yspan("n", isl[2])[1] for isl in self.islands["n"])
        if y - R.LICON / 2 - R.LI_ENC_LICON_1D < lo + R.LI_S - 1e-9 or \
                y - R.LICON / 2 < ntop + R.PLICON_S_DIFF - 1e-9:
            raise ValueError(f"{self.name}: n strip too tall for the gate-contact row")
        return y

    def col_center(self, i: int) -> float:
        return D.snap(round((self.cols[i].x0 + self.cols[i].x1) / 2 / R.GRID) * R.GRID)

    def slot_x(self, i: int):
        col = self.cols[i]
        return col.x0, col.x1

    def contact_li(self, s: str, i: int):
        """The li1 strip over contact column i of strip s: (x0, y0, x1, y1)."""
        l0, l1 = self.licon_span[(s, i)]
        col = self.cols[i]
        return (col.x0, l0 - R.LI_ENC_LICON_1D, col.x1, l1 + R.LI_ENC_LICON_1D)

    def to_rail(self, s: str, i: int) -> None:
        """Run contact column i of strip s into its rail (n: VGND, p: VPWR)."""
        x0, y0, x1, y1 = self.contact_li(s, i)
        if s == "n":
            D.rect(self.c, LAYER.li1, x0, LI_RAIL_LO - row.LI_RAIL_TIE, x1, y1)
        else:
            D.rect(self.c, LAYER.li1, x0, y0, x1, LI_RAIL_HI + row.LI_RAIL_TIE)

    def join(self, i: int) -> tuple:
        """li1 from the n contact to the p contact of column i (a drain pair)."""
        a = self.contact_li("n", i)
        b = self.contact_li("p", i)
        return D.rect(self.c, LAYER.li1, a[0], a[1], a[2], b[3])

    def li(self, x0, y0, x1, y1):
        return D.rect(self.c, LAYER.li1, x0, y0, x1, y1)

    def mcon(self, xc: float, yc: float, along_y: bool = False) -> tuple:
        """mcon centred at (xc, yc) with its met1 pad: the long enclosure
        (m1.5) along x, or along y if `along_y`.  Returns the pad."""
        h = R.MCON / 2
        D.rect(self.c, LAYER.mcon, xc - h, yc - h, xc + h, yc + h)
        ex, ey = (R.M1_ENC_MCON, R.M1_ENC_MCON_1D) if along_y else (R.M1_ENC_MCON_1D, R.M1_ENC_MCON)
        return D.rect(self.c, LAYER.met1, xc - h - ex, yc - h - ey, xc + h + ex, yc + h + ey)

    def met1(self, x0, y0, x1, y1):
        return D.rect(self.c, LAYER.met1, x0, y0, x1, y1)

    def pin(self, name: str, rect) -> None:
        D.pin(self.c, name, "li1", *rect)

    # ---- wiring steps shared by the generators -----------------------------
    def rails(self) -> None:
        """Rail ties: every VGND contact of the n strip and every VPWR contact
        of the p strip runs into its rail (to_rail), column by column, n first."""
        for i, col in enumerate(self.cols):
            if col.kind == "slot":
                if col.n[0] == "c" and col.n[1] == "VGND":
                    self.to_rail("n", i)
                if col.p[0] == "c" and col.p[1] == "VPWR":
                    self.to_rail("p", i)

    def stub(self, pad, y: float) -> tuple:
        """li1 from a gate pad (its width) straight up or down over an mcon
        centred at height y.  Returns the li1 rect."""
        h = R.MCON / 2
        return self.li(pad[0], min(pad[1], y - h), pad[2], max(pad[3], y + h))

    def stretch(self, s: str, i: int, y: float) -> float:
        """Contact column i of strip s: its li1 stretched over an mcon centred
        at height y.  Returns the mcon's x (the column's centre)."""
        r = self.contact_li(s, i)
        h = R.MCON / 2
        self.li(r[0], min(r[1], y - h), r[2], max(r[3], y + h))
        return self.col_center(i)

    def tap(self, net: str, x: float, y: float, along_y: bool = False,
            li_from: float | None = None) -> tuple:
        """A tap of `net`'s horizontal met1 run: an mcon on li1 at (x, y) with
        its met1 pad (mcon), kept for run(net).  li_from: also an mcon-wide li1
        stub from that height (a gate pad's edge) to the mcon.  Returns the pad."""
        r = self.mcon(x, y, along_y)
        self.taps.setdefault(net, []).append(r)
        self.tap_y.setdefault(net, y)
        if li_from is not None:
            h = R.MCON / 2
            self.li(x - h, min(li_from, y - h), x + h, max(li_from, y + h))
        return r

    def tap_pad(self, net: str, pad, y: float, along_y: bool = False) -> tuple:
        """A gate pad tapped onto `net`'s met1 run at height y: its li1 stub
        (stub) and a tap over the pad's centre.  Returns the stub."""
        r = self.stub(pad, y)
        self.tap(net, mid_x(pad), y, along_y)
        return r

    def reach(self, net: str, x0: float, x1: float) -> None:
        """Stretch `net`'s met1 run over x0..x1 without a tap (it meets a
        met1 shape of the net drawn there)."""
        self.taps.setdefault(net, []).append((x0, None, x1, None))

    def span(self, net: str) -> tuple:
        """(x0, x1): what the met1 run of `net` covers, its taps' pads end to end."""
        rs = self.taps[net]
        return min(r[0] for r in rs), max(r[2] for r in rs)

    def run(self, net: str, y: float | None = None, half: float = R.M1_W / 2) -> tuple:
        """The horizontal met1 run of `net` over its taps (span), centred at
        height y (default: its first tap's), `half` its half height (default
        minimum width; M1_PAD_HALF: as tall as the pads).  Returns it."""
        x0, x1 = self.span(net)
        y = self.tap_y[net] if y is None else y
        return self.met1(x0, D.snap(y - half), x1, D.snap(y + half))

    def runs(self, half: float = R.M1_W / 2) -> None:
        """run(net) for every tapped net, in the order of their first taps."""
        for net in self.taps:
            self.run(net, half=half)

    def track_pin(self, name: str, rect, k: int | None = None) -> tuple:
        """Widen li1 `rect` to hold li1 track k (default: the track nearest its
        centre), draw it and make it the pin `name`.  Returns the pin."""
        if k is None:
            xm = (rect[0] + rect[2]) / 2
            k = min(range(self.sites), key=lambda t: abs(track_x(t) - xm))
        t = track_x(k)
        q = (min(rect[0], D.snap(t - R.LI_W / 2)), rect[1], max(rect[2], D.snap(t + R.LI_W / 2)), rect[3])
        self.li(*q)
        self.pin(name, q)
        return q

    def finish(self, npc_extra=()) -> gf.Component:
        """Poly lines, then npc: one band across the cell around the gate
        contacts, and the extra regions `npc_extra` (x0, y0, x1, y1).  A region
        that starts at the band's bottom rises above it (split gates, raised
        contacts); raised regions closer than npc.2 are bridged at the lower
        height.  A region below the band (a contact low in the gap) is drawn
        on its own and its contacts stay out of the band."""
        for (i, half), (y0, y1) in self.poly.items():
            col = self.cols[i]
            D.rect(self.c, LAYER.poly, col.x0, y0, col.x1, y1)
        low = [r for r in npc_extra if r[1] < row.NPC_Y0]
        up = [r for r in npc_extra if r[1] >= row.NPC_Y0]
        s = sorted(up)
        for a, c in zip(s, s[1:]):
            if 0 < c[0] - a[2] < R.NPC_S:
                up.append((a[2], row.NPC_Y0, c[0], min(a[3], c[3])))
        pads = [(x, y) for x, y in self.pads
                if not any(r[1] <= y and y + R.LICON <= r[3] and r[0] <= x and x + R.LICON <= r[2]
                           for r in low)]
        if pads:
            ys = [y for _, y in pads]
            e = R.NPC_ENC_PLICON
            # one band across the whole cell: abutting cells' bands merge
            # instead of facing each other closer than npc.2 (docs/template.md)
            y0 = min(row.NPC_Y0, min(ys) - e)
            y1 = max(row.NPC_Y1, max(ys) + R.LICON + e)
            if y1 > row.NPC_Y1 + 1e-9 and y1 - row.NPC_Y1 < R.NPC_W - 1e-9:
                raise ValueError(f"{self.name}: npc band top {y1} makes a step under npc.1 width")
            if up:   # taller npc only where the cell asks (e.g. split gates)
                y1 = row.NPC_Y1
                for r in up:
                    D.rect(self.c, LAYER.npc, *r)
            D.rect(self.c, LAYER.npc, 0, y0, self.w, y1)
        for r in low:
            D.rect(self.c, LAYER.npc, *r)
        return self.c


def _up(x: float) -> float:
    """x rounded up to the grid (a hair below a grid point counts as on it)."""
    return D.snap(round(x / R.GRID + 0.4999) * R.GRID)


def track_x(k: int) -> float:
    return row.track(k, "li1")


def mid_x(r) -> float:
    """Centre x of a rect (x0, y0, x1, y1), on the grid."""
    return D.snap((r[0] + r[2]) / 2)
