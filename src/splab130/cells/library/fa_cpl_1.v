// splab130__fa_cpl_1: behavioural model (COUT = majority(A, B, CIN), SUM = A ^ B ^ CIN); CPL; the circuit is in fa_cpl_1.cdl / fa_cpl_1.toml.
`timescale 1ns / 1ps
module splab130__fa_cpl_1 (COUT, SUM, A, B, CIN
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output COUT, SUM;
    input  A, B, CIN;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign COUT = (A & B) | (CIN & (A ^ B));
    assign SUM = A ^ B ^ CIN;
endmodule
