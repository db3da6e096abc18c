// splab130 cell models, gathered from src/splab130/cells/library/*.v by `python -m splab130 views`.
// splab130__buf_2: behavioural model (X = A); the circuit is in buf_2.cdl / buf_2.toml.
`timescale 1ns / 1ps
module splab130__buf_2 (X, A
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output X;
    input  A;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign X = A;
endmodule

// splab130__conb_1: behavioural model (HI = 1, LO = 0); the circuit is in conb_1.cdl / conb_1.toml.
`timescale 1ns / 1ps
module splab130__conb_1 (HI, LO
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output HI, LO;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule

// splab130__fill_1: filler, no logic; the circuit is in fill_1.cdl / fill_1.toml.
`timescale 1ns / 1ps
module splab130__fill_1 (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
endmodule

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

// splab130__inv_1: behavioural model (Y = !A); the circuit is in inv_1.cdl / inv_1.toml.
`timescale 1ns / 1ps
module splab130__inv_1 (Y, A
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output Y;
    input  A;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign Y = ~A;
endmodule

// splab130__inv_2: behavioural model (Y = !A); the circuit is in inv_2.cdl / inv_2.toml.
`timescale 1ns / 1ps
module splab130__inv_2 (Y, A
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output Y;
    input  A;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign Y = ~A;
endmodule

// splab130__tap: well tap, no logic; the circuit is in tap.cdl / tap.toml.
`timescale 1ns / 1ps
module splab130__tap (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
endmodule

// splab130__mux2_1: behavioural model (X = S ? A1 : A0); the circuit is in mux2_1.cdl / mux2_1.toml.
`timescale 1ns / 1ps
module splab130__mux2_1 (X, A0, A1, S
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output X;
    input  A0, A1, S;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign X = S ? A1 : A0;
endmodule

// splab130__mux2i_1: behavioural model (Y = ~(S ? A1 : A0)); the circuit is in mux2i_1.cdl / mux2i_1.toml.
`timescale 1ns / 1ps
module splab130__mux2i_1 (Y, A0, A1, S
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output Y;
    input  A0, A1, S;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign Y = ~(S ? A1 : A0);
endmodule

// splab130__gdi_f1: behavioural model (Y = A & ~B); the circuit is in gdi_f1.cdl / gdi_f1.toml.
`timescale 1ns / 1ps
module splab130__gdi_f1 (Y, A, B
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output Y;
    input  A, B;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign Y = A & ~B;
endmodule

// splab130__gdi_f2: behavioural model (Y = ~A | B); the circuit is in gdi_f2.cdl / gdi_f2.toml.
`timescale 1ns / 1ps
module splab130__gdi_f2 (Y, A, B
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output Y;
    input  A, B;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign Y = ~A | B;
endmodule

// splab130__gdi_and2_1: behavioural model (X = A & B); the circuit is in gdi_and2_1.cdl / gdi_and2_1.toml.
`timescale 1ns / 1ps
module splab130__gdi_and2_1 (X, A, B
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output X;
    input  A, B;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign X = A & B;
endmodule

// splab130__gdi_or2_1: behavioural model (X = A | B); the circuit is in gdi_or2_1.cdl / gdi_or2_1.toml.
`timescale 1ns / 1ps
module splab130__gdi_or2_1 (X, A, B
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output X;
    input  A, B;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign X = A | B;
endmodule

// splab130__gdi_mux2_1: behavioural model (X = S ? A1 : A0); the circuit is in gdi_mux2_1.cdl / gdi_mux2_1.toml.
`timescale 1ns / 1ps
module splab130__gdi_mux2_1 (X, A0, A1, S
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output X;
    input  A0, A1, S;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign X = S ? A1 : A0;
endmodule

// splab130__xnor2_1: behavioural model (Y = ~(A ^ B)); the circuit is in xnor2_1.cdl / xnor2_1.toml.
`timescale 1ns / 1ps
module splab130__xnor2_1 (Y, A, B
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output Y;
    input  A, B;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign Y = ~(A ^ B);
endmodule

// splab130__xor2_1: behavioural model (X = A ^ B); the circuit is in xor2_1.cdl / xor2_1.toml.
`timescale 1ns / 1ps
module splab130__xor2_1 (X, A, B
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output X;
    input  A, B;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign X = A ^ B;
endmodule

// splab130__mux4_1: behavioural model (X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)); the circuit is in mux4_1.cdl / mux4_1.toml.
`timescale 1ns / 1ps
module splab130__mux4_1 (X, A0, A1, A2, A3, S0, S1
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output X;
    input  A0, A1, A2, A3, S0, S1;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0);
endmodule

// splab130__xor3_1: behavioural model (X = A ^ B ^ C); the circuit is in xor3_1.cdl / xor3_1.toml.
`timescale 1ns / 1ps
module splab130__xor3_1 (X, A, B, C
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output X;
    input  A, B, C;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign X = A ^ B ^ C;
endmodule

// splab130__fa_1: behavioural model (COUT = majority(A, B, CIN), SUM = A ^ B ^ CIN); the circuit is in fa_1.cdl / fa_1.toml.
`timescale 1ns / 1ps
module splab130__fa_1 (COUT, SUM, A, B, CIN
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

// splab130__a21oi_1: behavioural model (Y = !((A1 & A2) | B1)); the circuit is in a21oi_1.cdl / a21oi_1.toml.
`timescale 1ns / 1ps
module splab130__a21oi_1 (Y, A1, A2, B1
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output Y;
    input  A1, A2, B1;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign Y = ~((A1 & A2) | B1);
endmodule

// splab130__buf_1: behavioural model (X = A); the circuit is in buf_1.cdl / buf_1.toml.
`timescale 1ns / 1ps
module splab130__buf_1 (X, A
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output X;
    input  A;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign X = A;
endmodule

// splab130__buf_4: behavioural model (X = A); the circuit is in buf_4.cdl / buf_4.toml.
`timescale 1ns / 1ps
module splab130__buf_4 (X, A
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output X;
    input  A;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign X = A;
endmodule

// splab130__buf_8: behavioural model (X = A); the circuit is in buf_8.cdl / buf_8.toml.
`timescale 1ns / 1ps
module splab130__buf_8 (X, A
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output X;
    input  A;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign X = A;
endmodule

// splab130__clkbuf_4: behavioural model (X = A); the circuit is in clkbuf_4.cdl / clkbuf_4.toml.
`timescale 1ns / 1ps
module splab130__clkbuf_4 (X, A
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output X;
    input  A;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign X = A;
endmodule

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

// splab130__inv_4: behavioural model (Y = !A); the circuit is in inv_4.cdl / inv_4.toml.
`timescale 1ns / 1ps
module splab130__inv_4 (Y, A
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output Y;
    input  A;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign Y = ~A;
endmodule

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

// splab130__nor2_1: behavioural model (Y = !(A | B)); the circuit is in nor2_1.cdl / nor2_1.toml.
`timescale 1ns / 1ps
module splab130__nor2_1 (Y, A, B
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output Y;
    input  A, B;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign Y = ~(A | B);
endmodule

// splab130__o21ai_1: behavioural model (Y = !((A1 | A2) & B1)); the circuit is in o21ai_1.cdl / o21ai_1.toml.
`timescale 1ns / 1ps
module splab130__o21ai_1 (Y, A1, A2, B1
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output Y;
    input  A1, A2, B1;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
    assign Y = ~((A1 | A2) & B1);
endmodule
