* ocsel__tiehi_1: constant 1 on HI (test input for the characterizer, hand-written).
* The output is driven by a pfet whose gate is held low by an nfet gated by HI
* itself, so no gate connects straight to a rail.
.subckt ocsel__tiehi_1 HI VGND VNB VPB VPWR
XN lo HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP HI lo VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends
