// splab130__xor3_1: behavioural model (X = A ^ B ^ C); the circuit is in xor3_1.cdl / xor3_1.toml.
`timescale 1ns / 1ps
module splab130__xor3_1 (X, A, B, C
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output X;
    input  A, B, C;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign X = A ^ B ^ C;
endmodule
