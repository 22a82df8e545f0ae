`timescale 1ns/1ps
// Real-number model of the 16 x 16 ternary CAM macro, timed from block simulations.
module tcam16x16 #(
  // Defaults are the tt figures of the model bench, block simulations with the core extracted
  // (signoff sim signoff/tcam.toml model --corner tt, commit 3ae4a18).
  parameter real VDD         = 1.8,
  parameter real T_CLK_SL    = 0.360,     // clk to search lines at the far word (ns)
  parameter real I_MISS      = 228.6e-6,  // one missing bit's compare stacks on a full line (A)
  parameter real C_ML        = 44.6e-15,  // match line (F)
  parameter real C_RML       = 62.99e-15, // replica match line, timed from the far search line (F)
  parameter real V_TRIP      = 0.858,     // rml where the trip inverter crosses half swing (V)
  parameter real T_SAE       = 0.063,     // trip to sae_n (ns)
  parameter real T_START     = 0.045,     // sae_n to the latch starting, dp plus dn 50 mV above vss (ns)
  parameter real T_OUT_MATCH = 0.449,     // sae_n to match rising (ns)
  parameter real T_OUT_MISS  = 0.409,     // sae_n to match falling (ns)
  parameter real T_SAE_PRE   = 0.682,     // sae_n to the precharge turning on (ns)
  parameter real T_PRE       = 0.688,     // precharge to within 20 mV of vdd (ns)
  parameter real T_WRITE     = 1.656,     // clk to word line falling, the cells hold the new word (ns)
  // The latch reads a match once ml is this far above rml as it starts. The threshold moves
  // with the number of other entries that match in the search, linearly between these two,
  // which the model bench takes from its own runs of bench/offset.sp without mismatch.
  parameter real V_THRESHOLD_MISSING  = 0.0300,  // the 15 other entries missing (V)
  parameter real V_THRESHOLD_MATCHING = 0.0088,  // the 15 other entries matching (V)
  // Setup and hold are typed from the macro's timing table, not taken per corner: 0.3 ns is
  // the setup rerun of every input at every corner, and 0.5 ns the hold that every bench keeps
  // (the input latches close 0.16 to 0.27 ns after the edge).
  parameter real T_SETUP     = 0.3,      // inputs stable before the rising edge (ns)
  parameter real T_HOLD      = 0.5,      // and after it (ns)
  // A zero-delay chip simulation changes inputs at the edge itself, so it turns the setup and
  // hold check off here or with +tcam_no_timing_check.
  parameter bit  TIMING_CHECKS = 1,
  parameter real STEP        = 0.005     // time step of the falling lines (ns)
) (
  input  logic        clk,
  input  logic        se,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [15:0] key,
  input  logic [15:0] wdata,
  input  logic [15:0] wcare,
  output logic [15:0] match
);

  localparam int ENTRIES = 16;
  localparam int BITS = 16;

  // STORAGE: stored 0 is qa=1 qb=0, stored 1 is qa=0 qb=1, don't care is 0 0
  logic [BITS-1:0] qa [0:ENTRIES-1];
  logic [BITS-1:0] qb [0:ENTRIES-1];

  // LINES
  real ml [0:ENTRIES-1];
  real rml;
  realtime restored_at;

  // INPUT TIMING
  realtime last_edge;
  realtime last_change;
  bit      hold_broken;
  bit      checking;

  // STAGE TIMES AND LINES AT SAE OF THE LAST SEARCH, for the testbenches
  realtime sl_at, trip_at, sae_at, start_at;
  real ml_at_sae [0:ENTRIES-1];
  real rml_at_sae;

  // STACK CURRENTS
  // Each compare stack draws its share of I_MISS: 1 in the macro. A testbench
  // may set a share before the first search to plant a weak stack.
  real share_a [0:ENTRIES-1][0:BITS-1];  // stored-0 stack (qa, sl)
  real share_b [0:ENTRIES-1][0:BITS-1];  // stored-1 stack (qb, slb)

  initial begin
    checking = TIMING_CHECKS && !$test$plusargs("tcam_no_timing_check");
    match = 'x;
    rml = VDD;
    for (int k = 0; k < ENTRIES; k++) ml[k] = VDD;
    restored_at = 0;
    last_edge = -1e9;
    last_change = -1e9;
    hold_broken = 0;
    for (int k = 0; k < ENTRIES; k++)
      for (int b = 0; b < BITS; b++) begin
        share_a[k][b] = 1.0;
        share_b[k][b] = 1.0;
      end
    if (T_START >= T_OUT_MATCH || T_START >= T_OUT_MISS || T_START >= T_SAE_PRE)
      $fatal(1, "tcam16x16: T_START %f ns is not before the outputs and the precharge", T_START);
    if (T_SAE + T_START <= 0.0)
      $fatal(1, "tcam16x16: T_SAE + T_START is %f ns, so the latch would start before the trip", T_SAE + T_START);
  end

  always @(se, we, addr, key, wdata, wcare) begin
    last_change = $realtime;
    if (checking && $realtime - last_edge < T_HOLD) hold_broken = 1;
  end

  // COMPARE
  // A missing bit discharges the line through its stack. An unknown key bit
  // or cell, or the illegal state, leaves the line's fate unknown unless
  // another bit surely misses.
  int missing [0:ENTRIES-1];
  bit unknown [0:ENTRIES-1];
  real current [0:ENTRIES-1];  // in one-bit misses
  logic decision [0:ENTRIES-1];

  task automatic compare(input logic [BITS-1:0] search_key);
    logic hit;
    for (int k = 0; k < ENTRIES; k++) begin
      missing[k] = 0;
      unknown[k] = 0;
      current[k] = 0.0;
      for (int b = 0; b < BITS; b++) begin
        hit = (qa[k][b] & search_key[b]) | (qb[k][b] & ~search_key[b]);
        if (qa[k][b] === 1'b1 && qb[k][b] === 1'b1) unknown[k] = 1;
        else if (hit === 1'b1) begin
          missing[k]++;
          current[k] += ((qa[k][b] & search_key[b]) === 1'b1) ? share_a[k][b] : share_b[k][b];
        end
        else if (hit !== 1'b0) unknown[k] = 1;
      end
    end
  endtask

  // THRESHOLD
  // An entry whose fate is unknown may or may not match, so the threshold of
  // each other entry lies between the two counts.
  function automatic real threshold(input int others_matching);
    return V_THRESHOLD_MISSING
           + (V_THRESHOLD_MATCHING - V_THRESHOLD_MISSING) * others_matching / (ENTRIES - 1);
  endfunction

  task automatic sense(input bit bad);
    int matching, unsure;
    real low, high, margin;
    for (int k = 0; k < ENTRIES; k++) begin
      matching = 0;
      unsure = 0;
      for (int j = 0; j < ENTRIES; j++)
        if (j != k && missing[j] == 0) begin
          if (unknown[j]) unsure++;
          else matching++;
        end
      low = threshold(matching);
      high = threshold(matching + unsure);
      if (low > high) begin
        low = threshold(matching + unsure);
        high = threshold(matching);
      end
      margin = ml[k] - rml;
      // two lines that both ran down to vss leave the latch undecided
      if (bad || (unknown[k] && missing[k] == 0) || (ml[k] <= 0.0 && rml <= 0.0)
          || (margin >= low && margin <= high)) decision[k] = 1'bx;
      else decision[k] = (margin > high) ? 1'b1 : 1'b0;
    end
  endtask

  // EVALUATION
  // dV/dt = -n I_MISS / C_ML on a match line with n missing bits (the sum of
  // their stacks' shares), -(I_MISS / 2) / C_RML on the replica. The replica is
  // stepped exactly onto the trip level.
  task automatic fall(input real duration, input bit to_trip);
    real elapsed, dt, rml_slope;
    rml_slope = I_MISS / 2.0 / C_RML * 1e-9;  // V per ns
    elapsed = 0;
    while (to_trip ? rml > V_TRIP : elapsed < duration) begin
      dt = STEP;
      if (to_trip && (rml - V_TRIP) / rml_slope < dt) dt = (rml - V_TRIP) / rml_slope;
      if (!to_trip && duration - elapsed < dt) dt = duration - elapsed;
      #(dt);
      elapsed += dt;
      rml = rml - rml_slope * dt;
      if (to_trip && rml < V_TRIP + 1e-9) rml = V_TRIP;
      if (rml < 0.0) rml = 0.0;
      for (int k = 0; k < ENTRIES; k++) begin
        ml[k] = ml[k] - current[k] * I_MISS / C_ML * 1e-9 * dt;
        if (ml[k] < 0.0) ml[k] = 0.0;
      end
    end
  endtask

  task automatic note_sae();
    sae_at = $realtime;
    rml_at_sae = rml;
    for (int k = 0; k < ENTRIES; k++) ml_at_sae[k] = ml[k];
  endtask

  task automatic search(input logic [BITS-1:0] search_key, input bit bad);
    realtime launch, since;
    launch = $realtime;
    compare(search_key);

    #(T_CLK_SL);
    sl_at = $realtime;
    if ($realtime < restored_at) bad = 1;  // lines still precharging
    fall(0.0, 1);
    trip_at = $realtime;
    if (hold_broken && last_edge == launch) bad = 1;

    // SENSE AND OUTPUT LATCH
    // The lines are read as the latch starts, T_START after sae_n; the outputs
    // and the precharge are timed from sae_n. A slow sae_n edge lets the tails
    // conduct before its half swing, where T_START is negative.
    if (T_START >= 0.0) begin
      fall(T_SAE, 0);
      note_sae();
      fall(T_START, 0);
      start_at = $realtime;
      sense(bad);
    end else begin
      fall(T_SAE + T_START, 0);
      start_at = $realtime;
      sense(bad);
      fall(-T_START, 0);
      note_sae();
    end
    since = $realtime - sae_at;
    fork
      #(T_OUT_MATCH - since) for (int k = 0; k < ENTRIES; k++) if (decision[k] === 1'b1) match[k] = 1'b1;
      #(T_OUT_MISS - since) for (int k = 0; k < ENTRIES; k++) if (decision[k] === 1'b0) match[k] = 1'b0;
      #((T_OUT_MATCH > T_OUT_MISS ? T_OUT_MATCH : T_OUT_MISS) - since)
        for (int k = 0; k < ENTRIES; k++) if (decision[k] === 1'bx) match[k] = 1'bx;
    join_none

    // PRECHARGE
    restored_at = sae_at + T_SAE_PRE + T_PRE;
    #(T_SAE_PRE + T_PRE - since);
    rml = VDD;
    for (int k = 0; k < ENTRIES; k++) ml[k] = VDD;
  endtask

  // WRITE
  // qa = wcare & ~wdata, qb = wcare & wdata at the end of the word-line pulse.
  // An unknown address may have written any entry.
  task automatic write(input logic [3:0] entry, input logic [BITS-1:0] data,
                       input logic [BITS-1:0] care, input bit bad, input logic with_search);
    realtime launch;
    launch = $realtime;
    #(T_WRITE);
    if (hold_broken && last_edge == launch) bad = 1;
    for (int k = 0; k < ENTRIES; k++) begin
      if ($isunknown(entry) || bad) begin
        if ($isunknown(entry) ? 1'b1 : entry == k) begin
          qa[k] = 'x;
          qb[k] = 'x;
        end
      end else if (entry == k) begin
        qa[k] = care & ~data;
        qb[k] = care & data;
      end
    end
    if (with_search !== 1'b0) match = 'x;
  endtask

  // CYCLE
  // The inputs are taken at the edge itself, before any nonblocking update of the same edge.
  task automatic cycle(input logic se_now, input logic we_now, input logic [3:0] addr_now,
                       input logic [BITS-1:0] key_now, input logic [BITS-1:0] data_now,
                       input logic [BITS-1:0] care_now);
    bit bad;
    bad = checking && ($realtime - last_change < T_SETUP);
    last_edge = $realtime;
    hold_broken = 0;
    if (we_now === 1'b1) write(addr_now, data_now, care_now, bad, se_now);
    else if (we_now !== 1'b0) write(addr_now, 'x, 'x, 1'b1, 1'bx);  // may have written, search dropped
    else if (se_now === 1'b1) search(key_now, bad);
    else if (se_now !== 1'b0) begin
      #(T_CLK_SL);
      match = 'x;
    end
  endtask

  logic se_at_edge, we_at_edge;
  logic [3:0] addr_at_edge;
  logic [BITS-1:0] key_at_edge, data_at_edge, care_at_edge;

  always @(posedge clk) begin
    se_at_edge = se;
    we_at_edge = we;
    addr_at_edge = addr;
    key_at_edge = key;
    data_at_edge = wdata;
    care_at_edge = wcare;
    fork cycle(se_at_edge, we_at_edge, addr_at_edge, key_at_edge, data_at_edge, care_at_edge); join_none
  end

`ifdef TCAM_SPECIFY_CHECKS
  // For simulators that run timing checks; Icarus parses these and never runs them.
  specify
    $setuphold(posedge clk, se, T_SETUP, T_HOLD);
    $setuphold(posedge clk, we, T_SETUP, T_HOLD);
    $setuphold(posedge clk, addr, T_SETUP, T_HOLD);
    $setuphold(posedge clk, key, T_SETUP, T_HOLD);
    $setuphold(posedge clk, wdata, T_SETUP, T_HOLD);
    $setuphold(posedge clk, wcare, T_SETUP, T_HOLD);
  endspecify
`endif

endmodule
