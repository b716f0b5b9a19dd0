// ug_central_array, written by ugvale.cells.array from the tiling table
module ug_central_array (
  input A_r0_c1,
  output Y_r0_c1,
  input A_r0_c2,
  output X_r0_c2,
  input A_r0_c3,
  output X_r0_c3,
  input D_r0_c4,
  input CLK_r0_c4,
  input RESET_B_r0_c4,
  output Q_r0_c4,
  input A_r0_c5,
  output X_r0_c5,
  input A_r0_c6,
  output Y_r0_c6,
  input D_r0_c7,
  input CLK_r0_c7,
  input RESET_B_r0_c7,
  output Q_r0_c7,
  input D_r0_c8,
  input CLK_r0_c8,
  input RESET_B_r0_c8,
  output Q_r0_c8,
  input A_r0_c9,
  output Y_r0_c9,
  input A_r0_c11,
  output Y_r0_c11,
  input A_r0_c12,
  output Y_r0_c12,
  input A0_r0_c13,
  input A1_r0_c13,
  input S_r0_c13,
  output X_r0_c13,
  input A0_r0_c14,
  input A1_r0_c14,
  input S_r0_c14,
  output X_r0_c14,
  input A_r0_c15,
  input B_r0_c15,
  output X_r0_c15,
  input A0_r0_c16,
  input A1_r0_c16,
  input S_r0_c16,
  output X_r0_c16,
  input A_r0_c17,
  output X_r0_c17,
  input A0_r0_c18,
  input A1_r0_c18,
  input S_r0_c18,
  output X_r0_c18,
  input D_r0_c19,
  input CLK_r0_c19,
  input RESET_B_r0_c19,
  output Q_r0_c19,
  input A0_r0_c20,
  input A1_r0_c20,
  input S_r0_c20,
  output X_r0_c20,
  input A_r0_c21,
  output Y_r0_c21,
  input A_r0_c23,
  output Y_r0_c23,
  input A_r0_c24,
  input B_r0_c24,
  output X_r0_c24,
  input A_r0_c25,
  input B_r0_c25,
  output X_r0_c25,
  input A_r0_c26,
  output X_r0_c26,
  input A_r0_c27,
  input B_r0_c27,
  output X_r0_c27,
  input D_r0_c28,
  input CLK_r0_c28,
  input RESET_B_r0_c28,
  output Q_r0_c28,
  input A_r0_c29,
  input B_r0_c29,
  output X_r0_c29,
  input A_r0_c30,
  output Y_r0_c30,
  input A_r1_c1,
  output Y_r1_c1,
  input A_r1_c2,
  input B_r1_c2,
  output X_r1_c2,
  input D_r1_c3,
  input CLK_r1_c3,
  input RESET_B_r1_c3,
  output Q_r1_c3,
  input A_r1_c4,
  input B_r1_c4,
  output X_r1_c4,
  input A_r1_c5,
  output X_r1_c5,
  input A_r1_c6,
  input B_r1_c6,
  output X_r1_c6,
  input A_r1_c7,
  input B_r1_c7,
  output X_r1_c7,
  input A_r1_c8,
  output Y_r1_c8,
  input A_r1_c10,
  output Y_r1_c10,
  input A0_r1_c11,
  input A1_r1_c11,
  input S_r1_c11,
  output X_r1_c11,
  input D_r1_c12,
  input CLK_r1_c12,
  input RESET_B_r1_c12,
  output Q_r1_c12,
  input A0_r1_c13,
  input A1_r1_c13,
  input S_r1_c13,
  output X_r1_c13,
  input A_r1_c14,
  output X_r1_c14,
  input A0_r1_c15,
  input A1_r1_c15,
  input S_r1_c15,
  output X_r1_c15,
  input A_r1_c16,
  input B_r1_c16,
  output X_r1_c16,
  input A0_r1_c17,
  input A1_r1_c17,
  input S_r1_c17,
  output X_r1_c17,
  input A0_r1_c18,
  input A1_r1_c18,
  input S_r1_c18,
  output X_r1_c18,
  input A_r1_c19,
  output Y_r1_c19,
  input A_r1_c20,
  output Y_r1_c20,
  input A_r1_c22,
  output Y_r1_c22,
  input D_r1_c23,
  input CLK_r1_c23,
  input RESET_B_r1_c23,
  output Q_r1_c23,
  input D_r1_c24,
  input CLK_r1_c24,
  input RESET_B_r1_c24,
  output Q_r1_c24,
  input A_r1_c25,
  output Y_r1_c25,
  input A_r1_c26,
  output X_r1_c26,
  input D_r1_c27,
  input CLK_r1_c27,
  input RESET_B_r1_c27,
  output Q_r1_c27,
  input A_r1_c28,
  output X_r1_c28,
  input A_r1_c29,
  output X_r1_c29,
  input A_r1_c30,
  output Y_r1_c30,
  input A_r2_c1,
  output Y_r2_c1,
  input A_r2_c2,
  output X_r2_c2,
  input A_r2_c3,
  output X_r2_c3,
  input D_r2_c4,
  input CLK_r2_c4,
  input RESET_B_r2_c4,
  output Q_r2_c4,
  input A_r2_c5,
  output X_r2_c5,
  input A_r2_c6,
  output Y_r2_c6,
  input D_r2_c7,
  input CLK_r2_c7,
  input RESET_B_r2_c7,
  output Q_r2_c7,
  input D_r2_c8,
  input CLK_r2_c8,
  input RESET_B_r2_c8,
  output Q_r2_c8,
  input A_r2_c9,
  output Y_r2_c9,
  input A_r2_c11,
  output Y_r2_c11,
  input A_r2_c12,
  output Y_r2_c12,
  input A0_r2_c13,
  input A1_r2_c13,
  input S_r2_c13,
  output X_r2_c13,
  input A0_r2_c14,
  input A1_r2_c14,
  input S_r2_c14,
  output X_r2_c14,
  input A_r2_c15,
  input B_r2_c15,
  output X_r2_c15,
  input A0_r2_c16,
  input A1_r2_c16,
  input S_r2_c16,
  output X_r2_c16,
  input A_r2_c17,
  output X_r2_c17,
  input A0_r2_c18,
  input A1_r2_c18,
  input S_r2_c18,
  output X_r2_c18,
  input D_r2_c19,
  input CLK_r2_c19,
  input RESET_B_r2_c19,
  output Q_r2_c19,
  input A0_r2_c20,
  input A1_r2_c20,
  input S_r2_c20,
  output X_r2_c20,
  input A_r2_c21,
  output Y_r2_c21,
  input A_r2_c23,
  output Y_r2_c23,
  input A_r2_c24,
  input B_r2_c24,
  output X_r2_c24,
  input A_r2_c25,
  input B_r2_c25,
  output X_r2_c25,
  input A_r2_c26,
  output X_r2_c26,
  input A_r2_c27,
  input B_r2_c27,
  output X_r2_c27,
  input D_r2_c28,
  input CLK_r2_c28,
  input RESET_B_r2_c28,
  output Q_r2_c28,
  input A_r2_c29,
  input B_r2_c29,
  output X_r2_c29,
  input A_r2_c30,
  output Y_r2_c30,
  input A_r3_c1,
  output Y_r3_c1,
  input A_r3_c2,
  input B_r3_c2,
  output X_r3_c2,
  input D_r3_c3,
  input CLK_r3_c3,
  input RESET_B_r3_c3,
  output Q_r3_c3,
  input A_r3_c4,
  input B_r3_c4,
  output X_r3_c4,
  input A_r3_c5,
  output X_r3_c5,
  input A_r3_c6,
  input B_r3_c6,
  output X_r3_c6,
  input A_r3_c7,
  input B_r3_c7,
  output X_r3_c7,
  input A_r3_c8,
  output Y_r3_c8,
  input A_r3_c10,
  output Y_r3_c10,
  input A0_r3_c11,
  input A1_r3_c11,
  input S_r3_c11,
  output X_r3_c11,
  input D_r3_c12,
  input CLK_r3_c12,
  input RESET_B_r3_c12,
  output Q_r3_c12,
  input A0_r3_c13,
  input A1_r3_c13,
  input S_r3_c13,
  output X_r3_c13,
  input A_r3_c14,
  output X_r3_c14,
  input A0_r3_c15,
  input A1_r3_c15,
  input S_r3_c15,
  output X_r3_c15,
  input A_r3_c16,
  input B_r3_c16,
  output X_r3_c16,
  input A0_r3_c17,
  input A1_r3_c17,
  input S_r3_c17,
  output X_r3_c17,
  input A0_r3_c18,
  input A1_r3_c18,
  input S_r3_c18,
  output X_r3_c18,
  input A_r3_c19,
  output Y_r3_c19,
  input A_r3_c20,
  output Y_r3_c20,
  input A_r3_c22,
  output Y_r3_c22,
  input D_r3_c23,
  input CLK_r3_c23,
  input RESET_B_r3_c23,
  output Q_r3_c23,
  input D_r3_c24,
  input CLK_r3_c24,
  input RESET_B_r3_c24,
  output Q_r3_c24,
  input A_r3_c25,
  output Y_r3_c25,
  input A_r3_c26,
  output X_r3_c26,
  input D_r3_c27,
  input CLK_r3_c27,
  input RESET_B_r3_c27,
  output Q_r3_c27,
  input A_r3_c28,
  output X_r3_c28,
  input A_r3_c29,
  output X_r3_c29,
  input A_r3_c30,
  output Y_r3_c30
);
  ug_tap r0_c0 ();
  ug_inv_1 r0_c1 (.A(A_r0_c1), .Y(Y_r0_c1));
  ug_bufclk_1 r0_c2 (.A(A_r0_c2), .X(X_r0_c2));
  ug_bufclk_1 r0_c3 (.A(A_r0_c3), .X(X_r0_c3));
  ug_dfrq_1 r0_c4 (.D(D_r0_c4), .CLK(CLK_r0_c4), .RESET_B(RESET_B_r0_c4), .Q(Q_r0_c4));
  ug_bufclk_1 r0_c5 (.A(A_r0_c5), .X(X_r0_c5));
  ug_inv_1 r0_c6 (.A(A_r0_c6), .Y(Y_r0_c6));
  ug_dfrq_1 r0_c7 (.D(D_r0_c7), .CLK(CLK_r0_c7), .RESET_B(RESET_B_r0_c7), .Q(Q_r0_c7));
  ug_dfrq_1 r0_c8 (.D(D_r0_c8), .CLK(CLK_r0_c8), .RESET_B(RESET_B_r0_c8), .Q(Q_r0_c8));
  ug_inv_1 r0_c9 (.A(A_r0_c9), .Y(Y_r0_c9));
  ug_tap r0_c10 ();
  ug_inv_1 r0_c11 (.A(A_r0_c11), .Y(Y_r0_c11));
  ug_inv_1 r0_c12 (.A(A_r0_c12), .Y(Y_r0_c12));
  ug_mux2_1 r0_c13 (.A0(A0_r0_c13), .A1(A1_r0_c13), .S(S_r0_c13), .X(X_r0_c13));
  ug_mux2_1 r0_c14 (.A0(A0_r0_c14), .A1(A1_r0_c14), .S(S_r0_c14), .X(X_r0_c14));
  ug_xor2_1 r0_c15 (.A(A_r0_c15), .B(B_r0_c15), .X(X_r0_c15));
  ug_mux2_1 r0_c16 (.A0(A0_r0_c16), .A1(A1_r0_c16), .S(S_r0_c16), .X(X_r0_c16));
  ug_bufclk_1 r0_c17 (.A(A_r0_c17), .X(X_r0_c17));
  ug_mux2_1 r0_c18 (.A0(A0_r0_c18), .A1(A1_r0_c18), .S(S_r0_c18), .X(X_r0_c18));
  ug_dfrq_1 r0_c19 (.D(D_r0_c19), .CLK(CLK_r0_c19), .RESET_B(RESET_B_r0_c19), .Q(Q_r0_c19));
  ug_mux2_1 r0_c20 (.A0(A0_r0_c20), .A1(A1_r0_c20), .S(S_r0_c20), .X(X_r0_c20));
  ug_inv_1 r0_c21 (.A(A_r0_c21), .Y(Y_r0_c21));
  ug_tap r0_c22 ();
  ug_inv_1 r0_c23 (.A(A_r0_c23), .Y(Y_r0_c23));
  ug_xor2_1 r0_c24 (.A(A_r0_c24), .B(B_r0_c24), .X(X_r0_c24));
  ug_xor2_1 r0_c25 (.A(A_r0_c25), .B(B_r0_c25), .X(X_r0_c25));
  ug_bufclk_1 r0_c26 (.A(A_r0_c26), .X(X_r0_c26));
  ug_xor2_1 r0_c27 (.A(A_r0_c27), .B(B_r0_c27), .X(X_r0_c27));
  ug_dfrq_1 r0_c28 (.D(D_r0_c28), .CLK(CLK_r0_c28), .RESET_B(RESET_B_r0_c28), .Q(Q_r0_c28));
  ug_xor2_1 r0_c29 (.A(A_r0_c29), .B(B_r0_c29), .X(X_r0_c29));
  ug_inv_1 r0_c30 (.A(A_r0_c30), .Y(Y_r0_c30));
  ug_tap r0_c31 ();
  ug_tap r1_c0 ();
  ug_inv_1 r1_c1 (.A(A_r1_c1), .Y(Y_r1_c1));
  ug_xor2_1 r1_c2 (.A(A_r1_c2), .B(B_r1_c2), .X(X_r1_c2));
  ug_dfrq_1 r1_c3 (.D(D_r1_c3), .CLK(CLK_r1_c3), .RESET_B(RESET_B_r1_c3), .Q(Q_r1_c3));
  ug_xor2_1 r1_c4 (.A(A_r1_c4), .B(B_r1_c4), .X(X_r1_c4));
  ug_bufclk_1 r1_c5 (.A(A_r1_c5), .X(X_r1_c5));
  ug_xor2_1 r1_c6 (.A(A_r1_c6), .B(B_r1_c6), .X(X_r1_c6));
  ug_xor2_1 r1_c7 (.A(A_r1_c7), .B(B_r1_c7), .X(X_r1_c7));
  ug_inv_1 r1_c8 (.A(A_r1_c8), .Y(Y_r1_c8));
  ug_tap r1_c9 ();
  ug_inv_1 r1_c10 (.A(A_r1_c10), .Y(Y_r1_c10));
  ug_mux2_1 r1_c11 (.A0(A0_r1_c11), .A1(A1_r1_c11), .S(S_r1_c11), .X(X_r1_c11));
  ug_dfrq_1 r1_c12 (.D(D_r1_c12), .CLK(CLK_r1_c12), .RESET_B(RESET_B_r1_c12), .Q(Q_r1_c12));
  ug_mux2_1 r1_c13 (.A0(A0_r1_c13), .A1(A1_r1_c13), .S(S_r1_c13), .X(X_r1_c13));
  ug_bufclk_1 r1_c14 (.A(A_r1_c14), .X(X_r1_c14));
  ug_mux2_1 r1_c15 (.A0(A0_r1_c15), .A1(A1_r1_c15), .S(S_r1_c15), .X(X_r1_c15));
  ug_xor2_1 r1_c16 (.A(A_r1_c16), .B(B_r1_c16), .X(X_r1_c16));
  ug_mux2_1 r1_c17 (.A0(A0_r1_c17), .A1(A1_r1_c17), .S(S_r1_c17), .X(X_r1_c17));
  ug_mux2_1 r1_c18 (.A0(A0_r1_c18), .A1(A1_r1_c18), .S(S_r1_c18), .X(X_r1_c18));
  ug_inv_1 r1_c19 (.A(A_r1_c19), .Y(Y_r1_c19));
  ug_inv_1 r1_c20 (.A(A_r1_c20), .Y(Y_r1_c20));
  ug_tap r1_c21 ();
  ug_inv_1 r1_c22 (.A(A_r1_c22), .Y(Y_r1_c22));
  ug_dfrq_1 r1_c23 (.D(D_r1_c23), .CLK(CLK_r1_c23), .RESET_B(RESET_B_r1_c23), .Q(Q_r1_c23));
  ug_dfrq_1 r1_c24 (.D(D_r1_c24), .CLK(CLK_r1_c24), .RESET_B(RESET_B_r1_c24), .Q(Q_r1_c24));
  ug_inv_1 r1_c25 (.A(A_r1_c25), .Y(Y_r1_c25));
  ug_bufclk_1 r1_c26 (.A(A_r1_c26), .X(X_r1_c26));
  ug_dfrq_1 r1_c27 (.D(D_r1_c27), .CLK(CLK_r1_c27), .RESET_B(RESET_B_r1_c27), .Q(Q_r1_c27));
  ug_bufclk_1 r1_c28 (.A(A_r1_c28), .X(X_r1_c28));
  ug_bufclk_1 r1_c29 (.A(A_r1_c29), .X(X_r1_c29));
  ug_inv_1 r1_c30 (.A(A_r1_c30), .Y(Y_r1_c30));
  ug_tap r1_c31 ();
  ug_tap r2_c0 ();
  ug_inv_1 r2_c1 (.A(A_r2_c1), .Y(Y_r2_c1));
  ug_bufclk_1 r2_c2 (.A(A_r2_c2), .X(X_r2_c2));
  ug_bufclk_1 r2_c3 (.A(A_r2_c3), .X(X_r2_c3));
  ug_dfrq_1 r2_c4 (.D(D_r2_c4), .CLK(CLK_r2_c4), .RESET_B(RESET_B_r2_c4), .Q(Q_r2_c4));
  ug_bufclk_1 r2_c5 (.A(A_r2_c5), .X(X_r2_c5));
  ug_inv_1 r2_c6 (.A(A_r2_c6), .Y(Y_r2_c6));
  ug_dfrq_1 r2_c7 (.D(D_r2_c7), .CLK(CLK_r2_c7), .RESET_B(RESET_B_r2_c7), .Q(Q_r2_c7));
  ug_dfrq_1 r2_c8 (.D(D_r2_c8), .CLK(CLK_r2_c8), .RESET_B(RESET_B_r2_c8), .Q(Q_r2_c8));
  ug_inv_1 r2_c9 (.A(A_r2_c9), .Y(Y_r2_c9));
  ug_tap r2_c10 ();
  ug_inv_1 r2_c11 (.A(A_r2_c11), .Y(Y_r2_c11));
  ug_inv_1 r2_c12 (.A(A_r2_c12), .Y(Y_r2_c12));
  ug_mux2_1 r2_c13 (.A0(A0_r2_c13), .A1(A1_r2_c13), .S(S_r2_c13), .X(X_r2_c13));
  ug_mux2_1 r2_c14 (.A0(A0_r2_c14), .A1(A1_r2_c14), .S(S_r2_c14), .X(X_r2_c14));
  ug_xor2_1 r2_c15 (.A(A_r2_c15), .B(B_r2_c15), .X(X_r2_c15));
  ug_mux2_1 r2_c16 (.A0(A0_r2_c16), .A1(A1_r2_c16), .S(S_r2_c16), .X(X_r2_c16));
  ug_bufclk_1 r2_c17 (.A(A_r2_c17), .X(X_r2_c17));
  ug_mux2_1 r2_c18 (.A0(A0_r2_c18), .A1(A1_r2_c18), .S(S_r2_c18), .X(X_r2_c18));
  ug_dfrq_1 r2_c19 (.D(D_r2_c19), .CLK(CLK_r2_c19), .RESET_B(RESET_B_r2_c19), .Q(Q_r2_c19));
  ug_mux2_1 r2_c20 (.A0(A0_r2_c20), .A1(A1_r2_c20), .S(S_r2_c20), .X(X_r2_c20));
  ug_inv_1 r2_c21 (.A(A_r2_c21), .Y(Y_r2_c21));
  ug_tap r2_c22 ();
  ug_inv_1 r2_c23 (.A(A_r2_c23), .Y(Y_r2_c23));
  ug_xor2_1 r2_c24 (.A(A_r2_c24), .B(B_r2_c24), .X(X_r2_c24));
  ug_xor2_1 r2_c25 (.A(A_r2_c25), .B(B_r2_c25), .X(X_r2_c25));
  ug_bufclk_1 r2_c26 (.A(A_r2_c26), .X(X_r2_c26));
  ug_xor2_1 r2_c27 (.A(A_r2_c27), .B(B_r2_c27), .X(X_r2_c27));
  ug_dfrq_1 r2_c28 (.D(D_r2_c28), .CLK(CLK_r2_c28), .RESET_B(RESET_B_r2_c28), .Q(Q_r2_c28));
  ug_xor2_1 r2_c29 (.A(A_r2_c29), .B(B_r2_c29), .X(X_r2_c29));
  ug_inv_1 r2_c30 (.A(A_r2_c30), .Y(Y_r2_c30));
  ug_tap r2_c31 ();
  ug_tap r3_c0 ();
  ug_inv_1 r3_c1 (.A(A_r3_c1), .Y(Y_r3_c1));
  ug_xor2_1 r3_c2 (.A(A_r3_c2), .B(B_r3_c2), .X(X_r3_c2));
  ug_dfrq_1 r3_c3 (.D(D_r3_c3), .CLK(CLK_r3_c3), .RESET_B(RESET_B_r3_c3), .Q(Q_r3_c3));
  ug_xor2_1 r3_c4 (.A(A_r3_c4), .B(B_r3_c4), .X(X_r3_c4));
  ug_bufclk_1 r3_c5 (.A(A_r3_c5), .X(X_r3_c5));
  ug_xor2_1 r3_c6 (.A(A_r3_c6), .B(B_r3_c6), .X(X_r3_c6));
  ug_xor2_1 r3_c7 (.A(A_r3_c7), .B(B_r3_c7), .X(X_r3_c7));
  ug_inv_1 r3_c8 (.A(A_r3_c8), .Y(Y_r3_c8));
  ug_tap r3_c9 ();
  ug_inv_1 r3_c10 (.A(A_r3_c10), .Y(Y_r3_c10));
  ug_mux2_1 r3_c11 (.A0(A0_r3_c11), .A1(A1_r3_c11), .S(S_r3_c11), .X(X_r3_c11));
  ug_dfrq_1 r3_c12 (.D(D_r3_c12), .CLK(CLK_r3_c12), .RESET_B(RESET_B_r3_c12), .Q(Q_r3_c12));
  ug_mux2_1 r3_c13 (.A0(A0_r3_c13), .A1(A1_r3_c13), .S(S_r3_c13), .X(X_r3_c13));
  ug_bufclk_1 r3_c14 (.A(A_r3_c14), .X(X_r3_c14));
  ug_mux2_1 r3_c15 (.A0(A0_r3_c15), .A1(A1_r3_c15), .S(S_r3_c15), .X(X_r3_c15));
  ug_xor2_1 r3_c16 (.A(A_r3_c16), .B(B_r3_c16), .X(X_r3_c16));
  ug_mux2_1 r3_c17 (.A0(A0_r3_c17), .A1(A1_r3_c17), .S(S_r3_c17), .X(X_r3_c17));
  ug_mux2_1 r3_c18 (.A0(A0_r3_c18), .A1(A1_r3_c18), .S(S_r3_c18), .X(X_r3_c18));
  ug_inv_1 r3_c19 (.A(A_r3_c19), .Y(Y_r3_c19));
  ug_inv_1 r3_c20 (.A(A_r3_c20), .Y(Y_r3_c20));
  ug_tap r3_c21 ();
  ug_inv_1 r3_c22 (.A(A_r3_c22), .Y(Y_r3_c22));
  ug_dfrq_1 r3_c23 (.D(D_r3_c23), .CLK(CLK_r3_c23), .RESET_B(RESET_B_r3_c23), .Q(Q_r3_c23));
  ug_dfrq_1 r3_c24 (.D(D_r3_c24), .CLK(CLK_r3_c24), .RESET_B(RESET_B_r3_c24), .Q(Q_r3_c24));
  ug_inv_1 r3_c25 (.A(A_r3_c25), .Y(Y_r3_c25));
  ug_bufclk_1 r3_c26 (.A(A_r3_c26), .X(X_r3_c26));
  ug_dfrq_1 r3_c27 (.D(D_r3_c27), .CLK(CLK_r3_c27), .RESET_B(RESET_B_r3_c27), .Q(Q_r3_c27));
  ug_bufclk_1 r3_c28 (.A(A_r3_c28), .X(X_r3_c28));
  ug_bufclk_1 r3_c29 (.A(A_r3_c29), .X(X_r3_c29));
  ug_inv_1 r3_c30 (.A(A_r3_c30), .Y(Y_r3_c30));
  ug_tap r3_c31 ();
endmodule
