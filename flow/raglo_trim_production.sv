// =============================================================================
// raglo_trim_production.sv  Production band search at the count of 610
// =============================================================================

module raglo_trim_production (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       trim,
  input  logic       fb_div,
  input  logic [3:0] band_fuse,
  output logic [3:0] band,
  output logic       trim_done,
  output logic       trim_fail,
  output logic [3:0] trim_code
);

  raglo_trim band_search (
    .ref_clk    (ref_clk),
    .rst_n      (rst_n),
    .trim       (trim),
    .fb_div     (fb_div),
    .target     (10'd610),
    .band_fuse  (band_fuse),
    .band       (band),
    .trim_done  (trim_done),
    .trim_fail  (trim_fail),
    .trim_limit (),
    .trim_code  (trim_code)
  );

endmodule
