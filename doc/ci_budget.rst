CI budget
=========

A CI run installs the project, runs the unit tests, builds every view and runs
``signoff run signoff/odrac.toml`` whole. Every stage writes its time to
build/ci_times.txt, which CI prints. The specification allows 60 minutes for a
run and the machine allows 120.

1 Stages
--------

The next table sets the budget of each stage beside the time measured on the
library as it stands (tap_1, fill_1, dly2_1 and cms_rx_1). The 8-core column is
the clean-clone run of ``.ci/run`` on commit 5a8f9dc. The 2-core column is
the same command pinned with ``taskset -c 0,1`` on commit 0838ac0, which
changed no cell. Stages that do not exist yet are marked as such.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 22

   * - stage
     - budget, 8 cores
     - measured, 8 cores
     - budget, 2 cores
     - measured, 2 cores
     - note
   * - install (apt, venv)
     - 4 min
     - 48 s
     - 4 min
     - not run
     - a venv built from requirements.txt
   * - unit tests
     - 2 min
     - 10 s
     - 3 min
     - 12 s
     - pytest, one process
   * - layout, LEF and pin access
     - 1 min
     - 7 s
     - 2 min
     - 4 s (layout and LEF only)
     - four cells
   * - extraction and characterisation
     - 4 min
     - not built
     - 12 min
     - not built
     -
   * - block flow
     - 3 min
     - not built
     - 6 min
     - not built
     -
   * - signoff drc to routed
     - 8 min
     - 41 s
     - 20 min
     - 55 s
     - sum of drc, abutment, lvs, pex, lef and original alone (section 2)
   * - signoff logic, liberty, arcs
     - 6 min
     - not built
     - 18 min
     - not built
     - no Liberty yet
   * - signoff spec benches
     - 8 min
     - not built
     - 25 min
     - not built
     -
   * - signoff faults
     - 4 min
     - not built
     - 10 min
     - not built
     -
   * - whole ``signoff run``
     -
     - 15 s to 19 s
     -
     - 43 s
     - checks run side by side
   * - total
     - 40 min
     - 84 s
     - 100 min
     - not run
     -

2 Sign-off checks alone
-----------------------

Each check was run alone once with ``signoff run signoff/odrac.toml --only
CHECK`` on commit 0838ac0, on 8 cores and pinned to 2 cores. Each time includes
about 1.3 s that every signoff run spends reading the configuration.

=========  ==============  ==============  ==========================================
check      8 cores         2 cores         what it ran on
=========  ==============  ==============  ==========================================
lock       1.3 s           1.5 s           the locked limits file
drc        16.4 s          22.3 s          four cells, each between taps
abutment   17.1 s          23.8 s          36 junctions in 10 rows
lvs        2.5 s           2.9 s           four cells
pex        2.3 s           3.1 s           four cells, parasitics "c"
lef        1.4 s           1.6 s           four cells and the site
original   1.4 s           1.5 s           two cells with devices
rebuilt    1.5 s           1.4 s           five LEF files
=========  ==============  ==============  ==========================================

The checks logic, liberty, arcs, spec and routed only reported their missing
inputs (about 1.3 s each), so their times say nothing yet. They are measured
again when the Liberty files, the benches and the block exist.
