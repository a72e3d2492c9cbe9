* Damaged input for the characterizer test: the flop with its output inverter
* bypassed, so Q = !D (the slave node s1 is the pin).  Characterization must refuse it.
.subckt ocsel__dfxtp_1 CLK D VGND VNB VPB VPWR Q
XCKN_N clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCKN_P clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XCKP_N clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCKP_P clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMTG_N m1 clkn D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTG_P m1 clkp D VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMINV_N m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMINV_P m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMFB_N1 mfn m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMFB_N2 m1 clkp mfn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMFB_P1 mfp m2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMFB_P2 m1 clkn mfp VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSTG_N Q clkp m2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSTG_P Q clkn m2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSINV_N s2 Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSINV_P s2 Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSFB_N1 sfn s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSFB_N2 Q clkn sfn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSFB_P1 sfp s2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSFB_P2 Q clkp sfp VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
