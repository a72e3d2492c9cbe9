* ring_inv10: ring oscillator test structure.  Hand-written schematic.
* A NAND enable (EN on A, the loop on B) and ten inverting stages in a loop
* (11 inversions: it oscillates while EN = 1), the last stage r10 buffered to OUT.
* Instances of our cells' subcircuits (cells/<cell>/<cell>.spice, pins in their
* .subckt order); wells on the rails.
.subckt ring_inv10 EN OUT VPWR VGND
*          A   B   VGND VNB  VPB  VPWR Y
Xg_en      EN  r10 VGND VGND VPWR VPWR r0  ocsel__nand2_1
*          A   VGND VNB  VPB  VPWR Y
Xs1        r0  VGND VGND VPWR VPWR r1  ocsel__inv_1
Xs2        r1  VGND VGND VPWR VPWR r2  ocsel__inv_1
Xs3        r2  VGND VGND VPWR VPWR r3  ocsel__inv_1
Xs4        r3  VGND VGND VPWR VPWR r4  ocsel__inv_1
Xs5        r4  VGND VGND VPWR VPWR r5  ocsel__inv_1
Xs6        r5  VGND VGND VPWR VPWR r6  ocsel__inv_1
Xs7        r6  VGND VGND VPWR VPWR r7  ocsel__inv_1
Xs8        r7  VGND VGND VPWR VPWR r8  ocsel__inv_1
Xs9        r8  VGND VGND VPWR VPWR r9  ocsel__inv_1
Xs10       r9  VGND VGND VPWR VPWR r10 ocsel__inv_1
*          A   VGND VNB  VPB  VPWR X
Xb_out     r10 VGND VGND VPWR VPWR OUT ocsel__buf_1
.ends
