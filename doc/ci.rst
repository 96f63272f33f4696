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
   * - this machine, 8 cores
     - 34 s
     - 28d81b0
   * - the same, under ``taskset -c 0,1``
     - 44 s
     - 5b7ceec

The two runs differ only in documents. Of the 44 s on 2 cores, the virtual
environment and the unit tests take about 15 s, ``dl gen`` about 2 s and
``signoff run`` about 27 s, most of it the drc and abutment checks.
