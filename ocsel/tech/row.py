"""The Ocsel 3.33 um row template: site, rails, tracks, wells, implants.

All y values are in the cell's own frame: VGND rail centred on y=0, VPWR
rail centred on y=ROW_H.  docs/template.md explains each choice.
"""
from . import rules as R

SITE_NAME = "ocsel_site"
SITE_W = 0.48
ROW_H = 3.33

# power rails (met1), centred on the row edges, shared with the mirrored row
RAIL_W = 0.48
LI_RAIL_W = 0.17          # li1 rail under each met1 rail, carries the mcons
LI_RAIL_TIE = 0.01        # a contact strip tied to its rail runs this far into the li1 rail
RAIL_MCON_PITCH = SITE_W  # one mcon per site, centred in the site

# routing tracks: (offset, pitch); li1 and met2 vertical, met1 horizontal
LI1_TRACK = (0.24, 0.48)
MET1_TRACK = (0.185, 0.37)
MET2_TRACK = (0.24, 0.48)
# above met2 (the technology LEF and the block flow): met3 doubles the met1
# pitch, met4 the met2 pitch, met5 runs one per row
MET3_TRACK = (2 * MET1_TRACK[0], 2 * MET1_TRACK[1])    # (0.37, 0.74)
MET4_TRACK = (2 * MET2_TRACK[0], 2 * MET2_TRACK[1])    # (0.48, 0.96)
MET5_TRACK = (ROW_H / 2, ROW_H)                        # (1.665, 3.33)

# wells: nwell covers the upper part, overhangs the cell by NWELL_OVH
NWELL_Y0 = 1.665
NWELL_OVH = 0.19
NWELL_Y1 = ROW_H + NWELL_OVH

# implants split at the well edge, full cell width, so abutting cells merge
IMPLANT_SPLIT = NWELL_Y0
# tap cells: psdm/nsdm swapped in the middle, but a band of the logic cells'
# own implant along the top and bottom edge and the split moved down by one
# implant spacing, so that no implant corner of a tap meets a neighbour's
# opposite implant corner (nsdm.1/.2, psdm.1/.2 in the KLayout deck)
TAP_BAND = R.IMPLANT_W                               # 0.38
TAP_SPLIT = NWELL_Y0 - R.IMPLANT_S - 0.005           # 1.28

# device strips (logic cells): diffusion kept this far from the cell's
# left/right edge so that diff-to-diff across any abutment is DIFF_S
DIFF_EDGE = R.DIFF_S / 2          # 0.135
NDIFF_Y0 = 0.40                   # bottom of n-diff
PDIFF_Y1 = ROW_H - 0.40           # top of p-diff
NDIFF_Y1_MAX = NWELL_Y0 - R.NWELL_S_NDIFF   # 1.325
PDIFF_Y0_MIN = NWELL_Y0 + R.NWELL_ENC_PDIFF  # 1.845

# gate contacts: one row of poly contacts (licon centres) shared by all cells,
# and one npc band across every cell around it, so that abutted cells' npc
# merge into a straight band (npc.1/npc.2 flag any step or gap between them)
PAD_Y = 1.44
NPC_Y0 = PAD_Y - R.LICON / 2 - R.NPC_ENC_PLICON     # 1.255
NPC_Y1 = PAD_Y + R.LICON / 2 + R.NPC_ENC_PLICON     # 1.625

# LSDL reservations (see docs/template.md)
MINDER_M2_Y = 1.665       # centre of the horizontal met2 minder-bias track

# maximum distance of any diffusion to a tap of its own well (LU.2/LU.3)
TAP_MAX_DIST = R.LU_TAP_DIST
# sign-off arrays put a tap before any run of cells that would pass this
SIGNOFF_TAP_RUN = 12.0


def track(n: int, kind: str = "li1") -> float:
    off, pitch = {"li1": LI1_TRACK, "met1": MET1_TRACK, "met2": MET2_TRACK}[kind]
    return round(off + n * pitch, 4)
