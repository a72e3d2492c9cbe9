"""SKY130 design-rule values used by Ocsel, in um: the one rule table.

Each constant carries the kit's rule name (periphery rules of the SkyWater
SKY130 design manual, as Magic's sky130A.tech and the KLayout deck check
them).  The generators (ocsel/cells, ocsel/stack.py, ocsel/draw.py) and the
LEF writers (ocsel/views) import values from here only; no rule number
appears anywhere else in the package (tests/test_02_rules.py greps for
strays).  Ocsel's own layout choices (row, tracks, pad rows) are in
ocsel/tech/row.py, not here.
"""

GRID = 0.005            # manufacturing grid (x.1 / offgrid check)

# diffusion and tap
DIFF_W = 0.15           # difftap.1  min diff/tap width
DIFF_S = 0.27           # difftap.3  diff/tap spacing
NWELL_ENC_PDIFF = 0.18  # difftap.8  nwell enclosure of p-diff
NWELL_S_NDIFF = 0.34    # difftap.9  n-diff spacing to nwell
NWELL_ENC_NTAP = 0.18   # difftap.10 nwell enclosure of n-tap
NWELL_S_PTAP = 0.13     # difftap.11 p-tap spacing to nwell

# poly
POLY_W = 0.15           # poly.1a
POLY_S = 0.21           # poly.2
POLY_S_DIFF = 0.075     # poly.4   poly (field) spacing to diff
POLY_EXT_GATE = 0.13    # poly.8   poly extension past diff (end cap)
DIFF_EXT_GATE = 0.25    # poly.7   diff extension past gate

# local interconnect contact
LICON = 0.17            # licon.1  contact size
LICON_S = 0.17          # licon.2
DIFF_ENC_LICON = 0.04   # licon.5a
DIFF_ENC_LICON_1D = 0.06  # licon.5c  in one direction
TAP_ENC_LICON_1D = 0.12   # licon.7   in one direction
POLY_ENC_LICON = 0.05   # licon.8
POLY_ENC_LICON_1D = 0.08  # licon.8a  in one direction
LICON_S_GATE = 0.055    # licon.11 diff contact to gate
PLICON_S_DIFF = 0.19    # licon.14 poly contact to diff
NPC_ENC_PLICON = 0.10   # licon.15 npc enclosure of poly contact
NPC_W = 0.27           # npc.1
NPC_S = 0.27           # npc.2
PLICON_S_PDIFF = 0.235  # licon.9 + psd.5a (Magic) poly contact to p-diff

# li1
LI_W = 0.17             # li.1
LI_S = 0.17             # li.3
LI_ENC_LICON_1D = 0.08  # li.5     in one direction
LI_AREA = 0.0561        # li.6

# mcon / met1
MCON = 0.17             # ct.1
MCON_S = 0.19           # ct.2
M1_W = 0.14             # m1.1
M1_S = 0.14             # m1.2
M1_ENC_MCON = 0.03      # m1.4
M1_ENC_MCON_1D = 0.06   # m1.5
M1_AREA = 0.083         # m1.6

# via / met2
VIA = 0.15              # via.1a
VIA_S = 0.17            # via.2
M1_ENC_VIA = 0.055      # via.4a
M1_ENC_VIA_1D = 0.085   # via.5a
M2_W = 0.14             # m2.1
M2_S = 0.14             # m2.2
M2_ENC_VIA = 0.055      # m2.4
M2_ENC_VIA_1D = 0.085   # m2.5
M2_AREA = 0.0676        # m2.6

# wells and implants
NWELL_W = 0.84          # nwell.1
NWELL_S = 1.27          # nwell.2a
IMPLANT_W = 0.38        # nsd.1 / psd.1
IMPLANT_S = 0.38        # nsd.2 / psd.2
IMPLANT_ENC_DIFF = 0.125  # nsd.5a / psd.5a
LVTN_W = 0.38           # lvtn.1a
LVTN_ENC_GATE = 0.18    # lvtn.4b
LVT_SD = 0.415          # lvtn.3b  lvt FET to other FET in the S/D direction (Magic)

# mcon enclosure by li1 (the technology LEF's L1M1 via)
LI_ENC_MCON = 0.0       # ct.4     li1 enclosure of mcon (may be zero)

# via2..via4 / met3..met5: only the technology LEF uses these (ocsel.views.techlef;
# tests/test_40_lef.py compares each with the kit's Magic tech file)
VIA2 = 0.20             # via2.1a  via2 size
VIA2_S = 0.20           # via2.2   via2 spacing
M2_ENC_VIA2 = 0.040     # via2.4   met2 enclosure of via2
M2_ENC_VIA2_1D = 0.085  # via2.4a  met2 enclosure of via2, one direction
M3_ENC_VIA2 = 0.065     # met3.4   met3 enclosure of via2
M3_W = 0.30             # met3.1
M3_S = 0.30             # met3.2
M3_AREA = 0.240         # met3.6
VIA3 = 0.20             # via3.1   via3 size
VIA3_S = 0.20           # via3.2   via3 spacing
M3_ENC_VIA3 = 0.060     # via3.4   met3 enclosure of via3
M3_ENC_VIA3_1D = 0.090  # via3.5   met3 enclosure of via3, one direction
M4_ENC_VIA3 = 0.065     # met4.3   met4 enclosure of via3
M4_W = 0.30             # met4.1
M4_S = 0.30             # met4.2
M4_AREA = 0.240         # met4.4a
VIA4 = 0.80             # via4.1   via4 size
VIA4_S = 0.80           # via4.2   via4 spacing
M4_ENC_VIA4 = 0.190     # via4.4   met4 enclosure of via4
M5_ENC_VIA4 = 0.310     # met5.3   met5 enclosure of via4
M5_W = 1.60             # met5.1
M5_S = 1.60             # met5.2
M5_AREA = 4.000         # met5.4

# latch-up: every diffusion within this distance of a tap of its well
LU_TAP_DIST = 15.0      # LU.2 (n-diff to p-tap) / LU.3 (p-diff to n-tap)

# device bins that both sky130 model sets accept (toolchain notes, sec. 6)
FET_W_MIN = 0.42
FET_L_MIN = 0.15
