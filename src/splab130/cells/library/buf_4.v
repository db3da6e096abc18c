// splab130__buf_4: behavioural model (X = A); the circuit is in buf_4.cdl / buf_4.toml.
`timescale 1ns / 1ps
module splab130__buf_4 (X, A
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
