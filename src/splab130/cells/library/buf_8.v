// splab130__buf_8: behavioural model (X = A); the circuit is in buf_8.cdl / buf_8.toml.
`timescale 1ns / 1ps
module splab130__buf_8 (X, A
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output X;
    input  A;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign X = A;
endmodule
