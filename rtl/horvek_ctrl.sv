`timescale 1ns / 1ps
// horvek_ctrl: the DLL's control logic on clk_logic. After reset it holds vctrl at mid-rail,
// runs the band search (horvek_search) at the 0.58 vdd tap, closes the loop from the 0.64 vdd tap
// with the detector armed, and hands the samples to the lock and range supervision
// (horvek_lockdet), stepping the band on a range flag. With auto_relock a failed search is tried
// once more after a wait at mid-rail, and the fourth restart without a held lock stops in FAIL
// with relock_fail. horvek_regs holds the registers, and doc/registers.md gives the sequence with
// every count.
//
// The sense inputs s2 .. range_hi come from the macro's own retiming flops and comparators on
// clk_logic, so they are not synchronised again here. band, preset, level and arm come straight from flops.
module horvek_ctrl (
  input  logic        clk_logic,
  input  logic        rst_n,            // asynchronous assert, synchronous release inside
  input  logic        s2, s3, s5, s8, early, late, range_lo, range_hi,  // from the retiming flops
  output logic [3:0]  band,
  output logic        preset,           // 1: vctrl tied to the ladder tap, pump off
  output logic [1:0]  level,            // 0: 0.4 vdd, 1: 0.5 vdd, 2: 0.64 vdd (closing tap), 3: 0.58 vdd (search tap)
  output logic        arm,              // 1: PFD armed (ignores ref until the first fb edge after arming)
  input  logic        psel, penable, pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        locked,           // = STATUS.locked, for the harness and the macro's pin
  output logic        search_fail       // = STATUS.search_fail
);

  localparam int INIT_CYCLES  = 8;    // mid-rail hold after reset or restart
  localparam int CLOSE_CYCLES = 8;    // preset at the fast edge before arming
  localparam int CLOSE_WAIT   = 4;    // then CLOSE_CYCLES - CLOSE_WAIT samples must read short
  localparam int MAX_STEPS    = 4;    // range steps allowed between two locks
  localparam int MAX_RESTARTS = 4;    // restarts without a held lock; the last one stops in FAIL
  localparam int HELD_CYCLES  = 1024; // locked this long clears the restart count
  // A search run while the control pair's filtered reference still settles reads every band too
  // fast, so with auto_relock the first failure waits this long at mid-rail and tries again.
  localparam int RETRY_CYCLES = 768;

  localparam logic [1:0] LEVEL_MID  = 2'd1;   // 0.5 vdd
  localparam logic [1:0] LEVEL_FAST = 2'd2;   // 0.64 vdd closing tap
  localparam logic [3:0] BAND_RESET = 4'd8;

  typedef enum logic [2:0] {
    ST_INIT, ST_SEARCH, ST_CLOSE, ST_ARM, ST_RUN, ST_HOLD, ST_FAIL, ST_RETRY
  } state_t;

  // ---------------------------------------------------------------- reset synchroniser
  logic [1:0] rst_sync_q;
  logic       rst_n_s;

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) rst_sync_q <= 2'b00;
    else        rst_sync_q <= {rst_sync_q[0], 1'b1};
  end
  assign rst_n_s = rst_sync_q[1];

  // ---------------------------------------------------------------- sample decode
  logic short_s;     // line shorter than T
  logic in_lock_s;   // window pair in lock, coarse bits in range, no range flag, no harmonic

  assign short_s   = ~s2 & ~s3 & (~s5 | s8);
  assign in_lock_s = ~s2 & ~s3 & s5 & ~early & ~late & ~range_lo & ~range_hi;

  // ---------------------------------------------------------------- state
  // public_flat_rd lets the Verilated harness read the state and search_done (STATUS bit 1,
  // not a port) without bus traffic; other tools read it as a comment.
  state_t     state_q /*verilator public_flat_rd*/;
  logic [2:0] cnt_q;
  logic [3:0] band_q;
  logic       preset_q;
  logic [1:0] level_q;
  logic       arm_q;
  logic       search_done_q /*verilator public_flat_rd*/;
  logic       search_fail_q;
  logic [2:0] steps_q;      // range steps since the last lock (or since the search)
  logic [2:0] close_short_q;  // short samples in the judged part of CLOSE
  logic [9:0] retry_cnt_q;
  logic       retried_q;      // the one retry since the last lock is used
  logic [1:0] restarts_q;     // restarts since lock last held for HELD_CYCLES
  logic [9:0] held_q;         // cycles that locked has held, saturating
  logic       relock_fail_q;

  // register block
  logic        soft_reset;
  logic        auto_relock;
  logic        force_band;
  logic        track_enable;
  logic [3:0]  forced_band;
  logic [15:0] settle;
  logic        lost_lock_set;
  logic        harmonic_set;
  logic        range_step_set;

  // search
  logic       srch_start;
  logic       srch_band_we;
  logic [3:0] srch_band_d;
  logic       srch_level_we;
  logic [1:0] srch_level_d;
  logic       srch_busy;
  logic       srch_done;
  logic       srch_fail;
  logic [3:0] srch_result;

  // lock detector
  logic ld_locked;
  logic ld_lost;
  logic ld_timeout;
  logic ld_step_req;
  logic ld_step_up;
  logic ld_harmonic;

  logic at_edge;       // the requested step would leave bands 0..15
  logic close_long;    // CLOSE ends with a line that does not read short
  logic relock;        // a loss of lock that auto_relock would restart
  logic restart;       // back to INIT
  logic give_up;       // the restart that reaches MAX_RESTARTS: FAIL instead
  logic retry;         // a failure that auto_relock tries once more
  logic failed;        // the search failed, or a range step before lock left bands 0..15 or the step limit

  assign srch_start = (state_q == ST_INIT) && (cnt_q == 3'(INIT_CYCLES - 1)) && !soft_reset;
  assign at_edge    = ld_step_up ? (band_q == 4'd15) : (band_q == 4'd0);
  assign retry      = auto_relock && !retried_q;
  assign failed     = !soft_reset && !relock &&
                      ((state_q == ST_SEARCH && !srch_done && (srch_fail || !srch_busy)) ||
                       (state_q == ST_RUN && ld_step_req && !range_step_set && !lost_lock_set));

  // A line still longer than T at the closing tap (a band step after a large reference step) would
  // let the armed detector pair tap 8 with the wrong edge and rail vctrl, so that close is a loss
  // of lock and auto_relock searches again.
  assign close_long = (state_q == ST_CLOSE) && (cnt_q == 3'(CLOSE_CYCLES - 1)) &&
                      ((close_short_q + 3'(short_s)) != 3'(CLOSE_CYCLES - CLOSE_WAIT));

  horvek_search u_search (
    .clk_logic   (clk_logic),
    .rst_n       (rst_n_s),
    .clear       (soft_reset || (state_q != ST_SEARCH && state_q != ST_INIT)),
    .start       (srch_start),
    .force_en    (force_band),
    .force_band  (forced_band),
    .short_s     (short_s),
    .band_we     (srch_band_we),
    .band_d      (srch_band_d),
    .level_we    (srch_level_we),
    .level_d     (srch_level_d),
    .busy        (srch_busy),
    .done        (srch_done),
    .fail        (srch_fail),
    .result_band (srch_result)
  );

  horvek_lockdet u_lockdet (
    .clk_logic    (clk_logic),
    .rst_n        (rst_n_s),
    .active       ((state_q == ST_RUN) && !soft_reset),
    .settle       (settle),
    .track_enable (track_enable),
    .in_lock_s    (in_lock_s),
    .s2           (s2),
    .s3           (s3),
    .early        (early),
    .late         (late),
    .range_lo     (range_lo),
    .range_hi     (range_hi),
    .locked       (ld_locked),
    .lost         (ld_lost),
    .timeout      (ld_timeout),
    .step_req     (ld_step_req),
    .step_up      (ld_step_up),
    .harmonic     (ld_harmonic)
  );

  horvek_regs u_regs (
    .clk_logic      (clk_logic),
    .rst_n          (rst_n_s),
    .psel           (psel),
    .penable        (penable),
    .pwrite         (pwrite),
    .paddr          (paddr),
    .pwdata         (pwdata),
    .prdata         (prdata),
    .pready         (pready),
    .locked         (ld_locked),
    .search_done    (search_done_q),
    .search_fail    (search_fail_q),
    .relock_fail    (relock_fail_q),
    .lost_lock_set  (lost_lock_set),
    .harmonic_set   (harmonic_set),
    .range_step_set (range_step_set),
    .band           (band_q),
    .samples        ({s2, range_hi, range_lo, late, early, s8, s5, s3}),
    .soft_reset     (soft_reset),
    .auto_relock    (auto_relock),
    .force_band     (force_band),
    .track_enable   (track_enable),
    .forced_band    (forced_band),
    .settle         (settle)
  );

  // ---------------------------------------------------------------- events for STATUS
  // harmonic_seen: the loop runs on a line far too long, judged in RUN after the settle count only.
  // On transistors a loop pulled long stops short of 2 T with tap 8 early, where s2 reads 0 and the
  // window pair reads out of lock, so s3 on 8 samples in a row counts as well. s3 never reads in a
  // good lock. The search is not judged, because a reference near 4 GHz puts a trial band at 2 T.
  assign harmonic_set = ld_harmonic && !soft_reset;

  always_comb begin
    lost_lock_set  = 1'b0;
    range_step_set = 1'b0;
    relock         = 1'b0;
    if (!soft_reset && close_long) begin
      lost_lock_set = 1'b1;
      relock        = auto_relock;
    end
    if (!soft_reset && state_q == ST_RUN) begin
      if (ld_step_req) begin
        if (at_edge) begin
          lost_lock_set = ld_locked;      // past band 0 or 15 while locked: loss of lock
          relock        = ld_locked && auto_relock;
        end else if (ld_locked || steps_q < 3'(MAX_STEPS)) begin
          range_step_set = 1'b1;
        end
      end else if (ld_lost || ld_timeout || ld_harmonic) begin
        lost_lock_set = 1'b1;
        relock        = auto_relock;
      end
    end
  end

  assign give_up = relock && (restarts_q == 2'(MAX_RESTARTS - 1));
  assign restart = relock && !give_up;

  // ---------------------------------------------------------------- sequencer
  always_ff @(posedge clk_logic or negedge rst_n_s) begin
    if (!rst_n_s) begin
      state_q       <= ST_INIT;
      cnt_q         <= 3'd0;
      band_q        <= BAND_RESET;
      preset_q      <= 1'b1;
      level_q       <= LEVEL_MID;
      arm_q         <= 1'b0;
      search_done_q <= 1'b0;
      search_fail_q <= 1'b0;
      steps_q       <= 3'd0;
      close_short_q <= 3'd0;
      retry_cnt_q   <= 10'd0;
      retried_q     <= 1'b0;
      restarts_q    <= 2'd0;
      held_q        <= 10'd0;
      relock_fail_q <= 1'b0;
    end else if (soft_reset || restart) begin
      state_q       <= ST_INIT;
      cnt_q         <= 3'd0;
      band_q        <= BAND_RESET;
      preset_q      <= 1'b1;
      level_q       <= LEVEL_MID;
      arm_q         <= 1'b0;
      search_done_q <= 1'b0;
      search_fail_q <= 1'b0;
      steps_q       <= 3'd0;
      close_short_q <= 3'd0;
      retry_cnt_q   <= 10'd0;
      held_q        <= 10'd0;
      if (soft_reset) begin
        retried_q     <= 1'b0;
        restarts_q    <= 2'd0;
        relock_fail_q <= 1'b0;
      end else begin
        restarts_q    <= restarts_q + 2'd1;
      end
    end else begin
      if (ld_locked) retried_q <= 1'b0;

      // restart count
      if (!ld_locked) begin
        held_q <= 10'd0;
      end else if (held_q == 10'(HELD_CYCLES - 1)) begin
        restarts_q <= 2'd0;
      end else begin
        held_q <= held_q + 10'd1;
      end

      case (state_q)
        ST_INIT: begin
          if (cnt_q == 3'(INIT_CYCLES - 1)) begin
            state_q <= ST_SEARCH;
            cnt_q   <= 3'd0;
          end else begin
            cnt_q <= cnt_q + 3'd1;
          end
          // srch_start is high in the last INIT cycle: the search loads its first band now.
          if (srch_band_we)  band_q  <= srch_band_d;
          if (srch_level_we) level_q <= srch_level_d;
        end

        ST_SEARCH: begin
          if (srch_band_we)  band_q  <= srch_band_d;
          if (srch_level_we) level_q <= srch_level_d;
          if (srch_done) begin
            state_q       <= ST_CLOSE;
            cnt_q         <= 3'd0;
            band_q        <= srch_result;
            level_q       <= LEVEL_FAST;
            search_done_q <= 1'b1;
            steps_q       <= 3'd0;
          end
          // !srch_busy cannot happen here (the search is busy from the start edge until done or
          // fail); it counts as a failure (below) so the sequencer can never wait forever.
        end

        ST_CLOSE: begin
          if (cnt_q == 3'(CLOSE_CYCLES - 1)) begin
            cnt_q         <= 3'd0;
            close_short_q <= 3'd0;
            if (close_long) begin
              state_q <= ST_HOLD;               // restart (auto_relock) is taken above
            end else begin
              state_q <= ST_ARM;
              arm_q   <= 1'b1;
            end
          end else begin
            cnt_q <= cnt_q + 3'd1;
            if (cnt_q >= 3'(CLOSE_WAIT) && short_s) close_short_q <= close_short_q + 3'd1;
          end
        end

        ST_ARM: begin
          state_q  <= ST_RUN;
          preset_q <= 1'b0;
        end

        ST_RUN: begin
          if (ld_step_req) begin
            if (range_step_set) begin
              band_q   <= ld_step_up ? band_q + 4'd1 : band_q - 4'd1;
              steps_q  <= ld_locked ? 3'd1 : steps_q + 3'd1;
              state_q  <= ST_CLOSE;
              cnt_q    <= 3'd0;
              preset_q <= 1'b1;
              level_q  <= LEVEL_FAST;
              arm_q    <= 1'b0;
            end else if (lost_lock_set) begin
              state_q <= ST_HOLD;               // restart (auto_relock) is taken above
            end
            // past the band range or too many steps before lock: a failure (below)
          end else if (ld_lost || ld_timeout || ld_harmonic) begin
            state_q <= ST_HOLD;                 // restart (auto_relock) is taken above
          end else if (ld_locked) begin
            steps_q <= 3'd0;
          end
        end

        ST_HOLD: ;                              // terminal until soft reset or rst_n

        ST_RETRY: begin
          preset_q <= 1'b1;
          level_q  <= LEVEL_MID;
          arm_q    <= 1'b0;
          if (retry_cnt_q == 10'(RETRY_CYCLES - 1)) begin
            state_q       <= ST_INIT;
            cnt_q         <= 3'd0;
            band_q        <= BAND_RESET;
            search_done_q <= 1'b0;
            steps_q       <= 3'd0;
            close_short_q <= 3'd0;
          end else begin
            retry_cnt_q <= retry_cnt_q + 10'd1;
          end
        end

        default: begin                          // ST_FAIL: terminal until soft reset or rst_n
          preset_q <= 1'b1;
          level_q  <= LEVEL_MID;
          arm_q    <= 1'b0;
        end
      endcase

      if (give_up) begin
        state_q       <= ST_FAIL;
        relock_fail_q <= 1'b1;
        preset_q      <= 1'b1;
        level_q       <= LEVEL_MID;
        arm_q         <= 1'b0;
      end

      if (failed) begin
        preset_q <= 1'b1;
        level_q  <= LEVEL_MID;
        arm_q    <= 1'b0;
        if (retry) begin
          state_q     <= ST_RETRY;
          retried_q   <= 1'b1;
          retry_cnt_q <= 10'd0;
        end else begin
          state_q       <= ST_FAIL;
          search_fail_q <= 1'b1;
        end
      end
    end
  end

  assign band        = band_q;
  assign preset      = preset_q;
  assign level       = level_q;
  assign arm         = arm_q;
  assign locked      = ld_locked;
  assign search_fail = search_fail_q;

endmodule
