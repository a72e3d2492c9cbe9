// ocsel__nor2_1: Y = ~(A | B)
`timescale 1ns / 1ps
module ocsel__nor2_1 (
    input  A,
    input  B,
`ifdef USE_POWER_PINS
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB,
`endif
    output Y
);
  assign Y = ~(A | B);
endmodule
