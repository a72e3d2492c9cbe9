* ocsel__dfxtp_1: positive-edge D flip-flop, Q = D sampled at the rising CLK.
* Master-slave with transmission gates and clocked-inverter feedback.
* Hand-written schematic (not derived from layout).
.subckt ocsel__dfxtp_1 CLK D VGND VNB VPB VPWR Q
* clock buffering: clkn = !CLK, clkp = CLK (local, sharp edges)
XCKN_N clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCKN_P clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XCKP_N clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCKP_P clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* master: input transmission gate, open while CLK is low
XMTG_N m1 clkn D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTG_P m1 clkp D VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master forward inverter m2 = !m1
XMINV_N m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMINV_P m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master keeper: clocked inverter m1 = !m2, enabled while CLK is high
XMFB_N1 mfn m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMFB_N2 m1 clkp mfn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMFB_P1 mfp m2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMFB_P2 m1 clkn mfp VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave: transmission gate, open while CLK is high
XSTG_N s1 clkp m2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSTG_P s1 clkn m2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave forward inverter s2 = !s1
XSINV_N s2 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSINV_P s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave keeper: clocked inverter s1 = !s2, enabled while CLK is low
XSFB_N1 sfn s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSFB_N2 s1 clkn sfn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSFB_P1 sfp s2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSFB_P2 s1 clkp sfp VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output driver Q = !s1
XQ_N Q s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XQ_P Q s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
