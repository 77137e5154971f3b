`timescale 1ns / 1ps
// horvek_ctrl as the transistor loop bench runs it inside ngspice (d_cosim, Icarus).
// Every port is a single bit, because d_cosim maps one input and one output vector by position.
module horvek_loop_logic #(
  parameter int FORCED_BAND = 8,
  parameter int SETTLE      = 4
) (
  input  logic clk_logic,
  input  logic s2, s3, s5, s8, early, late, range_lo, range_hi,
  output logic band0, band1, band2, band3,
  output logic preset,
  output logic level0, level1,
  output logic arm,
  output logic locked,
  output logic search_fail
);

  // CTRL: forced band, force_band and track_enable set, auto_relock clear, so a loss of lock
  // stops in HOLD and stays visible at the end of the run
  localparam logic [31:0] CTRL_VALUE = {24'd0, 4'(FORCED_BAND), 4'b1100};

  logic [3:0]  band;
  logic [1:0]  level;
  logic        psel, penable, pwrite;
  logic [7:0]  paddr;
  logic [31:0] pwdata;
  logic [31:0] prdata;
  logic        pready;
  logic [3:0]  count = 4'd0;
  logic        rst_n;

  // reset and register writes by clk_logic count
  always_ff @(posedge clk_logic)
    if (count != 4'd15) count <= count + 4'd1;

  assign rst_n = (count >= 4'd2);

  // The synchroniser inside horvek_ctrl releases on the fourth rise. SETTLE goes first, then CTRL,
  // which must land before the twelfth rise, where the search starts and takes force_band.
  always_comb begin
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b1;
    paddr   = 8'h00;
    pwdata  = 32'd0;
    case (count)
      4'd6, 4'd7: begin
        psel    = 1'b1;
        penable = (count == 4'd7);
        paddr   = 8'h0C;
        pwdata  = 32'(SETTLE);
      end
      4'd8, 4'd9: begin
        psel    = 1'b1;
        penable = (count == 4'd9);
        paddr   = 8'h00;
        pwdata  = CTRL_VALUE;
      end
      default: ;
    endcase
  end

  horvek_ctrl u_ctrl (
    .clk_logic (clk_logic), .rst_n (rst_n),
    .s2 (s2), .s3 (s3), .s5 (s5), .s8 (s8), .early (early), .late (late),
    .range_lo (range_lo), .range_hi (range_hi),
    .band (band), .preset (preset), .level (level), .arm (arm),
    .psel (psel), .penable (penable), .pwrite (pwrite), .paddr (paddr), .pwdata (pwdata),
    .prdata (prdata), .pready (pready), .locked (locked), .search_fail (search_fail)
  );

  assign {band3, band2, band1, band0} = band;
  assign {level1, level0} = level;

endmodule
