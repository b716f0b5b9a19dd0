* ug_central_array, written by ugvale.cells.array from the tiling table
.subckt ug_central_array
+ A_r0_c1 Y_r0_c1 A_r0_c2 X_r0_c2 A_r0_c3 X_r0_c3 D_r0_c4 CLK_r0_c4
+ RESET_B_r0_c4 Q_r0_c4 A_r0_c5 X_r0_c5 A_r0_c6 Y_r0_c6 D_r0_c7 CLK_r0_c7
+ RESET_B_r0_c7 Q_r0_c7 D_r0_c8 CLK_r0_c8 RESET_B_r0_c8 Q_r0_c8 A_r0_c9 Y_r0_c9
+ A_r0_c11 Y_r0_c11 A_r0_c12 Y_r0_c12 A0_r0_c13 A1_r0_c13 S_r0_c13 X_r0_c13
+ A0_r0_c14 A1_r0_c14 S_r0_c14 X_r0_c14 A_r0_c15 B_r0_c15 X_r0_c15 A0_r0_c16
+ A1_r0_c16 S_r0_c16 X_r0_c16 A_r0_c17 X_r0_c17 A0_r0_c18 A1_r0_c18 S_r0_c18
+ X_r0_c18 D_r0_c19 CLK_r0_c19 RESET_B_r0_c19 Q_r0_c19 A0_r0_c20 A1_r0_c20 S_r0_c20
+ X_r0_c20 A_r0_c21 Y_r0_c21 A_r0_c23 Y_r0_c23 A_r0_c24 B_r0_c24 X_r0_c24
+ A_r0_c25 B_r0_c25 X_r0_c25 A_r0_c26 X_r0_c26 A_r0_c27 B_r0_c27 X_r0_c27
+ D_r0_c28 CLK_r0_c28 RESET_B_r0_c28 Q_r0_c28 A_r0_c29 B_r0_c29 X_r0_c29 A_r0_c30
+ Y_r0_c30 A_r1_c1 Y_r1_c1 A_r1_c2 B_r1_c2 X_r1_c2 D_r1_c3 CLK_r1_c3
+ RESET_B_r1_c3 Q_r1_c3 A_r1_c4 B_r1_c4 X_r1_c4 A_r1_c5 X_r1_c5 A_r1_c6
+ B_r1_c6 X_r1_c6 A_r1_c7 B_r1_c7 X_r1_c7 A_r1_c8 Y_r1_c8 A_r1_c10
+ Y_r1_c10 A0_r1_c11 A1_r1_c11 S_r1_c11 X_r1_c11 D_r1_c12 CLK_r1_c12 RESET_B_r1_c12
+ Q_r1_c12 A0_r1_c13 A1_r1_c13 S_r1_c13 X_r1_c13 A_r1_c14 X_r1_c14 A0_r1_c15
+ A1_r1_c15 S_r1_c15 X_r1_c15 A_r1_c16 B_r1_c16 X_r1_c16 A0_r1_c17 A1_r1_c17
+ S_r1_c17 X_r1_c17 A0_r1_c18 A1_r1_c18 S_r1_c18 X_r1_c18 A_r1_c19 Y_r1_c19
+ A_r1_c20 Y_r1_c20 A_r1_c22 Y_r1_c22 D_r1_c23 CLK_r1_c23 RESET_B_r1_c23 Q_r1_c23
+ D_r1_c24 CLK_r1_c24 RESET_B_r1_c24 Q_r1_c24 A_r1_c25 Y_r1_c25 A_r1_c26 X_r1_c26
+ D_r1_c27 CLK_r1_c27 RESET_B_r1_c27 Q_r1_c27 A_r1_c28 X_r1_c28 A_r1_c29 X_r1_c29
+ A_r1_c30 Y_r1_c30 A_r2_c1 Y_r2_c1 A_r2_c2 X_r2_c2 A_r2_c3 X_r2_c3
+ D_r2_c4 CLK_r2_c4 RESET_B_r2_c4 Q_r2_c4 A_r2_c5 X_r2_c5 A_r2_c6 Y_r2_c6
+ D_r2_c7 CLK_r2_c7 RESET_B_r2_c7 Q_r2_c7 D_r2_c8 CLK_r2_c8 RESET_B_r2_c8 Q_r2_c8
+ A_r2_c9 Y_r2_c9 A_r2_c11 Y_r2_c11 A_r2_c12 Y_r2_c12 A0_r2_c13 A1_r2_c13
+ S_r2_c13 X_r2_c13 A0_r2_c14 A1_r2_c14 S_r2_c14 X_r2_c14 A_r2_c15 B_r2_c15
+ X_r2_c15 A0_r2_c16 A1_r2_c16 S_r2_c16 X_r2_c16 A_r2_c17 X_r2_c17 A0_r2_c18
+ A1_r2_c18 S_r2_c18 X_r2_c18 D_r2_c19 CLK_r2_c19 RESET_B_r2_c19 Q_r2_c19 A0_r2_c20
+ A1_r2_c20 S_r2_c20 X_r2_c20 A_r2_c21 Y_r2_c21 A_r2_c23 Y_r2_c23 A_r2_c24
+ B_r2_c24 X_r2_c24 A_r2_c25 B_r2_c25 X_r2_c25 A_r2_c26 X_r2_c26 A_r2_c27
+ B_r2_c27 X_r2_c27 D_r2_c28 CLK_r2_c28 RESET_B_r2_c28 Q_r2_c28 A_r2_c29 B_r2_c29
+ X_r2_c29 A_r2_c30 Y_r2_c30 A_r3_c1 Y_r3_c1 A_r3_c2 B_r3_c2 X_r3_c2
+ D_r3_c3 CLK_r3_c3 RESET_B_r3_c3 Q_r3_c3 A_r3_c4 B_r3_c4 X_r3_c4 A_r3_c5
+ X_r3_c5 A_r3_c6 B_r3_c6 X_r3_c6 A_r3_c7 B_r3_c7 X_r3_c7 A_r3_c8
+ Y_r3_c8 A_r3_c10 Y_r3_c10 A0_r3_c11 A1_r3_c11 S_r3_c11 X_r3_c11 D_r3_c12
+ CLK_r3_c12 RESET_B_r3_c12 Q_r3_c12 A0_r3_c13 A1_r3_c13 S_r3_c13 X_r3_c13 A_r3_c14
+ X_r3_c14 A0_r3_c15 A1_r3_c15 S_r3_c15 X_r3_c15 A_r3_c16 B_r3_c16 X_r3_c16
+ A0_r3_c17 A1_r3_c17 S_r3_c17 X_r3_c17 A0_r3_c18 A1_r3_c18 S_r3_c18 X_r3_c18
+ A_r3_c19 Y_r3_c19 A_r3_c20 Y_r3_c20 A_r3_c22 Y_r3_c22 D_r3_c23 CLK_r3_c23
+ RESET_B_r3_c23 Q_r3_c23 D_r3_c24 CLK_r3_c24 RESET_B_r3_c24 Q_r3_c24 A_r3_c25 Y_r3_c25
+ A_r3_c26 X_r3_c26 D_r3_c27 CLK_r3_c27 RESET_B_r3_c27 Q_r3_c27 A_r3_c28 X_r3_c28
+ A_r3_c29 X_r3_c29 A_r3_c30 Y_r3_c30 VDD VSS
Xr0_c0 VDD VSS ug_tap
Xr0_c1 A_r0_c1 Y_r0_c1 VDD VSS ug_inv_1
Xr0_c2 A_r0_c2 X_r0_c2 VDD VSS ug_bufclk_1
Xr0_c3 A_r0_c3 X_r0_c3 VDD VSS ug_bufclk_1
Xr0_c4 D_r0_c4 CLK_r0_c4 RESET_B_r0_c4 Q_r0_c4 VDD VSS ug_dfrq_1
Xr0_c5 A_r0_c5 X_r0_c5 VDD VSS ug_bufclk_1
Xr0_c6 A_r0_c6 Y_r0_c6 VDD VSS ug_inv_1
Xr0_c7 D_r0_c7 CLK_r0_c7 RESET_B_r0_c7 Q_r0_c7 VDD VSS ug_dfrq_1
Xr0_c8 D_r0_c8 CLK_r0_c8 RESET_B_r0_c8 Q_r0_c8 VDD VSS ug_dfrq_1
Xr0_c9 A_r0_c9 Y_r0_c9 VDD VSS ug_inv_1
Xr0_c10 VDD VSS ug_tap
Xr0_c11 A_r0_c11 Y_r0_c11 VDD VSS ug_inv_1
Xr0_c12 A_r0_c12 Y_r0_c12 VDD VSS ug_inv_1
Xr0_c13 A0_r0_c13 A1_r0_c13 S_r0_c13 X_r0_c13 VDD VSS ug_mux2_1
Xr0_c14 A0_r0_c14 A1_r0_c14 S_r0_c14 X_r0_c14 VDD VSS ug_mux2_1
Xr0_c15 A_r0_c15 B_r0_c15 X_r0_c15 VDD VSS ug_xor2_1
Xr0_c16 A0_r0_c16 A1_r0_c16 S_r0_c16 X_r0_c16 VDD VSS ug_mux2_1
Xr0_c17 A_r0_c17 X_r0_c17 VDD VSS ug_bufclk_1
Xr0_c18 A0_r0_c18 A1_r0_c18 S_r0_c18 X_r0_c18 VDD VSS ug_mux2_1
Xr0_c19 D_r0_c19 CLK_r0_c19 RESET_B_r0_c19 Q_r0_c19 VDD VSS ug_dfrq_1
Xr0_c20 A0_r0_c20 A1_r0_c20 S_r0_c20 X_r0_c20 VDD VSS ug_mux2_1
Xr0_c21 A_r0_c21 Y_r0_c21 VDD VSS ug_inv_1
Xr0_c22 VDD VSS ug_tap
Xr0_c23 A_r0_c23 Y_r0_c23 VDD VSS ug_inv_1
Xr0_c24 A_r0_c24 B_r0_c24 X_r0_c24 VDD VSS ug_xor2_1
Xr0_c25 A_r0_c25 B_r0_c25 X_r0_c25 VDD VSS ug_xor2_1
Xr0_c26 A_r0_c26 X_r0_c26 VDD VSS ug_bufclk_1
Xr0_c27 A_r0_c27 B_r0_c27 X_r0_c27 VDD VSS ug_xor2_1
Xr0_c28 D_r0_c28 CLK_r0_c28 RESET_B_r0_c28 Q_r0_c28 VDD VSS ug_dfrq_1
Xr0_c29 A_r0_c29 B_r0_c29 X_r0_c29 VDD VSS ug_xor2_1
Xr0_c30 A_r0_c30 Y_r0_c30 VDD VSS ug_inv_1
Xr0_c31 VDD VSS ug_tap
Xr1_c0 VDD VSS ug_tap
Xr1_c1 A_r1_c1 Y_r1_c1 VDD VSS ug_inv_1
Xr1_c2 A_r1_c2 B_r1_c2 X_r1_c2 VDD VSS ug_xor2_1
Xr1_c3 D_r1_c3 CLK_r1_c3 RESET_B_r1_c3 Q_r1_c3 VDD VSS ug_dfrq_1
Xr1_c4 A_r1_c4 B_r1_c4 X_r1_c4 VDD VSS ug_xor2_1
Xr1_c5 A_r1_c5 X_r1_c5 VDD VSS ug_bufclk_1
Xr1_c6 A_r1_c6 B_r1_c6 X_r1_c6 VDD VSS ug_xor2_1
Xr1_c7 A_r1_c7 B_r1_c7 X_r1_c7 VDD VSS ug_xor2_1
Xr1_c8 A_r1_c8 Y_r1_c8 VDD VSS ug_inv_1
Xr1_c9 VDD VSS ug_tap
Xr1_c10 A_r1_c10 Y_r1_c10 VDD VSS ug_inv_1
Xr1_c11 A0_r1_c11 A1_r1_c11 S_r1_c11 X_r1_c11 VDD VSS ug_mux2_1
Xr1_c12 D_r1_c12 CLK_r1_c12 RESET_B_r1_c12 Q_r1_c12 VDD VSS ug_dfrq_1
Xr1_c13 A0_r1_c13 A1_r1_c13 S_r1_c13 X_r1_c13 VDD VSS ug_mux2_1
Xr1_c14 A_r1_c14 X_r1_c14 VDD VSS ug_bufclk_1
Xr1_c15 A0_r1_c15 A1_r1_c15 S_r1_c15 X_r1_c15 VDD VSS ug_mux2_1
Xr1_c16 A_r1_c16 B_r1_c16 X_r1_c16 VDD VSS ug_xor2_1
Xr1_c17 A0_r1_c17 A1_r1_c17 S_r1_c17 X_r1_c17 VDD VSS ug_mux2_1
Xr1_c18 A0_r1_c18 A1_r1_c18 S_r1_c18 X_r1_c18 VDD VSS ug_mux2_1
Xr1_c19 A_r1_c19 Y_r1_c19 VDD VSS ug_inv_1
Xr1_c20 A_r1_c20 Y_r1_c20 VDD VSS ug_inv_1
Xr1_c21 VDD VSS ug_tap
Xr1_c22 A_r1_c22 Y_r1_c22 VDD VSS ug_inv_1
Xr1_c23 D_r1_c23 CLK_r1_c23 RESET_B_r1_c23 Q_r1_c23 VDD VSS ug_dfrq_1
Xr1_c24 D_r1_c24 CLK_r1_c24 RESET_B_r1_c24 Q_r1_c24 VDD VSS ug_dfrq_1
Xr1_c25 A_r1_c25 Y_r1_c25 VDD VSS ug_inv_1
Xr1_c26 A_r1_c26 X_r1_c26 VDD VSS ug_bufclk_1
Xr1_c27 D_r1_c27 CLK_r1_c27 RESET_B_r1_c27 Q_r1_c27 VDD VSS ug_dfrq_1
Xr1_c28 A_r1_c28 X_r1_c28 VDD VSS ug_bufclk_1
Xr1_c29 A_r1_c29 X_r1_c29 VDD VSS ug_bufclk_1
Xr1_c30 A_r1_c30 Y_r1_c30 VDD VSS ug_inv_1
Xr1_c31 VDD VSS ug_tap
Xr2_c0 VDD VSS ug_tap
Xr2_c1 A_r2_c1 Y_r2_c1 VDD VSS ug_inv_1
Xr2_c2 A_r2_c2 X_r2_c2 VDD VSS ug_bufclk_1
Xr2_c3 A_r2_c3 X_r2_c3 VDD VSS ug_bufclk_1
Xr2_c4 D_r2_c4 CLK_r2_c4 RESET_B_r2_c4 Q_r2_c4 VDD VSS ug_dfrq_1
Xr2_c5 A_r2_c5 X_r2_c5 VDD VSS ug_bufclk_1
Xr2_c6 A_r2_c6 Y_r2_c6 VDD VSS ug_inv_1
Xr2_c7 D_r2_c7 CLK_r2_c7 RESET_B_r2_c7 Q_r2_c7 VDD VSS ug_dfrq_1
Xr2_c8 D_r2_c8 CLK_r2_c8 RESET_B_r2_c8 Q_r2_c8 VDD VSS ug_dfrq_1
Xr2_c9 A_r2_c9 Y_r2_c9 VDD VSS ug_inv_1
Xr2_c10 VDD VSS ug_tap
Xr2_c11 A_r2_c11 Y_r2_c11 VDD VSS ug_inv_1
Xr2_c12 A_r2_c12 Y_r2_c12 VDD VSS ug_inv_1
Xr2_c13 A0_r2_c13 A1_r2_c13 S_r2_c13 X_r2_c13 VDD VSS ug_mux2_1
Xr2_c14 A0_r2_c14 A1_r2_c14 S_r2_c14 X_r2_c14 VDD VSS ug_mux2_1
Xr2_c15 A_r2_c15 B_r2_c15 X_r2_c15 VDD VSS ug_xor2_1
Xr2_c16 A0_r2_c16 A1_r2_c16 S_r2_c16 X_r2_c16 VDD VSS ug_mux2_1
Xr2_c17 A_r2_c17 X_r2_c17 VDD VSS ug_bufclk_1
Xr2_c18 A0_r2_c18 A1_r2_c18 S_r2_c18 X_r2_c18 VDD VSS ug_mux2_1
Xr2_c19 D_r2_c19 CLK_r2_c19 RESET_B_r2_c19 Q_r2_c19 VDD VSS ug_dfrq_1
Xr2_c20 A0_r2_c20 A1_r2_c20 S_r2_c20 X_r2_c20 VDD VSS ug_mux2_1
Xr2_c21 A_r2_c21 Y_r2_c21 VDD VSS ug_inv_1
Xr2_c22 VDD VSS ug_tap
Xr2_c23 A_r2_c23 Y_r2_c23 VDD VSS ug_inv_1
Xr2_c24 A_r2_c24 B_r2_c24 X_r2_c24 VDD VSS ug_xor2_1
Xr2_c25 A_r2_c25 B_r2_c25 X_r2_c25 VDD VSS ug_xor2_1
Xr2_c26 A_r2_c26 X_r2_c26 VDD VSS ug_bufclk_1
Xr2_c27 A_r2_c27 B_r2_c27 X_r2_c27 VDD VSS ug_xor2_1
Xr2_c28 D_r2_c28 CLK_r2_c28 RESET_B_r2_c28 Q_r2_c28 VDD VSS ug_dfrq_1
Xr2_c29 A_r2_c29 B_r2_c29 X_r2_c29 VDD VSS ug_xor2_1
Xr2_c30 A_r2_c30 Y_r2_c30 VDD VSS ug_inv_1
Xr2_c31 VDD VSS ug_tap
Xr3_c0 VDD VSS ug_tap
Xr3_c1 A_r3_c1 Y_r3_c1 VDD VSS ug_inv_1
Xr3_c2 A_r3_c2 B_r3_c2 X_r3_c2 VDD VSS ug_xor2_1
Xr3_c3 D_r3_c3 CLK_r3_c3 RESET_B_r3_c3 Q_r3_c3 VDD VSS ug_dfrq_1
Xr3_c4 A_r3_c4 B_r3_c4 X_r3_c4 VDD VSS ug_xor2_1
Xr3_c5 A_r3_c5 X_r3_c5 VDD VSS ug_bufclk_1
Xr3_c6 A_r3_c6 B_r3_c6 X_r3_c6 VDD VSS ug_xor2_1
Xr3_c7 A_r3_c7 B_r3_c7 X_r3_c7 VDD VSS ug_xor2_1
Xr3_c8 A_r3_c8 Y_r3_c8 VDD VSS ug_inv_1
Xr3_c9 VDD VSS ug_tap
Xr3_c10 A_r3_c10 Y_r3_c10 VDD VSS ug_inv_1
Xr3_c11 A0_r3_c11 A1_r3_c11 S_r3_c11 X_r3_c11 VDD VSS ug_mux2_1
Xr3_c12 D_r3_c12 CLK_r3_c12 RESET_B_r3_c12 Q_r3_c12 VDD VSS ug_dfrq_1
Xr3_c13 A0_r3_c13 A1_r3_c13 S_r3_c13 X_r3_c13 VDD VSS ug_mux2_1
Xr3_c14 A_r3_c14 X_r3_c14 VDD VSS ug_bufclk_1
Xr3_c15 A0_r3_c15 A1_r3_c15 S_r3_c15 X_r3_c15 VDD VSS ug_mux2_1
Xr3_c16 A_r3_c16 B_r3_c16 X_r3_c16 VDD VSS ug_xor2_1
Xr3_c17 A0_r3_c17 A1_r3_c17 S_r3_c17 X_r3_c17 VDD VSS ug_mux2_1
Xr3_c18 A0_r3_c18 A1_r3_c18 S_r3_c18 X_r3_c18 VDD VSS ug_mux2_1
Xr3_c19 A_r3_c19 Y_r3_c19 VDD VSS ug_inv_1
Xr3_c20 A_r3_c20 Y_r3_c20 VDD VSS ug_inv_1
Xr3_c21 VDD VSS ug_tap
Xr3_c22 A_r3_c22 Y_r3_c22 VDD VSS ug_inv_1
Xr3_c23 D_r3_c23 CLK_r3_c23 RESET_B_r3_c23 Q_r3_c23 VDD VSS ug_dfrq_1
Xr3_c24 D_r3_c24 CLK_r3_c24 RESET_B_r3_c24 Q_r3_c24 VDD VSS ug_dfrq_1
Xr3_c25 A_r3_c25 Y_r3_c25 VDD VSS ug_inv_1
Xr3_c26 A_r3_c26 X_r3_c26 VDD VSS ug_bufclk_1
Xr3_c27 D_r3_c27 CLK_r3_c27 RESET_B_r3_c27 Q_r3_c27 VDD VSS ug_dfrq_1
Xr3_c28 A_r3_c28 X_r3_c28 VDD VSS ug_bufclk_1
Xr3_c29 A_r3_c29 X_r3_c29 VDD VSS ug_bufclk_1
Xr3_c30 A_r3_c30 Y_r3_c30 VDD VSS ug_inv_1
Xr3_c31 VDD VSS ug_tap
.ends
