// splab130__fill_2: filler, no logic; the circuit is in fill_2.cdl / fill_2.toml.
`timescale 1ns / 1ps
module splab130__fill_2 (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
endmodule
