// ocsel__dfxtp_1: positive-edge D flip-flop, Q = D at the rising edge of CLK
`timescale 1ns / 1ps
module ocsel__dfxtp_1 (
    input  CLK,
    input  D,
`ifdef USE_POWER_PINS
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB,
`endif
    output reg Q
);
  always @(posedge CLK) Q <= D;
endmodule
