* ocsel__tielo_1: constant 0 on LO (test input for the characterizer, hand-written).
* The output is driven by an nfet whose gate is held high by a pfet gated by LO.
.subckt ocsel__tielo_1 LO VGND VNB VPB VPWR
XP hi LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN LO hi VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
