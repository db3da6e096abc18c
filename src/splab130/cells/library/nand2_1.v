// splab130__nand2_1: behavioural model (Y = !(A & B)); the circuit is in nand2_1.cdl / nand2_1.toml.
`timescale 1ns / 1ps
module splab130__nand2_1 (Y, A, B
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output Y;
    input  A, B;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign Y = ~(A & B);
endmodule
