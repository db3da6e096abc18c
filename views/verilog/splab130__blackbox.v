// splab130 blackbox cell models, gathered from src/splab130/cells/library/*.v by `python -m splab130 views`.
`timescale 1ns / 1ps

(* blackbox *)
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
endmodule

(* blackbox *)
module splab130__conb_1 (HI, LO
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output HI, LO;
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
endmodule

(* blackbox *)
module splab130__fill_1 (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
endmodule

(* blackbox *)
module splab130__fill_2 (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
endmodule

(* blackbox *)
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
endmodule

(* blackbox *)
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
endmodule

(* blackbox *)
module splab130__tap (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
endmodule

(* blackbox *)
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
endmodule

(* blackbox *)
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
endmodule

(* blackbox *)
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
endmodule

(* blackbox *)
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
endmodule

(* blackbox *)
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
endmodule

(* blackbox *)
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
endmodule

(* blackbox *)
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
endmodule

(* blackbox *)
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
endmodule

(* blackbox *)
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
endmodule

(* blackbox *)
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
endmodule

(* blackbox *)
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
endmodule

(* blackbox *)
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
endmodule

(* blackbox *)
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
endmodule

(* blackbox *)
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

(* blackbox *)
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
endmodule

(* blackbox *)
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
endmodule

(* blackbox *)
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
endmodule

(* blackbox *)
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
endmodule

(* blackbox *)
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
endmodule

(* blackbox *)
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
endmodule

(* blackbox *)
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
endmodule

(* blackbox *)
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
endmodule

(* blackbox *)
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
endmodule

(* blackbox *)
module splab130__fill_4 (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
endmodule

(* blackbox *)
module splab130__fill_8 (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout  VGND, VNB, VPB, VPWR;
`endif
endmodule

(* blackbox *)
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
endmodule

(* blackbox *)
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
endmodule

(* blackbox *)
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
endmodule

(* blackbox *)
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
endmodule
