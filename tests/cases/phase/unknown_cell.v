// A cell the Liberty lacks
module unknown_cell (clk, a, b, x, y);
  input clk, a, b;
  output x, y;
  wire clk_n, clock;

  CKINV2 clock_invert (.A(clk), .Y(clk_n));
  CKINV2 clock_driver (.A(clk_n), .Y(clock));

  ANTP_MISSING a_stage1 (.CLK(clock), .A(a), .X(x));
  ANTN_BUF b_stage1 (.CLK(clock), .A(b), .Y(y));
endmodule
