`timescale 1ns / 1ps
// Longest run of horvek_ctrl without lock in Icarus: clk_logic cycles from a soft reset to relock_fail
module rtl_bound_tb;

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

  // +settle=N, +steps=N band steps before lock in every attempt, +step_fail=N the attempt whose
  // close after those steps asks for one more, +search_fail=N the attempt whose search fails
  int settle = 32;
  int steps = 4;
  int step_fail = 0;
  int search_fail_at = 0;

  int attempt = 0;
  int closes = 0;
  int run_cycle = 0;
  logic was_searching = 1'b0;
  logic was_running = 1'b0;

  logic counting = 1'b0;
  int cycles = 0;

  horvek_ctrl dut (
    .clk_logic (clk_logic), .rst_n (rst_n),
    .s2 (s2), .s3 (s3), .s5 (s5), .s8 (s8), .early (early), .late (late),
    .range_lo (range_lo), .range_hi (range_hi),
    .band (band), .preset (preset), .level (level), .arm (arm),
    .psel (psel), .penable (penable), .pwrite (pwrite), .paddr (paddr), .pwdata (pwdata),
    .prdata (prdata), .pready (pready), .locked (locked), .search_fail (search_fail)
  );

  always #1 clk_logic = ~clk_logic;

  task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    @(negedge clk_logic);
    psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data;
    @(negedge clk_logic);
    penable = 1'b1;
    @(negedge clk_logic);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  // Sense bits for the next rising edge, from the outputs. Every trial reads short, the slow check
  // reads long, the loop never reads in lock, and a range flag comes on the last two samples before
  // the wait runs out, which is the latest a band step can be taken.
  always @(negedge clk_logic) begin
    logic searching;
    logic running;
    searching = preset && (level == 2'd3 || level == 2'd0);
    running = !preset;
    if (searching && !was_searching) begin
      attempt = attempt + 1;
      closes = 0;
    end
    if (running && !was_running) begin
      closes = closes + 1;
      run_cycle = 0;
    end else if (running) begin
      run_cycle = run_cycle + 1;
    end
    was_searching = searching;
    was_running = running;

    s5 = preset && level == 2'd0 && attempt != search_fail_at;
    range_hi = running && (closes <= steps || attempt == step_fail) &&
               (run_cycle == settle + 510 || run_cycle == settle + 511);
  end

  // from the first INIT cycle after the soft reset to the edge that sets a failure
  always @(posedge clk_logic) begin
    if (counting) cycles = cycles + 1;
  end

  initial begin
    void'($value$plusargs("settle=%d", settle));
    void'($value$plusargs("steps=%d", steps));
    void'($value$plusargs("step_fail=%d", step_fail));
    void'($value$plusargs("search_fail=%d", search_fail_at));

    repeat (3) @(negedge clk_logic);
    rst_n = 1'b1;
    repeat (4) @(negedge clk_logic);
    apb_write(8'h0C, settle);
    apb_write(8'h00, 32'h0000_000B);  // auto_relock, track_enable, soft_reset

    @(negedge clk_logic);
    if (dut.state_q != 0 || dut.cnt_q != 0) begin
      $display("rtl_bound_tb: the soft reset did not start INIT");
      $finish;
    end
    attempt = 0;
    counting = 1'b1;
    while (!dut.relock_fail_q && !dut.search_fail_q && cycles < 2000000) @(negedge clk_logic);
    counting = 1'b0;

    $display("attempts = %0d", attempt);
    $display("relock_fail = %0d", dut.relock_fail_q);
    $display("search_fail = %0d", dut.search_fail_q);
    $display("cycles = %0d", cycles);
    $finish;
  end

endmodule
