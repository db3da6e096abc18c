// splab130__fill_8: filler, no logic; the circuit is in fill_8.cdl / fill_8.toml.
`timescale 1ns / 1ps
module splab130__fill_8 (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
endmodule
