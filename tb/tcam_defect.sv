`timescale 1ns/1ps
// Model of the macro with one planted defect at the pins of one entry.
module tcam_defect (
  input  logic        clk, se, we,
  input  logic [3:0]  addr,
  input  logic [15:0] key, wdata, wcare,
  output logic [15:0] match,

  input  logic [2:0]  kind,
  input  logic [3:0]  entry,
  input  logic [3:0]  cell_bit
);

  // DEFECT KINDS
  localparam logic [2:0] NONE        = 3'd0;
  localparam logic [2:0] STUCK_MATCH = 3'd1;
  localparam logic [2:0] STUCK_MISS  = 3'd2;
  localparam logic [2:0] NO_X_CELL   = 3'd3;  // cell that cannot store X
  localparam logic [2:0] DEAD_WORD   = 3'd4;  // dead word line

  logic        model_we;
  logic [15:0] model_wcare;
  logic [15:0] model_match;
  logic [15:0] entry_mask;

  assign entry_mask = 16'h0001 << entry;

  // A write to the defective entry keeps care set on the bad cell, so that cell
  // stores wdata where X was asked for.
  assign model_we = (kind == DEAD_WORD && addr == entry) ? 1'b0 : we;
  assign model_wcare = (kind == NO_X_CELL && addr == entry) ? wcare | (16'h0001 << cell_bit) : wcare;

  assign match = (kind == STUCK_MATCH) ? model_match | entry_mask :
                 (kind == STUCK_MISS)  ? model_match & ~entry_mask : model_match;

  tcam16x16 dut (
    .clk   (clk),
    .se    (se),
    .we    (model_we),
    .addr  (addr),
    .key   (key),
    .wdata (wdata),
    .wcare (model_wcare),
    .match (model_match)
  );

endmodule
