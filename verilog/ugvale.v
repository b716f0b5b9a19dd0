// ugvale cell models, written by ugvale.views.verilog from the cell table, with the delays of Liberty ugvale_tt_0p65V_25C at the nominal slew of 0.18 ns and load of 0.006 pF
`timescale 1ns/1ps

module ug_inv_1 (input A, output Y);
  assign Y = ~A;

  specify
    (A => Y) = (0.3034, 0.2621);
  endspecify
endmodule

module ug_bufclk_1 (input A, output X);
  assign X = A;

  specify
    (A => X) = (0.4749, 0.4934);
  endspecify
endmodule

module ug_dfrq_1 (input D, input CLK, input RESET_B, output reg Q);
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      Q <= 1'b0;
    else
      Q <= D;
endmodule

module ug_mux2_1 (input A0, input A1, input S, output X);
  assign X = (A0&~S)|(A1&S);

  specify
    (A0 => X) = (0.788, 0.9442);
    (A1 => X) = (0.7818, 0.9848);
    (S => X) = (0.9705, 1.117);
  endspecify
endmodule
