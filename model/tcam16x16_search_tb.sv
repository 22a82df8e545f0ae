`timescale 1ns/1ps
// Search-time testbench of the model: the search bench's words and searches.
module tcam16x16_search_tb #(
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
  parameter real V_THRESHOLD_MATCHING = 0.0161
);

  localparam real PERIOD = 5.0;
  localparam real OUTPUT_DELAY = 1.0;  // inputs change this long after an edge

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

  // REFERENCE ARRAY
  logic [15:0] ref_data [0:15];
  logic [15:0] ref_care [0:15];

  function automatic logic [15:0] expected(input logic [15:0] search_key);
    for (int k = 0; k < 16; k++)
      expected[k] = ((ref_data[k] ^ search_key) & ref_care[k]) == 0;
  endfunction

  // OPERATIONS: write every entry, entry 15 last, then a one-bit miss at
  // bit 0 of entry 15, a full match and the miss again, as in the
  // transistor bench. Entries 0 to 14 hold the bench's critical column at
  // bit 0 and X elsewhere (the slice's load cells), so the full match is one
  // of all 16 entries and the miss also misses in the 10 entries that store
  // 1. The next operation's inputs change 1 ns after an edge.
  localparam int OPS = 19;
  localparam logic [15:0] CRITICAL = 16'b1011_0011_1000_1101;  // entry 15, bit 0 stores 1
  bit          is_search [0:OPS-1];
  logic [15:0] op_word   [0:OPS-1];
  logic [15:0] op_care   [0:OPS-1];

  int errors = 0;
  int unknown = 0;
  real worst = 0;
  realtime launch;
  realtime match15_changed = -1;

  always @(match[15]) match15_changed = $realtime;

  function automatic string case_name(input int op);
    return op == 17 ? "match" : op == 16 ? "miss_a" : "miss_b";
  endfunction

  task automatic apply(input int op);
    if (op >= OPS) begin
      se = 0; we = 0;
    end else if (is_search[op]) begin
      se = 1; we = 0; key = op_word[op];
    end else begin
      se = 0; we = 1; addr = op[3:0]; wdata = op_word[op]; wcare = op_care[op];
      ref_data[op] = op_word[op];
      ref_care[op] = op_care[op];
    end
  endtask

  initial begin
    logic [15:0] want;
    real delay;
    // bit 0 of entries 0 to 14 is 11X11X11X11X11X
    for (int k = 0; k < 15; k++) begin
      is_search[k] = 0;
      op_word[k] = {15'h0000, k % 3 != 2};
      op_care[k] = {15'h0000, k % 3 != 2};
    end
    is_search[15] = 0;
    op_word[15] = CRITICAL;
    op_care[15] = 16'hffff;
    for (int k = 16; k < OPS; k++) begin
      is_search[k] = 1;
      op_word[k] = CRITICAL ^ (k == 17 ? 16'h0000 : 16'h0001);
    end

    #(OUTPUT_DELAY);
    apply(0);
    for (int op = 0; op < OPS; op++) begin
      @(posedge clk);
      launch = $realtime;
      want = is_search[op] ? expected(op_word[op]) : 'x;
      #(OUTPUT_DELAY);
      apply(op + 1);
      #(4.8 - OUTPUT_DELAY);
      if (is_search[op]) begin
        delay = match15_changed - launch;
        if ($isunknown(match)) unknown++;
        else if (match !== want) errors++;
        if (match15_changed < launch) errors++;
        else if (delay > worst) worst = delay;
        $display("search %h at %0.1f ns: match %h, expected %h, entry 15 after %0.4f ns",
                 op_word[op], launch, match, want, match15_changed < launch ? -1.0 : delay);
        $display("model_time_%s_ns = %0.6f", case_name(op), match15_changed < launch ? -1.0 : delay);
        $display("model_sl_%s_ns = %0.6f", case_name(op), dut.sl_at - launch);
        $display("model_trip_%s_ns = %0.6f", case_name(op), dut.trip_at - launch);
        $display("model_sae_%s_ns = %0.6f", case_name(op), dut.sae_at - launch);
        $display("model_margin_%s_mv = %0.3f", case_name(op),
                 (op == 17 ? 1e3 : -1e3) * (dut.ml_at_sae[15] - dut.rml_at_sae));
      end
    end

    $display("model_search_ns = %0.6f", worst);
    $display("model_errors = %0d", errors);
    $display("model_unknown = %0d", unknown);
    $finish;
  end

endmodule
