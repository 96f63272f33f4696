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

The two runs differ only in documents. In the 2-core run the unit tests took 1 s.
signoff ran its checks in parallel, and the longest were abutment (24 s), drc (14 s)
and logic (13 s), as its log reports them. The set-up of the virtual environment
and ``dl gen`` were not timed apart.
