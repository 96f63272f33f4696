Cells
=====

DIV2S_X1
--------

DIV2S_X1 is the static divide-by-2 of the library: two D-latches clocked 180
degrees apart, with the second latch's output fed back inverted to the first, as in
Section II of "A 75 GHz Current Mode Logic Static Frequency Divider Realized in a
Commercially Available InP Process", built in CMOS. Q toggles on each rising edge of
CLK. The cell has no reset and powers up in either state, and its Verilog model and
Liberty take state 0. ``dl sheet DIV2S_X1`` prints its datasheet.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - Clock. Q changes after each rising edge.
   * - Q
     - output
     - CLK divided by 2
   * - Q_N
     - output
     - Complement of Q, also the feedback to the first latch
   * - VDD, VSS
     - supply
     - VSS on the outer rails, VDD on the middle rail

The first latch is transparent while CLK is low and the second while CLK is high.
Each latch is a transmission gate into an inverter, held by a clocked inverter while
its gate is shut. An inverter inside the cell makes the inverted clock.

.. list-table:: Devices (cells/DIV2S_X1.spice)
   :header-rows: 1

   * - Devices
     - Function
     - NMOS / PMOS width (um)
   * - XN1, XP1
     - clock inverter, CLK to CLKB
     - 0.30 / 0.45
   * - XN2, XP2
     - first latch's transmission gate, Q_N to M
     - 0.22 / 0.30
   * - XN3, XP3
     - first latch's inverter, M to MB
     - 0.22 / 0.30
   * - XN4, XN5, XP4, XP5
     - first latch's keeper, MB to M while CLK is high
     - 0.15 / 0.15
   * - XN6, XP6
     - second latch's transmission gate, MB to S
     - 0.22 / 0.30
   * - XN7, XP7
     - Q driver, S to Q
     - 0.30 / 0.45
   * - XN8, XN9, XP8, XP9
     - second latch's keeper, Q to S while CLK is low
     - 0.15 / 0.15
   * - XN10, XP10
     - Q_N driver, Q to Q_N
     - 0.22 / 0.30

All devices are sg13_lv_nmos and sg13_lv_pmos with L = 0.13 um, one finger each.

Layout
~~~~~~

The cell is 12 sites wide (5.76 um) on the double-height template of
doc/template.rst. The lower row holds the clock inverter and the first latch, the
upper row the second latch and the two drivers. Each row has five columns of one
NMOS and one PMOS at a pitch of 1.08 um. CLK, CLKB, MB and Q_N cross between the
rows on Metal2. The pins are on Metal1: CLK and Q_N in the lower row, Q along the
track of the upper row nearest the PMOS.

The cell's placement area is 43.5 um2. The routed block fbdiv places four of them
among kit cells (doc/block.rst).

Figures
~~~~~~~

doc/characterisation.rst gives the Liberty figures, and README.md the toggle
benches' figures beside the kit flop's. DIV2S_X1 takes about a third less energy per
output cycle than sg13g2_dfrbp_1 wired as a toggle, and toggles at a little over half
its rate. It misses the specification's rate and energy rows, as signoff/pending and
finding 17 of doc/design_review.rst record.

Attempts at the rate and energy rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

DIV2S_X1 misses the rows div2s_x1_fmax_tt (4.2 GHz), div2s_x1_fmax_ss (2.3 GHz),
div2s_x1_energy_tt (60 fJ) and div2s_x1_energy_ss (50 fJ). Each design attempt at
them is a distinct circuit or drawing, extracted and measured by ``signoff run`` in
tog_div2s_x1, and is listed here with the commit of its run. The rows stay open in
signoff/pending until a design meets them.

.. list-table:: Attempts
   :header-rows: 1

   * - #
     - Circuit and drawing
     - tt rate and energy
     - ss rate and energy
     - Run
   * - 1
     - The circuit above, each transistor a separate device with its own contacted
       diffusion, NMOS at the VSS rails and PMOS at the VDD rail, Metal2 over both
       rows (14.7 fF of extracted wiring)
     - 1.82 GHz, 86.6 fJ
     - 1.04 GHz, 68.5 fJ
     - ``signoff run`` in CI at commit ede1bc3
