// splab130__antinv_1: behavioural model (Y = !A); the circuit is in antinv_1.cdl / antinv_1.toml.
`timescale 1ns / 1ps
module splab130__antinv_1 (Y, A
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output Y;
    input  A;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign Y = ~A;
endmodule
