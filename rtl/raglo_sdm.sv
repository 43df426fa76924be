// =============================================================================
// raglo_sdm.sv  Third-order MASH modulator of the division ratio
// =============================================================================

module raglo_sdm (
  input  logic        fb_div,
  input  logic        rst_n,
  input  logic [7:0]  n_int,
  input  logic [15:0] n_frac,
  output logic [7:0]  ratio
);

  localparam logic [14:0] SEED       = 15'd1;
  localparam logic [2:0]  DITHER     = 3'd4;              // LSBs added to stage 2
  localparam logic [15:0] DITHER_MAX = 16'hFFFF - 16'd3;  // keeps stage 2 below two carries

  // ---------------------------------------------------------------------------
  // Reset synchroniser
  // ---------------------------------------------------------------------------

  logic reset_meta;
  logic reset_n;

  always_ff @(posedge fb_div or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end
  end

  // ---------------------------------------------------------------------------
  // Channel
  // ---------------------------------------------------------------------------

  // n_int and n_frac come from ref_clk registers that change only while the
  // divider is held at 32, so they are sampled without a synchroniser. Any
  // change restarts the modulator from its reset state, so that every
  // channel starts on the same sequence.
  logic [7:0]  channel_int;
  logic [15:0] channel_frac;
  logic        restart;

  assign restart = n_int != channel_int || n_frac != channel_frac;

  always_ff @(posedge fb_div or negedge reset_n) begin
    if (!reset_n) begin
      channel_int  <= '0;
      channel_frac <= '0;
    end else begin
      channel_int  <= n_int;
      channel_frac <= n_frac;
    end
  end

  // ---------------------------------------------------------------------------
  // Dither
  // ---------------------------------------------------------------------------

  // A 15-bit de Bruijn sequence (x^15 + x^14 + 1 with the all-zero state
  // added), inverted on every other pass, so that the dither repeats after
  // exactly 2^16 cycles with as many ones as zeros. With 4 LSBs added, stage
  // 2 and stage 3 then return to their start after 2^16 cycles for every even
  // n_frac, and the mean over any 2^16 cycles is exact.
  logic [14:0] lfsr;
  logic        invert;
  logic        feedback;
  logic        dither;

  assign feedback = lfsr[0] ^ lfsr[1] ^ (lfsr[14:1] == '0);
  assign dither   = lfsr[0] ^ invert;

  // ---------------------------------------------------------------------------
  // Accumulators
  // ---------------------------------------------------------------------------

  // Each stage adds the previous stage's registered residue, so no adder
  // feeds another in one cycle.
  logic [15:0] residue1;
  logic [15:0] residue2;
  logic [15:0] residue3;
  logic [16:0] sum1;
  logic [16:0] sum2;
  logic [16:0] sum3;
  logic [2:0]  dither_step;

  assign dither_step = (dither && residue1 <= DITHER_MAX) ? DITHER : 3'd0;
  assign sum1 = {1'b0, residue1} + {1'b0, channel_frac};
  assign sum2 = {1'b0, residue2} + {1'b0, residue1} + {14'd0, dither_step};
  assign sum3 = {1'b0, residue3} + {1'b0, residue2};

  // ---------------------------------------------------------------------------
  // Noise cancellation
  // ---------------------------------------------------------------------------

  // y(n) = c1(n-2) + c2(n-1) - c2(n-2) + c3(n) - 2 c3(n-1) + c3(n-2), from -3 to +4
  logic [1:0] carry1;
  logic [1:0] carry2;
  logic [1:0] carry3;
  logic signed [3:0] step;

  assign step = $signed({3'd0, carry1[1]})
              + $signed({3'd0, carry2[0]}) - $signed({3'd0, carry2[1]})
              + $signed({3'd0, sum3[16]}) - $signed({2'd0, carry3[0], 1'b0}) + $signed({3'd0, carry3[1]});

  always_ff @(posedge fb_div or negedge reset_n) begin
    if (!reset_n) begin
      lfsr     <= SEED;
      invert   <= 1'b0;
      residue1 <= '0;
      residue2 <= '0;
      residue3 <= '0;
      carry1   <= '0;
      carry2   <= '0;
      carry3   <= '0;
      ratio    <= 8'd128;
    end else if (restart) begin
      lfsr     <= SEED;
      invert   <= 1'b0;
      residue1 <= '0;
      residue2 <= '0;
      residue3 <= '0;
      carry1   <= '0;
      carry2   <= '0;
      carry3   <= '0;
      ratio    <= n_int;
    end else begin
      lfsr     <= {feedback, lfsr[14:1]};
      invert   <= invert ^ (lfsr == SEED);
      residue1 <= sum1[15:0];
      residue2 <= sum2[15:0];
      residue3 <= sum3[15:0];
      carry1   <= {carry1[0], sum1[16]};
      carry2   <= {carry2[0], sum2[16]};
      carry3   <= {carry3[0], sum3[16]};
      ratio    <= 8'(channel_int + 8'(step));
    end
  end

endmodule
