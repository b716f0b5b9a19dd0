Soft block layout
=================

ug_frame_soft is the telemetry frame (8-bit PISO, 8-bit SIPO and PRBS7) synthesised onto ugvale cells by ``make soft-synth``, then placed and routed by OpenROAD flow scripts.
``make soft-block`` hands that netlist to the flow through ``SYNTH_NETLIST_FILES``, so the flow's own synthesis is skipped, and runs it to a routed odb and GDS at a 10 MHz clock in build/soft/flow.
It then counts the cells of the final odb and times the routed netlist with its extracted parasitics in OpenSTA at tt and at ss.
``make check`` runs it ahead of ``signoff``, whose routed check takes the final odb and GDS as the library's ``[routed]`` block and runs the kit's DRC and LVS on them.
The flow's own ``make lvs`` fails as installed and is never called.

Platform
--------

The platform is written at run time under build/soft/platform by ugvale.soft.platform and is never committed.
Its config.mk includes the stock ihp-sg13g2 config.mk and then sets what differs, four scripts are our own, and every other file is a link to the stock platform.
The writer stops when any view of the ten row cells is missing, fill cells and the end cap included.

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - PLACE_SITE
     - ugvale_site (0.48 x 4.62 um), from build/lef/ugvale_site.lef
   * - SC_LEF, ADDITIONAL_LEFS, GDS_FILES
     - the site LEF, then the LEF and GDS of the ten row cells in build/
   * - LIB_FILES
     - build/lib/ugvale_tt.lib
   * - FILL_CELLS
     - ug_fill_4, ug_fill_2, ug_fill_1
   * - DONT_USE_CELLS
     - ug_tap, ug_endcap and the three fill cells
   * - CTS_BUF_LIST, MIN_BUF_CELL_AND_PORTS, ABC_DRIVER_CELL
     - ug_bufclk_1
   * - SKIP_REPAIR_TIE_FANOUT
     - 1, since no tie cell exists yet
   * - PWR_NETS_VOLTAGES
     - VDD 0.65
   * - pdn.tcl
     - the stock grid with Metal1 followpins of 0.52 um at 9.24 um (two rows), without the TopMetal straps
   * - make_tracks.tcl
     - Metal1 to Metal5 with horizontal tracks every 0.42 um from 0.21 um and vertical tracks every 0.48 um from 0.24 um, TopMetal tracks as stock
   * - tapcell.tcl
     - ``cut_rows -endcap_master ug_endcap``, then ``tapcell -distance 31.68 -tapcell_master ug_tap -endcap_master ug_endcap``

The stock straps on TopMetal1 and TopMetal2 have a 75.6 um pitch, which does not fit this core, so the followpins run out to the stock core ring and join it there.
The track offsets put a track in the middle of every site and every 0.42 um slot of the row, so flexcell's full-height Metal1 pin columns lie within 0.05 um of a vertical track.
The installed flow reads ``CTS_BUF_LIST`` and not ``CTS_BUF_CELL``, so only the former is set.

The design settings are ``CORE_UTILIZATION = 40``, ``PLACE_DENSITY = 0.60`` and ``OR_SEED = 7``.
``NUM_CORES`` is the number of cores that the process may use (``os.sched_getaffinity``).
The pin placer is kept off the left and right edges, because the grid's via stacks at the ends of the followpins sit there and a first run left four Metal3 spacing errors between them and pins that the router could not clear.

Taps
----

Each P+ Activ in an NWell and each N+ Activ in the substrate must lie within 20 um of a tie of its own well (LU.a and LU.b, ``tap_distance_um`` of the row canvas).
Rows alternate N and FS, so every inner row shares its NWell with one neighbour and its substrate with the other, and only the outer wells of the first and last rows are unshared.

tapcell's ``-distance d`` is a checkerboard distance.
It puts ug_tap every d in the first and last rows, and every 2d in the inner rows, starting at d in even rows and at 2d in odd rows, each position rounded down to the site.
A tap that would cross the row's end is left out.
With ``-endcap_master`` it also puts ug_endcap at both ends of every row, flipped at the right end, so the routed block holds every row cell.
Unit tests run tapcell on an 8-row floorplan and check the tap positions and the end caps.

ug_endcap carries ug_tap's two ties, so every row has a tie of each well at its start and at its end.
Between a row and the row that shares its well, the taps of the two rows fall every d.
The longest stretch between two ties therefore lies before the end cap at a row's right end, where the end cap may start just short of where the next tap would have ended, and it is d + 0.66 um long from tie to tie.
ugvale.soft.platform slides every Activ box of the five logic cells from their GDS along that stretch, keeping it off the tap and the end cap by its inset from the nearer cell edge because a cell may be mirrored.
It measures the farthest portion of the box to the nearer of the two ties, each taken in its own row or mirrored into the partner row across the shared rail, whichever is farther.
The whole box is held to one tie, which is stricter than the rule.
The largest d on the site grid that keeps every such distance within 20 um is 31.68 um (66 sites).
The farthest diffusion is then 19.95 um from a tie (ug_dfrq_1's 7.49 um N+ Activ in the substrate), and one site more gives 20.19 um.
Without the end caps the ends of the rows set the bound, and the same cells allowed only 19.2 um.
This is a bound from the cells' geometry and not a measurement of the placed block, and the kit's DRC on the routed block is the check.

Results
-------

The figures below come from ``make soft-block`` at commit de3376b, run under ``taskset -c 0-1`` so that the flow had two cores, where the whole target took 161 s beside other jobs.
A run at commit 7aa07e8 with the end caps and the earlier distance of 19.2 um placed 14 taps and 318 instances, and its routed check passed as well.

.. list-table::
   :header-rows: 1

   * - cell
     - instances
   * - ug_dfrq_1
     - 23
   * - ug_mux2_1
     - 15
   * - ug_xor2_1
     - 1
   * - ug_inv_1
     - 4
   * - ug_bufclk_1
     - 37
   * - ug_tap
     - 7
   * - ug_endcap
     - 24
   * - ug_fill_4
     - 134
   * - ug_fill_2
     - 32
   * - ug_fill_1
     - 30
   * - all
     - 307

The synthesised netlist holds one ug_bufclk_1, at the clock root.
The flow removes it at the floorplan and adds its own: 22 port buffers, 3 clock-tree buffers and one dummy clock load from CTS, and 11 buffers that repair slew, capacitance and long wires during placement (the reset net among them).
The last figure is what is left of the 37 after the others, as the flow's logs give them.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - core area
     - 3193.34 um²
   * - die area, with the core ring
     - 8623.91 um²
   * - cell area, taps and end caps included and fill cells left out
     - 1796.26 um²
   * - utilisation of the core
     - 56.3%

.. list-table::
   :header-rows: 1

   * - figure at 10 MHz
     - tt
     - ss
   * - worst setup slack
     - 73.52 ns
     - 28.35 ns
   * - worst hold slack
     - 1.67 ns
     - -1.48 ns
   * - worst setup slack, register to register
     - 91.89 ns
     - 33.83 ns
   * - worst hold slack, register to register
     - 1.67 ns
     - 13.72 ns
   * - largest slew at a flip-flop's CLK
     - 1.84 ns
     - 13.53 ns
   * - slew violations
     - 0
     - 0
   * - capacitance violations
     - 2
     - 2

On this block, ``signoff run signoff/ugvale.toml --only routed`` found every row cell used as now drawn, ug_endcap among them, no violation in the kit's DRC, and 992 matching devices in LVS (LU.a and LU.b among the rules run).

``make soft-routed-sim`` runs the gate-level simulation of ``make soft-sim`` on the routed netlist (6_final.v) with the cells' specify delays, after ``make soft-block`` in ``make check``.
In the CI run on a clean clone at 8658498 it matched the PRBS reference over 134 bits and the PISO and SIPO bytes at every sample.

Violations left
---------------

- The clock tree has one root ug_bufclk_1 and two leaf ug_bufclk_1, which drive 12 and 11 flip-flops.
  The leaves load 0.06 pF each against their 0.04 pF limit, which are the two capacitance violations at both corners.
  Their slew reaches 1.84 ns at tt, inside the tt slew index that ends at 2.5 ns, and 13.53 ns at ss, inside the ss index that ends at 20 ns.
  On the block placed at commit 7c94619, ``clock_tree_synthesis`` with ``-sink_clustering_size 6 -sink_clustering_max_diameter 60``, with ``-sink_clustering_levels 1``, with ``-num_static_layers 1`` and with ``-sink_buffer_max_cap_derate 0.5`` gave the same tree, so the violations stay.
- Hold at ss fails by 1.48 ns.
  At commit 7c94619 it failed by 3.27 ns on paths from input ports (SIPO_SI to a SIPO flip-flop's D, and RESET_B's removal check), where the constraints give every input 20 ns after the clock at all corners, and at ss the clock reached the flip-flops 17.3 ns late and their hold time was 10.7 ns.
  The paths of the present run were not traced again.
  The flow repairs hold at tt only, where it is met.
  Register-to-register hold is met at ss.
- On the Liberty of the driver edge (``make soft-block`` in the CI run at e6f824b) hold at ss fails by 5.96 ns, register-to-register hold at ss is met by 20.13 ns, the worst setup slack at ss is 7.59 ns and the two capacitance violations remain.
  The clock's slew at a flip-flop's CLK is 1.90 ns at tt and 13.98 ns at ss, inside the indices that now end at 3.5 ns and 48 ns.

Only tt is known to the flow, so its own timing repair never sees ss.
The block's antennas, density and timing are not judged by the routed check.
