`timescale 1ns/1ps
// Unknown inputs, the illegal cell state and broken timing give X where they reach an output.
module tcam16x16_unknown_tb #(
  parameter bit TIMING_CHECKS = 1
);

  logic clk = 0;
  logic se = 0, we = 0;
  logic [3:0] addr = 0;
  logic [15:0] key = 0, wdata = 0, wcare = 0;
  logic [15:0] match;

  tcam16x16 #(.TIMING_CHECKS(TIMING_CHECKS)) dut (.*);

  // broken setup or hold gives X only while the model checks timing
  bit checking;
  initial checking = TIMING_CHECKS && !$test$plusargs("tcam_no_timing_check");

  always #2.5 clk = ~clk;

  int failures = 0;

  task automatic check(input string name, input logic [15:0] want);
    if (match !== want) begin
      failures++;
      $display("FAIL %s: match %b, expected %b", name, match, want);
    end else $display("ok   %s: match %b", name, match);
  endtask

  // One operation every other cycle: inputs change 1 ns after an edge, the
  // outputs are read 4.8 ns after it, and an idle cycle follows.
  task automatic operate(input logic s, input logic w, input logic [3:0] a, input logic [15:0] k,
                         input logic [15:0] d, input logic [15:0] c);
    se = s; we = w; addr = a; key = k; wdata = d; wcare = c;
    @(posedge clk);
    #1.0;
    se = 0; we = 0;
    #3.8;
    @(posedge clk);
    #1.0;
  endtask

  initial begin
    @(posedge clk);
    #1.0;

    // ENTRY k STORES k IN ITS LOW NIBBLE, ENTRY 5 DON'T CARE ON BIT 8
    for (int k = 0; k < 16; k++)
      operate(0, 1, k[3:0], 'x, {12'h000, k[3:0]}, k == 5 ? 16'hfeff : 16'hffff);
    operate(1, 0, 'x, 16'h0003, 'x, 'x);
    check("search of 3", 16'h0008);

    // AN UNKNOWN KEY BIT
    operate(1, 0, 'x, 16'h0005, 'x, 'x);
    check("search of 5", 16'h0020);
    operate(1, 0, 'x, {7'h00, 1'bx, 8'h05}, 'x, 'x);
    check("bit 8 unknown: entry 5 ignores it, the others miss elsewhere", 16'h0020);
    operate(1, 0, 'x, {7'h00, 1'bx, 8'h03}, 'x, 'x);
    check("bit 8 unknown: entry 3 cares", 16'b0000_0000_0000_x000);

    // A WRITE AND A SEARCH IN ONE CYCLE
    operate(1, 1, 4'd9, 16'h0009, 16'h0009, 16'hffff);
    check("write with search", 16'hxxxx);
    operate(1, 0, 'x, 16'h0009, 'x, 'x);
    check("the write was made", 16'h0200);

    // THE ILLEGAL CELL STATE
    dut.qa[12][15] = 1'b1;
    dut.qb[12][15] = 1'b1;
    operate(1, 0, 'x, 16'h000c, 'x, 'x);
    check("illegal cell in entry 12", 16'b000x_0000_0000_0000);

    // AN UNKNOWN DATA BIT IS STORED UNKNOWN
    operate(0, 1, 4'd7, 'x, {12'h000, 3'b011, 1'bx}, 16'hffff);
    operate(1, 0, 'x, 16'h0007, 'x, 'x);
    check("entry 7 written with an unknown bit", 16'b0000_0000_x000_0000);

    // KEY CHANGED INSIDE THE HOLD WINDOW
    se = 1; key = 16'h0004;
    @(posedge clk);
    #0.2;
    key = 16'h0002;
    se = 0;
    #4.6;
    check("key changed 0.2 ns after the edge", checking ? 16'hxxxx : 16'h0010);
    @(posedge clk);
    #1.0;

    // KEY CHANGED INSIDE THE SETUP WINDOW
    @(posedge clk);
    #4.9;
    se = 1; key = 16'h000d;
    @(posedge clk);
    #1.0;
    se = 0;
    #3.8;
    check("key changed 0.1 ns before the edge", checking ? 16'hxxxx : 16'h2000);
    @(posedge clk);
    #1.0;


    // UNKNOWN SEARCH ENABLE
    operate(1, 0, 'x, 16'h0004, 'x, 'x);
    check("search of 4", 16'h0010);
    operate(1'bx, 0, 'x, 16'h0004, 'x, 'x);
    check("unknown search enable", 16'hxxxx);

    // A WRITE WHOSE DATA CHANGES INSIDE THE HOLD WINDOW
    we = 1; addr = 4'd11; wdata = 16'h000b; wcare = 16'hffff;
    @(posedge clk);
    #0.3;
    wdata = 16'h0000;
    we = 0;
    #4.5;
    @(posedge clk);
    #1.0;
    operate(1, 0, 'x, 16'h000b, 'x, 'x);
    check("entry 11 written with its data changed 0.3 ns after the edge",
          checking ? 16'b0000_x000_0000_0000 : 16'h0800);

    $display("timing_checks = %0d", checking);
    $display("unknown_failures = %0d", failures);
    $finish;
  end

endmodule
