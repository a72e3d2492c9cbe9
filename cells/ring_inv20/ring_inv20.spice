* ring_inv20: ring oscillator test structure.  Hand-written schematic.
* A NAND enable (EN on A, the loop on B) and twenty inverting stages in a loop
* (21 inversions: it oscillates while EN = 1), the last stage r20 buffered to OUT.
* Instances of our cells' subcircuits (cells/<cell>/<cell>.spice, pins in their
* .subckt order); wells on the rails.
.subckt ring_inv20 EN OUT VPWR VGND
*          A   B   VGND VNB  VPB  VPWR Y
Xg_en      EN  r20 VGND VGND VPWR VPWR r0  ocsel__nand2_1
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
Xs11       r10 VGND VGND VPWR VPWR r11 ocsel__inv_1
Xs12       r11 VGND VGND VPWR VPWR r12 ocsel__inv_1
Xs13       r12 VGND VGND VPWR VPWR r13 ocsel__inv_1
Xs14       r13 VGND VGND VPWR VPWR r14 ocsel__inv_1
Xs15       r14 VGND VGND VPWR VPWR r15 ocsel__inv_1
Xs16       r15 VGND VGND VPWR VPWR r16 ocsel__inv_1
Xs17       r16 VGND VGND VPWR VPWR r17 ocsel__inv_1
Xs18       r17 VGND VGND VPWR VPWR r18 ocsel__inv_1
Xs19       r18 VGND VGND VPWR VPWR r19 ocsel__inv_1
Xs20       r19 VGND VGND VPWR VPWR r20 ocsel__inv_1
*          A   VGND VNB  VPB  VPWR X
Xb_out     r20 VGND VGND VPWR VPWR OUT ocsel__buf_1
.ends
