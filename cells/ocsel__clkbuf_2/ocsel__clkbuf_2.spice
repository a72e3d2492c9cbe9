* ocsel__clkbuf_2: clock buffer X = A, p/n near 2 in both stages so that
* rise and fall match.  Hand-written schematic.
.subckt ocsel__clkbuf_2 A VGND VNB VPB VPWR X
XMN1 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 mid A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMN2a X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN2b X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP2a X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.08 l=0.15
XMP2b X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.08 l=0.15
.ends
