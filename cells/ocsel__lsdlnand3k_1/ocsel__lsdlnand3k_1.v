// ocsel__lsdlnand3k_1: LSDL complex-output latch, keeper form; two dynamic nodes
// (dyn1: A-B AND tree, dyn2: C tree), NOR form: out_b = NOR(dyn1, dyn2), Q_N = !(A & B & C),
// sampled at the rising edge of CLK, held while CLK is low. VBIAS is the analog keeper bias
// (not modelled).
// Model limit: the real cell also changes during CLK high if a tree turns on after the edge
// (footed domino evaluate); inputs are required stable before the rising edge.
`timescale 1ns / 1ps
module ocsel__lsdlnand3k_1 (
    input  A,
    input  B,
    input  C,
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
  always @(posedge CLK) Q_N <= ~(A & B & C);
endmodule
