// ug_sipo_array, written by ugvale.tiler.array from its connection table
module ug_sipo_array (
  input D,
  input CLK,
  input RESET_B,
  output Q0,
  output Q1,
  output Q2,
  output Q3,
  output Q4
);
  ug_endcap endcap_left ();
  ug_dfrq_1 bit0 (.D(D), .CLK(CLK), .RESET_B(RESET_B), .Q(Q0));
  ug_dfrq_1 bit1 (.D(Q0), .CLK(CLK), .RESET_B(RESET_B), .Q(Q1));
  ug_dfrq_1 bit2 (.D(Q1), .CLK(CLK), .RESET_B(RESET_B), .Q(Q2));
  ug_dfrq_1 bit3 (.D(Q2), .CLK(CLK), .RESET_B(RESET_B), .Q(Q3));
  ug_tap tap0 ();
  ug_dfrq_1 bit4 (.D(Q3), .CLK(CLK), .RESET_B(RESET_B), .Q(Q4));
  ug_endcap endcap_right ();
endmodule
