// ugvale cell models, written by ugvale.views.verilog from the cell table
`timescale 1ns/1ps

module ug_inv_1 (input A, output Y);
  assign Y = ~A;
endmodule

module ug_bufclk_1 (input A, output X);
  assign X = A;
endmodule
