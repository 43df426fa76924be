// =============================================================================
// sdm_reset_tb.sv  Unknown outputs of raglo_sdm after reset
// =============================================================================

`timescale 1ns / 1fs

module sdm_reset_tb;

  logic        fb_div = 1'b0;
  logic        rst_n  = 1'b1;
  logic [7:0]  ratio;

  // fb_div as in the search, f_out / 32 near 2442 MHz
  always #6.55 fb_div = ~fb_div;

  raglo_sdm dut (
    .fb_div (fb_div),
    .rst_n  (rst_n),
    .n_int  (8'd152),
    .n_frac (16'd40960),
    .ratio  (ratio)
  );

  // ---------------------------------------------------------------------------
  // Count unknown output bits
  // ---------------------------------------------------------------------------

  int unknown = 0;

  function automatic int unknown_bits();
    int count;
    count = 0;
    for (int i = 0; i < 8; i++)
      if (ratio[i] === 1'bx || ratio[i] === 1'bz)
        count++;
    return count;
  endfunction

  task automatic tally(input string when);
    $display("  %0s: %0d unknown (ratio %b)", when, unknown_bits(), ratio);
    unknown += unknown_bits();
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    repeat (4) @(negedge fb_div);
    $display("  before reset: %0d unknown, not counted", unknown_bits());

    rst_n = 1'b0;
    repeat (4) @(negedge fb_div);
    tally("in reset");

    rst_n = 1'b1;
    @(negedge fb_div);
    tally("1 cycle after release");
    repeat (200) @(negedge fb_div);
    tally("200 cycles after release");

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
