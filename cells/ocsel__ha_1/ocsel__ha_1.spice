* ocsel__ha_1: half adder, COUT = A & B, SUM = A ^ B.  Hand-written schematic.
* Four static stages (14 devices):
*   n2   = NAND2(A, B)
*   COUT = INV(n2)
*   n1   = NOR2(A, B)
*   SUM  = NOR2(n1, COUT)  = !(!(A|B) | A&B) = A ^ B
.subckt ocsel__ha_1 A B VGND VNB VPB VPWR COUT SUM
* NAND2 n2: series pull-down (A next to VGND), parallel pull-up
XMN_NAND_A a1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN_NAND_B n2 B a1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP_NAND_A n2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMP_NAND_B n2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* NOR2 n1: parallel pull-down, series pull-up (A next to VPWR)
XMN_NOR_A n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN_NOR_B n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP_NOR_A b1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMP_NOR_B n1 B b1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* output inverter COUT = !n2
XMN_COUT COUT n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP_COUT COUT n2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* SUM = NOR2(n1, COUT): parallel pull-down, series pull-up (COUT next to VPWR)
XMN_SUM_C SUM COUT VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN_SUM_N SUM n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP_SUM_C c1 COUT VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP_SUM_N SUM n1 c1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
