// splab130__fill_4: filler, no logic; the circuit is in fill_4.cdl / fill_4.toml.
`timescale 1ns / 1ps
module splab130__fill_4 (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
endmodule
