"""Row core: tap, fill and inverter cells.

The inverters are drawn with the plain column plan of ocsel/draw.py (one
strip plan S G D G S ... for both strips), in named steps that share a small
_Inv context: _inv_plan, _inv_strips, _inv_gates, the npc band, _inv_wire,
_inv_pins.  The tap is the frame and one _tap_column per well; the filler
is the frame alone."""
from __future__ import annotations

from dataclasses import dataclass

import gdsfactory as gf

from .. import draw as D
from ..devices import NFET, PFET, L, plan, plans
from ..family import FILL, IN, LOGIC, OUT, TAP, Family, cell
from ..tech import LAYER, rules as R, row
from .frame import frame

H = row.ROW_H
LI_RAIL_LO = row.LI_RAIL_W / 2          # top of the VGND li1 rail
LI_RAIL_HI = H - row.LI_RAIL_W / 2      # bottom of the VPWR li1 rail


def tap(name: str, sites: int) -> gf.Component:
    """One-site well tap: n-tap to VPWR in the nwell, p-tap to VGND below.
    Steps: the frame (tap wells), the y spans of both taps, _tap_column each."""
    c = frame(name, sites, wells="tap", body_pins=False)
    x0 = D.snap(row.SITE_W / 2 - R.LICON / 2)
    # p-tap: psdm encloses it by IMPLANT_ENC_DIFF, kept NWELL_S_PTAP from the well
    py0 = row.TAP_BAND + R.IMPLANT_ENC_DIFF
    py1 = row.TAP_SPLIT - R.IMPLANT_ENC_DIFF
    # n-tap: nwell encloses it by NWELL_ENC_NTAP, nsdm by IMPLANT_ENC_DIFF
    ny0 = row.NWELL_Y0 + R.NWELL_ENC_NTAP
    ny1 = H - row.TAP_BAND - R.IMPLANT_ENC_DIFF
    assert py1 <= row.NWELL_Y0 - R.NWELL_S_PTAP
    _tap_column(c, x0, py0, py1, "lo")
    _tap_column(c, x0, ny0, ny1, "hi")
    return c


def _tap_column(c: gf.Component, x0: float, y0: float, y1: float, rail: str) -> None:
    """One tap LICON wide at x0 over y0..y1: its diffusion, its licon column,
    and li1 from the licons into the rail below ('lo', VGND) or above ('hi',
    VPWR)."""
    x1 = x0 + R.LICON
    D.rect(c, LAYER.tap, x0, y0, x1, y1)
    l0, l1 = D.licon_column(c, x0, y0, y1, R.TAP_ENC_LICON_1D)
    if rail == "lo":
        D.rect(c, LAYER.li1, x0, 0, x1, l1 + R.LI_ENC_LICON_1D)
    else:
        D.rect(c, LAYER.li1, x0, l0 - R.LI_ENC_LICON_1D, x1, H)


def fill(name: str, sites: int) -> gf.Component:
    """Filler: rails, wells and implants only."""
    return frame(name, sites)


# device plans (ocsel/devices.py): one row per finger, as in the hand schematics;
# inverter sizing per finger chosen by simulation (docs/template.md)
PLANS = plans(
    plan("ocsel__inv_1",
         # name   model  W     L  d    g    s       b
         ("XMN",  NFET,  0.74, L, "Y", "A", "VGND", "VNB"),
         ("XMP",  PFET,  1.08, L, "Y", "A", "VPWR", "VPB")),
    plan("ocsel__inv_2",
         ("XMN0", NFET,  0.74, L, "Y", "A", "VGND", "VNB"),
         ("XMN1", NFET,  0.74, L, "Y", "A", "VGND", "VNB"),
         ("XMP0", PFET,  1.08, L, "Y", "A", "VPWR", "VPB"),
         ("XMP1", PFET,  1.08, L, "Y", "A", "VPWR", "VPB")),
)
INV2_SHIFT = 0.03    # layout choice: inv_2's columns sit this far right of the diffusion edge keep-out


def _fingers(name: str, drive: int) -> tuple:
    """(wn, wp) of an inverter's plan: `drive` n and p fingers, each Y = !A
    between its rail and Y, all of one width per polarity."""
    p = PLANS[name]
    out = []
    for pol, rail in (("n", "VGND"), ("p", "VPWR")):
        rows = p.select(pol)
        bad = [r.name for r in rows if r.g != "A" or r.sd != tuple(sorted(("Y", rail))) or r.l != L]
        if len(rows) != drive or bad:
            raise ValueError(f"{name}: the plan needs {drive} {pol} fingers Y = !A at L {L}"
                             f" (got {[r.name for r in rows]}, not fitting: {bad})")
        out.append(p.width(*(r.name for r in rows)))
    return tuple(out)


@dataclass
class _Inv:
    """What the steps of inv share: the cell, its x plan and the strips."""
    c: gf.Component
    w: float                 # cell width
    cols: D.Columns          # x plan of both strips: S G D G S ...
    ny0: float               # n diffusion y span
    ny1: float
    py0: float               # p diffusion y span
    py1: float
    nl: tuple = ()           # licon y spans of the n and p strips (_inv_strips)
    pl: tuple = ()

    @property
    def n_top(self) -> float:
        """Top of the n strip's li1."""
        return self.nl[1] + R.LI_ENC_LICON_1D

    @property
    def p_bot(self) -> float:
        """Bottom of the p strip's li1."""
        return self.pl[0] - R.LI_ENC_LICON_1D


def inv(name: str, sites: int, drive: int) -> gf.Component:
    """Inverter of `drive` parallel fingers: S G D G S ... sharing the drains.

    Input A on li1 at the first li1 track, output Y on li1 over the drain
    column nearest the second track.  Drawn with the plain column plan of
    ocsel/draw.py (not the Builder) in steps: _inv_plan, _inv_strips,
    _inv_gates, the npc band, _inv_wire, _inv_pins.
    """
    if drive not in (1, 2):
        raise ValueError(f"inv: drive must be 1 or 2 (inv_4 is drawn by gates.inv4), got {drive!r}")
    v = _inv_plan(name, sites, drive)
    _inv_strips(v)
    _inv_gates(v)
    # npc: one band across the cell (see docs/template.md)
    D.rect(v.c, LAYER.npc, 0, row.NPC_Y0, v.w, row.NPC_Y1)
    _inv_wire(v)
    _inv_pins(v)
    return v.c


def _inv_plan(name: str, sites: int, drive: int) -> _Inv:
    """Plan: the finger widths from the device plan, the x plan (inv_2 sits
    INV2_SHIFT right), the frame and the diffusion y spans."""
    wn, wp = _fingers(name, drive)
    plan = "c" + "gc" * drive
    x_off = {1: row.DIFF_EDGE, 2: row.DIFF_EDGE + INV2_SHIFT}[drive]
    c = frame(name, sites)
    w = sites * row.SITE_W
    cols = D.Columns(plan, x_off)
    assert cols.x1 <= w - row.DIFF_EDGE + 1e-9, "inverter does not fit its sites"
    ny0, ny1 = row.NDIFF_Y0, row.NDIFF_Y0 + wn
    py1 = row.PDIFF_Y1
    py0 = py1 - wp
    assert ny1 <= row.NDIFF_Y1_MAX and py0 >= row.PDIFF_Y0_MIN
    return _Inv(c, w, cols, ny0, ny1, py0, py1)


def _inv_strips(v: _Inv) -> None:
    """Place: the n and p diffusion strips, a licon column at every contact."""
    v.nl = D.fet_strip(v.c, v.cols, v.ny0, v.ny1)
    v.pl = D.fet_strip(v.c, v.cols, v.py0, v.py1)


def _inv_gates(v: _Inv) -> None:
    """Wire A: one poly line per finger across both strips, the input contact
    in the gap between the strips on the first li1 track, and its poly pad
    running to the last gate."""
    c = v.c
    g = v.cols.gates()
    for a, b in g:
        D.rect(c, LAYER.poly, a, v.ny0 - R.POLY_EXT_GATE, b, v.py1 + R.POLY_EXT_GATE)
    lc_y0 = D.snap(row.PAD_Y - R.LICON / 2)
    lc_y1 = lc_y0 + R.LICON
    assert lc_y0 >= v.ny1 + R.PLICON_S_DIFF
    assert lc_y1 <= v.py0 - R.PLICON_S_PDIFF
    lx0 = D.snap(row.track(0) - R.LICON / 2)
    D.rect(c, LAYER.licon1, lx0, lc_y0, lx0 + R.LICON, lc_y1)
    # poly pad: 0.05 beside the licon, 0.08 above and below (licon.8 / .8a), so
    # that it keeps POLY_S / 2 from the cell edge (docs/template.md)
    D.rect(c, LAYER.poly, lx0 - R.POLY_ENC_LICON, lc_y0 - R.POLY_ENC_LICON_1D,
           g[-1][1], lc_y1 + R.POLY_ENC_LICON_1D)


def _inv_wire(v: _Inv) -> None:
    """Wire: li1 from the sources into the rails, the drains joined across
    the gap into Y."""
    for i, (a, b) in enumerate(v.cols.contacts()):
        if i % 2 == 0:  # source
            D.rect(v.c, LAYER.li1, a, LI_RAIL_LO - row.LI_RAIL_TIE, b, v.n_top)
            D.rect(v.c, LAYER.li1, a, v.p_bot, b, LI_RAIL_HI + row.LI_RAIL_TIE)
        else:           # drain
            D.rect(v.c, LAYER.li1, a, v.nl[0] - R.LI_ENC_LICON_1D, b, v.pl[1] + R.LI_ENC_LICON_1D)


def _inv_pins(v: _Inv) -> None:
    """Pins: A on an li1 pad over the poly contact (LI_S from the source
    strips), Y on the first drain strip widened over the second li1 track."""
    c = v.c
    pad_y0 = v.n_top + R.LI_S
    pad_y1 = v.p_bot - R.LI_S
    ax = row.track(0)
    half = R.LICON / 2    # li.5's 0.08 is taken above and below
    pad_x0, pad_x1 = D.snap(ax - half), D.snap(ax + half)
    D.rect(c, LAYER.li1, pad_x0, pad_y0, pad_x1, pad_y1)
    D.pin(c, "A", "li1", pad_x0, pad_y0, pad_x1, pad_y1)
    ya, yb = v.cols.contacts()[1]          # the first drain
    yt = row.track(1)
    yx0, yx1 = min(ya, yt - R.LI_W / 2), max(yb, yt + R.LI_W / 2)
    D.rect(c, LAYER.li1, yx0, v.nl[0] - R.LI_ENC_LICON_1D, yx1, v.pl[1] + R.LI_ENC_LICON_1D)
    D.pin(c, "Y", "li1", yx0, pad_y0, yx1, pad_y1)


FAMILY = Family("core", LOGIC, [
    cell("ocsel__tapvpwrvgnd_1", 1, tap, kind=TAP),
    *[cell(f"ocsel__fill_{n}", n, fill, kind=FILL) for n in (1, 2, 4, 8)],
    cell("ocsel__inv_1", 2, inv, (IN("A"), OUT("Y")), params={"drive": 1}, function={"Y": "!A"}),
    cell("ocsel__inv_2", 3, inv, (IN("A"), OUT("Y")), params={"drive": 2}, function={"Y": "!A"}),
])
