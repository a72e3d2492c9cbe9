"""Static CMOS gates drawn with the column builder: inv_4, buffers, clock
buffers, NAND2, NOR2 and the tie cells.

Each generator is a few named steps on a plain Builder: its plan (the
column tokens, each gate naming its device of PLANS), the rail ties, the
inputs (_input: a gate contact on an li1 track, its pad the pin), the
output's wiring (_nand2_y, _nor2_y, _mid and _x, _inv4_y, _tie_gate), the
pins (the output over the contact row on an li1 track: _row_pin), finish."""
from __future__ import annotations

import gdsfactory as gf

from ..devices import NFET, PFET, L, plan, plans
from ..family import IN, LOGIC, OUT, Family, cell
from ..stack import M1_PAD_HALF, PAD_HALF, Builder, track_x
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


# ---- steps shared by the gates ---------------------------------------------------
def _input(b: Builder, i: int, k: int) -> tuple:
    """Wire: the contact of gate column i in the template row, moved onto li1
    track k (a poly bridge to the gate); its li1 pad is the input pin."""
    return b.gate_contact(i, b.pad_row(), xc=track_x(k))


def _gang(b: Builder, cols) -> None:
    """Wire: the gates of `cols` joined by a poly bar (POLY_W) through the
    template contact row."""
    y = b.pad_row()
    b.poly_bar(cols, y - R.POLY_W / 2, y + R.POLY_W / 2)


def _bridge(b: Builder, net: str, xs, y: float) -> None:
    """Wire: mcons at (x, y) for x in xs, joined by one straight met1 as
    tall as their pads."""
    for x in xs:
        b.tap(net, x, y)
    b.run(net, half=M1_PAD_HALF)


def _row_pin(b: Builder, name: str, rect, k: int | None = None) -> None:
    """Pin: li1 across the x extent of `rect` over the template contact row,
    widened to li1 track k (default: the nearest)."""
    y = b.pad_row()
    b.track_pin(name, (rect[0], y - HALF, rect[2], y + HALF), k)


# ---- NAND2, NOR2 -------------------------------------------------------------------
def nand2(name: str, sites: int) -> gf.Component:
    """Steps: the plan (the Builder), rail ties, the inputs A and B on li1
    tracks 0 and 2, _nand2_y, the pins."""
    b = Builder(name, sites,
                "c:VGND g:A:XMNA - g:B:XMNB c:Y",
                "c:VPWR g:A:XMPA c:Y g:B:XMPB c:VPWR", plan=PLANS[name])
    b.to_rail("n", 0); b.to_rail("p", 0); b.to_rail("p", 4)
    a, bb = _input(b, 1, 0), _input(b, 3, 2)
    _nand2_y(b)
    b.pin("A", a); b.pin("B", bb)
    _row_pin(b, "Y", b.contact_li("p", 2), 1)
    return b.finish()


def _nand2_y(b: Builder) -> None:
    """Wire Y: the p drain strip (col 2) runs down over the series node to the
    n level on li1; one straight met1 joins it to the n drain (col 4)."""
    n4, p2 = b.contact_li("n", 4), b.contact_li("p", 2)
    yn = round((n4[1] + n4[3]) / 2, 3)
    b.li(p2[0], yn - R.MCON / 2, p2[2], p2[3])
    _bridge(b, "Y", (b.col_center(4), b.col_center(2)), yn)


def nor2(name: str, sites: int) -> gf.Component:
    """Four sites: B's contact sits on the fourth li1 track, clear of Y's
    li1 join in column 4.  Steps: the plan (the Builder), rail ties, the
    inputs A and B on li1 tracks 0 and 3, _nor2_y, the pins."""
    b = Builder(name, sites,
                "c:Y g:A:XMNA c:VGND g:B:XMNB c:Y",
                "c:VPWR g:A:XMPA - g:B:XMPB c:Y", plan=PLANS[name])
    b.to_rail("n", 2); b.to_rail("p", 0)
    a, bb = _input(b, 1, 0), _input(b, 3, 3)
    j = _nor2_y(b)
    b.pin("A", a); b.pin("B", bb)
    _row_pin(b, "Y", j, 2)
    return b.finish()


def _nor2_y(b: Builder) -> tuple:
    """Wire Y: n and p drains of column 4 joined on li1 (the pin), one
    straight met1 from there to the n drain of column 0.  Returns the join."""
    n0 = b.contact_li("n", 0)
    j = b.join(4)
    yn = round((n0[1] + n0[3]) / 2, 3)
    _bridge(b, "Y", (b.col_center(0), b.col_center(4)), yn)
    return j


# ---- buffers -----------------------------------------------------------------------
def _stage2(fingers: list, rail: str) -> str:
    """Output-stage columns of one strip: fingers in pairs sharing the X drain
    (rail X rail X rail ...), or one finger rail X."""
    if len(fingers) == 1:
        return f"c:{rail} g:mid:{fingers[0].name} c:X"
    return f"c:{rail}" + "".join(f" g:mid:{a.name} c:X g:mid:{b.name} c:{rail}"
                                 for a, b in zip(fingers[::2], fingers[1::2]))


def _two_stage(name: str, sites: int, fingers: int) -> gf.Component:
    """Buffer: a one-finger input inverter (A -> mid) and an output inverter of
    `fingers` fingers (mid -> X), separated by a diffusion break.  Steps:
    _two_stage_plan, rail ties, the input A on li1 track 0, _mid, _x, the pins."""
    b = _two_stage_plan(name, sites, fingers)
    b.rails()
    a = _input(b, 1, 0)
    _mid(b)
    x = _x(b)
    b.pin("A", a)
    _row_pin(b, "X", b.contact_li("p", x))
    return b.finish()


def _two_stage_plan(name: str, sites: int, fingers: int) -> Builder:
    """Plan: the columns of both stages from the cell's device plan (the input
    stage gated by A, the fingers by mid), and the Builder."""
    p = PLANS[name]
    cols = {}
    for pol, rail in (("n", "VGND"), ("p", "VPWR")):
        (st1,) = p.select(pol, g="A")
        st2 = p.select(pol, g="mid")
        if len(st2) != fingers:
            raise ValueError(f"{name}: drive {fingers} needs {fingers} {pol} fingers in the plan, "
                             f"got {[r.name for r in st2]}")
        cols[pol] = f"c:{rail} g:A:{st1.name} c:mid x " + _stage2(st2, rail)
    return Builder(name, sites, cols["n"], cols["p"], plan=p)


def _mid(b: Builder) -> None:
    """Wire mid: the stage-1 drains joined (column 2) and run right on li1 to
    a contact on the first output gate (over column 4); the output gates
    ganged by a poly bar."""
    b.join(2)
    xpad = b.gate_contact(5, b.pad_row(), xc=b.col_center(4))
    x2 = b.contact_li("n", 2)
    b.li(x2[0], xpad[1], xpad[2], xpad[3])
    xg = list(range(5, len(b.cols), 2))
    if len(xg) > 1:
        _gang(b, xg)


def _x(b: Builder) -> int:
    """Wire X: the output drains joined, strapped on li1 in the gap above the
    contact row.  Returns the first X column (the pin's)."""
    ys = [i for i in range(6, len(b.cols), 2) if b.cols[i].n[1] == "X"]
    for i in ys:
        b.join(i)
    if len(ys) > 1:
        s0, s1 = b.contact_li("n", ys[0]), b.contact_li("n", ys[-1])
        _, hi = b.gap()
        b.li(s0[0], hi - R.LI_S - R.LI_W, s1[2], hi - R.LI_S)
    return ys[0]


def buf(name: str, sites: int, drive: int) -> gf.Component:
    if drive not in (1, 2, 4):
        raise ValueError(f"buf: drive must be one of [1, 2, 4], got {drive!r}")
    return _two_stage(name, sites, drive)


def clkbuf(name: str, sites: int, drive: int) -> gf.Component:
    """Clock buffer: p/n about 2 in both stages for equal rise and fall."""
    if drive not in (2, 4):
        raise ValueError(f"clkbuf: drive must be one of [2, 4], got {drive!r}")
    return _two_stage(name, sites, drive)


# ---- inv_4, ties -------------------------------------------------------------------
def inv4(name: str, sites: int) -> gf.Component:
    """Four fingers sharing two drains.  Steps: the plan (the Builder), rail
    ties, the input A on li1 track 0 with the four gates ganged, _inv4_y,
    the pins."""
    b = Builder(name, sites,
                "c:VGND g:A:XMN0 c:Y g:A:XMN1 c:VGND g:A:XMN2 c:Y g:A:XMN3 c:VGND",
                "c:VPWR g:A:XMP0 c:Y g:A:XMP1 c:VPWR g:A:XMP2 c:Y g:A:XMP3 c:VPWR", plan=PLANS[name])
    b.rails()
    a = _input(b, 1, 0)
    _gang(b, [1, 3, 5, 7])
    y = _inv4_y(b)
    b.pin("A", a)
    _row_pin(b, "Y", y, 1)
    return b.finish()


def _inv4_y(b: Builder) -> tuple:
    """Wire Y: both drain pairs (columns 2, 6) joined, and strapped on li1
    through the contact row.  Returns the first drain's n contact."""
    for i in (2, 6):
        b.join(i)
    s0, s1 = b.contact_li("n", 2), b.contact_li("n", 6)
    y = b.pad_row()
    b.li(s0[0], y - HALF, s1[2], y + HALF)
    return s0


def tie(name: str, sites: int, level: str) -> gf.Component:
    """Tie cells: the output FET's gate is held by a diode-connected FET of the
    other type, never tied straight to a rail.  Steps: the plan (the Builder),
    rail ties, _tie_gate, the output pin on li1 track 1."""
    if level == "hi":
        b = Builder(name, sites, "c:VGND g:x:XMN c:x", "c:VPWR g:x:XMP c:HI", plan=PLANS[name])
        keep, out, pin = "n", "p", "HI"
    elif level == "lo":
        b = Builder(name, sites, "c:VGND g:x:XMN c:LO", "c:VPWR g:x:XMP c:x", plan=PLANS[name])
        keep, out, pin = "p", "n", "LO"
    else:
        raise ValueError(f"tie: level must be 'hi' or 'lo', got {level!r}")
    b.rails()
    _tie_gate(b, keep)
    b.track_pin(pin, b.contact_li(out, 2), 1)
    return b.finish()


def _tie_gate(b: Builder, keep: str) -> None:
    """Wire x: the gate's contact over column 2, where the diode-connected
    FET's drain (strip `keep`) stretches on li1 over the pad."""
    pad = b.gate_contact(1, b.pad_row(), xc=b.col_center(2))
    k = b.contact_li(keep, 2)
    b.li(k[0], min(k[1], pad[1]), k[2], max(k[3], pad[3]))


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
