// ocsel__fill_8: filler, no logic
`timescale 1ns / 1ps
module ocsel__fill_8 (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND,
    inout VPB,
    inout VNB
`endif
);
endmodule
