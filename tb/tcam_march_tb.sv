`timescale 1ns/1ps
// Testbench of the march self-test on the model, with at most one planted defect.
module tcam_march_tb;

  localparam int CYCLE_LIMIT = 3000;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        se, we;
  logic [3:0]  addr;
  logic [15:0] key, wdata, wcare, match;
  logic        done, pass;
  logic [3:0]  fail_entry;

  logic        pin_se, pin_we;
  logic [3:0]  pin_addr;
  logic [15:0] pin_key, pin_wdata, pin_wcare;

  logic [2:0]  kind = 3'd0;
  logic [3:0]  entry = 4'd0;
  logic [3:0]  cell_bit = 4'd0;
  string       defect = "none";
  int          number;
  int          cycles = 0;

  always #2.5 clk = ~clk;

  // DUT, PIN DELAY AND MACRO
  tcam_march march (
    .clk, .rst_n, .se, .we, .addr, .key, .wdata, .wcare, .match,
    .done, .pass, .fail_entry
  );

  // The self-test's clock-to-output and the wiring to the macro, which keep
  // the pins steady through the macro's 0.5 ns hold window.
  assign #1.0 pin_se = se;
  assign #1.0 pin_we = we;
  assign #1.0 pin_addr = addr;
  assign #1.0 pin_key = key;
  assign #1.0 pin_wdata = wdata;
  assign #1.0 pin_wcare = wcare;

  tcam_defect macro (
    .clk, .se(pin_se), .we(pin_we), .addr(pin_addr), .key(pin_key),
    .wdata(pin_wdata), .wcare(pin_wcare), .match,
    .kind, .entry, .cell_bit
  );

  // DEFECT FROM THE COMMAND LINE
  initial begin
    void'($value$plusargs("defect=%s", defect));
    if ($value$plusargs("entry=%d", number)) entry = number[3:0];
    if ($value$plusargs("bit=%d", number)) cell_bit = number[3:0];

    if (defect == "none") kind = 3'd0;
    else if (defect == "stuck_match") kind = 3'd1;
    else if (defect == "stuck_miss") kind = 3'd2;
    else if (defect == "no_x_cell") kind = 3'd3;
    else if (defect == "dead_word") kind = 3'd4;
    else begin
      $display("march_error unknown defect %0s", defect);
      $finish;
    end

    // A dead word line leaves the entry with a stale word of all 0 (every cell
    // reads as X) instead of the model's unknown power-up state. It is placed
    // after the model's own time-0 start and before the first write.
    if (kind == 3'd4) begin
      #0.001;
      macro.dut.qa[entry] = 16'h0000;
      macro.dut.qb[entry] = 16'h0000;
    end
  end

  // RESET, RUN AND REPORT
  // Reset falls just after time 0 so that the asynchronous reset sees an edge.
  initial begin
    #0.1 rst_n = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;

    while (done !== 1'b1 && cycles < CYCLE_LIMIT) begin
      @(negedge clk);
      cycles++;
    end

    $display("march_run defect=%0s entry=%0d bit=%0d done=%b pass=%b fail_entry=%b cycles=%0d",
             defect, entry, cell_bit, done, pass, fail_entry, cycles);
    $finish;
  end

endmodule
