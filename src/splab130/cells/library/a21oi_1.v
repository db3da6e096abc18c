// splab130__a21oi_1: behavioural model (Y = !((A1 & A2) | B1)); the circuit is in a21oi_1.cdl / a21oi_1.toml.
`timescale 1ns / 1ps
module splab130__a21oi_1 (Y, A1, A2, B1
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output Y;
    input  A1, A2, B1;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign Y = ~((A1 & A2) | B1);
endmodule
