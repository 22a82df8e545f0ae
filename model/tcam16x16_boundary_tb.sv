`timescale 1ns/1ps
// Weak-stack testbench of the model: a full match, then a one-bit miss on a stack at a share of its current.
module tcam16x16_boundary_tb #(
  parameter real VDD         = 1.8,
  parameter real T_CLK_SL    = 0.360,
  parameter real I_MISS      = 228.6e-6,
  parameter real C_ML        = 44.6e-15,
  parameter real C_RML       = 94.70e-15,
  parameter real V_TRIP      = 0.866,
  parameter real T_SAE       = 0.128,
  parameter real T_START     = 0.049,
  parameter real T_OUT_MATCH = 0.473,
  parameter real T_OUT_MISS  = 0.413,
  parameter real T_SAE_PRE   = 0.677,
  parameter real T_PRE       = 0.698,
  parameter real T_WRITE     = 1.656,
  parameter real V_THRESHOLD_MISSING  = 0.0419,
  parameter real V_THRESHOLD_MATCHING = 0.0161,
  parameter int  ENTRY       = 15,
  parameter int  BIT         = 0,
  parameter bit  STORED      = 1
);

  localparam real PERIOD = 5.0;
  localparam real OUTPUT_DELAY = 1.0;  // inputs change this long after an edge
  localparam logic [15:0] CRITICAL = 16'b1011_0011_1000_1101;  // the search bench's entry 15

  logic clk = 0;
  logic se = 0, we = 0;
  logic [3:0] addr = 0;
  logic [15:0] key = 0, wdata = 0, wcare = 0;
  logic [15:0] match;

  tcam16x16 #(
    .VDD(VDD), .T_CLK_SL(T_CLK_SL), .I_MISS(I_MISS), .C_ML(C_ML), .C_RML(C_RML),
    .V_TRIP(V_TRIP), .T_SAE(T_SAE), .T_START(T_START), .T_OUT_MATCH(T_OUT_MATCH),
    .T_OUT_MISS(T_OUT_MISS), .T_SAE_PRE(T_SAE_PRE), .T_PRE(T_PRE), .T_WRITE(T_WRITE),
    .V_THRESHOLD_MISSING(V_THRESHOLD_MISSING), .V_THRESHOLD_MATCHING(V_THRESHOLD_MATCHING)
  ) dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  real share;
  logic [15:0] word;
  logic [15:0] data [0:15];
  logic [15:0] care [0:15];
  logic [15:0] full_match, one_miss, want;
  int errors = 0;

  task automatic operate(input logic s, input logic w, input logic [3:0] a, input logic [15:0] k,
                         input logic [15:0] d, input logic [15:0] c);
    se = s; we = w; addr = a; key = k; wdata = d; wcare = c;
    @(posedge clk);
    #(OUTPUT_DELAY);
    se = 0; we = 0;
  endtask

  // WORDS
  // The weak entry holds the search bench's critical word with its stored
  // value at the bit. The other 15, in order, hold 11X11X11X11X11X at the bit
  // (1 standing for that value) and X elsewhere, as the slice's column.
  initial begin
    int other;
    if (!$value$plusargs("share=%f", share) || share < 0.0) begin
      $display("boundary_error no share of the current");
      $finish;
    end
    #0.01;
    if (STORED) dut.share_b[ENTRY][BIT] = share;
    else dut.share_a[ENTRY][BIT] = share;

    word = CRITICAL;
    word[BIT] = STORED;
    other = 0;
    for (int k = 0; k < 16; k++) begin
      if (k == ENTRY) begin
        data[k] = word;
        care[k] = 16'hffff;
      end else begin
        data[k] = STORED ? 16'h0001 << BIT : 16'h0000;
        care[k] = other % 3 != 2 ? 16'h0001 << BIT : 16'h0000;
        other++;
      end
    end

    // WRITES, THE FULL MATCH AND THE ONE-BIT MISS
    #(OUTPUT_DELAY);
    for (int k = 0; k < 16; k++) operate(0, 1, k[3:0], 'x, data[k], care[k]);
    operate(1, 0, 'x, word, 'x, 'x);
    #(4.8 - OUTPUT_DELAY);
    full_match = match;
    @(posedge clk);
    #(OUTPUT_DELAY);
    operate(1, 0, 'x, word ^ (16'h0001 << BIT), 'x, 'x);
    #(4.8 - OUTPUT_DELAY);
    one_miss = match;

    // READS
    for (int k = 0; k < 16; k++) want[k] = (care[k] & (16'h0001 << BIT)) == 0;
    if (full_match !== 16'hffff) errors++;
    for (int k = 0; k < 16; k++) if (k != ENTRY && one_miss[k] !== want[k]) errors++;
    $display("boundary_share = %0.6f", share);
    $display("boundary_full_match = %b", full_match);
    $display("boundary_one_miss = %b", one_miss);
    $display("boundary_errors = %0d", errors);
    $display("boundary_read = %b", one_miss[ENTRY]);
    $finish;
  end

endmodule
