CI and its time
===============

CI runs ``bash .ci/run`` on a fresh clone. It checks that Magic, Netgen, KLayout,
ngspice and signoff are on ``PATH`` and that ``PDK_ROOT`` is set, then runs
``make test``. That target makes the virtual environment, runs the unit tests,
generates every cell and runs ``signoff run signoff/dual-latch.toml`` whole. CI fails
when any of these fails, and passes on SIGNOFF OPEN only while every failing item
is in signoff/pending.

.. list-table:: Whole CI run on a fresh clone with an empty HOME
   :header-rows: 1

   * - Machine
     - Wall time
     - Commit
   * - this machine under ``taskset -c 0,1`` (2 cores)
     - 4 min 47 s
     - 8729c3c
   * - this machine, 8 cores
     - 4 min 14 s
     - c4a9d69

``make test`` prints the time of each step as it ends. In that run they were:

.. list-table:: Steps on 2 cores
   :header-rows: 1

   * - Step
     - Time
   * - unit tests
     - 3 s
   * - ``dl gen``
     - 1 s
   * - ``dl char``, both corners side by side
     - 77 s
   * - energy cross-check
     - 6 s
   * - ``signoff run``, with the toggle and period benches at both corners
     - 134 s
   * - virtual environment, ``make block`` and the stand-in for the kit rows
     - 66 s together, the rest of the run, not timed apart

The first runs of the project, with only the drawn checks, took 44 s on 2 cores
(commit 5b7ceec). The plan's budget is 60 minutes on 2 cores.
