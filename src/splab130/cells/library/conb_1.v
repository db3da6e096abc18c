// splab130__conb_1: behavioural model (HI = 1, LO = 0); the circuit is in conb_1.cdl / conb_1.toml.
`timescale 1ns / 1ps
module splab130__conb_1 (HI, LO
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output HI, LO;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
