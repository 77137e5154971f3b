`timescale 1ns / 1ps
// Reset test of horvek_ctrl in Icarus, against the register map's reset values given as plusargs
module rtl_reset_tb;

  // Outputs are checked in reset, after the release and after rst_n is asserted again between
  // clock edges; SAMPLES is read in reset and every register after the release.
  localparam int N_OUTPUT_CHECKS = 24;
  localparam int N_REG_READS     = 8;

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

  int unknown  = 0;   // outputs or reads with an X or Z bit
  int mismatch = 0;   // known values that differ from the documented reset value
  int checks   = 0;
  int reads    = 0;
  int missing  = 0;   // checks that could not be made

  // documented reset values of the outputs (the control sequence's Reset row)
  logic [31:0] reset_band, reset_preset, reset_level, reset_arm;

  horvek_ctrl dut (
    .clk_logic (clk_logic), .rst_n (rst_n),
    .s2 (s2), .s3 (s3), .s5 (s5), .s8 (s8), .early (early), .late (late),
    .range_lo (range_lo), .range_hi (range_hi),
    .band (band), .preset (preset), .level (level), .arm (arm),
    .psel (psel), .penable (penable), .pwrite (pwrite), .paddr (paddr), .pwdata (pwdata),
    .prdata (prdata), .pready (pready), .locked (locked), .search_fail (search_fail)
  );

  always #1 clk_logic = ~clk_logic;    // 500 MHz

  // A value the plusargs do not give counts as a mismatch, so a register dropped from the map fails.
  task automatic documented(input string name, output logic [31:0] value, output logic found);
    found = $value$plusargs({"reset_", name, "=%h"}, value);
    if (!found) value = 32'hx;
  endtask

  task automatic load_output_values();
    logic found;
    documented("band", reset_band, found);
    documented("preset", reset_preset, found);
    documented("level", reset_level, found);
    documented("arm", reset_arm, found);
  endtask

  task automatic check_out(input string when, input string name, input logic [31:0] value, input int width,
                           input logic [31:0] expected);
    logic [31:0] mask;
    mask = (width >= 32) ? 32'hFFFF_FFFF : ((32'd1 << width) - 32'd1);
    checks++;
    if ($isunknown(value & mask)) begin
      unknown++;
      $display("rtl_reset_tb: %s: %s holds X or Z (%b)", when, name, value & mask);
    end else if ($isunknown(expected & mask) || (value & mask) !== (expected & mask)) begin
      mismatch++;
      $display("rtl_reset_tb: %s: %s = 0x%0h, documented reset value 0x%0h", when, name, value & mask,
               expected & mask);
    end
  endtask

  task automatic check_outputs(input string when);
    check_out(when, "band",        {28'd0, band},        4,  reset_band);
    check_out(when, "preset",      {31'd0, preset},      1,  reset_preset);
    check_out(when, "level",       {30'd0, level},       2,  reset_level);
    check_out(when, "arm",         {31'd0, arm},         1,  reset_arm);
    check_out(when, "prdata",      prdata,               32, 32'h0);
    check_out(when, "pready",      {31'd0, pready},      1,  32'h1);
    check_out(when, "locked",      {31'd0, locked},      1,  32'h0);
    check_out(when, "search_fail", {31'd0, search_fail}, 1,  32'h0);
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

  // Unmapped offsets have no row of their own; the map says they read 0.
  task automatic check_reg(input string name, input logic [7:0] addr, input logic mapped);
    logic [31:0] data;
    logic [31:0] expected;
    logic        ready;
    logic        found;
    if (mapped) begin
      documented(name, expected, found);
    end else begin
      expected = 32'h0;
      found    = 1'b1;
    end
    apb_read(addr, data, ready);
    reads++;
    if ($isunknown(data) || $isunknown(ready)) begin
      unknown++;
      $display("rtl_reset_tb: read of %s (0x%02h) holds X or Z: prdata %b pready %b", name, addr, data, ready);
    end else if (!found) begin
      mismatch++;
      $display("rtl_reset_tb: %s (0x%02h) reads 0x%08h and has no documented reset value", name, addr, data);
    end else if (data !== expected || ready !== 1'b1) begin
      mismatch++;
      $display("rtl_reset_tb: %s (0x%02h) reads 0x%08h (pready %b), documented reset value 0x%08h",
               name, addr, data, ready, expected);
    end
  endtask

  initial begin
    load_output_values();

    // in reset, every input known
    repeat (5) @(posedge clk_logic);
    #0.5;
    check_outputs("in reset");

    // SAMPLES holds its reset value while the sense inputs are all high
    {s2, s3, s5, s8, early, late, range_lo, range_hi} = 8'hFF;
    check_reg("SAMPLES",  8'h10, 1'b1);
    {s2, s3, s5, s8, early, late, range_lo, range_hi} = 8'h00;

    // released between clock edges; the synchroniser releases after 2 cycles, INIT lasts 8 more
    @(negedge clk_logic);
    rst_n = 1'b1;
    repeat (4) @(posedge clk_logic);
    #0.1;
    check_outputs("after release");

    // Every register. SAMPLES reads 0 with every sense input low.
    check_reg("CTRL",     8'h00, 1'b1);
    check_reg("STATUS",   8'h04, 1'b1);
    check_reg("BAND",     8'h08, 1'b1);
    check_reg("SETTLE",   8'h0C, 1'b1);
    check_reg("SAMPLES",  8'h10, 1'b1);
    check_reg("ID",       8'h14, 1'b1);
    check_reg("unmapped", 8'h40, 1'b0);

    // Let the search move band and level off their reset values, then assert rst_n half a cycle
    // before the next edge: the asynchronous reset must bring them back with no clock.
    repeat (30) @(posedge clk_logic);
    @(negedge clk_logic);
    #0.3;
    if (level === reset_level[1:0] && band === reset_band[3:0]) begin
      missing++;
      $display("rtl_reset_tb: the search never moved band or level, so the asynchronous reset is not tested");
    end
    rst_n = 1'b0;
    #0.1;
    check_outputs("asynchronous reset");

    if (checks != N_OUTPUT_CHECKS || reads != N_REG_READS) begin
      missing += N_OUTPUT_CHECKS + N_REG_READS;
      $display("rtl_reset_tb: %0d output checks and %0d register reads made, %0d and %0d expected",
               checks, reads, N_OUTPUT_CHECKS, N_REG_READS);
    end
    $display("unknown_outputs = %0d", unknown + missing);
    $display("reset_mismatches = %0d", mismatch);
    $finish(0);
  end

  // a hung run must not pass either
  initial begin
    #10000;
    $display("rtl_reset_tb: watchdog expired before the checks finished");
    $display("unknown_outputs = %0d", N_OUTPUT_CHECKS + N_REG_READS);
    $display("reset_mismatches = %0d", N_OUTPUT_CHECKS + N_REG_READS);
    $finish(0);
  end

endmodule
