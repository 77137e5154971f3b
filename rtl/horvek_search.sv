`timescale 1ns / 1ps
// horvek_search: the band search of Horvek and its edge checks.
//
// Four-step SAR over band[3:0] with vctrl preset at the 0.58 vdd tap (level 3). Each trial
// loads a band, waits WAIT_CYCLES logic cycles for the preset and the sense path, then takes
// NSAMPLES samples and keeps the trial bit when at least MAJORITY of them read short
// (short = ~s2 & ~s3 & (~s5 | s8), formed by the caller). The SAR thus keeps the slowest band
// that still reads short at 0.58 vdd (finding R3 and S1).
//
// Edge checks after the SAR:
//   result 0  : band 0 is tried once more at level 3 (the SAR never loads band 0 itself).
//               Read long -> fail (reference too fast for band 0).
//   result 15 : band 15 at level 0 (0.4 vdd, the slow edge). Read short -> fail (reference too
//               slow: band 15 cannot reach T).
// Forced band (CTRL.force_band): no SAR; the forced band must read short at level 3 and long at
// level 0, else fail. These are the same two checks, applied to the forced band.
//
// The module does not own the band or level flops: in the cycle it decides, it asserts band_we
// or level_we with the new value, and horvek_ctrl loads its output flops on that clock edge.
// The wait count starts on that same edge, so the macro sees the new band for WAIT_CYCLES
// cycles before the first sample is taken.
module horvek_search (
  input  logic       clk_logic,
  input  logic       rst_n,        // synchronised reset: asynchronous assert, synchronous release
  input  logic       clear,        // synchronous abort back to idle (soft reset, restart)
  input  logic       start,        // one-cycle pulse: begin a search
  input  logic       force_en,     // CTRL.force_band, taken at start
  input  logic [3:0] force_band,   // CTRL[7:4], taken at start
  input  logic       short_s,      // this cycle's sample reads short
  output logic       band_we,      // load band_d into the band output flop on this edge
  output logic [3:0] band_d,
  output logic       level_we,     // load level_d into the level output flop on this edge
  output logic [1:0] level_d,
  output logic       busy,
  output logic       done,         // one-cycle pulse: band decided, on result_band
  output logic       fail,         // one-cycle pulse: search_fail
  output logic [3:0] result_band
);

  localparam int WAIT_CYCLES = 4;   // logic cycles between a band or level change and sampling
  localparam int NSAMPLES    = 8;   // samples per trial
  localparam int MAJORITY    = 5;   // shorts needed out of NSAMPLES (strict majority; 4 of 8 reads long)

  localparam logic [1:0] LEVEL_SLOW   = 2'd0;  // 0.40 vdd
  localparam logic [1:0] LEVEL_SEARCH = 2'd3;  // 0.58 vdd

  typedef enum logic [1:0] {PH_IDLE, PH_WAIT, PH_SAMPLE} phase_t;
  typedef enum logic [1:0] {
    K_SAR,     // SAR trial of bit idx
    K_FAST,    // band 0 at level 3 must read short
    K_FORCE,   // forced band at level 3 must read short
    K_SLOW     // band at level 0 must read long
  } kind_t;

  phase_t     phase_q;
  kind_t      kind_q;
  logic [1:0] idx_q;      // SAR bit under trial
  logic [3:0] cur_q;      // band under trial (what the band output flop holds)
  logic [2:0] cnt_q;      // wait or sample count
  logic [3:0] nshort_q;   // shorts so far in this trial (0..7 before the last sample)

  phase_t     phase_d;
  kind_t      kind_d;
  logic [1:0] idx_d;
  logic [3:0] cur_d;
  logic [2:0] cnt_d;
  logic [3:0] nshort_d;

  logic [3:0] nshort_all;   // shorts including this cycle's sample
  logic       last_sample;
  logic       reads_short;  // trial decision, valid with last_sample
  logic [3:0] bit_mask;     // trial bit idx_q
  logic [3:0] next_mask;    // next bit down
  logic [3:0] kept;         // SAR result after this trial

  assign nshort_all  = nshort_q + {3'b000, short_s};
  assign last_sample = (phase_q == PH_SAMPLE) && (cnt_q == 3'(NSAMPLES - 1));
  assign reads_short = (nshort_all >= 4'(MAJORITY));
  assign bit_mask    = 4'b0001 << idx_q;
  assign next_mask   = 4'b0001 << (idx_q - 2'd1);
  // Keep the trial bit when the trial reads short (the line is shorter than T at 0.58 vdd).
  assign kept        = reads_short ? cur_q : (cur_q & ~bit_mask);

  assign busy = (phase_q != PH_IDLE);

  always_comb begin
    phase_d     = phase_q;
    kind_d      = kind_q;
    idx_d       = idx_q;
    cur_d       = cur_q;
    cnt_d       = cnt_q;
    nshort_d    = nshort_q;
    band_we     = 1'b0;
    band_d      = cur_q;
    level_we    = 1'b0;
    level_d     = LEVEL_SEARCH;
    done        = 1'b0;
    fail        = 1'b0;
    result_band = cur_q;

    if (clear) begin
      phase_d  = PH_IDLE;
      cnt_d    = 3'd0;
      nshort_d = 4'd0;
    end else if (start) begin
      // Load the first trial (or the forced band) at the search tap.
      phase_d  = PH_WAIT;
      cnt_d    = 3'd0;
      nshort_d = 4'd0;
      idx_d    = 2'd3;
      if (force_en) begin
        kind_d = K_FORCE;
        cur_d  = force_band;
      end else begin
        kind_d = K_SAR;
        cur_d  = 4'b1000;
      end
      band_we  = 1'b1;
      band_d   = cur_d;
      level_we = 1'b1;
      level_d  = LEVEL_SEARCH;
    end else begin
      case (phase_q)
        PH_WAIT: begin
          if (cnt_q == 3'(WAIT_CYCLES - 1)) begin
            phase_d  = PH_SAMPLE;
            cnt_d    = 3'd0;
            nshort_d = 4'd0;
          end else begin
            cnt_d = cnt_q + 3'd1;
          end
        end
        PH_SAMPLE: begin
          if (!last_sample) begin
            cnt_d    = cnt_q + 3'd1;
            nshort_d = nshort_all;
          end else begin
            // Decision. Any next trial starts with a fresh wait.
            cnt_d    = 3'd0;
            nshort_d = 4'd0;
            phase_d  = PH_WAIT;
            case (kind_q)
              K_SAR: begin
                if (idx_q != 2'd0) begin
                  idx_d   = idx_q - 2'd1;
                  cur_d   = kept | next_mask;
                  band_we = 1'b1;
                  band_d  = cur_d;
                end else if (kept == 4'd0) begin
                  // Band 0 was never loaded by the SAR: check it at the search tap.
                  kind_d  = K_FAST;
                  cur_d   = 4'd0;
                  band_we = 1'b1;
                  band_d  = 4'd0;
                end else if (kept == 4'd15) begin
                  // Band 15 (already loaded) at the slow edge must read long.
                  kind_d   = K_SLOW;
                  cur_d    = 4'd15;
                  level_we = 1'b1;
                  level_d  = LEVEL_SLOW;
                end else begin
                  phase_d     = PH_IDLE;
                  cur_d       = kept;
                  done        = 1'b1;
                  result_band = kept;
                end
              end
              K_FAST: begin
                phase_d = PH_IDLE;
                if (reads_short) begin
                  done        = 1'b1;
                  result_band = 4'd0;
                end else begin
                  fail = 1'b1;     // reference too fast: band 0 reads long at 0.58 vdd
                end
              end
              K_FORCE: begin
                if (reads_short) begin
                  kind_d   = K_SLOW;
                  level_we = 1'b1;
                  level_d  = LEVEL_SLOW;
                end else begin
                  phase_d = PH_IDLE;
                  fail    = 1'b1;  // forced band reads long at 0.58 vdd: cannot close from the fast edge
                end
              end
              default: begin       // K_SLOW
                phase_d = PH_IDLE;
                if (reads_short) begin
                  fail = 1'b1;     // reference too slow: the band reads short even at 0.4 vdd
                end else begin
                  done        = 1'b1;
                  result_band = cur_q;
                end
              end
            endcase
          end
        end
        default: ;                 // PH_IDLE: wait for start
      endcase
    end
  end

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) begin
      phase_q  <= PH_IDLE;
      kind_q   <= K_SAR;
      idx_q    <= 2'd3;
      cur_q    <= 4'b1000;
      cnt_q    <= 3'd0;
      nshort_q <= 4'd0;
    end else begin
      phase_q  <= phase_d;
      kind_q   <= kind_d;
      idx_q    <= idx_d;
      cur_q    <= cur_d;
      cnt_q    <= cnt_d;
      nshort_q <= nshort_d;
    end
  end

endmodule
