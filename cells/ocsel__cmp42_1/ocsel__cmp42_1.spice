* ocsel__cmp42_1: 4:2 compressor of two mirror full adders.
* FA1 (X1, X2, X3) -> s1 (sum, inner node), COUT (carry; does not depend on CIN).
* FA2 (s1, X4, CIN) -> SUM, CARRY; s1 drives FA2's fast carry-in input.
* Each adder is the 28-transistor mirror adder of ocsel__fa_1 (carry stage
* and its SUM inverter n 0.74 / p 0.63, sum stage and COUT inverter n 0.50 /
* p 0.63).  Hand-written schematic (not derived from layout).
.subckt ocsel__cmp42_1 X1 X2 X3 X4 CIN VGND VNB VPB VPWR CARRY COUT SUM
* ---- FA1: A=X1 B=X2 CIN=X3 -> SUM=s1 COUT=COUT
* carry pull-down: A.B in series, CIN in series with (A | B)
XFA1_CN_A1 fa1_n2 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XFA1_CN_B1 fa1_COb X2 fa1_n2 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XFA1_CN_C fa1_COb X3 fa1_n1 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XFA1_CN_A2 fa1_n1 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XFA1_CN_B2 fa1_n1 X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
* carry pull-up: the mirror
XFA1_CP_A1 fa1_p2 X1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XFA1_CP_B1 fa1_COb X2 fa1_p2 VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XFA1_CP_C fa1_COb X3 fa1_p1 VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XFA1_CP_A2 fa1_p1 X1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XFA1_CP_B2 fa1_p1 X2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
* sum pull-down: COb in series with (A | B | CIN), and A.B.CIN in series
XFA1_SN_A1 fa1_m1 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XFA1_SN_B1 fa1_m1 X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XFA1_SN_C1 fa1_m1 X3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XFA1_SN_CO fa1_SB fa1_COb fa1_m1 VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XFA1_SN_C2 fa1_SB X3 fa1_m3 VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XFA1_SN_B2 fa1_m3 X2 fa1_m2 VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XFA1_SN_A2 fa1_m2 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
* sum pull-up: the mirror
XFA1_SP_A1 fa1_q1 X1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XFA1_SP_B1 fa1_q1 X2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XFA1_SP_C1 fa1_q1 X3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XFA1_SP_CO fa1_SB fa1_COb fa1_q1 VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XFA1_SP_C2 fa1_SB X3 fa1_q3 VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XFA1_SP_B2 fa1_q3 X2 fa1_q2 VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XFA1_SP_A2 fa1_q2 X1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
* output inverters
XFA1_OC_N COUT fa1_COb VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XFA1_OC_P COUT fa1_COb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XFA1_OS_N s1 fa1_SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XFA1_OS_P s1 fa1_SB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
* ---- FA2: A=X4 B=CIN CIN=s1 -> SUM=SUM COUT=CARRY
* carry pull-down: A.B in series, CIN in series with (A | B)
XFA2_CN_A1 fa2_n2 X4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XFA2_CN_B1 fa2_COb CIN fa2_n2 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XFA2_CN_C fa2_COb s1 fa2_n1 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XFA2_CN_A2 fa2_n1 X4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XFA2_CN_B2 fa2_n1 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
* carry pull-up: the mirror
XFA2_CP_A1 fa2_p2 X4 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XFA2_CP_B1 fa2_COb CIN fa2_p2 VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XFA2_CP_C fa2_COb s1 fa2_p1 VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XFA2_CP_A2 fa2_p1 X4 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XFA2_CP_B2 fa2_p1 CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
* sum pull-down: COb in series with (A | B | CIN), and A.B.CIN in series
XFA2_SN_A1 fa2_m1 X4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XFA2_SN_B1 fa2_m1 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XFA2_SN_C1 fa2_m1 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XFA2_SN_CO fa2_SB fa2_COb fa2_m1 VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XFA2_SN_C2 fa2_SB s1 fa2_m3 VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XFA2_SN_B2 fa2_m3 CIN fa2_m2 VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XFA2_SN_A2 fa2_m2 X4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
* sum pull-up: the mirror
XFA2_SP_A1 fa2_q1 X4 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XFA2_SP_B1 fa2_q1 CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XFA2_SP_C1 fa2_q1 s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XFA2_SP_CO fa2_SB fa2_COb fa2_q1 VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XFA2_SP_C2 fa2_SB s1 fa2_q3 VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XFA2_SP_B2 fa2_q3 CIN fa2_q2 VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XFA2_SP_A2 fa2_q2 X4 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
* output inverters
XFA2_OC_N CARRY fa2_COb VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XFA2_OC_P CARRY fa2_COb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XFA2_OS_N SUM fa2_SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XFA2_OS_P SUM fa2_SB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
.ends
