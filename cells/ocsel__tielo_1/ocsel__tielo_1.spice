* ocsel__tielo_1: LO = 0.  The n-FET's gate is held high by a diode-connected
* p-FET, not tied to VPWR.  Hand-written schematic.
.subckt ocsel__tielo_1 LO VGND VNB VPB VPWR
XMP x x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN LO x VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
