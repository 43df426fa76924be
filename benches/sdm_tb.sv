// =============================================================================
// sdm_tb.sv  Ratio sequences of raglo_sdm at three channels
// =============================================================================

`timescale 1ns / 1fs

module sdm_tb;

  localparam int CYCLES = 65536;
  localparam int SETTLE = 16;       // cycles before the record starts

  logic        fb_div = 1'b0;
  logic        rst_n;
  logic [7:0]  n_int  = 8'd150;
  logic [15:0] n_frac = 16'd49152;
  logic [7:0]  ratio;

  always #31.25 fb_div = ~fb_div;

  raglo_sdm dut (
    .fb_div (fb_div),
    .rst_n  (rst_n),
    .n_int  (n_int),
    .n_frac (n_frac),
    .ratio  (ratio)
  );

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  int failures = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      $display("  ok    %0s", what);
    end else begin
      failures = failures + 1;
      $display("  FAIL  %0s", what);
    end
  endtask

  // ---------------------------------------------------------------------------
  // One channel
  // ---------------------------------------------------------------------------

  // The record is written for the bench script, which takes its figures
  // from it; the sum and the range are also checked here.
  task automatic record(input string label, input int integer_part, input int fraction);
    int     file;
    longint sum;
    int     lowest;
    int     highest;
    int     step;
    bit     known;

    @(negedge fb_div);
    n_int  = 8'(integer_part);
    n_frac = 16'(fraction);
    repeat (SETTLE) @(negedge fb_div);

    file = $fopen({"sdm_", label, ".txt"}, "w");
    if (file == 0)
      $fatal(1, "sdm_tb: can't write sdm_%0s.txt", label);
    $fdisplay(file, "channel %0d %0d", integer_part, fraction);

    sum     = 0;
    lowest  = 255;
    highest = 0;
    known   = 1'b1;
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(negedge fb_div);
      known = known && !$isunknown(ratio);
      $fdisplay(file, "%0d", ratio);
      sum     = sum + ratio;
      step    = int'(ratio) - integer_part;
      lowest  = (step < lowest) ? step : lowest;
      highest = (step > highest) ? step : highest;
    end
    $fclose(file);

    check(known, $sformatf("%0s: no unknown ratio", label));
    check(sum == longint'(integer_part) * CYCLES + fraction,
          $sformatf("%0s: %0d cycles sum to %0d, expected %0d", label, CYCLES, sum,
                    longint'(integer_part) * CYCLES + fraction));
    check(lowest >= -3 && highest <= 4,
          $sformatf("%0s: steps %0d to %0d, within -3 to +4", label, lowest, highest));
  endtask

  // ---------------------------------------------------------------------------
  // Channels
  // ---------------------------------------------------------------------------

  // 2412, 2442 and 2484 MHz: ratios 150.75, 152.625 and 155.25
  initial begin
    rst_n = 1'b0;
    repeat (4) @(negedge fb_div);
    rst_n = 1'b1;

    record("low", 150, 49152);
    record("middle", 152, 40960);
    record("high", 155, 16384);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
