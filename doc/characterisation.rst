Characterisation
================

``dl char`` measures every cell on the netlist that ``signoff extract`` writes from
its layout, so the Liberty describes the drawn cell with its wiring capacitance. It
writes one Liberty per corner and one Verilog model per cell:

.. list-table:: Corners
   :header-rows: 1

   * - Name
     - Process
     - VDD
     - Temperature
     - Resistors
     - Liberty
   * - typ
     - tt
     - 1.2 V
     - 25 C
     - typical
     - build/lib/dual_latch_typ_1p20V_25C.lib
   * - slow
     - ss
     - 1.08 V
     - 125 C
     - wcs
     - build/lib/dual_latch_slow_1p08V_125C.lib

The cells are verified at these two corners only.

Run it as ``dl char --corner typ --corner slow`` (both corners are the default).
It starts one ngspice process per corner, each with one thread and its own run
folder under build/char/, and the two corners run side by side. Each process loads
every cell's testbench in turn and steps through the table points with
``alterparam``. The Verilog models in build/verilog/ take their ``specify`` delays
from the typical Liberty. ``make views`` copies the Liberty to lib/ and the models
to cells/ for commit.

An unknown corner, a missing extracted netlist, an ngspice error, a failed
measurement or a search that fails at its upper end stops ``dl char`` with one
error line, and no Liberty is written for that corner.

Tables and thresholds
---------------------

The thresholds and units follow the kit's Liberty: delays from 50% to 50%, slews
from 20% to 80% with a slew derate of 1, times in ns, capacitance in pF, energy in
pJ and leakage in pW.

.. list-table:: Grid
   :header-rows: 1

   * - Index
     - Values
   * - CLK transition (20% to 80%)
     - 0.02, 0.08, 0.16, 0.32, 0.64 ns
   * - Output load, on Q and on Q_N at once
     - 0.001, 0.005, 0.015, 0.03, 0.06 pF

``min_period`` is searched with each output's ``max_capacitance`` on it, both
outputs at once, so the Liberty states a period that holds up to those loads. The tables run past it to 60 fF, and their entries there hold for single
edges, not for a clock at ``min_period``.

.. list-table:: Largest output loads (``max_capacitance``)
   :header-rows: 1

   * - Cell
     - Q
     - Q_N
     - Why
   * - DIV2S_X1, DIV2SR_X1
     - 8 fF
     - 1 fF
     - Q and Q_N lie inside the divide loop. 8 fF takes the next stage's CLK pin
       (4.9 fF) and a short route. Q_N feeds the first latch and takes a pin stub
       only; take a complement from an inverter on Q.
   * - DIV2T_X1
     - 15 fF
     - 15 fF
     - The loop ends inside the cell, and a load slows only the outputs' own swing.

In a ``signoff run`` on the tree of commit f2463f9 the period benches found that
each cell divides at 1.05 times its
``min_period``, with 1 fF on each output, with the largest loads, and with the
toggle benches' load (section Cross-check of the figures that signoff does not
simulate). A probe outside ``signoff run``, on the
tree of commit 4244504, tried lighter and unequal loads at 1.05 times
``min_period`` at both corners: none, 0.5 to 8 fF on Q and none to 1 fF on Q_N for
DIV2S_X1 and DIV2SR_X1 at 0.02 and 0.08 ns transitions, and none to 15 fF on
either output of DIV2T_X1 at 0.02 ns. Each of the 66 runs divided.

CLK is an ideal straight ramp whose 20% to 80% time is the index, so the full
ramp lasts 1/0.6 times as long. This is the driver waveform that signoff's arcs
check uses by default.

How each figure is measured
---------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Measurement
   * - CLK to Q and CLK to Q_N delay and transition
     - One run per grid point with three CLK edges. The cell starts in state 0, so the
       first rising edge gives Q rising and Q_N falling and the second gives Q falling
       and Q_N rising. Each edge is followed by 1 ns, plus the ramp, plus 80 ns per pF
       of load, for the outputs to settle.
   * - Internal energy of Q and Q_N
     - The VDD energy from the start of a rising CLK edge to the next CLK edge, less
       leakage and less the C V\ :sup:`2` that charges the rising output's load. Both
       outputs switch on every rising edge, and each output's table carries the whole
       energy of that edge, as the kit's Liberty does. A power analysis that adds the
       two outputs therefore counts the edge twice.
   * - Internal energy of CLK
     - The falling CLK edge, where no output switches, from the same runs at the
       smallest load. The rising edge's energy is on the outputs, so CLK's rise_power is 0.
   * - CLK capacitance
     - Charge into the CLK pin over each edge's window divided by VDD, the mean over the
       grid, for rise and fall.
   * - Leakage
     - One run that holds each of the four states (CLK low and high, Q low and high)
       for 3 ns and averages the VDD current over the last 0.5 ns of each.
   * - Minimum pulse width, high and low
     - At each CLK transition, the shortest pulse after which Q still toggles, with the
       other phase long. A geometric bisection of 6 steps runs between a floor (5 ps or
       5% of the ramp) and 1 ns, after checking that the top passes. The floor is not
       checked. The result is the passing end, within 9% of the true limit, or the
       floor itself where every step passes, which then bounds the limit from above. A pulse shorter than
       its ramp is a triangle with the same 50% points.
   * - Minimum period (``min_period`` of CLK)
     - Continuous toggling at 50% duty cycle, with each output's ``max_capacitance``
       on it, by the same 6-step geometric bisection between 2.2 times the ramp
       (at least 0.08 ns) and 2 ns. A period passes when Q alternates on the
       samples taken before rising edges 7 to 11. The Liberty holds the worst of the
       periods found at CLK transitions of 0.02 and 0.08 ns. A search that passes at
       its floor is left out, since it bounds the ramp and not the cell. At slower
       transitions the ramp itself sets the period, and the pulse-width tables govern.

Cells with a reset
------------------

DIV2SR_X1 is characterised as DIV2S_X1 with RESET_B held high, and then for its
reset. Its Liberty has ``clear : "!RESET_B"`` in the ff group, a clear arc from
RESET_B on Q (positive unate, Q falls) and a preset arc from RESET_B on Q_N
(negative unate, Q_N rises), as the kit's sg13g2_dfrbp_1 has. RESET_B's pin has
its capacitance, a recovery and a removal constraint against the rising edge of
CLK and the minimum width of a low pulse. Each RESET_B edge is a straight ramp
like CLK's.

.. list-table::
   :header-rows: 1

   * - Figure
     - Measurement
   * - RESET_B to Q and RESET_B to Q_N delay and transition
     - The grid of the CLK arcs, with RESET_B's transition as the index. Each run
       starts in state 1 (Q high), with CLK held low or held high, and RESET_B
       falls. The table holds, point by point, the slower of the two CLK levels.
   * - RESET_B capacitance
     - Charge into the RESET_B pin over its falling and its rising edge in the same
       runs, divided by VDD, the mean over the grid and both CLK levels.
   * - Minimum pulse width of RESET_B low
     - At each RESET_B transition, the shortest low pulse after which Q is low and
       Q_N high, from state 1 at each CLK level, by the geometric bisection of the
       CLK pulse widths. The larger of the two CLK levels is kept. A short pulse
       with CLK high is not enough, because the first latch's keeper needs time to
       pull M low before RESET_B rises.
   * - Recovery and removal of RESET_B
     - From the cleared state with CLK low, CLK rises once and RESET_B rises near
       that edge, both measured at their 50% points. Recovery is the least time by
       which RESET_B may rise before the edge and the edge still sets Q high.
       Removal is the least time by which RESET_B may rise after the edge and Q
       still stays low. Either may be negative, so each is found by a linear
       bisection of 9 steps between -0.8 ns and 0.8 ns, after checking that the
       top passes and the bottom fails. The result is the passing end, within
       3.1 ps of the true limit. The table is 3 by 3, over RESET_B and CLK
       transitions of 0.02, 0.16 and 0.64 ns (template ``recovery_CONSTRAINT_3x3``).
   * - Leakage
     - Six states: the four of DIV2S_X1 with RESET_B high, and state 0 with
       RESET_B low at each CLK level.

An unknown clear pin, a state that leaves an input unset, or a recovery or removal
search that passes at its bottom stops ``dl char`` with one error line, as the
other failures do.

The TSPC divider
----------------

DIV2T_X1 is characterised as DIV2S_X1 is, on the same grid and with the same
searches. Its nodes A, B and X are dynamic, so a state with the clock held lasts
only as long as the floating node keeps its charge (the lowest clock rate below),
and the leakage states are chosen with that in mind.

A DC operating point with CLK held is the cell long after its clock stopped. It
holds two of the four states. With CLK low and Q low, X floats high and its own
leakage keeps it near the supply. With CLK high and Q high, X is held low through
N4 and N5, and B settles near half the supply, where P4 and N5 both conduct. In
the other two states the floating node (X low with CLK low, B low with CLK high)
drifts until Q flips, so the operating point lands in the held state of the same
CLK level. The Liberty therefore lists the two held states, each from its
operating point started from the state's levels, and ``cell_leakage_power`` is
their mean. The check that each operating point has both outputs at their rails
stays as for the other cells.

Toggle bench and lowest clock rate
----------------------------------

The toggle bench tog_div2t_x1 measures DIV2T_X1 under the drive and load of
tog_div2sr_x1: a kit inverter on its own supply into CLK, and the CLK pin of a
second DIV2T_X1 plus 2 fF on Q. It prints fmax_ghz, energy_fj at a 1 GHz clock
and energy_check_pct as the other toggle benches do, through benches/tog_post.py.
The rate's bisection runs from half to 4 times the kit flop's anchor rate (1.6
to 12.8 GHz at tt, 0.875 to 7 GHz at ss) in 6 steps.

fmin_mhz is 1 / (2 t_hold), where t_hold is the longest time the clock may stay
at one level. The bench stops the clock four times: at each level, once with Q
low and once with Q high. A second copy of the cell with the same load is
clocked at 50 MHz by an ideal source with 100 ps edges. The clock stops after the
fourth or the fifth rising edge, in the high or the low phase, and after the stop
it runs on for five more cycles. A stop is held when Q stays within 5% of its
rail from before the stop to the edge that ends it, and Q then takes the opposite
level, the same level, the opposite and the same again after the next four
rising edges (within 10% of the rail, sampled at the falling edge after each).
For each stop, a geometric bisection of 10 steps between 1 ns and 1 ms finds the
longest stop held, after checking that 1 ns is held. The result is the held end,
within 1.4% of the true limit. A stop held for the full 1 ms reports 1 ms.
t_hold is the shortest of the four. The post script prints no fmin where any stop
loses its state at 1 ns, and fails where a stop is missing or reported twice. The
figures of each stop are in Cells, section Lowest clock rate.

Each stop's run halts where Q leaves its 5% band, and the trial counts as lost.
Past that point, Q's inverter and the first stage pass slowly through their gain
while the time step is nanoseconds long, and ngspice stalled there. ngspice
reports most halts as a pause and some as too many iterations without
convergence. In the runs of commit b370f9f each of the latter fell in a trial
longer than its stop's final result, where the state was lost anyway. The
measures of Q after the stop then find nothing, which the bench lists in
may_fail. The stops run with the
toggle setup's supplies at 0 V, so that its own cells, whose clock no longer
runs, do not stall the time step when their dynamic nodes give way. The time step
may grow to 1/4000 of the stop. The deck runs with ``reltol=1e-4``, because the
level B is left at after a rising edge depends on a race with X and moved by
0.1 V at the default tolerance. The toggle figures are measured with the same
options.

The hand estimate of tests/test_tog_fmin.py checks the shortest stop, CLK low
with Q high, where X floats low and leaks up. It takes the capacitance on X (the
devices' gate, overlap and junction capacitance from ngspice operating points,
and the extracted wiring), times the voltage X may gain before Q leaves its 5%
band, over the mean leakage into X at both ends of that range.
tests/cases/div2t_x1_hold.py writes its inputs from operating points of the
extracted cell with X forced by a source, and the test holds the bench's t_hold
within a factor of 1.5 of the estimate. At ss, the extracted netlist of commit
d8b275e gives 4.0 fF on X (1.3 fF of it wiring), a margin of 0.49 V and 144 pA of
mean leakage, so 13.6 us, against the bench's 15.9 us at commit b370f9f (a ratio of
1.17).

Cross-check of the figures that signoff does not simulate
---------------------------------------------------------

signoff's arcs check simulates the delays, slews, pulse widths, capacitance,
leakage and the outputs' energies again. It does not simulate ``min_period`` or the
energy of the CLK pin, so the project checks both with a second simulation of the
extracted cell, read from a saved waveform:

- The benches ``period_div2s_x1``, ``period_div2sr_x1`` and ``period_div2t_x1``
  (benches/period.py) run inside ``signoff run`` at each corner, with RESET_B
  held high. A cell divides when Q rises once for every two CLK rises over the
  last 16 clock cycles, at a steady spacing, and swings below 10% and above 90% of
  VDD in each of its cycles. The rows are the project's own, in
  signoff/dual-latch.toml:

  .. list-table::
     :header-rows: 1

     * - Row
       - Clock period
       - Loads
       - CLK transitions
       - Must
     * - CELL_min_period_holds
       - 1.05 x ``min_period``
       - 1 fF on Q and on Q_N
       - 0.02 ns
       - divide
     * - CELL_min_period_holds_max_load
       - 1.05 x ``min_period``
       - ``max_capacitance`` on Q and on Q_N
       - 0.02 and 0.08 ns
       - divide at each
     * - CELL_min_period_holds_next_stage
       - 1.05 x ``min_period``
       - the CLK of an identical cell and 2 fF on Q, Q_N open
       - 0.02 and 0.08 ns
       - divide at each
     * - CELL_min_period_tight
       - 0.8 x ``min_period``
       - ``max_capacitance`` on Q and on Q_N
       - 0.02 and 0.08 ns
       - fail to divide at one

  A trial that must divide leaves out a transition whose search floor (2.2 times
  its ramp) lies above the trial's period, since such a clock is mostly ramp; at
  typ, DIV2T_X1's trials at 1.05 times ``min_period`` run at 0.02 ns only. Without the swing test, DIV2T_X1
  counted as dividing at 0.8 times its typical ``min_period``, where its Q swings
  only between about 0.5 and 1.2 V.
- ``python -m dual_latch.crosscheck`` (run by ``make test``) compares the VDD energy
  per output cycle with the sum that the Liberty gives at the sharpest CLK
  transition and the bench's load: both rising-edge energies of Q, twice the CLK
  fall energy, the C V\ :sup:`2` of the two output loads it charges and the
  leakage. It runs two points at each corner, 1 fF loads with a 1 GHz clock and
  30 fF loads with a 250 MHz clock, where the loads take about 60% of the energy.
  The 30 fF point is clocked slower because at 1 GHz its Q edges are too slow for
  the cell to divide by two, and at 500 MHz the slow corner still fails. Each point
  must divide by two and agree within 4%. That limit catches an error of 5% and
  leaves room for the 2.5% that the slow corner showed at 1 fF for the first
drawing of DIV2S_X1 (1.3% at most for the present one).

Results
-------

The committed Liberty was written by ``dl char`` at commit 0af3b02 on this machine,
and the CI run of that commit rebuilt it equal (signoff's rebuilt check). The
figures below are read from it, except ``min_period``, which ``dl char`` wrote again
with the largest loads on the tree of commit f2463f9; nothing else in
the Liberty changed then. The energy lines come from ``python -m
dual_latch.crosscheck typ slow`` in that CI run.

.. list-table:: DIV2S_X1
   :header-rows: 1

   * - Figure
     - typ
     - slow
   * - CLK capacitance (rise, fall)
     - 4.90 fF, 4.83 fF
     - 4.85 fF, 4.80 fF
   * - min_period, with the largest loads
     - 0.384 ns
     - 0.659 ns
   * - Minimum pulse width high, low at 0.02 ns transition
     - 0.060 ns, 0.126 ns
     - 0.091 ns, 0.225 ns
   * - Leakage, mean of the four states
     - 70.1 pW
     - 413 pW
   * - VDD energy per output cycle, 1 fF loads at 1 GHz (cross-check)
     - 36.5 fJ simulated, 37.0 fJ from Liberty
     - 29.8 fJ simulated, 30.1 fJ from Liberty
   * - VDD energy per output cycle, 30 fF loads at 250 MHz (cross-check)
     - 120.7 fJ simulated, 121.0 fJ from Liberty
     - 97.9 fJ simulated, 98.1 fJ from Liberty

DIV2SR_X1's figures below are read from the Liberty that ``dl char`` wrote from
commit 55d326a on this machine, committed as f6063a8. DIV2S_X1's figures in that
Liberty equal those above. The energy cross-check is not run for DIV2SR_X1.

.. list-table:: DIV2SR_X1
   :header-rows: 1

   * - Figure
     - typ
     - slow
   * - CLK capacitance (rise, fall)
     - 4.73 fF, 4.69 fF
     - 4.68 fF, 4.65 fF
   * - min_period, with the largest loads
     - 0.396 ns
     - 0.659 ns
   * - Minimum pulse width of CLK high, low at 0.02 ns transition
     - 0.083 ns, 0.126 ns
     - 0.126 ns, 0.225 ns
   * - RESET_B capacitance (rise, fall)
     - 3.06 fF, 3.30 fF
     - 3.03 fF, 3.26 fF
   * - RESET_B to Q fall, RESET_B to Q_N rise, at 0.02 ns and 1 fF
     - 0.200 ns, 0.239 ns
     - 0.362 ns, 0.429 ns
   * - Minimum pulse width of RESET_B low at 0.02 ns transition
     - 0.137 ns
     - 0.266 ns
   * - Recovery, removal at 0.02 ns on both pins
     - 0.019 ns, -0.016 ns
     - 0.031 ns, -0.028 ns
   * - Leakage, mean of the six states
     - 92.4 pW
     - 521 pW

DIV2T_X1's figures below are read from the Liberty that ``dl char`` wrote from
commit 3d8f289 on this machine, committed as a047a7b. DIV2S_X1's and DIV2SR_X1's
cells in that Liberty equal those above. The energy cross-check is not run for
DIV2T_X1.

.. list-table:: DIV2T_X1
   :header-rows: 1

   * - Figure
     - typ
     - slow
   * - CLK capacitance (rise, fall)
     - 3.75 fF, 3.95 fF
     - 3.68 fF, 3.85 fF
   * - min_period, with the largest loads
     - 0.198 ns
     - 0.373 ns
   * - Minimum pulse width of CLK high, low at 0.02 ns transition
     - 0.055 ns, 0.043 ns
     - 0.077 ns, 0.060 ns
   * - CLK to Q rise, Q fall at 0.02 ns and 1 fF
     - 0.085 ns, 0.115 ns
     - 0.136 ns, 0.182 ns
   * - Leakage, CLK low and Q low
     - 19.7 nW
     - 1.28 nW
   * - Leakage, CLK high and Q high
     - 6.49 uW
     - 2.57 uW

The typical min_period comes from the search at a transition of 0.02 ns, since
the one at 0.08 ns passes at its floor of 0.293 ns. At 0.64 ns the search for the
least low pulse passes at its floor too, so that entry is the floor (0.056 ns at
typ). The leakage with CLK high is the current through P4, N4 and N5 with B near
half the supply (0.63 V at typ), and it is less at slow because of the lower
supply. With CLK low, X settles 0.23 V below the supply at typ and 0.05 V below at
slow, so Q's PMOS conducts slightly at typ, and that state too draws more at typ
than at slow. The edge energies take out only the CLK low state's leakage, since
the clocked cell never draws the CLK high state's current.

Time
----

``dl char`` runs the two corners side by side on one thread each, so more cores do
not shorten it. Inside the CI runs of doc/ci.rst it took 136 s on 2 cores (commit
4cf3034) and 163 s on 8 cores (commit 0af3b02), for DIV2S_X1 alone. With
DIV2SR_X1 and its reset searches it took 9 min 16 s at commit a156ee8 and
10 min 14 s at commit 55d326a on two cores of this machine (``taskset -c 6,7``),
outside CI, with other simulations running on the other cores. With DIV2T_X1 as
well it took 5 min 12 s at commit 3d8f289 on two cores (``taskset -c 5,6``),
with other simulations on the other cores.

Chain bench
-----------

The bench chain_div23 checks that four extracted DIV23_X1 divide as a modular
divider chain. Stage i's Q drives stage i+1's CLK, stage i+1's MOD_OUT drives
stage i's MOD_IN, and the last stage's MOD_IN is tied high. A kit inverter,
driven by an ideal clock with 20 ps edges, drives the first stage's CLK. The
chain divides by 16 + p0 + 2 p1 + 4 p2 + 8 p3, where p0 to p3 are the P pins of
stages 0 to 3. The deck holds three chains, one for each ratio, each on its own
supply:

.. list-table:: Ratios of chain_div23
   :header-rows: 1

   * - Ratio
     - p0
     - p1
     - p2
     - p3
   * - 16
     - 0
     - 0
     - 0
     - 0
   * - 23
     - 1
     - 1
     - 1
     - 0
   * - 31
     - 1
     - 1
     - 1
     - 1

The deck runs 341 input periods (11 cycles of ratio 31) at 1 GHz and again at
0.9 times the cell's fmax. It takes fmax from a fixed table per corner: 3.27 GHz at tt and 1.97 GHz at ss,
the divide-by-3 rates of the extracted cell in a toggle bench that is still in
development and not part of the project, so signoff has not judged them. The schematic run
uses the same table. The post script benches/chain_post.py counts the rising
edges of the first stage's CLK between successive rising edges of its MOD_OUT,
over MOD_OUT's last 8 cycles. divides_N_at_1ghz and divides_N_at_0p9fmax are 1
where all 8 counts equal N, and divides_N is the lesser of the two. A MOD_OUT
with fewer than 9 rising edges counts as not dividing, and a missing or garbled
waveform fails the run.

tests/test_chain_post.py holds the post script to a hand count. The case
tests/cases/chain_div23_hand.txt is a short waveform of the clock and the first
MOD_OUT of one chain, resampled at six points a clock period by
tests/cases/chain_div23_hand.py from a run of the bench.
