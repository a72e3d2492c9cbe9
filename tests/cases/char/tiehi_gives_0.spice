* Damaged input for the characterizer test: a "tiehi" whose HI is pulled to 0
* (a tielo wired under the tiehi name).  Characterization must refuse it.
.subckt ocsel__tiehi_1 HI VGND VNB VPB VPWR
XMP x x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN HI x VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
