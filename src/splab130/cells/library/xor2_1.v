// splab130__xor2_1: behavioural model (X = A ^ B); the circuit is in xor2_1.cdl / xor2_1.toml.
`timescale 1ns / 1ps
module splab130__xor2_1 (X, A, B
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output X;
    input  A, B;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign X = A ^ B;
endmodule
