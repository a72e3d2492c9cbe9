"""SKY130 design-rule values used by the Ocsel generators, in um.

Each constant carries the kit's rule name (periphery rules of the SkyWater
SKY130 design manual, as Magic's sky130A.tech and the KLayout deck check
them).  Generators import values from here only; no rule number appears
anywhere else in the package.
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

# latch-up: every diffusion within this distance of a tap of its well
LU_TAP_DIST = 15.0      # LU.2 (n-diff to p-tap) / LU.3 (p-diff to n-tap)

# device bins that both sky130 model sets accept (toolchain notes, sec. 6)
FET_W_MIN = 0.42
FET_L_MIN = 0.15
