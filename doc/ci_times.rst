CI stage times
==============

The figures below come from two runs of ``.ci/run`` on clean clones of commit 1b21343, each with an empty HOME.
The first ran on all 8 cores of the machine, the second under ``taskset -c 0,1``.
Each budget is the architecture's row for that stage on 8 cores.

.. list-table::
   :header-rows: 1

   * - stage
     - runs
     - 8 cores (s)
     - 2 cores (s)
     - budget on 8 cores
   * - install
     - 1 environment
     - 41.9
     - 36.3
     - 3 min
   * - tests
     - pytest
     - 4.2
     - 3.4
     - 2 min
   * - cells
     - 2 cells
     - 6.3
     - 6.9
     - 3 min (cells and extraction)
   * - signoff
     - 1 configuration
     - 12.3
     - 24.3
     - 16 min (all configurations)

The whole run took about 65 s on 8 cores and 71 s on 2, so the 2-core time is far inside the 60-minute limit for now.
Install is mostly the download of the pinned Python packages, which varies with the registry rather than the cores.
No stage of the skeleton runs ngspice itself yet (``signoff`` runs its own logic simulations), so no ngspice run count is given.
