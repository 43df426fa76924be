// =============================================================================
// trim_tb.sv  Band search on the model of one corner, tuning at 0.6 V
// =============================================================================

`timescale 1ns / 1fs

module trim_tb;

  parameter TABLE = "model_table.txt";

  localparam real REF_HALF_NS = 31.25;    // 16 MHz
  localparam int  LIMIT       = 2000;     // ref_clk cycles, about three searches

  logic       ref_clk = 1'b0;
  logic       rst_n   = 1'b0;
  logic       trim    = 1'b0;
  logic [3:0] band_fuse = 4'd8;
  logic [3:0] band;
  logic       trim_done;
  logic       trim_fail;
  logic [3:0] trim_code;
  logic       fb_div;
  real        vtune   = 0.6;
  real        f_out_mhz;

  raglo_model #(.TABLE(TABLE)) model (
    .vtune(vtune), .band(band), .en(1'b1), .f_out_mhz(f_out_mhz), .fb_div(fb_div)
  );

  raglo_trim trim_logic (
    .ref_clk(ref_clk), .rst_n(rst_n), .trim(trim), .fb_div(fb_div), .target(10'd610),
    .band_fuse(band_fuse), .band(band), .trim_done(trim_done), .trim_fail(trim_fail),
    .trim_limit(), .trim_code(trim_code)
  );

  always #(REF_HALF_NS) ref_clk = ~ref_clk;

  // tester steps
  initial begin
    repeat (4) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    trim = 1'b1;
    for (int cycle = 0; cycle < LIMIT && !trim_done; cycle++) @(posedge ref_clk);
    if (!trim_done) $fatal(1, "trim_tb: no trim_done within %0d ref_clk cycles", LIMIT);
    $display("search_cycles = %0d", $rtoi(($realtime - 8 * 2 * REF_HALF_NS) / (2 * REF_HALF_NS)));
    $display("code = %0d", trim_code);
    $display("fail = %0d", trim_fail);
    if (band !== trim_code) $fatal(1, "trim_tb: band %0d does not hold the kept code %0d", band, trim_code);
    #1;
    $display("f_kept_mhz = %.3f", f_out_mhz);
    $display("error_mhz = %.3f", f_out_mhz - 2442.0);
    $finish;
  end

endmodule
