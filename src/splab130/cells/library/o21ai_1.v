// splab130__o21ai_1: behavioural model (Y = !((A1 | A2) & B1)); the circuit is in o21ai_1.cdl / o21ai_1.toml.
`timescale 1ns / 1ps
module splab130__o21ai_1 (Y, A1, A2, B1
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output Y;
    input  A1, A2, B1;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign Y = ~((A1 | A2) & B1);
endmodule
