// =============================================================================
// logic_tb.sv  Self-checking testbench of raglo_trim around raglo_model
// =============================================================================

`timescale 1ns / 1fs

// -----------------------------------------------------------------------------
// One part: the search logic, its model and a probe copy of the model
// -----------------------------------------------------------------------------

// ref_clk starts low at time zero and rises first half a period later. The
// model's fb_div starts at time zero. A part whose window must hold a whole
// number of fb_div periods gets a ref_clk a few ppm off 16 MHz, so that its
// count is exact whatever the phase (see the case list in logic_tb).
module trim_rig #(
  parameter        NAME        = "nominal",
  parameter int    TARGET      = 610,
  parameter real   REF_HALF_NS = 31.25,
  parameter real   L_TANK      = 1.4e-9,
  parameter real   C_BIT0      = 24e-15,
  parameter real   C_BIT2      = 97e-15,
  parameter real   C_BIT3      = 190e-15
);

  localparam int TOLERANCE = 3;

  logic       ref_clk    = 1'b0;
  logic       rst_n      = 1'b0;
  logic       trim       = 1'b0;
  logic [3:0] band_fuse  = 4'd0;
  logic       fb_hold    = 1'b0;
  logic [3:0] probe_band;
  logic       probe_on;
  real        vtune;

  logic [3:0] band;
  logic       trim_done;
  logic       trim_fail;
  logic       trim_limit;
  logic [3:0] trim_code;
  logic       fb_model;
  logic       fb_div;
  logic       probe_fb;
  real        f_out_mhz;
  real        probe_mhz;

  always #(REF_HALF_NS) ref_clk = ~ref_clk;

  raglo_model #(
    .L_TANK (L_TANK),
    .C_BIT0 (C_BIT0),
    .C_BIT2 (C_BIT2),
    .C_BIT3 (C_BIT3)
  ) model (
    .vtune     (vtune),
    .band      (band),
    .en        (1'b1),
    .f_out_mhz (f_out_mhz),
    .fb_div    (fb_model)
  );

  raglo_model #(
    .L_TANK (L_TANK),
    .C_BIT0 (C_BIT0),
    .C_BIT2 (C_BIT2),
    .C_BIT3 (C_BIT3)
  ) probe (
    .vtune     (vtune),
    .band      (probe_band),
    .en        (probe_on),
    .f_out_mhz (probe_mhz),
    .fb_div    (probe_fb)
  );

  assign fb_div = fb_model & ~fb_hold;

  raglo_trim dut (
    .ref_clk    (ref_clk),
    .rst_n      (rst_n),
    .trim       (trim),
    .fb_div     (fb_div),
    .target     (10'(TARGET)),
    .band_fuse  (band_fuse),
    .band       (band),
    .trim_done  (trim_done),
    .trim_fail  (trim_fail),
    .trim_limit (trim_limit),
    .trim_code  (trim_code)
  );

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  `include "bench_check.svh"

  // cycle counter
  longint cycle = 0;

  always @(posedge ref_clk) cycle = cycle + 1;

  // ---------------------------------------------------------------------------
  // Model table and expected search
  // ---------------------------------------------------------------------------

  real    code_mhz   [0:15];
  longint period_fs  [0:15];
  int     count_low  [0:15];
  int     count_high [0:15];
  longint window_fs;

  int     expect_codes [0:7];
  int     expect_length;
  int     expect_code;
  bit     expect_fail;
  bit     expect_limit;
  bit     ambiguous;

  function automatic longint now_fs();
    return longint'($realtime * 1.0e6);
  endfunction

  function automatic int distance(input int count);
    return (count > TARGET) ? count - TARGET : TARGET - count;
  endfunction

  // Periods are measured, not computed, so the table holds the delays that
  // the simulator rounded to whole femtoseconds.
  // The model evaluates only on a change of its inputs, never at time zero,
  // so vtune and the probe's inputs are driven here.
  task automatic tabulate();
    longint start;

    @(posedge ref_clk);
    vtune    = 0.6;
    probe_on = 1'b1;
    start = now_fs();
    @(posedge ref_clk);
    window_fs = 128 * (now_fs() - start);

    for (int code = 0; code < 16; code++) begin
      probe_band = code;
      @(posedge probe_fb);
      @(posedge probe_fb);
      start = now_fs();
      @(posedge probe_fb);
      period_fs[code]  = now_fs() - start;
      code_mhz[code]   = probe_mhz;
      count_low[code]  = int'(window_fs / period_fs[code]);
      count_high[code] = (window_fs % period_fs[code] == 0) ? count_low[code] : count_low[code] + 1;
    end
    probe_on = 1'b0;
  endtask

  // The search as specified, run on each code's possible counts. A decision
  // that two possible counts would take differently marks the case ambiguous.
  task automatic predict();
    int  sar;
    int  tested;
    int  other;
    int  kept;
    bit  above;
    bit  other_wins;
    bit  wins;
    bit  first;
    int  tested_counts [0:1];
    int  other_counts  [0:1];

    ambiguous     = 1'b0;
    expect_length = 0;
    sar           = 0;

    for (int step = 8; step >= 1; step = step / 2) begin
      tested = sar | step;
      expect_codes[expect_length] = tested;
      expect_length = expect_length + 1;
      above = count_low[tested] > TARGET;
      if (above != (count_high[tested] > TARGET))
        ambiguous = 1'b1;
      if (above)
        sar = tested;
    end

    if (above && tested == 15) begin
      kept = tested;
    end else begin
      other = above ? tested + 1 : tested - 1;
      expect_codes[expect_length] = other;
      expect_length = expect_length + 1;

      tested_counts = '{count_low[tested], count_high[tested]};
      other_counts  = '{count_low[other], count_high[other]};
      first = 1'b1;
      for (int i = 0; i < 2; i++) begin
        for (int j = 0; j < 2; j++) begin
          wins = distance(other_counts[j]) < distance(tested_counts[i])
              || (distance(other_counts[j]) == distance(tested_counts[i]) && other > tested);
          if (first)
            other_wins = wins;
          else if (wins != other_wins)
            ambiguous = 1'b1;
          first = 1'b0;
        end
      end
      kept = other_wins ? other : tested;
    end

    expect_code  = kept;
    expect_fail  = distance(count_low[kept]) > TOLERANCE;
    expect_limit = (kept == 15 && count_low[kept] > TARGET) || (kept == 0 && count_high[kept] < TARGET);
    if (expect_fail != (distance(count_high[kept]) > TOLERANCE))
      ambiguous = 1'b1;
    if (expect_limit != ((kept == 15 && count_high[kept] > TARGET) || (kept == 0 && count_low[kept] < TARGET)))
      ambiguous = 1'b1;
  endtask

  task automatic show_table();
    string line;
    line = "";
    for (int code = 0; code < 16; code++)
      line = {line, $sformatf(" %0d:%0d", code, count_low[code])};
    $display("        %0s: window %0.3f ns, counts%0s", NAME, window_fs / 1.0e6, line);
    line = "";
    for (int i = 0; i < expect_length; i++)
      line = {line, $sformatf(" %0d", expect_codes[i])};
    $display("        %0s: target %0d, expected codes%0s, kept %0d, fail %0d, limit %0d", NAME, TARGET, line,
             expect_code, expect_fail, expect_limit);
  endtask

  // ---------------------------------------------------------------------------
  // Observed search
  // ---------------------------------------------------------------------------

  int  seen_codes [0:31];
  int  seen_length = 0;
  bit  recording   = 1'b0;
  bit  early_code  = 1'b0;
  bit  early_fail  = 1'b0;

  // Sampled on the falling edge, half a cycle from every register update.
  always @(negedge ref_clk) begin
    if (recording && trim && rst_n && !trim_done) begin
      if (seen_length < 32 && (seen_length == 0 || seen_codes[seen_length - 1] != band)) begin
        seen_codes[seen_length] = band;
        seen_length = seen_length + 1;
      end
      if (trim_code != 4'd0)
        early_code = 1'b1;
      if (trim_fail || trim_limit)
        early_fail = 1'b1;
    end
  end

  // Codes under test after the first code 8, which drops whatever band showed
  // before the search started.
  function automatic int searched_length();
    for (int i = 0; i < seen_length; i++)
      if (seen_codes[i] == 8)
        return seen_length - i;
    return 0;
  endfunction

  function automatic bit sequence_matches();
    int offset;
    offset = seen_length - searched_length();
    if (searched_length() != expect_length)
      return 1'b0;
    for (int i = 0; i < expect_length; i++)
      if (seen_codes[offset + i] != expect_codes[i])
        return 1'b0;
    return 1'b1;
  endfunction

  function automatic string seen_text();
    string line;
    line = "";
    for (int i = seen_length - searched_length(); i < seen_length; i++)
      line = {line, $sformatf(" %0d", seen_codes[i])};
    return line;
  endfunction

  // ---------------------------------------------------------------------------
  // Steps
  // ---------------------------------------------------------------------------

  task automatic cycles(input int count);
    repeat (count) @(negedge ref_clk);
  endtask

  // Reset with the clocks running, tabulate the model, release the reset.
  task automatic prepare();
    rst_n = 1'b0;
    tabulate();
    predict();
    show_table();
    check(!ambiguous, "no decision of the search depends on the count's phase");
    @(negedge ref_clk);
    rst_n = 1'b1;
    cycles(4);
  endtask

  task automatic begin_recording();
    seen_length = 0;
    early_code  = 1'b0;
    early_fail  = 1'b0;
    recording   = 1'b1;
  endtask

  longint start_cycle;
  longint done_cycle;

  task automatic start_search();
    @(negedge ref_clk);
    begin_recording();
    trim = 1'b1;
    start_cycle = cycle;
  endtask

  // Waits for trim_done on falling edges; a missing trim_done is a failure.
  task automatic wait_done(input int limit, output bit finished);
    logic [3:0] code_before;
    finished = 1'b0;
    code_before = trim_code;
    for (int i = 0; i < limit && !finished; i++) begin
      @(negedge ref_clk);
      if (trim_done) begin
        finished = 1'b1;
        done_cycle = cycle;
      end else begin
        code_before = trim_code;
      end
    end
    check(finished, $sformatf("trim_done within %0d cycles", limit));
    if (finished) begin
      $display("        %0s: trim_done %0d ref_clk cycles after the start, %0.2f us", NAME,
               done_cycle - start_cycle, (done_cycle - start_cycle) * 62.5e-3);
      check(code_before == 4'd0, "trim_code changes only with trim_done");
    end
  endtask

  // A search expected to end normally, against predict().
  task automatic expect_search(input string label);
    bit finished;
    wait_done(2000, finished);
    recording = 1'b0;
    if (!finished)
      return;
    check(trim_code == expect_code,
          $sformatf("%0s kept code %0d, expected %0d", label, trim_code, expect_code));
    check(trim_fail == expect_fail,
          $sformatf("%0s trim_fail %0d, expected %0d", label, trim_fail, expect_fail));
    check(trim_limit == expect_limit,
          $sformatf("%0s trim_limit %0d, expected %0d", label, trim_limit, expect_limit));
    check(sequence_matches(), $sformatf("%0s codes under test%0s", label, seen_text()));
    check(!early_code && !early_fail, $sformatf("%0s outputs stay low until trim_done", label));
    check(band == trim_code, $sformatf("%0s band holds the kept code", label));
    cycles(50);
    check(trim_done && band == trim_code && trim_code == expect_code,
          $sformatf("%0s result held while trim stays high", label));
  endtask

  task automatic finish();
    recording = 1'b0;
    over = 1'b1;
  endtask

endmodule

// -----------------------------------------------------------------------------
// Cases
// -----------------------------------------------------------------------------

// Model parameters by case (vtune 0.6 V, other capacitances at the model's
// defaults):
//   nominal, no_fb, fb_stops, fb_pauses, reset, trim_drop: the model's
//     defaults.
//   at_target: code 8 counts exactly 610, so the first bit is dropped.
//   high, low: L_TANK puts code 8 at 2442 MHz (1.48698 nH) and is then scaled
//     by 1 / 1.08^2 and 1 / 0.92^2. The model's defaults put code 8 at
//     2516.7 MHz, where a part 8% low would still reach 610 at code 2.
//   tie_low_first: codes 10 and 11 count exactly 612 and 608, and code 11 is
//     the last bit tried (rejected), so code 10 is the neighbour.
//   tie_high_first: codes 11 and 12 count exactly 612 and 608, and code 11 is
//     the last bit tried (kept), so code 12 is the neighbour.
//   near3_above, near4_above: code 7 counts exactly 613 or 614 and code 8
//     counts 604 or 605.
//   near3_below, near4_below: code 8 counts exactly 607 or 606 and code 7
//     counts 615 or 616.
//   band_low, band_high: targets 603 and 621 (2412 and 2484 MHz), with
//     L_TANK putting code 13 at 2418 MHz and code 10 at 2478 MHz, 1.5 counts
//     inside the target, so that no count's phase decides the search.
// The exact counts come from a window of exactly 612 x 608, 613, 614, 607,
// 606 or 610 fb_div periods, with both periods whole femtoseconds.
module logic_tb;

  trim_rig #(.NAME("nominal"))   nominal ();
  trim_rig #(.NAME("no_fb"))     no_fb ();
  trim_rig #(.NAME("fb_stops"))  fb_stops ();
  trim_rig #(.NAME("fb_pauses")) fb_pauses ();
  trim_rig #(.NAME("reset"))     reset ();
  trim_rig #(.NAME("trim_drop")) trim_drop ();

  trim_rig #(.NAME("high"), .L_TANK(1.2748445232507203e-09)) high ();
  trim_rig #(.NAME("low"),  .L_TANK(1.7568273297727318e-09)) low ();

  trim_rig #(.NAME("tie_low_first"),  .REF_HALF_NS(31.25025),
             .L_TANK(1.4301620769129813e-09), .C_BIT0(1.9313322368420753e-14)) tie_low_first ();
  trim_rig #(.NAME("tie_high_first"), .REF_HALF_NS(31.25025),
             .L_TANK(1.4070794341114268e-09), .C_BIT2(9.263015062326854e-14))  tie_high_first ();

  trim_rig #(.NAME("at_target"), .REF_HALF_NS(31.249995),
             .L_TANK(1.4894168442723653e-09)) at_target ();

  trim_rig #(.NAME("near3_above"), .REF_HALF_NS(31.250127),
             .L_TANK(1.4960471691672378e-09), .C_BIT3(2.0947826509340937e-13)) near3_above ();
  trim_rig #(.NAME("near3_below"), .REF_HALF_NS(31.250181),
             .L_TANK(1.4839238743974767e-09), .C_BIT3(2.0931453878284367e-13)) near3_below ();
  trim_rig #(.NAME("near4_above"), .REF_HALF_NS(31.250144),
             .L_TANK(1.4911796420848772e-09), .C_BIT3(2.141590073347056e-13))  near4_above ();
  trim_rig #(.NAME("near4_below"), .REF_HALF_NS(31.249905),
             .L_TANK(1.4838976626337296e-09), .C_BIT3(2.140488527813177e-13))  near4_below ();

  trim_rig #(.NAME("band_low"),  .TARGET(603), .L_TANK(1.3970903385997832e-09)) band_low ();
  trim_rig #(.NAME("band_high"), .TARGET(621), .L_TANK(1.3957207399290114e-09)) band_high ();

  localparam real TIMEOUT_NS = 2.0e6;

  function automatic real offset_mhz(input real f_mhz);
    return (f_mhz > 2442.0) ? f_mhz - 2442.0 : 2442.0 - f_mhz;
  endfunction

  // ---------------------------------------------------------------------------
  // Nominal part
  // ---------------------------------------------------------------------------

  initial begin : nominal_case
    int nearest;

    nominal.prepare();

    nearest = 0;
    for (int code = 1; code < 16; code++)
      if (offset_mhz(nominal.code_mhz[code]) < offset_mhz(nominal.code_mhz[nearest]))
        nearest = code;
    nominal.check(nominal.expect_code == nearest && !nominal.expect_fail,
                  $sformatf("expected code %0d is the code nearest 2442 MHz (%0.1f MHz)",
                            nominal.expect_code, nominal.code_mhz[nearest]));

    nominal.band_fuse = 4'd3;
    #1;
    nominal.check(nominal.band == 4'd3, "band follows band_fuse with trim low");

    nominal.start_search();
    nominal.expect_search("first search");
    nominal.check(nominal.trim_code == nearest, "the kept code is the code nearest 2442 MHz");

    @(negedge nominal.ref_clk);
    nominal.trim = 1'b0;
    #1;
    nominal.check(nominal.band == 4'd3, "band returns to band_fuse when trim falls");
    nominal.cycles(4);
    nominal.check(!nominal.trim_done && !nominal.trim_fail && !nominal.trim_limit && nominal.trim_code == 4'd0,
                  "trim_done, trim_fail, trim_limit and trim_code clear after trim falls");

    nominal.start_search();
    nominal.expect_search("second search");
    nominal.finish();
  end

  // ---------------------------------------------------------------------------
  // Frequency offsets of +8% and -8%
  // ---------------------------------------------------------------------------

  initial begin : high_case
    high.prepare();
    high.check(high.expect_code == 15 && high.expect_fail, "every code counts above 613");
    high.start_search();
    high.expect_search("search");
    high.check(high.trim_fail, "trim_fail on a part 8% high");
    high.finish();
  end

  initial begin : low_case
    low.prepare();
    low.check(low.expect_code == 0 && low.expect_fail, "every code counts below 607");
    low.start_search();
    low.expect_search("search");
    low.check(low.trim_fail, "trim_fail on a part 8% low");
    low.finish();
  end

  // ---------------------------------------------------------------------------
  // fb_div held low
  // ---------------------------------------------------------------------------

  initial begin : no_fb_case
    bit finished;

    no_fb.prepare();
    no_fb.fb_hold = 1'b1;
    no_fb.start_search();
    no_fb.wait_done(400, finished);
    no_fb.check(finished && no_fb.trim_fail && !no_fb.trim_limit, "trim_fail, not trim_limit, with fb_div held low");
    no_fb.check(no_fb.searched_length() == 1, "the search stops at its first window");

    // recovery
    @(negedge no_fb.ref_clk);
    no_fb.trim    = 1'b0;
    no_fb.fb_hold = 1'b0;
    no_fb.cycles(20);
    no_fb.start_search();
    no_fb.expect_search("search after fb_div returns");
    no_fb.finish();
  end

  // ---------------------------------------------------------------------------
  // fb_div stopping after two windows
  // ---------------------------------------------------------------------------

  // fb_div stops as the third code goes out, so the third window sees no edge
  // and the second window's count is still in the counter.
  initial begin : fb_stops_case
    bit finished;

    fb_stops.prepare();
    fb_stops.start_search();
    while (fb_stops.searched_length() < 3)
      @(negedge fb_stops.ref_clk);
    fb_stops.fb_hold = 1'b1;
    fb_stops.check(fb_stops.seen_codes[fb_stops.seen_length - 1] == fb_stops.expect_codes[2],
                   "fb_div stops on the third code");

    fb_stops.wait_done(400, finished);
    fb_stops.check(finished && fb_stops.trim_fail && !fb_stops.trim_limit,
                   "trim_fail, not trim_limit, when fb_div stops after two windows");
    fb_stops.check(fb_stops.searched_length() == 3,
                   $sformatf("no count taken after fb_div stops (codes%0s)", fb_stops.seen_text()));

    // recovery
    @(negedge fb_stops.ref_clk);
    fb_stops.trim    = 1'b0;
    fb_stops.fb_hold = 1'b0;
    fb_stops.cycles(20);
    fb_stops.start_search();
    fb_stops.expect_search("search after fb_div returns");
    fb_stops.finish();
  end

  // ---------------------------------------------------------------------------
  // fb_div pausing across two searches
  // ---------------------------------------------------------------------------

  // fb_div stops inside the first window, so the counter is left inside a
  // window. It runs again 40 cycles into the next search, after that search's
  // settling time, and the first window must not open on the old count.
  initial begin : fb_pauses_case
    bit finished;

    fb_pauses.prepare();
    fb_pauses.start_search();
    while (fb_pauses.searched_length() < 1)
      @(negedge fb_pauses.ref_clk);
    fb_pauses.cycles(8 + 20);
    fb_pauses.fb_hold = 1'b1;

    fb_pauses.wait_done(400, finished);
    fb_pauses.check(finished && fb_pauses.trim_fail && !fb_pauses.trim_limit,
                    "trim_fail, not trim_limit, when fb_div stops inside a window");

    @(negedge fb_pauses.ref_clk);
    fb_pauses.trim = 1'b0;
    fb_pauses.cycles(10);
    fb_pauses.start_search();
    fb_pauses.cycles(40);
    fb_pauses.fb_hold = 1'b0;
    fb_pauses.expect_search("search with fb_div back after 40 cycles");
    fb_pauses.finish();
  end

  // ---------------------------------------------------------------------------
  // Reset inside a window
  // ---------------------------------------------------------------------------

  initial begin : reset_case
    reset.prepare();
    reset.start_search();
    while (reset.searched_length() < 1)
      @(negedge reset.ref_clk);

    // 8 settling cycles, then half the first window
    reset.cycles(8 + 64);
    reset.rst_n = 1'b0;
    #1;
    reset.check(reset.band == 4'd0 && !reset.trim_done && !reset.trim_fail && !reset.trim_limit
                && reset.trim_code == 4'd0, "outputs at their reset values at once");
    reset.cycles(10);
    reset.check(reset.band == 4'd0 && !reset.trim_done && !reset.trim_fail && !reset.trim_limit
                && reset.trim_code == 4'd0, "outputs stay at their reset values during reset");

    // trim stays high, so the search starts again on release
    reset.begin_recording();
    reset.start_cycle = reset.cycle;
    reset.rst_n = 1'b1;
    reset.expect_search("search after reset");
    reset.finish();
  end

  // ---------------------------------------------------------------------------
  // trim dropped mid-search
  // ---------------------------------------------------------------------------

  initial begin : trim_drop_case
    bit ended;
    bit follows;

    trim_drop.prepare();
    trim_drop.band_fuse = 4'd5;
    trim_drop.start_search();
    while (trim_drop.searched_length() < 2)
      @(negedge trim_drop.ref_clk);

    // inside the second window
    trim_drop.cycles(8 + 64);
    trim_drop.trim = 1'b0;
    #1;
    trim_drop.check(trim_drop.band == 4'd5, "band follows band_fuse as soon as trim falls");

    ended   = 1'b0;
    follows = 1'b1;
    for (int i = 0; i < 1000; i++) begin
      @(negedge trim_drop.ref_clk);
      if (i == 500)
        trim_drop.band_fuse = 4'd9;
      #1;
      ended   = ended | trim_drop.trim_done | trim_drop.trim_fail | trim_drop.trim_limit;
      follows = follows && trim_drop.band == trim_drop.band_fuse;
    end
    trim_drop.check(!ended, "no trim_done, trim_fail or trim_limit in 1000 cycles after the abort");
    trim_drop.check(follows, "band follows band_fuse while trim is low");

    trim_drop.start_search();
    trim_drop.expect_search("search after trim rises again");
    trim_drop.finish();
  end

  // ---------------------------------------------------------------------------
  // Ties and the trim_fail limit
  // ---------------------------------------------------------------------------

  initial begin : tie_low_first_case
    tie_low_first.prepare();
    tie_low_first.check(tie_low_first.count_low[10] == 612 && tie_low_first.count_high[10] == 612
                        && tie_low_first.count_low[11] == 608 && tie_low_first.count_high[11] == 608,
                        "codes 10 and 11 count exactly 612 and 608");
    tie_low_first.start_search();
    tie_low_first.expect_search("tie");
    tie_low_first.check(tie_low_first.trim_code == 11 && !tie_low_first.trim_fail,
                        "a tie keeps the higher code");
    tie_low_first.finish();
  end

  initial begin : tie_high_first_case
    tie_high_first.prepare();
    tie_high_first.check(tie_high_first.count_low[11] == 612 && tie_high_first.count_high[11] == 612
                         && tie_high_first.count_low[12] == 608 && tie_high_first.count_high[12] == 608,
                         "codes 11 and 12 count exactly 612 and 608");
    tie_high_first.start_search();
    tie_high_first.expect_search("tie");
    tie_high_first.check(tie_high_first.trim_code == 12 && !tie_high_first.trim_fail,
                         "a tie keeps the higher code");
    tie_high_first.finish();
  end

  initial begin : at_target_case
    at_target.prepare();
    at_target.check(at_target.count_low[8] == 610 && at_target.count_high[8] == 610,
                    "code 8 counts exactly 610");
    at_target.start_search();
    at_target.expect_search("target");
    at_target.check(at_target.trim_code == 8 && !at_target.trim_fail,
                    "a count of 610 drops its bit and is kept after the neighbour window");
    at_target.finish();
  end

  initial begin : near3_above_case
    near3_above.prepare();
    near3_above.check(near3_above.count_low[7] == 613 && near3_above.count_high[7] == 613,
                      "code 7 counts exactly 613");
    near3_above.start_search();
    near3_above.expect_search("limit");
    near3_above.check(near3_above.trim_code == 7 && !near3_above.trim_fail,
                      "a kept count 3 above 610 passes");
    near3_above.finish();
  end

  initial begin : near3_below_case
    near3_below.prepare();
    near3_below.check(near3_below.count_low[8] == 607 && near3_below.count_high[8] == 607,
                      "code 8 counts exactly 607");
    near3_below.start_search();
    near3_below.expect_search("limit");
    near3_below.check(near3_below.trim_code == 8 && !near3_below.trim_fail,
                      "a kept count 3 below 610 passes");
    near3_below.finish();
  end

  initial begin : near4_above_case
    near4_above.prepare();
    near4_above.check(near4_above.count_low[7] == 614 && near4_above.count_high[7] == 614,
                      "code 7 counts exactly 614");
    near4_above.start_search();
    near4_above.expect_search("limit");
    near4_above.check(near4_above.trim_code == 7 && near4_above.trim_fail,
                      "a kept count 4 above 610 fails");
    near4_above.finish();
  end

  initial begin : near4_below_case
    near4_below.prepare();
    near4_below.check(near4_below.count_low[8] == 606 && near4_below.count_high[8] == 606,
                      "code 8 counts exactly 606");
    near4_below.start_search();
    near4_below.expect_search("limit");
    near4_below.check(near4_below.trim_code == 8 && near4_below.trim_fail,
                      "a kept count 4 below 610 fails");
    near4_below.finish();
  end

  // ---------------------------------------------------------------------------
  // Targets at the band ends
  // ---------------------------------------------------------------------------

  task automatic band_end(input string label, input real f_mhz, input int code, input int nearest);
    bit found;
    found = 1'b1;
    for (int other = 0; other < 16; other++)
      if (other != nearest && band_offset(code, other, f_mhz) < band_offset(code, nearest, f_mhz))
        found = 1'b0;
    if (code == 0)
      band_low.check(found && !band_low.expect_fail && !band_low.expect_limit,
                     $sformatf("%0s: expected code %0d is the code nearest %0.0f MHz", label, nearest, f_mhz));
    else
      band_high.check(found && !band_high.expect_fail && !band_high.expect_limit,
                      $sformatf("%0s: expected code %0d is the code nearest %0.0f MHz", label, nearest, f_mhz));
  endtask

  function automatic real band_offset(input int part, input int code, input real f_mhz);
    real f;
    f = (part == 0) ? band_low.code_mhz[code] : band_high.code_mhz[code];
    return (f > f_mhz) ? f - f_mhz : f_mhz - f;
  endfunction

  initial begin : band_low_case
    band_low.prepare();
    band_end("2412 MHz", 2412.0, 0, band_low.expect_code);
    band_low.start_search();
    band_low.expect_search("target 603");
    band_low.check(band_low.trim_code == 13 && !band_low.trim_fail,
                   "target 603 keeps code 13, 1.5 counts above it");
    band_low.finish();
  end

  initial begin : band_high_case
    band_high.prepare();
    band_end("2484 MHz", 2484.0, 1, band_high.expect_code);
    band_high.start_search();
    band_high.expect_search("target 621");
    band_high.check(band_high.trim_code == 10 && !band_high.trim_fail,
                    "target 621 keeps code 10, 1.5 counts below it");
    band_high.finish();
  end

  // ---------------------------------------------------------------------------
  // Summary
  // ---------------------------------------------------------------------------

  // A case that has not ended by the time-out counts as one more failure.
  initial begin : summary
    int failures;
    int checks;
    int unfinished;

    fork
      wait (nominal.over && high.over && low.over && no_fb.over && fb_stops.over
            && fb_pauses.over && reset.over && trim_drop.over && at_target.over
            && tie_low_first.over && tie_high_first.over
            && near3_above.over && near3_below.over && near4_above.over && near4_below.over
            && band_low.over && band_high.over);
      #(TIMEOUT_NS);
    join_any
    disable fork;

    unfinished = !nominal.over + !high.over + !low.over + !no_fb.over + !fb_stops.over
               + !fb_pauses.over + !reset.over + !trim_drop.over + !at_target.over
               + !tie_low_first.over + !tie_high_first.over
               + !near3_above.over + !near3_below.over + !near4_above.over + !near4_below.over
               + !band_low.over + !band_high.over;
    if (unfinished != 0)
      $display("  FAIL  %0d cases did not end within %0.0f ns", unfinished, TIMEOUT_NS);

    checks   = nominal.checks + high.checks + low.checks + no_fb.checks + fb_stops.checks
             + fb_pauses.checks + reset.checks + trim_drop.checks + at_target.checks
             + tie_low_first.checks + tie_high_first.checks
             + near3_above.checks + near3_below.checks + near4_above.checks + near4_below.checks
             + band_low.checks + band_high.checks;
    failures = nominal.failures + high.failures + low.failures + no_fb.failures + fb_stops.failures
             + fb_pauses.failures + reset.failures + trim_drop.failures + at_target.failures
             + tie_low_first.failures + tie_high_first.failures
             + near3_above.failures + near3_below.failures + near4_above.failures + near4_below.failures
             + band_low.failures + band_high.failures + unfinished;

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
