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
       5% of the ramp) and 1 ns, after checking that the top passes and the floor fails.
       The result is the passing end, within 9% of the true limit. A pulse shorter than
       its ramp is a triangle with the same 50% points.
   * - Minimum period (``min_period`` of CLK)
     - Continuous toggling at 50% duty cycle, with the same 6-step geometric bisection
       between 2.2 times the ramp and 2 ns. A period passes when Q alternates on the
       samples taken before rising edges 7 to 11. The Liberty holds the worst of the
       periods found at CLK transitions of 0.02 and 0.08 ns. At slower transitions the
       ramp itself sets the period, and the pulse-width tables govern.

Cross-check of the figures that signoff does not simulate
---------------------------------------------------------

signoff's arcs check simulates the delays, slews, pulse widths, capacitance,
leakage and the outputs' energies again. It does not simulate ``min_period`` or the
energy of the CLK pin, so the project checks both with a second simulation of the
extracted cell, read from a saved waveform:

- The bench ``period_div2s_x1`` (benches/period.py) runs inside ``signoff run`` at each
  corner. DIV2S_X1 must divide by two, with steady spacing over the last 16 clock
  cycles, at 1.05 times the ``min_period`` of the committed Liberty (row
  div2s_x1_min_period_holds), and must not at 0.8 times (row
  div2s_x1_min_period_tight). The rows are the project's own, in
  signoff/dual-latch.toml.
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
figures below are read from it. The energy lines come from ``python -m
dual_latch.crosscheck typ slow`` in that CI run.

.. list-table:: DIV2S_X1
   :header-rows: 1

   * - Figure
     - typ
     - slow
   * - CLK capacitance (rise, fall)
     - 4.90 fF, 4.83 fF
     - 4.85 fF, 4.80 fF
   * - min_period
     - 0.331 ns
     - 0.551 ns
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

Time
----

``dl char`` runs the two corners side by side on one thread each, so more cores do
not shorten it. Inside the CI runs of doc/ci.rst it took 136 s on 2 cores (commit
4cf3034) and 163 s on 8 cores (commit 0af3b02).
