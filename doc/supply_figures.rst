.. Written by ugvale explore (make explore) at revision e267d20, do not edit

Sweep figures
-------------

These figures come from one run of ``make explore`` at revision e267d20, 1815 ngspice runs in 1129 s on 8 cores.
Energy and delay are the worst over inputs and edges at tt and 25 °C with the sweep sizes and L = 0.13 um.
The path columns are the register path at the ss process and 0.9 times the grid point.

.. list-table::
   :header-rows: 1

   * - VDD (V)
     - INV energy (fJ)
     - INV delay
     - NAND2 energy (fJ)
     - NAND2 delay
     - NOR2 energy (fJ)
     - NOR2 delay
     - path ss -40 °C
     - path ss 125 °C
   * - 1.20
     - 26.7
     - 49.1 ps
     - 42.7
     - 82.1 ps
     - 45.9
     - 91.3 ps
     - 658 ps
     - 642 ps
   * - 1.15
     - 24.4
     - 53 ps
     - 39.1
     - 88.4 ps
     - 42
     - 99.2 ps
     - 761 ps
     - 717 ps
   * - 1.10
     - 22.2
     - 57.6 ps
     - 35.6
     - 95.9 ps
     - 38.2
     - 108 ps
     - 905 ps
     - 811 ps
   * - 1.05
     - 20.2
     - 63.3 ps
     - 32.2
     - 105 ps
     - 34.6
     - 120 ps
     - 1.08 ns
     - 925 ps
   * - 1.00
     - 18.2
     - 70.4 ps
     - 29
     - 117 ps
     - 31.2
     - 134 ps
     - 1.34 ns
     - 1.08 ns
   * - 0.95
     - 16.3
     - 79.5 ps
     - 26
     - 131 ps
     - 27.9
     - 152 ps
     - 1.71 ns
     - 1.28 ns
   * - 0.90
     - 14.5
     - 91.4 ps
     - 23.1
     - 150 ps
     - 24.9
     - 175 ps
     - 2.25 ns
     - 1.55 ns
   * - 0.85
     - 12.9
     - 107 ps
     - 20.4
     - 176 ps
     - 22
     - 206 ps
     - 3.13 ns
     - 1.93 ns
   * - 0.80
     - 11.3
     - 130 ps
     - 17.9
     - 211 ps
     - 19.3
     - 250 ps
     - 4.67 ns
     - 2.48 ns
   * - 0.75
     - 9.85
     - 161 ps
     - 15.6
     - 262 ps
     - 16.8
     - 312 ps
     - 7.63 ns
     - 3.31 ns
   * - 0.70
     - 8.49
     - 210 ps
     - 13.4
     - 339 ps
     - 14.4
     - 406 ps
     - 14.2 ns
     - 4.68 ns
   * - 0.65
     - 7.23
     - 287 ps
     - 11.4
     - 475 ps
     - 12.3
     - 559 ps
     - 32.2 ns
     - 7 ns
   * - 0.60
     - 6.09
     - 431 ps
     - 9.61
     - 725 ps
     - 10.3
     - 827 ps
     - 94.5 ns
     - 11.4 ns
   * - 0.55
     - 5.04
     - 714 ps
     - 7.95
     - 1.22 ns
     - 8.52
     - 1.36 ns
     - 369 ns
     - 20.5 ns
   * - 0.50
     - 4.11
     - 1.35 ns
     - 6.46
     - 2.38 ns
     - 6.94
     - 2.56 ns
     - 1.69 us
     - 40.8 ns
   * - 0.45
     - 3.28
     - 3.09 ns
     - 5.17
     - 5.61 ns
     - 5.53
     - 5.8 ns
     - 8.16 us
     - 89.6 ns
   * - 0.40
     - 2.57
     - 8.78 ns
     - 4.05
     - 16.1 ns
     - 4.33
     - 16 ns
     - 39.3 us
     - 209 ns
   * - 0.35
     - 1.95
     - 29.4 ns
     - 3.1
     - 53.1 ns
     - 3.3
     - 53.3 ns
     - 186 us
     - 495 ns
   * - 0.30
     - 1.43
     - 105 ns
     - 2.29
     - 183 ns
     - 2.43
     - 194 ns
     - 852 us
     - 1.18 us
   * - 0.25
     - 0.992
     - 379 ns
     - 1.6
     - 632 ns
     - 1.69
     - 718 ns
     - 3.8 ms
     - 2.8 us
   * - 0.20
     - 0.633
     - 1.38 us
     - 1.03
     - 2.14 us
     - 1.07
     - 2.74 us
     - 16.7 ms
     - 7.5 us

The functional floor is 0.20 V.
At 0.15 V (ss, 0.135 V, -40 °C) INV stops: a_fall: output settled at 0.014 V, more than 10% from its rail.
At 0.10 V (ss, 0.090 V, -40 °C) NAND2 stops: a_fall: output settled at 0.046 V, more than 10% from its rail.
At 0.15 V (ss, 0.135 V, -40 °C) NOR2 stops: a_fall: output settled at 0.035 V, more than 10% from its rail.
At 0.10 V (ss, 0.090 V, 125 °C) INV stops: a_fall: output settled at 0.024 V, more than 10% from its rail.
At 0.15 V (ss, 0.135 V, 125 °C) NAND2 stops: a_fall: output settled at 0.016 V, more than 10% from its rail.
At 0.15 V (ss, 0.135 V, 125 °C) NOR2 stops: a_fall: output settled at 0.016 V, more than 10% from its rail.

V_C is 0.65 V, chosen by the sweep.

Gate length
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - L (um)
     - INV energy (fJ)
     - INV delay
     - NAND2 energy (fJ)
     - NAND2 delay
     - NOR2 energy (fJ)
     - NOR2 delay
     - energy-delay against 0.13 um
     - path at ss
   * - 0.13
     - 7.23
     - 287 ps
     - 11.4
     - 475 ps
     - 12.3
     - 559 ps
     - 1.000
     - 32.2 ns
   * - 0.15
     - 7.69
     - 329 ps
     - 12.1
     - 532 ps
     - 13.1
     - 637 ps
     - 1.208
     - 21.4 ns
   * - 0.18
     - 8.41
     - 394 ps
     - 13.2
     - 640 ps
     - 14.4
     - 762 ps
     - 1.585
     - 16 ns
   * - 0.20
     - 8.9
     - 441 ps
     - 13.9
     - 717 ps
     - 15.3
     - 854 ps
     - 1.879
     - 14.6 ns
   * - 0.23
     - 9.64
     - 519 ps
     - 15.1
     - 841 ps
     - 16.6
     - 1.01 ns
     - 2.393
     - 13.8 ns
   * - 0.26
     - 10.4
     - 603 ps
     - 16.2
     - 977 ps
     - 17.9
     - 1.17 ns
     - 3.000
     - 13.2 ns

The chosen length is 0.13 um.

Width searches
~~~~~~~~~~~~~~

INV
^^^

Rooms from ug_bufclk_1, ug_dfrq_1, ug_inv_1, ug_mux2_1, ug_xor2_1: NMOS 1.08 um, PMOS 1.08 um, two fingers not allowed.
The pair balanced after 3 steps.

.. list-table::
   :header-rows: 1

   * - step
     - NMOS (um)
     - PMOS (um)
     - fingers
     - rise
     - fall
     - rise over fall
     - note
   * - 1
     - 0.780
     - 0.780
     - 1
     - 316 ps
     - 277 ps
     - 1.141
     - 
   * - 2
     - 0.780
     - 0.830
     - 1
     - 309 ps
     - 277 ps
     - 1.114
     - 
   * - 3
     - 0.780
     - 0.880
     - 1
     - 303 ps
     - 279 ps
     - 1.089
     - 

NAND2
^^^^^

Rooms from ug_dfrq_1, ug_mux2_1, ug_xor2_1: NMOS 1.08 um, PMOS 1.08 um, two fingers not allowed.
The pair balanced after 4 steps.

.. list-table::
   :header-rows: 1

   * - step
     - NMOS (um)
     - PMOS (um)
     - fingers
     - rise
     - fall
     - rise over fall
     - note
   * - 1
     - 0.780
     - 0.780
     - 1
     - 446 ps
     - 550 ps
     - 0.810
     - rise faster than fall, so the NMOS steps up
   * - 2
     - 0.860
     - 0.780
     - 1
     - 451 ps
     - 533 ps
     - 0.846
     - rise faster than fall, so the NMOS steps up
   * - 3
     - 0.945
     - 0.780
     - 1
     - 459 ps
     - 519 ps
     - 0.884
     - rise faster than fall, so the NMOS steps up
   * - 4
     - 1.040
     - 0.780
     - 1
     - 469 ps
     - 508 ps
     - 0.925
     - 

NOR2
^^^^

Rooms from ug_dfrq_1, ug_mux2_1, ug_xor2_1: NMOS 1.08 um, PMOS 1.08 um, two fingers not allowed.
The search stopped at the edge of the drawable set (the NMOS left the drawable set at 1.145 um).

.. list-table::
   :header-rows: 1

   * - step
     - NMOS (um)
     - PMOS (um)
     - fingers
     - rise
     - fall
     - rise over fall
     - note
   * - 1
     - 0.780
     - 0.780
     - 1
     - 720 ps
     - 454 ps
     - 1.587
     - 
   * - 2
     - 0.780
     - 0.830
     - 1
     - 701 ps
     - 450 ps
     - 1.557
     - 
   * - 3
     - 0.780
     - 0.880
     - 1
     - 684 ps
     - 448 ps
     - 1.527
     - 
   * - 4
     - 0.780
     - 0.930
     - 1
     - 669 ps
     - 447 ps
     - 1.498
     - 
   * - 5
     - 0.780
     - 0.980
     - 1
     - 656 ps
     - 446 ps
     - 1.471
     - 
   * - 6
     - 0.780
     - 1.030
     - 1
     - 644 ps
     - 446 ps
     - 1.445
     - 
   * - 7
     - 0.780
     - 1.080
     - 1
     - 634 ps
     - 446 ps
     - 1.421
     - PMOS at its bound, so the NMOS steps up
   * - 8
     - 0.860
     - 0.780
     - 1
     - 750 ps
     - 456 ps
     - 1.646
     - 
   * - 9
     - 0.860
     - 0.830
     - 1
     - 727 ps
     - 451 ps
     - 1.613
     - 
   * - 10
     - 0.860
     - 0.880
     - 1
     - 708 ps
     - 447 ps
     - 1.583
     - 
   * - 11
     - 0.860
     - 0.930
     - 1
     - 691 ps
     - 444 ps
     - 1.556
     - 
   * - 12
     - 0.860
     - 0.980
     - 1
     - 677 ps
     - 443 ps
     - 1.529
     - 
   * - 13
     - 0.860
     - 1.030
     - 1
     - 663 ps
     - 441 ps
     - 1.503
     - 
   * - 14
     - 0.860
     - 1.080
     - 1
     - 652 ps
     - 441 ps
     - 1.478
     - PMOS at its bound, so the NMOS steps up
   * - 15
     - 0.945
     - 0.780
     - 1
     - 781 ps
     - 459 ps
     - 1.702
     - 
   * - 16
     - 0.945
     - 0.830
     - 1
     - 757 ps
     - 453 ps
     - 1.670
     - 
   * - 17
     - 0.945
     - 0.880
     - 1
     - 735 ps
     - 448 ps
     - 1.639
     - 
   * - 18
     - 0.945
     - 0.930
     - 1
     - 716 ps
     - 445 ps
     - 1.610
     - 
   * - 19
     - 0.945
     - 0.980
     - 1
     - 699 ps
     - 442 ps
     - 1.584
     - 
   * - 20
     - 0.945
     - 1.030
     - 1
     - 685 ps
     - 439 ps
     - 1.559
     - 
   * - 21
     - 0.945
     - 1.080
     - 1
     - 672 ps
     - 438 ps
     - 1.535
     - PMOS at its bound, so the NMOS steps up
   * - 22
     - 1.040
     - 0.780
     - 1
     - 817 ps
     - 464 ps
     - 1.759
     - 
   * - 23
     - 1.040
     - 0.830
     - 1
     - 790 ps
     - 457 ps
     - 1.727
     - 
   * - 24
     - 1.040
     - 0.880
     - 1
     - 766 ps
     - 451 ps
     - 1.696
     - 
   * - 25
     - 1.040
     - 0.930
     - 1
     - 745 ps
     - 447 ps
     - 1.667
     - 
   * - 26
     - 1.040
     - 0.980
     - 1
     - 726 ps
     - 443 ps
     - 1.640
     - 
   * - 27
     - 1.040
     - 1.030
     - 1
     - 709 ps
     - 439 ps
     - 1.614
     - 
   * - 28
     - 1.040
     - 1.080
     - 1
     - 694 ps
     - 437 ps
     - 1.591
     - PMOS at its bound, so the NMOS steps up

Chosen values
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - test circuit
     - NMOS (um)
     - PMOS (um)
     - fingers
     - rise over fall
     - search
   * - INV
     - 0.780
     - 0.880
     - 1
     - 1.089
     - balanced
   * - NAND2
     - 1.040
     - 0.780
     - 1
     - 0.924
     - balanced
   * - NOR2
     - 0.780
     - 1.080
     - 1
     - 1.421
     - bound

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply (V)
     - temperature (°C)
   * - tt
     - tt
     - 0.650
     - 25
   * - ss
     - ss
     - 0.585
     - -40
   * - ff
     - ff
     - 0.715
     - 125

Register path at V_C and the chosen length, by which the corner temperatures were chosen:

.. list-table::
   :header-rows: 1

   * - corner
     - path (ns)
   * - ss_m40C
     - 32.2
   * - ss_125C
     - 7
   * - ff_m40C
     - 1.6
   * - ff_125C
     - 1.07

