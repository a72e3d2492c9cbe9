* ocsel__fill_2: filler, 2 site(s); rails, wells and implants only.  Hand-written schematic.
.subckt ocsel__fill_2 VGND VNB VPB VPWR
.ends
