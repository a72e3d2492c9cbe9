"""Ocsel technology: layer map, rules, row template, gdsfactory PDK."""
from functools import partial

import gdsfactory as gf

from . import rules, row
from .layers import LAYER, PIN

_xs = partial(gf.cross_section.cross_section, port_names=("e1", "e2"),
              port_types=("electrical", "electrical"), radius=None, radius_min=None)
xs_li1 = partial(_xs, width=rules.LI_W, layer=LAYER.li1)
xs_met1 = partial(_xs, width=rules.M1_W, layer=LAYER.met1)
xs_met2 = partial(_xs, width=rules.M2_W, layer=LAYER.met2)

PDK = gf.Pdk(name="ocsel_sky130", layers=LAYER,
             cross_sections=dict(xs_li1=xs_li1, xs_met1=xs_met1, xs_met2=xs_met2))
PDK.activate()

__all__ = ["LAYER", "PIN", "rules", "row", "xs_li1", "xs_met1", "xs_met2", "PDK"]
