CI budget
=========

A CI run installs the project, runs the unit tests, builds every view and runs
``signoff run`` whole on signoff/odrac.toml and on signoff/primitives.toml. Every stage writes its time to
build/ci_times.txt, which CI prints. The specification allows 60 minutes for a
run and the machine allows 120.

1 Stages
--------

The next table sets the budget of each stage beside the time measured on the
library as it stands (tap_1, fill_1, dly2_1, cms_rx_1, cms_wtx_1, cms_otx_1
and dlyp4_1, and the 24 primitive instances). The 8-core column is the
clean-clone run of ``.ci/run`` on commit e906d8a. The 2-core column is the
same command pinned with ``taskset -c 0,1`` on commit ba2e60f, which changed
only the reasons in signoff/pending. Stages that do not exist yet are marked as
such.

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
     - 22 s
     - 4 min
     - 23 s
     - the venv is built from requirements.txt
   * - unit tests
     - 2 min
     - 6 s
     - 3 min
     - 7 s
     - pytest, one process
   * - layout, LEF and pin access
     - 1 min
     - 7 s
     - 2 min
     - 6 s
     - seven cells, three of them routed on the grid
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
     - 13 s
     - 20 min
     - 21 s
     - the whole ``signoff run signoff/odrac.toml``, checks side by side
   * - primitive instances
     - in the line above
     - 11 s
     - in the line above
     - 14 s
     - 24 layouts drawn in 3 s, then ``signoff run signoff/primitives.toml``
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
   * - total
     - 40 min
     - 64 s
     - 100 min
     - 73 s
     -

The primitive instances share the budget of the drawn checks. At 11 s for 24
layouts they take about 2% of it, so the set can grow if a new parameter case
needs an instance.

2 Sign-off checks alone
-----------------------

Each check was run alone once with ``signoff run signoff/odrac.toml --only
CHECK`` on commit e906d8a, on 8 cores and pinned to 2 cores. Each time includes
the time signoff spends reading the configuration.

=========  ==============  ==============  ==========================================
check      8 cores         2 cores         what it ran on
=========  ==============  ==============  ==========================================
lock       0.6 s           0.6 s           the locked limits file
drc        7.1 s           8.7 s           seven cells, each between taps
abutment   13.1 s          12.6 s          every pair and flip in rows
lvs        1.1 s           2.2 s           seven cells
pex        1.4 s           2.1 s           seven cells, parasitics "c"
lef        0.7 s           0.7 s           seven cells and the site
original   0.9 s           0.9 s           five cells with devices
rebuilt    0.6 s           0.7 s           eight LEF files
=========  ==============  ==============  ==========================================

On 8 cores, drc of the 24 primitive instances alone took 8.3 s and lvs 1.2 s.
The checks logic, liberty, arcs, spec and routed only reported their missing
inputs, so their times say nothing yet. They are measured again when the
Liberty files, the benches and the block exist.
