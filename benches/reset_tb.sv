// =============================================================================
// reset_tb.sv  Unknown outputs of raglo_trim after reset
// =============================================================================

`timescale 1ns / 1fs

module reset_tb;

  logic       ref_clk   = 1'b0;
  logic       fb_div    = 1'b0;
  logic       rst_n     = 1'b1;
  logic [3:0] band_fuse = 4'd10;

  // about 76 MHz, an output near 2442 MHz
  always #31.25 ref_clk = ~ref_clk;
  always #6.55  fb_div  = ~fb_div;

  // one part with trim low, one with trim high, both from power-up
  logic [10:0] outputs [0:1];

  raglo_trim trim_low (
    .ref_clk    (ref_clk),
    .rst_n      (rst_n),
    .trim       (1'b0),
    .fb_div     (fb_div),
    .target     (10'd610),
    .band_fuse  (band_fuse),
    .band       (outputs[0][9:6]),
    .trim_done  (outputs[0][5]),
    .trim_fail  (outputs[0][4]),
    .trim_limit (outputs[0][10]),
    .trim_code  (outputs[0][3:0])
  );

  raglo_trim trim_high (
    .ref_clk    (ref_clk),
    .rst_n      (rst_n),
    .trim       (1'b1),
    .fb_div     (fb_div),
    .target     (10'd610),
    .band_fuse  (band_fuse),
    .band       (outputs[1][9:6]),
    .trim_done  (outputs[1][5]),
    .trim_fail  (outputs[1][4]),
    .trim_limit (outputs[1][10]),
    .trim_code  (outputs[1][3:0])
  );

  // ---------------------------------------------------------------------------
  // Count unknown output bits
  // ---------------------------------------------------------------------------

  int unknown = 0;

  function automatic int unknown_bits(input int part);
    int count;
    count = 0;
    for (int i = 0; i < 11; i++)
      if (outputs[part][i] === 1'bx || outputs[part][i] === 1'bz)
        count++;
    return count;
  endfunction

  task automatic tally(input string when);
    for (int part = 0; part < 2; part++) begin
      $display("  trim %0d, %0s: %0d unknown (band %b, done %b, fail %b, limit %b, code %b)",
               part, when, unknown_bits(part), outputs[part][9:6], outputs[part][5],
               outputs[part][4], outputs[part][10], outputs[part][3:0]);
      unknown += unknown_bits(part);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    repeat (4) @(negedge ref_clk);
    for (int part = 0; part < 2; part++)
      $display("  trim %0d, before reset: %0d unknown, not counted", part, unknown_bits(part));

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
