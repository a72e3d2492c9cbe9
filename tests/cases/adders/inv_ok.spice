* Hand-written inverter (test case for the adders bench, tests/test_80_adders.py):
* sky130 devices as Magic writes them (um, no unit suffix), wiring caps by hand.
.subckt case_inv_ok A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.74 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.7 as=0.29 ps=2.7 w=1.08 l=0.15
C0 Y VGND 0.2f
C1 A VGND 0.2f
.ends
