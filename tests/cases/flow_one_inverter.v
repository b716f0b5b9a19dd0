module one_inverter (a, y);
  input a;
  output y;
  ug_inv_1 inverter (.A(a), .Y(y));
endmodule
