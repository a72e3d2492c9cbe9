* ocsel__lsdlaoi21m_1: LSDL complex-output latch, NAND form, minder.
* Two dynamic nodes: dyn1 = !(A & B) (two-input AND tree), dyn2 = !C (one-input tree).
* The latch's predriver is the NAND of the two: out_b = !(dyn1 & dyn2) = (A & B) | C,
* Q_N = !out_b = !((A & B) | C), sampled at the rising CLK, held while CLK is low.
* Predriver n stack: XPRED_N1 (dyn1) over XPRED_N2 (dyn2) over the header XHDR: one
* device more than the basic latch, only in the two-transition case (both dyn stay high).
* Minders: one per dynamic node, both gated by the one VBIAS.
* Hand-written schematic; sizes from python -m ocsel.studies.lsdl_complex --size (reports/lsdl_complex.md).
.subckt ocsel__lsdlaoi21m_1 A B C CLK VBIAS VGND VNB VPB VPWR Q_N
* domino front end 1: precharge, tree A-B, foot
XPRE1 dyn1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XEVAL_A dyn1 A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XEVAL_B n1 B nf1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XFOOT1 nf1 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* domino front end 2: precharge, tree C, foot
XPRE2 dyn2 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XEVAL_C dyn2 C nf2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XFOOT2 nf2 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* minders (bias device on the VPWR side: its Vgs is VPWR - VBIAS), one per dynamic node
XMIND_B1 mnd1 VBIAS VPWR VPB sky130_fd_pr__pfet_01v8 w=1.08 l=0.15
XMIND_G1 dyn1 VGND mnd1 VPB sky130_fd_pr__pfet_01v8 w=1.08 l=0.15
XMIND_B2 mnd2 VBIAS VPWR VPB sky130_fd_pr__pfet_01v8 w=1.08 l=0.15
XMIND_G2 dyn2 VGND mnd2 VPB sky130_fd_pr__pfet_01v8 w=1.08 l=0.15
* latch: NAND predriver (p in parallel, n in series), header below the n stack
XPRED_P1 out_b dyn1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.08 l=0.15
XPRED_P2 out_b dyn2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.08 l=0.15
XPRED_N1 out_b dyn1 pn VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XPRED_N2 pn dyn2 hn VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XHDR hn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* feedback n (parallel to the header), feedback p through the cut-feedback device
XFB_N hn Q_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFB_P fp Q_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XCUT out_b CLK fp VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output driver
XOUT_N Q_N out_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XOUT_P Q_N out_b VPWR VPB sky130_fd_pr__pfet_01v8 w=1.08 l=0.15
.ends
