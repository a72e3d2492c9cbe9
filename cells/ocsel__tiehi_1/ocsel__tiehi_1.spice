* ocsel__tiehi_1: HI = 1.  The p-FET's gate is held low by a diode-connected
* n-FET, not tied to VGND.  Hand-written schematic.
.subckt ocsel__tiehi_1 HI VGND VNB VPB VPWR
XMN x x VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP HI x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
