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

The generator `dff` is named steps on a plain Builder: _plan, rail ties,
_joins, _gates, the met1 runs (Builder.tap/runs), _pins, _npc.
"""
from __future__ import annotations

import gdsfactory as gf

from .. import draw as D
from ..devices import NFET, PFET, L, plan, plans
from ..family import CLOCK, IN, OUT, SEQ, Family, cell
from ..stack import CG_LI, M1_PAD_HALF, Builder, gate_gap
from ..tech import rules as R, row

CG = CG_LI                        # contact to gate: li stub + li.3 beside a strip
GG = gate_gap(2)                  # gate to gate: two poly pads side by side + poly.2
P_HALF_Y = 2.115                  # layout choice: centre of the p-half gate contacts
PIN_CLEAR = 0.12                  # layout choice: D/Q pins stop this far below their n strip's li1 top
NPC_SPLIT_OVH = 0.2               # layout choice: the raised npc region past the outer split gates
PLANS = plans(
    plan("ocsel__dfxtp_1",
         # name      model  W     L  d       g       s       b
         # clock buffering: clkn = !CLK, clkp = CLK
         ("XCKN_N",  NFET,  0.42, L, "clkn", "CLK",  "VGND", "VNB"),
         ("XCKN_P",  PFET,  0.64, L, "clkn", "CLK",  "VPWR", "VPB"),
         ("XCKP_N",  NFET,  0.42, L, "clkp", "clkn", "VGND", "VNB"),
         ("XCKP_P",  PFET,  0.64, L, "clkp", "clkn", "VPWR", "VPB"),
         # master: input transmission gate, forward inverter, clocked keeper
         ("XMTG_N",  NFET,  0.42, L, "m1",   "clkn", "D",    "VNB"),
         ("XMTG_P",  PFET,  0.42, L, "m1",   "clkp", "D",    "VPB"),
         ("XMINV_N", NFET,  0.42, L, "m2",   "m1",   "VGND", "VNB"),
         ("XMINV_P", PFET,  0.42, L, "m2",   "m1",   "VPWR", "VPB"),
         ("XMFB_N1", NFET,  0.42, L, "mfn",  "m2",   "VGND", "VNB"),
         ("XMFB_N2", NFET,  0.42, L, "m1",   "clkp", "mfn",  "VNB"),
         ("XMFB_P1", PFET,  0.42, L, "mfp",  "m2",   "VPWR", "VPB"),
         ("XMFB_P2", PFET,  0.42, L, "m1",   "clkn", "mfp",  "VPB"),
         # slave: transmission gate, forward inverter, clocked keeper
         ("XSTG_N",  NFET,  0.42, L, "s1",   "clkp", "m2",   "VNB"),
         ("XSTG_P",  PFET,  0.42, L, "s1",   "clkn", "m2",   "VPB"),
         ("XSINV_N", NFET,  0.42, L, "s2",   "s1",   "VGND", "VNB"),
         ("XSINV_P", PFET,  0.42, L, "s2",   "s1",   "VPWR", "VPB"),
         ("XSFB_N1", NFET,  0.42, L, "sfn",  "s2",   "VGND", "VNB"),
         ("XSFB_N2", NFET,  0.42, L, "s1",   "clkn", "sfn",  "VNB"),
         ("XSFB_P1", PFET,  0.42, L, "sfp",  "s2",   "VPWR", "VPB"),
         ("XSFB_P2", PFET,  0.42, L, "s1",   "clkp", "sfp",  "VPB"),
         # output driver Q = !s1
         ("XQ_N",    NFET,  0.65, L, "Q",    "s1",   "VGND", "VNB"),
         ("XQ_P",    PFET,  1.00, L, "Q",    "s1",   "VPWR", "VPB")),
)
NPLAN = ("c:clkn g:CLK:XCKN_N c:VGND g:clkn:XCKP_N c:clkp x "
         "c:D g:clkn:XMTG_N c:m1 g:clkp:XMFB_N2 - g:m2:XMFB_N1 c:VGND g:m1:XMINV_N c:m2 "
         "g:clkp:XSTG_N c:s1 g:clkn:XSFB_N2 - g:s2:XSFB_N1 c:VGND g:s1:XSINV_N c:s2 x "
         "c:VGND g:s1:XQ_N c:Q")
PPLAN = ("c:clkn g:CLK:XCKN_P c:VPWR g:clkn:XCKP_P c:clkp x "
         "c:D g:clkp:XMTG_P c:m1 g:clkn:XMFB_P2 - g:m2:XMFB_P1 c:VPWR g:m1:XMINV_P c:m2 "
         "g:clkn:XSTG_P c:s1 g:clkp:XSFB_P2 - g:s2:XSFB_P1 c:VPWR g:s1:XSINV_P c:s2 x "
         "c:VPWR g:s1:XQ_P c:Q")
# met1 tracks (row.track(k, "met1")) of the horizontal nets
TRACK = {"m2": 1, "s2": 1, "clkn_lo": 2, "clkp_lo": 3, "m1": 4, "s1": 4,
         "clkp_hi": 5, "clkn_hi": 6}
TRACK_Y = {k: row.track(v, "met1") for k, v in TRACK.items()}


def dff(name: str, sites: int) -> gf.Component:
    """The flip-flop in steps: _plan (the Builder), rail ties, _joins, _gates,
    the met1 runs over their taps (as tall as the mcon pads), _pins, and
    finish with the raised npc region of _npc."""
    b = _plan(name, sites)
    b.rails()
    joins = _joins(b)
    pads = _gates(b)
    b.runs(half=M1_PAD_HALF)
    _pins(b, joins, pads)
    return b.finish(npc_extra=_npc(b))


def _plan(name: str, sites: int) -> Builder:
    """Plan and place: the column plan NPLAN/PPLAN on the device plan, with
    CG beside every contact and GG between gates (li1 passes in those gaps)."""
    return Builder(name, sites, NPLAN, PPLAN, cg=CG, gg=GG, plan=PLANS[name])


def _tap(b: Builder, track: str, x: float, li_from: float | None = None) -> None:
    """An mcon at x on the met1 track `track` (TRACK), li1 from li_from up or down to it."""
    b.tap(track, x, TRACK_Y[track], li_from=li_from)


def _joins(b: Builder) -> dict:
    """Wire: every n/p drain pair (one net on both strips, not a rail) joined
    by li1 across the gap; the clock, master and slave joins tapped onto
    their met1 tracks (the clocks onto both of theirs).  Returns
    {net: (column, li1 join)}."""
    joins = {}
    for i, col in enumerate(b.cols):
        if col.kind == "slot" and col.n[0] == "c" and col.n[1] == col.p[1] and col.n[1] not in ("VGND",):
            joins[col.n[1]] = (i, b.join(i))
    xc = {net: b.col_center(i) for net, (i, _) in joins.items()}
    for track in ("clkn_lo", "clkn_hi", "clkp_lo", "clkp_hi", "m1", "m2", "s1", "s2"):
        _tap(b, track, xc[track.split("_")[0]])
    return joins


def _gates(b: Builder) -> dict:
    """Wire: a contact on every gate, tapped onto its net's met1 track by an
    mcon-wide li1 stub from the pad's edge; a split gate (two nets) has its n
    half in the template row and its p half at P_HALF_Y.  Returns the pads
    of the unsplit gates by column."""
    y0 = b.pad_row()
    pads = {}
    for i, col in enumerate(b.cols):
        if col.kind != "gate" or col.n[0] != "g":
            continue
        x = b.col_center(i)
        if col.n[1] == col.p[1]:
            pads[i] = b.gate_contact(i, y0)
            net = col.n[1]
            if net == "clkn":
                _tap(b, "clkn_lo", x, pads[i][1])
            elif net in ("m1", "s1"):
                _tap(b, net, x, pads[i][3])
            elif net in ("m2", "s2"):
                _tap(b, net, x, pads[i][1])
        else:   # split gate: n half low, p half high
            pn = b.gate_contact(i, y0, half="n")
            pp = b.gate_contact(i, P_HALF_Y, half="p")
            _tap(b, col.n[1] + "_lo", x, pn[1] if col.n[1] == "clkn" else pn[3])
            _tap(b, col.p[1] + "_hi", x, pp[3] if col.p[1] == "clkn" else pp[1])
    return pads


def _pins(b: Builder, joins: dict, pads: dict) -> None:
    """Pins on li1 tracks: CLK on its gate contact (column 1), D and Q on
    their joins, low over the n strip, clear of the gate stubs."""
    b.track_pin("CLK", pads[1])
    for net in ("D", "Q"):
        ns = b.contact_li("n", joins[net][0])
        b.track_pin(net, (ns[0], ns[1], ns[2], D.snap(ns[3] - PIN_CLEAR)))


def _npc(b: Builder) -> list:
    """npc beyond the template band: one region over the split gates, raised
    over their p-half contacts (Builder.finish draws it)."""
    cols = b.cols
    split = [i for i, c in enumerate(cols) if c.kind == "gate" and c.n[0] == "g" and c.n[1] != c.p[1]]
    x0 = cols[split[0]].x0 - NPC_SPLIT_OVH
    x1 = cols[split[-1]].x1 + NPC_SPLIT_OVH
    top = P_HALF_Y + R.LICON / 2 + R.NPC_ENC_PLICON
    return [(D.snap(round(x0 / R.GRID) * R.GRID), row.NPC_Y0, D.snap(round(x1 / R.GRID) * R.GRID), top)]


FAMILY = Family("seq", SEQ, [
    cell("ocsel__dfxtp_1", 18, dff, (CLOCK("CLK"), IN("D"), OUT("Q")), function={"Q": "IQ"},
         seq={"ff": ("IQ", "IQN"), "clocked_on": "CLK", "next_state": "D"}),
])
