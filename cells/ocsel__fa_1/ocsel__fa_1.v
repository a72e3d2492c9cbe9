// ocsel__fa_1: full adder, COUT = majority(A, B, CIN), SUM = A ^ B ^ CIN
`timescale 1ns / 1ps
module ocsel__fa_1 (
    input  A,
    input  B,
    input  CIN,
`ifdef USE_POWER_PINS
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB,
`endif
    output COUT,
    output SUM
);
  assign COUT = (A & B) | (A & CIN) | (B & CIN);
  assign SUM  = A ^ B ^ CIN;
endmodule
