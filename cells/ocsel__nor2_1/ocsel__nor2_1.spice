* ocsel__nor2_1: Y = !(A | B).  Hand-written schematic.
.subckt ocsel__nor2_1 A B VGND VNB VPB VPWR Y
* parallel pull-down
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
* series pull-up: A next to VPWR, B next to Y
XMPA x A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPB Y B x VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
