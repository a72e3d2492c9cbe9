* ocsel__fa_1: full adder, COUT = maj(A, B, CIN), SUM = A ^ B ^ CIN.
* 28-transistor mirror adder: carry stage COb = !(A.B + CIN.(A + B)), sum stage
* SB = !(COb.(A + B + CIN) + A.B.CIN), both as mirrors (n and p networks of the
* same topology), then an inverter each.  Hand-written schematic (not derived
* from layout).  Carry stage and SUM inverter n 0.74 / p 0.63, sum stage and
* COUT inverter n 0.50 / p 0.63.
.subckt ocsel__fa_1 A B CIN VGND VNB VPB VPWR COUT SUM
* carry pull-down: A.B in series, CIN in series with (A | B)
XCN_A1 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XCN_B1 COb B n2 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XCN_C COb CIN n1 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XCN_A2 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XCN_B2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
* carry pull-up: the mirror
XCP_A1 p2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XCP_B1 COb B p2 VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XCP_C COb CIN p1 VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XCP_A2 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XCP_B2 p1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
* sum pull-down: COb in series with (A | B | CIN), and A.B.CIN in series
XSN_A1 m1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XSN_B1 m1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XSN_C1 m1 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XSN_CO SB COb m1 VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XSN_C2 SB CIN m3 VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XSN_B2 m3 B m2 VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XSN_A2 m2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
* sum pull-up: the mirror
XSP_A1 q1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XSP_B1 q1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XSP_C1 q1 CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XSP_CO SB COb q1 VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XSP_C2 SB CIN q3 VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XSP_B2 q3 B q2 VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XSP_A2 q2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
* output inverters
XOC_N COUT COb VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XOC_P COUT COb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XOS_N SUM SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XOS_P SUM SB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
.ends
