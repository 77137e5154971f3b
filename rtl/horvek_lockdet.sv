`timescale 1ns / 1ps
// horvek_lockdet: lock detector and range supervisor for the closed loop. While active (state RUN)
// each logic cycle is one sample: the first settle cycles are not judged, then 8 in-lock samples
// in a row set locked, 4 bad ones clear it, a range flag on 2 samples asks for a band step, no
// lock within 512 cycles is a time-out, and s2, or s3 on 8 samples in a row, is a harmonic. Range
// flags wait at least 16 cycles from the release, whatever the settle count. The settle count is a
// copy of SETTLE taken at each release of the preset, so a write while the loop runs waits for the
// next release.
module horvek_lockdet (
  input  logic        clk_logic,
  input  logic        rst_n,          // synchronised reset: asynchronous assert, synchronous release
  input  logic        active,         // loop closed and running (horvek_ctrl state RUN)
  input  logic [15:0] settle,         // SETTLE register, copied while not active
  input  logic        track_enable,   // CTRL.track_enable: range steps while locked
  input  logic        in_lock_s,      // ~s2 & ~s3 & s5 & ~early & ~late & ~range_lo & ~range_hi
  input  logic        s2,             // line over 2 T
  input  logic        s3,             // line over 1.33 T
  input  logic        early,          // window pair: tap 8 early
  input  logic        late,           // window pair: tap 8 late
  input  logic        range_lo,
  input  logic        range_hi,
  output logic        locked,
  output logic        lost,           // one-cycle pulse: lock lost (LOSS_COUNT bad samples)
  output logic        timeout,        // one-cycle pulse: no lock within WAIT_LIMIT after settle
  output logic        step_req,       // one-cycle pulse: step the band
  output logic        step_up,        // direction of step_req: 1 up (range_lo), 0 down (range_hi)
  output logic        harmonic        // one-cycle pulse: the loop runs on a line far too long
);

  localparam int LOCK_COUNT  = 8;     // in-lock samples in a row to set locked
  localparam int LOSS_COUNT  = 4;     // bad samples in a row to lose lock
  localparam int RANGE_COUNT = 2;     // range-flag samples in a row to step the band
  localparam int WAIT_LIMIT  = 512;   // cycles after the settle count to reach lock
  localparam int LONG_COUNT  = 8;     // s3 samples in a row that make a harmonic
  // The closing tap sits above range_hi's trip, so range flags wait for vctrl to leave it even when
  // SETTLE is shorter.
  localparam int RANGE_HOLD  = 16;
  localparam logic [15:0] SETTLE_RESET = 16'd32;

  logic [15:0] settle_copy_q;
  logic [15:0] settle_cnt_q;
  logic [3:0]  good_q;
  logic [2:0]  bad_q;
  logic [1:0]  rng_q;       // range-flag samples in a row (saturates at RANGE_COUNT - 1)
  logic        rng_up_q;    // direction of that run
  logic [9:0]  wait_q;
  logic [2:0]  long_q;      // s3 samples in a row (saturates at LONG_COUNT - 1)
  logic        locked_q;

  logic settled;
  logic range_open;         // range flags judged from here on
  logic lo_counts;          // range_lo that counts toward a step up
  logic hi_counts;          // range_hi that counts toward a step down
  logic rng_now;            // a range flag that counts this sample
  logic rng_up_now;
  logic rng_run;            // this sample continues the run (same direction)
  logic rng_fire;
  logic good_fire;
  logic bad_fire;
  logic wait_fire;
  logic harmonic_fire;
  logic exit_evt;

  assign settled    = (settle_cnt_q >= settle_copy_q);
  assign range_open = settled && (settle_cnt_q >= 16'(RANGE_HOLD));

  // A range flag counts only when the line agrees with it. range_lo asks for a slower band, so it
  // must come with the line short or in the window: late, or s3 (over 1.33 T), means a loop pulled
  // long at its slow rail, which a slower band only lengthens. range_hi asks for a faster band and
  // must not come with tap 8 early, as it does at the closing tap. A line long at its fast rail
  // after a large reference step may read s3, and that request still counts.
  assign lo_counts  = range_lo && !s3 && !late;
  assign hi_counts  = range_hi && !early;
  assign rng_now    = lo_counts || hi_counts;
  assign rng_up_now = lo_counts;
  assign rng_run    = rng_now && (rng_q != 2'd0) && (rng_up_q == rng_up_now);
  assign rng_fire   = active && range_open && rng_run && (rng_q == 2'(RANGE_COUNT - 1))
                      && (!locked_q || track_enable);
  assign good_fire  = active && settled && !locked_q && in_lock_s && (good_q == 4'(LOCK_COUNT - 1));
  assign bad_fire   = active && settled && locked_q && !in_lock_s && (bad_q == 3'(LOSS_COUNT - 1));
  assign wait_fire  = active && settled && !locked_q && !good_fire && (wait_q == 10'(WAIT_LIMIT - 1));
  assign harmonic_fire = active && settled && (s2 || (s3 && long_q == 3'(LONG_COUNT - 1)));

  // harmonic first, then a band step, then a loss of lock or a time-out
  assign harmonic = harmonic_fire;
  assign step_req = rng_fire && !harmonic_fire;
  assign step_up  = rng_up_now;
  assign lost     = bad_fire && !rng_fire && !harmonic_fire;
  assign timeout  = wait_fire && !rng_fire && !harmonic_fire;
  assign exit_evt = rng_fire || bad_fire || wait_fire || harmonic_fire;
  assign locked   = locked_q;

  // The copy follows SETTLE until the preset is released and then holds. A write on the release
  // edge itself lands after the copy, so it waits for the next release.
  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n)                   settle_copy_q <= SETTLE_RESET;
    else if (!active)             settle_copy_q <= settle;
  end

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) begin
      settle_cnt_q <= 16'd0;
      good_q       <= 4'd0;
      bad_q        <= 3'd0;
      rng_q        <= 2'd0;
      rng_up_q     <= 1'b0;
      wait_q       <= 10'd0;
      long_q       <= 3'd0;
      locked_q     <= 1'b0;
    end else if (!active || exit_evt) begin
      settle_cnt_q <= 16'd0;
      good_q       <= 4'd0;
      bad_q        <= 3'd0;
      rng_q        <= 2'd0;
      rng_up_q     <= 1'b0;
      wait_q       <= 10'd0;
      long_q       <= 3'd0;
      locked_q     <= 1'b0;
    end else begin
      if (!range_open) settle_cnt_q <= settle_cnt_q + 16'd1;

      // range-flag run, before and during lock
      if (!range_open || !rng_now) begin
        rng_q <= 2'd0;
      end else if (rng_run) begin
        if (rng_q != 2'(RANGE_COUNT - 1)) rng_q <= rng_q + 2'd1;
      end else begin
        rng_q    <= 2'd1;
        rng_up_q <= rng_up_now;
      end

      if (settled) begin
        if (!s3)                                long_q <= 3'd0;
        else if (long_q != 3'(LONG_COUNT - 1))  long_q <= long_q + 3'd1;

        if (!locked_q) begin
          wait_q <= wait_q + 10'd1;
          bad_q  <= 3'd0;
          if (good_fire) begin
            locked_q <= 1'b1;
            good_q   <= 4'd0;
          end else if (in_lock_s) begin
            good_q <= good_q + 4'd1;
          end else begin
            good_q <= 4'd0;
          end
        end else begin
          good_q <= 4'd0;
          wait_q <= 10'd0;
          if (in_lock_s) bad_q <= 3'd0;
          else           bad_q <= bad_q + 3'd1;
        end
      end
    end
  end

endmodule
