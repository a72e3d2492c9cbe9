"""The row frame every Ocsel cell is drawn in (docs/template.md)."""
from __future__ import annotations

import gdsfactory as gf

from .. import draw as D
from ..tech import LAYER, rules as R, row


def frame(name: str, sites: int, *, wells: str = "logic", body_pins: bool = True) -> gf.Component:
    """Boundary, rails, li1 rails with one mcon per site, nwell, implants.

    wells="logic": nsdm below the well edge, psdm above (n-FETs low, p-FETs high).
    wells="tap":   the opposite (p-tap low, n-tap high).
    """
    if not isinstance(sites, int) or sites < 1:
        raise ValueError(f"{name}: width must be a whole number of sites >= 1, got {sites!r}")
    c = gf.Component(name)
    w = D.snap(sites * row.SITE_W)
    H = row.ROW_H
    D.rect(c, LAYER.areaid_standardc, 0, 0, w, H)
    # rails: met1 and li1 centred on the row edges, mcons once per site
    for net, yc in (("VGND", 0.0), ("VPWR", H)):
        D.rect(c, LAYER.met1, 0, yc - row.RAIL_W / 2, w, yc + row.RAIL_W / 2)
        D.pin(c, net, "met1", 0, yc - row.RAIL_W / 2, w, yc + row.RAIL_W / 2)
        D.rect(c, LAYER.li1, 0, yc - row.LI_RAIL_W / 2, w, yc + row.LI_RAIL_W / 2)
        D.mcon_row(c, yc - R.MCON / 2, [row.SITE_W / 2 + k * row.SITE_W for k in range(sites)])
    D.rect(c, LAYER.nwell, -row.NWELL_OVH, row.NWELL_Y0, w + row.NWELL_OVH, row.NWELL_Y1)
    if wells == "logic":
        D.rect(c, LAYER.nsdm, 0, 0, w, row.IMPLANT_SPLIT)
        D.rect(c, LAYER.psdm, 0, row.IMPLANT_SPLIT, w, H)
    elif wells == "tap":
        D.rect(c, LAYER.nsdm, 0, 0, w, row.TAP_BAND)
        D.rect(c, LAYER.psdm, 0, row.TAP_BAND, w, row.TAP_SPLIT)
        D.rect(c, LAYER.nsdm, 0, row.TAP_SPLIT, w, H - row.TAP_BAND)
        D.rect(c, LAYER.psdm, 0, H - row.TAP_BAND, w, H)
    else:
        raise ValueError(f"{name}: unknown well style {wells!r}")
    if body_pins:
        # VPB on the nwell, VNB on the pwell (pin 122/16, text 64/59)
        D.pin(c, "VPB", "nwell", 0, row.NWELL_Y0, w, H)
        D.pin(c, "VNB", "pwell", 0, 0, w, row.NWELL_Y0)
    return c
