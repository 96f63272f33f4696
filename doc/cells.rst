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
     - CLK divided by 2; max_capacitance 8 fF
   * - Q_N
     - output
     - Complement of Q, also the feedback to the first latch; max_capacitance 1 fF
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

DIV2SR_X1
---------

DIV2SR_X1 is DIV2S_X1 with an asynchronous active-low reset. While RESET_B is
high, Q toggles on each rising edge of CLK as in DIV2S_X1. While RESET_B is low,
the cell is held in state 0 (Q low, Q_N high) whatever CLK does, and it stays there
while CLK runs. The first rising edge of CLK after RESET_B rises sets Q high, if
RESET_B rose at least the recovery time before it (doc/characterisation.rst).
``dl sheet DIV2SR_X1`` prints its datasheet.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - Clock. Q changes after each rising edge while RESET_B is high.
   * - RESET_B
     - input
     - Asynchronous clear, active low
   * - Q
     - output
     - CLK divided by 2, low during reset; max_capacitance 8 fF
   * - Q_N
     - output
     - Complement of Q, also the feedback to the first latch; max_capacitance 1 fF
   * - VDD, VSS
     - supply
     - VSS on the outer rails, VDD on the middle rail

Both latches are forced during reset, so that the state holds with CLK running.
In the first latch a NAND of M and RESET_B takes the place of the inverter, so MB
is held high. In the second latch the clocked keeper becomes a clocked NAND of Q
and RESET_B. XN12 in series cuts its pull-down, and XP12 passes MB, which the
first latch holds high, to S. S high makes Q low and Q_N high. The schematic is
cells/DIV2SR_X1.spice.

.. list-table:: Devices (cells/DIV2SR_X1.spice)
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
     - first latch's NAND, M half
     - 0.33 / 0.45
   * - XN11, XP11
     - first latch's NAND, RESET_B half (XN11 in series with XN3)
     - 0.33 / 0.15
   * - XN4, XN5, XP4, XP5
     - first latch's keeper, MB to M while CLK is high
     - 0.15 / 0.15
   * - XN6, XP6
     - second latch's transmission gate, MB to S
     - 0.15 / 0.15
   * - XN7, XP7
     - Q driver, S to Q
     - 0.45 / 0.60
   * - XN8, XN9, XP8, XP9
     - second latch's keeper, Q to S while CLK is low
     - 0.15 / 0.15
   * - XN12, XP12
     - second latch's keeper, RESET_B half (XN12 in series with XN9, XP12 from
       MB to S)
     - 0.15 / 0.15
   * - XN10, XP10
     - Q_N driver, Q to Q_N
     - 0.34 / 0.45

The NAND's M half, the Q driver and the Q_N driver have the widths of DIV2S_X1's
attempt 2, and the clock inverter, the transmission gates and the keepers those of
DIV2S_X1. All devices are sg13_lv_nmos and sg13_lv_pmos with L = 0.13 um, one
finger each.

Why the reset is made this way
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reset adds no device on CLK or CLKB, so the clock load is DIV2S_X1's. The six
added transistors all have RESET_B on their gates, and RESET_B does not switch
while the cell divides. Its wiring therefore costs energy only where it couples to
a switching net.

The first latch needs the NAND. A reset device on M or MB would fight the
transmission gate, which writes Q_N, high during reset, into M at every low phase
of CLK. The NAND holds MB high with no fight.

The second latch needs its keeper's pull-down cut. A PMOS pulling S up from MB
without the cut loses to the keeper's two NMOS when Q is high and CLK low. In
ngspice on the hand schematic without XN12, a PMOS of 0.15 to 0.30 um raised S
to only 0.2 to 0.4 V at tt and at ss, and Q stayed high. With XN12 in the
keeper's stack, a least-width XP12 clears the latch with no fight. XP12 runs from MB rather than
from VDD because it sits at the end of the upper PMOS strip, beside MB, where a
pull-up from VDD would need a supply column of its own.

A NOR in the second latch would need an active-high reset, and so an inverter on
RESET_B and one more net across the VDD rail.

Layout
~~~~~~

The cell is 10 sites wide (4.80 um by 7.56 um, 36.3 um2) on the template of
doc/template.rst and is drawn by the same compact rules as DIV2S_X1. The clock
inverter moves to the left end of the lower row, where it shares the Q_N
inverter's supply column. The rest of the lower row is DIV2S_X1's, two columns
to the right, with the NAND's RESET_B half at its right end. Both cells draw the
first latch with the same code in src/dual_latch/static.py.

.. list-table:: Rows, left to right (columns 0.285 um apart)
   :header-rows: 1

   * - Row
     - Diffusion columns and gates
   * - lower
     - CLKB, clock inverter (XN1, XP1), VSS and VDD, Q_N driver (XN10, XP10), Q_N,
       transmission gate (XN2, XP2), M, keeper's clocked half (XN5, XP5), N4 and
       P4, keeper's data half (XN4, XP4), VSS and VDD, NAND's M half (XN3, XP3),
       X1 and MB, NAND's RESET_B half (XN11, XP11), MB and VDD
   * - upper, NMOS
     - Q, Q driver (XN7), VSS, keeper's data half (XN8), N8, keeper's clocked half
       (XN9), Y8, XN12, S, transmission gate (XN6), MB
   * - upper, PMOS
     - Q, Q driver (XP7), VDD, keeper's data half (XP8), P8; then, after a break
       through which XN9's gate passes, P8, keeper's clocked half (XP9), S,
       transmission gate (XP6), MB, XP12, S

X1 and Y8 are uncontacted diffusion between two gates. The two P8 columns are
joined in Metal1 over XN9's gate, and the second S column is reached along the
gap between the bands. Both CLKB gates of the upper row have their contacts on
the PMOS side and both RESET_B gates on the NMOS side, so CLKB reaches the upper
row only as far as its PMOS channel. Five nets cross the VDD rail on vertical
Metal2 lines: Q at x = 1.12 um, CLK at 1.79 um, CLKB at 2.78 um, MB at 3.24 um
and RESET_B at 3.90 um. The pins are on Metal1: CLK in the upper row's NMOS
channel, RESET_B on its track beside the upper VSS rail, Q in the upper row's
PMOS channel, and Q_N on the lower row's link between the bands.

The cell's extracted wiring, signoff's figure DIV2SR_X1.wiring_fF, is bounded by
a goal in signoff/dual-latch.toml: at most 10.25 fF, the compact estimate of
8.2 fF with a quarter more. The estimate counts DIV2S_X1's five inner nets, P8,
whose two columns are joined in Metal1, and four pin nets with RESET_B. The drawing
extracts 9.74 fF. CLK carries 3.1 fF and CLKB 2.8 fF, as in DIV2S_X1, and the two
couple by 0.73 fF, against 0.92 fF in DIV2S_X1. CLKB's Metal2 line ends in the
upper row's PMOS channel and runs 0.99 um from CLK's. RESET_B carries 2.1 fF,
mostly to the supplies, and 0.43 fF of it couples to MB.

Figures
~~~~~~~

The table puts the figures of the toggle bench tog_div2sr_x1 on the hand
schematic (``signoff sim signoff/dual-latch.toml tog_div2sr_x1 --schematic``, no
wiring and no junction areas) beside those on the extracted layout (``signoff
run``). Both come from commit f6063a8 on this machine. The bench drives CLK from a
kit inverter on its own supply and loads Q with the CLK pin of an identical stage
plus 2 fF, as tog_div2s_x1 does, with RESET_B of both stages held high.

.. list-table:: DIV2SR_X1 in tog_div2sr_x1, schematic and extracted
   :header-rows: 1

   * - Figure
     - tt schematic
     - tt extracted
     - ss schematic
     - ss extracted
   * - fmax
     - 3.97 GHz
     - 2.93 GHz
     - 2.37 GHz
     - 1.68 GHz
   * - Energy per output cycle at a 1 GHz clock
     - 31.5 fJ
     - 62.1 fJ
     - 25.2 fJ
     - 50.5 fJ

The schematic meets both rate rows (3.8 GHz at tt, 2.1 GHz at ss), and the drawing
costs 26% of the rate at tt and 29% at ss. In the same run DIV2SR_X1 toggles at
0.92 times the rate of sg13g2_dfrbp_1 wired as a toggle at tt and 0.86 times at ss,
at 0.47 times its energy at tt and 0.48 times at ss (signoff's ratio goals). The
cell meets the energy rows (70 fJ at tt, 58 fJ at ss), the energy check and the
area rows (42.2 um2 for its bounding box), and misses the rate rows.

Commit 2da2bd5 widened the lands of Q and Q_N onto the 0.48 um track grid, so that
each pin covers two grid crossings as Cell template requires. The wiring rose by
0.02 fF to 9.76 fF. In the ``signoff run`` of commit 73ba624 the rates were
unchanged and the energy was 62.2 fJ at tt and 50.6 fJ at ss.

Attempts at the rate rows
~~~~~~~~~~~~~~~~~~~~~~~~~

DIV2SR_X1 misses div2sr_x1_fmax_tt (3.8 GHz) and div2sr_x1_fmax_ss (2.1 GHz). Each
attempt is measured by ``signoff run`` in tog_div2sr_x1 and listed with the commit
of its run. The rows stay open in signoff/pending until a design meets them.

.. list-table:: Attempts
   :header-rows: 1

   * - #
     - Circuit and drawing
     - tt rate and energy
     - ss rate and energy
     - Run
   * - 1
     - The circuit and drawing of this guide with DIV2S_X1's widths, the NAND at
       0.22 / 0.30 (M half) and 0.22 / 0.15 (RESET_B half), the Q driver at
       0.40 / 0.50 and the Q_N driver at 0.22 / 0.30 (9.75 fF of wiring)
     - 2.69 GHz, 59.7 fJ
     - 1.54 GHz, 48.6 fJ
     - ``signoff run`` on this machine at commit a156ee8
   * - 2
     - The circuit, widths and drawing of this guide (9.74 fF of wiring)
     - 2.93 GHz, 62.1 fJ
     - 1.68 GHz, 50.5 fJ
     - ``signoff run`` on this machine at commit f6063a8

Attempt 1's schematic divided up to 3.81 GHz at 28.3 fJ at tt and 2.17 GHz at
22.7 fJ at ss. Attempt 1 was 12% slower than DIV2S_X1 at both corners, for
1.0 fJ more at tt and 0.9 fJ at ss. Attempt 2 came from the trials below, each a
``dl gen`` and a ``signoff sim`` of tog_div2sr_x1 at tt and ss on a working copy
of commit a156ee8. They were not committed, so they are not counted as attempts.
Only the chosen widths were run through DRC and LVS. The RESET_B halves of the
NAND's PMOS and of the keeper stay at 0.15 um, and the clock inverter and the
keepers at DIV2S_X1's widths.

.. list-table:: Sizing trials (NMOS / PMOS width in um)
   :header-rows: 1

   * - NAND, M half
     - NAND, RESET_B NMOS
     - Q driver
     - Q_N driver
     - Gates
     - tt rate and energy
     - ss rate and energy
   * - 0.22 / 0.30
     - 0.22
     - 0.40 / 0.50
     - 0.22 / 0.30
     - 0.15 / 0.15
     - 2.69 GHz, 59.7 fJ (attempt 1)
     - 1.54 GHz, 48.6 fJ
   * - 0.33 / 0.30
     - 0.33
     - 0.40 / 0.50
     - 0.22 / 0.30
     - 0.15 / 0.15
     - 2.69 GHz, 60.3 fJ
     - 1.54 GHz, 49.1 fJ
   * - 0.22 / 0.30
     - 0.22
     - 0.45 / 0.60
     - 0.34 / 0.45
     - 0.15 / 0.15
     - 2.69 GHz, 61.1 fJ
     - 1.54 GHz, 49.7 fJ
   * - 0.33 / 0.30
     - 0.33
     - 0.45 / 0.60
     - 0.34 / 0.45
     - 0.15 / 0.15
     - 2.81 GHz, 61.7 fJ
     - 1.60 GHz, 50.1 fJ
   * - 0.22 / 0.30
     - 0.22
     - 0.40 / 0.50
     - 0.22 / 0.30
     - 0.22 / 0.30
     - 2.58 GHz, 61.8 fJ
     - 1.54 GHz, 50.2 fJ
   * - 0.33 / 0.45
     - 0.33
     - 0.45 / 0.60
     - 0.34 / 0.45
     - 0.15 / 0.15
     - 2.93 GHz, 62.1 fJ (attempt 2)
     - 1.68 GHz, 50.5 fJ
   * - 0.44 / 0.45
     - 0.44
     - 0.50 / 0.70
     - 0.40 / 0.55
     - 0.15 / 0.15
     - 2.93 GHz, 63.9 fJ
     - 1.75 GHz, 51.8 fJ

The bench's bisection reports rates in steps of about 4.4% (2.58, 2.69, 2.81 and
2.93 GHz at tt), so trials in one step are not told apart. From attempt 1, two
steps at tt cost 2.4 fJ. Wider transmission gates lost rate, since they load the
clock lines. The widest trial gained one more step at ss and none at tt, for
1.8 fJ more at tt. Attempt 2 keeps 7.9 fJ to spare at tt and 7.5 fJ at ss, and sits 23% below the tt
rate row and 20% below the ss one. By these trials, sizing within the energy rows
does not close that gap. As for DIV2S_X1, the rate rows need less wiring on the
clock nets or a latch with less clock load.

DIV2T_X1
--------

DIV2T_X1 is the true single-phase clock divide-by-2 of the library, the
nine-transistor divider of Yuan and Svensson. Three dynamic stages form a loop
clocked by CLK alone, an inverter drives Q from the third stage's node X, and a
second inverter drives Q_N from Q. Q toggles on each rising edge of CLK. The
cell has no clock inverter, so CLK drives four gates and no inner clock net. It
is dynamic and keeps its state only while CLK runs above its lowest rate. It has
no reset and powers up in either state, and its Verilog model and Liberty take
state 0. ``dl sheet DIV2T_X1`` prints its datasheet.
The cells are verified at the tt and ss corners of the Liberty files only. With
fast transistors at 125 C, DIV2T_X1 fails to divide when the CLK transition
approaches the Liberty's max_transition (0.64 ns), so drive its CLK with sharp
edges there.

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
     - CLK divided by 2, the inverse of X; max_capacitance 15 fF
   * - Q_N
     - output
     - Complement of Q; max_capacitance 15 fF
   * - VDD, VSS
     - supply
     - VSS on the outer rails, VDD on the middle rail

While CLK is low, the first stage drives A to the inverse of X, the second stage
precharges B high, and the third stage holds X, because XN4 is off and B keeps
XP4 off. When CLK rises, XP2 shuts and holds A, B falls through XN2 and XN3 if A
is high, and the third stage drives X to the inverse of B. X, and with it Q,
therefore changes once at each rising edge. While CLK is high, B holds its level
and A can only fall. The schematic is cells/DIV2T_X1.spice.

.. list-table:: Devices (cells/DIV2T_X1.spice)
   :header-rows: 1

   * - Devices
     - Function
     - NMOS / PMOS width (um)
   * - XN1, XP1, XP2
     - first stage, X to A while CLK is low (XP2 clocked, in series with XP1)
     - 0.22 / 0.50
   * - XN2, XN3, XP3
     - second stage, A to B while CLK is high (XN3 clocked, XP3 the precharge)
     - 0.40 / 0.30
   * - XN4, XN5, XP4
     - third stage, B to X while CLK is high (XN4 clocked)
     - 0.40 / 0.50
   * - XN6, XP6
     - Q driver, X to Q
     - 0.50 / 0.70
   * - XN7, XP7
     - Q_N inverter, Q to Q_N
     - 0.22 / 0.30

All devices are sg13_lv_nmos and sg13_lv_pmos with L = 0.13 um, one finger each.
XN4 sits next to X and XN5 next to VSS, so that N4 is held at VSS rather than
shared with X while X is held.

Layout
~~~~~~

The cell is 7 sites wide (3.36 um by 7.56 um, 25.4 um2) on the double-height
template described in Cell template, and is drawn by the same compact rules as
DIV2S_X1. The lower row holds the second and third stages, whose four NMOS form
one diffusion strip of nine columns. The upper row holds the first stage, the Q
driver and the Q_N inverter, with a diffusion break after the Q_N inverter. The
first stage sits in the upper row beside the Q driver because both are gated by X.

.. list-table:: Rows, left to right (columns 0.285 um apart, the upper row's break 0.51 um)
   :header-rows: 1

   * - Row
     - Diffusion columns and gates
   * - lower, NMOS
     - X, XN4, N4, XN5, VSS, XN3, N2, XN2, B, from x = 0.54 um
   * - lower, PMOS
     - X, XP4, VDD, XP3, B, from x = 1.11 um
   * - upper, NMOS
     - Q_N, XN7, VSS; then Q, XN6, VSS, XN1, A
   * - upper, PMOS
     - Q_N, XP7, VDD; then Q, XP6, VDD, XP1, P1, XP2, A

N2, N4 and P1 are bare diffusion between two gates. XN5 and XP4 share one poly
(B), as do XN3 and XP3 (CLK), XN6 and XP6, XN1 and XP1, and XN7 and XP7. The X
gates of the Q driver and the first stage are joined by poly across the upper
gap and have one contact there. In the lower row, B's contact lies in the PMOS
channel, XN3's just below the NMOS band and XN4's beside the VSS rail. XN2's poly
runs up past the end of the PMOS strip to a contact beside the VDD rail.

Three nets cross the VDD rail on vertical Metal2 lines: X at x = 1.80 um, CLK at
2.40 um and A at 3.10 um. The CLK line runs from the lower row's NMOS channel to
the upper row's PMOS channel, where it gates XP2. The A line runs from beside the
lower VDD rail to the upper gap, so the two lines run side by side for only
1.3 um. The pins are on Metal1: CLK in the lower row's NMOS channel, Q in the
upper row's PMOS channel, and Q_N on the upper row's link between the bands at
the left edge. Q_N reaches along the upper gap to x = 1.04 um, so that its pin
covers two points of the router's grid.

A is kept away from CLK because A falls during CLK's rising edge in one state of
the cell and not in the other. Its coupling to CLK therefore makes the CLK pin's
charge depend on the state. In the toggle bench the load stage is an identical
cell clocked by Q, so Q's rising edges alternate in time, and the bench counts a
rate only where each output period is within 2% of twice the clock period. In
the first drawing, A's line ran down to XN2's contact beside the lower VSS rail,
0.55 um from the CLK line over 3.4 um. CLK and A coupled by 0.58 fF, and Q's
rising edges alternated by 4.8 ps at 5 GHz. Without that coupling in the
extracted netlist they alternated by 0.7 ps (ngspice runs of a deck with the
bench's drive and load). The drawing of this guide couples CLK and A by 0.19 fF.

The cell's extracted wiring, signoff's figure DIV2T_X1.wiring_fF, is bounded by a
goal of at most 6.375 fF in signoff/dual-latch.toml. That is the compact estimate
of 5.1 fF (0.7 fF on each of the three wired inner nets A, B and X, 1.0 fF on each
of the three pin nets) with a quarter more. N2, N4 and P1 have no wire and are not
counted. The table gives the capacitance on each net in signoff's extracted
netlist of commit 3f16d75 (``signoff run --only
drc,lvs,pex,lef,abutment,original,logic,goals``, which passed the goal at 4.51
fF). A coupling between two signal nets counts on both, so the column adds up to
more than the total.

.. list-table:: Extracted wiring by net (fF)
   :header-rows: 1

   * - Net
     - Capacitance
     - Largest parts
   * - CLK
     - 1.72
     - 0.67 to VSS, 0.40 to VDD, 0.33 to X, 0.19 to A, 0.11 to B
   * - X
     - 1.31
     - 0.33 to CLK, 0.32 to VSS, 0.30 to VDD, 0.16 to B
   * - A
     - 1.09
     - 0.44 to VDD, 0.28 to VSS, 0.19 to CLK
   * - B
     - 0.67
     - 0.23 to VDD, 0.16 to X, 0.13 to VSS, 0.11 to CLK
   * - Q
     - 0.57
     - 0.23 to VDD, 0.13 to VSS, 0.11 to Q_N
   * - Q_N
     - 0.23
     - 0.11 to Q
   * - N2, N4, P1
     - 0.02 or less each
     -

Figures
~~~~~~~

The table puts the figures of the toggle bench tog_div2t_x1 on the hand schematic
(``make schematic``, which runs ``signoff sim signoff/dual-latch.toml ...
--schematic``, no wiring and no junction areas) beside those on the extracted
layout (``signoff run``). Both come from commit 73ba624 on this machine, the first
commit with DIV2T_X1 in the block. fmin at tt comes from the project's row
div2t_x1_fmin_tt, which records the bench's tt figure so that the datasheet gives
fmin at both corners.

.. list-table:: DIV2T_X1 in tog_div2t_x1, schematic and extracted
   :header-rows: 1

   * - Figure
     - tt schematic
     - tt extracted
     - ss schematic
     - ss extracted
   * - fmax
     - 6.06 GHz
     - 6.47 GHz
     - 3.90 GHz
     - 4.16 GHz
   * - Energy per output cycle at a 1 GHz clock
     - 33.3 fJ
     - 40.9 fJ
     - 26.2 fJ
     - 32.9 fJ
   * - Energy check
     - 0.18%
     - -0.26%
     - -0.09%
     - -0.33%
   * - fmin
     - 5.2 kHz
     - 4.5 kHz
     - 35.5 kHz
     - 31.5 kHz

In the same run DIV2T_X1 toggles at 2.02 times the rate of sg13g2_dfrbp_1 wired as
a toggle at tt and 2.13 times at ss, at 0.31 times its energy at both corners
(signoff's ratio goals).

The extracted cell meets every binding row of the bench: the rate rows (5.1 GHz
at tt, 2.8 GHz at ss), the energy rows (55 fJ at tt, 45 fJ at ss), the energy
check (within 2%) and fmin at ss (at most 5 MHz). It misses the stretch rows for
rate and energy (9 GHz and 20 fJ at tt). Its placement area is 25.4 um2
(signoff's figure DIV2T_X1.area_um2). The area rows read the layout's bounding box
with the well overhang, 30.72 um2, which meets the area row (52.6 um2) and misses
its stretch (29 um2). The drawing costs 23%
more energy at tt and 25% at ss.

The schematic reports a lower rate than the drawing because of the
state-dependent clock load described under Layout. On the schematic, Q's rising
edges alternate by 2.0 to 2.9% of the clock period from 6.25 to 7 GHz at tt, and
the drawing's coupling between CLK and X offsets part of that (ngspice runs of a
deck with the bench's drive and load).

Sizes tried
~~~~~~~~~~~

The drawing and widths of this guide came from the trials below. Trials 1, 2, 7
and 8 are drawings, each run through DRC and LVS. Trials 3 to 6 are the extracted
netlist of trial 2 with device widths edited and its wiring and junctions kept, so
they only guided the choice. Trial 1 was measured with the bench deck of commit
b6216b5 run by hand on its extracted netlist, trials 2, 7 and 8 with ``signoff
sim`` of that bench, and trials 3 to 6 with the same hand runs as trial 1. Widths
are NMOS / PMOS in um, and the third stage is 0.40 / 0.50 and the Q_N inverter
0.22 / 0.30 throughout.

.. list-table:: Trials
   :header-rows: 1

   * - #
     - Drawing and widths
     - tt rate and energy
     - ss rate and energy
   * - 1
     - First drawing (commit 63ede82), A's line down to XN2's contact beside
       the VSS rail, with the first stage at 0.15 / 0.30, the second stage's
       NMOS at 0.30 and the Q driver at 0.40 / 0.55 (4.73 fF of wiring)
     - 4.53 GHz, 40.6 fJ
     - 2.82 GHz, 32.6 fJ
   * - 2
     - XN2's contact above the PMOS strip and A's line at the cell's edge, as
       in this guide (commit 11a2a54), with trial 1's widths (4.45 fF of wiring)
     - 5.50 GHz, 37.3 fJ
     - 3.43 GHz, 30.0 fJ
   * - 3
     - Trial 2 with the second stage's NMOS at 0.40
     - 5.87 GHz, 38.1 fJ
     - 3.32 GHz, 30.6 fJ
   * - 4
     - Trial 3 with the first stage at 0.22 / 0.40
     - 5.87 GHz, 39.0 fJ
     - 3.78 GHz, 31.3 fJ
   * - 5
     - Trial 3 with the first stage at 0.22 / 0.50
     - 6.06 GHz, 39.6 fJ
     - 4.03 GHz, 31.8 fJ
   * - 6
     - Trial 5 with the Q driver at 0.50 / 0.70
     - 6.68 GHz, 40.3 fJ
     - 4.16 GHz, 32.3 fJ
   * - 7
     - Trial 6 drawn (commit a205507, 4.44 fF of wiring)
     - 6.68 GHz, 40.7 fJ
     - 4.16 GHz, 32.7 fJ
   * - 8
     - The drawing and widths of this guide, trial 7 with Q_N's pin reaching
       along the upper gap (commit 3f16d75, 4.51 fF of wiring)
     - 6.47 GHz, 41.0 fJ
     - 4.16 GHz, 32.9 fJ

The bench's bisection tests each rate once, and a rate that fails only by the
2% rule ends a search early, so a trial's figure is the rate its bisection
found. Trial 6 divided at every rate tried from 5.0 to 6.75 GHz at tt and from
3.0 to 4.25 GHz at ss in a separate sweep with the bench's drive and load, and
trial 8 at every rate tried from 5.0 to 6.75 GHz at tt. Trial 8's bisection
failed at 6.68 GHz, where trial 7's passed. Trial 1 passed at
4.5 GHz and failed at 4.75 and 5.0 GHz by the 2% rule, then passed again at 5.25
and 5.5 GHz. XN3 at 0.40 um is too wide for a contact on the NMOS channel's
track, which is why its contact hangs just below the band.

Lowest clock rate
~~~~~~~~~~~~~~~~~

DIV2T_X1 keeps its state only while the clock moves. While CLK stays at one level,
one node of the loop floats and holds its level on its own capacitance, so a
clock that stops for longer than the hold time loses the count. The lowest clock
rate, fmin, is 1 / (2 t_hold), where t_hold is the shortest of four clock stops
of the toggle bench tog_div2t_x1: CLK low and CLK high, each with Q low and with
Q high (Characterisation, section Toggle bench and lowest clock rate, gives the
method). The specification asks for an fmin of at most 5 MHz at ss (row
div2t_x1_fmin).

The table gives the longest stop that each state holds, from ``signoff sim`` of
tog_div2t_x1 at commit b370f9f on this machine: the extracted layout at both
corners (build/sim_extracted) and the hand schematic at each corner
(build/sim_schematic_tt and build/sim_schematic_ss, ``--schematic``). That bench
halts each stop where Q leaves a 5% band, which also ends the stalled time step of
the schematic at ss, so its fmin differs from the Figures table above, which was
run with the bench of commit 1687c25 and a 10% band.

.. list-table:: Clock stops of DIV2T_X1
   :header-rows: 1

   * - Stop
     - tt extracted
     - ss extracted
     - tt schematic
     - ss schematic
   * - CLK low, Q low
     - 1 ms or more
     - 1 ms or more
     - 1 ms or more
     - 1 ms or more
   * - CLK low, Q high
     - 110.9 us
     - 15.9 us
     - 96.9 us
     - 14.1 us
   * - CLK high, Q low
     - 220.7 us
     - 30.0 us
     - 185.2 us
     - 25.8 us
   * - CLK high, Q high
     - 1 ms or more
     - 1 ms or more
     - 1 ms or more
     - 1 ms or more
   * - fmin
     - 4.5 kHz
     - 31.5 kHz
     - 5.2 kHz
     - 35.5 kHz

The cell meets the row by a factor of more than 150 at ss. The shortest stop is
CLK low with Q high at both corners. There X floats low, P4's leakage raises it,
and the stop is lost where Q's inverter leaves its 5% band. With CLK high and Q
low, B floats low and P3's leakage raises it until N5 pulls X down. In the other
two states the floating node leaks toward the level it already holds, so they
last the full 1 ms of the search, and a DC operating point holds them. A cell
whose clock stays high for good settles with B near half the supply, where P4,
N4 and N5 all conduct (the Liberty's leakage for CLK&Q&!Q_N). The extracted cell
holds about 13% longer than the schematic, because its 1.3 fF of wiring on X adds
to the devices' 2.7 fF. A hand estimate of X's charge over its leakage (4.0 fF
times 0.49 V over 144 pA, 13.6 us at ss) lies within 17% of the bench.

DIV23_X1
--------

DIV23_X1 is the divide-by-2/3 stage of the modular programmable divider of the
paper "A Family of Low-Power Truly Modular Programmable Dividers in Standard
0.35-um CMOS Technology". You build a divider of N stages by clocking each stage
from the previous stage's Q, feeding each stage's MOD_OUT to the previous stage's
MOD_IN and tying MOD_IN of the last stage high. The chain then divides by
2^N + p0 + 2 p1 + ... + 2^(N-1) p(N-1), any ratio from 2^N to 2^(N+1) - 1,
where p0 is P of the first stage, which takes the input clock. MOD_OUT of the first
stage and Q of the last stage run at the input rate divided by that ratio.

The cell is built from two true single-phase clock flip-flops and is dynamic, so it
keeps its state only while CLK runs. It has no reset and starts in any state. Its
next-state rules below bring any start state into the normal sequence within two
cycles of CLK.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - Clock, the input clock or the previous stage's Q. The state changes after
       each rising edge.
   * - P
     - input
     - Program bit. While P is high the stage divides by 3 once in each cycle of
       MOD_IN.
   * - MOD_IN
     - input
     - The next stage's MOD_OUT, or high at the last stage
   * - Q
     - output
     - CLK divided by 2, or by 3 in the swallowing cycle, to the next stage's CLK
   * - MOD_OUT
     - output
     - High for one cycle of CLK in each cycle of MOD_IN, to the previous stage's
       MOD_IN
   * - VDD, VSS
     - supply
     - VSS on the outer rails, VDD on the middle rail

Operation
~~~~~~~~~

The stage holds two state bits, Q and M, and MOD_OUT follows M. At each rising edge
of CLK:

- Q goes high if Q is low, unless P and MOD_IN are high and M is low, which
  swallows a cycle.
- M goes high if MOD_IN is high and Q and M are both low.

Otherwise each goes low.

The next stage is clocked by Q, so MOD_IN changes shortly after a rising edge of Q
and stays for one period of Q. The table follows one such period. With P low, Q
rises again after the second cycle. With P high, the second cycle is swallowed and Q
rises after the third, so the stage divides by 3.

.. list-table:: One period of MOD_IN high, cycles of CLK from a rising edge of Q
   :header-rows: 1

   * - Cycle
     - Q
     - M and MOD_OUT
     - State after the cycle, P low
     - State after the cycle, P high
   * - first
     - high
     - low
     - Q low, M low
     - Q low, M low
   * - second
     - low
     - low
     - Q high, M high
     - Q low, M high
   * - third (P high only)
     - low
     - high
     -
     - Q high, M low

MOD_IN is sampled at the end of the second cycle, the first with Q low, two
periods of CLK after the next stage may have changed it. The path from a rising
edge of CLK through Q, the next stage and its MOD_OUT into this stage's first
stages therefore has almost two clock periods. A first schematic that sampled
MOD_IN in the first cycle, with Q high, stopped at 3.1 GHz at tt on that path
(Sizes and circuits tried).

Circuit
~~~~~~~

The divider flip-flop stores X, the inverse of Q. Its first stage drives A to
the inverse of X while CLK is low, through XP3 and XP4 up and XN3 down. XN3 is in
series with XN4, XN5 and XN6 in parallel, so A stays high while IB, PB and M are
all low, which is the swallowed cycle. In that cycle the chain XP5 to XP8 (gated
by Q, IB, PB and M) holds A high while X is high. The chain conducts only while Q
is low in the swallowed cycle, when A is high already, so it never drives against
the stage and needs no clock device of its own. The second stage precharges B
while CLK is low and discharges it through XN7 and XN8 when CLK rises with A high.
The third stage drives X to the inverse of B while CLK is high. XN11 and XP11
drive Q from X.

The end-of-cycle flip-flop stores M. Its first stage drives C high while CLK is
low only if M, IB and Q are all low, through XP12 to XP15 in series, and XN12 to
XN14 pull C low. Its second and third stages carry C to E and E to M as in the
divider flip-flop. C is low in all but one cycle of each MOD_IN cycle, so E
discharges and M rises only then. An inverter makes MN from M and a second one
drives MOD_OUT. Two inverters make PB from P and IB from MOD_IN. The schematic is
cells/DIV23_X1.spice.

.. list-table:: Devices (cells/DIV23_X1.spice)
   :header-rows: 1

   * - Devices
     - Function
     - NMOS / PMOS width (um)
   * - XN1, XP1
     - P inverter, P to PB
     - 0.15 / 0.15
   * - XN2, XP2
     - MOD_IN inverter, MOD_IN to IB
     - 0.15 / 0.15
   * - XP3, XP4
     - divider's first stage, A up through X and CLK
     - / 0.50
   * - XP5, XP6, XP7, XP8
     - divider's first stage, A held up through Q, IB, PB and M
     - / 0.15
   * - XN3, XN4, XN5, XN6
     - divider's first stage, A down through X, then IB, PB or M
     - 0.30 /
   * - XN7, XN8, XP9
     - divider's second stage, A to B (XN8 and XP9 clocked)
     - 0.40 / 0.30
   * - XN9, XN10, XP10
     - divider's third stage, B to X (XN9 clocked)
     - 0.40 / 0.50
   * - XN11, XP11
     - Q driver, X to Q
     - 0.50 / 0.70
   * - XP12, XP13, XP14, XP15
     - end-of-cycle first stage, C up through M, IB, Q and CLK
     - / 0.70
   * - XN12, XN13, XN14
     - end-of-cycle first stage, C down through M, IB or Q
     - 0.15 /
   * - XN15, XN16, XP16
     - end-of-cycle second stage, C to E (XN16 and XP16 clocked)
     - 0.30 / 0.22
   * - XN17, XN18, XP17
     - end-of-cycle third stage, E to M (XN17 clocked)
     - 0.30 / 0.30
   * - XN19, XP19
     - MN inverter, M to MN
     - 0.15 / 0.15
   * - XN20, XP20
     - MOD_OUT driver, MN to MOD_OUT
     - 0.15 / 0.22

The cell has 39 devices, all sg13_lv_nmos and sg13_lv_pmos with L = 0.13 um and
one finger. CLK drives eight gates of 3.12 um in all (XP15 at 0.70 um, XP4 at
0.50 um, XN8 and XN9 at 0.40 um, XP9, XN16 and XN17 at 0.30 um, XP16 at 0.22 um).

Layout
~~~~~~

The cell is 20 sites wide (9.60 um by 7.56 um, 72.6 um2) on the template of
doc/template.rst and is drawn by the compact rules of DIV2S_X1, from
src/dual_latch/modular.py. The lower row holds the second and third stages of both
flip-flops, each on one NMOS strip of nine columns, with the two input inverters
between them. The upper row holds the Q driver and both first stages on one PMOS
strip, and the MN inverter and MOD_OUT driver after a break. The two first stages
share the VDD and VSS columns at x = 4.95 um, where their M gates face each other.

.. list-table:: Rows, left to right (columns 0.285 um apart)
   :header-rows: 1

   * - Row
     - Diffusion columns and gates
   * - lower, NMOS
     - X, XN9, N9, XN10, VSS, XN8, N7, XN7, B from x = 0.675 um; then IB, XN2,
       VSS, XN1, PB from x = 3.525 um; then M, XN17, N17, XN18, VSS, XN16, N15,
       XN15, E from x = 5.52 um
   * - lower, PMOS
     - X, XP10, VDD, XP9, B from x = 1.245 um; then IB, XP2, VDD, XP1, PB from
       x = 3.525 um; then M, XP17, VDD, XP16, E from x = 6.09 um
   * - upper, NMOS
     - Q, XN11, VSS from x = 0.96 um; then A, XN3, N3, XN4, VSS, XN5, N3, XN6, VSS,
       XN12, C, XN13, VSS, XN14, C from x = 2.67 um; then MN, XN19, VSS, XN20,
       MOD_OUT from x = 7.98 um
   * - upper, PMOS
     - Q, XP11, VDD, XP3, P3, XP4, A, XP5, P6, XP6, P5, XP7, P4, XP8, VDD, XP12,
       P12, XP13, P13, XP14, P14, XP15, C from x = 0.96 um; then MN, XP19, VDD,
       XP20, MOD_OUT from x = 7.98 um

N7, N9, N15, N17, P3 and P12 to P14 are bare diffusion between two gates. P4, P5
and P6 lie between the hold chain's narrow devices, whose diffusion is 0.30 um high
beside each 0.15 um channel, so the devices' own diffusion joins them and no strip
is drawn there. XN3 and XP5 stand in one column with separate gates, and XP3, XP4
and XP15 have no NMOS in their columns. XN3's gate runs in poly along the NMOS side
of the upper gap to the X gates of the Q driver and XP3, which are joined in the gap
and contacted at x = 1.53 um.

Seven nets cross the VDD rail on nine vertical Metal2 lines, CLK and IB on two each.

.. list-table:: Metal2 lines across the VDD rail
   :header-rows: 1

   * - Net
     - x (um)
     - From the lower row
     - To the upper row
   * - X
     - 1.67
     - the divider block's X link
     - the X gates' contact in the gap
   * - CLK
     - 2.24
     - XN8's contact below its band
     - XP4's contact beside the VDD rail
   * - A
     - 2.67
     - XN7's contact beside the VDD rail
     - the A link across the gap
   * - IB
     - 3.525
     - IB's track beside the PMOS band
     - XP6's contact beside the VDD rail
   * - PB
     - 4.38
     - the PB link in the gap
     - XP7's contact beside the VDD rail
   * - M
     - 5.09
     - the end-of-cycle block's M link
     - M's track below the NMOS band
   * - IB
     - 5.805
     - IB's track beside the PMOS band
     - XP13's contact beside the VDD rail
   * - CLK
     - 7.085
     - XN16's contact below its band
     - XP15's contact beside the VDD rail
   * - C
     - 7.515
     - XN15's contact beside the VDD rail
     - the C link along the gap

The two CLK lines are joined in the lower row along the track below the NMOS band,
from the divider block to XN16's contact. Across the shared supply columns the upper
row has two tracks that pass, taken by Q and M, so IB reaches its two gates on two
lines, joined in the lower row beside the PMOS band. Q runs in the upper row beside
the PMOS band from its driver to XP5 and steps up to XP14's contact beside the VDD
rail, because XP14 is too wide for a contact beside its band. M runs below the NMOS
band from XN6 and XN12 to the MN inverter. The pins are on Metal1: CLK on the lower
row's track below the NMOS band, MOD_IN and P beside the lower VSS rail on pads
widened over two crossings of the router's grid, and Q and MOD_OUT on the upper
row's links across the gap at x = 0.96 um and 9.12 um.

The cell's extracted wiring, signoff's figure DIV23_X1.wiring_fF, is bounded by a
goal of at most 15 fF in signoff/dual-latch.toml. That is the compact estimate of
12 fF (0.7 fF on each of the ten wired inner nets PB, IB, A, N3, B, X, C, E, M and
MN, and 1.0 fF on each of the five pin nets) with a quarter more. The drawing
extracts 14.94 fF. The table gives the capacitance on each net in signoff's
extracted netlist of commit 4b90eda (``signoff run --only
drc,lvs,pex,lef,abutment,original,goals``). A coupling between two signal nets
counts on both, so the column adds up to more than the total.

.. list-table:: Extracted wiring by net (fF)
   :header-rows: 1

   * - Net
     - Capacitance
     - Largest parts
   * - CLK
     - 4.14
     - 1.32 to VSS, 0.65 to VDD, 0.36 to X, 0.33 to C, 0.32 to A
   * - IB
     - 3.02
     - 0.73 to VDD, 0.58 to PB, 0.46 to M, 0.29 to Q, 0.23 to VSS
   * - M
     - 2.48
     - 0.69 to VSS, 0.57 to PB, 0.46 to IB, 0.26 to VDD, 0.17 to C
   * - PB
     - 1.85
     - 0.58 to IB, 0.57 to M, 0.36 to VDD, 0.12 to Q
   * - Q
     - 1.68
     - 0.57 to VDD, 0.29 to IB, 0.17 to CLK, 0.15 to VSS, 0.12 to PB
   * - X
     - 1.41
     - 0.39 to VSS, 0.36 to CLK, 0.30 to VDD, 0.12 to A, 0.11 to B
   * - C
     - 1.41
     - 0.38 to VDD, 0.33 to CLK, 0.19 to VSS, 0.17 to M
   * - A
     - 1.23
     - 0.32 to CLK, 0.31 to VDD, 0.20 to IB, 0.12 to X
   * - B
     - 0.71
     - 0.23 to VDD, 0.15 to CLK, 0.11 to X
   * - P, MOD_IN
     - 0.61, 0.60
     - about half to VSS
   * - E, MN
     - 0.63, 0.58
     - about 0.25 to VDD each
   * - N3
     - 0.32
     -
   * - MOD_OUT
     - 0.14
     -
   * - bare nodes
     - 0.02 or less each
     -

IB, M and PB are large because each crosses the cell on long lines, but IB and PB
change only with MOD_IN and P, and M once in each MOD_IN cycle, so they cost little
energy. CLK is the net that costs the energy and the rate.

Figures
~~~~~~~

No signoff bench measures DIV23_X1 yet, because tog_div23_x1 is not built. The
figures below come from ngspice decks written for this guide and kept outside the
repository, one thread each, with the kit's models (mos_tt at 1.2 V and 25 C,
mos_ss at 1.08 V and 125 C). Each deck drives CLK from the kit's sg13g2_inv_1, fed
by an ideal clock with 20 ps edges, and loads Q with a second DIV23_X1's CLK and
2 fF, as the toggle benches do. The second stage's MOD_OUT drives MOD_IN, so
MOD_IN toggles as in a chain. The second stage has P low and MOD_IN high.

.. list-table:: The decks
   :header-rows: 1

   * - Figure
     - How it is measured
   * - fmax, divide-by-2
     - P low. A rate passes when each of MOD_OUT's last 10 periods is 4 clock
       periods and each of Q's is 2, within 2% of a clock period. Bisection from 1
       to 8 GHz in 8 steps, so a rate is found to within 0.8%.
   * - fmax, divide-by-3
     - P high. The stage divides by 3 and by 2 in turn, so each MOD_OUT period is 5
       clock periods and Q's periods are 2 and 3.
   * - Energy per output cycle at a 1 GHz clock
     - P low. The cell's VDD charge plus the clock pin's share (the driver's supply
       less that of an identical unloaded driver) over 16 output cycles, after 12
       clock cycles, times the supply
   * - Chain
     - Four stages, the first clocked through sg13g2_inv_1, the last with MOD_IN
       high and 2 fF on Q. P of the stages is the ratio less 16 in binary. A ratio
       passes when each of the last 5 periods of the first stage's MOD_OUT and of
       the last stage's Q is the ratio times the clock period, within 2% of a clock
       period.

The table puts the schematic (cells/DIV23_X1.spice of commit 4b90eda, no wiring
and no junction areas) beside the extracted cell (``signoff extract
signoff/dual-latch.toml`` at commit 4b90eda).

.. list-table:: DIV23_X1, schematic and extracted
   :header-rows: 1

   * - Figure
     - tt schematic
     - tt extracted
     - ss schematic
     - ss extracted
   * - fmax, divide-by-2
     - 4.49 GHz
     - 3.64 GHz
     - 2.81 GHz
     - 2.20 GHz
   * - fmax, divide-by-3
     - 4.01 GHz
     - 3.47 GHz
     - 2.61 GHz
     - 2.11 GHz
   * - Energy per output cycle at a 1 GHz clock, divide-by-2
     - 51.9 fJ
     - 74.8 fJ
     - 41.2 fJ
     - 60.2 fJ
   * - of which the clock pin's share
     - 13.5 fJ
     - 23.5 fJ
     - 10.8 fJ
     - 18.8 fJ
   * - Chain of four, ratios 16, 23 and 31
     - exact at 1 and 3.8 GHz
     - exact at 1 and 3.3 GHz
     - exact at 1 and 2.4 GHz
     - exact at 1 and 1.9 GHz

The rate rows take the lower of the two modes. By these decks the extracted cell
meets the rate rows (3.2 GHz at tt, 1.8 GHz at ss) and the energy rows (90 fJ at
tt, 75 fJ at ss), and its area, 72.6 um2 by signoff's figure, meets the area row
(160 um2) and its stretch (87.1 um2). It misses the stretch rows for rate and
energy (4.5 GHz and 45 fJ at tt). The drawing costs 13% of the rate at tt and 19%
at ss, and 44% more energy at tt and 46% at ss. The clock pin's share grows by
three quarters, because CLK carries 4.14 fF of wiring besides its 3.12 um of gates,
and the load stage's CLK pin, which Q drives, is as heavy.

Sizes and circuits tried
~~~~~~~~~~~~~~~~~~~~~~~~

The circuit and widths of this guide came from the trials below, each measured with
the decks of Figures. Trials 1 and 2 were not committed and were judged within 5%
of a clock period rather than 2%. Widths are NMOS / PMOS in um.

.. list-table:: Trials (rates in divide-by-2 and divide-by-3, energy in divide-by-2)
   :header-rows: 1

   * - #
     - Circuit and drawing
     - tt
     - ss
     - Run
   * - 1
     - 30 devices. MOD_IN sampled in the cycle with Q high, the divider's first
       stage gated by the end-of-cycle node and an inverted P, the end-of-cycle
       first stage a NAND of MOD_IN and Q
     - 3.12, 3.09 GHz, 52.2 fJ
     - 1.92, 1.90 GHz, 41.4 fJ
     - schematic, not committed
   * - 2
     - 34 devices. MOD_IN sampled at the end of Q's first low cycle, the swallow
       term from a static NAND of P, MOD_IN and the end-of-cycle node, which
       stores the inverse of M
     - 5.08, 3.61 GHz, 50.9 fJ
     - 3.22, 2.37 GHz, 40.4 fJ
     - schematic, not committed
   * - 3
     - 38 devices. The logic of this guide, with the divider's hold chain ending
       under its clock device and the end-of-cycle first stage at 0.15 / 0.30
     - 4.08, 3.98 GHz, 47.3 fJ
     - 2.48, 2.44 GHz, 37.7 fJ
     - schematic of commit 0d73f2d
   * - 4
     - 39 devices. The hold chain gated by Q beside A, as in this guide, the
       end-of-cycle first stage at 0.15 / 0.30
     - 4.04, 3.95 GHz, 47.1 fJ
     - 2.46, 2.40 GHz, 37.6 fJ
     - schematic of commit 738ab72
   * - 4, drawn
     - Trial 4 drawn, 15.63 fF of wiring
     - 2.76, 2.69 GHz, 73.9 fJ
     - 1.61, 1.60 GHz, 59.3 fJ
     - extracted at commit 3abd684
   * - 5
     - The end-of-cycle first stage's PMOS at 0.50, as in this guide
     - 4.35, 4.01 GHz, 49.6 fJ
     - 2.69, 2.59 GHz, 39.4 fJ
     - schematic of commit 0d616f8
   * - 5, drawn
     - Trial 5 drawn, 15.18 fF of wiring
     - 3.41, 3.33 GHz, 73.7 fJ
     - 2.04, 1.99 GHz, 59.3 fJ
     - extracted at commit 0d616f8
   * - 5, redrawn
     - Trial 5 with its Metal2 lines further apart and narrower input pins,
       14.90 fF of wiring
     - 3.41, 3.33 GHz, 73.2 fJ
     - 2.04, 1.99 GHz, 58.9 fJ
     - extracted at commit bda17a3
   * - 6
     - The end-of-cycle first stage's PMOS at 0.70, as in this guide
     - 4.49, 4.01 GHz, 51.9 fJ
     - 2.81, 2.61 GHz, 41.2 fJ
     - schematic of commit 4b90eda
   * - 6, drawn
     - This guide's drawing, with XP14 contacted beside the VDD rail, 14.94 fF of
       wiring
     - 3.64, 3.47 GHz, 74.8 fJ
     - 2.20, 2.11 GHz, 60.2 fJ
     - extracted at commit 4b90eda

Trial 1 stopped on the path from CLK through Q and the next stage's MOD_OUT, which
had one clock period. Trial 2 was slowest in divide-by-3, where its swallow term
passes through the static NAND. Trial 4's drawing stopped at 2.8 GHz at tt in the
end-of-cycle flip-flop. In a run of its extracted netlist at 3 GHz, C rose to only
0.70 V in the half period after Q fell, through the four 0.30 um PMOS in series with
about 1.5 fF of wiring on C, so M never rose. With the PMOS at 0.50 um the drawing
divides up to 3.41 GHz at about the same energy. In the same netlist of trial 4,
removing the wiring of CLK raised the divide-by-2 rate at tt to 3.13 GHz, removing
Q's to 2.82 GHz and removing both to 3.23 GHz (bisections of 6 steps from 2 to 6
GHz), so the rest of the drawing's loss is in the junctions and inner wiring.

Trial 5 redrawn met the tt rate row by 4% in divide-by-3, so its extracted netlist
was run with device widths edited and its wiring and junctions kept (bisections of 7
steps from 2.8 to 4.2 GHz, divide-by-3 at tt). From 3.32 GHz, the end-of-cycle first
stage's PMOS at 0.70 um gave 3.51 GHz, the Q driver at 0.70 / 1.00 gave 3.39 GHz,
the divider's NMOS XN7 and XN8 at 0.50 um with XP10 at 0.60 um gave 3.42 GHz, the
end-of-cycle second and third stages at 0.40 um gave 3.38 GHz, and XP3 and XP4 at
0.70 um gave 3.28 GHz. These edits were not drawn, so they only guided the choice.
XN8 at 0.50 um would leave no room for its contact below the band, and the PMOS at
0.70 um became trial 6.

Chain
~~~~~

The chain bench chain_div23 runs four extracted DIV23_X1 in a chain, programmed
for ratios 16, 23 and 31 (Characterisation, section Chain bench), at a 1 GHz clock
and at 0.9 times the cell's fmax (2.94 GHz at tt, 1.77 GHz at ss). In the ``signoff
run`` of CI on a fresh clone of commit e2253f3, each chain divided by exactly its
ratio over the last 8 cycles of the first stage's MOD_OUT at tt, at both clocks. At
ss ngspice found no operating point for the deck (transient operating point, time
step too small at the first chain's clock node), so the rows
div23_chain_divides_16, div23_chain_divides_23 and div23_chain_divides_31 have no
ss value and stay in signoff/pending.

What was not run
~~~~~~~~~~~~~~~~

DIV23_X1 has no Verilog model or Liberty in the project yet, and ``dl char`` leaves
it out. Its characterisation exists on the branch div23-char-merge, but that run
characterised an earlier drawing, and on this drawing one leakage state converges
only through ngspice's transient operating point, which ``dl char`` refuses.
signoff's toggle bench tog_div23_x1 is not part of the project yet. Its development
runs took more than 30 minutes a corner, most of it in eight clock stops, and at ss
its divide-by-2 check rejected the cell, whose Q periods spread by 4% of a clock
period as MOD_IN moves. So signoff has judged none of the cell's rate, energy or
fmin rows. The development runs gave a divide-by-3 rate of 3.27 GHz at tt and
1.97 GHz at ss, 72.5 fJ at tt and 58.5 fJ at ss, and a shortest clock stop of about
3.6 us at ss (fmin about 140 kHz), none of them judged. The routed block has no
DIV23_X1 chain yet. signoff/pending lists these items.
