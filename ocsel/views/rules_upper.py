"""SKY130 rule values the technology LEF needs beyond ocsel.tech.rules, in um.

Each constant carries the kit's rule name (SkyWater SKY130 periphery rules,
as $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech checks them; the test
tests/test_40_lef.py compares every value with that file).  The track
choices at the end are Ocsel's own, not kit rules.
"""

# mcon enclosure by li1
LI_ENC_MCON = 0.0         # ct.4    li1 enclosure of mcon (may be zero)

# via2 / met3
VIA2 = 0.20               # via2.1a via2 size
VIA2_S = 0.20             # via2.2  via2 spacing
M2_ENC_VIA2 = 0.040       # via2.4  met2 enclosure of via2
M2_ENC_VIA2_1D = 0.085    # via2.4a met2 enclosure of via2, one direction
M3_ENC_VIA2 = 0.065       # met3.4  met3 enclosure of via2
M3_W = 0.30               # met3.1
M3_S = 0.30               # met3.2
M3_AREA = 0.240           # met3.6

# via3 / met4
VIA3 = 0.20               # via3.1  via3 size
VIA3_S = 0.20             # via3.2  via3 spacing
M3_ENC_VIA3 = 0.060       # via3.4  met3 enclosure of via3
M3_ENC_VIA3_1D = 0.090    # via3.5  met3 enclosure of via3, one direction
M4_ENC_VIA3 = 0.065       # met4.3  met4 enclosure of via3
M4_W = 0.30               # met4.1
M4_S = 0.30               # met4.2
M4_AREA = 0.240           # met4.4a

# via4 / met5
VIA4 = 0.80               # via4.1  via4 size
VIA4_S = 0.80             # via4.2  via4 spacing
M4_ENC_VIA4 = 0.190       # via4.4  met4 enclosure of via4
M5_ENC_VIA4 = 0.310       # met5.3  met5 enclosure of via4
M5_W = 1.60               # met5.1
M5_S = 1.60               # met5.2
M5_AREA = 4.000           # met5.4

# Ocsel routing tracks above met2 (offset, pitch): not kit rules.  met3
# doubles the met1 pitch, met4 the met2 pitch, met5 runs one per row.
MET3_TRACK = (0.37, 0.74)
MET4_TRACK = (0.48, 0.96)
MET5_TRACK = (1.665, 3.33)
