// A netlist that the soft block's synthesis must refuse: a constant on a cell input.
module ug_frame_soft(A, Y);
  input A;
  output Y;
  ug_mux2_1 select (
    .A0(A),
    .A1(1'h0),
    .S(A),
    .X(Y)
  );
endmodule
