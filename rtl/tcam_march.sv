// March self-test of the tcam16x16 macro through its own pins.
module tcam_march (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        at_speed,       // capture match on the falling edge

  output logic        se,
  output logic        we,
  output logic [3:0]  addr,
  output logic [15:0] key,
  output logic [15:0] wdata,
  output logic [15:0] wcare,
  input  logic [15:0] match,

  output logic        done,
  output logic        pass,
  output logic [3:0]  fail_entry,     // lowest failing entry
  output logic        fail_multiple,  // two or more entries failed
  output logic [3:0]  fail_element,
  output logic [3:0]  fail_bit        // flipped bit, or the walking X bit
);

  // MARCH ELEMENTS
  localparam logic [3:0] INIT_ZERO     = 4'd0;   // write only
  localparam logic [3:0] ONES_UP       = 4'd1;
  localparam logic [3:0] FLIP_ONES     = 4'd2;   // search only, one pass per bit
  localparam logic [3:0] ZEROS_DOWN    = 4'd3;
  localparam logic [3:0] FLIP_ZEROS    = 4'd4;   // search only, one pass per bit
  localparam logic [3:0] CHECKER_UP    = 4'd5;
  localparam logic [3:0] INVERSE_UP    = 4'd6;   // inverse checkerboard
  localparam logic [3:0] ADDRESS_UP    = 4'd7;
  localparam logic [3:0] WALK_ZERO_UP  = 4'd8;   // one pass per X bit
  localparam logic [3:0] WALK_ONE_DOWN = 4'd9;   // one pass per X bit
  localparam logic [3:0] FINISH        = 4'd10;

  logic [3:0]  element;
  logic [3:0]  entry;     // the flipped bit in FLIP_ONES and FLIP_ZEROS
  logic [3:0]  x_bit;
  logic        search_slot;

  logic        descending;
  logic        walking;
  logic        flipping;
  logic        last_entry;
  logic        last_pass;
  logic [3:0]  next_element;
  logic        next_descending;
  logic [15:0] board;
  logic [15:0] word;
  logic [15:0] x_mask;
  logic [15:0] flip_mask;

  // WORD AND DIRECTION OF THE ELEMENT
  assign board = entry[0] ? 16'haaaa : 16'h5555;

  always_comb begin
    descending = (element == ZEROS_DOWN) || (element == WALK_ONE_DOWN);
    walking = (element == WALK_ZERO_UP) || (element == WALK_ONE_DOWN);
    flipping = (element == FLIP_ONES) || (element == FLIP_ZEROS);
    x_mask = walking ? (16'h0001 << x_bit) : 16'h0000;
    flip_mask = 16'h0001 << entry;

    case (element)
      ONES_UP, FLIP_ONES, WALK_ONE_DOWN: word = 16'hffff;
      CHECKER_UP:                        word = board;
      INVERSE_UP:                        word = ~board;
      ADDRESS_UP:                        word = {~entry, entry, ~entry, entry};
      default:                           word = 16'h0000;
    endcase

    last_entry = descending ? (entry == 4'd0) : (entry == 4'd15);
    last_pass = !walking || (x_bit == 4'd15);
    next_element = element + 4'd1;
    next_descending = (next_element == ZEROS_DOWN) || (next_element == WALK_ONE_DOWN);
  end

  // SEQUENCE AND MACRO PINS
  // A write and its search take two cycles, because se with we makes match unknown.
  // The sequence moves on only in the second slot, so its flags and next values
  // are worked out in the first slot and registered. This splits the
  // element-to-element path, which misses setup at the slow corner in one cycle.
  // A flipped-bit element searches in both slots: the unflipped word, which
  // every entry matches, and then the word with one bit flipped, which every
  // entry misses in that bit alone.
  logic       at_last_entry;
  logic       at_last_pass;
  logic [3:0] stepped_entry;
  logic [3:0] restart_entry;      // first entry of the next pass
  logic [3:0] following_element;
  logic [3:0] following_entry;    // first entry of the next element

  logic       sent_valid;    // search on the pins
  logic       sent_flipped;
  logic [3:0] sent_element;
  logic [3:0] sent_entry;
  logic [3:0] sent_bit;
  logic       taken_valid;   // search taken by the macro
  logic       taken_flipped;
  logic [3:0] taken_element;
  logic [3:0] taken_entry;
  logic [3:0] taken_bit;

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
      sent_flipped <= 1'b0;
      sent_element <= INIT_ZERO;
      sent_entry <= 4'd0;
      sent_bit <= 4'd0;
      taken_valid <= 1'b0;
      taken_flipped <= 1'b0;
      taken_element <= INIT_ZERO;
      taken_entry <= 4'd0;
      taken_bit <= 4'd0;
    end else begin
      se <= 1'b0;
      we <= 1'b0;
      sent_valid <= 1'b0;
      taken_valid <= sent_valid;
      taken_flipped <= sent_flipped;
      taken_element <= sent_element;
      taken_entry <= sent_entry;
      taken_bit <= sent_bit;

      if (element != FINISH && !done) begin
        if (!search_slot) begin
          if (flipping) begin
            se <= 1'b1;
            key <= word;
            sent_valid <= 1'b1;
            sent_flipped <= 1'b0;
            sent_element <= element;
            sent_entry <= entry;
            sent_bit <= entry;
          end else begin
            we <= 1'b1;
            addr <= entry;
            wdata <= word;
            wcare <= ~x_mask;
          end

          at_last_entry <= last_entry;
          at_last_pass <= last_pass;
          stepped_entry <= descending ? entry - 4'd1 : entry + 4'd1;
          restart_entry <= descending ? 4'd15 : 4'd0;
          following_element <= next_element;
          following_entry <= next_descending ? 4'd15 : 4'd0;
        end else begin
          if (element != INIT_ZERO) begin
            se <= 1'b1;
            key <= flipping ? word ^ flip_mask : word ^ x_mask;
            sent_valid <= 1'b1;
            sent_flipped <= flipping;
            sent_element <= element;
            sent_entry <= entry;
            sent_bit <= flipping ? entry : x_bit;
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
  // pin delay, and its match is captured at edge n+2 (or on the falling edge
  // after n+1 at speed) and checked at edge n+3. Every key of a writing
  // element misses the words left by the element before, so the vector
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
      FLIP_ONES, FLIP_ZEROS:     expected = taken_flipped ? 16'h0000 : 16'hffff;
      ZEROS_DOWN, WALK_ONE_DOWN: expected = downward;
      CHECKER_UP:                expected = upward & parity;
      INVERSE_UP:                expected = ~(upward ^ parity);
      default:                   expected = 16'h0001 << taken_entry;
    endcase
  end

  // CAPTURE
  // match arrives 3.0 ns after the rising edge. In normal mode it goes straight
  // into a register at the next rising edge. At speed it is taken on the
  // falling edge, so the high phase set by the tester bounds the search time,
  // and moved to a register of its own at the next rising edge. The mode is
  // chosen after both registers, because a mux between the falling and the
  // rising edge leaves too little of the 1.5 ns low phase at the slow corner.
  logic [15:0] falling_match;
  logic        check_valid;
  logic [15:0] check_match;
  logic [15:0] check_falling;
  logic [15:0] check_expected;
  logic [3:0]  check_element;
  logic [3:0]  check_bit;

  always_ff @(negedge clk)
    falling_match <= match;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      check_valid <= 1'b0;
      check_match <= 16'h0000;
      check_falling <= 16'h0000;
      check_expected <= 16'h0000;
      check_element <= INIT_ZERO;
      check_bit <= 4'd0;
    end else begin
      check_valid <= taken_valid;
      check_match <= match;
      check_falling <= falling_match;
      check_expected <= expected;
      check_element <= taken_element;
      check_bit <= taken_bit;
    end
  end

  // COMPARE
  // An entry fails unless its difference is surely 0, so an unknown match bit
  // fails that entry in simulation instead of passing it or naming entry 0.
  logic [15:0] captured;
  logic [15:0] difference;
  logic [15:0] failed;
  logic        agree;
  logic        several;
  logic [3:0]  lowest;

  always_comb begin
    captured = at_speed ? check_falling : check_match;
    difference = captured ^ check_expected;
    for (int i = 0; i < 16; i++)
      failed[i] = (difference[i] !== 1'b0);

    agree = (failed == 16'h0000);
    several = ((failed & (failed - 16'h0001)) != 16'h0000);

    lowest = 4'd0;
    for (int i = 15; i >= 0; i--)
      if (failed[i])
        lowest = 4'(i);
  end

  // REPORT
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      done <= 1'b0;
      pass <= 1'b0;
      fail_entry <= 4'd0;
      fail_multiple <= 1'b0;
      fail_element <= 4'd0;
      fail_bit <= 4'd0;
    end else if (!done) begin
      if (check_valid && !agree) begin
        done <= 1'b1;
        fail_entry <= lowest;
        fail_multiple <= several;
        fail_element <= check_element;
        fail_bit <= check_bit;
      end else if (element == FINISH && !sent_valid && !taken_valid && !check_valid) begin
        done <= 1'b1;
        pass <= 1'b1;
      end
    end
  end

endmodule
