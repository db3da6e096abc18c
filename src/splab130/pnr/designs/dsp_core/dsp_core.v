// dsp_core: a small signal-processing block of the project's own, written for this project.
//
// What it is: a 4-tap FIR filter (8-bit signed samples, 8-bit signed coefficients) whose output
// feeds an accumulator, with a CRC-8 over the output words, a 16-bit LFSR that dithers the rounding
// of the output, a threshold compare on the output, and two counters (samples seen, cycles since
// the last accumulator clear).
//
// Why: a block of the project's own, about 2,000-3,000 standard cells on either library, for
// measuring routing effort of our library against the kit's (gcd alone is small). Unlike gcd it
// needs both kinds of flip-flop the libraries offer besides the plain D flop:
//   - asynchronous active-low reset flops (dfrtp): the pipeline, accumulator, CRC, LFSR,
//     counters; every one resets to 0 (no set flop, which our library does not have);
//   - load-enable flops that hold unless enabled and have no reset (edfxtp): the coefficient and
//     threshold registers (written under coef_we) and the sample delay line (shifted under
//     din_valid).
// Few ports (50 bits), so the block is core-limited, not pin-limited.
//
// Verilog-2005, synthesizable; one clock (clk), one reset (rst_n).
module dsp_core (
    input  wire        clk,
    input  wire        rst_n,
    // sample stream
    input  wire [7:0]  din,
    input  wire        din_valid,
    // coefficient write port: addresses 0-3 the coefficients, 4 and 5 the threshold's low and
    // high byte
    input  wire        coef_we,
    input  wire [2:0]  coef_addr,
    input  wire [7:0]  coef_data,
    // accumulator clear
    input  wire        acc_clr,
    // results
    output wire [15:0] dout,
    output wire        dout_valid,
    output wire [7:0]  crc_out,
    output wire        over       // the output word exceeds the threshold (signed)
);

    // ---- coefficient registers: load under enable, no reset -------------------------------
    reg signed [7:0] coef0, coef1, coef2, coef3;
    always @(posedge clk) begin
        if (coef_we && coef_addr == 3'd0) coef0 <= coef_data;
        if (coef_we && coef_addr == 3'd1) coef1 <= coef_data;
        if (coef_we && coef_addr == 3'd2) coef2 <= coef_data;
        if (coef_we && coef_addr == 3'd3) coef3 <= coef_data;
    end

    // ---- threshold register: load under enable, a byte at a time, no reset ------------------
    reg [15:0] thresh;
    always @(posedge clk) begin
        if (coef_we && coef_addr == 3'd4) thresh[7:0]  <= coef_data;
        if (coef_we && coef_addr == 3'd5) thresh[15:8] <= coef_data;
    end

    // ---- sample delay line: shifts under din_valid, no reset ------------------------------
    reg signed [7:0] tap0, tap1, tap2, tap3;
    always @(posedge clk) begin
        if (din_valid) begin
            tap0 <= din;
            tap1 <= tap0;
            tap2 <= tap1;
            tap3 <= tap2;
        end
    end

    // ---- FIR: four signed products summed, registered with reset -----------------------------
    wire signed [15:0] prod0 = tap0 * coef0;
    wire signed [15:0] prod1 = tap1 * coef1;
    wire signed [15:0] prod2 = tap2 * coef2;
    wire signed [15:0] prod3 = tap3 * coef3;
    wire signed [17:0] fir_sum = prod0 + prod1 + prod2 + prod3;

    reg signed [17:0] fir_q;
    reg               fir_v;
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fir_q <= 18'sd0;
            fir_v <= 1'b0;
        end else begin
            fir_v <= din_valid;
            if (din_valid) fir_q <= fir_sum;
        end
    end

    // ---- accumulator with reset and synchronous clear ----------------------------------------
    reg signed [23:0] acc;
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            acc <= 24'sd0;
        else if (acc_clr)
            acc <= 24'sd0;
        else if (fir_v)
            acc <= acc + {{6{fir_q[17]}}, fir_q};
    end

    // ---- LFSR (x^16 + x^14 + x^13 + x^11 + 1), free running, with reset ----------------------
    // XNOR feedback: the all-zero reset state is on the sequence (the all-one state is the lock-up)
    reg [15:0] lfsr;
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            lfsr <= 16'd0;
        else
            lfsr <= {lfsr[14:0], ~(lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10])};
    end

    // ---- output: accumulator rounded to 16 bits with LFSR dither, saturated ------------------
    wire signed [24:0] rounded = {acc[23], acc} + {17'd0, lfsr[7:0]};
    wire               ovf     = rounded[24] != rounded[23];
    wire        [15:0] sat     = ovf ? (rounded[24] ? 16'h8000 : 16'h7FFF) : rounded[23:8];

    reg [15:0] dout_q;
    reg        dout_v;
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dout_q <= 16'd0;
            dout_v <= 1'b0;
        end else begin
            dout_v <= fir_v;
            if (fir_v) dout_q <= sat;
        end
    end
    assign dout       = dout_q;
    assign dout_valid = dout_v;

    // ---- threshold compare, registered with reset ---------------------------------------------
    reg over_q;
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            over_q <= 1'b0;
        else
            over_q <= $signed(dout_q) > $signed(thresh);
    end
    assign over = over_q;

    // ---- CRC-8 (polynomial x^8 + x^2 + x + 1, initial 0) over each output word, 16 bits a cycle
    function [7:0] crc8_step;
        input [7:0]  crc;
        input [15:0] data;
        integer i;
        reg [7:0] c;
        begin
            c = crc;
            for (i = 15; i >= 0; i = i - 1)
                c = {c[6:0], 1'b0} ^ ((c[7] ^ data[i]) ? 8'h07 : 8'h00);
            crc8_step = c;
        end
    endfunction

    reg [7:0] crc;
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            crc <= 8'd0;
        else if (acc_clr)
            crc <= 8'd0;
        else if (dout_v)
            crc <= crc8_step(crc, dout_q);
    end

    // ---- counters with reset: samples seen, cycles since the last clear -----------------------
    reg [15:0] sample_cnt;
    reg [15:0] cycle_cnt;
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample_cnt <= 16'd0;
            cycle_cnt  <= 16'd0;
        end else begin
            if (din_valid) sample_cnt <= sample_cnt + 16'd1;
            cycle_cnt <= acc_clr ? 16'd0 : cycle_cnt + 16'd1;
        end
    end

    // the counters fold into the CRC output so that they are observed
    assign crc_out = crc ^ sample_cnt[15:8] ^ sample_cnt[7:0] ^ cycle_cnt[15:8] ^ cycle_cnt[7:0];

endmodule
