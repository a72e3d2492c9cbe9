* ocsel__inv_1: inverter, one finger per device.  Hand-written schematic.
.subckt ocsel__inv_1 A VGND VNB VPB VPWR Y
* pull-down / pull-up
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.08 l=0.15
.ends
