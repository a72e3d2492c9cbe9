// ocsel__buf_1: X = A
`timescale 1ns / 1ps
module ocsel__buf_1 (
    input  A,
`ifdef USE_POWER_PINS
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB,
`endif
    output X
);
  assign X = A;
endmodule
