"""Sequential cells: the positive-edge D flip-flop ocsel__dfxtp_1.

Transmission-gate master-slave with clocked-inverter keepers
(cells/ocsel__dfxtp_1/ocsel__dfxtp_1.spice), drawn as one column plan:

  clock inverters | break | master TG, keeper, inverter, slave TG, keeper,
  inverter | break | output inverter

Wiring: every n/p drain pair is joined by a vertical li1 strip across the
gap; every gate has a contact (split gates: the n half in the template's
contact row, the p half 0.675 um higher) with a vertical li1 stub; all
horizontal runs are on met1 tracks of the row, reached by mcons on those
strips.  Contacts sit CG from the gates so that stubs and strips keep li.3.
"""
from __future__ import annotations

import gdsfactory as gf

from .. import draw as D
from ..family import CLOCK, IN, OUT, SEQ, Family, cell
from ..stack import CG_LI, Builder, gate_gap, track_x
from ..tech import LAYER, rules as R, row

CG = CG_LI                        # contact to gate: li stub + li.3 beside a strip
GG = gate_gap(2)                  # gate to gate: two poly pads side by side + poly.2
P_HALF_Y = 2.115                  # layout choice: centre of the p-half gate contacts
PIN_CLEAR = 0.12                  # layout choice: D/Q pins stop this far below their n strip's li1 top
NPC_SPLIT_OVH = 0.2               # layout choice: the raised npc region past the outer split gates
NPLAN = ("c:clkn g:CLK c:VGND g:clkn c:clkp x "
         "c:D g:clkn c:m1 g:clkp - g:m2 c:VGND g:m1 c:m2 g:clkp c:s1 g:clkn - g:s2 c:VGND g:s1 c:s2 x "
         "c:VGND g:s1:0.65 c:Q")
PPLAN = ("c:clkn g:CLK:0.64 c:VPWR g:clkn:0.64 c:clkp x "
         "c:D g:clkp c:m1 g:clkn - g:m2 c:VPWR g:m1 c:m2 g:clkn c:s1 g:clkp - g:s2 c:VPWR g:s1 c:s2 x "
         "c:VPWR g:s1:1.0 c:Q")
# met1 tracks (row.track(k, "met1")) of the horizontal nets
TRACK = {"m2": 1, "s2": 1, "clkn_lo": 2, "clkp_lo": 3, "m1": 4, "s1": 4,
         "clkp_hi": 5, "clkn_hi": 6}


def dff(name: str, sites: int) -> gf.Component:
    b = Builder(name, sites, NPLAN, PPLAN, wn=0.42, wp=0.42, cg=CG, gg=GG)
    cols = b.cols
    ty = {k: row.track(v, "met1") for k, v in TRACK.items()}
    hits: dict[str, list[float]] = {}

    def hit(net, x, y_li=None):
        """An mcon on li1 at (x, track of net); li1 is extended to it if needed."""
        y = ty[net]
        hits.setdefault(net, []).append(x)
        b.mcon(x, y)
        h = R.MCON / 2
        if y_li is not None:   # li stub from a pad edge to the mcon
            lo, hi = min(y_li, y - h), max(y_li, y + h)
            b.li(x - h, lo, x + h, hi)

    # rails
    for i, col in enumerate(cols):
        if col.kind == "slot":
            if col.n[1] == "VGND":
                b.to_rail("n", i)
            if col.p[1] == "VPWR":
                b.to_rail("p", i)
    # drain joins (li1 strips across the gap) and their met1 taps
    joins = {}
    for i, col in enumerate(cols):
        if col.kind == "slot" and col.n[0] == "c" and col.n[1] == col.p[1] and col.n[1] not in ("VGND",):
            joins[col.n[1]] = (i, b.join(i))
    xc = {net: b.col_center(i) for net, (i, _) in joins.items()}
    hit("clkn_lo", xc["clkn"]); hit("clkn_hi", xc["clkn"])
    hit("clkp_lo", xc["clkp"]); hit("clkp_hi", xc["clkp"])
    hit("m1", xc["m1"]); hit("m2", xc["m2"]); hit("s1", xc["s1"]); hit("s2", xc["s2"])
    # gate contacts
    y0 = b.pad_row()
    pads = {}
    for i, col in enumerate(cols):
        if col.kind != "gate" or col.n[0] != "g":
            continue
        x = b.col_center(i)
        if col.n[1] == col.p[1]:
            pads[i] = b.gate_contact(i, y0)
            net = col.n[1]
            if net == "clkn":
                hit("clkn_lo", x, pads[i][1])
            elif net in ("m1", "s1"):
                hit(net, x, pads[i][3])
            elif net in ("m2", "s2"):
                hit(net, x, pads[i][1])
        else:   # split gate: n half low, p half high
            pn = b.gate_contact(i, y0, half="n")
            pp = b.gate_contact(i, P_HALF_Y, half="p")
            hit(col.n[1] + "_lo", x, pn[1] if col.n[1] == "clkn" else pn[3])
            hit(col.p[1] + "_hi", x, pp[3] if col.p[1] == "clkn" else pp[1])
    # horizontal met1 runs
    h = R.MCON / 2 + R.M1_ENC_MCON
    e = R.MCON / 2 + R.M1_ENC_MCON_1D
    for net, xs in hits.items():
        y = ty[net]
        b.met1(min(xs) - e, y - h, max(xs) + e, y + h)
    # pins: CLK on its gate contact, D and Q on their joins, each on a track
    clk = pads[1]
    k = min(range(18), key=lambda t: abs(track_x(t) - b.col_center(1)))
    r = (min(clk[0], track_x(k) - R.LI_W / 2), clk[1], max(clk[2], track_x(k) + R.LI_W / 2), clk[3])
    b.li(*r)
    b.pin("CLK", r)
    for net in ("D", "Q"):
        i, j = joins[net]
        k = min(range(18), key=lambda t: abs(track_x(t) - b.col_center(i)))
        x0, x1 = min(j[0], track_x(k) - R.LI_W / 2), max(j[2], track_x(k) + R.LI_W / 2)
        ns = b.contact_li("n", i)      # low over the n strip, clear of gate stubs
        r = (x0, ns[1], x1, D.snap(ns[3] - PIN_CLEAR))
        b.li(*r)
        b.pin(net, r)
    # npc: the template band everywhere, taller over the split gates
    split = [i for i, c in enumerate(cols) if c.kind == "gate" and c.n[0] == "g" and c.n[1] != c.p[1]]
    x0 = cols[split[0]].x0 - NPC_SPLIT_OVH
    x1 = cols[split[-1]].x1 + NPC_SPLIT_OVH
    top = P_HALF_Y + R.LICON / 2 + R.NPC_ENC_PLICON
    return b.finish(npc_extra=[(D.snap(round(x0 / R.GRID) * R.GRID), row.NPC_Y0,
                                D.snap(round(x1 / R.GRID) * R.GRID), top)])


FAMILY = Family("seq", SEQ, [
    cell("ocsel__dfxtp_1", 18, dff, (CLOCK("CLK"), IN("D"), OUT("Q")), function={"Q": "IQ"},
         seq={"ff": ("IQ", "IQN"), "clocked_on": "CLK", "next_state": "D"}),
])
