// ANTP_BUF feeding ANTP_BUF
module antp_chain (clk, a, b, x, y);
  input clk, a, b;
  output x, y;
  wire clk_n, clock, a_1;

  CKINV2 clock_invert (.A(clk), .Y(clk_n));
  CKINV2 clock_driver (.A(clk_n), .Y(clock));

  ANTP_BUF a_stage1 (.CLK(clock), .A(a), .X(a_1));
  ANTP_BUF a_stage2 (.CLK(clock), .A(a_1), .X(x));
  ANTN_BUF b_stage1 (.CLK(clock), .A(b), .Y(y));
endmodule
