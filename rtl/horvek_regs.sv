`timescale 1ns / 1ps
// horvek_regs: register block of Horvek on a 32-bit APB subset, synchronous to clk_logic.
//
// APB subset: psel, penable, pwrite, paddr[7:0], pwdata[31:0], prdata[31:0], pready.
//   pready is tied to 1: every access completes in its access phase with no wait state.
//   A write takes effect on the clock edge that ends the access phase (psel & penable & pwrite).
//   prdata is combinational from paddr while psel is high and pwrite low, and 0 otherwise, so it
//   is valid throughout the setup and access phases of a read.
//   paddr[1:0] are ignored (word registers). Unmapped offsets read 0 and ignore writes.
//
// Map (doc/registers.md has the full table):
//   0x00 CTRL    0 soft_reset (W, self-clearing, reads 0), 1 auto_relock (reset 1),
//                2 force_band (reset 0), 3 track_enable (reset 1), 7:4 forced band (reset 0)
//   0x04 STATUS  0 locked, 1 search_done, 2 search_fail (read-only, live)
//                3 lost_lock, 4 harmonic_seen, 5 range_step_seen (sticky, write 1 to clear)
//                6 relock_fail (read-only, live)
//   0x08 BAND    3:0 band in use (read-only)
//   0x0C SETTLE  15:0 settle count in logic cycles (reset 32)
//   0x10 SAMPLES 6:0 range_hi, range_lo, late, early, s8, s5, s3; 7 s2 (read-only, taken on every
//                clk_logic edge, reset 0)
//   0x14 ID      32'h4856_4B01
// A soft reset (CTRL bit 0 written 1) clears the sticky STATUS bits; CTRL and SETTLE keep
// their values.
module horvek_regs (
  input  logic        clk_logic,
  input  logic        rst_n,            // synchronised reset: asynchronous assert, synchronous release
  // APB subset
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  // status from the sequencer
  input  logic        locked,
  input  logic        search_done,
  input  logic        search_fail,
  input  logic        relock_fail,
  input  logic        lost_lock_set,    // one-cycle event pulses
  input  logic        harmonic_set,
  input  logic        range_step_set,
  input  logic [3:0]  band,
  input  logic [7:0]  samples,          // {s2, range_hi, range_lo, late, early, s8, s5, s3}, unregistered
  // control to the sequencer
  output logic        soft_reset,       // one-cycle pulse, the cycle after the write
  output logic        auto_relock,
  output logic        force_band,
  output logic        track_enable,
  output logic [3:0]  forced_band,
  output logic [15:0] settle
);

  localparam logic [5:0]  A_CTRL    = 6'h00;  // paddr[7:2] of 0x00
  localparam logic [5:0]  A_STATUS  = 6'h01;  // 0x04
  localparam logic [5:0]  A_BAND    = 6'h02;  // 0x08
  localparam logic [5:0]  A_SETTLE  = 6'h03;  // 0x0C
  localparam logic [5:0]  A_SAMPLES = 6'h04;  // 0x10
  localparam logic [5:0]  A_ID      = 6'h05;  // 0x14
  localparam logic [31:0] ID_VALUE  = 32'h4856_4B01;  // "HVK", version 01
  localparam logic [15:0] SETTLE_RESET = 16'd32;

  logic [5:0] word;
  logic       wr;
  logic       rd;
  logic       soft_reset_q;
  logic       auto_relock_q;
  logic       force_band_q;
  logic       track_enable_q;
  logic [3:0] forced_band_q;
  logic [15:0] settle_q;
  logic       lost_lock_q;
  logic       harmonic_q;
  logic       range_step_q;
  logic [6:0] status;
  logic [7:0] samples_q;

  assign word   = paddr[7:2];
  assign wr     = psel && penable && pwrite;
  assign rd     = psel && !pwrite;
  assign pready = 1'b1;

  // pwdata[31:16] and paddr[1:0] carry nothing in this map; they are read here only so that
  // the lint waiver below names them once.
  /* verilator lint_off UNUSEDSIGNAL */
  logic unused_ok;
  assign unused_ok = &{1'b0, pwdata[31:16], paddr[1:0]};
  /* verilator lint_on UNUSEDSIGNAL */

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) begin
      soft_reset_q   <= 1'b0;
      auto_relock_q  <= 1'b1;
      force_band_q   <= 1'b0;
      track_enable_q <= 1'b1;
      forced_band_q  <= 4'd0;
      settle_q       <= SETTLE_RESET;
    end else begin
      soft_reset_q <= wr && (word == A_CTRL) && pwdata[0];
      if (wr && (word == A_CTRL)) begin
        auto_relock_q  <= pwdata[1];
        force_band_q   <= pwdata[2];
        track_enable_q <= pwdata[3];
        forced_band_q  <= pwdata[7:4];
      end
      if (wr && (word == A_SETTLE)) begin
        settle_q <= pwdata[15:0];
      end
    end
  end

  // The range comparators latch while clk_logic is low, so the flags reach us half a cycle late
  // and would leave the bus half a cycle for prdata. SAMPLES therefore reads all eight bits from
  // one copy taken on our edge, so that one read never mixes two cycles.
  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) samples_q <= 8'd0;
    else        samples_q <= samples;
  end

  // Sticky STATUS bits: an event sets, a write of 1 clears (an event in the same cycle wins),
  // and a soft reset clears.
  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) begin
      lost_lock_q  <= 1'b0;
      harmonic_q   <= 1'b0;
      range_step_q <= 1'b0;
    end else if (soft_reset_q) begin
      lost_lock_q  <= 1'b0;
      harmonic_q   <= 1'b0;
      range_step_q <= 1'b0;
    end else begin
      if (lost_lock_set)                                       lost_lock_q <= 1'b1;
      else if (wr && (word == A_STATUS) && pwdata[3])          lost_lock_q <= 1'b0;
      if (harmonic_set)                                        harmonic_q <= 1'b1;
      else if (wr && (word == A_STATUS) && pwdata[4])          harmonic_q <= 1'b0;
      if (range_step_set)                                      range_step_q <= 1'b1;
      else if (wr && (word == A_STATUS) && pwdata[5])          range_step_q <= 1'b0;
    end
  end

  assign status = {relock_fail, range_step_q, harmonic_q, lost_lock_q, search_fail, search_done, locked};

  always_comb begin
    prdata = 32'd0;
    if (rd) begin
      case (word)
        A_CTRL:    prdata = {24'd0, forced_band_q, track_enable_q, force_band_q, auto_relock_q, 1'b0};
        A_STATUS:  prdata = {25'd0, status};
        A_BAND:    prdata = {28'd0, band};
        A_SETTLE:  prdata = {16'd0, settle_q};
        A_SAMPLES: prdata = {24'd0, samples_q};
        A_ID:      prdata = ID_VALUE;
        default:   prdata = 32'd0;
      endcase
    end
  end

  assign soft_reset   = soft_reset_q;
  assign auto_relock  = auto_relock_q;
  assign force_band   = force_band_q;
  assign track_enable = track_enable_q;
  assign forced_band  = forced_band_q;
  assign settle       = settle_q;

endmodule
