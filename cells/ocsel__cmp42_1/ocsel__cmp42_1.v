// ocsel__cmp42_1: 4:2 compressor of two full adders
//   FA1: s1 = X1 ^ X2 ^ X3, COUT = majority(X1, X2, X3)
//   FA2: SUM = s1 ^ X4 ^ CIN, CARRY = majority(s1, X4, CIN)
`timescale 1ns / 1ps
module ocsel__cmp42_1 (
    input  X1,
    input  X2,
    input  X3,
    input  X4,
    input  CIN,
`ifdef USE_POWER_PINS
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB,
`endif
    output CARRY,
    output COUT,
    output SUM
);
  wire s1 = X1 ^ X2 ^ X3;
  assign COUT  = (X1 & X2) | (X1 & X3) | (X2 & X3);
  assign SUM   = s1 ^ X4 ^ CIN;
  assign CARRY = (s1 & X4) | (s1 & CIN) | (X4 & CIN);
endmodule
