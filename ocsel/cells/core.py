"""Row core: tap, fill and inverter cells."""
from __future__ import annotations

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
    """One-site well tap: n-tap to VPWR in the nwell, p-tap to VGND below."""
    c = frame(name, sites, wells="tap", body_pins=False)
    x0 = D.snap(row.SITE_W / 2 - R.LICON / 2)
    x1 = x0 + R.LICON
    # p-tap: psdm encloses it by IMPLANT_ENC_DIFF, kept NWELL_S_PTAP from the well
    py0 = row.TAP_BAND + R.IMPLANT_ENC_DIFF
    py1 = row.TAP_SPLIT - R.IMPLANT_ENC_DIFF
    # n-tap: nwell encloses it by NWELL_ENC_NTAP, nsdm by IMPLANT_ENC_DIFF
    ny0 = row.NWELL_Y0 + R.NWELL_ENC_NTAP
    ny1 = H - row.TAP_BAND - R.IMPLANT_ENC_DIFF
    assert py1 <= row.NWELL_Y0 - R.NWELL_S_PTAP
    for layer, y0, y1, to_rail in ((LAYER.tap, py0, py1, "lo"), (LAYER.tap, ny0, ny1, "hi")):
        D.rect(c, layer, x0, y0, x1, y1)
        l0, l1 = D.licon_column(c, x0, y0, y1, R.TAP_ENC_LICON_1D)
        if to_rail == "lo":
            D.rect(c, LAYER.li1, x0, 0, x1, l1 + R.LI_ENC_LICON_1D)
        else:
            D.rect(c, LAYER.li1, x0, l0 - R.LI_ENC_LICON_1D, x1, H)
    return c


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


def inv(name: str, sites: int, drive: int) -> gf.Component:
    """Inverter of `drive` parallel fingers: S G D G S ... sharing the drains.

    Input A on li1 at the first li1 track, output Y on li1 over the drain
    column nearest the second track.
    """
    if drive not in (1, 2):
        raise ValueError(f"inv: drive must be 1 or 2 (inv_4 is drawn by gates.inv4), got {drive!r}")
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
    nl0, nl1 = D.fet_strip(c, cols, ny0, ny1)
    pl0, pl1 = D.fet_strip(c, cols, py0, py1)
    # gates: one poly line per finger across both strips
    g = cols.gates()
    for a, b in g:
        D.rect(c, LAYER.poly, a, ny0 - R.POLY_EXT_GATE, b, py1 + R.POLY_EXT_GATE)
    # input contact in the gap between the strips, on the first li1 track
    lc_y0 = D.snap(row.PAD_Y - R.LICON / 2)
    lc_y1 = lc_y0 + R.LICON
    assert lc_y0 >= ny1 + R.PLICON_S_DIFF
    assert lc_y1 <= py0 - R.PLICON_S_PDIFF
    ax = row.track(0)
    lx0 = D.snap(ax - R.LICON / 2)
    D.rect(c, LAYER.licon1, lx0, lc_y0, lx0 + R.LICON, lc_y1)
    # poly pad: 0.05 beside the licon, 0.08 above and below (licon.8 / .8a), so
    # that it keeps POLY_S / 2 from the cell edge (docs/template.md)
    D.rect(c, LAYER.poly, lx0 - R.POLY_ENC_LICON, lc_y0 - R.POLY_ENC_LICON_1D,
           g[-1][1], lc_y1 + R.POLY_ENC_LICON_1D)
    # npc: one band across the cell (see docs/template.md)
    D.rect(c, LAYER.npc, 0, row.NPC_Y0, w, row.NPC_Y1)
    # li1: sources to the rails, drains joined into Y
    conts = cols.contacts()
    n_top = nl1 + R.LI_ENC_LICON_1D
    p_bot = pl0 - R.LI_ENC_LICON_1D
    for i, (a, b) in enumerate(conts):
        if i % 2 == 0:  # source
            D.rect(c, LAYER.li1, a, LI_RAIL_LO - row.LI_RAIL_TIE, b, n_top)
            D.rect(c, LAYER.li1, a, p_bot, b, LI_RAIL_HI + row.LI_RAIL_TIE)
        else:           # drain
            D.rect(c, LAYER.li1, a, nl0 - R.LI_ENC_LICON_1D, b, pl1 + R.LI_ENC_LICON_1D)
    drains = [ab for i, ab in enumerate(conts) if i % 2 == 1]
    # A pad (li1) over the poly contact, spaced LI_S from the source strips
    pad_y0 = n_top + R.LI_S
    pad_y1 = p_bot - R.LI_S
    half = R.LICON / 2    # li.5's 0.08 is taken above and below
    pad_x0, pad_x1 = D.snap(ax - half), D.snap(ax + half)
    D.rect(c, LAYER.li1, pad_x0, pad_y0, pad_x1, pad_y1)
    D.pin(c, "A", "li1", pad_x0, pad_y0, pad_x1, pad_y1)
    # Y pin: the first drain strip, widened to cover the li1 track it sits on
    ya, yb = drains[0]
    yt = row.track(1)
    yx0, yx1 = min(ya, yt - R.LI_W / 2), max(yb, yt + R.LI_W / 2)
    D.rect(c, LAYER.li1, yx0, nl0 - R.LI_ENC_LICON_1D, yx1, pl1 + R.LI_ENC_LICON_1D)
    D.pin(c, "Y", "li1", yx0, pad_y0, yx1, pad_y1)
    return c


FAMILY = Family("core", LOGIC, [
    cell("ocsel__tapvpwrvgnd_1", 1, tap, kind=TAP),
    *[cell(f"ocsel__fill_{n}", n, fill, kind=FILL) for n in (1, 2, 4, 8)],
    cell("ocsel__inv_1", 2, inv, (IN("A"), OUT("Y")), params={"drive": 1}, function={"Y": "!A"}),
    cell("ocsel__inv_2", 3, inv, (IN("A"), OUT("Y")), params={"drive": 2}, function={"Y": "!A"}),
])
