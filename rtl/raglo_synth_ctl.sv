// =============================================================================
// raglo_synth_ctl.sv  Loop sequencer and lock detector
// =============================================================================

module raglo_synth_ctl (
  input  logic        ref_clk,
  input  logic        clk_out,
  input  logic        fb_div,
  input  logic        rst_n,
  input  logic        en,
  input  logic [7:0]  n_int,
  input  logic [15:0] n_frac,
  input  logic        trim_done,
  input  logic        trim_fail,
  input  logic        trim_limit,
  input  logic [3:0]  trim_code,
  output logic        trim,
  output logic [9:0]  target,
  output logic [3:0]  band_fuse,
  output logic        hold,
  output logic        search,
  output logic [7:0]  channel_int,
  output logic [15:0] channel_frac,
  output logic        gear,
  output logic        lock,
  output logic        search_fail
);

  // The hold switches bring vfine and vtune to vset within 4.7 us of a
  // start from 0 V (loop_filter bench, slow_hot), so the search waits 5 us,
  // not the 1 us that the macro's settling alone would need.
  localparam logic [8:0] START_WAIT  = 9'd80;   // ref_clk cycles, 5 us
  localparam logic [8:0] FOLLOW_WAIT = 9'd4;    // ref_clk cycles before hold opens

  // The loop runs in its wide gear for GEAR_WAIT cycles after hold opens:
  // nine times the pump, R2 and R3 at a third, and the slow path's fast
  // gear, which carries the part of the search's residual that the fine
  // path can't reach. lock stays low until the locked gear is back, so that
  // a lock is never reported with the wide loop.
  localparam logic [8:0] GEAR_WAIT   = 9'd360;  // ref_clk cycles, 22.5 us

  typedef enum logic [2:0] {
    OFF,
    WAITING,
    SEARCHING,
    FUSING,
    FOLLOWING,
    CLOSED
  } state_t;

  state_t state;

  // ---------------------------------------------------------------------------
  // Input synchronisers
  // ---------------------------------------------------------------------------

  logic        en_meta;
  logic        en_sync;
  logic [23:0] channel_meta;
  logic [23:0] channel_sync;
  logic [23:0] channel_last;
  logic [23:0] channel_held;
  logic        channel_steady;
  logic        channel_change;

  // A new channel is taken once it has read the same on two cycles, so that
  // bits caught mid-change are never taken as a channel.
  assign channel_held   = {channel_int, channel_frac};
  assign channel_steady = channel_sync == channel_last;
  assign channel_change = channel_steady && channel_sync != channel_held;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      en_meta      <= 1'b0;
      en_sync      <= 1'b0;
      channel_meta <= '0;
      channel_sync <= '0;
      channel_last <= '0;
    end else begin
      en_meta      <= en;
      en_sync      <= en_meta;
      channel_meta <= {n_int, n_frac};
      channel_sync <= channel_meta;
      channel_last <= channel_sync;
    end
  end

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------

  // round(f_out / 4 MHz) = 4 n_int + round(n_frac / 16384)
  logic [9:0] channel_target;
  logic [8:0] timer;
  logic       locked_sync;

  assign channel_target = {channel_sync[23:16], 2'b00} + 10'((channel_sync[15:0] + 17'd8192) >> 14);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= OFF;
      timer        <= '0;
      trim         <= 1'b0;
      target       <= 10'd610;
      band_fuse    <= 4'd8;
      hold         <= 1'b1;
      gear         <= 1'b0;
      search       <= 1'b1;
      channel_int  <= '0;
      channel_frac <= '0;
      lock         <= 1'b0;
      search_fail  <= 1'b0;
    end else if (!en_sync) begin
      state  <= OFF;
      trim   <= 1'b0;
      hold   <= 1'b1;
      gear   <= 1'b0;
      search <= 1'b1;
      lock   <= 1'b0;
    end else if (state == OFF || channel_change) begin
      // every start and every new channel searches again
      state  <= WAITING;
      timer  <= '0;
      trim   <= 1'b0;
      hold   <= 1'b1;
      gear   <= 1'b0;
      search <= 1'b1;
      lock   <= 1'b0;
      if (channel_steady) begin
        channel_int  <= channel_sync[23:16];
        channel_frac <= channel_sync[15:0];
        target       <= channel_target;
      end
    end else begin
      case (state)

        // vfine and vtune settle at vset, the divider at 32
        WAITING: begin
          timer <= timer + 9'd1;
          if (timer == START_WAIT - 9'd1 && channel_steady) begin
            state <= SEARCHING;
            trim  <= 1'b1;
          end
        end

        SEARCHING: begin
          if (trim_done) begin
            state       <= FUSING;
            band_fuse   <= trim_code;
            search_fail <= trim_fail && !trim_limit;
          end
        end

        // band_fuse already holds the kept code, so band does not move
        FUSING: begin
          state  <= FOLLOWING;
          timer  <= '0;
          trim   <= 1'b0;
          search <= 1'b0;
        end

        // The divider takes its new mode on its next load point, and the
        // cycle that holds the change has an odd ratio, so hold opens later.
        FOLLOWING: begin
          timer <= timer + 9'd1;
          if (timer == FOLLOW_WAIT - 9'd1) begin
            state <= CLOSED;
            timer <= '0;
            hold  <= 1'b0;
            gear  <= 1'b1;
          end
        end

        CLOSED: begin
          lock <= locked_sync && !gear;
          if (gear) begin
            timer <= timer + 9'd1;
            if (timer == GEAR_WAIT - 9'd1)
              gear <= 1'b0;
          end
        end

        default: state <= OFF;
      endcase
    end
  end

  // ---------------------------------------------------------------------------
  // Lock detector, in the clk_out domain
  // ---------------------------------------------------------------------------

  // ref_clk and fb_div are sampled as data on clk_out (f_out / 4, 1.61 to
  // 1.66 ns across the band), because 4 ns can't be resolved on ref_clk.
  // Both pass equal synchronisers, so their edges keep their spacing to one
  // clk_out period. An edge left unpaired for APART_LIMIT periods (a phase
  // error above 3.2 to 4.9 ns), or a second edge of one kind before its
  // partner (counts two apart), is a miss. A miss restarts the run of good
  // reference edges, and 64 in a row set locked. The miss is registered
  // before it clears the run, to keep each clk_out path short.
  localparam logic [1:0] APART_LIMIT = 2'd3;

  typedef enum logic [1:0] {
    EVEN,
    REF_AHEAD,
    FB_AHEAD
  } ahead_t;

  logic       reset_meta;
  logic       reset_n;
  logic       closed_meta;
  logic       closed_sync;
  logic [2:0] ref_samples;
  logic [2:0] fb_samples;
  logic       ref_edge;
  logic       fb_edge;
  ahead_t     ahead;
  logic [1:0] apart;
  logic       miss;
  logic       missed;
  logic [5:0] run;
  logic [5:0] run_next;
  logic       run_full;
  logic       locked;

  assign miss = (ahead == REF_AHEAD && ref_edge && !fb_edge)
             || (ahead == FB_AHEAD && fb_edge && !ref_edge)
             || (ahead != EVEN && apart == APART_LIMIT);

  always_ff @(posedge clk_out or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end
  end

  always_ff @(posedge clk_out or negedge reset_n) begin
    if (!reset_n) begin
      closed_meta <= 1'b0;
      closed_sync <= 1'b0;
      ref_samples <= '0;
      fb_samples  <= '0;
      ref_edge    <= 1'b0;
      fb_edge     <= 1'b0;
      ahead       <= EVEN;
      apart       <= '0;
      missed      <= 1'b0;
      run         <= '0;
      run_next    <= 6'd1;
      run_full    <= 1'b0;
      locked      <= 1'b0;
    end else begin
      closed_meta <= !hold;
      closed_sync <= closed_meta;
      ref_samples <= {ref_samples[1:0], ref_clk};
      fb_samples  <= {fb_samples[1:0], fb_div};
      ref_edge    <= ref_samples[1] && !ref_samples[2];
      fb_edge     <= fb_samples[1] && !fb_samples[2];
      missed      <= miss && closed_sync;

      // reference edges come 20 clk_out periods apart or more, so the next
      // count is ready a register ahead
      run_next <= run + 6'd1;
      run_full <= &run;

      if (!closed_sync || missed) begin
        ahead  <= EVEN;
        apart  <= '0;
        run    <= '0;
        locked <= 1'b0;
      end else begin
        // pairing, with the spacing of an unpaired edge
        if (ref_edge && !fb_edge && ahead == FB_AHEAD) begin
          ahead <= EVEN;
          apart <= 2'd0;
        end else if (ref_edge && !fb_edge) begin
          ahead <= REF_AHEAD;
          apart <= 2'd1;
        end else if (fb_edge && !ref_edge && ahead == REF_AHEAD) begin
          ahead <= EVEN;
          apart <= 2'd0;
        end else if (fb_edge && !ref_edge) begin
          ahead <= FB_AHEAD;
          apart <= 2'd1;
        end else if (ref_edge && fb_edge) begin
          apart <= (ahead == EVEN) ? 2'd0 : 2'd1;
        end else if (ahead != EVEN && apart != APART_LIMIT) begin
          apart <= apart + 2'd1;
        end

        if (ref_edge) begin
          if (run_full)
            locked <= 1'b1;
          else
            run <= run_next;
        end
      end
    end
  end

  // locked back into ref_clk
  logic locked_meta;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      locked_meta <= 1'b0;
      locked_sync <= 1'b0;
    end else begin
      locked_meta <= locked;
      locked_sync <= locked_meta;
    end
  end

endmodule
