// splab130__edfxtp_1: behavioural model (Q takes D at a rising CLK edge while DE = 1, holds while DE = 0); the circuit is in edfxtp_1.cdl / edfxtp_1.toml.
`timescale 1ns / 1ps
module splab130__edfxtp_1 (Q, CLK, D, DE
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output Q;
    input  CLK, D, DE;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    reg Q;
    always @(posedge CLK)
        if (DE) Q <= D;
endmodule
