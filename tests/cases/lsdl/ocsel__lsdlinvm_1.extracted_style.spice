* Extracted-style stand-in of ocsel__lsdlinvm_1 for tests/test_87_lsdl_margins.py (NOT an extraction):
* the hand schematic with Magic-like port order, generated internal node names, devices X0..,
* the dynamic node split by a wire resistor, parasitic capacitors, and a closing .end.
.subckt ocsel__lsdlinvm_1 VNB VPB VGND VPWR A CLK VBIAS Q_N
X0 a_112_47# CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X1 a_112_47#.n1 A a_112_21# VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
X2 a_112_21# CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X3 a_290_311# VBIAS VPWR VPB sky130_fd_pr__pfet_01v8 w=1.08 l=0.15
X4 a_112_47#.n1 VGND a_290_311# VPB sky130_fd_pr__pfet_01v8 w=1.08 l=0.15
X5 a_418_47# a_112_47# VPWR VPB sky130_fd_pr__pfet_01v8 w=1.08 l=0.15
X6 a_418_47# a_112_47# a_418_21# VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X7 a_418_21# CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X8 a_418_21# Q_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 a_560_311# Q_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X10 a_418_47# CLK a_560_311# VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X11 Q_N a_418_47# VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X12 Q_N a_418_47# VPWR VPB sky130_fd_pr__pfet_01v8 w=1.08 l=0.15
R0 a_112_47# a_112_47#.n1 35.2
C0 a_112_47# VGND 0.41f
C1 a_112_47#.n1 VGND 0.22f
C2 a_418_47# VGND 0.63f
C3 Q_N VGND 0.37f
C4 CLK a_112_47# 0.05f
.ends
.end
