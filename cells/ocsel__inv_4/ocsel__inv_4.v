// ocsel__inv_4: Y = !A
`timescale 1ns / 1ps
module ocsel__inv_4 (
    input  A,
`ifdef USE_POWER_PINS
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB,
`endif
    output Y
);
  assign Y = ~A;
endmodule
