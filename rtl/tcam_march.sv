// March self-test of the tcam16x16 macro through its own pins.
module tcam_march (
  input  logic        clk,
  input  logic        rst_n,

  output logic        se,
  output logic        we,
  output logic [3:0]  addr,
  output logic [15:0] key,
  output logic [15:0] wdata,
  output logic [15:0] wcare,
  input  logic [15:0] match,

  output logic        done,
  output logic        pass,
  output logic [3:0]  fail_entry
);

  // MARCH ELEMENTS
  localparam logic [3:0] INIT_ZERO     = 4'd0;  // write only
  localparam logic [3:0] ONES_UP       = 4'd1;
  localparam logic [3:0] ZEROS_DOWN    = 4'd2;
  localparam logic [3:0] CHECKER_UP    = 4'd3;
  localparam logic [3:0] INVERSE_UP    = 4'd4;  // inverse checkerboard
  localparam logic [3:0] ADDRESS_UP    = 4'd5;
  localparam logic [3:0] WALK_ZERO_UP  = 4'd6;  // one pass per X bit
  localparam logic [3:0] WALK_ONE_DOWN = 4'd7;  // one pass per X bit
  localparam logic [3:0] FINISH        = 4'd8;

  logic [3:0]  element;
  logic [3:0]  entry;
  logic [3:0]  x_bit;
  logic        search_slot;

  logic        descending;
  logic        walking;
  logic        last_entry;
  logic        last_pass;
  logic [3:0]  next_element;
  logic        next_descending;
  logic [15:0] board;
  logic [15:0] word;
  logic [15:0] x_mask;

  // WORD AND DIRECTION OF THE ELEMENT
  assign board = entry[0] ? 16'haaaa : 16'h5555;

  always_comb begin
    descending = (element == ZEROS_DOWN) || (element == WALK_ONE_DOWN);
    walking = (element == WALK_ZERO_UP) || (element == WALK_ONE_DOWN);
    x_mask = walking ? (16'h0001 << x_bit) : 16'h0000;

    case (element)
      ONES_UP, WALK_ONE_DOWN: word = 16'hffff;
      CHECKER_UP:             word = board;
      INVERSE_UP:             word = ~board;
      ADDRESS_UP:             word = {~entry, entry, ~entry, entry};
      default:                word = 16'h0000;
    endcase

    last_entry = descending ? (entry == 4'd0) : (entry == 4'd15);
    last_pass = !walking || (x_bit == 4'd15);
    next_element = element + 4'd1;
    next_descending = (next_element == ZEROS_DOWN) || (next_element == WALK_ONE_DOWN);
  end

  // SEQUENCE AND MACRO PINS
  // A write and its search take two cycles, because se with we makes match unknown.
  // The sequence moves on only in the search slot, so its flags and next values
  // are worked out in the write slot before it and registered. This splits the
  // element-to-element path, which misses setup at the slow corner in one cycle.
  logic       at_last_entry;
  logic       at_last_pass;
  logic [3:0] stepped_entry;
  logic [3:0] restart_entry;      // first entry of the next pass
  logic [3:0] following_element;
  logic [3:0] following_entry;    // first entry of the next element

  logic       sent_valid;    // search on the pins
  logic [3:0] sent_element;
  logic [3:0] sent_entry;
  logic       taken_valid;   // search taken by the macro
  logic [3:0] taken_element;
  logic [3:0] taken_entry;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      element <= INIT_ZERO;
      entry <= 4'd0;
      x_bit <= 4'd0;
      search_slot <= 1'b0;
      at_last_entry <= 1'b0;
      at_last_pass <= 1'b0;
      stepped_entry <= 4'd0;
      restart_entry <= 4'd0;
      following_element <= INIT_ZERO;
      following_entry <= 4'd0;
      se <= 1'b0;
      we <= 1'b0;
      addr <= 4'd0;
      key <= 16'h0000;
      wdata <= 16'h0000;
      wcare <= 16'h0000;
      sent_valid <= 1'b0;
      sent_element <= INIT_ZERO;
      sent_entry <= 4'd0;
      taken_valid <= 1'b0;
      taken_element <= INIT_ZERO;
      taken_entry <= 4'd0;
    end else begin
      se <= 1'b0;
      we <= 1'b0;
      sent_valid <= 1'b0;
      taken_valid <= sent_valid;
      taken_element <= sent_element;
      taken_entry <= sent_entry;

      if (element != FINISH && !done) begin
        if (!search_slot) begin
          we <= 1'b1;
          addr <= entry;
          wdata <= word;
          wcare <= ~x_mask;

          at_last_entry <= last_entry;
          at_last_pass <= last_pass;
          stepped_entry <= descending ? entry - 4'd1 : entry + 4'd1;
          restart_entry <= descending ? 4'd15 : 4'd0;
          following_element <= next_element;
          following_entry <= next_descending ? 4'd15 : 4'd0;
        end else begin
          if (element != INIT_ZERO) begin
            se <= 1'b1;
            key <= word ^ x_mask;
            sent_valid <= 1'b1;
            sent_element <= element;
            sent_entry <= entry;
          end

          if (!at_last_entry)
            entry <= stepped_entry;
          else if (!at_last_pass) begin
            x_bit <= x_bit + 4'd1;
            entry <= restart_entry;
          end else begin
            element <= following_element;
            x_bit <= 4'd0;
            entry <= following_entry;
          end
        end
        search_slot <= !search_slot;
      end
    end
  end

  // EXPECTED MATCH VECTOR
  // The search issued at edge n reaches the macro at edge n+1 through the
  // pin delay, and its match is captured at edge n+2 and checked at edge n+3.
  // Every key misses the words left by the element before, so the vector
  // depends on the element and the entry alone.
  logic [15:0] upward;
  logic [15:0] downward;
  logic [15:0] parity;
  logic [15:0] expected;

  assign parity = taken_entry[0] ? 16'haaaa : 16'h5555;

  always_comb begin
    upward = 16'hffff >> (4'd15 - taken_entry);
    downward = 16'hffff << taken_entry;

    case (taken_element)
      ONES_UP, WALK_ZERO_UP:     expected = upward;
      ZEROS_DOWN, WALK_ONE_DOWN: expected = downward;
      CHECKER_UP:                expected = upward & parity;
      INVERSE_UP:                expected = ~(upward ^ parity);
      default:                   expected = 16'h0001 << taken_entry;
    endcase
  end

  // CAPTURE
  // match arrives 3.0 ns after the edge, so it goes straight into a register
  // and is compared in the next cycle against the vector registered with it.
  logic        check_valid;
  logic [15:0] check_match;
  logic [15:0] check_expected;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      check_valid <= 1'b0;
      check_match <= 16'h0000;
      check_expected <= 16'h0000;
    end else begin
      check_valid <= taken_valid;
      check_match <= match;
      check_expected <= expected;
    end
  end

  // COMPARE
  // The failing branch is the default, so an unknown match bit fails the
  // check in simulation instead of passing it.
  logic        agree;
  logic [15:0] difference;
  logic [3:0]  first_difference;

  always_comb begin
    agree = 1'b0;
    if (check_match == check_expected)
      agree = 1'b1;

    difference = check_match ^ check_expected;
    first_difference = 4'd0;
    for (int i = 15; i >= 0; i--)
      if (difference[i])
        first_difference = 4'(i);
  end

  // REPORT
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      done <= 1'b0;
      pass <= 1'b0;
      fail_entry <= 4'd0;
    end else if (!done) begin
      if (check_valid && !agree) begin
        done <= 1'b1;
        fail_entry <= first_difference;
      end else if (element == FINISH && !sent_valid && !taken_valid && !check_valid) begin
        done <= 1'b1;
        pass <= 1'b1;
      end
    end
  end

endmodule
