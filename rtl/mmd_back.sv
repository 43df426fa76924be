// =============================================================================
// mmd_back.sv  Cells 2 to 6 of the multi-modulus divider
// =============================================================================

module mmd_back (
  input  logic       clk_out,
  input  logic       rst_n,
  input  logic [7:0] ratio,
  input  logic       search,
  output logic       mod_to_front,
  output logic       p0,
  output logic       p1,
  output logic       div_out
);

  localparam int         FIRST    = 2;
  localparam int         LAST     = 6;
  localparam logic [2:0] LOAD_AT  = 3'd6;    // clk_out edges after the output edge
  localparam logic [2:0] HIGH_FOR = 3'd4;    // div_out width, clk_out periods

  // ---------------------------------------------------------------------------
  // Reset and mode synchronisers
  // ---------------------------------------------------------------------------

  logic reset_meta;
  logic reset_n;

  always_ff @(posedge clk_out or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end
  end

  logic search_meta;
  logic search_sync;

  always_ff @(posedge clk_out or negedge reset_n) begin
    if (!reset_n) begin
      search_meta <= 1'b1;
      search_sync <= 1'b1;
    end else begin
      search_meta <= search;
      search_sync <= search_meta;
    end
  end

  // ---------------------------------------------------------------------------
  // 2/3 cells
  // ---------------------------------------------------------------------------

  // The cells follow the ripple chain, but every one is clocked by clk_out:
  // tick[k] is high on the clk_out edges where cell k's own input clock, the
  // previous cell's output, would rise. A cell's output is high for one input
  // period and low for one, or two when it swallows. Its mod output is high
  // for one input period, from the end of its high phase in the cycle where
  // its own mod input is high.
  logic [LAST:FIRST] high;
  logic [LAST:FIRST] swallow;
  logic [LAST:FIRST] mod;
  logic [LAST:FIRST] mod_in;
  logic [LAST:FIRST] tick;
  logic [LAST:FIRST] program_bit;
  logic [6:0]        program_bits;
  logic              bypass;

  assign program_bit = program_bits[LAST:FIRST];

  // extended range: with cells 5 and 6 bypassed, cell 4 ends the chain
  assign mod_in[6] = 1'b1;
  assign mod_in[5] = mod[6];
  assign mod_in[4] = bypass | mod[5];
  assign mod_in[3] = mod[4];
  assign mod_in[2] = mod[3];

  // The tick chain would run through five cells in one clk_out period, so
  // it is registered. tick[3] is taken from cell 2's next state. Cells 3 to
  // 6 change only on tick[3] edges, which come every second or third edge,
  // so the flags that cells 3 to k - 1 are all low are taken a register late
  // and still hold at the next tick[3].
  logic                cell2_rises;
  logic [LAST:FIRST+2] quiet;
  logic [LAST:FIRST+2] quiet_next;

  assign tick[FIRST]     = 1'b1;
  assign tick[FIRST + 1] = cell2_rises;
  for (genvar k = FIRST + 2; k <= LAST; k++) begin : ticks
    assign tick[k] = cell2_rises & quiet[k];
  end

  assign quiet_next[FIRST + 2] = ~high[FIRST + 1] & ~swallow[FIRST + 1];
  for (genvar k = FIRST + 3; k <= LAST; k++) begin : quiets
    assign quiet_next[k] = quiet_next[k - 1] & ~high[k - 1] & ~swallow[k - 1];
  end

  // cell 2 is low after this edge and starts no swallow on it
  always_ff @(posedge clk_out or negedge reset_n) begin
    if (!reset_n) begin
      cell2_rises <= 1'b1;
      quiet       <= '1;
    end else begin
      cell2_rises <= (high[FIRST] | swallow[FIRST]) & ~(high[FIRST] & mod_in[FIRST] & program_bit[FIRST]);
      quiet       <= quiet_next;
    end
  end

  logic [LAST:FIRST] held;

  assign held = {bypass, bypass, 3'b000};

  always_ff @(posedge clk_out or negedge reset_n) begin
    if (!reset_n) begin
      high    <= '0;
      swallow <= '0;
      mod     <= '0;
    end else begin
      for (int k = FIRST; k <= LAST; k++) begin
        if (held[k]) begin
          high[k]    <= 1'b0;
          swallow[k] <= 1'b0;
          mod[k]     <= 1'b0;
        end else if (tick[k]) begin
          high[k]    <= ~high[k] & ~swallow[k];
          swallow[k] <= high[k] & mod_in[k] & program_bit[k];
          mod[k]     <= high[k] & mod_in[k];
        end
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Output, load point and program
  // ---------------------------------------------------------------------------

  // Cell 2's mod output rises on the edge that ends the division cycle's
  // count of clk_out periods, so div_out rises there too. Cells 0 and 1 add
  // their periods in the clk_out period after the next one, and cell 6 reads
  // its bit no earlier than 16 periods after this edge, so the program loads
  // LOAD_AT edges later, when no cell reads it.
  logic       cycle_end;
  logic [2:0] since_end;
  logic       load;

  assign cycle_end = high[FIRST] & mod_in[FIRST];
  assign load      = since_end == LOAD_AT;

  always_ff @(posedge clk_out or negedge reset_n) begin
    if (!reset_n) begin
      since_end    <= '0;
      div_out      <= 1'b0;
      program_bits <= '0;
      bypass       <= 1'b1;
    end else begin
      if (cycle_end)
        since_end <= 3'd1;
      else if (since_end == LOAD_AT)
        since_end <= '0;
      else if (since_end != '0)
        since_end <= since_end + 3'd1;

      div_out <= cycle_end || (since_end != '0 && since_end < HIGH_FOR);

      if (load) begin
        bypass       <= search_sync;
        program_bits <= search_sync ? 7'd0 : ratio[6:0];
      end
    end
  end

  assign p0 = program_bits[0];
  assign p1 = program_bits[1];

  // Cell 1 reads its mod input as clk_out falls, so the falling edge
  // launches it and the logic's clock delay falls outside that read.
  always_ff @(negedge clk_out or negedge reset_n) begin
    if (!reset_n)
      mod_to_front <= 1'b0;
    else
      mod_to_front <= mod[FIRST];
  end

endmodule
