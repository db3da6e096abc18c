// splab130__diode_2: antenna diode, no logic; the circuit is in diode_2.cdl / diode_2.toml.
`timescale 1ns / 1ps
module splab130__diode_2 (DIODE
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input DIODE;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
endmodule
