* ocsel__lsdlinvmsvt_1: basic LSDL latch, one-input tree, minder form, nfet_01v8 (svt) tree:
* the threshold-flavour pair of ocsel__lsdlinvm_1 (lvt tree) for the leakage study.
* Q_N = !A sampled at the rising CLK (dyn = !A, out_b = A), held while CLK is low.
* Footed domino front end + latch (predriver, header, feedback, cut feedback, output driver).
* Minder: VPWR -> XMIND_B (gate VBIAS) -> XMIND_G (gate VGND) -> dyn, always trickling.
* Hand-written schematic; sizes from python -m ocsel.lsdl.size (docs/lsdl.md).
.subckt ocsel__lsdlinvmsvt_1 A CLK VBIAS VGND VNB VPB VPWR Q_N
* domino front end
XPRE dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XEVAL_A dyn A nf VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XFOOT nf CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* minder (bias device on the VPWR side: its Vgs is VPWR - VBIAS)
XMIND_B mnd VBIAS VPWR VPB sky130_fd_pr__pfet_01v8 w=1.08 l=0.15
XMIND_G dyn VGND mnd VPB sky130_fd_pr__pfet_01v8 w=1.08 l=0.15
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
