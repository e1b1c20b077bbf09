// Gap placement: the central carry pipeline on a clock tree of every clock cell, with a tied carry input
module gaps (clk, g, p, carry, sum1, group_n);
  input clk;
  input [3:0] g;
  input [3:0] p;
  output [3:0] carry;
  output sum1, group_n;

  wire clk_root, clk_n, clock_carry, clock_delay2, clock_delay3;
  wire carry_in, tie_high;
  wire carry0_n, carry1_n, carry2_n, carry3_n;
  wire g1_1_n, p1_1_n;
  wire g2_1, g2_2_n, g2_3_n, g2_4;
  wire p2_1, p2_2_n, p2_3_n, p2_4;
  wire g3_1_n, g3_2_n, g3_3, g3_4, g3_5_n;
  wire p3_1_n, p3_2_n, p3_3, p3_4, p3_5_n;

  // Clock, with the polarity of the central block at every leaf
  CKBUF16 clock_root_driver (.A(clk), .X(clk_root));
  CKINV8 clock_invert (.A(clk_root), .Y(clk_n));
  CKINV2 clock_carry_driver (.A(clk_n), .Y(clock_carry));
  CKBUF4 clock_delay2_driver (.A(clk_root), .X(clock_delay2));
  CKINV2 clock_delay3_driver (.A(clk_n), .Y(clock_delay3));

  // Carry input tied low
  TIEHL carry_in_tie (.HI(tie_high), .LO(carry_in));
  // Bit 0, true carry
  ANTP_AO21 carry0_stage (.CLK(clock_carry), .A1(p[0]), .A2(carry_in), .B1(g[0]), .X(carry[0]));
  ANTN_BUF carry0_pass (.CLK(clock_carry), .A(carry[0]), .Y(carry0_n));

  // Bit 1, inverted carry
  ANTN_BUF g1_stage1 (.CLK(clock_carry), .A(g[1]), .Y(g1_1_n));
  ANTN_BUF p1_stage1 (.CLK(clock_carry), .A(p[1]), .Y(p1_1_n));
  ANTP_AO21 carry1_stage (.CLK(clock_carry), .A1(g1_1_n), .A2(carry0_n), .B1(p1_1_n), .X(carry1_n));
  ANTN_BUF carry1_pass (.CLK(clock_carry), .A(carry1_n), .Y(carry[1]));

  // Bit 2 input delay
  ANTP_BUF g2_stage1 (.CLK(clock_delay2), .A(g[2]), .X(g2_1));
  ANTN_BUF g2_stage2 (.CLK(clock_delay2), .A(g2_1), .Y(g2_2_n));
  ANTP_BUF g2_stage3 (.CLK(clock_delay2), .A(g2_2_n), .X(g2_3_n));
  ANTN_BUF g2_stage4 (.CLK(clock_delay2), .A(g2_3_n), .Y(g2_4));
  ANTP_BUF p2_stage1 (.CLK(clock_delay2), .A(p[2]), .X(p2_1));
  ANTN_BUF p2_stage2 (.CLK(clock_delay2), .A(p2_1), .Y(p2_2_n));
  ANTP_BUF p2_stage3 (.CLK(clock_delay2), .A(p2_2_n), .X(p2_3_n));
  ANTN_BUF p2_stage4 (.CLK(clock_delay2), .A(p2_3_n), .Y(p2_4));

  // Bit 2, true carry
  ANTP_AO21 carry2_stage (.CLK(clock_carry), .A1(p2_4), .A2(carry[1]), .B1(g2_4), .X(carry[2]));
  ANTN_BUF carry2_pass (.CLK(clock_carry), .A(carry[2]), .Y(carry2_n));

  // Bit 3 input delay
  ANTN_BUF g3_stage1 (.CLK(clock_delay3), .A(g[3]), .Y(g3_1_n));
  ANTP_BUF g3_stage2 (.CLK(clock_delay3), .A(g3_1_n), .X(g3_2_n));
  ANTN_BUF g3_stage3 (.CLK(clock_delay3), .A(g3_2_n), .Y(g3_3));
  ANTP_BUF g3_stage4 (.CLK(clock_delay3), .A(g3_3), .X(g3_4));
  ANTN_BUF g3_stage5 (.CLK(clock_delay3), .A(g3_4), .Y(g3_5_n));
  ANTN_BUF p3_stage1 (.CLK(clock_delay3), .A(p[3]), .Y(p3_1_n));
  ANTP_BUF p3_stage2 (.CLK(clock_delay3), .A(p3_1_n), .X(p3_2_n));
  ANTN_BUF p3_stage3 (.CLK(clock_delay3), .A(p3_2_n), .Y(p3_3));
  ANTP_BUF p3_stage4 (.CLK(clock_delay3), .A(p3_3), .X(p3_4));
  ANTN_BUF p3_stage5 (.CLK(clock_delay3), .A(p3_4), .Y(p3_5_n));

  // Bit 3, inverted carry
  ANTP_AO21 carry3_stage (.CLK(clock_carry), .A1(g3_5_n), .A2(carry2_n), .B1(p3_5_n), .X(carry3_n));
  ANTN_BUF carry3_pass (.CLK(clock_carry), .A(carry3_n), .Y(carry[3]));

  // Sum of bit 1 and a group term, so that every ANT cell is placed
  ANTP_XOR2 sum1_stage (.CLK(clock_carry), .A(p1_1_n), .B(carry0_n), .X(sum1));
  ANTN_AO21 group_stage (.CLK(clock_delay2), .A1(g2_3_n), .A2(p2_3_n), .B1(carry1_n), .Y(group_n));
endmodule
