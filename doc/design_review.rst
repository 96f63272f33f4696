Design review
=============

The document "Design review of the plan" lists the cases that were found in the
plan and the specification before any design work, with the fix of each. The table
keeps each finding, its fix, and the test or run that covers it. Where the part is not built yet, the last column
names the step of the plan that brings the cover, and signoff/pending lists it.

.. list-table:: Findings on the plan
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - CML clock placed one gate-source voltage below the data levels. At ss the stack
       carries 5.6 uA of 400 uA and the swing is 4 mV.
     - high
     - The clock levels equal the data levels (VDD and VDD - 0.3 V), so Q and Q_N of
       one block drive the next block's clock directly.
     - Not built yet (step 10). A DC run at ss before layout, and the rows cml_*_swing
       and cml_*_tail_vds.
   * - 2
     - CML swing at ss falls to about 200 mV with IBIAS referred to VDD and the stack
       short of headroom.
     - high
     - IBIAS from a fixed reference across an rppd resistor. Pairs at 50 uA/um or less,
       sized at ss first, with a tail drain-source voltage of 0.12 V or more.
     - Not built yet (step 10). ``signoff sim --schematic`` of cml_ka and cml_nka at ss
       before layout, and the rows cml_*_swing and cml_*_tail_vds.
   * - 3
     - A correct DIV2CML_KA would swing 350 mV, over the 345 mV limit, and the step
       had two readings.
     - high
     - Both blocks are designed for 300 mV peak. ka_step_mv is the drop of Q's high
       level in the hold phase (about 43 mV).
     - Not built yet (step 10). Rows cml_ka_swing and cml_ka_step, and a test of the
       measurement just under 25 mV.
   * - 4
     - The keep-alive cut could not be caught by the max-only current row.
     - medium
     - One fault entry with ``fails = "spec:cml_ka_step"``.
     - Not built yet (step 10). The faults check on the keep-alive patch.
   * - 5
     - Ratios to a kit figure from the same code cancel a shared factor of 2.
     - high
     - The kit flop has its own bench, pinned in the anchor setup by narrow rows.
       Cell rows are absolute per corner. The post script finds its window from the
       saved output edges.
     - The bench tog_div2s_x1 measures the kit flop beside DIV2S_X1 in every
       ``signoff run``, under the cells' drive and load and in the anchor setup, and
       signoff judges the rows kit_* from it. At commit 529cb5d the anchor figures
       were 3.20 GHz and 116.6 fJ at tt and 1.95 GHz and 93.7 fJ at ss (finding 21).
       The post script's hand case with ideal switches reads 14.41 fJ. The same case
       on the kit inverter reads 15.4 fJ and is a listed miss in signoff/pending.
   * - 6
     - Signed figures meeting a lone max only by being negative fail.
     - high
     - Two-sided rows for the energy checks and the NKA step.
     - Rows *_energy_check and cml_nka_step are two-sided in the locked specification.
       tog_div2s_x1 reads -0.18% at tt and 0.35% at ss for the cell. The CML rows
       come with step 10.
   * - 7
     - ``dl char`` overwrote the committed views, so rebuilt compared a file with
       itself.
     - medium
     - ``dl char`` writes build/. ``make views`` copies for commit and CI never runs it.
     - The rebuilt check of every ``signoff run`` compares lef/, lib/ and cells/*.v with
       build/. The fault ``stale_liberty`` raises one delay in the committed typical
       Liberty of a copy, and the rebuilt check fails on it in every run.
   * - 8
     - The CML logic check drives CLK = CLK_N with IBIAS open.
     - medium
     - ``legal = "CLK ^ CLK_N"``, VDD-relative levels and a bias fixture.
     - Not built yet (step 10). The logic check of both CML blocks.
   * - 9
     - CI overran 60 minutes on 2 cores.
     - high
     - 5 by 5 grids, 6-step searches, the kit flop bisected once per corner, fmin from
       clock stops. Every stage timed on 2 cores.
     - Stage times of the CI run in doc/ci.rst, measured again as stages are added.
   * - 10
     - The TSPC fmin row at 200 MHz could not fail.
     - medium
     - fmin from the hold time, row at 5 MHz or less at ss.
     - Not built yet (step 6). Rows div2t_x*_fmin and a hand estimate of node charge
       over leakage.
   * - 11
     - DIV23_X1's divide-by-3 energy compared unlike cycles.
     - medium
     - Energy in divide-by-2, fmax the lower of the two modes.
     - Not built yet (step 7). Rows div23_x1_energy_*.
   * - 12
     - Area limits left too little room for unshared diffusion.
     - medium
     - Binding limits from a device-pitch estimate, stretch rows for the smaller areas.
     - Row div2s_x1_area passes in every ``signoff run``. DIV2S_X1 was 43.5 um2 by its
       boundary with unshared diffusion. In the compact drawing the row reads 38.4
       um2, the bounding box with the well overhang, over the stretch row's 36.3 um2.
   * - 13
     - Work items far over three hours, and faults due before the Liberty they need.
     - medium
     - Finer order of work, the faults come with the Liberty.
     - The issue sizes. The two DIV2S_X1 faults came with its Liberty, and the faults
       check of every ``signoff run`` sees the logic check fail on each.

The review also noted that the power-grid step resolves double-height rows only
because CoreSite sorts before DLSite. The routed block's LVS passes in every
``signoff run``, and ``block/rows.tcl`` checks the rails under each DIV2S_X1 in
every ``make block``. Which sort order the tools rely on was not tested apart. It
also noted that the DIV2T dynamic nodes hold for about 1 us at ss, which sets the
fmin row.

Findings of later work
----------------------

.. list-table:: Findings while building
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Tie contacts placed by Magic at its own pitch met the kit's tie contacts above
       and below at partial overlaps, which the deck reads as contact bars (CntB.a1,
       CntB.b) and as Cont spacing errors.
     - high
     - One contact a site at x = 0.24 + 0.48 k, as in the kit's cells, so contacts of
       abutting rows coincide.
     - The abutment check of every ``signoff run``.
   * - 15
     - The kit's Magic PMOS generator draws pSD 0.30 um past the channel, across the
       NWell tie strip under the VDD rail.
     - high
     - The generator's pSD and NWell are dropped and the template's bands are drawn.
       PMOS gates end 0.30 um inside the band (pSD.i).
     - The drc check of every ``signoff run``.
   * - 16
     - signoff judges the area rows on the layout's bounding box (49.9 um2 for
       DIV2S_X1, with the well overhang and the outer rail halves), while the kit's
       52.6 um2 for sg13g2_dfrbp_1 is its placement area.
     - low
     - None needed yet, the binding row passes either way. The cell's placement area
       (43.5 um2) was reported beside signoff's figure.
     - README results. For the compact drawing the area rows read 38.4 um2 and
       signoff's figure DIV2S_X1.area_um2 is 32.7 um2, the placement area of 9 sites.

   * - 17
     - DIV2S_X1 as drawn misses its rate and energy rows. The toggle bench reads
       1.82 GHz and 86.6 fJ at tt and 1.04 GHz and 68.5 fJ at ss, against 4.2 GHz
       and 60 fJ, and 2.3 GHz and 50 fJ. The extracted wiring, about 25 fF on the
       signal nets and 3.7 fF on CLK alone, outweighs the gates of devices 0.15 to
       0.45 um wide, and the loop passes through Q, which carries the next stage.
     - high
     - The compact drawing (attempt 2 in doc/cells.rst) cut the wiring to 7.9 fF and
       reached 3.20 GHz and 62.8 fJ at tt, 1.83 GHz and 50.9 fJ at ss, still short of
       all four rows. Attempt 3, with a lighter clock load, meets the energy rows
       (58.7 fJ at tt, 47.8 fJ at ss) at 3.06 GHz and 1.75 GHz. Width sweeps of the drawn topology reached about 4.2 GHz at tt
       before wiring. Five topologies (transmission-gate, clocked-inverter and mixed
       latches, 24 devices, Q and Q_N off the loop) with 1.5 to 2 fF of wiring per net
       reached 2.3 to 4.0 GHz at tt for 56 to 101 fJ. None met both rows. The rows
       need a layout with much less wiring per net, or a latch with less clock load.
     - The rows div2s_x1_fmax_* and div2s_x1_energy_* of every ``signoff run``. The
       rate rows are open in signoff/pending with the figures.
   * - 21
     - The kit flop had a bench of its own, tog_kit, and signoff refused every row
       on it ("bench tog_kit holds only kit cells, and a binding row is about one of
       this configuration's"). The rows were carried as 'tool:' rows with a script
       of the project, benches/kit_rows.py, judging them in signoff's place. signoff
       applies that rule by design, so these were design items and not faults of
       the command.
     - high
     - The kit flop is measured inside tog_div2s_x1, beside DIV2S_X1 on its own
       supplies, under the same drive and load and in the anchor setup, and the
       rows read tog_div2s_x1.kit_* figures. tog_kit, benches/kit_rows.py, its tests
       and the 'tool:' rows are removed.
     - The rows kit_* and the goals div2s_x1_* of every ``signoff run``.
   * - 22
     - In the compact drawing the clocked half of each keeper sits next to the
       storage node. With CLK high, the first keeper's clocked NMOS passes M's high
       level to the mid-node N4 as a source follower, and N4 keeps charging through
       the device's subthreshold current long after the edge. The supply draws
       about 5 nW 3 ns after the edge, falling as 1/t, against 114 pW in the DC
       state. dl char read leakage from the supply current 3 ns after each clock
       edge, so Liberty gave up to 5.2 nW and signoff's arcs check failed four
       states.
     - high
     - dl char takes each leakage state from a DC operating point, with the state's
       nets as nodesets, and refuses a state whose outputs do not sit at their rails.
     - The arcs check of every ``signoff run`` (leakage of all four states at both
       corners) and tests/test_char_leakage.py.
   * - 23
     - The wiring row of the Drawing section was written as a specification row on
       DIV2S_X1.wiring_fF, and signoff refused it ("there is no [[bench]] named
       DIV2S_X1"). A specification row binds only bench figures and a cell's area,
       width and height.
     - low
     - The bound is a goal on DIV2S_X1.wiring_fF in signoff/dual-latch.toml, at most
       8 fF against the compact estimate of 6.5 fF.
     - The goals check of every ``signoff run`` (7.79 fF for DIV2S_X1).
   * - 24
     - The energy of the compact DIV2S_X1 (attempt 2) was read on its extracted netlist by
       zeroing one wiring capacitance at a time in a 1 GHz run of the bench's
       DIV2S_X1 setup. The 0.98 fF between CLK and CLKB cost 15 fJ per output cycle,
       about 15 fJ per fF, against about 4 fJ per fF for CLK's capacitance to the
       supplies. Each of the four clocked columns has an NMOS gate on each clock in
       the outer channel of its row, so the two clocks run side by side in both rows.
     - medium
     - The clock inverter and the transmission gates are at the least width, CLK
       steps away from CLKB in the lower row, and the lower CLK stub stops at its
       line (attempt 3). Clock lines up to 1.4 um apart on Metal2 lowered the
       coupling by 0.07 fF at most, and no drawing without it was found.
     - The rows div2s_x1_energy_* of every ``signoff run``. The rest of the coupling
       stays in the drawing, as doc/cells.rst says.
   * - 25
     - min_period was searched with 1 fF loads; at 60 fF the cells stopped dividing.
     - high
     - Search at each output's max_capacitance, lowered to 8 and 1 fF (static) and 15 fF.
     - Rows CELL_min_period_holds_max_load and _next_stage.
   * - 26
     - Fast silicon at 125 C: DIV2T_X1 stops dividing at a 0.64 ns CLK transition.
     - medium
     - Documents state that the cells are verified at tt and ss only.
     - Not repaired; outside the corners required.

Second review of the plan
-------------------------

A second reading of the plan raised three cases. None of the parts they concern is
built yet, so each rule is carried in signoff/pending until its part comes.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - Liberty limits CLK only by pulse widths measured with the other phase long, so
       timing analysis accepts a clock whose period the feedback cannot follow.
     - high
     - Characterise a minimum CLK period by continuous toggling for every row cell at
       each corner, write it as min_period, compare it with 1/fmax and time it in the
       block.
     - The case held for DIV2S_X1 as first drawn. Its pulse widths at typ (91 ps high,
       126 ps low) allow a 217 ps period, but the cell stops dividing at 415 ps.
       ``dl char`` now writes min_period at both corners (0.519 ns at typ), and the
       rows div2s_x1_min_period_holds and div2s_x1_min_period_tight of the project's
       configuration check it by simulation in every ``signoff run``. ``make block``
       times the routed block against it with OpenSTA. The goal
       div2s_x1_min_period_times_fmax_tt compares it with 1/fmax from
       tog_div2s_x1 in the same run (0.945 at commit 529cb5d, bounds 0.8 to 1.2).
   * - 19
     - The CML benches leave Q and Q_N open, so rate, swing and levels miss the load of
       the next block.
     - high
     - Load Q and Q_N with a second extracted identical block, measure with that load
       and count a rate only where the second block divides too.
     - Not built yet (step 10). Pending row plan:case:cml_bench_load.
   * - 20
     - One clock stop tests one of the four hold cases of a TSPC divider, and may pick
       the one that never loses its state.
     - medium
     - Stop CLK low and high with Q low and high, restart to confirm the state, and
       take fmin from the shortest hold.
     - Not built yet (step 6). Pending row plan:case:tspc_hold_four_stops.

Review of the drawing rules, the kit bench move and the CML plan
----------------------------------------------------------------

The plan was changed after the first cells were built: the kit flop moved into
tog_div2s_x1, compact drawing rules were set, a rule for rows missed by three
attempts was added and the CML plan was renewed. The document "Design review of the
plan" records the findings on that change as L1 to L13, with schematic studies at
compact-layout parasitics. Each is kept here with its cover.

.. list-table:: Findings on the changed plan
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The post script of the toggle benches stopped at the first error of any
       setup, so a cell that divides up to 0.98 GHz at ss would fail its 1 GHz energy
       run and void the kit's rows and every ratio of that run.
     - high
     - The deck reports each setup on its own and the post script prints each
       setup's figures on their own, fmax before energy. A setup that does not divide
       where it is measured drops only its own figures. A missing or garbled file
       still voids the run.
     - tests/test_tog_post.py: test_cell_that_fails_its_energy_run_keeps_its_rate,
       test_cell_below_its_bracket_drops_only_its_own_figures and
       test_no_fmax_where_it_does_not_divide_at_095.
   * - L2
     - Copying the changed lock would have left the kit rows without a figure while
       the bench was rewritten.
     - high
     - The kit move is in the commit that copies the lock (ede1bc3), with tog_kit,
       benches/kit_rows.py and the 'tool:' rows removed there (finding 21).
     - The CI run of that commit, in which signoff judges the kit rows.
   * - L3
     - A compact-parasitic study found no static latch pair at 4.2 GHz (best 3.6 GHz
       at 62.5 fJ at tt, 2.2 GHz at 55 fJ at ss), so the rate rows of DIV2S_X1,
       DIV2SR_X1 and DIV2S_X2 are likely out of reach.
     - high
     - No limit is eased. Every attempt at those rows is recorded, and DIV2T_X1 is
       built in the same step as DIV2SR_X1.
     - The attempt records in doc/cells.rst (the first and the compact drawing of
       DIV2S_X1 are recorded), and the rows div2s_x1_fmax_* open in signoff/pending.
   * - L4
     - The rule for rows out of reach could be used on records that do not count,
       such as a schematic study.
     - medium
     - An attempt is a distinct extracted circuit or drawing measured by ``signoff
       run`` in the row's own bench. A row met by any recorded or estimated design
       has none. Only the owner of the lock adds ``out_of_reach``, and a release with
       such a row ends in SIGNOFF OPEN.
     - The attempt records in doc/cells.rst and the README's sign-off paragraph. No
       row has ``out_of_reach``.
   * - L5
     - A bracket from 1 to 4 times the kit anchor lies above DIV2S_X1 (0.57 times),
       so a bench built that way bisects to its bottom and reports it as fmax.
     - medium
     - A cell is bracketed from a quarter to 4 times the anchor and the kit flop from
       half to twice it. A setup that never divides in the bisection gets one more
       run at its bracket bottom, and where that fails the deck reports no fmax.
     - tests/test_tog_post.py::test_bench_with_a_cell_below_its_bracket runs the
       deck in ngspice with a stand-in cell that never divides.
   * - L6
     - CML clock levels equal to the data levels leave the on clock device in triode
       and the off device leaking 10 to 15% of the tail current. The best block
       reached 4.5 GHz at tt and 3.2 GHz at ss.
     - high
     - The sizing study comes before the CML blocks and sets the pairs' current
       density. No limit is changed.
     - Not built yet (steps 9 and 10). The sizing study's sweeps and the CML rows at
       both corners.
   * - L7
     - A TSPC divider without an output buffer passed no more than 2.5 GHz, because
       its third-stage node cannot swing fully into the next stage's clock pin.
     - medium
     - DIV2T_X1 has an output buffer and a strong third stage.
     - Not built yet (step 6). Rows div2t_x1_*.
   * - L8
     - A static divide-by-2/3 cell reached 2.7 GHz at tt against the 3.2 GHz row. A
       TSPC cell reached 4.0 GHz at tt.
     - medium
     - The circuit is the designer's choice. A dynamic DIV23_X1 gets an fmin row at
       ss from clock stops in both modes.
     - Not built yet (step 7). Rows div23_x1_* and the fmin row.
   * - L9
     - No sizing reaches the CML rate rows (best 4.5 GHz at tt and 3.5 GHz at ss,
       and 6 GHz failed at tt even with no parasitics and a 10 ps clock).
     - high
     - No limit is eased. The rows are expected to miss, each block records three
       distinct attempts, and the README names them under SIGNOFF OPEN.
     - Not built yet (step 10). The attempt records and the rows cml_*_fmax.
   * - L10
     - A level shift inside the CML block does not work: a source follower shifts
       0.5 to 0.67 V, past the 0.10 to 0.22 V window at ss, and its driver adds about
       69 fJ per output cycle.
     - high
     - Clocks at the data levels with no shift, and latches sized for the on clock
       device in triode.
     - Not built yet (step 10). Rows cml_*_swing and cml_*_tail_vds.
   * - L11
     - The tail current falls with its drain-source voltage (166 to 120 uA at ss),
       so the swing fell to 250 mV.
     - medium
     - A bias replica whose diode drain sits at the tails' drain voltage, or long or
       cascoded tails, with I R reported at ss.
     - Not built yet (step 10). Row cml_*_swing at ss.
   * - L12
     - The method-of-time-constants expression gives no usable MOS current density
       (about 650 uA/um, where the latch does not hold).
     - medium
     - The current density is bounded by the holding pair's loop gain at ss (about
       33 uA/um without keep-alive and 22 uA/um with it), sizing comes from the
       transient sweep, and the expression is reported beside it.
     - Not built yet (step 9). The sizing study's report.
   * - L13
     - A keep-alive block that divides under an ideal clock fails when clocked by its
       own twin, because its hold pair sees 6/7 of the swing.
     - medium
     - The hold pair is sized for loop gain at ss, and the CML benches clock the block
       under test from an identical block.
     - Not built yet (step 10). Benches cml_ka and cml_nka, pending row
       plan:case:cml_bench_load.

The same review noted that Magic's default gate contacts at both ends of a device
come 0.02 um apart in the gap between the NMOS and PMOS bands, so the compact
drawing turns one of them off. The compact generator draws no device contacts of
Magic's and places its own gate contacts in the routing channels (step 5). It also
noted that cutting the keep-alive source at ss drops the swing to about 237 mV, so
the swing row catches that fault besides the step row (step 10).
