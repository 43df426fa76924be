// =============================================================================
// synth_cosim.sv  Divider back end and modulator for the transistor loop
// =============================================================================

// ngspice's d_cosim maps one input vector and one output vector by bit
// position, MSB first, because vlnggen reorders separate ports.
module synth_cosim #(
  parameter logic [7:0]  N_INT  = 8'd152,
  parameter logic [15:0] N_FRAC = 16'd40960
) (
  input  logic [2:0]  pins_in,   // rst_n, fb_div, clk_out
  output logic [11:0] pins_out   // ratio[7:0], div_out, p1, p0, mod_to_front
);

  logic       rst_n;
  logic       fb_div;
  logic       clk_out;
  logic [7:0] ratio;
  logic       mod_to_front;
  logic       p0;
  logic       p1;
  logic       div_out;

  assign {rst_n, fb_div, clk_out} = pins_in;
  assign pins_out = {ratio, div_out, p1, p0, mod_to_front};

  // ---------------------------------------------------------------------------
  // Modulator start
  // ---------------------------------------------------------------------------

  // The modulator leaves reset on its second clock and loads the channel on
  // its third, so it is given three clk_out pulses before the divider's first
  // output edge. Its first fb_div edge then gives the first ratio of the
  // sequence, for the first division cycle after the reset cycle.
  logic [2:0] prime_count;
  logic       prime;
  logic       sdm_clock;

  always_ff @(posedge clk_out or negedge rst_n) begin
    if (!rst_n) begin
      prime_count <= '0;
      prime       <= 1'b0;
    end else if (prime_count != 3'd6) begin
      prime_count <= prime_count + 3'd1;
      prime       <= ~prime_count[0];
    end else begin
      prime <= 1'b0;
    end
  end

  assign sdm_clock = fb_div | prime;

  // ---------------------------------------------------------------------------
  // Modulator and divider
  // ---------------------------------------------------------------------------

  raglo_sdm modulator (
    .fb_div (sdm_clock),
    .rst_n  (rst_n),
    .n_int  (N_INT),
    .n_frac (N_FRAC),
    .ratio  (ratio)
  );

  mmd_back divider (
    .clk_out      (clk_out),
    .rst_n        (rst_n),
    .ratio        (ratio),
    .search       (1'b0),
    .mod_to_front (mod_to_front),
    .p0           (p0),
    .p1           (p1),
    .div_out      (div_out)
  );

endmodule
