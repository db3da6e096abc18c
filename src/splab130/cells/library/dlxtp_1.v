// splab130__dlxtp_1: behavioural model (Q follows D while GATE = 1, holds while GATE = 0); the circuit is in dlxtp_1.cdl / dlxtp_1.toml.
`timescale 1ns / 1ps
module splab130__dlxtp_1 (Q, D, GATE
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output Q;
    input  D, GATE;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    reg Q;
    always @(*)
        if (GATE) Q = D;
endmodule
