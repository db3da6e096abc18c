// splab130__gdi_mux2_1: behavioural model (X = S ? A1 : A0); the circuit is in gdi_mux2_1.cdl / gdi_mux2_1.toml.
`timescale 1ns / 1ps
module splab130__gdi_mux2_1 (X, A0, A1, S
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output X;
    input  A0, A1, S;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign X = S ? A1 : A0;
endmodule
