// ring_inv20: ring oscillator test structure.  Behavioural model.
// EN = 1: OUT toggles every HALF_PERIOD; EN = 0: OUT is held at 1 (the NAND holds
// the loop, every even node and the tapped last stage are 1); EN unknown: OUT unknown.
// HALF_PERIOD is only the model's: the silicon's period is measured after
// extraction by the bench (reports/structures.md).
`timescale 1ns / 1ps
module ring_inv20 (
    input  EN,
`ifdef USE_POWER_PINS
    inout  VPWR,
    inout  VGND,
`endif
    output OUT
);
  parameter real HALF_PERIOD = 0.25;
  reg osc;
  initial osc = 1'bx;
  always @(EN) begin
    if (EN === 1'b0) osc = 1'b1;
    else if (EN !== 1'b1) osc = 1'bx;
  end
  always begin
    wait (EN === 1'b1);
    #(HALF_PERIOD);
    if (EN === 1'b1) osc = ~osc;
  end
  assign OUT = osc;
endmodule
