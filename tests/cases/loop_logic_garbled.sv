`timescale 1ns / 1ps
// Deliberately broken copy of the loop logic wrapper: the port list is never closed.
module horvek_loop_logic #(parameter int FORCED_BAND = 8, parameter int SETTLE = 4) (
  input  logic clk_logic,
  output logic band0
endmodule
