.. Written by ugvale canvas-study at revision a1b2efa (65 canvases, 44 signoff runs, 11 ngspice runs), do not edit

Rooms are given in the order ug_inv_1, ug_bufclk_1, ug_dfrq_1, ug_mux2_1, ug_xor2_1, as flexcell offers them where the canvas failed before the width search. A ratio is the test circuit's rise over fall delay at the searched widths, and a star marks a search that ended without balance.

========  =========  ========================  =====  ======  ======  ============  ==============================================================================================================================================================
row (um)  rail (um)  rooms (um)                INV    NAND2   NOR2    rail (mA/um)  result
========  =========  ========================  =====  ======  ======  ============  ==============================================================================================================================================================
3.78      0.16       1.65 1.26 1.02 1.26 1.02  --     --      --      2.19          DRC at the minimum width: Cnt.b, Cnt.d, Cnt.f, Cnt.g1, Cnt.g2, Cnt.j, LU.a, M1.a, M1.b, pSD.c1
3.78      0.24       1.57 1.18 0.94 1.18 0.94  --     --      --      1.46          DRC at the minimum width: Cnt.b, Cnt.d, Cnt.f, Cnt.g1, Cnt.g2, Cnt.j, CntB.a, CntB.a1, CntB.b2, CntB.d, CntB.f, CntB.h1, CntB.j, LU.a, M1.b, M1.c1, M1.e
3.78      0.32       1.49 1.10 0.86 1.10 0.86  --     --      --      1.09          DRC at the minimum width: Cnt.b, Cnt.d, Cnt.f, Cnt.g1, Cnt.j, CntB.a, CntB.a1, CntB.b2, CntB.d, CntB.f, CntB.h1, CntB.j, LU.a, M1.b, M1.c1, M1.e
3.78      0.40       1.41 1.02 0.78 1.02 0.78  --     --      --      0.88          DRC at the minimum width: Cnt.b, Cnt.d, Cnt.f, Cnt.g1, Cnt.j, CntB.a, CntB.a1, CntB.b2, CntB.d, CntB.f, CntB.h1, CntB.j, Gat.c, LU.a, M1.b, M1.c1, M1.e, pSD.i
3.78      0.48       1.33 0.94 0.70 0.94 0.70  --     --      --      0.73          ug_dfrq_1, ug_xor2_1 offered 0.70 um
3.78      0.56       1.25 0.86 0.62 0.86 0.62  --     --      --      0.63          ug_dfrq_1, ug_xor2_1 offered 0.62 um
3.78      0.64       1.17 0.78 -- 0.78 --      --     --      --      --            flexcell cannot draw ug_dfrq_1, ug_xor2_1; no flip-flop for the rail check
3.78      0.72       1.09 0.70 -- 0.70 --      --     --      --      --            flexcell cannot draw ug_dfrq_1, ug_xor2_1; ug_bufclk_1, ug_mux2_1 offered 0.70 um; no flip-flop for the rail check
3.78      0.80       1.01 0.62 -- 0.62 --      --     --      --      --            flexcell cannot draw ug_dfrq_1, ug_xor2_1; ug_bufclk_1, ug_mux2_1 offered 0.62 um; no flip-flop for the rail check
3.78      0.88       0.93 -- -- -- --          --     --      --      --            flexcell cannot draw ug_bufclk_1, ug_dfrq_1, ug_mux2_1, ug_xor2_1; no flip-flop for the rail check
3.78      0.96       0.85 -- -- -- --          --     --      --      --            flexcell cannot draw ug_bufclk_1, ug_dfrq_1, ug_mux2_1, ug_xor2_1; no flip-flop for the rail check
3.78      1.04       0.77 -- -- -- --          --     --      --      --            flexcell cannot draw ug_bufclk_1, ug_dfrq_1, ug_mux2_1, ug_xor2_1; ug_inv_1 offered 0.77 um; no flip-flop for the rail check
3.78      1.12       0.69 -- -- -- --          --     --      --      --            flexcell cannot draw ug_bufclk_1, ug_dfrq_1, ug_mux2_1, ug_xor2_1; ug_inv_1 offered 0.69 um; no flip-flop for the rail check
4.20      0.16       1.86 1.47 1.23 1.47 1.23  --     --      --      2.19          DRC at the minimum width: Cnt.b, Cnt.d, Cnt.f, Cnt.g1, Cnt.g2, Cnt.j, LU.a, M1.a, M1.b, pSD.c1
4.20      0.24       1.78 1.39 1.15 1.39 1.15  --     --      --      1.46          DRC at the minimum width: Cnt.b, Cnt.d, Cnt.f, Cnt.g1, Cnt.g2, Cnt.j, CntB.a, CntB.a1, CntB.b2, CntB.d, CntB.f, CntB.h1, CntB.j, LU.a, M1.b, M1.c1, M1.e
4.20      0.32       1.70 1.31 1.07 1.31 1.07  --     --      --      1.09          DRC at the minimum width: Cnt.b, Cnt.d, Cnt.f, Cnt.g1, Cnt.j, CntB.a, CntB.a1, CntB.b2, CntB.d, CntB.f, CntB.h1, CntB.j, LU.a, M1.b, M1.c1, M1.e
4.20      0.40       1.62 1.23 0.99 1.23 0.99  --     --      --      0.88          DRC at the minimum width: Cnt.b, Cnt.d, Cnt.f, Cnt.j, CntB.a, CntB.a1, CntB.b2, CntB.d, CntB.f, CntB.h1, CntB.j, Gat.c, LU.a, M1.c1, pSD.i
4.20      0.48       1.54 1.15 0.91 1.15 0.91  --     --      --      0.73          DRC at the minimum width: Cnt.b, Cnt.d, Cnt.f, Cnt.j, CntB.a, CntB.a1, CntB.b2, CntB.d, CntB.f, CntB.h1, CntB.j, Gat.c, LU.a, M1.c1, pSD.c, pSD.i
4.20      0.56       1.46 1.07 0.83 1.07 0.83  --     --      --      0.63          DRC at the minimum width: Act.c, Cnt.b, Cnt.d, Cnt.f, Cnt.g2, Cnt.j, LU.a, pSD.c, pSD.i
4.20      0.64       1.38 0.99 0.75 0.99 0.75  --     --      --      0.55          ug_dfrq_1, ug_xor2_1 offered 0.75 um
4.20      0.72       1.30 0.91 0.67 0.91 0.67  --     --      --      0.49          ug_dfrq_1, ug_xor2_1 offered 0.67 um
4.20      0.80       1.22 0.83 0.59 0.83 0.59  --     --      --      0.44          ug_dfrq_1, ug_xor2_1 offered 0.59 um
4.20      0.88       1.14 0.75 -- 0.75 --      --     --      --      --            flexcell cannot draw ug_dfrq_1, ug_xor2_1; ug_bufclk_1, ug_mux2_1 offered 0.75 um; no flip-flop for the rail check
4.20      0.96       1.06 0.67 -- 0.67 --      --     --      --      --            flexcell cannot draw ug_dfrq_1, ug_xor2_1; ug_bufclk_1, ug_mux2_1 offered 0.67 um; no flip-flop for the rail check
4.20      1.04       0.98 0.59 -- 0.59 --      --     --      --      --            flexcell cannot draw ug_dfrq_1, ug_xor2_1; ug_bufclk_1, ug_mux2_1 offered 0.59 um; no flip-flop for the rail check
4.20      1.12       0.90 -- -- -- --          --     --      --      --            flexcell cannot draw ug_bufclk_1, ug_dfrq_1, ug_mux2_1, ug_xor2_1; no flip-flop for the rail check
4.62      0.16       2.07 1.68 1.44 1.68 1.44  --     --      --      2.19          DRC at the minimum width: Cnt.b, Cnt.d, Cnt.f, Cnt.g1, Cnt.g2, Cnt.j, LU.a, M1.a, M1.b, pSD.c1
4.62      0.24       1.99 1.60 1.36 1.60 1.36  --     --      --      1.46          DRC at the minimum width: Cnt.b, Cnt.d, Cnt.f, Cnt.g1, Cnt.g2, Cnt.j, CntB.a, CntB.a1, CntB.b2, CntB.d, CntB.f, CntB.h1, CntB.j, LU.a, M1.b, M1.c1, M1.e
4.62      0.32       1.91 1.52 1.28 1.52 1.28  --     --      --      1.09          DRC at the minimum width: Cnt.b, Cnt.d, Cnt.f, Cnt.g1, Cnt.j, CntB.a, CntB.a1, CntB.b2, CntB.d, CntB.f, CntB.h1, CntB.j, LU.a, M1.b, M1.c1, M1.e
4.62      0.40       1.83 1.44 1.20 1.44 1.20  --     --      --      0.88          DRC at the minimum width: Cnt.b, Cnt.d, Cnt.f, Cnt.j, CntB.a, CntB.a1, CntB.b2, CntB.d, CntB.f, CntB.h1, CntB.j, Gat.c, LU.a, M1.c1, pSD.i
4.62      0.48       1.75 1.36 1.12 1.36 1.12  --     --      --      0.73          DRC at the minimum width: Cnt.b, Cnt.d, Cnt.f, Cnt.j, CntB.a, CntB.a1, CntB.b2, CntB.d, CntB.f, CntB.h1, CntB.j, Gat.c, LU.a, M1.c1, pSD.c, pSD.i
4.62      0.56       1.67 1.28 1.04 1.28 1.04  --     --      --      0.63          DRC at the minimum width: Act.c, Cnt.b, Cnt.d, Cnt.f, Cnt.g2, Cnt.j, LU.a, pSD.c, pSD.i
4.62      0.64       1.59 1.20 0.96 1.20 0.96  --     --      --      0.55          DRC at the minimum width: Act.b, Act.c, Cnt.b, Cnt.d, Cnt.f, Cnt.g1, Cnt.g2, Cnt.j, LU.c1, pSD.e, pSD.f, pSD.g, pSD.i
4.62      0.72       1.51 1.12 0.88 1.12 0.88  --     --      --      0.49          DRC at the minimum width: Act.b, Act.c, Cnt.d, Cnt.f, Cnt.g1, Cnt.g2, Cnt.j, LU.c1, pSD.e, pSD.f, pSD.i
4.62      0.80       1.43 1.04 0.80 1.04 0.80  --     --      --      0.44          DRC at the minimum width: Act.b, Cnt.f, Cnt.g1, Cnt.g2, LU.c1, pSD.e, pSD.f, pSD.i
4.62      0.88       1.35 0.96 0.72 0.96 0.72  --     --      --      0.40          ug_dfrq_1, ug_xor2_1 offered 0.72 um
4.62      0.96       1.27 0.88 0.64 0.88 0.64  --     --      --      0.36          ug_dfrq_1, ug_xor2_1 offered 0.64 um
4.62      1.04       1.19 0.80 0.56 0.80 0.56  --     --      --      0.34          ug_dfrq_1, ug_xor2_1 offered 0.56 um
4.62      1.12       1.11 0.72 -- 0.72 --      --     --      --      --            flexcell cannot draw ug_dfrq_1, ug_xor2_1; ug_bufclk_1, ug_mux2_1 offered 0.72 um; no flip-flop for the rail check
5.04      0.16       2.28 1.89 1.65 1.89 1.65  --     --      --      2.19          DRC at the minimum width: Cnt.b, Cnt.d, Cnt.f, Cnt.g1, Cnt.g2, Cnt.j, LU.a, M1.a, M1.b, pSD.c1
5.04      0.24       2.20 1.81 1.57 1.81 1.57  --     --      --      1.46          DRC at the minimum width: Cnt.b, Cnt.d, Cnt.f, Cnt.g1, Cnt.g2, Cnt.j, CntB.a, CntB.a1, CntB.b2, CntB.d, CntB.f, CntB.h1, CntB.j, LU.a, M1.b, M1.c1, M1.e
5.04      0.32       2.12 1.73 1.49 1.73 1.49  --     --      --      1.09          DRC at the minimum width: Cnt.b, Cnt.d, Cnt.f, Cnt.g1, Cnt.j, CntB.a, CntB.a1, CntB.b2, CntB.d, CntB.f, CntB.h1, CntB.j, LU.a, M1.b, M1.c1, M1.e
5.04      0.40       2.04 1.65 1.41 1.65 1.41  --     --      --      0.88          DRC at the minimum width: Cnt.b, Cnt.d, Cnt.f, Cnt.j, CntB.a, CntB.a1, CntB.b2, CntB.d, CntB.f, CntB.h1, CntB.j, Gat.c, LU.a, M1.c1, pSD.i
5.04      0.48       1.96 1.57 1.33 1.57 1.33  --     --      --      0.73          DRC at the minimum width: Cnt.b, Cnt.d, Cnt.f, Cnt.j, CntB.a, CntB.a1, CntB.b2, CntB.d, CntB.f, CntB.h1, CntB.j, Gat.c, LU.a, M1.c1, pSD.c, pSD.i
5.04      0.56       1.88 1.49 1.25 1.49 1.25  --     --      --      0.63          DRC at the minimum width: Act.c, Cnt.b, Cnt.d, Cnt.f, Cnt.g2, Cnt.j, LU.a, pSD.c, pSD.i
5.04      0.64       1.80 1.41 1.17 1.41 1.17  --     --      --      0.55          DRC at the minimum width: Act.b, Act.c, Cnt.b, Cnt.d, Cnt.f, Cnt.g1, Cnt.g2, Cnt.j, LU.c1, pSD.e, pSD.f, pSD.g, pSD.i
5.04      0.72       1.72 1.33 1.09 1.33 1.09  --     --      --      0.49          DRC at the minimum width: Act.b, Act.c, Cnt.d, Cnt.f, Cnt.g1, Cnt.g2, Cnt.j, LU.c1, pSD.e, pSD.f, pSD.i
5.04      0.80       1.64 1.25 1.01 1.25 1.01  --     --      --      0.44          DRC at the minimum width: Act.b, Cnt.f, Cnt.g1, Cnt.g2, LU.c1, pSD.e, pSD.f, pSD.i
5.04      0.88       1.56 1.17 0.93 1.17 0.93  --     --      --      0.40          DRC at the minimum width: Cnt.g1, Gat.d, pSD.d, pSD.e, pSD.f, pSD.j
5.04      0.96       1.48 1.09 0.85 1.09 0.85  --     --      --      0.36          DRC at the minimum width: pSD.d, pSD.d1, pSD.j
5.04      1.04       1.40 1.01 0.77 1.01 0.77  --     --      --      0.34          ug_dfrq_1, ug_xor2_1 offered 0.77 um
5.04      1.12       1.32 0.93 0.69 0.93 0.69  --     --      --      0.31          ug_dfrq_1, ug_xor2_1 offered 0.69 um
5.46      0.16       2.49 2.10 1.86 2.10 1.86  --     --      --      2.19          DRC at the minimum width: Cnt.b, Cnt.d, Cnt.f, Cnt.g1, Cnt.g2, Cnt.j, LU.a, M1.a, M1.b, pSD.c1
5.46      0.24       2.41 2.02 1.78 2.02 1.78  --     --      --      1.46          DRC at the minimum width: Cnt.b, Cnt.d, Cnt.f, Cnt.g1, Cnt.g2, Cnt.j, CntB.a, CntB.a1, CntB.b2, CntB.d, CntB.f, CntB.h1, CntB.j, LU.a, M1.b, M1.c1, M1.e
5.46      0.32       2.33 1.94 1.70 1.94 1.70  --     --      --      1.09          DRC at the minimum width: Cnt.b, Cnt.d, Cnt.f, Cnt.g1, Cnt.j, CntB.a, CntB.a1, CntB.b2, CntB.d, CntB.f, CntB.h1, CntB.j, LU.a, M1.b, M1.c1, M1.e
5.46      0.40       2.25 1.86 1.62 1.86 1.62  --     --      --      0.88          DRC at the minimum width: Cnt.b, Cnt.d, Cnt.f, Cnt.j, CntB.a, CntB.a1, CntB.b2, CntB.d, CntB.f, CntB.h1, CntB.j, Gat.c, LU.a, M1.c1, pSD.i
5.46      0.48       2.17 1.78 1.54 1.78 1.54  --     --      --      0.73          DRC at the minimum width: Cnt.b, Cnt.d, Cnt.f, Cnt.j, CntB.a, CntB.a1, CntB.b2, CntB.d, CntB.f, CntB.h1, CntB.j, Gat.c, LU.a, M1.c1, pSD.c, pSD.i
5.46      0.56       2.09 1.70 1.46 1.70 1.46  --     --      --      0.63          DRC at the minimum width: Act.c, Cnt.b, Cnt.d, Cnt.f, Cnt.g2, Cnt.j, LU.a, pSD.c, pSD.i
5.46      0.64       2.01 1.62 1.38 1.62 1.38  --     --      --      0.55          DRC at the minimum width: Act.b, Act.c, Cnt.b, Cnt.d, Cnt.f, Cnt.g1, Cnt.g2, Cnt.j, LU.c1, NBL.e, pSD.e, pSD.f, pSD.g, pSD.i
5.46      0.72       1.93 1.54 1.30 1.54 1.30  --     --      --      0.49          DRC at the minimum width: Act.b, Act.c, Cnt.d, Cnt.f, Cnt.g1, Cnt.g2, Cnt.j, LU.c1, pSD.e, pSD.f, pSD.i
5.46      0.80       1.85 1.46 1.22 1.46 1.22  --     --      --      0.44          DRC at the minimum width: Act.b, Cnt.f, Cnt.g1, Cnt.g2, LU.c1, pSD.e, pSD.f, pSD.i
5.46      0.88       1.77 1.38 1.14 1.38 1.14  --     --      --      0.40          DRC at the minimum width: Cnt.g1, Gat.d, pSD.d, pSD.e, pSD.f, pSD.j
5.46      0.96       1.69 1.30 1.06 1.30 1.06  --     --      --      0.36          DRC at the minimum width: pSD.d, pSD.d1, pSD.j
5.46      1.04       1.61 1.22 0.98 1.22 0.98  --     --      --      0.34          DRC at the minimum width: pSD.j
5.46      1.12       1.53 1.14 0.90 1.14 0.90  1.089  0.846*  1.527*  0.31          chosen
========  =========  ========================  =====  ======  ======  ============  ==============================================================================================================================================================

The chosen canvas is a 5.46 um row with 1.12 um rails, the best-balanced passing canvas, because no passing canvas balances both INV and NAND2.

Areas on the chosen canvas, from the drawn width and the row height, beside the kit cells' areas from the kit's LEF:

==============  ==========  ==============  ==========  =====
cell            area (um2)  kit cell        area (um2)  ratio
==============  ==========  ==============  ==========  =====
ug_inv_1             7.862  sg13g2_inv_1         5.443   1.44
ug_bufclk_1         10.483  sg13g2_buf_1         7.258   1.44
ug_dfrq_1           52.416  sg13g2_dfrbp_1      52.618   1.00
ug_mux2_1           20.966  sg13g2_mux2_1       18.144   1.16
ug_xor2_1           20.966  sg13g2_xor2_1       14.515   1.44
==============  ==========  ==============  ==========  =====
