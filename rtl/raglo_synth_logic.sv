// =============================================================================
// raglo_synth_logic.sv  Logic of the synthesizer loop
// =============================================================================

module raglo_synth_logic (
  input  logic        ref_clk,
  input  logic        clk_out,
  input  logic        fb_div,
  input  logic        rst_n,
  input  logic        en,
  input  logic [7:0]  n_int,
  input  logic [15:0] n_frac,
  output logic [3:0]  band,
  output logic        hold,
  output logic        gear,
  output logic        lock,
  output logic        search_fail,
  output logic        mod_to_front,
  output logic        p0,
  output logic        p1,
  output logic        div_out
);

  logic        trim;
  logic [9:0]  target;
  logic [3:0]  band_fuse;
  logic        trim_done;
  logic        trim_fail;
  logic        trim_limit;
  logic [3:0]  trim_code;
  logic        search;
  logic [7:0]  channel_int;
  logic [15:0] channel_frac;
  logic [7:0]  ratio;

  raglo_synth_ctl ctl (
    .ref_clk      (ref_clk),
    .clk_out      (clk_out),
    .fb_div       (fb_div),
    .rst_n        (rst_n),
    .en           (en),
    .n_int        (n_int),
    .n_frac       (n_frac),
    .trim_done    (trim_done),
    .trim_fail    (trim_fail),
    .trim_limit   (trim_limit),
    .trim_code    (trim_code),
    .trim         (trim),
    .target       (target),
    .band_fuse    (band_fuse),
    .hold         (hold),
    .gear         (gear),
    .search       (search),
    .channel_int  (channel_int),
    .channel_frac (channel_frac),
    .lock         (lock),
    .search_fail  (search_fail)
  );

  raglo_trim band_search (
    .ref_clk    (ref_clk),
    .rst_n      (rst_n),
    .trim       (trim),
    .fb_div     (fb_div),
    .target     (target),
    .band_fuse  (band_fuse),
    .band       (band),
    .trim_done  (trim_done),
    .trim_fail  (trim_fail),
    .trim_limit (trim_limit),
    .trim_code  (trim_code)
  );

  raglo_sdm modulator (
    .fb_div (fb_div),
    .rst_n  (rst_n),
    .n_int  (channel_int),
    .n_frac (channel_frac),
    .ratio  (ratio)
  );

  mmd_back divider (
    .clk_out      (clk_out),
    .rst_n        (rst_n),
    .ratio        (ratio),
    .search       (search),
    .mod_to_front (mod_to_front),
    .p0           (p0),
    .p1           (p1),
    .div_out      (div_out)
  );

endmodule
