// Central block testbench
`timescale 1ns/1ps
module central_tb;
  localparam integer VECTORS = 1024;
  localparam real HALF = 4.0;
  localparam real MOVE = 1.0;
  localparam real SAMPLE = 0.5;

  // Count half cycles from the falling edge that launches carry_in, g[0], p[0], g[2] and p[2]
  // to the edge that launches each output. The inputs g[1], p[1], g[3] and p[3] follow one edge later.
  localparam integer LATENCY0 = 1;
  localparam integer LATENCY1 = 4;
  localparam integer LATENCY2 = 5;
  localparam integer LATENCY3 = 8;

  reg clk, carry_in;
  reg [3:0] g, p;
  wire [3:0] carry;
  reg [8:0] vectors [0:VECTORS-1];
  integer edge_count, vector, errors, checks, seed;

  central dut (.clk(clk), .carry_in(carry_in), .g(g), .p(p), .carry(carry));

  function [3:0] reference(input [8:0] bits);
    reg cin;
    reg [3:0] gv, pv;
    begin
      {cin, gv, pv} = bits;
      reference[0] = gv[0] | pv[0] & cin;
      reference[1] = pv[1] & (gv[1] | reference[0]);
      reference[2] = gv[2] | pv[2] & reference[1];
      reference[3] = pv[3] & (gv[3] | reference[2]);
    end
  endfunction

  // Compare one output with the vector it carries
  task check(input integer bit_index, input integer latency, input integer capture);
    integer launch, index;
    reg [3:0] expected;
    begin
      launch = capture - 1 - latency;
      if (launch >= 0 && launch % 2 == 0 && launch / 2 < VECTORS) begin
        index = launch / 2;
        expected = reference(vectors[index]);
        checks = checks + 1;
        if (carry[bit_index] !== expected[bit_index]) begin
          errors = errors + 1;
          if (errors <= 10)
            $display("central_tb: vector %0d (carry_in %b g %b p %b) carry[%0d] is %b, expected %b at %0t",
                     index, vectors[index][8], vectors[index][7:4], vectors[index][3:0],
                     bit_index, carry[bit_index], expected[bit_index], $time);
        end
      end
    end
  endtask

  // Apply the inputs that one edge launches
  task apply(input integer launch);
    begin
      vector = launch / 2;
      if (vector < VECTORS) begin
        if (launch % 2 == 0) begin
          {carry_in, g[0], p[0], g[2], p[2]} = {vectors[vector][8], vectors[vector][4], vectors[vector][0],
                                                 vectors[vector][6], vectors[vector][2]};
        end else begin
          {g[1], p[1], g[3], p[3]} = {vectors[vector][5], vectors[vector][1], vectors[vector][7],
                                     vectors[vector][3]};
        end
      end
    end
  endtask

  initial begin
    // Fill the vectors, every input combination first
    seed = 20;
    for (vector = 0; vector < 512; vector = vector + 1)
      vectors[vector] = vector;
    for (vector = 512; vector < VECTORS; vector = vector + 1)
      vectors[vector] = $random(seed);

    errors = 0;
    checks = 0;
    clk = 1'b0;
    carry_in = 1'b0;
    g = 4'b0;
    p = 4'b0;
    #(MOVE) apply(0);

    // Run one half cycle a step
    for (edge_count = 1; edge_count <= 2 * VECTORS + LATENCY3 + 1; edge_count = edge_count + 1) begin
      #(HALF - MOVE - SAMPLE);
      check(0, LATENCY0, edge_count);
      check(1, LATENCY1, edge_count);
      check(2, LATENCY2, edge_count);
      check(3, LATENCY3, edge_count);
      #(SAMPLE) clk = ~clk;
      #(MOVE) apply(edge_count);
    end

    if (errors == 0 && checks == 4 * VECTORS)
      $display("central_tb: PASS, %0d vectors, %0d checks", VECTORS, checks);
    else
      $display("central_tb: FAIL, %0d errors in %0d checks of %0d", errors, checks, 4 * VECTORS);
    $finish;
  end
endmodule
