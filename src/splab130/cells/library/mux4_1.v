// splab130__mux4_1: behavioural model (X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)); the circuit is in mux4_1.cdl / mux4_1.toml.
`timescale 1ns / 1ps
module splab130__mux4_1 (X, A0, A1, A2, A3, S0, S1
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output X;
    input  A0, A1, A2, A3, S0, S1;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0);
endmodule
