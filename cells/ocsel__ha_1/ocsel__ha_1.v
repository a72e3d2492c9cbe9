// ocsel__ha_1: COUT = A & B, SUM = A ^ B
`timescale 1ns / 1ps
module ocsel__ha_1 (
    input  A,
    input  B,
`ifdef USE_POWER_PINS
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB,
`endif
    output COUT,
    output SUM
);
  assign COUT = A & B;
  assign SUM = A ^ B;
endmodule
