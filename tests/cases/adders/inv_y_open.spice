* The inverter of inv_ok.spice with its output disconnected: the drains meet on an
* internal net, the port Y touches nothing but a wiring cap (test case: the bench
* must fail with "no delay measured", not report a number).
.subckt case_inv_y_open A VGND VNB VPB VPWR Y
X0 y_int A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.74 l=0.15
X1 y_int A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.7 as=0.29 ps=2.7 w=1.08 l=0.15
C0 Y VGND 0.2f
C1 A VGND 0.2f
.ends
