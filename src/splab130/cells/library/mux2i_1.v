// splab130__mux2i_1: behavioural model (Y = ~(S ? A1 : A0)); the circuit is in mux2i_1.cdl / mux2i_1.toml.
`timescale 1ns / 1ps
module splab130__mux2i_1 (Y, A0, A1, S
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output Y;
    input  A0, A1, S;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign Y = ~(S ? A1 : A0);
endmodule
