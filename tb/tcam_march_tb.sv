`timescale 1ns/1ps
// Testbench of the march self-test on the model, with at most one planted defect.
module tcam_march_tb #(
  // The self-test's clock-to-output and wiring to the macro (ns); 0 for a zero-delay run
  parameter real PIN_DELAY = 1.0
);

  localparam int CYCLE_LIMIT = 3000;
  localparam real PERIOD = 5.0;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        at_speed = 1'b0;
  logic        se, we;
  logic [3:0]  addr;
  logic [15:0] key, wdata, wcare, match;
  logic        done, pass, fail_multiple;
  logic [3:0]  fail_entry, fail_element, fail_bit;

  logic        pin_se, pin_we;
  logic [3:0]  pin_addr;
  logic [15:0] pin_key, pin_wdata, pin_wcare;

  logic [3:0]  kind = 4'd0;
  logic [3:0]  entry = 4'd0;
  logic [3:0]  cell_bit = 4'd0;
  string       defect = "none";
  string       mode = "normal";
  real         high = PERIOD / 2.0;   // high phase of the clock (ns)
  int          number;
  int          cycles = 0;

  // CLOCK
  // Rising edges at 2.5 ns and every period after, whatever the high phase,
  // which is read from the command line before the first edge.
  initial begin
    #(PERIOD / 2.0);
    forever begin
      clk = 1'b1;
      #(high);
      clk = 1'b0;
      #(PERIOD - high);
    end
  end

  // DUT, PIN DELAY AND MACRO
  tcam_march march (
    .clk, .rst_n, .at_speed, .se, .we, .addr, .key, .wdata, .wcare, .match,
    .done, .pass, .fail_entry, .fail_multiple, .fail_element, .fail_bit
  );

  // The self-test's clock-to-output and the wiring to the macro, which keep
  // the pins steady through the macro's 0.5 ns hold window at the default delay.
  assign #(PIN_DELAY) pin_se = se;
  assign #(PIN_DELAY) pin_we = we;
  assign #(PIN_DELAY) pin_addr = addr;
  assign #(PIN_DELAY) pin_key = key;
  assign #(PIN_DELAY) pin_wdata = wdata;
  assign #(PIN_DELAY) pin_wcare = wcare;

  tcam_defect macro (
    .clk, .se(pin_se), .we(pin_we), .addr(pin_addr), .key(pin_key),
    .wdata(pin_wdata), .wcare(pin_wcare), .match,
    .kind, .entry, .cell_bit
  );

  // The model's parameters at another corner, where the bench asks for them
`ifdef TCAM_MODEL_PARAMS
  `include `TCAM_MODEL_PARAMS
`endif

  initial $display("march_model vdd=%.3f c_ml=%.4e c_rml=%.4e", macro.dut.VDD, macro.dut.C_ML, macro.dut.C_RML);

  // DEFECT AND MODE FROM THE COMMAND LINE
  initial begin
    void'($value$plusargs("defect=%s", defect));
    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("high=%f", high));
    if ($value$plusargs("entry=%d", number)) entry = number[3:0];
    if ($value$plusargs("bit=%d", number)) cell_bit = number[3:0];

    if (defect == "none") kind = 4'd0;
    else if (defect == "stuck_match") kind = 4'd1;
    else if (defect == "stuck_miss") kind = 4'd2;
    else if (defect == "no_x_cell") kind = 4'd3;
    else if (defect == "dead_word") kind = 4'd4;
    else if (defect == "weak_one") kind = 4'd5;
    else if (defect == "weak_zero") kind = 4'd6;
    else if (defect == "key_stuck_one") kind = 4'd7;
    else if (defect == "key_stuck_zero") kind = 4'd8;
    else if (defect == "x_first") kind = 4'd9;
    else if (defect == "late_match") kind = 4'd10;
    else if (defect == "half_one") kind = 4'd11;
    else if (defect == "faint_one") kind = 4'd12;
    else if (defect == "faint_zero") kind = 4'd13;
    else begin
      $display("march_error unknown defect %0s", defect);
      $finish;
    end

    if (mode == "normal") at_speed = 1'b0;
    else if (mode == "at_speed") at_speed = 1'b1;
    else begin
      $display("march_error unknown mode %0s", mode);
      $finish;
    end
    if (high <= 0.5 || high >= PERIOD - 0.5) begin
      $display("march_error high phase %.3f ns out of range", high);
      $finish;
    end
  end

  // COMPARE STACKS GIVEN A ONE-BIT MISS
  // The words written at the macro's pins are kept here. A search in which an
  // entry's word misses the key in exactly one bit marks that bit's stack:
  // stored 0 with key 1 (qa and sl), or stored 1 with key 0 (qb and slb).
  logic [15:0] stored_a [0:15];
  logic [15:0] stored_b [0:15];
  bit   [15:0] covered_a [0:15];
  bit   [15:0] covered_b [0:15];
  int          stacks;

  initial
    for (int k = 0; k < 16; k++) begin
      stored_a[k] = 'x;
      stored_b[k] = 'x;
      covered_a[k] = '0;
      covered_b[k] = '0;
    end

  always @(posedge clk) begin
    logic [15:0] misses;
    if (pin_we === 1'b1 && !$isunknown(pin_addr)) begin
      stored_a[pin_addr] = pin_wcare & ~pin_wdata;
      stored_b[pin_addr] = pin_wcare & pin_wdata;
    end else if (pin_we === 1'b0 && pin_se === 1'b1 && !$isunknown(pin_key)) begin
      for (int k = 0; k < 16; k++) begin
        misses = (stored_a[k] & pin_key) | (stored_b[k] & ~pin_key);
        if (!$isunknown(misses) && $countones(misses) == 1) begin
          covered_a[k] |= misses & stored_a[k];
          covered_b[k] |= misses & stored_b[k];
        end
      end
    end
  end

  // LATEST CHANGE OF MATCH AFTER ITS RISING EDGE
  realtime last_rise = 0;
  realtime latest = 0;

  always @(posedge clk) last_rise = $realtime;
  always @(match) if (last_rise > 0 && $realtime - last_rise > latest) latest = $realtime - last_rise;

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

    stacks = 0;
    for (int k = 0; k < 16; k++) stacks += $countones(covered_a[k]) + $countones(covered_b[k]);

    $display("march_run defect=%0s entry=%0d bit=%0d mode=%0s high=%.3f done=%b pass=%b fail_entry=%b ",
             defect, entry, cell_bit, mode, high, done, pass, fail_entry,
             "fail_multiple=%b fail_element=%b fail_bit=%b cycles=%0d stacks=%0d latest_match=%.3f",
             fail_multiple, fail_element, fail_bit, cycles, stacks, latest);
    $finish;
  end

endmodule
