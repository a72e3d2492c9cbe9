* ocsel__fill_1: filler, 1 site(s); rails, wells and implants only.  Hand-written schematic.
.subckt ocsel__fill_1 VGND VNB VPB VPWR
.ends
