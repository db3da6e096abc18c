// splab130__gdi_f2: behavioural model (Y = ~A | B); the circuit is in gdi_f2.cdl / gdi_f2.toml.
`timescale 1ns / 1ps
module splab130__gdi_f2 (Y, A, B
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output Y;
    input  A, B;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign Y = ~A | B;
endmodule
