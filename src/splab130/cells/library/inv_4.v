// splab130__inv_4: behavioural model (Y = !A); the circuit is in inv_4.cdl / inv_4.toml.
`timescale 1ns / 1ps
module splab130__inv_4 (Y, A
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output Y;
    input  A;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign Y = ~A;
endmodule
