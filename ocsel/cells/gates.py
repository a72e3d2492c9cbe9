"""Static CMOS gates drawn with the column builder: inv_4, buffers, clock
buffers, NAND2, NOR2 and the tie cells."""
from __future__ import annotations

import gdsfactory as gf

from ..family import IN, LOGIC, OUT, Family, cell
from ..stack import PAD_HALF, Builder, track_x
from ..tech import rules as R

HALF = PAD_HALF     # half height of a gate-contact li1 pad


def _track_pin(b: Builder, name: str, rect, k: int):
    """Widen li1 `rect` so it holds li1 track k, and make it the pin."""
    x = track_x(k)
    r = (min(rect[0], x - R.LI_W / 2), rect[1], max(rect[2], x + R.LI_W / 2), rect[3])
    b.li(*r)
    b.pin(name, r)


def nand2(name: str, sites: int) -> gf.Component:
    b = Builder(name, sites,
                "c:VGND g:A - g:B c:Y",
                "c:VPWR g:A c:Y g:B c:VPWR", wn=0.74, wp=1.0)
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
                "c:Y g:A c:VGND g:B c:Y",
                "c:VPWR g:A - g:B c:Y", wn=0.64, wp=1.0)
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


def _two_stage(name: str, sites: int, fingers: int, w1: tuple, w2: tuple) -> gf.Component:
    """Buffer: a one-finger input inverter (A -> M) and an output inverter of
    `fingers` fingers (M -> X), separated by a diffusion break.  In the
    column plans M is the middle node and Z the output X."""
    n1, p1 = w1
    n2, p2 = w2
    stage2_n = "c:VGND" + " g:M:{} c:Z g:M:{} c:VGND".format(n2, n2) * (fingers // 2)
    stage2_p = "c:VPWR" + " g:M:{} c:Z g:M:{} c:VPWR".format(p2, p2) * (fingers // 2)
    if fingers == 1:
        stage2_n, stage2_p = f"c:VGND g:M:{n2} c:Z", f"c:VPWR g:M:{p2} c:Z"
    b = Builder(name, sites, f"c:VGND g:A:{n1} c:M x " + stage2_n,
                f"c:VPWR g:A:{p1} c:M x " + stage2_p, wn=n2, wp=p2)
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
    ys = [i for i in range(6, ncols, 2) if b.cols[i].n[1] == "Z"]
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


# (wn, wp) of the input and the output stage per drive
BUF = {1: ((0.42, 0.64), (0.74, 1.08)),
       2: ((0.52, 0.80), (0.74, 1.08)),
       4: ((0.74, 1.08), (0.74, 1.08))}
CLKBUF = {2: ((0.42, 0.86), (0.52, 1.08)),
          4: ((0.52, 1.08), (0.52, 1.08))}


def buf(name: str, sites: int, drive: int) -> gf.Component:
    if drive not in BUF:
        raise ValueError(f"buf: drive must be one of {sorted(BUF)}, got {drive!r}")
    w1, w2 = BUF[drive]
    return _two_stage(name, sites, drive, w1, w2)


def clkbuf(name: str, sites: int, drive: int) -> gf.Component:
    """Clock buffer: p/n about 2 in both stages for equal rise and fall."""
    if drive not in CLKBUF:
        raise ValueError(f"clkbuf: drive must be one of {sorted(CLKBUF)}, got {drive!r}")
    w1, w2 = CLKBUF[drive]
    return _two_stage(name, sites, drive, w1, w2)


def inv4(name: str, sites: int) -> gf.Component:
    b = Builder(name, sites,
                "c:VGND g:A c:Y g:A c:VGND g:A c:Y g:A c:VGND",
                "c:VPWR g:A c:Y g:A c:VPWR g:A c:Y g:A c:VPWR", wn=0.74, wp=1.08)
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
        b = Builder(name, sites, "c:VGND g:X c:X", "c:VPWR g:X c:HI", wn=0.42, wp=0.42)
        keep, out, pin = "n", "p", "HI"
    elif level == "lo":
        b = Builder(name, sites, "c:VGND g:X c:LO", "c:VPWR g:X c:X", wn=0.42, wp=0.42)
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
