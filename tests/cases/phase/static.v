// Clock inverters only
module static (clk, a, b, x, y);
  input clk, a, b;
  output x, y;

  CKINV2 a_invert (.A(a), .Y(x));
  CKINV2 b_invert (.A(b), .Y(y));
endmodule
