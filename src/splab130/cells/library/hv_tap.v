// splab130__hv_tap: hv well tap, no logic; the circuit is in hv_tap.cdl / hv_tap.toml.
`timescale 1ns / 1ps
module splab130__hv_tap (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
endmodule
