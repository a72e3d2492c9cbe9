# Ocsel tap policy (docs/template.md): a checkerboard of well taps, no
# diffusion more than 14 um from a tap of its well (LU.2/LU.3 allow 15 um).
tapcell -distance 14 -tapcell_master "$::env(TAP_CELL_NAME)"
