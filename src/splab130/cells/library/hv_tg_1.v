// splab130__hv_tg_1: behavioural model of the switch (Z = A while EN, else high impedance);
// the circuit is in hv_tg_1.cdl / hv_tg_1.toml.
`timescale 1ns / 1ps
module splab130__hv_tg_1 (Z, A, EN
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output Z;
    input  A, EN;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign Z = EN ? A : 1'bz;
endmodule
