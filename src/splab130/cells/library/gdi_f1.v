// splab130__gdi_f1: behavioural model (Y = A & ~B); the circuit is in gdi_f1.cdl / gdi_f1.toml.
`timescale 1ns / 1ps
module splab130__gdi_f1 (Y, A, B
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output Y;
    input  A, B;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign Y = A & ~B;
endmodule
