// =============================================================================
// raglo_sdm.sv  Stand-in modulator for the sdm bench tests
// =============================================================================

module raglo_sdm (
  input  logic        fb_div,
  input  logic        rst_n,
  input  logic [7:0]  n_int,
  input  logic [15:0] n_frac,
  output logic [7:0]  ratio
);

  assign ratio = n_int;

endmodule
