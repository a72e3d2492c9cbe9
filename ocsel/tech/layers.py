"""SKY130 GDS layer map (kit numbers and names), as gdsfactory LayerEnum."""
import gdsfactory as gf
from gdsfactory.typings import Layer


class LAYER(gf.LayerEnum):
    layout = gf.constant(gf.kcl.layout)

    nwell: Layer = (64, 20)
    nwell_label: Layer = (64, 5)
    nwell_pin: Layer = (64, 16)
    pwell_label: Layer = (64, 59)
    pwell_pin: Layer = (122, 16)
    diff: Layer = (65, 20)
    tap: Layer = (65, 44)
    poly: Layer = (66, 20)
    licon1: Layer = (66, 44)
    li1: Layer = (67, 20)
    li1_pin: Layer = (67, 16)
    li1_label: Layer = (67, 5)
    mcon: Layer = (67, 44)
    met1: Layer = (68, 20)
    met1_pin: Layer = (68, 16)
    met1_label: Layer = (68, 5)
    via: Layer = (68, 44)
    met2: Layer = (69, 20)
    met2_pin: Layer = (69, 16)
    met2_label: Layer = (69, 5)
    nsdm: Layer = (93, 44)
    psdm: Layer = (94, 20)
    npc: Layer = (95, 20)
    hvtp: Layer = (78, 44)
    lvtn: Layer = (125, 44)
    areaid_standardc: Layer = (81, 4)
    prbndry: Layer = (235, 4)


# conductor -> (pin purpose, label purpose)
PIN = {
    "li1": (LAYER.li1_pin, LAYER.li1_label),
    "met1": (LAYER.met1_pin, LAYER.met1_label),
    "met2": (LAYER.met2_pin, LAYER.met2_label),
    "nwell": (LAYER.nwell_pin, LAYER.nwell_label),
    "pwell": (LAYER.pwell_pin, LAYER.pwell_label),
}
