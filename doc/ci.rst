CI and its time
===============

CI runs ``bash .ci/run`` on a fresh clone. It checks that Magic, Netgen, KLayout,
ngspice and signoff are on ``PATH`` and that ``PDK_ROOT`` is set, then runs
``make test``. That target makes the virtual environment, runs the unit tests,
generates every cell, characterises them, runs the energy cross-check, places and
routes the block, runs ``signoff run signoff/dual-latch.toml`` whole and runs the
toggle bench on the schematics (``make schematic``). CI fails when any of these
fails, and passes on SIGNOFF OPEN only while every failing item is in
signoff/pending.

.. list-table:: Whole CI runs on a fresh clone with an empty HOME
   :header-rows: 1

   * - Machine
     - Wall time
     - Commit
   * - this machine, 8 cores, three cells characterised, DIV23_X1 drawn, the chain
       bench
     - 23 min 8 s
     - 924cf78
   * - this machine under ``taskset -c 0,1`` (2 cores), three cells
     - 14 min 39 s
     - c973ddf
   * - this machine under ``taskset -c 0,1`` (2 cores), one cell
     - 13 min 0 s
     - 4cf3034
   * - this machine under ``taskset -c 0,1`` (2 cores), one cell
     - 19 min 44 s
     - 109f6ef
   * - this machine, 8 cores, one cell
     - 13 min 31 s
     - ede1bc3

Other simulations ran on the machine's other cores during the four older runs and
were not all kept off the pinned cores, so their times are upper bounds; the run of
924cf78 had the machine to itself, and in it ``dl char`` took 422 s and ``signoff
run`` 683 s. ``make test``
prints the time of each step as it ends. In the 2-core run of c973ddf, with
DIV2S_X1, DIV2SR_X1 and DIV2T_X1, they were:

.. list-table:: Steps on 2 cores, commit c973ddf
   :header-rows: 1

   * - Step
     - Time
   * - unit tests, with the toggle deck run on stand-in cells
     - 19 s
   * - ``dl gen``
     - 1 s
   * - ``dl char``, both corners side by side
     - 317 s
   * - energy cross-check, two points at each corner
     - 18 s
   * - ``make block`` (synth 3 s, floorplan 5 s, place 6 s, cts 6 s, route 10 s,
       finish 9 s, then the row and min_period checks)
     - about 1 min
   * - ``signoff run``, with the toggle and period benches at both corners
     - 269 s
   * - ``make schematic``, the three toggle benches on the schematics at both corners
     - 206 s

The toggle bench tog_div2s_x1 measures DIV2S_X1 and the kit flop in one ngspice
run a corner, so each of its transient runs simulates all three setups. It and the
clock stops of tog_div2t_x1 are the longest parts of ``signoff run``. The plan's
budget is 60 minutes on 2 cores.
