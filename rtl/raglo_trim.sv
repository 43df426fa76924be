// =============================================================================
// raglo_trim.sv  Band-select search for the RAGLO band code
// =============================================================================

module raglo_trim (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       trim,
  input  logic       fb_div,
  input  logic [9:0] target,
  input  logic [3:0] band_fuse,
  output logic [3:0] band,
  output logic       trim_done,
  output logic       trim_fail,
  output logic       trim_limit,
  output logic [3:0] trim_code
);

  localparam logic [9:0] TOLERANCE = 10'd3;
  localparam logic [6:0] SETTLE    = 7'd8;
  localparam logic [6:0] WINDOW    = 7'd127;          // last cycle of 128
  localparam logic [6:0] WATCHDOG  = 7'd64;

  typedef enum logic [2:0] {
    IDLE,
    SETTLING,
    COUNTING,
    RETURNING,
    FINISHED
  } state_t;

  state_t     state;
  logic [6:0] timer;
  logic       window;
  logic       ack_seen;

  logic [3:0] code;
  logic [3:0] trial;
  logic [3:0] last_code;
  logic [9:0] last_count;

  // ---------------------------------------------------------------------------
  // Counter in the fb_div domain
  // ---------------------------------------------------------------------------

  // These flops take rst_n directly. Their inputs stay at the reset values for
  // at least the settling time after release, because window is low until then.
  logic       window_meta;
  logic       window_sync;
  logic       window_last;
  logic [9:0] count;

  always_ff @(posedge fb_div or negedge rst_n) begin
    if (!rst_n) begin
      window_meta <= 1'b0;
      window_sync <= 1'b0;
      window_last <= 1'b0;
      count       <= '0;
    end else begin
      window_meta <= window;
      window_sync <= window_meta;
      window_last <= window_sync;

      if (window_sync && !window_last)
        count <= 10'd1;
      else if (window_sync && count != '1)
        count <= count + 10'd1;
    end
  end

  // ---------------------------------------------------------------------------
  // Synchronisers into ref_clk
  // ---------------------------------------------------------------------------

  // window_last is the acknowledge. It falls one fb_div edge after the last
  // count, so count is steady for two ref_clk cycles before it is read.
  // rst_n needs no synchroniser here either. At its release trim_sync is low,
  // so every ref_clk flop but trim_meta already holds its next value.
  logic trim_meta;
  logic trim_sync;
  logic ack_meta;
  logic ack_sync;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      trim_meta <= 1'b0;
      trim_sync <= 1'b0;
      ack_meta  <= 1'b0;
      ack_sync  <= 1'b0;
    end else begin
      trim_meta <= trim;
      trim_sync <= trim_meta;
      ack_meta  <= window_last;
      ack_sync  <= ack_meta;
    end
  end

  // ---------------------------------------------------------------------------
  // Decision on a returned count
  // ---------------------------------------------------------------------------

  // target is read without a register, so it must hold while trim is high.

  logic       above;
  logic [9:0] distance;
  logic [9:0] last_distance;
  logic       take_new;
  logic [3:0] kept_bits;
  logic [3:0] nearer_code;
  logic [9:0] nearer_count;
  logic [9:0] nearer_distance;
  logic       nearer_limit;

  assign above         = count > target;
  assign distance      = above ? count - target : target - count;
  assign last_distance = (last_count > target) ? last_count - target : target - last_count;
  assign kept_bits     = above ? code : code & ~trial;

  // equal distances go to the higher code, the lower frequency
  assign take_new        = (distance < last_distance)
                        || (distance == last_distance && code > last_code);
  assign nearer_code     = take_new ? code : last_code;
  assign nearer_count    = take_new ? count : last_count;
  assign nearer_distance = take_new ? distance : last_distance;

  // the kept code is a range end and the target lies beyond it
  assign nearer_limit    = (nearer_code == 4'd15 && nearer_count > target)
                        || (nearer_code == 4'd0 && nearer_count < target);

  // ---------------------------------------------------------------------------
  // Search sequencer
  // ---------------------------------------------------------------------------

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      timer      <= '0;
      window     <= 1'b0;
      ack_seen   <= 1'b0;
      code       <= '0;
      trial      <= '0;
      last_code  <= '0;
      last_count <= '0;
      trim_done  <= 1'b0;
      trim_fail  <= 1'b0;
      trim_limit <= 1'b0;
      trim_code  <= '0;
    end else if (!trim_sync) begin
      state      <= IDLE;
      window     <= 1'b0;
      trim_done  <= 1'b0;
      trim_fail  <= 1'b0;
      trim_limit <= 1'b0;
      trim_code  <= '0;
    end else begin
      case (state)

        // start
        IDLE: begin
          state <= SETTLING;
          timer <= '0;
          code  <= 4'd8;
          trial <= 4'd8;
        end

        // The window waits for a low acknowledge as well, so that a counter
        // left in a window by a stopped fb_div is never read as this one.
        SETTLING: begin
          timer <= timer + 7'd1;
          if (timer >= SETTLE - 7'd1 && !ack_sync) begin
            state    <= COUNTING;
            timer    <= '0;
            window   <= 1'b1;
            ack_seen <= 1'b0;
          end else if (timer == SETTLE - 7'd1 + WATCHDOG) begin
            state     <= FINISHED;
            trim_done <= 1'b1;
            trim_fail <= 1'b1;
            trim_code <= code;
          end
        end

        // window of 128 cycles
        COUNTING: begin
          timer    <= timer + 7'd1;
          ack_seen <= ack_seen | ack_sync;
          if (timer == WINDOW) begin
            state  <= RETURNING;
            timer  <= '0;
            window <= 1'b0;
          end
        end

        // A count is taken only after the acknowledge has risen and fallen
        // again in this window, so a count from an earlier window is never used.
        RETURNING: begin
          timer    <= timer + 7'd1;
          ack_seen <= ack_seen | ack_sync;
          if (ack_seen && !ack_sync) begin
            state <= SETTLING;
            timer <= '0;

            if (trial != 4'd0) begin
              if (trial != 4'd1) begin
                code  <= kept_bits | (trial >> 1);
                trial <= trial >> 1;
              end else begin
                last_code  <= code;
                last_count <= count;
                trial      <= 4'd0;
                if (!above)
                  code <= code - 4'd1;
                else if (code != 4'd15)
                  code <= code + 4'd1;
                else begin
                  state      <= FINISHED;
                  trim_done  <= 1'b1;
                  trim_fail  <= distance > TOLERANCE;
                  trim_limit <= 1'b1;
                  trim_code  <= code;
                end
              end
            end else begin
              state      <= FINISHED;
              code       <= nearer_code;
              trim_done  <= 1'b1;
              trim_fail  <= nearer_distance > TOLERANCE;
              trim_limit <= nearer_limit;
              trim_code  <= nearer_code;
            end

          end else if (timer == WATCHDOG - 7'd1) begin
            state     <= FINISHED;
            trim_done <= 1'b1;
            trim_fail <= 1'b1;
            trim_code <= code;
          end
        end

        // result held until trim falls
        FINISHED: ;

        default: state <= IDLE;
      endcase
    end
  end

  // ---------------------------------------------------------------------------
  // Band output
  // ---------------------------------------------------------------------------

  // The raw trim input selects, so that band returns to band_fuse as soon as
  // trim falls and not two cycles later.
  assign band = trim ? code : band_fuse;

endmodule
