// splab130__dfxtp_1: behavioural model (Q takes D at each rising CLK edge); the circuit is in dfxtp_1.cdl / dfxtp_1.toml.
`timescale 1ns / 1ps
module splab130__dfxtp_1 (Q, CLK, D
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output Q;
    input  CLK, D;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    reg Q;
    always @(posedge CLK)
        Q <= D;
endmodule
