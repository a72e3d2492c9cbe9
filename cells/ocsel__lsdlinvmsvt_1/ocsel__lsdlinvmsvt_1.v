// ocsel__lsdlinvmsvt_1: LSDL latch, one-input tree (nfet_01v8), minder, Q_N = !A sampled at the rising edge of CLK,
// held while CLK is low. VBIAS is the analog minder bias (not modelled).
// Model limit: the real cell also falls during CLK high if A rises after the edge
// (footed domino evaluate); inputs are required stable before the rising edge.
`timescale 1ns / 1ps
module ocsel__lsdlinvmsvt_1 (
    input  A,
    input  CLK,
    input  VBIAS,
`ifdef USE_POWER_PINS
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB,
`endif
    output reg Q_N
);
  always @(posedge CLK) Q_N <= ~A;
endmodule
