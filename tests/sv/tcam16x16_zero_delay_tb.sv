`timescale 1ns/1ps
// Zero-delay writes and searches: every input changes at the clock edge, as a chip simulation drives it.
module tcam16x16_zero_delay_tb #(
  parameter bit TIMING_CHECKS = 1
);

  logic clk = 0;
  logic se = 0, we = 0;
  logic [3:0] addr = 0;
  logic [15:0] key = 0, wdata = 0, wcare = 0;
  logic [15:0] match;

  tcam16x16 #(.TIMING_CHECKS(TIMING_CHECKS)) dut (.*);

  always #2.5 clk = ~clk;

  // OPERATIONS AND THEIR EXPECTED MATCH VECTORS
  localparam int MAX_OPS = 512;
  int          ops = 0;
  bit          op_write [0:MAX_OPS-1];
  logic [3:0]  op_addr  [0:MAX_OPS-1];
  logic [15:0] op_word  [0:MAX_OPS-1];
  logic [15:0] op_care  [0:MAX_OPS-1];
  logic [15:0] op_want  [0:MAX_OPS-1];

  logic [15:0] ref_data [0:15];
  logic [15:0] ref_care [0:15];

  function automatic logic [15:0] expected(input logic [15:0] search_key);
    for (int k = 0; k < 16; k++)
      expected[k] = ((ref_data[k] ^ search_key) & ref_care[k]) == 0;
  endfunction

  task automatic add_write(input int entry, input logic [15:0] data, input logic [15:0] care);
    op_write[ops] = 1;
    op_addr[ops] = entry[3:0];
    op_word[ops] = data;
    op_care[ops] = care;
    ref_data[entry] = data;
    ref_care[entry] = care;
    ops++;
  endtask

  task automatic add_search(input logic [15:0] search_key);
    op_write[ops] = 0;
    op_addr[ops] = 0;
    op_word[ops] = search_key;
    op_care[ops] = 0;
    op_want[ops] = expected(search_key);
    ops++;
  endtask

  // Entry k stores the pattern with k in its low nibble, so one entry matches its own word.
  task automatic element(input logic [15:0] pattern, input bit walking_x);
    logic [15:0] word;
    for (int k = 0; k < 16; k++) begin
      word = pattern ^ k;
      add_write(k, word, walking_x ? ~(16'h1 << k) : 16'hffff);
      if (walking_x) add_search(word ^ (16'h1 << k));
    end
    for (int k = 0; k < 16; k++) begin
      word = pattern ^ k;
      add_search(word);
      add_search(word ^ (16'h1 << (15 - k)));
    end
  endtask

  // STIMULUS AND CHECK
  // Operation i is driven at edge i, taken by the macro at edge i + 1 and read at edge i + 2.
  int cycle_count = 0;
  int errors = 0;
  int unknown = 0;
  int searches = 0;

  always @(posedge clk) begin
    if (cycle_count >= 2 && cycle_count - 2 < ops && !op_write[cycle_count - 2]) begin
      searches++;
      if ($isunknown(match)) unknown++;
      else if (match !== op_want[cycle_count - 2]) begin
        errors++;
        $display("FAIL search %h: match %h, expected %h", op_word[cycle_count - 2], match,
                 op_want[cycle_count - 2]);
      end
    end
    if (cycle_count < ops) begin
      we <= op_write[cycle_count];
      se <= !op_write[cycle_count];
      addr <= op_addr[cycle_count];
      key <= op_word[cycle_count];
      wdata <= op_word[cycle_count];
      wcare <= op_care[cycle_count];
    end else begin
      we <= 0;
      se <= 0;
    end
    cycle_count++;
  end

  initial begin
    element(16'h0000, 0);
    element(16'hffff, 0);
    element(16'h5550, 0);
    element(16'haaa0, 0);
    element(16'h0000, 1);
    element(16'hfff0, 1);
    wait (cycle_count == ops + 3);
    $display("zero_delay_searches = %0d", searches);
    $display("zero_delay_errors = %0d", errors);
    $display("zero_delay_unknown = %0d", unknown);
    $finish;
  end

endmodule
