`timescale 1ns/1ps
// Reset test of the march self-test on the clean model.
module tcam_march_reset_tb;

  localparam int CYCLE_LIMIT = 3000;
  localparam int RESET_AGAIN = 400;   // cycle of the second reset, inside the walking X

  logic        clk = 1'b0;
  logic        rst_n;
  logic        se, we;
  logic [3:0]  addr;
  logic [15:0] key, wdata, wcare, match;
  logic        at_speed = 1'b0;
  logic        done, pass, fail_multiple;
  logic [3:0]  fail_entry, fail_element, fail_bit;
  string       mode = "normal";

  logic        pin_se, pin_we;
  logic [3:0]  pin_addr;
  logic [15:0] pin_key, pin_wdata, pin_wcare;

  logic        sampling = 1'b0;
  int          samples = 0;
  int          unknown = 0;
  int          cycles = 0;

  always #2.5 clk = ~clk;

  // DUT, PIN DELAY AND MACRO
  tcam_march march (
    .clk, .rst_n, .at_speed, .se, .we, .addr, .key, .wdata, .wcare, .match,
    .done, .pass, .fail_entry, .fail_multiple, .fail_element, .fail_bit
  );

  assign #1.0 pin_se = se;
  assign #1.0 pin_we = we;
  assign #1.0 pin_addr = addr;
  assign #1.0 pin_key = key;
  assign #1.0 pin_wdata = wdata;
  assign #1.0 pin_wcare = wcare;

  tcam16x16 macro (
    .clk, .se(pin_se), .we(pin_we), .addr(pin_addr), .key(pin_key),
    .wdata(pin_wdata), .wcare(pin_wcare), .match
  );

  // UNKNOWN OUTPUTS
  // Every output port with an X or Z bit counts once at each sample, which is
  // taken on the falling edge from the first rising edge on.
  always @(negedge clk) begin
    if (sampling) begin
      samples++;
      unknown += $isunknown(se) + $isunknown(we) + $isunknown(addr) + $isunknown(key)
               + $isunknown(wdata) + $isunknown(wcare) + $isunknown(done) + $isunknown(pass)
               + $isunknown(fail_entry) + $isunknown(fail_multiple) + $isunknown(fail_element)
               + $isunknown(fail_bit);
    end
  end

  // MODE FROM THE COMMAND LINE
  // At speed the clock keeps its 50 % duty cycle here: the test is of reset.
  initial begin
    void'($value$plusargs("mode=%s", mode));
    if (mode == "normal") at_speed = 1'b0;
    else if (mode == "at_speed") at_speed = 1'b1;
    else begin
      $display("march_error unknown mode %0s", mode);
      $finish;
    end
  end

  // RESET, RESET AGAIN MID-RUN, RUN TO THE END
  initial begin
    #0.1 rst_n = 1'b0;
    @(posedge clk) sampling = 1'b1;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;

    repeat (RESET_AGAIN) @(negedge clk);
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    while (done !== 1'b1 && cycles < CYCLE_LIMIT) begin
      @(negedge clk);
      cycles++;
    end
    repeat (8) @(negedge clk);

    $display("march_reset mode=%0s samples=%0d unknown=%0d done=%b pass=%b fail_entry=%b ",
             mode, samples, unknown, done, pass, fail_entry,
             "fail_multiple=%b fail_element=%b fail_bit=%b cycles=%0d",
             fail_multiple, fail_element, fail_bit, cycles);
    $finish;
  end

endmodule
