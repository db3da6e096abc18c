// A small clocked design for the flow's damaged twins: quick to place and route, yet it has
// flip-flops, a clock, logic and IO, so a moved pin or a changed setup time shows.
module counter (input wire clk, input wire rst, input wire en, output reg [3:0] q);
  always @(posedge clk)
    if (rst) q <= 4'd0;
    else if (en) q <= q + 4'd1;
endmodule
