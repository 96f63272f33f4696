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
     - 0.15 / 0.15
   * - XN2, XP2
     - first latch's transmission gate, Q_N to M
     - 0.15 / 0.15
   * - XN3, XP3
     - first latch's inverter, M to MB
     - 0.22 / 0.30
   * - XN4, XN5, XP4, XP5
     - first latch's keeper, MB to M while CLK is high
     - 0.15 / 0.15
   * - XN6, XP6
     - second latch's transmission gate, MB to S
     - 0.15 / 0.15
   * - XN7, XP7
     - Q driver, S to Q
     - 0.40 / 0.50
   * - XN8, XN9, XP8, XP9
     - second latch's keeper, Q to S while CLK is low
     - 0.15 / 0.15
   * - XN10, XP10
     - Q_N driver, Q to Q_N
     - 0.22 / 0.30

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
x = 0.39 um, CLK, CLKB at 2.21 um and MB at 3.24 um, all on Metal2. CLK runs at
1.22 um in the lower row and steps to 1.42 um over the VDD rail, which keeps it
further from CLKB where the upper row's supply column allows. The
pins are on Metal1: CLK in the upper row's NMOS channel, Q in the upper row's PMOS
channel, and Q_N on the lower row's link between the bands.

The cell's extracted wiring, signoff's figure DIV2S_X1.wiring_fF, is bounded by a
goal in signoff/dual-latch.toml: at most 8 fF, the compact estimate of 6.5 fF
(0.7 fF on each of the five inner nets, 1.0 fF on each of the three pin nets) with
about a quarter for the drawing. CLK carries the most, about 3 fF, of which about
0.9 fF couples to CLKB (signoff's extracted netlist, read by net pair). The two clock lines run side by side over the full height of the cell,
because each row has an NMOS gate on each clock in its outer channel. A
coupling capacitance between CLK and CLKB swings twice the supply, and removing
it from the extracted netlist drops the tt energy by about 15 fJ per fF (ngspice
run of tog_div2s_x1's DIV2S_X1 setup on the edited netlist), against about
4 fJ per fF for CLK's capacitance to the supplies. It is the largest single lever
left in the drawing. Separating the clock lines' Metal2 further (up to 1.4 um apart
in either row) lowered it by 0.07 fF at most in signoff's extraction, and where the
rest lies was not resolved.

The routed block fbdiv places four of them among kit cells (doc/block.rst).

Figures
~~~~~~~

doc/characterisation.rst gives the Liberty figures, and README.md the toggle
benches' figures beside the kit flop's. The table puts the figures of the toggle
bench tog_div2s_x1 on the hand schematic (``make schematic``, no wiring and no
junction areas) beside those on the extracted layout (``signoff run``). Both come
from commit 0af3b02 on this machine, the extracted ones from its CI run.

.. list-table:: DIV2S_X1 in tog_div2s_x1, schematic and extracted
   :header-rows: 1

   * - Figure
     - tt schematic
     - tt extracted
     - ss schematic
     - ss extracted
   * - fmax
     - 4.33 GHz
     - 3.06 GHz
     - 2.47 GHz
     - 1.75 GHz
   * - Energy per output cycle at a 1 GHz clock
     - 27.1 fJ
     - 58.7 fJ
     - 21.6 fJ
     - 47.8 fJ

The drawing costs about 30% of the rate and more than doubles the energy. The
schematic would meet the tt rate row. The extracted cell toggles 4% slower than
sg13g2_dfrbp_1 wired as a toggle at tt (3.20 GHz) and 10% slower at ss (1.95 GHz),
at 0.45 times its energy at both corners. It meets the specification's energy rows
and misses its rate rows, as signoff/pending records.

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
     - The compact drawing of the Layout section with CLK at x = 1.42 um in both
       rows and the PMOS gate tracks 0.08 um further out, with widths (NMOS / PMOS)
       clock inverter 0.15 / 0.22, gates 0.15 / 0.21, first latch's inverter 0.33 /
       0.45, Q driver 0.45 / 0.60, Q_N inverter 0.34 / 0.45 (7.88 fF of wiring)
     - 3.20 GHz, 62.8 fJ
     - 1.83 GHz, 50.9 fJ
     - ``signoff run`` on this machine at commit bdfa116
   * - 3
     - The drawing and widths of this guide (7.79 fF of wiring)
     - 3.06 GHz, 58.7 fJ
     - 1.75 GHz, 47.8 fJ
     - ``signoff run`` of a CI run on a fresh clone at commit 0af3b02

Attempt 3 meets the energy rows and misses the rate rows. Before attempts 2 and 3
were committed, the compact drawing was measured with other widths.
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
3.20 GHz for any rate from 3.20 to 3.34 GHz at tt, and 3.06 GHz for one from 3.06 to
3.20 GHz, so trials in one bin are not told apart.

Attempt 3 came from a second set of trials with the clock inverter and both
transmission gates at 0.15 / 0.15, which cut the CLK pin's load. CLK steps left in
the lower row, and the lower row's CLK stub no longer reaches toward the keeper's
CLKB pad. The first seven trials also had the NMOS gate tracks 0.025 um nearer the
rails, which put the via pads on those tracks 0.155 um from the rails and failed
DRC (M1.b), so they only guided the choice. The others are on the drawing of this
guide. Only the chosen widths were run through DRC and LVS.

.. list-table:: Trials for attempt 3 (NMOS / PMOS width in um)
   :header-rows: 1

   * - Latch inverter
     - Q driver
     - Q_N inverter
     - Drawing
     - tt rate and energy
     - ss rate and energy
   * - 0.33 / 0.45
     - 0.45 / 0.60
     - 0.22 / 0.30
     - tracks failing DRC
     - 3.20 GHz, 59.7 fJ
     - 1.83 GHz, 48.5 fJ
   * - 0.33 / 0.45
     - 0.30 / 0.45
     - 0.34 / 0.45
     - tracks failing DRC
     - 3.06 GHz, 59.5 fJ
     - 1.75 GHz, 48.3 fJ
   * - 0.33 / 0.45
     - 0.34 / 0.45
     - 0.22 / 0.30
     - tracks failing DRC
     - 3.06 GHz, 58.8 fJ
     - 1.75 GHz, 47.8 fJ
   * - 0.22 / 0.30
     - 0.30 / 0.45
     - 0.22 / 0.30
     - tracks failing DRC
     - 2.93 GHz, 57.8 fJ
     - 1.68 GHz, 47.0 fJ
   * - 0.22 / 0.30
     - 0.45 / 0.60
     - 0.22 / 0.30
     - tracks failing DRC
     - 3.06 GHz, 58.8 fJ
     - 1.75 GHz, 47.8 fJ
   * - 0.28 / 0.38
     - 0.40 / 0.55
     - 0.22 / 0.30
     - tracks failing DRC
     - 3.06 GHz, 58.9 fJ
     - 1.75 GHz, 47.9 fJ
   * - 0.28 / 0.38
     - 0.45 / 0.60
     - 0.18 / 0.24
     - tracks failing DRC
     - 3.06 GHz, 59.0 fJ
     - 1.75 GHz, 47.9 fJ
   * - 0.28 / 0.38
     - 0.45 / 0.60
     - 0.22 / 0.30
     - this guide's
     - 3.06 GHz, 59.7 fJ
     - 1.75 GHz, 48.5 fJ
   * - 0.28 / 0.38
     - 0.45 / 0.60
     - 0.18 / 0.24
     - this guide's
     - 3.06 GHz, 59.4 fJ
     - 1.75 GHz, 48.3 fJ
   * - 0.33 / 0.45
     - 0.45 / 0.60
     - 0.15 / 0.20
     - this guide's
     - 3.06 GHz, 59.6 fJ
     - 1.75 GHz, 48.4 fJ
   * - 0.22 / 0.30
     - 0.45 / 0.60
     - 0.22 / 0.30
     - this guide's
     - 3.06 GHz, 59.2 fJ
     - 1.75 GHz, 48.1 fJ
   * - 0.22 / 0.30
     - 0.40 / 0.55
     - 0.22 / 0.30
     - this guide's
     - 3.06 GHz, 58.8 fJ
     - 1.75 GHz, 47.8 fJ
   * - 0.22 / 0.30
     - 0.40 / 0.50
     - 0.22 / 0.30
     - this guide's (attempt 3)
     - 3.06 GHz, 58.7 fJ
     - 1.75 GHz, 47.8 fJ
   * - 0.22 / 0.30
     - 0.34 / 0.45
     - 0.22 / 0.30
     - this guide's
     - 2.93 GHz, 58.3 fJ
     - 1.68 GHz, 47.4 fJ
   * - 0.22 / 0.30
     - 0.30 / 0.45
     - 0.22 / 0.30
     - this guide's
     - 2.93 GHz, 58.2 fJ
     - 1.68 GHz, 47.3 fJ

The first trial keeps the rate bin of attempt 2 with 0.3 fJ to spare at tt, but on
the drawing of this guide the same widths take 60.1 fJ at tt (a 1 GHz ngspice run
of the bench's DIV2S_X1 setup on signoff's extracted netlist), over the row. Every
trial under 60 fJ on this drawing falls one bin, to 3.06 GHz. Of those, attempt 3
keeps the most energy to spare (1.3 fJ at tt, 2.3 fJ at ss) without falling a
second bin. Narrower devices cost more rate than they save energy, because the
wiring, about 8 fF, does not shrink with them. The rate rows need less wiring on
the clock nets, or a latch with less clock load.
