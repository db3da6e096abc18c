// splab130__dfrtp_1: behavioural model (Q takes D at each rising CLK edge; RESET_B = 0 clears Q at once); the circuit is in dfrtp_1.cdl / dfrtp_1.toml.
`timescale 1ns / 1ps
module splab130__dfrtp_1 (Q, CLK, D, RESET_B
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output Q;
    input  CLK, D, RESET_B;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    reg Q;
    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B) Q <= 1'b0;
        else Q <= D;
endmodule
