`timescale 1ns/1ps
// Model of the macro with one planted defect at the pins of one entry or column.
module tcam_defect (
  input  logic        clk, se, we,
  input  logic [3:0]  addr,
  input  logic [15:0] key, wdata, wcare,
  output logic [15:0] match,

  input  logic [3:0]  kind,
  input  logic [3:0]  entry,
  input  logic [3:0]  cell_bit
);

  // DEFECT KINDS
  localparam logic [3:0] NONE           = 4'd0;
  localparam logic [3:0] STUCK_MATCH    = 4'd1;
  localparam logic [3:0] STUCK_MISS     = 4'd2;
  localparam logic [3:0] NO_X_CELL      = 4'd3;   // cell that cannot store X
  localparam logic [3:0] DEAD_WORD      = 4'd4;   // dead word line
  localparam logic [3:0] WEAK_ONE       = 4'd5;   // stored-1 stack at a quarter current
  localparam logic [3:0] WEAK_ZERO      = 4'd6;   // stored-0 stack at a quarter current
  localparam logic [3:0] KEY_STUCK_ONE  = 4'd7;   // search line of a column
  localparam logic [3:0] KEY_STUCK_ZERO = 4'd8;
  localparam logic [3:0] X_FIRST        = 4'd9;   // match unknown after the first search
  localparam logic [3:0] LATE_MATCH     = 4'd10;  // every match changes 3.3 ns after the edge
  localparam logic [3:0] HALF_ONE       = 4'd11;  // stored-1 stack at half current, not a defect
  localparam logic [3:0] FAINT_ONE      = 4'd12;  // stored-1 stack at an eighth of the current
  localparam logic [3:0] FAINT_ZERO     = 4'd13;  // stored-0 stack at an eighth of the current

  localparam real WEAK_SHARE = 0.25;   // of a one-bit miss's current
  localparam real HALF_SHARE = 0.5;
  localparam real FAINT_SHARE = 0.125;
  localparam real LATE_NS = 3.3;

  logic        model_we;
  logic [3:0]  model_addr;
  logic [15:0] model_key;
  logic [15:0] model_wdata;
  logic [15:0] model_wcare;
  logic [15:0] model_match;
  logic [15:0] entry_mask;
  logic [15:0] bit_mask;

  assign entry_mask = 16'h0001 << entry;
  assign bit_mask = 16'h0001 << cell_bit;

  // STALE WORD OF A DEAD WORD LINE
  // The word line of the entry is dead from the start, and the entry holds an
  // all-0 word (every cell reads as X) written before it died. That word is
  // written through the model's own pins at the first edge, before the
  // self-test leaves reset, and held past the model's hold window.
  logic preset = 1'b0;

  initial begin
    #0.01;
    if (kind == DEAD_WORD) begin
      preset = 1'b1;
      @(posedge clk);
      #1.0 preset = 1'b0;
    end
  end

  // PINS OF THE MODEL
  // A write to the entry with the cell that cannot store X keeps care set on
  // that cell, so it stores wdata where X was asked for.
  always_comb begin
    model_we = we;
    model_addr = addr;
    model_wdata = wdata;
    model_wcare = wcare;
    model_key = key;

    if (kind == DEAD_WORD && addr == entry) model_we = 1'b0;
    if (kind == NO_X_CELL && addr == entry) model_wcare = wcare | bit_mask;
    if (kind == KEY_STUCK_ONE) model_key = key | bit_mask;
    if (kind == KEY_STUCK_ZERO) model_key = key & ~bit_mask;

    if (preset) begin
      model_we = 1'b1;
      model_addr = entry;
      model_wdata = 16'h0000;
      model_wcare = 16'h0000;
    end
  end

  tcam16x16 dut (
    .clk   (clk),
    .se    (se),
    .we    (model_we),
    .addr  (model_addr),
    .key   (model_key),
    .wdata (model_wdata),
    .wcare (model_wcare),
    .match (model_match)
  );

  // WEAK STACK
  // The stack of the entry and bit draws its share of a one-bit miss's current
  // in the model, which reads its line against the replica as the latch starts.
  logic weak_kind;
  logic stored_one;
  real  share;

  assign weak_kind = (kind == WEAK_ONE || kind == WEAK_ZERO || kind == HALF_ONE
                      || kind == FAINT_ONE || kind == FAINT_ZERO);
  assign stored_one = (kind == WEAK_ONE || kind == HALF_ONE || kind == FAINT_ONE);

  initial begin
    #0.01;
    share = kind == HALF_ONE ? HALF_SHARE
          : (kind == FAINT_ONE || kind == FAINT_ZERO) ? FAINT_SHARE : WEAK_SHARE;
    if (weak_kind && stored_one) dut.share_b[entry][cell_bit] = share;
    else if (weak_kind) dut.share_a[entry][cell_bit] = share;
  end

  // CLOCK EDGE TO MATCH
  real rml_slope;      // V per ns
  real match_ns;

  initial begin
    #0.01;
    rml_slope = dut.I_MISS / 2.0 / dut.C_RML * 1e-9;
    match_ns = dut.T_CLK_SL + (dut.VDD - dut.V_TRIP) / rml_slope + dut.T_SAE + dut.T_OUT_MATCH;
  end

  // LATE MATCH
  // A transport delay, so that no change of match is swallowed.
  logic [15:0] late_match = 'x;

  always @(model_match)
    late_match <= #(LATE_NS - match_ns) model_match;

  // UNKNOWN MATCH AFTER THE FIRST SEARCH
  // The entry's match is X from the first search to the second.
  int searches = 0;

  always @(posedge clk)
    if (model_we === 1'b0 && se === 1'b1) searches++;

  // OUTPUT
  // One expression, so that match has no zero-width glitch.
  logic [15:0] unknown_entry;

  assign unknown_entry = entry_mask & 16'bx;

  assign match = (kind == STUCK_MATCH) ? model_match | entry_mask :
                 (kind == STUCK_MISS) ? model_match & ~entry_mask :
                 (kind == X_FIRST && searches == 1) ? (model_match & ~entry_mask) | unknown_entry :
                 (kind == LATE_MATCH) ? late_match : model_match;

endmodule
