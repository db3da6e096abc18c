// Damaged twin of counter.v: a statement without its semicolon does not parse.
module counter (input wire clk, output reg q);
  always @(posedge clk) q <= ~q
endmodule
