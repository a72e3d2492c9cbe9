"""Static CMOS gates drawn with the column builder: inv_4, buffers, clock
buffers, NAND2, NOR2 and the tie cells."""
from __future__ import annotations

import gdsfactory as gf

from ..devices import NFET, PFET, L, plan, plans
from ..family import IN, LOGIC, OUT, Family, cell
from ..stack import PAD_HALF, Builder, track_x
from ..tech import rules as R

HALF = PAD_HALF     # half height of a gate-contact li1 pad

# device plans (ocsel/devices.py), one row per device or finger as in the hand
# schematics.  Buffers: input stage (A -> mid) and output stage (mid -> X, one
# row per finger); clock buffers p/n about 2 in both stages for equal rise and fall.
PLANS = plans(
    plan("ocsel__inv_4",
         # name    model  W     L  d    g    s       b
         ("XMN0",  NFET,  0.74, L, "Y", "A", "VGND", "VNB"),
         ("XMN1",  NFET,  0.74, L, "Y", "A", "VGND", "VNB"),
         ("XMN2",  NFET,  0.74, L, "Y", "A", "VGND", "VNB"),
         ("XMN3",  NFET,  0.74, L, "Y", "A", "VGND", "VNB"),
         ("XMP0",  PFET,  1.08, L, "Y", "A", "VPWR", "VPB"),
         ("XMP1",  PFET,  1.08, L, "Y", "A", "VPWR", "VPB"),
         ("XMP2",  PFET,  1.08, L, "Y", "A", "VPWR", "VPB"),
         ("XMP3",  PFET,  1.08, L, "Y", "A", "VPWR", "VPB")),
    plan("ocsel__buf_1",
         ("XMN1",  NFET,  0.42, L, "mid", "A",   "VGND", "VNB"),
         ("XMP1",  PFET,  0.64, L, "mid", "A",   "VPWR", "VPB"),
         ("XMN2",  NFET,  0.74, L, "X",   "mid", "VGND", "VNB"),
         ("XMP2",  PFET,  1.08, L, "X",   "mid", "VPWR", "VPB")),
    plan("ocsel__buf_2",
         ("XMN1",  NFET,  0.52, L, "mid", "A",   "VGND", "VNB"),
         ("XMP1",  PFET,  0.80, L, "mid", "A",   "VPWR", "VPB"),
         ("XMN2a", NFET,  0.74, L, "X",   "mid", "VGND", "VNB"),
         ("XMN2b", NFET,  0.74, L, "X",   "mid", "VGND", "VNB"),
         ("XMP2a", PFET,  1.08, L, "X",   "mid", "VPWR", "VPB"),
         ("XMP2b", PFET,  1.08, L, "X",   "mid", "VPWR", "VPB")),
    plan("ocsel__buf_4",
         ("XMN1",  NFET,  0.74, L, "mid", "A",   "VGND", "VNB"),
         ("XMP1",  PFET,  1.08, L, "mid", "A",   "VPWR", "VPB"),
         ("XMN2a", NFET,  0.74, L, "X",   "mid", "VGND", "VNB"),
         ("XMN2b", NFET,  0.74, L, "X",   "mid", "VGND", "VNB"),
         ("XMN2c", NFET,  0.74, L, "X",   "mid", "VGND", "VNB"),
         ("XMN2d", NFET,  0.74, L, "X",   "mid", "VGND", "VNB"),
         ("XMP2a", PFET,  1.08, L, "X",   "mid", "VPWR", "VPB"),
         ("XMP2b", PFET,  1.08, L, "X",   "mid", "VPWR", "VPB"),
         ("XMP2c", PFET,  1.08, L, "X",   "mid", "VPWR", "VPB"),
         ("XMP2d", PFET,  1.08, L, "X",   "mid", "VPWR", "VPB")),
    plan("ocsel__clkbuf_2",
         ("XMN1",  NFET,  0.42, L, "mid", "A",   "VGND", "VNB"),
         ("XMP1",  PFET,  0.86, L, "mid", "A",   "VPWR", "VPB"),
         ("XMN2a", NFET,  0.52, L, "X",   "mid", "VGND", "VNB"),
         ("XMN2b", NFET,  0.52, L, "X",   "mid", "VGND", "VNB"),
         ("XMP2a", PFET,  1.08, L, "X",   "mid", "VPWR", "VPB"),
         ("XMP2b", PFET,  1.08, L, "X",   "mid", "VPWR", "VPB")),
    plan("ocsel__clkbuf_4",
         ("XMN1",  NFET,  0.52, L, "mid", "A",   "VGND", "VNB"),
         ("XMP1",  PFET,  1.08, L, "mid", "A",   "VPWR", "VPB"),
         ("XMN2a", NFET,  0.52, L, "X",   "mid", "VGND", "VNB"),
         ("XMN2b", NFET,  0.52, L, "X",   "mid", "VGND", "VNB"),
         ("XMN2c", NFET,  0.52, L, "X",   "mid", "VGND", "VNB"),
         ("XMN2d", NFET,  0.52, L, "X",   "mid", "VGND", "VNB"),
         ("XMP2a", PFET,  1.08, L, "X",   "mid", "VPWR", "VPB"),
         ("XMP2b", PFET,  1.08, L, "X",   "mid", "VPWR", "VPB"),
         ("XMP2c", PFET,  1.08, L, "X",   "mid", "VPWR", "VPB"),
         ("XMP2d", PFET,  1.08, L, "X",   "mid", "VPWR", "VPB")),
    # tie cells: the output FET's gate x is held by a diode-connected FET of the other type
    plan("ocsel__tiehi_1",
         ("XMN",   NFET,  0.42, L, "x",  "x", "VGND", "VNB"),
         ("XMP",   PFET,  0.42, L, "HI", "x", "VPWR", "VPB")),
    plan("ocsel__tielo_1",
         ("XMP",   PFET,  0.42, L, "x",  "x", "VPWR", "VPB"),
         ("XMN",   NFET,  0.42, L, "LO", "x", "VGND", "VNB")),
    plan("ocsel__nand2_1",
         ("XMNA",  NFET,  0.74, L, "x", "A", "VGND", "VNB"),
         ("XMNB",  NFET,  0.74, L, "Y", "B", "x",    "VNB"),
         ("XMPA",  PFET,  1.0,  L, "Y", "A", "VPWR", "VPB"),
         ("XMPB",  PFET,  1.0,  L, "Y", "B", "VPWR", "VPB")),
    plan("ocsel__nor2_1",
         ("XMNA",  NFET,  0.64, L, "Y", "A", "VGND", "VNB"),
         ("XMNB",  NFET,  0.64, L, "Y", "B", "VGND", "VNB"),
         ("XMPA",  PFET,  1.0,  L, "x", "A", "VPWR", "VPB"),
         ("XMPB",  PFET,  1.0,  L, "Y", "B", "x",    "VPB")),
)


def _track_pin(b: Builder, name: str, rect, k: int):
    """Widen li1 `rect` so it holds li1 track k, and make it the pin."""
    x = track_x(k)
    r = (min(rect[0], x - R.LI_W / 2), rect[1], max(rect[2], x + R.LI_W / 2), rect[3])
    b.li(*r)
    b.pin(name, r)


def nand2(name: str, sites: int) -> gf.Component:
    b = Builder(name, sites,
                "c:VGND g:A:XMNA - g:B:XMNB c:Y",
                "c:VPWR g:A:XMPA c:Y g:B:XMPB c:VPWR", plan=PLANS[name])
    b.to_rail("n", 0); b.to_rail("p", 0); b.to_rail("p", 4)
    y = b.pad_row()
    a = b.gate_contact(1, y, xc=track_x(0))
    bb = b.gate_contact(3, y, xc=track_x(2))
    b.pin("A", a); b.pin("B", bb)
    # Y: the p drain strip (col 2) runs down over the series node to the n
    # level on li1; one straight met1 joins it to the n drain (col 4)
    n4, p2 = b.contact_li("n", 4), b.contact_li("p", 2)
    xn, xp = b.col_center(4), b.col_center(2)
    yn = round((n4[1] + n4[3]) / 2, 3)
    h = R.MCON / 2
    b.li(p2[0], yn - h, p2[2], p2[3])
    b.mcon(xn, yn); b.mcon(xp, yn)
    e = R.MCON / 2 + R.M1_ENC_MCON_1D
    b.met1(xp - e, yn - h - R.M1_ENC_MCON, xn + e, yn + h + R.M1_ENC_MCON)
    _track_pin(b, "Y", (p2[0], y - HALF, p2[2], y + HALF), 1)
    return b.finish()


def nor2(name: str, sites: int) -> gf.Component:
    """Four sites: B's contact sits on the fourth li1 track, clear of Y's
    li1 join in column 4."""
    b = Builder(name, sites,
                "c:Y g:A:XMNA c:VGND g:B:XMNB c:Y",
                "c:VPWR g:A:XMPA - g:B:XMPB c:Y", plan=PLANS[name])
    b.to_rail("n", 2); b.to_rail("p", 0)
    y = b.pad_row()
    a = b.gate_contact(1, y, xc=track_x(0))
    bb = b.gate_contact(3, y, xc=track_x(3))
    b.pin("A", a); b.pin("B", bb)
    # Y: n and p drains of column 4 joined on li1 (the pin), one straight met1
    # from there to the n drain of column 0
    n0 = b.contact_li("n", 0)
    j = b.join(4)
    x0, x4 = b.col_center(0), b.col_center(4)
    yn = round((n0[1] + n0[3]) / 2, 3)
    b.mcon(x0, yn); b.mcon(x4, yn)
    h = R.MCON / 2 + R.M1_ENC_MCON
    e = R.MCON / 2 + R.M1_ENC_MCON_1D
    b.met1(x0 - e, yn - h, x4 + e, yn + h)
    _track_pin(b, "Y", (j[0], y - HALF, j[2], y + HALF), 2)
    return b.finish()


def _stage2(fingers: list, rail: str) -> str:
    """Output-stage columns of one strip: fingers in pairs sharing the X drain
    (rail X rail X rail ...), or one finger rail X."""
    if len(fingers) == 1:
        return f"c:{rail} g:mid:{fingers[0].name} c:X"
    return f"c:{rail}" + "".join(f" g:mid:{a.name} c:X g:mid:{b.name} c:{rail}"
                                 for a, b in zip(fingers[::2], fingers[1::2]))


def _two_stage(name: str, sites: int, fingers: int) -> gf.Component:
    """Buffer: a one-finger input inverter (A -> mid) and an output inverter of
    `fingers` fingers (mid -> X), separated by a diffusion break; devices from
    the cell's plan (the input stage gated by A, the fingers by mid)."""
    p = PLANS[name]
    cols = {}
    for pol, rail in (("n", "VGND"), ("p", "VPWR")):
        (st1,) = p.select(pol, g="A")
        st2 = p.select(pol, g="mid")
        if len(st2) != fingers:
            raise ValueError(f"{name}: drive {fingers} needs {fingers} {pol} fingers in the plan, "
                             f"got {[r.name for r in st2]}")
        cols[pol] = f"c:{rail} g:A:{st1.name} c:mid x " + _stage2(st2, rail)
    b = Builder(name, sites, cols["n"], cols["p"], plan=p)
    ncols = len(b.cols)
    for i in range(0, ncols, 2):
        for s in ("n", "p"):
            net = getattr(b.cols[i], s)[1]
            if net in ("VGND", "VPWR"):
                b.to_rail(s, i)
    y = b.pad_row()
    a = b.gate_contact(1, y, xc=track_x(0))
    b.pin("A", a)
    # M: stage-1 drains joined, run right to a contact on the first X gate
    b.join(2)
    xg = [i for i in range(5, ncols, 2)]
    xpad = b.gate_contact(5, y, xc=b.col_center(4))
    x2 = b.contact_li("n", 2)
    b.li(x2[0], xpad[1], xpad[2], xpad[3])
    if len(xg) > 1:
        b.poly_bar(xg, y - R.POLY_W / 2, y + R.POLY_W / 2)
    # X: output drains joined, strapped in the gap above the contact row
    ys = [i for i in range(6, ncols, 2) if b.cols[i].n[1] == "X"]
    for i in ys:
        b.join(i)
    if len(ys) > 1:
        s0, s1 = b.contact_li("n", ys[0]), b.contact_li("n", ys[-1])
        _, hi = b.gap()
        b.li(s0[0], hi - R.LI_S - R.LI_W, s1[2], hi - R.LI_S)
    first = b.contact_li("p", ys[0])
    k = min(range(sites), key=lambda t: abs(track_x(t) - b.col_center(ys[0])))
    _track_pin(b, "X", (first[0], y - HALF, first[2], y + HALF), k)
    return b.finish()


def buf(name: str, sites: int, drive: int) -> gf.Component:
    if drive not in (1, 2, 4):
        raise ValueError(f"buf: drive must be one of [1, 2, 4], got {drive!r}")
    return _two_stage(name, sites, drive)


def clkbuf(name: str, sites: int, drive: int) -> gf.Component:
    """Clock buffer: p/n about 2 in both stages for equal rise and fall."""
    if drive not in (2, 4):
        raise ValueError(f"clkbuf: drive must be one of [2, 4], got {drive!r}")
    return _two_stage(name, sites, drive)


def inv4(name: str, sites: int) -> gf.Component:
    b = Builder(name, sites,
                "c:VGND g:A:XMN0 c:Y g:A:XMN1 c:VGND g:A:XMN2 c:Y g:A:XMN3 c:VGND",
                "c:VPWR g:A:XMP0 c:Y g:A:XMP1 c:VPWR g:A:XMP2 c:Y g:A:XMP3 c:VPWR", plan=PLANS[name])
    for i in (0, 4, 8):
        b.to_rail("n", i); b.to_rail("p", i)
    y = b.pad_row()
    a = b.gate_contact(1, y, xc=track_x(0))
    b.pin("A", a)
    b.poly_bar([1, 3, 5, 7], y - R.POLY_W / 2, y + R.POLY_W / 2)
    for i in (2, 6):
        b.join(i)
    s0, s1 = b.contact_li("n", 2), b.contact_li("n", 6)
    b.li(s0[0], y - HALF, s1[2], y + HALF)
    _track_pin(b, "Y", (s0[0], y - HALF, s0[2], y + HALF), 1)
    return b.finish()


def tie(name: str, sites: int, level: str) -> gf.Component:
    """Tie cells: the output FET's gate is held by a diode-connected FET of the
    other type, never tied straight to a rail."""
    if level == "hi":
        b = Builder(name, sites, "c:VGND g:x:XMN c:x", "c:VPWR g:x:XMP c:HI", plan=PLANS[name])
        keep, out, pin = "n", "p", "HI"
    elif level == "lo":
        b = Builder(name, sites, "c:VGND g:x:XMN c:LO", "c:VPWR g:x:XMP c:x", plan=PLANS[name])
        keep, out, pin = "p", "n", "LO"
    else:
        raise ValueError(f"tie: level must be 'hi' or 'lo', got {level!r}")
    b.to_rail("n", 0); b.to_rail("p", 0)
    y = b.pad_row()
    pad = b.gate_contact(1, y, xc=b.col_center(2))
    k = b.contact_li(keep, 2)
    b.li(k[0], min(k[1], pad[1]), k[2], max(k[3], pad[3]))
    o = b.contact_li(out, 2)
    _track_pin(b, pin, o, 1)
    return b.finish()


_A_Y = (IN("A"), OUT("Y"))
_A_X = (IN("A"), OUT("X"))
FAMILY = Family("gates", LOGIC, [
    cell("ocsel__inv_4", 5, inv4, _A_Y, function={"Y": "!A"}),
    *[cell(f"ocsel__buf_{d}", s, buf, _A_X, params={"drive": d}, function={"X": "A"})
      for d, s in ((1, 4), (2, 5), (4, 7))],
    *[cell(f"ocsel__clkbuf_{d}", s, clkbuf, _A_X, params={"drive": d}, function={"X": "A"})
      for d, s in ((2, 5), (4, 7))],
    cell("ocsel__tiehi_1", 2, tie, (OUT("HI"),), params={"level": "hi"}, function={"HI": "1"}),
    cell("ocsel__tielo_1", 2, tie, (OUT("LO"),), params={"level": "lo"}, function={"LO": "0"}),
    cell("ocsel__nand2_1", 3, nand2, (IN("A"), IN("B"), OUT("Y")), function={"Y": "!(A&B)"}),
    cell("ocsel__nor2_1", 4, nor2, (IN("A"), IN("B"), OUT("Y")), function={"Y": "!(A|B)"}),
])
