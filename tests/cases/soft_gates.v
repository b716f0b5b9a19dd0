// Every generic gate that the soft block's techmap maps, each on its own output.
module soft_gates (input a, input b, input s, output [11:0] y);
  \$_BUF_ buffer (.A(a), .Y(y[0]));
  \$_NOT_ invert (.A(a), .Y(y[1]));
  \$_AND_ and_gate (.A(a), .B(b), .Y(y[2]));
  \$_NAND_ nand_gate (.A(a), .B(b), .Y(y[3]));
  \$_OR_ or_gate (.A(a), .B(b), .Y(y[4]));
  \$_NOR_ nor_gate (.A(a), .B(b), .Y(y[5]));
  \$_ANDNOT_ and_not_gate (.A(a), .B(b), .Y(y[6]));
  \$_ORNOT_ or_not_gate (.A(a), .B(b), .Y(y[7]));
  \$_XOR_ xor_gate (.A(a), .B(b), .Y(y[8]));
  \$_XNOR_ xnor_gate (.A(a), .B(b), .Y(y[9]));
  \$_MUX_ multiplexer (.A(a), .B(b), .S(s), .Y(y[10]));
  \$_NMUX_ inverted_multiplexer (.A(a), .B(b), .S(s), .Y(y[11]));
endmodule
