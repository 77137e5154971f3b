`timescale 1ns / 1ps
// Reset test of horvek_ctrl (Icarus Verilog, iverilog -g2012).
//
// Holds rst_n low with every input driven to a known value, releases it, waits a few clk_logic
// cycles, then checks every output of horvek_ctrl and reads every register through the APB
// port. Prints exactly one line "unknown_outputs = N", where N is the number of outputs and
// register reads holding any X or Z bit, plus every check that was expected but not made (so a
// run that reads nothing cannot pass). Lines starting "rtl_reset_tb:" name each problem.
//
//   mkdir -p /tmp/logic
//   iverilog -g2012 -o /tmp/logic/reset.vvp benches/rtl_reset_tb.sv rtl/*.sv && vvp /tmp/logic/reset.vvp
module rtl_reset_tb;

  localparam int N_OUTPUT_CHECKS = 8;   // band, preset, level, arm, prdata (idle), pready, locked, search_fail
  localparam int N_REG_READS     = 7;   // CTRL, STATUS, BAND, SETTLE, SAMPLES, ID and one unmapped offset

  logic        clk_logic = 1'b0;
  logic        rst_n     = 1'b0;
  logic        s2 = 1'b0, s3 = 1'b0, s5 = 1'b0, s8 = 1'b0;
  logic        early = 1'b0, late = 1'b0, range_lo = 1'b0, range_hi = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr  = 8'h00;
  logic [31:0] pwdata = 32'h0;
  logic [3:0]  band;
  logic        preset;
  logic [1:0]  level;
  logic        arm;
  logic [31:0] prdata;
  logic        pready;
  logic        locked;
  logic        search_fail;

  int unknown   = 0;   // outputs or reads with an X or Z bit
  int checks    = 0;   // output checks made
  int reads     = 0;   // register reads made
  int mismatch  = 0;   // known values that differ from the documented reset value (reported only)

  horvek_ctrl dut (
    .clk_logic (clk_logic), .rst_n (rst_n),
    .s2 (s2), .s3 (s3), .s5 (s5), .s8 (s8), .early (early), .late (late),
    .range_lo (range_lo), .range_hi (range_hi),
    .band (band), .preset (preset), .level (level), .arm (arm),
    .psel (psel), .penable (penable), .pwrite (pwrite), .paddr (paddr), .pwdata (pwdata),
    .prdata (prdata), .pready (pready), .locked (locked), .search_fail (search_fail)
  );

  always #1 clk_logic = ~clk_logic;    // 500 MHz

  task automatic check_out(input string name, input logic [31:0] value, input int width,
                           input logic [31:0] expected);
    logic [31:0] mask;
    mask = (width >= 32) ? 32'hFFFF_FFFF : ((32'd1 << width) - 32'd1);
    checks++;
    if ($isunknown(value & mask)) begin
      unknown++;
      $display("rtl_reset_tb: %s holds X or Z (%b)", name, value & mask);
    end else if ((value & mask) !== (expected & mask)) begin
      mismatch++;
      $display("rtl_reset_tb: %s = 0x%0h, documented reset value 0x%0h", name, value & mask, expected);
    end
  endtask

  // One APB read: setup phase, access phase, data taken at the end of the access phase.
  task automatic apb_read(input logic [7:0] addr, output logic [31:0] data, output logic ready);
    @(negedge clk_logic);
    psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = addr;
    @(negedge clk_logic);
    penable = 1'b1;
    @(posedge clk_logic);
    #0.1;
    data  = prdata;
    ready = pready;
    @(negedge clk_logic);
    psel = 1'b0; penable = 1'b0; paddr = 8'h00;
  endtask

  task automatic check_reg(input string name, input logic [7:0] addr, input logic [31:0] expected,
                           input logic [31:0] mask);
    logic [31:0] data;
    logic        ready;
    apb_read(addr, data, ready);
    reads++;
    if ($isunknown(data) || $isunknown(ready)) begin
      unknown++;
      $display("rtl_reset_tb: read of %s (0x%02h) holds X or Z: prdata %b pready %b", name, addr, data, ready);
    end else if (((data & mask) !== (expected & mask)) || ready !== 1'b1) begin
      mismatch++;
      $display("rtl_reset_tb: %s (0x%02h) reads 0x%08h (pready %b), documented reset value 0x%08h",
               name, addr, data, ready, expected);
    end
  endtask

  initial begin
    int missing;
    // Reset held for 5 cycles with every input known, then released between clock edges.
    repeat (5) @(posedge clk_logic);
    @(negedge clk_logic);
    rst_n = 1'b1;
    // A few cycles: the synchroniser releases after 2, the mid-rail hold lasts 8 more.
    repeat (4) @(posedge clk_logic);
    #0.1;

    check_out("band",        {28'd0, band},   4,  32'h8);
    check_out("preset",      {31'd0, preset}, 1,  32'h1);
    check_out("level",       {30'd0, level},  2,  32'h1);
    check_out("arm",         {31'd0, arm},    1,  32'h0);
    check_out("prdata",      prdata,          32, 32'h0);
    check_out("pready",      {31'd0, pready}, 1,  32'h1);
    check_out("locked",      {31'd0, locked}, 1,  32'h0);
    check_out("search_fail", {31'd0, search_fail}, 1, 32'h0);

    // Every register. Reset values: CTRL auto_relock = 1, track_enable = 1 (0x0A); STATUS 0;
    // BAND 8; SETTLE 32; SAMPLES 0 with all sense inputs low; ID 0x48564B01; unmapped 0.
    check_reg("CTRL",     8'h00, 32'h0000_000A, 32'hFFFF_FFFF);
    check_reg("STATUS",   8'h04, 32'h0000_0000, 32'hFFFF_FFFF);
    check_reg("BAND",     8'h08, 32'h0000_0008, 32'hFFFF_FFFF);
    check_reg("SETTLE",   8'h0C, 32'h0000_0020, 32'hFFFF_FFFF);
    check_reg("SAMPLES",  8'h10, 32'h0000_0000, 32'hFFFF_FFFF);
    check_reg("ID",       8'h14, 32'h4856_4B01, 32'hFFFF_FFFF);
    check_reg("unmapped", 8'h40, 32'h0000_0000, 32'hFFFF_FFFF);

    missing = (N_OUTPUT_CHECKS - checks) + (N_REG_READS - reads);
    if (missing < 0) missing = 0;
    if (checks == 0 || reads == 0 || missing != 0) begin
      $display("rtl_reset_tb: FAIL: %0d output checks and %0d register reads made, %0d and %0d expected",
               checks, reads, N_OUTPUT_CHECKS, N_REG_READS);
    end
    if (mismatch != 0) begin
      $display("rtl_reset_tb: %0d known values differ from the documented reset values", mismatch);
    end
    $display("unknown_outputs = %0d", unknown + missing);
    $finish(0);
  end

  // Watchdog: a hung run must not pass either.
  initial begin
    #10000;
    $display("rtl_reset_tb: FAIL: watchdog expired before the checks finished");
    $display("unknown_outputs = %0d", N_OUTPUT_CHECKS + N_REG_READS);
    $finish(0);
  end

endmodule
