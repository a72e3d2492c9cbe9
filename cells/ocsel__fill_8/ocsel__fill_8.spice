* ocsel__fill_8: filler, 8 site(s); rails, wells and implants only.  Hand-written schematic.
.subckt ocsel__fill_8 VGND VNB VPB VPWR
.ends
