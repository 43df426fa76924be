// =============================================================================
// synth_reset_tb.sv  Unknown outputs of raglo_synth_logic after reset
// =============================================================================

`timescale 1ns / 1fs

module synth_reset_tb;

  logic ref_clk = 1'b0;
  logic clk_out = 1'b0;
  logic fb_div  = 1'b0;
  logic rst_n   = 1'b1;

  // 16 MHz, and an output near 2442 MHz in the search
  always #31.25 ref_clk = ~ref_clk;
  always #0.819 clk_out = ~clk_out;
  always #6.55  fb_div  = ~fb_div;

  // one part disabled, one enabled on a channel, both from power-up
  wire [11:0] disabled_outputs;
  wire [11:0] enabled_outputs;
  logic [11:0] outputs [0:1];

  raglo_synth_logic disabled (
    .ref_clk      (ref_clk),
    .clk_out      (clk_out),
    .fb_div       (fb_div),
    .rst_n        (rst_n),
    .en           (1'b0),
    .n_int        (8'd152),
    .n_frac       (16'd40960),
    .band         (disabled_outputs[10:7]),
    .hold         (disabled_outputs[6]),
    .gear         (disabled_outputs[11]),
    .lock         (disabled_outputs[5]),
    .search_fail  (disabled_outputs[4]),
    .mod_to_front (disabled_outputs[3]),
    .p0           (disabled_outputs[2]),
    .p1           (disabled_outputs[1]),
    .div_out      (disabled_outputs[0])
  );

  raglo_synth_logic enabled (
    .ref_clk      (ref_clk),
    .clk_out      (clk_out),
    .fb_div       (fb_div),
    .rst_n        (rst_n),
    .en           (1'b1),
    .n_int        (8'd152),
    .n_frac       (16'd40960),
    .band         (enabled_outputs[10:7]),
    .hold         (enabled_outputs[6]),
    .gear         (enabled_outputs[11]),
    .lock         (enabled_outputs[5]),
    .search_fail  (enabled_outputs[4]),
    .mod_to_front (enabled_outputs[3]),
    .p0           (enabled_outputs[2]),
    .p1           (enabled_outputs[1]),
    .div_out      (enabled_outputs[0])
  );

  assign outputs[0] = disabled_outputs;
  assign outputs[1] = enabled_outputs;

  // ---------------------------------------------------------------------------
  // Count unknown output bits
  // ---------------------------------------------------------------------------

  int unknown = 0;

  function automatic int unknown_bits(input int part);
    int count;
    count = 0;
    for (int i = 0; i < 12; i++)
      if (outputs[part][i] === 1'bx || outputs[part][i] === 1'bz)
        count++;
    return count;
  endfunction

  task automatic tally(input string when);
    for (int part = 0; part < 2; part++) begin
      $display("  en %0d, %0s: %0d unknown (band %b, hold %b, gear %b, lock %b, fail %b, mod %b, p %b%b, div %b)",
               part, when, unknown_bits(part), outputs[part][10:7], outputs[part][6], outputs[part][11], outputs[part][5],
               outputs[part][4], outputs[part][3], outputs[part][1], outputs[part][2], outputs[part][0]);
      unknown += unknown_bits(part);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    repeat (4) @(negedge ref_clk);
    for (int part = 0; part < 2; part++)
      $display("  en %0d, before reset: %0d unknown, not counted", part, unknown_bits(part));

    rst_n = 1'b0;
    repeat (4) @(negedge ref_clk);
    tally("in reset");

    rst_n = 1'b1;
    @(negedge ref_clk);
    tally("1 cycle after release");
    repeat (200) @(negedge ref_clk);
    tally("200 cycles after release");

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
