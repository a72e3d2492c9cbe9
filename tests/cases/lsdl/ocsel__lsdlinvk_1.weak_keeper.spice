* DAMAGED on purpose (tests/test_87_lsdl_margins.py):
* keeper drawn at W 0.42 / L 20 (was 0.84 / 0.15): hold must fail at the leaky corner
* (L 4 held at the keeper reference VPWR - 0.7 V; L 10 too).
* ocsel__lsdlinvk_1: basic LSDL latch, one-input tree, keeper form.
* Q_N = !A sampled at the rising CLK (dyn = !A, out_b = A), held while CLK is low.
* Keeper: VPWR -> XKEEP_F (gate out_b) -> kp -> XKEEP_R (gate VBIAS, the reference) -> dyn:
* on only while out_b is low, i.e. while dyn should be high.
* Hand-written schematic; sizes from python -m ocsel.lsdl.size (docs/lsdl.md).
.subckt ocsel__lsdlinvk_1 A CLK VBIAS VGND VNB VPB VPWR Q_N
* domino front end
XPRE dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XEVAL_A dyn A nf VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XFOOT nf CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* keeper (switched device on the VPWR side, reference device at dyn)
XKEEP_F kp out_b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.420 l=20.000
XKEEP_R dyn VBIAS kp VPB sky130_fd_pr__pfet_01v8 w=0.420 l=20.000
* latch: predriver p/n (gate dyn), header (clocked, below the predriver n)
XPRED_P out_b dyn VPWR VPB sky130_fd_pr__pfet_01v8 w=1.08 l=0.15
XPRED_N out_b dyn hn VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XHDR hn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
* feedback n (parallel to the header), feedback p through the cut-feedback device
XFB_N hn Q_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFB_P fp Q_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XCUT out_b CLK fp VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output driver
XOUT_N Q_N out_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XOUT_P Q_N out_b VPWR VPB sky130_fd_pr__pfet_01v8 w=1.08 l=0.15
.ends
