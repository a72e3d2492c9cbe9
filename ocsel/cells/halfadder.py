"""Static CMOS half adder ocsel__ha_1: COUT = A & B, SUM = A ^ B.

Topology (cells/ocsel__ha_1/ocsel__ha_1.spice), 14 devices in four stages:

    n2   = NAND2(A, B)        COUT = INV(n2)
    n1   = NOR2(A, B)         SUM  = NOR2(n1, COUT) = !(!(A|B) | A&B)

SUM reuses the AND the cell already computes instead of an AOI21 with its
own A.B stack: two devices and one pad-row column fewer, and no A/B gate
load in the SUM stage.  The price is one more stage on the A.B path to SUM.

One column plan, two diffusion islands (left: output inverter and the SUM
NOR2, wn 0.64 / wp 1.0; right: NAND2 and NOR2 sharing A and B, wn 0.52 /
wp 0.84):

    n:  c:VGND g:n1 c:SUM g:COUT c:VGND g:n2 c:COUT x c:n2   g:B - g:A c:VGND g:A c:n1 g:B c:VGND
    p:  c:SUM  g:n1 -     g:COUT c:VPWR g:n2 c:COUT x c:VPWR g:B c:n2 g:A c:VPWR g:A - g:B c:n1

Wiring: one li1 riser per net that has n and p drains (SUM in column 2,
COUT in 6, n2 in 10, n1 in 14), one gate contact per gate in the template's
contact row (the two A gates share one pad through a poly bar), and three
straight met1 runs on the row's tracks: n1 on track 5 (y 2.035), COUT and B
on track 4 (y 1.665), n2 on track 3 (y 1.295).  Some gaps are widened
(EXTRA) so that every riser clears the pads beside it by li.3.
"""
from __future__ import annotations

import gdsfactory as gf

from .. import draw as D
from ..stack import PAD_HALF, Builder, track_x
from ..tech import LAYER, rules as R, row

NPLAN = ("c:VGND g:n1:0.64 c:SUM g:COUT:0.64 c:VGND g:n2:0.64 c:COUT x "
         "c:n2 g:B - g:A c:VGND g:A c:n1 g:B c:VGND")
PPLAN = ("c:SUM:1 g:n1:1.0 - g:COUT:1.0 c:VPWR g:n2:1.0 c:COUT x "
         "c:VPWR g:B c:n2 g:A c:VPWR g:A - g:B c:n1")
WN, WP = 0.52, 0.84
# extra space (um) before column i, beyond the rule minimum
EXTRA = {5: 0.205, 6: 0.125, 10: 0.125, 14: 0.125}


class _Builder(Builder):
    def _place(self, x: float) -> None:
        super()._place(x)
        shift = 0.0
        for i, col in enumerate(self.cols):
            shift += EXTRA.get(i, 0.0)
            col.x0, col.x1 = D.snap(col.x0 + shift), D.snap(col.x1 + shift)


def ha(name: str, sites: int) -> gf.Component:
    b = _Builder(name, sites, NPLAN, PPLAN, wn=WN, wp=WP)
    cols = b.cols
    for i, col in enumerate(cols):
        if col.kind == "slot":
            if col.n[1] == "VGND":
                b.to_rail("n", i)
            if col.p[1] == "VPWR":
                b.to_rail("p", i)
    y = b.pad_row()
    h = R.MCON / 2
    t3, t4, t5 = (row.track(k, "met1") for k in (3, 4, 5))
    m_h = h + R.M1_ENC_MCON
    m_e = h + R.M1_ENC_MCON_1D

    def run(yt, xa, xb):
        for x in (xa, xb):
            b.mcon(x, yt)
        b.met1(min(xa, xb) - m_e, yt - m_h, max(xa, xb) + m_e, yt + m_h)

    def stub(pad, yt):
        """li1 from a gate pad up/down to an mcon on met1 track yt."""
        b.li(pad[0], min(pad[1], yt - h), pad[2], max(pad[3], yt + h))
        return D.snap((pad[0] + pad[2]) / 2)

    li_w = R.LI_W

    # SUM: n drain (col 2) rises over the p series node and turns left to
    # the p drain (col 0, one licon at the rail end); the riser is the pin
    n2s, p0 = b.contact_li("n", 2), b.contact_li("p", 0)
    top = D.snap(p0[1] + li_w)
    x1 = max(n2s[2], track_x(1) + li_w / 2)
    b.li(n2s[0], n2s[1], x1, top)
    b.li(p0[0], p0[1], x1, top)
    b.pin("SUM", (n2s[0], D.snap(y - PAD_HALF), x1, D.snap(y + PAD_HALF)))
    # the whole riser is pin: the contact-row bar alone gives no access point
    D.rect(b.c, LAYER.li1_pin, n2s[0], n2s[1], x1, top)

    # COUT: drains of col 6 joined; pin widened in the contact row to track 4
    j6 = b.join(6)
    cout_pin = (j6[0], D.snap(y - PAD_HALF), track_x(4) + li_w / 2, D.snap(y + PAD_HALF))
    b.li(*cout_pin)
    b.pin("COUT", cout_pin)
    # the whole drain join is pin: the contact-row bar alone lies between the
    # n2 and COUT met1 runs, where the router finds no access point
    D.rect(b.c, LAYER.li1_pin, *j6)
    xj6 = b.col_center(6)

    # gate pads
    pad_n1 = b.gate_contact(1, y, xc=0.35)
    pad_c = b.gate_contact(3, y, xc=1.06)
    pad_n2 = b.gate_contact(5, y)
    pad_b1 = b.gate_contact(9, y)
    pad_a = b.gate_contact(11, y, xc=b.col_center(12), li_dx=(0.0, D.snap(track_x(7) + li_w / 2 - b.col_center(12) - h)))
    # full pad height: a thinner bar would leave 0.005 notches beside the pad
    ph = h + R.POLY_ENC_LICON_1D
    b.poly_bar([11, 13], D.snap(y - ph), D.snap(y + ph))
    pad_b2 = b.gate_contact(15, y, xc=4.28, li_dx=(0.0, D.snap(track_x(9) + li_w / 2 - 4.28 - h)))
    b.pin("A", pad_a)
    b.pin("B", pad_b2)

    # n2: p drain (col 10) runs down over the n series node and turns left
    # to the n drain (col 8)
    p10, n8 = b.contact_li("p", 10), b.contact_li("n", 8)
    b.li(p10[0], n8[1], p10[2], p10[3])
    b.li(n8[0], n8[1], p10[2], n8[3])
    x10 = b.col_center(10)
    run(t3, stub(pad_n2, t3), x10)

    # n1: n drain (col 14) rises over the p series node and turns right to
    # the p drain (col 16)
    n14, p16 = b.contact_li("n", 14), b.contact_li("p", 16)
    b.li(n14[0], n14[1], n14[2], D.snap(p16[1] + li_w))
    b.li(n14[0], p16[1], p16[2], D.snap(p16[1] + li_w))
    run(t5, stub(pad_n1, t5), b.col_center(14))

    # COUT to its gate (col 3), B pad to B pad, on track 4
    run(t4, stub(pad_c, t4), xj6)
    run(t4, stub(pad_b1, t4), stub(pad_b2, t4))
    return b.finish()
