// splab130__tap: well tap, no logic; the circuit is in tap.cdl / tap.toml.
`timescale 1ns / 1ps
module splab130__tap (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
endmodule
