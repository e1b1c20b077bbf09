// ANT model testbench: data that moves while a stage evaluates
`timescale 1ns/1ps
module ant_late_input_tb;
  reg clk, a;
  wire x, y;
  integer errors;

  ANTP_BUF antp (.CLK(clk), .A(a), .X(x));
  ANTN_BUF antn (.CLK(~clk), .A(a), .Y(y));

  // Evaluate twice in time, then move A while both stages evaluate
  initial begin
    errors = 0;
    clk = 1'b0;
    a = 1'b1;
    #4 clk = 1'b1;
    #2 if (x !== 1'b1 || y !== 1'b0) errors = errors + 1;
    #2 clk = 1'b0;
    a = 1'b0;
    #4 clk = 1'b1;
    #2 if (x !== 1'b0 || y !== 1'b1) errors = errors + 1;
    a = 1'b1;
    #1 if (x !== 1'bx || y !== 1'bx) errors = errors + 1;
    if (errors == 0) $display("ant_late_input_tb: PASS");
    else $display("ant_late_input_tb: FAIL, %0d errors", errors);
    $finish;
  end
endmodule
