"""LSDL latches (docs/lsdl.md): ocsel__lsdlinvm_1, ocsel__lsdlnand2m_1,
ocsel__lsdlinvk_1 and ocsel__lsdlinvmsvt_1 (the one-input minder cell with an
nfet_01v8 tree, for the leakage study: docs/lsdl.md), drawn by one
parameterised generator.

Schematics: cells/<cell>/<cell>.spice.  Devices and gate nets:

    n: XEVAL_* (tree, nfet_01v8_lvt), XFOOT (CLK), XPRED_N (dyn), XHDR (CLK),
       XFB_N (Q_N), XOUT_N (out_b)
    p: XPRE (CLK), minder VPWR-XMIND_B[VBIAS]-mnd-XMIND_G[VGND]-dyn,
       keeper VPWR-XKEEP_F[out_b]-kp-XKEEP_R[VBIAS]-dyn, XPRED_P (dyn),
       XFB_P (Q_N), XCUT (CLK), XOUT_P (out_b)

Column plan of the one-input minder cell (ocsel__lsdlinvm_1, gates in [ ],
x = no device on that strip, so its diffusion breaks there):

    (slot 4 n: one licon at the rail end; the p slot after [CLK] is fp)
    n:  Q_N [out_b] VGND [CLK] hn:1 [x]    x   [x]     dyn  [A]  -     [CLK] VGND [Q_N] hn   [dyn] out_b
    p:  Q_N [out_b] VPWR [CLK] dyn  [VGND] mnd [VBIAS] VPWR [x]  out_b [CLK] -    [Q_N] VPWR [dyn] out_b
                                                                        (fp)

  * the five gates shared by both strips carry the same net on both halves
    (one poly line each): out_b (OUT), CLK (HDR/PRE), CLK (FOOT/CUT), Q_N
    (FB), dyn (PRED);
  * the bias pair has no n partner: the n strip breaks under it, so the
    XMIND_G gate (VGND) takes its contact low in that n gap and runs on li1
    straight into the VGND rail, and the VBIAS contact (template row) rises
    on li1 to a via onto the met2 bias strip at y 1.665;
  * the lvt tree has no p partner: the p strip breaks over it.  The last tree
    gate keeps 0.415 um from the foot (lvtn.3b, S/D direction, in Magic);
    lvtn covers the tree gates with 0.18 um (lvtn.4b) and nothing else;
  * the foot/cut clock contact sits at y 2.035 (over the 0.84 foot), with
    its own npc region; every other contact is in the template row;
  * hn appears twice on the n strip (HDR drain, FB_N/PRED_N node): joined on
    met1 track 1.

The two-input NAND tree adds [B] beside [A] (n only, p break); the keeper
form has the same plan with XKEEP_R [VBIAS] beside dyn and XKEEP_F [out_b]
at the VPWR contact, in place of the minder pair: the VBIAS contact is in the
template row beside dyn and rises on li1 to the met2 strip, the out_b contact
(raised like the minder's VBIAS) rises on li1 to the out_b met1 run.

Wiring: a gate contact sits CG (0.18) from a contact column where an li1
stub runs over its gate to a met1 run, or where that column's li1 is
stretched past the pad (OUT, FB, PRED's right side, the tree beside dyn,
VBIAS beside dyn, the clock header beside dyn; the keeper gate); everywhere
else CG_MIN (0.08: two pads across a contact keep poly.2).  met1: hn 0.555
(track 1), Q_N 0.925 (track 2), dyn 1.25, VBIAS 1.665 (local, under the met2
strip), CLK 2.035 (track 5), out_b 2.775 (track 7).  Diffusion of one island
may change width at a contact column (the taller device's diffusion stops
poly.7 past its gate; the contact holds licons in the shorter height) or in
a series node (the step sits poly.7 in front of the taller gate): the
Builder's STEPPED strip policy.

Device sizes: PLANS (one table per cell, ocsel/devices.py).  The generator
is five steps on a plain Builder: _check (the plan against the parameters),
_place (columns, min_gap, STEPPED), _wire (rail ties and drain joins, then
_contacts, _tracks: the met1 runs over the Builder's taps, _vbias: the met2
strip), _implants, _pins; Builder.finish draws the npc regions of _npc.

Widths: lsdlinvm_1 11 sites, lsdlnand2m_1 12, lsdlinvk_1 12; the complex-output
latches (lsdl2: lsdlaoi21m_1, lsdlnand3m_1, lsdlnand3k_1) 18 each
(docs/lsdl_layout.md says what binds each).
"""
from __future__ import annotations

import math

import gdsfactory as gf

from .. import draw as D
from ..devices import NFET, NFET_LVT, PFET, L, plan, plans
from ..family import BIAS, CLOCK, IN, LSDL, OUT, Family, cell
from ..stack import CG_LI, GATE_L, PAD_HALF, STEPPED, Builder, gate_gap, mid_x, track_x
from ..tech import LAYER, rules as R, row

CG = CG_LI                       # contact to gate: an li1 stub on the gate keeps li.3
CG_MIN = (gate_gap(2) - R.LICON) / 2   # contact to gate elsewhere: two gate pads across a contact keep poly.2
HALF_M = R.MCON / 2

# Device plans (ocsel/devices.py), as the hand schematics cells/<cell>/<cell>.spice
# name them; sizes from python -m ocsel.lsdl.size (docs/lsdl.md).  Footed domino
# front end (XPRE, the tree XEVAL_*, XFOOT), the minder (XMIND_B at VPWR gated
# by VBIAS, XMIND_G at dyn gated by VGND) or the keeper (XKEEP_F at VPWR gated
# by out_b, XKEEP_R at dyn gated by VBIAS), the latch (predriver XPRED_P/N,
# header XHDR, feedback XFB_N, XFB_P through the cut-feedback XCUT) and the
# output driver XOUT_P/N.
# the rows every latch shares: precharge, foot, and the latch and its driver
_PRE = ("XPRE",    PFET,     0.42, L, "dyn",   "CLK",   "VPWR", "VPB")
_FOOT = ("XFOOT",  NFET,     0.84, L, "nf",    "CLK",   "VGND", "VNB")
_LATCH = (
    # name      model     W     L  d        g        s       b
    ("XPRED_P", PFET,     1.08, L, "out_b", "dyn",   "VPWR", "VPB"),
    ("XPRED_N", NFET,     0.64, L, "out_b", "dyn",   "hn",   "VNB"),
    ("XHDR",    NFET,     0.64, L, "hn",    "CLK",   "VGND", "VNB"),
    ("XFB_N",   NFET,     0.42, L, "hn",    "Q_N",   "VGND", "VNB"),
    ("XFB_P",   PFET,     0.42, L, "fp",    "Q_N",   "VPWR", "VPB"),
    ("XCUT",    PFET,     0.42, L, "out_b", "CLK",   "fp",   "VPB"),
    ("XOUT_N",  NFET,     0.74, L, "Q_N",   "out_b", "VGND", "VNB"),
    ("XOUT_P",  PFET,     1.08, L, "Q_N",   "out_b", "VPWR", "VPB"))
_MINDER = (
    ("XMIND_B", PFET,     1.08, L, "mnd",   "VBIAS", "VPWR", "VPB"),
    ("XMIND_G", PFET,     1.08, L, "dyn",   "VGND",  "mnd",  "VPB"))
_KEEPER = (
    ("XKEEP_F", PFET,     0.84, L, "kp",    "out_b", "VPWR", "VPB"),
    ("XKEEP_R", PFET,     0.84, L, "dyn",   "VBIAS", "kp",   "VPB"))


def _latch_plan(name: str, tree: tuple, feedback: tuple):
    """A latch's table: XPRE, its tree (XEVAL_*, dyn at the top, nf at the
    foot), XFOOT, its minder or keeper pair, then the shared latch rows."""
    return plan(name, _PRE, *tree, _FOOT, *feedback, *_LATCH)


PLANS = plans(
    _latch_plan("ocsel__lsdlinvm_1",
                (("XEVAL_A", NFET_LVT, 0.64, L, "dyn", "A", "nf", "VNB"),), _MINDER),
    _latch_plan("ocsel__lsdlnand2m_1",
                (("XEVAL_A", NFET_LVT, 0.84, L, "dyn", "A", "n1", "VNB"),
                 ("XEVAL_B", NFET_LVT, 0.84, L, "n1",  "B", "nf", "VNB")), _MINDER),
    _latch_plan("ocsel__lsdlinvk_1",
                (("XEVAL_A", NFET_LVT, 0.64, L, "dyn", "A", "nf", "VNB"),), _KEEPER),
    # the threshold-flavour pair of ocsel__lsdlinvm_1: the tree is nfet_01v8
    _latch_plan("ocsel__lsdlinvmsvt_1",
                (("XEVAL_A", NFET,     0.64, L, "dyn", "A", "nf", "VNB"),), _MINDER),
)


# The complex-output latches (docs/lsdl_complex.md): two domino front ends,
# each with its own precharge, tree and foot (suffix 1: the A-B tree on dyn1,
# suffix 2: the C tree on dyn2), its own minder or keeper pair, and the NAND
# (out='nand': p in parallel, n in series above the header) or the NOR
# (out='nor': p in series, n in parallel) of dyn1 and dyn2 built into the
# latch's predriver.
def _front(k: int, tree: tuple, fb: tuple) -> tuple:
    """Front end k (1, 2): XPREk, the tree rows (dyn -> dynk, nf -> nfk),
    XFOOTk and the minder or keeper pair (suffix k, mnd/kp -> mndk/kpk)."""
    ren = {"dyn": f"dyn{k}", "nf": f"nf{k}", "mnd": f"mnd{k}", "kp": f"kp{k}"}

    def r(row, suffix=True):
        name, model, w, l_, d, g, s_, bd = row
        return (name + (str(k) if suffix else ""), model, w, l_, ren.get(d, d), g, ren.get(s_, s_), bd)
    return (r(_PRE), *(r(t, False) for t in tree), r(_FOOT), *(r(x) for x in fb))


_TREE_AB = (("XEVAL_A", NFET_LVT, 0.84, L, "dyn", "A", "n1", "VNB"),
            ("XEVAL_B", NFET_LVT, 0.84, L, "n1",  "B", "nf", "VNB"))
_TREE_C = (("XEVAL_C", NFET_LVT, 0.64, L, "dyn", "C", "nf", "VNB"),)
_PRED_NAND = (
    ("XPRED_P1", PFET,     1.08, L, "out_b", "dyn1",  "VPWR", "VPB"),
    ("XPRED_P2", PFET,     1.08, L, "out_b", "dyn2",  "VPWR", "VPB"),
    ("XPRED_N1", NFET,     0.64, L, "out_b", "dyn1",  "pn",   "VNB"),
    ("XPRED_N2", NFET,     0.64, L, "pn",    "dyn2",  "hn",   "VNB"),
    ("XHDR",     NFET,     0.84, L, "hn",    "CLK",   "VGND", "VNB"))
_PRED_NOR = (
    ("XPRED_P1", PFET,     1.08, L, "pp",    "dyn1",  "VPWR", "VPB"),
    ("XPRED_P2", PFET,     1.08, L, "out_b", "dyn2",  "pp",   "VPB"),
    ("XPRED_N1", NFET,     0.64, L, "out_b", "dyn1",  "hn",   "VNB"),
    ("XPRED_N2", NFET,     0.64, L, "out_b", "dyn2",  "hn",   "VNB"),
    ("XHDR",     NFET,     0.64, L, "hn",    "CLK",   "VGND", "VNB"))
# the basic latch's rows after the predriver and header: feedback, cut, driver
_LATCH_TAIL = tuple(r for r in _LATCH if r[0] not in ("XPRED_P", "XPRED_N", "XHDR"))


def _complex_plan(name: str, out: str, feedback: tuple):
    pred = {"nand": _PRED_NAND, "nor": _PRED_NOR}[out]
    return plan(name, *_front(1, _TREE_AB, feedback), *_front(2, _TREE_C, feedback), *pred, *_LATCH_TAIL)


PLANS.update(plans(
    _complex_plan("ocsel__lsdlaoi21m_1", "nand", _MINDER),
    _complex_plan("ocsel__lsdlnand3m_1", "nor", _MINDER),
    _complex_plan("ocsel__lsdlnand3k_1", "nor", _KEEPER),
))

Y_HN = row.track(1, "met1")
Y_QN = row.track(2, "met1")
Y_DYN = 1.25                      # layout choice: the dyn met1 run
Y_VB = row.MINDER_M2_Y
Y_CLK = row.track(5, "met1")
Y_DYN1 = row.track(6, "met1")     # the complex latches' dyn1 run
Y_OUTB = row.track(7, "met1")
Y_LOWPAD = 0.60                   # layout choice: the VGND-gate contact in the n gap
A_BAR_DY = 0.02                   # layout choice: NAND pin A's bar keeps li.3 + this from B's pad


def _plan(tree: str, form: str):
    """Column tokens (n, p) and the index of named columns; every gate names
    its device of the cell's plan (PLANS), which gives its width."""
    # gates of the bias pair, dyn side first: minder dyn-[VGND]-mnd-[VBIAS]-VPWR,
    # keeper dyn-[VBIAS]-kp-[out_b]-VPWR (the switched device at the rail, so
    # its channel charge never reaches dyn; docs/lsdl.md)
    g5, g7 = (("VGND", "XMIND_G"), ("VBIAS", "XMIND_B")) if form == "m" else \
        (("VBIAS", "XKEEP_R"), ("out_b", "XKEEP_F"))
    n = ["c:Q_N", "g:out_b:XOUT_N", "c:VGND", "g:CLK:XHDR", "c:hn:1", "x", "x", "x", "c:dyn"]
    p = ["c:Q_N", "g:out_b:XOUT_P", "c:VPWR", "g:CLK:XPRE", "c:dyn", "g:{}:{}".format(*g5), "-",
         "g:{}:{}".format(*g7), "c:VPWR"]
    idx = {"Q_N": 0, "OUT": 1, "HDR": 3, "dynp": 4, "BG": 5, "VB": 7, "dynn": 8, "tree": []}
    for k, net in enumerate(tree):
        n.append(f"g:{net}:XEVAL_{net}")
        p.append("x")
        idx["tree"].append(len(n) - 1)
        if k < len(tree) - 1:
            n.append("-")
            p.append("x")
    n += ["-", "g:CLK:XFOOT", "c:VGND", "g:Q_N:XFB_N", "c:hn", "g:dyn:XPRED_N", "c:out_b"]
    p += ["c:out_b", "g:CLK:XCUT", "-", "g:Q_N:XFB_P", "c:VPWR", "g:dyn:XPRED_P", "c:out_b"]
    b0 = len(n) - 7
    idx.update({"outbp": b0, "FOOT": b0 + 1, "vg": b0 + 2, "FB": b0 + 3, "hn2": b0 + 4,
                "PRED": b0 + 5, "outb": b0 + 6})
    # the p strip must end on a contact before the break over the tree
    return " ".join(n), " ".join(p), idx


def lsdl(name: str, sites: int, tree: str = "A", form: str = "m", vt: str = "lvt") -> gf.Component:
    """tree: 'A' (one input) or 'AB' (two in series); form 'm' minder, 'k' keeper;
    vt: the tree's threshold flavour, 'lvt' (nfet_01v8_lvt, under lvtn) or 'svt'
    (nfet_01v8: no lvtn; the same plan, so the same footprint as the lvt cell).
    The device sizes are the cell's plan (PLANS[name])."""
    p = _check(name, tree, form, vt)
    b, ix = _place(name, sites, p, tree, form)
    pads = _wire(b, ix, tree, form)
    _implants(b, ix, vt)
    _pins(b, ix, tree, pads)
    return b.finish(npc_extra=_npc(pads, form))


def _check(name: str, tree: str, form: str, vt: str):
    """Plan: the cell's device table, checked against the parameters."""
    if tree not in ("A", "AB") or form not in ("m", "k") or vt not in ("lvt", "svt"):
        raise ValueError(f"lsdl: bad tree {tree!r}, form {form!r} or vt {vt!r}")
    p = PLANS[name]
    evals = [f"XEVAL_{ch}" for ch in tree]
    model = NFET_LVT if vt == "lvt" else NFET
    bad = [d for d in evals if d not in p or p[d].model != model]
    if bad or {r.name for r in p if r.name.startswith("XEVAL_")} != set(evals):
        raise ValueError(f"{name}: tree {tree!r} {vt} needs devices {evals} ({model}) in the plan")
    p.width(*evals)      # one tree width
    return p


def _place(name: str, sites: int, p, tree: str, form: str):
    """Place: the columns with the least gaps the wiring needs (min_gap), on
    islands whose gates differ in width (STEPPED)."""
    nt, pt, ix = _plan(tree, form)
    gaps = {}
    # contact-to-gate gaps that must be CG (an li1 stub or a stretched
    # contact strip passes beside the pad); all others are CG_MIN
    need_l = {2, ix["dynp"], ix["dynn"], ix["hn2"], ix["outb"]}      # slot's gap to its left gate
    need_r = {0, ix["dynn"], ix["vg"]}                                # slot's gap to its right gate
    if form == "k":
        need_r.add(ix["dynp"])     # the keeper's VBIAS stub rises beside the dyn contact
    gaps.update({(i - 1, i): CG for i in need_l})
    gaps.update({(i, i + 1): CG for i in need_r})
    # the VBIAS pad (PAD_OVH past its gate) keeps poly.2 from the bias pair's
    # other gate (keeper: both have a pad in the row)
    gaps[(ix["VB"] - 2, ix["VB"])] = gate_gap(2 if form == "k" else 1)
    for i in ix["tree"][1:]:       # series tree: two pads side by side
        gaps[(i - 2, i)] = gate_gap(2)
    gaps[(ix["FOOT"] - 2, ix["FOOT"])] = R.LVT_SD      # last tree gate to the foot: lvtn.3b
    b = Builder(name, sites, nt, pt, cg=CG_MIN, plan=p, min_gap=gaps, strips=STEPPED)
    return b, ix


def _wire(b: Builder, ix: dict, tree: str, form: str) -> dict:
    """Wire: rail ties, the drain joins (Q_N at the left edge, the output pin;
    out_b at the right edge), then _contacts, _tracks and _vbias.  Returns
    the li1 pads of the contacts the later steps use."""
    b.rails()
    pads = {"jq": b.join(ix["Q_N"])}
    b.join(ix["outb"])
    pads.update(_contacts(b, ix, tree, form))
    _tracks(b, ix, form, pads)
    _vbias(b, form, pads)
    return pads


def _contacts(b: Builder, ix: dict, tree: str, form: str) -> dict:
    """Wire: the gate contacts, in the template row except the VBIAS, tree
    and clock-foot contacts (raised) and the minder's VGND gate (low in the n
    gap, on li1 into the VGND rail).  Returns their li1 pads by name."""
    tw = b.plan.width(*(f"XEVAL_{ch}" for ch in tree))
    yl = row.PAD_Y
    pads = {"out": b.gate_contact(ix["OUT"], yl), "hdr": b.gate_contact(ix["HDR"], yl)}
    # VBIAS contact: licon.14 from the dyn contact's n diffusion beside it
    # (diagonally: dx across the gap, dy above the diffusion's top), licon.9
    # from the bias device's p diffusion above
    pads["vb"] = b.gate_contact(ix["VB"], _clear_y(b, ix["VB"], ix["dynn"], tw))
    pads["fb"] = b.gate_contact(ix["FB"], yl)
    pads["pred"] = b.gate_contact(ix["PRED"], yl)
    pads["foot"] = b.gate_contact(ix["FOOT"], Y_CLK)
    # tree contacts: licon.14 from the tree's n diffusion (0.84 in the
    # NAND tree rises above the template row); the p strip breaks above
    pads["tree"] = [b.gate_contact(i, _tree_y(b, tw)) for i in ix["tree"]]
    if form == "m":
        # VGND gate: contact low in the n gap, centred between the n islands
        pad_bg = _low_contact(b, ix["BG"], ix["BG"] - 1, ix["dynn"], "VGND")
        b.li(pad_bg[0], row.LI_RAIL_W / 2 - row.LI_RAIL_TIE, pad_bg[2], pad_bg[3])
    else:
        pad_bg = b.gate_contact(ix["BG"], yl)
    pads["bg"] = pad_bg
    return pads


def _tree_y(b: Builder, w: float) -> float:
    """Centre height of a tree gate's contact: licon.14 from its own n
    diffusion (width w) below, at least the template row."""
    return max(row.PAD_Y, D.snap(b.yspan("n", w)[1] + R.PLICON_S_DIFF + R.LICON / 2))


def _clear_y(b: Builder, g: int, slot: int, w: float) -> float:
    """Centre height of a gate contact on column g beside contact column
    `slot` (an n diffusion of width w): the template row, or raised until the
    licon keeps licon.14 from that diffusion diagonally (dx across the gap,
    dy above the diffusion's top)."""
    cols, xc = b.cols, b.col_center
    if slot > g:
        dx = cols[slot].x0 - R.DIFF_ENC_LICON - (xc(g) + R.LICON / 2)
    else:
        dx = (xc(g) - R.LICON / 2) - (cols[slot].x1 + R.DIFF_ENC_LICON)
    dy = math.ceil(math.sqrt(max(0, R.PLICON_S_DIFF ** 2 - dx ** 2)) / R.GRID - 1e-9) * R.GRID
    return max(row.PAD_Y, D.snap(b.yspan("n", w)[1] + dy + R.LICON / 2))


def _low_contact(b: Builder, g: int, s0: int, s1: int, what: str, left: bool = False) -> tuple:
    """Gate contact of p-only column g low in the n gap between the n
    contact columns s0 and s1 (licon.14 from both islands), centred in the
    gap (left: as far left as licon.14 lets it) and joined to its gate by a
    poly bridge.  Returns its li1 pad."""
    cols = b.cols
    gx0 = cols[s0].x1 + R.DIFF_ENC_LICON
    gx1 = cols[s1].x0 - R.DIFF_ENC_LICON
    if left:
        xg = D.snap(gx0 + R.PLICON_S_DIFF + R.LICON / 2)
    else:
        xg = D.snap(round((gx0 + gx1) / 2 / R.GRID) * R.GRID)
    if xg - R.LICON / 2 - gx0 < R.PLICON_S_DIFF - 1e-9 or gx1 - xg - R.LICON / 2 < R.PLICON_S_DIFF - 1e-9:
        raise ValueError(f"{b.name}: no room for the {what} gate contact in the n gap")
    return b.gate_contact(g, Y_LOWPAD, xc=xg)


def _tracks(b: Builder, ix: dict, form: str, pads: dict) -> None:
    """Wire: the met1 tracks, each one run over its taps (Builder.tap)."""
    xc = b.col_center
    # hn: n drain of HDR and the FB_N/PRED_N node, met1 track 1
    b.tap("hn", xc(ix["HDR"] + 1), Y_HN)
    b.tap("hn", xc(ix["hn2"]), Y_HN)
    # Q_N: output join and FB gate (stub down over XFB_N), track 2
    b.tap("Q_N", xc(ix["Q_N"]), Y_QN)
    b.tap_pad("Q_N", pads["fb"], Y_QN)
    # dyn: p drain of PRE/bias pair, n drain of the tree, PRED gate
    b.tap("dyn", b.stretch("p", ix["dynp"], Y_DYN), Y_DYN)
    b.tap("dyn", b.stretch("n", ix["dynn"], Y_DYN), Y_DYN)
    b.tap_pad("dyn", pads["pred"], Y_DYN)
    # CLK: both clock contacts sit on track 5
    b.tap_pad("CLK", pads["hdr"], Y_CLK)
    b.tap("CLK", xc(ix["FOOT"]), Y_CLK)
    # out_b: OUT gate (stub up over XOUT_P), CUT drain, the right join, track 7
    b.tap_pad("out_b", pads["out"], Y_OUTB)
    b.tap("out_b", b.stretch("p", ix["outbp"], Y_OUTB), Y_OUTB)
    b.tap("out_b", xc(ix["outb"]), Y_OUTB)
    if form == "k":
        b.tap_pad("out_b", pads["vb"], Y_OUTB)      # XKEEP_F, the rail-side gate
    b.runs()


def _vbias(b: Builder, form: str, pads: dict) -> None:
    """Wire: VBIAS, an li1 stub from its gate contact (minder XMIND_B, keeper
    XKEEP_R) up to an mcon and a via on the met2 strip across the cell, which
    is the VBIAS pin."""
    _vbias_tap(b, pads["vb"] if form == "m" else pads["bg"])
    _vbias_strip(b)


def _vbias_tap(b: Builder, pad) -> None:
    """An li1 stub from a VBIAS gate pad to an mcon and a via onto the strip."""
    c = b.c
    xv = mid_x(b.stub(pad, Y_VB))
    D.rect(c, LAYER.mcon, xv - HALF_M, Y_VB - HALF_M, xv + HALF_M, Y_VB + HALF_M)
    hv = R.VIA / 2
    D.rect(c, LAYER.via, xv - hv, Y_VB - hv, xv + hv, Y_VB + hv)
    D.rect(c, LAYER.met1, xv - hv - R.M1_ENC_VIA_1D, Y_VB - hv - R.M1_ENC_VIA,
           xv + hv + R.M1_ENC_VIA_1D, Y_VB + hv + R.M1_ENC_VIA)
    D.rect(c, LAYER.met2, xv - hv - R.M2_ENC_VIA_1D, Y_VB - hv - R.M2_ENC_VIA,
           xv + hv + R.M2_ENC_VIA_1D, Y_VB + hv + R.M2_ENC_VIA)


def _vbias_strip(b: Builder) -> None:
    """The met2 bias strip across the cell (y row.MINDER_M2_Y), the VBIAS pin."""
    m2 = (0, D.snap(Y_VB - R.M2_W / 2), b.w, D.snap(Y_VB + R.M2_W / 2))
    D.rect(b.c, LAYER.met2, *m2)
    D.pin(b.c, "VBIAS", "met2", *m2)


def _implants(b: Builder, ix: dict, vt: str) -> None:
    """Implants: lvtn over the tree gates only (lvtn.4b enclosure); none for svt."""
    if vt != "lvt":
        return
    _lvtn(b, ix["tree"])


def _lvtn(b: Builder, tree: list) -> None:
    """lvtn over one tree's gates (columns `tree`, one width), lvtn.4b past them."""
    cols = b.cols
    t0, t1 = cols[tree[0]], cols[tree[-1]]
    ty0, ty1 = b.yspan("n", b.plan.width(*(getattr(cols[i], "n")[3] for i in tree)))
    D.rect(b.c, LAYER.lvtn, t0.x0 - R.LVTN_ENC_GATE, ty0 - R.LVTN_ENC_GATE,
           t1.x1 + R.LVTN_ENC_GATE, ty1 + R.LVTN_ENC_GATE)


def _pins(b: Builder, ix: dict, tree: str, pads: dict) -> None:
    """Pins on li1 tracks: Q_N on its join, the tree inputs on their pads,
    CLK on the foot's contact (VBIAS is the met2 strip, drawn by _wire)."""
    tree_pads = pads["tree"]
    _qn_pin(b, pads["jq"])
    if len(tree) == 1:
        b.track_pin(tree[0], tree_pads[0])
    else:
        # B holds the track right of its pad; A rises over the p-strip break
        # and turns right above B's pad to the track between the two gates
        b.track_pin(tree[1], tree_pads[1])
        pa, pb = tree_pads
        yb = D.snap(pb[3] + R.LI_S + A_BAR_DY)
        k = min(t for t in range(b.sites) if track_x(t) - R.LI_W / 2 >= pa[2] - 1e-9)
        bar = (pa[0], yb, D.snap(track_x(k) + R.LI_W / 2), D.snap(yb + R.LI_W))
        b.li(pa[0], pa[1], pa[2], bar[3])
        b.li(*bar)
        b.pin(tree[0], bar)
    b.track_pin("CLK", pads["foot"])


def _qn_pin(b: Builder, jq) -> None:
    """Q_N: the left drain join, its track held in the template row."""
    yl = row.PAD_Y
    b.track_pin("Q_N", (jq[0], D.snap(yl - PAD_HALF), jq[2], D.snap(yl + PAD_HALF)))
    D.rect(b.c, LAYER.li1_pin, *jq)


def _npc(pads: dict, form: str) -> list:
    """npc regions beyond the template band: taller over the clock contact,
    one raised region over the contacts above the template row, and (minder)
    a low one around the VGND-gate contact (Builder.finish draws them)."""
    e = R.NPC_ENC_PLICON
    pad_foot, pad_vb, pad_bg = pads["foot"], pads["vb"], pads["bg"]
    extra = [(D.snap(pad_foot[0] - e), row.NPC_Y0, D.snap(pad_foot[2] + e),
              D.snap(Y_CLK + R.LICON / 2 + e))]
    # contacts above the template row (VBIAS, tree): one raised region over
    # all of them, so that no npc notch is left between them (npc.2)
    hi = [p for p in pads["tree"] + [pad_vb] if p[3] - R.LI_ENC_LICON_1D + e > row.NPC_Y1]
    if hi:
        extra.append((D.snap(min(p[0] for p in hi) - e), row.NPC_Y0, D.snap(max(p[2] for p in hi) + e),
                      D.snap(max(p[3] for p in hi) - R.LI_ENC_LICON_1D + e)))
    if form == "m":
        extra.append((D.snap(pad_bg[0] - e), D.snap(Y_LOWPAD - R.LICON / 2 - e),
                      D.snap(pad_bg[2] + e), D.snap(Y_LOWPAD + R.LICON / 2 + e)))
    return extra


# The LSDL latches' operating bias, one per form: VBIAS = VPWR - delta, the
# minder bias 0.5 V below VPWR, the keeper reference 0.7 V below (two nets in
# a block).  Every view and bench takes it from the cell (Cell.bias): the
# sign-off sim, the Liberty (the cells' seq "bias"), the margin benches
# (docs/lsdl.md, "Keeper order and the operating bias", says why these values).
BIAS_DELTA = {"m": 0.5, "k": 0.7}          # V below VPWR, not a length


def _latch(name: str, sites: int, tree: str, form: str, vt: str = "lvt"):
    """One LSDL latch variant.  Q_N = IQN: IQ is the latch node out_b = f, the
    tree function (dyn = !f).  seq (ocsel/char/specs.py): VBIAS held at VPWR -
    BIAS_DELTA[form] in every run; domino (data change only while CLK is low, a
    rising input is held to the falling CLK edge); recharge (minder form: the
    minder recharges a discharged dynamic node while CLK is high once the tree
    turns off, so a falling input is held to the falling edge too).
    Not in the main Liberty (Yosys' dfflibmap would map flip-flops onto
    them): their kind's own Liberty is lib/ocsel_lsdl__<corner>.lib (make
    lsdl-lib, docs/lsdl_liberty.md)."""
    seq = {"ff": ("IQ", "IQN"), "clocked_on": "CLK", "domino": True,
           "bias": {"VBIAS": -BIAS_DELTA[form]}, "next_state": "&".join(tree)}
    if form == "m":
        seq["recharge"] = True
    return cell(name, sites, lsdl, (*map(IN, tree), CLOCK("CLK"), BIAS("VBIAS"), OUT("Q_N")),
                params={"tree": tree, "form": form, "vt": vt}, function={"Q_N": "IQN"}, seq=seq)


def lsdl2(name: str, sites: int, out: str = "nand", form: str = "m") -> gf.Component:
    """The complex-output latches: two front ends (the A-B tree on dyn1, the C
    tree on dyn2) and the NAND (out='nand') or NOR (out='nor') of the two
    dynamic nodes in the predriver; form 'm' minder, 'k' keeper.  Device
    sizes: PLANS[name].  Column plan and wiring: _plan2 (docs/lsdl_layout.md).
    The same five steps as lsdl: check, place, wire, implants, pins."""
    _check2(name, out, form)
    b, ix = _place2(name, sites, out, form)
    pads = _wire2(b, ix, out, form)
    _lvtn(b, [ix["C"]])
    _lvtn(b, [ix["B"], ix["A"]])
    _pins2(b, ix, pads)
    return b.finish(npc_extra=_npc2(b, ix, pads, form))


def _plan2(out: str, form: str):
    """Column tokens (n, p) of a complex-output latch and the index of named
    columns.  The output driver at the left edge (Q_N join); the second front
    end (bias pair over an n break, the C tree under a p break); the two feet
    under the two precharge devices (one VGND / VPWR column between them);
    the A-B tree (p break); the first bias pair (n break); the feedback,
    header/cut and the predriver pair at the right edge:

        n: Q_N [out_b] VGND [x]  x  [x]  dyn2 [C] -    [CLK] VGND [CLK] -    [B] - [A] dyn1 [x]  x  [x]  hn   [Q_N] VGND [CLK] hn    [dyn2] P26 [dyn1] P28
        p: Q_N [out_b] VPWR [b2] m2 [g2] dyn2 [x] dyn2 [CLK] VPWR [CLK] dyn1 [x] x [x] dyn1 [g1] m1 [b1] VPWR [Q_N] -    [CLK] out_b [dyn2] P26 [dyn1] P28
           OUT_N/P          bias pair 2        EVAL_C FOOT2/PRE2 FOOT1/PRE1 EVAL_B,A   bias pair 1       FB_N/P    HDR/CUT      PRED_*2     PRED_*1

    P26/P28: NAND (n series, p parallel) n '-' / p VPWR, n out_b / p out_b;
    NOR (n parallel, p series) n out_b / p '-', n hn / p VPWR.  The bias
    pairs: minder VPWR-[VBIAS]-mnd-[VGND]-dyn (b = XMIND_B, g = XMIND_G),
    keeper VPWR-[out_b]-kp-[VBIAS]-dyn (b = XKEEP_F, g = XKEEP_R)."""
    if form == "m":
        b2, g2, b1, g1 = ("g:VBIAS:XMIND_B2", "g:VGND:XMIND_G2", "g:VBIAS:XMIND_B1", "g:VGND:XMIND_G1")
    else:
        b2, g2, b1, g1 = ("g:out_b:XKEEP_F2", "g:VBIAS:XKEEP_R2", "g:out_b:XKEEP_F1", "g:VBIAS:XKEEP_R1")
    n = ["c:Q_N", "g:out_b:XOUT_N", "c:VGND", "x", "x", "x", "c:dyn2", "g:C:XEVAL_C", "-", "g:CLK:XFOOT2",
         "c:VGND", "g:CLK:XFOOT1", "-", "g:B:XEVAL_B", "-", "g:A:XEVAL_A", "c:dyn1", "x", "x", "x",
         "c:hn", "g:Q_N:XFB_N", "c:VGND", "g:CLK:XHDR", "c:hn", "g:dyn2:XPRED_N2"]
    p = ["c:Q_N", "g:out_b:XOUT_P", "c:VPWR", b2, "-", g2, "c:dyn2", "x", "c:dyn2", "g:CLK:XPRE2",
         "c:VPWR", "g:CLK:XPRE1", "c:dyn1", "x", "x", "x", "c:dyn1", g1, "-", b1,
         "c:VPWR", "g:Q_N:XFB_P", "-", "g:CLK:XCUT", "c:out_b", "g:dyn2:XPRED_P2"]
    if out == "nand":
        n += ["-", "g:dyn1:XPRED_N1", "c:out_b"]
        p += ["c:VPWR", "g:dyn1:XPRED_P1", "c:out_b"]
    else:
        n += ["c:out_b", "g:dyn1:XPRED_N1", "c:hn"]
        p += ["-", "g:dyn1:XPRED_P1", "c:VPWR"]
    ix = {"Q_N": 0, "OUT": 1, "vs2": 2, "B2": 3, "G2": 5, "dyn2": 6, "C": 7, "pre2": 8, "FOOT2": 9,
          "vs": 10, "FOOT1": 11, "pre1": 12, "B": 13, "A": 15, "dyn1": 16, "G1": 17, "B1": 19,
          "hn": 20, "FB": 21, "vg": 22, "HDR": 23, "hn2": 24, "PRED2": 25, "mid": 26, "PRED1": 27,
          "end": 28}
    return " ".join(n), " ".join(p), ix


def _check2(name: str, out: str, form: str):
    """Plan: the cell's device table, checked against the parameters."""
    if out not in ("nand", "nor") or form not in ("m", "k"):
        raise ValueError(f"lsdl2: bad out {out!r} or form {form!r}")
    p = PLANS[name]
    bad = [d for d in ("XEVAL_A", "XEVAL_B", "XEVAL_C") if d not in p or p[d].model != NFET_LVT]
    if bad:
        raise ValueError(f"{name}: the trees need {bad} ({NFET_LVT}) in the plan")
    p.width("XEVAL_A", "XEVAL_B")      # one A-B tree width
    return p


def _place2(name: str, sites: int, out: str, form: str):
    """Place: the least gaps the wiring needs (min_gap), STEPPED islands.
    CG where an li1 stub or a stretched contact passes beside a gate pad,
    CG_MIN elsewhere; lvtn.3b from each tree to its foot; two facing poly
    pads (the A-B tree; the keeper's bias pair) keep poly.2."""
    nt, pt, ix = _plan2(out, form)
    cg = [(ix["Q_N"], ix["OUT"]), (ix["OUT"], ix["vs2"]),          # Q_N join, the out_b stub
          (ix["dyn2"], ix["C"]),                                     # the dyn2 join beside C's pad
          (ix["FOOT1"], ix["pre1"]),                                 # dyn1 stretched below the p contact
          (ix["A"], ix["dyn1"]),                                     # the dyn1 join beside A's pad
          (ix["B1"], ix["hn"]),                                      # the VBIAS (out_b) stub
          (ix["hn"], ix["FB"]), (ix["FB"], ix["vg"]),                # Q_N stub down over XFB_N
          (ix["hn2"], ix["PRED2"]),                                  # dyn2 stub down over XPRED_N2
          (ix["mid"], ix["PRED1"]), (ix["PRED1"], ix["end"])]        # dyn1 stub up over XPRED_P1
    if form == "m":
        cg.append((ix["vs2"], ix["B2"]))                             # the minder's VBIAS stub
    if out == "nor":
        cg.append((ix["PRED2"], ix["mid"]))                          # out_b stretched through pp
    gaps = {k: CG for k in cg}
    gaps[(ix["C"], ix["FOOT2"])] = R.LVT_SD
    gaps[(ix["FOOT1"], ix["B"])] = R.LVT_SD
    gaps[(ix["B"], ix["A"])] = gate_gap(2)
    # the VBIAS (minder) / out_b (keeper) pad faces the other gate of its pair
    # on the right pair; on the left pair the minder's VBIAS pad does, the
    # keeper's out_b gate has no pad (a poly bar joins it to the driver)
    gaps[(ix["G1"], ix["B1"])] = gate_gap(1)
    if form == "m":
        gaps[(ix["B2"], ix["G2"])] = gate_gap(1)
    else:
        # keeper 1: the VBIAS stub rises from its low contact (as far left
        # as licon.14 lets it) and keeps li.3 from the out_b pad on its right
        gaps[(ix["dyn1"], ix["B1"])] = (R.DIFF_ENC_LICON + R.PLICON_S_DIFF + R.LICON + R.LI_S
                                         + (R.LICON - GATE_L) / 2)
    b = Builder(name, sites, nt, pt, cg=CG_MIN, plan=PLANS[name], min_gap=gaps, strips=STEPPED)
    return b, ix


def _wire2(b: Builder, ix: dict, out: str, form: str) -> dict:
    """Wire: rail ties, the drain joins, the gate contacts, the met1 tracks
    and the VBIAS taps and strip.  Returns the li1 pads the later steps use."""
    b.rails()
    pads = {"jq": b.join(ix["Q_N"])}
    b.join(ix["dyn2"])
    b.join(ix["dyn1"])
    if out == "nand":
        b.join(ix["end"])
    pads.update(_contacts2(b, ix, form))
    _tracks2(b, ix, out, form, pads)
    for pad in pads["vbias"]:
        _vbias_tap(b, pad)
    _vbias_strip(b)
    return pads


def _contacts2(b: Builder, ix: dict, form: str) -> dict:
    """Wire: the gate contacts.  Template row: the driver, feedback and
    predriver gates, C and the pads beside the bias pairs' rail contacts;
    Y_CLK: the three clock columns (over the 0.84 feet and header); raised:
    the A-B tree (licon.14); low in the n gaps: the minders' VGND gates (on
    li1 into the VGND rail) or the keepers' VBIAS gates."""
    yl = row.PAD_Y
    w_ab, w_c = b.plan.width("XEVAL_A", "XEVAL_B"), b.plan.width("XEVAL_C")
    pads = {"out": b.gate_contact(ix["OUT"], yl)}
    pads["c"] = b.gate_contact(ix["C"], _tree_y(b, w_c))
    pads["clk"] = [b.gate_contact(ix[k], Y_CLK) for k in ("FOOT2", "FOOT1")]
    pads["tree"] = [b.gate_contact(ix[k], _tree_y(b, w_ab)) for k in ("B", "A")]
    pads["fb"] = b.gate_contact(ix["FB"], yl)
    # the header (the cut's 1.08 neighbour XPRED_P2 steps out under Y_CLK)
    # and the predriver pads: in the template row, or raised over a 0.84 n
    # device (licon.14); licon.9 keeps them under the 1.08 p diffusion
    pads["hdr"] = b.gate_contact(ix["HDR"], _tree_y(b, b.plan.width("XHDR")))
    pads["pred2"] = b.gate_contact(ix["PRED2"], _tree_y(b, b.plan.width("XPRED_N2")))
    pads["pred1"] = b.gate_contact(ix["PRED1"], _tree_y(b, b.plan.width("XPRED_N1")))
    w1 = b.strips.slot_width(b, "n", ix["hn"], ix["hn"], ix["end"])
    low = [_low_contact(b, ix["G2"], ix["vs2"], ix["dyn2"], "bias pair"),
           _low_contact(b, ix["G1"], ix["dyn1"], ix["hn"], "bias pair", left=form == "k")]
    pads["low"] = low
    pad_b1 = b.gate_contact(ix["B1"], _clear_y(b, ix["B1"], ix["hn"], w1))
    if form == "m":
        w2 = b.strips.slot_width(b, "n", ix["vs2"], ix["Q_N"], ix["vs2"])
        pad_b2 = b.gate_contact(ix["B2"], _clear_y(b, ix["B2"], ix["vs2"], w2))
        for pad in low:          # XMIND_G: VGND gates on li1 into the rail
            b.li(pad[0], row.LI_RAIL_W / 2 - row.LI_RAIL_TIE, pad[2], pad[3])
        pads["vbias"] = [pad_b2, pad_b1]
        pads["keep_f"] = []
    else:
        # XKEEP_F2 (out_b): its gate joins the driver's out_b gate by a poly
        # bar across the rail contacts in the template row
        b.poly_bar([ix["OUT"], ix["B2"]], D.snap(yl - R.POLY_W / 2), D.snap(yl + R.POLY_W / 2))
        pads["vbias"] = low
        pads["keep_f"] = [pad_b1]
    return pads


def _tracks2(b: Builder, ix: dict, out: str, form: str, pads: dict) -> None:
    """Wire: li1 joins and the met1 tracks.  hn 0.555, Q_N 0.925, dyn2 1.25,
    CLK 2.035, dyn1 2.405, out_b 2.775 (VBIAS local at 1.665, under the met2
    strip).  The two p dyn contacts beside each tree's p break join on li1
    over it (dyn2); the precharge's dyn1 contact is stretched down to the
    dyn1 run."""
    xc = b.col_center
    cl = b.contact_li
    # dyn2: the precharge's contact and the joined dyn2 column meet on li1
    # above the C tree (no p diffusion there)
    a, c = cl("p", ix["dyn2"]), cl("p", ix["pre2"])
    b.li(a[0], c[1], c[2], D.snap(c[1] + R.LI_W))
    # the two foot clock pads on one li1 bar (the CLK pin)
    f2, f1 = pads["clk"][:2]
    pads["clkbar"] = b.li(f2[0], f2[1], f1[2], f1[3])
    # hn: header drain, feedback node (and NOR's second predriver source), track 1
    b.tap("hn", b.stretch("n", ix["hn"], Y_HN), Y_HN)
    b.tap("hn", b.stretch("n", ix["hn2"], Y_HN), Y_HN)
    if out == "nor":
        b.tap("hn", b.stretch("n", ix["end"], Y_HN), Y_HN)
    # Q_N: the output join and the feedback gate (stub down over XFB_N), track 2
    b.tap("Q_N", xc(ix["Q_N"]), Y_QN)
    b.tap_pad("Q_N", pads["fb"], Y_QN)
    # dyn2: the joined column and the second predriver gate (stub down)
    b.tap("dyn2", xc(ix["dyn2"]), Y_DYN)
    b.tap_pad("dyn2", pads["pred2"], Y_DYN)
    # CLK: the foot pads' bar and the header/cut pad (stub up), track 5
    b.tap("CLK", mid_x(pads["clk"][0]), Y_CLK)
    b.tap("CLK", mid_x(pads["clk"][1]), Y_CLK)
    b.tap_pad("CLK", pads["hdr"], Y_CLK)
    # dyn1: the precharge's contact (stretched down), the joined column and
    # the first predriver gate (stub up), track 6
    b.tap("dyn1", b.stretch("p", ix["pre1"], Y_DYN1), Y_DYN1)
    b.tap("dyn1", xc(ix["dyn1"]), Y_DYN1)
    b.tap_pad("dyn1", pads["pred1"], Y_DYN1)
    # out_b: the driver gate (stub up), the cut drain, the predriver drains
    # (NAND: the right join; NOR: the n contact stretched up through the
    # p series node), the keepers' switched gates; track 7
    b.tap_pad("out_b", pads["out"], Y_OUTB)
    b.tap("out_b", b.stretch("p", ix["hn2"], Y_OUTB), Y_OUTB)
    if out == "nand":
        b.tap("out_b", xc(ix["end"]), Y_OUTB)
    else:
        b.tap("out_b", b.stretch("n", ix["mid"], Y_OUTB), Y_OUTB)
    for pad in pads["keep_f"]:
        b.tap_pad("out_b", pad, Y_OUTB)
    b.runs()


def _pins2(b: Builder, ix: dict, pads: dict) -> None:
    """Pins on li1 tracks: Q_N on its join, C on its pad (the track right of
    it), B on its pad (the nearest free track), A risen over the p break to
    the next track, CLK on the foot pads' bar."""
    _qn_pin(b, pads["jq"])
    cols = b.cols
    # C: the joined dyn2 column is on its left
    b.track_pin("C", pads["c"], _track_right(b, pads["c"], cols[ix["dyn2"]].x1 + R.LI_S))
    # B holds the track at or left of its pad; A rises above B's pad and
    # turns left to the next track (the joined dyn1 column is on its right)
    pb, pa = pads["tree"]
    kb = max(t for t in range(b.sites) if track_x(t) <= mid_x(pb) + 1e-9)
    b.track_pin("B", pb, kb)
    ka = kb + 1
    yb = D.snap(pb[3] + R.LI_S + A_BAR_DY)
    bar = (min(pa[0], D.snap(track_x(ka) - R.LI_W / 2)), yb,
           max(pa[2], D.snap(track_x(ka) + R.LI_W / 2)), D.snap(yb + R.LI_W))
    if bar[2] > cols[ix["dyn1"]].x0 - R.LI_S + 1e-9:
        raise ValueError(f"{b.name}: no room for pin A's bar")
    b.li(pa[0], pa[1], pa[2], bar[3])
    b.li(*bar)
    b.pin("A", bar)
    b.track_pin("CLK", pads["clkbar"])


def _track_right(b: Builder, pad, x_min: float) -> int:
    """The li1 track nearest to `pad` whose left edge is at least x_min."""
    ok = [t for t in range(b.sites) if track_x(t) - R.LI_W / 2 >= x_min - 1e-9]
    return min(ok, key=lambda t: abs(track_x(t) - mid_x(pad)))


def _npc2(b: Builder, ix: dict, pads: dict, form: str) -> list:
    """npc regions beyond the template band: over the clock pads (one over
    both feet), over the raised A-B pads, and around each low contact."""
    e = R.NPC_ENC_PLICON
    top = D.snap(Y_CLK + R.LICON / 2 + e)
    f2, f1 = pads["clk"]
    extra = [(D.snap(f2[0] - e), row.NPC_Y0, D.snap(f1[2] + e), top)]
    hi = [p for p in pads["tree"] + [pads["c"], pads["hdr"], pads["pred2"], pads["pred1"]]
          + pads["vbias"] + pads["keep_f"]
          if p[3] - R.LI_ENC_LICON_1D + e > row.NPC_Y1 and p[1] > Y_LOWPAD]
    if hi:
        extra.append((D.snap(min(p[0] for p in hi) - e), row.NPC_Y0, D.snap(max(p[2] for p in hi) + e),
                      D.snap(max(p[3] for p in hi) - R.LI_ENC_LICON_1D + e)))
    for pad in pads["low"]:
        extra.append((D.snap(pad[0] - e), D.snap(Y_LOWPAD - R.LICON / 2 - e),
                      D.snap(pad[2] + e), D.snap(Y_LOWPAD + R.LICON / 2 + e)))
    return extra


def dyn_trees(params: dict) -> tuple:
    """The tree function of each dynamic node of a latch with these family
    parameters, in node order: ('A',) or ('A&B',) for the basic latch (node
    dyn), ('A&B', 'C') for the complex-output latches (dyn1, dyn2).  dyn_k
    falls in an evaluate exactly when its function is 1."""
    if "out" in params:
        return ("A&B", "C")
    return ("&".join(params["tree"]),)


# Q_N = !out_b; out_b = NAND(dyn1, dyn2) = f1 | f2 or NOR(dyn1, dyn2) = f1 & f2,
# with f1 = A & B (dyn1 = !f1) and f2 = C (dyn2 = !f2)
COMPLEX_NEXT = {"nand": "(A&B)|C", "nor": "A&B&C"}


# Their operating bias, VBIAS = VPWR - delta: the minder 0.6 V below VPWR, the
# keeper reference 0.7 V below as in the basic keeper latch.  Why not the
# basic minder latch's 0.5 V: out_b falling through the predriver at the
# clock edge couples the dynamic nodes down, and at sf/25C/1.98V the minder at
# 0.5 V refills them only after 17-23 ns (the margin benches count a node
# still below 0.9 VDD 10 ns after the edge as lost); at 0.6 V they are back
# within about 5 ns (sizing record in reports/lsdl_complex.md, python -m
# ocsel.studies.lsdl_complex --size; the same run shows why the NAND form's
# predriver n is 0.64 and not 0.84 um).
COMPLEX_DELTA = {"m": 0.6, "k": 0.7}       # V below VPWR, not a length


def _complex(name: str, sites: int, out: str, form: str):
    """One complex-output latch variant: as _latch, with next_state the NAND
    or NOR of the two trees' dynamic nodes (COMPLEX_NEXT) and the bias of
    COMPLEX_DELTA.  liberty=False: not characterised yet (unmet.toml,
    docs/lsdl_liberty.md: after each clock edge the supply current takes
    about 20 ns to settle, and CLK->Q windows that long are beyond this
    session's characterisation run)."""
    seq = {"ff": ("IQ", "IQN"), "clocked_on": "CLK", "domino": True,
           "bias": {"VBIAS": -COMPLEX_DELTA[form]}, "next_state": COMPLEX_NEXT[out]}
    if form == "m":
        seq["recharge"] = True
    return cell(name, sites, lsdl2, (IN("A"), IN("B"), IN("C"), CLOCK("CLK"), BIAS("VBIAS"), OUT("Q_N")),
                params={"out": out, "form": form}, function={"Q_N": "IQN"}, seq=seq, liberty=False)


FAMILY = Family("lsdl", LSDL, [
    _latch("ocsel__lsdlinvm_1", 11, "A", "m"),
    _latch("ocsel__lsdlnand2m_1", 12, "AB", "m"),
    _latch("ocsel__lsdlinvk_1", 12, "A", "k"),
    # the one-input minder cell with an nfet_01v8 tree: the threshold-flavour
    # pair of ocsel__lsdlinvm_1 for the leakage study (docs/lsdl.md)
    _latch("ocsel__lsdlinvmsvt_1", 11, "A", "m", "svt"),
    # complex-output latches (docs/lsdl_complex.md): NAND form (Q_N = !((A&B)|C)),
    # NOR form (Q_N = !(A&B&C)) with minders, and the NOR form with keepers
    _complex("ocsel__lsdlaoi21m_1", 18, "nand", "m"),
    _complex("ocsel__lsdlnand3m_1", 18, "nor", "m"),
    _complex("ocsel__lsdlnand3k_1", 18, "nor", "k"),
])
