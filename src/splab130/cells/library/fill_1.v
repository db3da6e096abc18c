// splab130__fill_1: filler, no logic; the circuit is in fill_1.cdl / fill_1.toml.
`timescale 1ns / 1ps
module splab130__fill_1 (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
endmodule
