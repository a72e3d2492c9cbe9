* ocsel__buf_2: X = A, output stage of two fingers.  Hand-written schematic.
.subckt ocsel__buf_2 A VGND VNB VPB VPWR X
XMN1 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP1 mid A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.80 l=0.15
XMN2a X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN2b X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMP2a X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.08 l=0.15
XMP2b X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.08 l=0.15
.ends
