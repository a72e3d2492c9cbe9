"""Static arithmetic cells: the 28-transistor mirror full adder ocsel__fa_1,
the 4:2 compressor ocsel__cmp42_1 made of two of them, and the half adder
ocsel__ha_1 (its own section below).

Circuit (cells/ocsel__fa_1/ocsel__fa_1.spice): a carry stage makes COb =
!(A.B + CIN.(A+B)), a sum stage SB = !(COb.(A+B+CIN) + A.B.CIN), each as a
mirror (n and p networks of the same topology), then an inverter each
(COb -> COUT, SB -> SUM).

Column plan (one Euler order serves both strips, every poly line is shared
by the n and p FET of the same input):

  SUM [SB] GND [A] - [B] COb [CIN] n1 [A] GND [B] n1 | break |
  GND [A] m1 [COb] SB [CIN] - [B] - [A] GND [B] m1 [CIN] GND [COb] COUT

Wiring:
  * every contact column holds one licon at the rail end (`c:NET:1`), so
    that li1 stays out of the gap between the strips, except the two drain
    joins COb and SB, whose li1 crosses the gap (their neighbour gates keep
    CG_JOIN from them so that the gate pads keep li.3);
  * gate contacts in two staggered rows (the template row at y 1.44 and a
    second row ROW_H_Y), neighbouring gates alternate so that their poly
    pads keep poly.2; a vertical li1 stub runs from each pad to an mcon on
    the met1 lane of its net;
  * horizontal runs on the seven free met1 lanes (LANE), nets whose x ranges
    do not meet share a lane;
  * the outputs at the cell ends (SUM, COUT) join their n and p drains with
    a vertical met1 line next to the cell edge.

The generator is reusable: `_fa_cols` returns the column list of one adder
with its nets renamed, mirrored if asked; `_draw` draws any such list in
named steps on a plain Builder (_plan, rail ties, _slots, _edges, _gates,
_runs, _pins, _npc) that share a small _Adder context.  The half adder `ha`
is its own steps (_ha_*).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import gdsfactory as gf

from .. import draw as D
from ..devices import NFET, PFET, L, plan, plans
from ..family import IN, LOGIC, OUT, Family, cell
from ..stack import CG_LI, M1_PAD_HALF, PAD_HALF, Builder, gate_gap, track_x
from ..tech import LAYER, rules as R, row

ROW_L_Y = row.PAD_Y                     # template gate-contact row (licon centre)
# second row: its poly pads (LICON + 2 POLY_ENC_LICON_1D tall) keep poly.2 from row L's
ROW_H_Y = ROW_L_Y + R.LICON + 2 * R.POLY_ENC_LICON_1D + R.POLY_S      # 1.98
CG_JOIN = CG_LI                         # gate beside a drain join: pad li keeps li.3 from it
GG = gate_gap(1)                        # gate to gate over a series node: a pad keeps poly.2
HALF_M = R.MCON / 2
# met1 lanes (mcon centres of the horizontal runs).  Lanes 2 and 6 sit
# LANE_SHIFT closer to the middle than the row's met1 tracks so that an li1
# stub from a gate pad to them keeps li.3 from the one-licon contact strips
# beside it.
LANE_SHIFT = 0.04                       # layout choice (found by hand)
LANE = {1: row.track(1, "met1"), 2: row.track(2, "met1") + LANE_SHIFT, 3: row.track(3, "met1"),
        4: row.track(4, "met1"), 5: row.track(5, "met1"), 6: row.track(6, "met1") - LANE_SHIFT,
        7: row.track(7, "met1")}
EDGE_MCON_DX = 0.02                     # layout choice: an inner edge output's mcons sit this far outward
EDGE_M1_DX = 0.03                       # layout choice: its vertical met1 starts this far past the mcon centre
PIN_REACH = 0.7                         # layout choice: a pin bar reaches li1 tracks this far from its stub



def _fa_devices(pre: str, io: dict) -> list:
    """The 28 devices of one mirror full adder, as cells/ocsel__fa_1/ocsel__fa_1.spice
    names them (cmp42: each adder's devices X<PRE>..., internal nets <pre>...).
    Widths: the carry stage and the SUM inverter n 0.74 / p 0.63, the sum stage
    and the COUT inverter n 0.50 / p 0.63, chosen by ngspice on the schematic
    (see the cell's report).  io maps A, B, CIN, SUM, COUT to cell nets."""
    def n(x):
        return io.get(x, pre + x)

    def X(base):
        return "X" + pre.upper() + base
    A, B, C, COb, SB = n("A"), n("B"), n("CIN"), n("COb"), n("SB")
    return [
        # name         model  W     L  d         g     s         b
        # carry pull-down: A.B in series, CIN in series with (A | B)
        (X("CN_A1"),   NFET,  0.74, L, n("n2"),  A,    "VGND",   "VNB"),
        (X("CN_B1"),   NFET,  0.74, L, COb,      B,    n("n2"),  "VNB"),
        (X("CN_C"),    NFET,  0.74, L, COb,      C,    n("n1"),  "VNB"),
        (X("CN_A2"),   NFET,  0.74, L, n("n1"),  A,    "VGND",   "VNB"),
        (X("CN_B2"),   NFET,  0.74, L, n("n1"),  B,    "VGND",   "VNB"),
        # carry pull-up: the mirror
        (X("CP_A1"),   PFET,  0.63, L, n("p2"),  A,    "VPWR",   "VPB"),
        (X("CP_B1"),   PFET,  0.63, L, COb,      B,    n("p2"),  "VPB"),
        (X("CP_C"),    PFET,  0.63, L, COb,      C,    n("p1"),  "VPB"),
        (X("CP_A2"),   PFET,  0.63, L, n("p1"),  A,    "VPWR",   "VPB"),
        (X("CP_B2"),   PFET,  0.63, L, n("p1"),  B,    "VPWR",   "VPB"),
        # sum pull-down: COb in series with (A | B | CIN), and A.B.CIN in series
        (X("SN_A1"),   NFET,  0.50, L, n("m1"),  A,    "VGND",   "VNB"),
        (X("SN_B1"),   NFET,  0.50, L, n("m1"),  B,    "VGND",   "VNB"),
        (X("SN_C1"),   NFET,  0.50, L, n("m1"),  C,    "VGND",   "VNB"),
        (X("SN_CO"),   NFET,  0.50, L, SB,       COb,  n("m1"),  "VNB"),
        (X("SN_C2"),   NFET,  0.50, L, SB,       C,    n("m3"),  "VNB"),
        (X("SN_B2"),   NFET,  0.50, L, n("m3"),  B,    n("m2"),  "VNB"),
        (X("SN_A2"),   NFET,  0.50, L, n("m2"),  A,    "VGND",   "VNB"),
        # sum pull-up: the mirror
        (X("SP_A1"),   PFET,  0.63, L, n("q1"),  A,    "VPWR",   "VPB"),
        (X("SP_B1"),   PFET,  0.63, L, n("q1"),  B,    "VPWR",   "VPB"),
        (X("SP_C1"),   PFET,  0.63, L, n("q1"),  C,    "VPWR",   "VPB"),
        (X("SP_CO"),   PFET,  0.63, L, SB,       COb,  n("q1"),  "VPB"),
        (X("SP_C2"),   PFET,  0.63, L, SB,       C,    n("q3"),  "VPB"),
        (X("SP_B2"),   PFET,  0.63, L, n("q3"),  B,    n("q2"),  "VPB"),
        (X("SP_A2"),   PFET,  0.63, L, n("q2"),  A,    "VPWR",   "VPB"),
        # output inverters
        (X("OC_N"),    NFET,  0.50, L, n("COUT"), COb, "VGND",   "VNB"),
        (X("OC_P"),    PFET,  0.63, L, n("COUT"), COb, "VPWR",   "VPB"),
        (X("OS_N"),    NFET,  0.74, L, n("SUM"),  SB,  "VGND",   "VNB"),
        (X("OS_P"),    PFET,  0.63, L, n("SUM"),  SB,  "VPWR",   "VPB"),
    ]


# the two adders of the 4:2 compressor: FA1(X1, X2, X3) -> s1, COUT and
# FA2(s1, X4, CIN) -> SUM, CARRY (s1 on FA2's fast carry-in input)
CMP42_FA1 = {"A": "X1", "B": "X2", "CIN": "X3", "SUM": "s1", "COUT": "COUT"}
CMP42_FA2 = {"A": "X4", "B": "CIN", "CIN": "s1", "SUM": "SUM", "COUT": "CARRY"}
FA_IO = {k: k for k in ("A", "B", "CIN", "SUM", "COUT")}


def _fa_cols(pre: str, io: dict, mirror: bool = False, sum_join: bool = False):
    """Columns of one full adder: slots ('s', n_net, p_net, kind) and gates
    ('g', net, n device, p device) of _fa_devices(pre, io).  kind: 'rail',
    'int' (one licon, met1 lane 1/7), 'join' (n/p drains joined by li1 across
    the gap), 'edge' (an output at an end of the adder, joined by vertical
    met1).  io maps A, B, CIN, SUM, COUT to cell nets; internal nets get the
    prefix `pre`.  sum_join: SUM's drains joined by li1 across the gap (an
    adder end inside a cell, where a met1 lane must pass) instead of by
    vertical met1."""
    def n(x):
        return io.get(x, pre + x)

    def g(net, dn, dp):
        return ("g", n(net), "X" + pre.upper() + dn, "X" + pre.upper() + dp)
    cols = [
        ("s", n("SUM"), n("SUM"), "join" if sum_join else "edge"), g("SB", "OS_N", "OS_P"),
        ("s", "VGND", "VPWR", "rail"), g("A", "CN_A1", "CP_A1"), ("s", None, None, "-"),
        g("B", "CN_B1", "CP_B1"), ("s", n("COb"), n("COb"), "join"), g("CIN", "CN_C", "CP_C"),
        ("s", n("n1"), n("p1"), "int"), g("A", "CN_A2", "CP_A2"), ("s", "VGND", "VPWR", "rail"),
        g("B", "CN_B2", "CP_B2"), ("s", n("n1"), n("p1"), "int"),
        ("x",),
        ("s", "VGND", "VPWR", "rail"), g("A", "SN_A1", "SP_A1"), ("s", n("m1"), n("q1"), "int"),
        g("COb", "SN_CO", "SP_CO"), ("s", n("SB"), n("SB"), "join"), g("CIN", "SN_C2", "SP_C2"),
        ("s", None, None, "-"), g("B", "SN_B2", "SP_B2"), ("s", None, None, "-"),
        g("A", "SN_A2", "SP_A2"), ("s", "VGND", "VPWR", "rail"), g("B", "SN_B1", "SP_B1"),
        ("s", n("m1"), n("q1"), "int"), g("CIN", "SN_C1", "SP_C1"), ("s", "VGND", "VPWR", "rail"),
        g("COb", "OC_N", "OC_P"), ("s", n("COUT"), n("COUT"), "edge"),
    ]
    return cols[::-1] if mirror else cols


def _tokens(cols):
    nt, pt = [], []
    for c in cols:
        if c[0] == "x":
            nt.append("x"); pt.append("x")
        elif c[0] == "g":
            nt.append(f"g:{c[1]}:{c[2]}"); pt.append(f"g:{c[1]}:{c[3]}")
        elif c[3] == "-":
            nt.append("-"); pt.append("-")
        elif c[3] == "join":
            nt.append(f"c:{c[1]}"); pt.append(f"c:{c[2]}")
        else:
            nt.append(f"c:{c[1]}:1"); pt.append(f"c:{c[2]}:1")
    return " ".join(nt), " ".join(pt)


@dataclass
class _Adder:
    """What the steps of _draw share: the Builder, the column list, the
    lanes, and what each step draws for the later ones."""
    b: Builder
    cols: list
    lanes: dict                                  # net -> met1 lane (LANE)
    joins: list                                  # slots whose drains li1 joins across the gap
    edge_li: dict = field(default_factory=dict)  # edge output net -> its n contact's li1 (the pin)
    edge_m1: dict = field(default_factory=dict)  # edge output net -> its vertical met1
    row_of: dict = field(default_factory=dict)   # gate column -> contact row, 'L' or 'H'
    pads: dict = field(default_factory=dict)     # gate column -> li1 pad
    stubs: dict = field(default_factory=dict)    # gate column -> li1 stub from the pad to its lane
    runs: dict = field(default_factory=dict)     # net -> its horizontal met1 run

    def lane_y(self, net: str) -> float:
        return LANE[self.lanes[net]]

    @property
    def gates(self) -> list:
        return [i for i, c in enumerate(self.cols) if c[0] == "g"]


def _draw(name: str, sites: int, cols, lanes: dict, pins: dict, rows0: dict) -> gf.Component:
    """Draw a column list.  lanes: net -> lane number (internal n/p nets use
    lanes 1/7 without being listed); pins: cell pin -> net; rows0: first row
    ('L' or 'H') of the gates of each island, by the island's first gate
    index in the gate order.  Steps: _plan, rail ties, _slots, _edges,
    _gates, _runs, _pins, and finish with the npc region of _npc."""
    a = _plan(name, sites, cols, lanes, rows0)
    a.b.rails()
    _slots(a)
    _edges(a)
    _gates(a)
    _runs(a)
    _pins(a, pins)
    return a.b.finish(npc_extra=_npc(a))


def _plan(name: str, sites: int, cols, lanes: dict, rows0: dict) -> _Adder:
    """Plan and place: the columns as Builder tokens, CG_JOIN beside the drain
    joins, GG over the series nodes; each gate's contact row (_rows)."""
    nt, pt = _tokens(cols)
    joins = [i for i, c in enumerate(cols) if c[0] == "s" and c[3] == "join"]
    b = Builder(name, sites, nt, pt, gg=GG, cg_at={i: CG_JOIN for i in joins}, plan=PLANS[name])
    a = _Adder(b, cols, lanes, joins)
    a.row_of = _rows(a.gates, cols, rows0)
    return a


def _rows(gates: list, cols, rows0: dict) -> dict:
    """Plan: the contact row of each gate, alternating along an island (so
    that neighbouring pads keep poly.2), each island starting in the row
    rows0 gives its first gate (default 'L')."""
    row_of, cur, prev_i = {}, None, None
    for k, i in enumerate(gates):
        if prev_i is None or any(cols[j][0] == "x" for j in range(prev_i, i)):
            cur = rows0.get(k, "L")
        else:
            cur = "H" if cur == "L" else "L"
        row_of[i] = cur
        prev_i = i
    return row_of


def _slots(a: _Adder) -> None:
    """Wire: the internal one-licon nets tapped onto lane 1 (n) / 7 (p); the
    drain joins li1 across the gap, tapped onto their net's lane."""
    b, cols = a.b, a.cols
    for i, c in enumerate(cols):
        if c[0] == "s" and c[3] == "int":
            x = b.col_center(i)
            for net, ln in ((c[1], 1), (c[2], 7)):
                a.lanes.setdefault(net, ln)
                b.tap(net, x, a.lane_y(net))
    for i in a.joins:
        b.join(i)
        # on the join the mcon may sit on the row's own met1 track, further
        # from the next lane's pads at the neighbour gates
        if cols[i][1] not in a.lanes:      # an output pin only: no lane
            continue
        ln = a.lanes[cols[i][1]]
        b.tap(cols[i][1], b.col_center(i), LANE[ln] + {2: -LANE_SHIFT, 6: LANE_SHIFT}.get(ln, 0))


def _edges(a: _Adder) -> None:
    """Wire: each output at an adder end (kind 'edge'): its n and p contacts'
    li1 widened to an mcon on lane 1 / 7 beside the slot (outward; at a cell
    edge on the edge li1 track, the pin's), and a vertical met1 further out
    joining the two, which a lane run of the net may reach."""
    b, cols = a.b, a.cols
    ncol = len(cols)
    for i, c in enumerate(cols):
        if c[0] != "s" or c[3] != "edge":
            continue
        if i == 0:
            out = -1
        elif i == ncol - 1:
            out = 1
        else:
            out = -1 if cols[i + 1][0] == "g" else 1
        if i == 0:                       # cell edge: the mcon on the edge li1 track (the pin's)
            xm = track_x(0)
        elif i == ncol - 1:
            xm = track_x(b.sites - 1)
        else:
            xm = D.snap(b.col_center(i) + EDGE_MCON_DX * out)
        rects = []
        for s, ln in (("n", 1), ("p", 7)):
            li = b.contact_li(s, i)
            r = (min(li[0], xm - HALF_M), li[1], max(li[2], xm + HALF_M), li[3])
            b.li(*r)
            rects.append(r)
            b.mcon(xm, LANE[ln])
        a.edge_li[c[1]] = rects[0]
        lx = ((xm + EDGE_M1_DX, xm + EDGE_M1_DX + R.M1_W) if out > 0
              else (xm - EDGE_M1_DX - R.M1_W, xm - EDGE_M1_DX))
        m1 = (lx[0], LANE[1] - HALF_M - R.M1_ENC_MCON, lx[1], LANE[7] + HALF_M + R.M1_ENC_MCON)
        b.met1(*m1)
        a.edge_m1[c[1]] = m1
        b.reach(c[1], lx[0], lx[1])


def _gates(a: _Adder) -> None:
    """Wire: a contact on every gate in its row (_rows), tapped onto its net's
    lane by an li1 stub (Builder.tap_pad); beside an edge output's vertical
    met1 the tap's long met1 enclosure is along y."""
    b, cols = a.b, a.cols
    yl = b.pad_row()
    for i in a.gates:
        net = cols[i][1]
        pad = b.gate_contact(i, yl if a.row_of[i] == "L" else ROW_H_Y)
        a.pads[i] = pad
        near_edge = any(cols[j][0] == "s" and cols[j][3] == "edge" for j in (i - 1, i + 1) if 0 <= j < len(cols))
        a.stubs[i] = b.tap_pad(net, pad, a.lane_y(net), along_y=near_edge)


def _runs(a: _Adder) -> None:
    """Wire: one horizontal met1 per laned net over its taps (none for a
    single tap); nets sharing a lane must keep m1.2 apart."""
    b = a.b
    spans = {}
    for net in b.taps:
        if net not in a.lanes:
            continue
        x0, x1 = b.span(net)
        if len(b.taps[net]) > 1:
            a.runs[net] = b.run(net, a.lane_y(net))
        spans.setdefault(a.lanes[net], []).append((x0, x1, net))
    for ln, ss in spans.items():
        ss.sort()
        for (a0, a1, na), (b0, b1, nb) in zip(ss, ss[1:]):
            if b0 - a1 < R.M1_S - 1e-9:
                raise ValueError(f"{b.name}: nets {na} and {nb} overlap on met1 lane {ln}")


def _pins(a: _Adder, pins: dict) -> None:
    """Pins: an edge output on its contact's li1 and its vertical met1; any
    other on an li1 bar from one of its stubs or joins to an li1 track
    (_pin_bar), with its met1 lane run."""
    b, cols = a.b, a.cols
    lis = _li_shapes(a)
    for pin, net in pins.items():
        if net in a.edge_li:
            b.pin(pin, a.edge_li[net])
            # the vertical met1 joining the drains is pin too (router access)
            D.pin(b.c, pin, "met1", *a.edge_m1[net])
            continue
        src = [a.stubs[i] for i in a.gates if cols[i][1] == net]
        src += [(b.contact_li("n", i)[0], b.contact_li("n", i)[1], b.contact_li("n", i)[2],
                 b.contact_li("p", i)[3]) for i in a.joins if cols[i][1] == net]
        r = _pin_bar(b, net, src, lis)
        b.li(*r)
        b.pin(pin, r)
        lis.append((r, net))
        # the input's met1 lane run is part of the pin too: the li1 bar alone
        # can sit between other nets' lanes where the router finds no access
        if net in a.runs:
            D.pin(b.c, pin, "met1", *a.runs[net])


def _npc(a: _Adder) -> list:
    """npc beyond the template band: over the second row one region 0.54
    taller (Builder.finish draws it)."""
    hx = [a.pads[i] for i in a.gates if a.row_of[i] == "H"]
    e = R.NPC_ENC_PLICON
    top = ROW_H_Y + R.LICON / 2 + e
    xa = min(p[0] for p in hx) - e
    xb = max(p[2] for p in hx) + e
    return [(D.snap(xa), row.NPC_Y0, D.snap(xb), D.snap(top))]


def _rdist(a, b):
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def _li_shapes(a: _Adder):
    """li1 of the cell with its net (rails left out: nothing comes near)."""
    b, cols = a.b, a.cols
    out = []
    for i, c in enumerate(cols):
        if c[0] == "s" and c[3] in ("rail", "int", "edge", "join"):
            n, p = b.contact_li("n", i), b.contact_li("p", i)
            if c[3] == "rail":       # the ties run into the rails
                n, p = (n[0], 0, n[2], n[3]), (p[0], p[1], p[2], row.ROW_H)
            out.append((n, c[1]))
            out.append((p, c[2]))
    for i in a.joins:
        n, p = b.contact_li("n", i), b.contact_li("p", i)
        out.append(((n[0], n[1], n[2], p[3]), cols[i][1]))
    for net, r in a.edge_li.items():
        out.append((r, net))
    for i, r in a.stubs.items():
        out.append((r, cols[i][1]))
    return out


def _pin_bar(b, net, stubs, lis):
    """A horizontal li1 bar from a gate stub of `net` over the nearest li1
    track it can reach keeping li.3 from every other net."""
    best = None
    for st in stubs:
        xc = (st[0] + st[2]) / 2
        for k in range(b.sites):
            t = track_x(k)
            if abs(t - xc) > PIN_REACH:
                continue
            x0, x1 = D.snap(min(st[0], t - R.LI_W / 2)), D.snap(max(st[2], t + R.LI_W / 2))
            y = st[1]
            while y + R.LI_W <= st[3] + 1e-9:
                r = (x0, D.snap(y), x1, D.snap(y + R.LI_W))
                if all(n == net or _rdist(r, q) >= R.LI_S - 1e-9 for q, n in lis):
                    cost = x1 - x0
                    if best is None or cost < best[0]:
                        best = (cost, r)
                    break
                y += R.GRID
    if best is None:
        raise ValueError(f"{b.name}: no room for a pin of {net} on an li1 track")
    return best[1]


FA_LANES = {"SB": 2, "A": 3, "B": 4, "CIN": 5, "COb": 6}


def fa(name: str, sites: int) -> gf.Component:
    cols = _fa_cols("", FA_IO)
    return _draw(name, sites, cols, dict(FA_LANES),
                 {p: p for p in ("A", "B", "CIN", "SUM", "COUT")}, {0: "L", 6: "L"})


def cmp42(name: str, sites: int) -> gf.Component:
    """4:2 compressor: FA1(X1, X2, X3) -> s1, COUT; FA2(s1, X4, CIN) -> SUM,
    CARRY.  FA1 is drawn mirrored so that its SUM end (s1, vertical met1)
    meets FA2's SUM end (li1 join) at the diffusion break between them; s1
    enters FA2 on its CIN lane (the fast input, next to the carry node)."""
    fa1 = _fa_cols("fa1_", CMP42_FA1, mirror=True)
    fa2 = _fa_cols("fa2_", CMP42_FA2, sum_join=True)
    cols = fa1 + [("x",)] + fa2
    lanes = {"fa1_SB": 2, "X1": 3, "X2": 4, "X3": 5, "fa1_COb": 6,
             "fa2_SB": 2, "X4": 3, "CIN": 4, "s1": 5, "fa2_COb": 6}
    pins = {p: p for p in ("X1", "X2", "X3", "X4", "CIN", "SUM", "CARRY", "COUT")}
    return _draw(name, sites, cols, lanes, pins, {})


# ---- the half adder ----------------------------------------------------------
# Static CMOS half adder ocsel__ha_1: COUT = A & B, SUM = A ^ B.
#
# Topology (cells/ocsel__ha_1/ocsel__ha_1.spice), 14 devices in four stages:
#
#     n2   = NAND2(A, B)        COUT = INV(n2)
#     n1   = NOR2(A, B)         SUM  = NOR2(n1, COUT) = !(!(A|B) | A&B)
#
# SUM reuses the AND the cell already computes instead of an AOI21 with its
# own A.B stack: two devices and one pad-row column fewer, and no A/B gate
# load in the SUM stage.  The price is one more stage on the A.B path to SUM.
#
# One column plan, two diffusion islands (left: output inverter and the SUM
# NOR2; right: NAND2 and NOR2 sharing A and B; widths in HA_PLAN):
#
#     n:  c:VGND g:n1 c:SUM g:COUT c:VGND g:n2 c:COUT x c:n2   g:B - g:A c:VGND g:A c:n1 g:B c:VGND
#     p:  c:SUM  g:n1 -     g:COUT c:VPWR g:n2 c:COUT x c:VPWR g:B c:n2 g:A c:VPWR g:A - g:B c:n1
#
# Wiring: one li1 riser per net that has n and p drains (SUM in column 2,
# COUT in 6, n2 in 10, n1 in 14), one gate contact per gate in the template's
# contact row (the two A gates share one pad through a poly bar), and three
# straight met1 runs on the row's tracks: n1 on track 5 (y 2.035), COUT and B
# on track 4 (y 1.665), n2 on track 3 (y 1.295).  Some gaps are widened
# (HA_GAPS) so that every riser clears the pads beside it by li.3.

HA_PLAN = plan(
    "ocsel__ha_1",
    # name           model  W     L  d       g       s       b
    # NAND2 n2: series pull-down (A next to VGND), parallel pull-up
    ("XMN_NAND_A",   NFET,  0.52, L, "a1",   "A",    "VGND", "VNB"),
    ("XMN_NAND_B",   NFET,  0.52, L, "n2",   "B",    "a1",   "VNB"),
    ("XMP_NAND_A",   PFET,  0.84, L, "n2",   "A",    "VPWR", "VPB"),
    ("XMP_NAND_B",   PFET,  0.84, L, "n2",   "B",    "VPWR", "VPB"),
    # NOR2 n1: parallel pull-down, series pull-up (A next to VPWR)
    ("XMN_NOR_A",    NFET,  0.52, L, "n1",   "A",    "VGND", "VNB"),
    ("XMN_NOR_B",    NFET,  0.52, L, "n1",   "B",    "VGND", "VNB"),
    ("XMP_NOR_A",    PFET,  0.84, L, "b1",   "A",    "VPWR", "VPB"),
    ("XMP_NOR_B",    PFET,  0.84, L, "n1",   "B",    "b1",   "VPB"),
    # output inverter COUT = !n2
    ("XMN_COUT",     NFET,  0.64, L, "COUT", "n2",   "VGND", "VNB"),
    ("XMP_COUT",     PFET,  1.0,  L, "COUT", "n2",   "VPWR", "VPB"),
    # SUM = NOR2(n1, COUT): parallel pull-down, series pull-up (COUT next to VPWR)
    ("XMN_SUM_C",    NFET,  0.64, L, "SUM",  "COUT", "VGND", "VNB"),
    ("XMN_SUM_N",    NFET,  0.64, L, "SUM",  "n1",   "VGND", "VNB"),
    ("XMP_SUM_C",    PFET,  1.0,  L, "c1",   "COUT", "VPWR", "VPB"),
    ("XMP_SUM_N",    PFET,  1.0,  L, "SUM",  "n1",   "c1",   "VPB"),
)
HA_N = ("c:VGND g:n1:XMN_SUM_N c:SUM g:COUT:XMN_SUM_C c:VGND g:n2:XMN_COUT c:COUT x "
        "c:n2 g:B:XMN_NAND_B - g:A:XMN_NAND_A c:VGND g:A:XMN_NOR_A c:n1 g:B:XMN_NOR_B c:VGND")
HA_P = ("c:SUM:1 g:n1:XMP_SUM_N - g:COUT:XMP_SUM_C c:VPWR g:n2:XMP_COUT c:COUT x "
        "c:VPWR g:B:XMP_NAND_B c:n2 g:A:XMP_NAND_A c:VPWR g:A:XMP_NOR_A - g:B:XMP_NOR_B c:n1")
# widened gaps (Builder min_gap: column i starts at least gap after column j):
# the COUT, n2 and n1 risers (columns 6, 10, 14) keep li.3 from the pads of the
# gates before them (CG_LI), and the n2 gate keeps HA_N2_GAP from the rail
# contact before it, clear of the COUT pad moved right to HA_PAD_X[3]
HA_N2_GAP = 0.26        # layout choice (found by hand)
HA_GAPS = {(4, 5): HA_N2_GAP, (5, 6): CG_LI, (9, 10): CG_LI, (13, 14): CG_LI}
# pad x of the n1 and COUT gates (left island) and of the second B gate
HA_PAD_X = {1: 0.35, 3: 1.06, 15: 4.28}   # layout choice (found by hand)


def ha(name: str, sites: int) -> gf.Component:
    """Steps: the plan (the Builder, HA_GAPS), rail ties, the outputs (_ha_sum,
    _ha_cout: risers that are their pins), _ha_gates, the nets _ha_n2 and
    _ha_n1, _ha_track4, the input pins, finish."""
    b = Builder(name, sites, HA_N, HA_P, plan=PLANS[name], min_gap=HA_GAPS)
    b.rails()
    _ha_sum(b)
    _ha_cout(b)
    pads = _ha_gates(b)
    _ha_n2(b, pads)
    _ha_n1(b, pads)
    _ha_track4(b, pads)
    b.pin("A", pads["A"])
    b.pin("B", pads["B2"])
    return b.finish()


def _ha_sum(b: Builder) -> None:
    """Wire SUM: the n drain (col 2) rises over the p series node and turns
    left to the p drain (col 0, one licon at the rail end); the riser is the
    pin, in the contact row and as a whole (the contact-row bar alone gives
    no access point)."""
    y = b.pad_row()
    n2s, p0 = b.contact_li("n", 2), b.contact_li("p", 0)
    top = D.snap(p0[1] + R.LI_W)
    x1 = max(n2s[2], track_x(1) + R.LI_W / 2)
    b.li(n2s[0], n2s[1], x1, top)
    b.li(p0[0], p0[1], x1, top)
    b.pin("SUM", (n2s[0], D.snap(y - PAD_HALF), x1, D.snap(y + PAD_HALF)))
    D.rect(b.c, LAYER.li1_pin, n2s[0], n2s[1], x1, top)


def _ha_cout(b: Builder) -> None:
    """Wire COUT: the drains of col 6 joined; the pin widened in the contact
    row to li1 track 4, and the whole drain join is pin (the contact-row bar
    alone lies between the n2 and COUT met1 runs, where the router finds no
    access point)."""
    y = b.pad_row()
    j6 = b.join(6)
    cout_pin = (j6[0], D.snap(y - PAD_HALF), track_x(4) + R.LI_W / 2, D.snap(y + PAD_HALF))
    b.li(*cout_pin)
    b.pin("COUT", cout_pin)
    D.rect(b.c, LAYER.li1_pin, *j6)


def _ha_gates(b: Builder) -> dict:
    """Wire: the gate contacts in the template row; n1, COUT and the second B
    at HA_PAD_X; the A pad over col 12 reaching li1 track 7, the two A gates
    joined by a poly bar; the second B pad reaching track 9.  Returns the
    pads: n1, COUT, n2, B1, A, B2."""
    y = b.pad_row()
    h = R.MCON / 2
    pads = {"n1": b.gate_contact(1, y, xc=HA_PAD_X[1]), "COUT": b.gate_contact(3, y, xc=HA_PAD_X[3]),
            "n2": b.gate_contact(5, y), "B1": b.gate_contact(9, y)}
    pads["A"] = b.gate_contact(11, y, xc=b.col_center(12),
                               li_dx=(0, D.snap(track_x(7) + R.LI_W / 2 - b.col_center(12) - h)))
    # full pad height: a thinner bar would leave 0.005 notches beside the pad
    ph = h + R.POLY_ENC_LICON_1D
    b.poly_bar([11, 13], D.snap(y - ph), D.snap(y + ph))
    pads["B2"] = b.gate_contact(15, y, xc=HA_PAD_X[15],
                                li_dx=(0, D.snap(track_x(9) + R.LI_W / 2 - HA_PAD_X[15] - h)))
    return pads


def _ha_n2(b: Builder, pads: dict) -> None:
    """Wire n2: the p drain (col 10) runs down over the n series node and
    turns left to the n drain (col 8); met1 track 3 from the n2 gate to it."""
    t3 = row.track(3, "met1")
    p10, n8 = b.contact_li("p", 10), b.contact_li("n", 8)
    b.li(p10[0], n8[1], p10[2], p10[3])
    b.li(n8[0], n8[1], p10[2], n8[3])
    b.tap_pad("n2", pads["n2"], t3)
    b.tap("n2", b.col_center(10), t3)
    b.run("n2", half=M1_PAD_HALF)


def _ha_n1(b: Builder, pads: dict) -> None:
    """Wire n1: the n drain (col 14) rises over the p series node and turns
    right to the p drain (col 16); met1 track 5 from the n1 gate to it."""
    t5 = row.track(5, "met1")
    n14, p16 = b.contact_li("n", 14), b.contact_li("p", 16)
    b.li(n14[0], n14[1], n14[2], D.snap(p16[1] + R.LI_W))
    b.li(n14[0], p16[1], p16[2], D.snap(p16[1] + R.LI_W))
    b.tap_pad("n1", pads["n1"], t5)
    b.tap("n1", b.col_center(14), t5)
    b.run("n1", half=M1_PAD_HALF)


def _ha_track4(b: Builder, pads: dict) -> None:
    """Wire, on met1 track 4: COUT's join to its gate (col 3), and the B pad
    to the other B pad."""
    t4 = row.track(4, "met1")
    b.tap_pad("COUT", pads["COUT"], t4)
    b.tap("COUT", b.col_center(6), t4)
    b.run("COUT", half=M1_PAD_HALF)
    b.tap_pad("B", pads["B1"], t4)
    b.tap_pad("B", pads["B2"], t4)
    b.run("B", half=M1_PAD_HALF)


PLANS = plans(
    plan("ocsel__fa_1", *_fa_devices("", FA_IO)),
    plan("ocsel__cmp42_1", *_fa_devices("fa1_", CMP42_FA1), *_fa_devices("fa2_", CMP42_FA2)),
    HA_PLAN,
)

FAMILY = Family("adders", LOGIC, [
    cell("ocsel__fa_1", 16, fa, (IN("A"), IN("B"), IN("CIN"), OUT("COUT"), OUT("SUM")),
         function={"COUT": "(A&B)|(A&CIN)|(B&CIN)", "SUM": "A^B^CIN"}, settle_ns=1.2),
    cell("ocsel__cmp42_1", 32, cmp42,
         (*map(IN, ("X1", "X2", "X3", "X4", "CIN")), *map(OUT, ("CARRY", "COUT", "SUM"))),
         function={"COUT": "(X1&X2)|(X1&X3)|(X2&X3)", "SUM": "X1^X2^X3^X4^CIN",
                   "CARRY": "((X1^X2^X3)&X4)|((X1^X2^X3)&CIN)|(X4&CIN)"}, settle_ns=2.0),
    cell("ocsel__ha_1", 10, ha, (IN("A"), IN("B"), OUT("COUT"), OUT("SUM")),
         function={"COUT": "A&B", "SUM": "A^B"}, settle_ns=0.8),
])
