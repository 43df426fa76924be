// =============================================================================
// synth_logic_tb.sv  Sequencer, lock detector and divider in a loop model
// =============================================================================

`timescale 1ns / 1fs

// -----------------------------------------------------------------------------
// One loop: the logic, the divider front, a VCO stand-in and a loop model
// -----------------------------------------------------------------------------

// The VCO runs at TOP_MHZ - STEP_MHZ x band while hold is high. With hold
// low, a phase detector and a proportional-integral path in the bench pull
// it onto the channel, standing in for the pump, the filter and both tuning
// paths. The gains give a loop near 100 kHz, well damped.
module synth_rig #(
  parameter        NAME       = "nominal",
  parameter real   TOP_MHZ    = 2560.0,
  parameter real   STEP_MHZ   = 12.0,
  parameter real   LATENCY_NS = 0.6,
  parameter real   OUTPUT_NS  = 0.4
);

  localparam real REF_NS      = 62.5;
  localparam real KP          = 0.1;
  localparam real KI          = 0.003;
  localparam int  GEAR_CYCLES = 360;    // the loop model switches at the same count

  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic        en      = 1'b0;
  logic [7:0]  n_int   = 8'd150;
  logic [15:0] n_frac  = 16'd49152;

  logic        fin = 1'b0;
  logic        clk_front;
  logic        clk_logic;
  logic        mod_logic;
  logic        p0_logic;
  logic        p1_logic;
  logic        div_logic;
  logic        mod_front;
  logic        p0_front;
  logic        p1_front;
  logic        div_front;
  logic        fb_div;

  logic [3:0]  band;
  logic        hold;
  logic        gear;
  logic        lock;
  logic        search_fail;

  always #(REF_NS / 2.0) ref_clk = ~ref_clk;

  // ---------------------------------------------------------------------------
  // VCO stand-in and loop model
  // ---------------------------------------------------------------------------

  real tune_mhz   = 0.0;
  real kick_mhz   = 0.0;
  real phase_ns   = 0.0;      // where the loop holds fb_div after ref_clk
  real integral   = 0.0;
  bit  stopped    = 1'b0;
  real f_mhz;

  always @* begin
    f_mhz = TOP_MHZ - STEP_MHZ * ($isunknown(band) ? 0 : band) + kick_mhz;
    if (!hold)
      f_mhz = f_mhz + tune_mhz;
  end

  always begin
    if (!en || stopped) begin
      fin = 1'b0;
      @(en or stopped);
    end else begin
      #(500.0 / f_mhz) fin = ~fin;
    end
  end

  // Phase-frequency detector on ref_clk and fb_div edges. An edge that finds
  // its partner waiting closes the pair; two reference edges in a row count
  // a full period.
  realtime ref_time;
  realtime fb_time;
  bit      ref_waiting = 1'b0;
  bit      fb_waiting  = 1'b0;

  task automatic correct(input real error_ns);
    integral = integral + KI * error_ns / REF_NS;
    tune_mhz = 2442.0 * (integral + KP * error_ns / REF_NS);
  endtask

  always @(posedge ref_clk) begin
    if (hold) begin
      ref_waiting = 1'b0;
      fb_waiting  = 1'b0;
      integral    = 0.0;
      tune_mhz    = 0.0;
    end else if (fb_waiting) begin
      correct(fb_time - $realtime - phase_ns);
      fb_waiting = 1'b0;
    end else begin
      if (ref_waiting)
        correct(REF_NS);
      ref_time    = $realtime;
      ref_waiting = 1'b1;
    end
  end

  always @(posedge fb_div) begin
    if (hold) begin
      ref_waiting = 1'b0;
      fb_waiting  = 1'b0;
    end else if (ref_waiting) begin
      correct($realtime - ref_time - phase_ns);
      ref_waiting = 1'b0;
    end else begin
      if (fb_waiting)
        correct(-REF_NS);
      fb_time    = $realtime;
      fb_waiting = 1'b1;
    end
  end

  // ---------------------------------------------------------------------------
  // Divider front, retime and logic
  // ---------------------------------------------------------------------------

  mmd_front_model front (
    .fin     (fin),
    .mod_in  (mod_front),
    .p0      (p0_front),
    .p1      (p1_front),
    .clk_out (clk_front)
  );

  always @(clk_front) clk_logic <= #(LATENCY_NS) clk_front;
  always @(mod_logic) mod_front <= #(OUTPUT_NS) mod_logic;
  always @(p0_logic)  p0_front  <= #(OUTPUT_NS) p0_logic;
  always @(p1_logic)  p1_front  <= #(OUTPUT_NS) p1_logic;
  always @(div_logic) div_front <= #(OUTPUT_NS) div_logic;

  retime_model retime (
    .clk_out (clk_front),
    .div_out (div_front),
    .fb_div  (fb_div)
  );

  raglo_synth_logic dut (
    .ref_clk      (ref_clk),
    .clk_out      (clk_logic),
    .fb_div       (fb_div),
    .rst_n        (rst_n),
    .en           (en),
    .n_int        (n_int),
    .n_frac       (n_frac),
    .band         (band),
    .hold         (hold),
    .gear         (gear),
    .lock         (lock),
    .search_fail  (search_fail),
    .mod_to_front (mod_logic),
    .p0           (p0_logic),
    .p1           (p1_logic),
    .div_out      (div_logic)
  );

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  `include "bench_check.svh"

  longint fin_count = 0;

  always @(posedge fin) fin_count = fin_count + 1;

  // times of hold opening and of gear's edges
  realtime hold_opened = 0.0;
  realtime gear_rose   = 0.0;
  realtime gear_fell   = 0.0;

  always @(negedge hold) hold_opened = $realtime;
  always @(posedge gear) gear_rose   = $realtime;
  always @(negedge gear) gear_fell   = $realtime;

  // input periods between the last two fb_div edges
  longint fb_last = 0;
  int     fb_interval = 0;

  always @(posedge fb_div) begin
    fb_interval = int'(fin_count - fb_last);
    fb_last     = fin_count;
  end

  task automatic cycles(input int count);
    repeat (count) @(negedge ref_clk);
  endtask

  function automatic real channel_mhz();
    return 16.0 * (n_int + n_frac / 65536.0);
  endfunction

  function automatic int target();
    return 4 * n_int + (int'(n_frac) + 8192) / 16384;
  endfunction

  // ---------------------------------------------------------------------------
  // Steps
  // ---------------------------------------------------------------------------

  // From a start (en or a new channel) to trim_done: trim must wait 5 us for
  // the hold switches, hold must stay high and the divider must divide by 32
  // in the search.
  task automatic search(input string label, input realtime started, output bit finished);
    realtime risen;
    bit      held;
    bit      by_32;
    bit      slow;
    int      samples;

    finished = 1'b0;
    held     = 1'b1;
    by_32    = 1'b1;
    samples  = 0;
    slow     = 1'b1;

    while (!dut.ctl.trim && $realtime - started < 8000.0)
      @(negedge ref_clk);
    risen = $realtime;
    check(dut.ctl.trim && risen - started >= 5000.0,
          $sformatf("%0s: trim rises %0.0f ns after the start, 5 us or more", label, risen - started));

    for (int cycle = 0; cycle < 2000 && !dut.trim_done; cycle++) begin
      @(negedge ref_clk);
      held = held && hold;
      slow = slow && !gear;
      if (cycle > 100 && cycle % 50 == 0) begin
        samples = samples + 1;
        by_32   = by_32 && fb_interval == 32;
      end
    end
    finished = dut.trim_done;
    check(finished, $sformatf("%0s: trim_done within 2000 cycles, %0.1f us", label, ($realtime - risen) / 1000.0));
    check(held, $sformatf("%0s: hold high from trim rising to trim_done", label));
    check(slow, $sformatf("%0s: gear low in the search", label));
    check(by_32 && samples > 5, $sformatf("%0s: the divider divides by 32 in the search (%0d samples)", label, samples));
  endtask

  // The kept code is one of the two codes around the target, within 3
  // counts of it unless it is a range end short of the target.
  task automatic expect_band(input string label, input bit range_end);
    real count;
    real distance;
    count    = (TOP_MHZ - STEP_MHZ * band) / 4.0;
    distance = count > target() ? count - target() : target() - count;
    if (range_end)
      check(band == 0 && count < target() - 3.0,
            $sformatf("%0s: band 0 (%0.1f counts) short of target %0d", label, count, target()));
    else
      check(distance <= 3.0,
            $sformatf("%0s: band %0d counts %0.1f, target %0d", label, band, count, target()));
  endtask

  // Hold opens with gear high, which falls GEAR_CYCLES later; lock
  // follows, never while gear is high, and the loop's mean ratio is the
  // channel's.
  task automatic expect_lock(input string label, output realtime locked_at);
    realtime opened;
    bit      stayed;
    bit      unlocked;
    int      geared;
    longint  start_count;
    longint  expected;

    for (int cycle = 0; cycle < 40 && hold; cycle++) begin
      @(negedge ref_clk);
      if (hold)
        check(!gear, $sformatf("%0s: gear low while hold is high", label));
    end
    opened = $realtime;
    check(!hold, $sformatf("%0s: hold opens after the search", label));
    check(gear && gear_rose == hold_opened, $sformatf("%0s: gear rises as hold opens", label));

    unlocked = 1'b1;
    for (int cycle = 0; cycle < 4 * GEAR_CYCLES && gear; cycle++) begin
      unlocked = unlocked && !lock;
      @(negedge ref_clk);
    end
    geared = int'((gear_fell - gear_rose) / REF_NS);
    check(!gear && geared == GEAR_CYCLES,
          $sformatf("%0s: gear high for %0d reference cycles, %0d expected", label, geared, GEAR_CYCLES));
    check(unlocked, $sformatf("%0s: lock low while gear is high", label));

    for (int cycle = 0; cycle < 3200 && !lock; cycle++)
      @(negedge ref_clk);
    locked_at = $realtime;
    check(lock, $sformatf("%0s: lock %0.1f us after hold opens", label, (locked_at - opened) / 1000.0));
    if (!lock)
      return;

    stayed = 1'b1;
    @(posedge ref_clk);
    start_count = fin_count;
    repeat (512) begin
      @(posedge ref_clk);
      stayed = stayed && lock;
    end
    expected = longint'(512.0 * channel_mhz() / 16.0);
    check(stayed, $sformatf("%0s: lock stays high over 512 reference cycles", label));
    check(fin_count - start_count >= expected - 8 && fin_count - start_count <= expected + 8,
          $sformatf("%0s: %0d input periods in 512 reference cycles, %0d expected", label,
                    fin_count - start_count, expected));
  endtask

endmodule

// -----------------------------------------------------------------------------
// Cases
// -----------------------------------------------------------------------------

// nominal: 2412 MHz, then 2484 MHz, then a 20 MHz kick of the VCO.
// slow: code 0 reaches 2466 MHz only, so 2484 MHz ends the search on code 0
//   short of its target; then the VCO stops inside a window of the search
//   for 2412 MHz, which ends on the watchdog.
module synth_logic_tb;

  synth_rig #(.NAME("nominal"))                  nominal ();
  synth_rig #(.NAME("slow"), .TOP_MHZ(2466.0)) slow ();

  localparam real TIMEOUT_NS = 2.0e6;

  initial begin : nominal_case
    realtime started;
    realtime locked_at;
    bit      finished;
    bit      stayed;

    nominal.rst_n = 1'b0;
    nominal.cycles(4);
    nominal.rst_n = 1'b1;
    nominal.cycles(4);
    nominal.check(nominal.hold && !nominal.lock && !nominal.search_fail && nominal.dut.ctl.search,
                  "hold and the divide-by-32 mode, no lock, before en");

    // 2412 MHz from enable
    nominal.n_int  = 8'd150;
    nominal.n_frac = 16'd49152;
    nominal.en     = 1'b1;
    started        = $realtime;
    nominal.search("2412 MHz", started, finished);
    nominal.expect_band("2412 MHz", 1'b0);
    nominal.expect_lock("2412 MHz", locked_at);
    nominal.check(!nominal.search_fail, "2412 MHz: no search_fail");

    // 2484 MHz
    @(negedge nominal.ref_clk);
    nominal.n_int  = 8'd155;
    nominal.n_frac = 16'd16384;
    started        = $realtime;
    nominal.cycles(6);
    nominal.check(!nominal.lock && nominal.hold, "2484 MHz: lock drops and hold rises within 6 cycles of the change");
    nominal.search("2484 MHz", started, finished);
    nominal.expect_band("2484 MHz", 1'b0);
    nominal.check(!nominal.lock, "2484 MHz: no lock during the search");
    nominal.expect_lock("2484 MHz", locked_at);

    // a kick that the loop must recover from
    nominal.kick_mhz = 20.0;
    for (int cycle = 0; cycle < 200 && nominal.lock; cycle++)
      @(negedge nominal.ref_clk);
    nominal.check(!nominal.lock, "lock drops on a 20 MHz kick");
    stayed = 1'b1;
    for (int cycle = 0; cycle < 3200 && !nominal.lock; cycle++) begin
      @(negedge nominal.ref_clk);
      stayed = stayed && !nominal.gear;
    end
    nominal.check(nominal.lock && !nominal.hold, "lock returns after the kick, without a new search");
    nominal.check(stayed, "gear stays low through the kick");

    // Phase held 1.5 ns and 7 ns off. clk_out is 1.61 ns at 2484 MHz, so
    // lock must hold below 3.2 ns (two periods) with the modulator's own
    // excursion, and drop above 4.9 ns (three periods).
    nominal.phase_ns = 1.5;
    nominal.cycles(200);
    stayed = 1'b1;
    repeat (1024) begin
      @(negedge nominal.ref_clk);
      stayed = stayed && nominal.lock;
    end
    nominal.check(stayed, "lock holds over 1024 cycles with the phase 1.5 ns off");
    nominal.phase_ns = 7.0;
    for (int cycle = 0; cycle < 200 && nominal.lock; cycle++)
      @(negedge nominal.ref_clk);
    nominal.check(!nominal.lock, "lock drops with the phase 7 ns off");
    nominal.cycles(200);
    nominal.check(!nominal.lock, "no lock while the phase stays 7 ns off");
    nominal.phase_ns = 0.0;
    for (int cycle = 0; cycle < 3200 && !nominal.lock; cycle++)
      @(negedge nominal.ref_clk);
    nominal.check(nominal.lock, "lock returns with the phase back at 0 ns");

    nominal.over = 1'b1;
  end

  initial begin : slow_case
    realtime started;
    realtime locked_at;
    bit      finished;

    slow.rst_n = 1'b0;
    slow.cycles(4);
    slow.rst_n = 1'b1;
    slow.cycles(4);

    // 2484 MHz beyond code 0
    slow.n_int  = 8'd155;
    slow.n_frac = 16'd16384;
    slow.en     = 1'b1;
    started     = $realtime;
    slow.search("2484 MHz, range end", started, finished);
    slow.check(slow.dut.trim_fail && slow.dut.trim_limit, "2484 MHz, range end: trim_fail and trim_limit");
    slow.expect_band("2484 MHz, range end", 1'b1);
    slow.expect_lock("2484 MHz, range end", locked_at);
    slow.check(!slow.search_fail, "2484 MHz, range end: no search_fail");

    // 2412 MHz with the VCO stopped inside the second window
    @(negedge slow.ref_clk);
    slow.n_int  = 8'd150;
    slow.n_frac = 16'd49152;
    while (!slow.dut.ctl.trim)
      @(negedge slow.ref_clk);
    slow.cycles(136 + 8 + 40);
    slow.stopped = 1'b1;
    for (int cycle = 0; cycle < 2000 && !slow.dut.trim_done; cycle++)
      @(negedge slow.ref_clk);
    slow.check(slow.dut.trim_done && slow.dut.trim_fail && !slow.dut.trim_limit,
               "VCO stopped: the search ends on the watchdog");
    slow.stopped = 1'b0;
    slow.cycles(8);
    slow.check(slow.search_fail, "VCO stopped: search_fail");
    slow.expect_lock("VCO restarted", locked_at);

    // search_fail clears with the next good search
    @(negedge slow.ref_clk);
    slow.n_int  = 8'd152;
    slow.n_frac = 16'd32768;
    started     = $realtime;
    slow.search("2440 MHz", started, finished);
    slow.expect_band("2440 MHz", 1'b0);
    slow.cycles(4);
    slow.check(!slow.search_fail, "2440 MHz: search_fail clears");

    slow.over = 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Summary
  // ---------------------------------------------------------------------------

  initial begin : summary
    int unfinished;

    fork
      wait (nominal.over && slow.over);
      #(TIMEOUT_NS);
    join_any
    disable fork;

    unfinished = !nominal.over + !slow.over;
    if (unfinished != 0)
      $display("  FAIL  %0d cases did not end within %0.0f ns", unfinished, TIMEOUT_NS);

    $display("checks = %0d", nominal.checks + slow.checks);
    $display("failures = %0d", nominal.failures + slow.failures + unfinished);
    $finish;
  end

endmodule
