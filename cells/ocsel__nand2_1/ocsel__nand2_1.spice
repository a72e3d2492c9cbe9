* ocsel__nand2_1: Y = !(A & B).  Hand-written schematic.
.subckt ocsel__nand2_1 A B VGND VNB VPB VPWR Y
* series pull-down: A next to VGND, B next to Y
XMNA x A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMNB Y B x VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
* parallel pull-up
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
