// Yosys's generic gates on ugvale cells, with no constant inputs.

// The library has no AND or OR cell, so both are a MUX2 selected by their own first input (AND as
// A ? B : A, OR as A ? A : B). An inverted output or input takes one ug_inv_1 more.

(* techmap_celltype = "$_BUF_" *)
module buffer (input A, output Y);
  assign Y = A;
endmodule

(* techmap_celltype = "$_NOT_" *)
module invert (input A, output Y);
  ug_inv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule

(* techmap_celltype = "$_AND_" *)
module and_gate (input A, input B, output Y);
  ug_mux2_1 _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(A), .X(Y));
endmodule

(* techmap_celltype = "$_NAND_" *)
module nand_gate (input A, input B, output Y);
  wire conjunction;
  ug_mux2_1 select (.A0(A), .A1(B), .S(A), .X(conjunction));
  ug_inv_1 _TECHMAP_REPLACE_ (.A(conjunction), .Y(Y));
endmodule

(* techmap_celltype = "$_OR_" *)
module or_gate (input A, input B, output Y);
  ug_mux2_1 _TECHMAP_REPLACE_ (.A0(B), .A1(A), .S(A), .X(Y));
endmodule

(* techmap_celltype = "$_NOR_" *)
module nor_gate (input A, input B, output Y);
  wire disjunction;
  ug_mux2_1 select (.A0(B), .A1(A), .S(A), .X(disjunction));
  ug_inv_1 _TECHMAP_REPLACE_ (.A(disjunction), .Y(Y));
endmodule

(* techmap_celltype = "$_ANDNOT_" *)
module and_not_gate (input A, input B, output Y);
  wire inverse;
  ug_inv_1 invert (.A(B), .Y(inverse));
  ug_mux2_1 _TECHMAP_REPLACE_ (.A0(A), .A1(inverse), .S(A), .X(Y));
endmodule

(* techmap_celltype = "$_ORNOT_" *)
module or_not_gate (input A, input B, output Y);
  wire inverse;
  ug_inv_1 invert (.A(B), .Y(inverse));
  ug_mux2_1 _TECHMAP_REPLACE_ (.A0(inverse), .A1(A), .S(A), .X(Y));
endmodule

(* techmap_celltype = "$_XOR_" *)
module xor_gate (input A, input B, output Y);
  ug_xor2_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .X(Y));
endmodule

(* techmap_celltype = "$_XNOR_" *)
module xnor_gate (input A, input B, output Y);
  wire difference;
  ug_xor2_1 compare (.A(A), .B(B), .X(difference));
  ug_inv_1 _TECHMAP_REPLACE_ (.A(difference), .Y(Y));
endmodule

(* techmap_celltype = "$_MUX_" *)
module multiplexer (input A, input B, input S, output Y);
  ug_mux2_1 _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(S), .X(Y));
endmodule

(* techmap_celltype = "$_NMUX_" *)
module inverted_multiplexer (input A, input B, input S, output Y);
  wire selected;
  ug_mux2_1 select (.A0(A), .A1(B), .S(S), .X(selected));
  ug_inv_1 _TECHMAP_REPLACE_ (.A(selected), .Y(Y));
endmodule
