* ocsel__buf_1: X = A, two inverters.  Hand-written schematic.
.subckt ocsel__buf_1 A VGND VNB VPB VPWR X
* input stage mid = !A
XMN1 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 mid A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* output stage X = !mid
XMN2 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMP2 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.08 l=0.15
.ends
