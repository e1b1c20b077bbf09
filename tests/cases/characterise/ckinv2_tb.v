// CKINV2 model testbench
`timescale 1ns/1ps
module ckinv2_tb;
  reg a;
  wire y;
  integer errors;

  CKINV2 dut (.A(a), .Y(y));

  // Check both levels after the specify delays
  initial begin
    errors = 0;
    a = 1'b0;
    #1 if (y !== 1'b1) errors = errors + 1;
    a = 1'b1;
    #0.05 if (y !== 1'b1) errors = errors + 1;
    #1 if (y !== 1'b0) errors = errors + 1;
    a = 1'b0;
    #1 if (y !== 1'b1) errors = errors + 1;
    if (errors == 0) $display("ckinv2_tb: PASS");
    else $display("ckinv2_tb: FAIL, %0d errors", errors);
    $finish;
  end
endmodule
