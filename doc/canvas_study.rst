.. Written by ugvale canvas-study at revision 190e2d6 (36 canvases, 45 signoff runs, 720 ngspice runs), do not edit

Rooms are given in the order ug_inv_1, ug_bufclk_1, ug_dfrq_1, ug_mux2_1, ug_xor2_1, as flexcell offers them where the canvas failed before the width search. The NAND2 column gives its searched NMOS and PMOS widths. A ratio is the test circuit's rise over fall delay at the searched widths, and a star marks a search that ended without balance.

========  =========  ========================  ===========  ======  ======  ======  ============  ==================================================================================================================
row (um)  rail (um)  rooms (um)                NAND2 (um)   INV     NAND2   NOR2    rail (mA/um)  result
========  =========  ========================  ===========  ======  ======  ======  ============  ==================================================================================================================
3.78      0.44       1.37 0.98 0.74 0.98 0.74  --           --      --      --      0.80          ug_dfrq_1, ug_xor2_1 offered 0.74 um
3.78      0.48       1.33 0.94 0.70 0.94 0.70  --           --      --      --      0.73          ug_dfrq_1, ug_xor2_1 offered 0.70 um
3.78      0.52       1.29 0.90 0.66 0.90 0.66  --           --      --      --      0.67          ug_dfrq_1, ug_xor2_1 offered 0.66 um
3.78      0.56       1.25 0.86 0.62 0.86 0.62  --           --      --      --      0.63          ug_dfrq_1, ug_xor2_1 offered 0.62 um
3.78      0.60       1.21 0.82 0.58 0.82 0.58  --           --      --      --      0.58          ug_dfrq_1, ug_xor2_1 offered 0.58 um
3.78      0.64       1.17 0.78 -- 0.78 --      --           --      --      --      --            flexcell cannot draw ug_dfrq_1, ug_xor2_1; no flip-flop for the rail check
3.78      0.68       1.13 0.74 -- 0.74 --      --           --      --      --      --            flexcell cannot draw ug_dfrq_1, ug_xor2_1; ug_bufclk_1, ug_mux2_1 offered 0.74 um; no flip-flop for the rail check
3.78      0.72       1.09 0.70 -- 0.70 --      --           --      --      --      --            flexcell cannot draw ug_dfrq_1, ug_xor2_1; ug_bufclk_1, ug_mux2_1 offered 0.70 um; no flip-flop for the rail check
3.78      0.76       1.05 0.66 -- 0.66 --      --           --      --      --      --            flexcell cannot draw ug_dfrq_1, ug_xor2_1; ug_bufclk_1, ug_mux2_1 offered 0.66 um; no flip-flop for the rail check
4.20      0.44       1.58 1.19 0.95 1.19 0.95  0.945/0.780  1.089   0.884*  1.498*  0.80          abutment Gat.b
4.20      0.48       1.54 1.15 0.91 1.15 0.91  0.860/0.780  1.089   0.846*  1.527*  0.73          abutment Gat.b
4.20      0.52       1.50 1.11 0.87 1.11 0.87  0.860/0.780  1.114*  0.846*  1.557*  0.67          passes
4.20      0.56       1.46 1.07 0.83 1.07 0.83  0.780/0.780  1.114*  0.813*  1.557*  0.63          passes
4.20      0.60       1.42 1.03 0.79 1.03 0.79  --           --      --      --      0.58          DRC at the minimum width: M1.b, M1.e
4.20      0.64       1.38 0.99 0.75 0.99 0.75  --           --      --      --      0.55          ug_dfrq_1, ug_xor2_1 offered 0.75 um
4.20      0.68       1.34 0.95 0.71 0.95 0.71  --           --      --      --      0.52          ug_dfrq_1, ug_xor2_1 offered 0.71 um
4.20      0.72       1.30 0.91 0.67 0.91 0.67  --           --      --      --      0.49          ug_dfrq_1, ug_xor2_1 offered 0.67 um
4.20      0.76       1.26 0.87 0.63 0.87 0.63  --           --      --      --      0.46          ug_dfrq_1, ug_xor2_1 offered 0.63 um
4.62      0.44       1.79 1.40 1.16 1.40 1.16  1.040/0.780  1.089   0.924   1.399*  0.80          abutment Gat.b
4.62      0.48       1.75 1.36 1.12 1.36 1.12  1.040/0.780  1.089   0.924   1.421*  0.73          abutment Gat.b
4.62      0.52       1.71 1.32 1.08 1.32 1.08  1.040/0.780  1.089   0.924   1.421*  0.67          chosen
4.62      0.56       1.67 1.28 1.04 1.28 1.04  1.040/0.780  1.089   0.924   1.445*  0.63          passes
4.62      0.60       1.63 1.24 1.00 1.24 1.00  0.945/0.780  1.089   0.884*  1.471*  0.58          passes
4.62      0.64       1.59 1.20 0.96 1.20 0.96  0.945/0.780  1.089   0.884*  1.498*  0.55          passes
4.62      0.68       1.55 1.16 0.92 1.16 0.92  0.860/0.780  1.089   0.846*  1.527*  0.52          passes
4.62      0.72       1.51 1.12 0.88 1.12 0.88  0.860/0.780  1.089   0.846*  1.527*  0.49          passes
4.62      0.76       1.47 1.08 0.84 1.08 0.84  0.780/0.780  1.114*  0.813*  1.557*  0.46          passes
5.04      0.44       2.00 1.61 1.37 1.61 1.37  1.040/0.780  1.089   0.924   1.319*  0.80          abutment Gat.b
5.04      0.48       1.96 1.57 1.33 1.57 1.33  1.040/0.780  1.089   0.924   1.319*  0.73          abutment Gat.b
5.04      0.52       1.92 1.53 1.29 1.53 1.29  1.040/0.780  1.089   0.924   1.337*  0.67          passes
5.04      0.56       1.88 1.49 1.25 1.49 1.25  1.040/0.780  1.089   0.924   1.357*  0.63          passes
5.04      0.60       1.84 1.45 1.21 1.45 1.21  1.040/0.780  1.089   0.924   1.377*  0.58          passes
5.04      0.64       1.80 1.41 1.17 1.41 1.17  1.040/0.780  1.089   0.924   1.399*  0.55          passes
5.04      0.68       1.76 1.37 1.13 1.37 1.13  1.040/0.780  1.089   0.924   1.399*  0.52          passes
5.04      0.72       1.72 1.33 1.09 1.33 1.09  1.040/0.780  1.089   0.924   1.421*  0.49          passes
5.04      0.76       1.68 1.29 1.05 1.29 1.05  1.040/0.780  1.089   0.924   1.445*  0.46          passes
========  =========  ========================  ===========  ======  ======  ======  ============  ==================================================================================================================

The chosen canvas is a 4.62 um row with 0.52 um rails.

Areas on the chosen canvas, from the drawn width and the row height, beside the kit cells' areas from the kit's LEF:

==============  ==========  ==============  ==========  =====
cell            area (um2)  kit cell        area (um2)  ratio
==============  ==========  ==============  ==========  =====
ug_inv_1             6.653  sg13g2_inv_1         5.443   1.22
ug_bufclk_1          8.870  sg13g2_buf_1         7.258   1.22
ug_dfrq_1           44.352  sg13g2_dfrbp_1      52.618   0.84
ug_mux2_1           17.741  sg13g2_mux2_1       18.144   0.98
ug_xor2_1           17.741  sg13g2_xor2_1       14.515   1.22
==============  ==========  ==============  ==========  =====
