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
     - 0.15 / 0.22
   * - XN2, XP2
     - first latch's transmission gate, Q_N to M
     - 0.15 / 0.21
   * - XN3, XP3
     - first latch's inverter, M to MB
     - 0.33 / 0.45
   * - XN4, XN5, XP4, XP5
     - first latch's keeper, MB to M while CLK is high
     - 0.15 / 0.15
   * - XN6, XP6
     - second latch's transmission gate, MB to S
     - 0.15 / 0.21
   * - XN7, XP7
     - Q driver, S to Q
     - 0.45 / 0.60
   * - XN8, XN9, XP8, XP9
     - second latch's keeper, Q to S while CLK is low
     - 0.15 / 0.15
   * - XN10, XP10
     - Q_N driver, Q to Q_N
     - 0.34 / 0.45

All devices are sg13_lv_nmos and sg13_lv_pmos with L = 0.13 um, one finger each.

Layout
~~~~~~

The cell is 9 sites wide (4.32 um by 7.56 um, 32.7 um2) on the double-height
template of doc/template.rst, and is drawn by the compact rules of the
architecture's Drawing section. Every transistor sits against the well edge, so a
gate of both bands crosses the gap between them on 0.62 um of poly. Transistors that
share a net share one diffusion column with one contact, and the keepers' series
stacks are drawn the same way. Each latch lies in one row, and only four nets cross
the VDD rail, each on one vertical Metal2 line.

.. list-table:: Rows, left to right (columns 0.285 um apart)
   :header-rows: 1

   * - Row
     - Diffusion columns and gates
   * - lower
     - VSS and VDD, Q_N driver (XN10, XP10), Q_N, transmission gate (XN2, XP2), M,
       keeper's clocked half (XN5, XP5), N4 and P4, keeper's data half (XN4, XP4), VSS
       and VDD, inverter (XN3, XP3), MB
   * - upper
     - Q, Q driver (XN7, XP7), VSS and VDD, keeper's data half (XN8, XP8), N8 and P8,
       keeper's clocked half (XN9, XP9), S, transmission gate (XN6, XP6), MB; then,
       after a diffusion break, VSS and VDD, clock inverter (XN1, XP1), CLKB

The clocked half of each keeper sits next to the storage node, so the node shared
by the keeper's two halves is not switched by the clock alone. Gate contacts lie in
two routing channels outside the bands of each row: the NMOS gates beside the VSS
rail and the PMOS gates beside the VDD rail. The nets that cross rows are Q at
x = 0.39 um, CLK at 1.42 um, CLKB at 2.21 um and MB at 3.24 um, all on Metal2. The
pins are on Metal1: CLK in the upper row's NMOS channel, Q in the upper row's PMOS
channel, and Q_N on the lower row's link between the bands.

The cell's extracted wiring, signoff's figure DIV2S_X1.wiring_fF, has the row
div2s_x1_wiring in signoff/dual-latch.toml: at most 8 fF, the compact estimate of
6.5 fF (0.7 fF on each of the five inner nets, 1.0 fF on each of the three pin
nets) with about a quarter for the drawing. CLK carries the most, about 3 fF, of
which about 1 fF couples to CLKB (Magic extraction of the drawing, read by net
pair). The two clock lines run side by side over the full height of the cell,
because each row has an NMOS gate on each clock in its outer channel. A
coupling capacitance between CLK and CLKB swings twice the supply, and removing
it from the extracted netlist drops the tt energy by about 15 fJ per fF (ngspice
run of tog_div2s_x1's DIV2S_X1 setup on the edited netlist). It is the largest
single lever left in the drawing.

The routed block fbdiv places four of them among kit cells (doc/block.rst).

Figures
~~~~~~~

doc/characterisation.rst gives the Liberty figures, and README.md the toggle
benches' figures beside the kit flop's. The table puts the figures of the toggle
bench tog_div2s_x1 on the hand schematic (``make schematic``, no wiring and no
junction areas) beside those on the extracted layout (``signoff run``), both at
commit bdfa116 on this machine.

.. list-table:: DIV2S_X1 in tog_div2s_x1, schematic and extracted
   :header-rows: 1

   * - Figure
     - tt schematic
     - tt extracted
     - ss schematic
     - ss extracted
   * - fmax
     - 4.15 GHz
     - 3.20 GHz
     - 2.47 GHz
     - 1.83 GHz
   * - Energy per output cycle at a 1 GHz clock
     - 31.8 fJ
     - 62.8 fJ
     - 25.3 fJ
     - 50.9 fJ

The drawing costs about a quarter of the rate and doubles the energy. The extracted
cell toggles as fast as sg13g2_dfrbp_1 wired as a toggle at tt (3.20 GHz) and 6%
slower at ss (1.95 GHz), at 0.48 times its energy at both corners. It misses the
specification's rate and energy rows, as signoff/pending records.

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
     - The same circuit with its first widths (NMOS / PMOS: clock inverter 0.30 /
       0.45, gates, latch inverters and Q_N inverter 0.22 / 0.30, Q driver 0.30 /
       0.45, keepers 0.15 / 0.15), each transistor a separate device with its own
       contacted diffusion, NMOS at the VSS rails and PMOS at the VDD rail, Metal2 over
       both rows (14.7 fF of extracted wiring)
     - 1.82 GHz, 86.6 fJ
     - 1.04 GHz, 68.5 fJ
     - ``signoff run`` in CI at commit ede1bc3
   * - 2
     - The widths of the device table above in the compact drawing of the Layout
       section (7.88 fF of extracted wiring, 32.7 um2)
     - 3.20 GHz, 62.8 fJ
     - 1.83 GHz, 50.9 fJ
     - ``signoff run`` on this machine at commit bdfa116

Before attempt 2 was committed, the compact drawing was measured with other widths.
Each trial ran ``signoff run --only drc,lvs,pex`` and ``signoff sim`` of
tog_div2s_x1 at tt and ss on a working copy of commit 8d73dfe with the compact
generator. They were not committed, so they are not counted as attempts. All were
clean in DRC and LVS. The clock lines sat at x = 1.53 um and 2.10 um in the first
three trials and at 1.42 um and 2.21 um in the others, as in attempt 2.

.. list-table:: Sizing trials on the compact drawing (NMOS / PMOS width in um)
   :header-rows: 1

   * - Clock inverter
     - Gates
     - Latch inverters
     - Q driver
     - Q_N inverter
     - tt rate and energy
     - ss rate and energy
   * - 0.30 / 0.45
     - 0.22 / 0.30
     - 0.22 / 0.30
     - 0.30 / 0.45
     - 0.22 / 0.30
     - 2.93 GHz, 65.9 fJ
     - 1.75 GHz, 53.3 fJ
   * - 0.22 / 0.30
     - 0.22 / 0.30
     - 0.33 / 0.45
     - 0.45 / 0.60
     - 0.34 / 0.45
     - 3.20 GHz, 67.5 fJ
     - 1.91 GHz, 54.6 fJ
   * - 0.15 / 0.22
     - 0.22 / 0.30
     - 0.33 / 0.45
     - 0.45 / 0.60
     - 0.34 / 0.45
     - 3.20 GHz, 66.5 fJ
     - 1.91 GHz, 54.0 fJ
   * - 0.15 / 0.22
     - 0.22 / 0.30
     - 0.33 / 0.45
     - 0.45 / 0.60
     - 0.34 / 0.45
     - 3.20 GHz, 64.5 fJ
     - 1.91 GHz, 52.2 fJ
   * - 0.15 / 0.22
     - 0.15 / 0.21
     - 0.22 / 0.30
     - 0.30 / 0.45
     - 0.22 / 0.30
     - 2.81 GHz, 60.0 fJ
     - 1.68 GHz, 48.7 fJ
   * - 0.15 / 0.22
     - 0.15 / 0.21
     - 0.33 / 0.45
     - 0.30 / 0.45
     - 0.34 / 0.45
     - 3.06 GHz, 61.7 fJ
     - 1.75 GHz, 50.1 fJ

The keepers are 0.15 / 0.15 in every trial. The smallest trial meets the ss energy
row but not the tt one (60.02 fJ against 60 fJ). The bench's bisection reports
3.20 GHz for any rate from 3.20 to 3.34 GHz at tt, so the trials at 3.20 GHz are
not told apart. Narrower devices cost more rate than they save energy (the smallest
trial gave up 12% of the rate against attempt 2 for 4% of the energy), because the
wiring, about 8 fF, does not shrink with them. The rows need less wiring on the
clock nets, or a latch with less clock load.
