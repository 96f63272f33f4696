The fbdiv block
===============

fbdiv is the routed test block of dual-latch, a PLL feedback divider. A DIV2T_X1,
two DIV2S_X1 and a DIV2SR_X1 in series divide a gated input clock by 16, and a kit flop retimes
the last stage's output to the input clock. The block places the double-height
library cells among the kit's sg13g2_stdcell rows and routes them with
OpenROAD-flow-scripts, so that the ``routed`` check of signoff can run the kit's DRC
and LVS on a real placement of each cell.

Ports
-----

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk_in``
     - input
     - Input clock, constrained at a period of 2.5 ns
   * - ``en``
     - input
     - Clock enable, high to divide. It may change only while ``clk_in`` is low.
   * - ``rst_n``
     - input
     - Asynchronous reset of the retiming flop and of the last stage, active low
   * - ``div_out``
     - output
     - ``clk_in`` divided by 16, retimed to the rising edge of ``clk_in``
   * - ``div_raw``
     - output
     - Q of the last stage, not timed

The DIV2S_X1 stages have no reset and start in an unknown state, so ``div_out``
has an unknown phase against ``clk_in`` after power-up. ``rst_n`` holds the last
stage's Q low, so ``div_raw`` and ``div_out`` stay low while it is asserted. The
first stage, DIV2T_X1, is dynamic. If ``en`` holds the clock off for longer than the
stage keeps its state (about 16 us at the slow corner, doc/cells.rst), the stage may
lose its phase, which again leaves ``div_out`` with an unknown phase.

Instances
---------

The structural netlist is ``block/fbdiv.v``. The flow adds port buffers, a clock
tree and filler cells.

.. list-table:: Instances by kind
   :header-rows: 1

   * - Cell
     - Instances
     - Role
     - Added by
   * - DIV2T_X1
     - ``u_stage0``
     - First stage of the divide-by-2 chain, on the fastest clock. Each stage's Q
       drives the next stage's CLK.
     - fbdiv.v
   * - DIV2S_X1
     - ``u_stage1`` and ``u_stage2``
     - Middle stages of the chain
     - fbdiv.v
   * - DIV2SR_X1
     - ``u_stage3``
     - Last stage of the chain, cleared by ``rst_n``
     - fbdiv.v
   * - sg13g2_and2_1
     - ``u_gate``
     - Gates ``clk_in`` with ``en``
     - fbdiv.v
   * - sg13g2_dfrbp_1
     - ``u_retime``
     - Retimes ``u_stage3/Q`` on ``clk_in``
     - fbdiv.v
   * - sg13g2_buf_1
     - 4
     - Port buffers
     - the flow
   * - sg13g2_buf_4
     - 5
     - Clock tree of ``clk_in``
     - the flow
   * - sg13g2_dlygate4sd3_1
     - 2
     - Hold repair
     - the flow
   * - sg13g2_fill_1, sg13g2_fill_2
     - 1786 in all
     - Filler
     - the flow

Running the flow
----------------

Run ``make block`` from the project's root. It needs the GDS of each library cell
in the block (``build/gds/DIV2S_X1.gds``, ``build/gds/DIV2SR_X1.gds`` and
``build/gds/DIV2T_X1.gds``), which
``make cells`` writes, and OpenROAD-flow-scripts in ``$FLOW_HOME``. The
target removes ``build/block`` and runs the flow for ihp-sg13g2 from a clean state
with as many threads as ``nproc`` reports. The flow's steps (synth, floorplan, place,
cts, route and finish) run one at a time, their output goes to
``build/block/flow.log``, and you see one line a step with its wall time
(``block: route took N s``). The final database and layout are then copied out of
the flow's tree. If a step fails, you see ``block: STEP failed, see
build/block/flow.log`` and the target ends with a non-zero exit.

.. list-table:: Files
   :header-rows: 1

   * - Path
     - Contents
   * - ``block/fbdiv.v``, ``block/fbdiv.sdc``
     - Netlist and constraints
   * - ``block/config.mk``
     - Flow configuration
   * - ``block/tracks.tcl``
     - Routing tracks
   * - ``block/rows.tcl``
     - Check of the rails under each library cell
   * - ``block/min_period.tcl``
     - Check of every clock pin against its Liberty ``min_period``
   * - ``block/block.mk``
     - The ``block`` target
   * - ``build/block/6_final.odb``, ``build/block/6_final.gds``
     - The routed block, which signoff reads
   * - ``build/block/flow/``
     - The flow's logs, reports, results and objects

The flow reads the project's views where they are built, and never copies them.

.. list-table:: Flow settings
   :header-rows: 1

   * - Setting
     - Value
   * - LEF
     - ``lef/dual_latch.lef`` (site ``DLSite``), ``lef/DIV2S_X1.lef``, ``lef/DIV2SR_X1.lef`` and
       ``lef/DIV2T_X1.lef``
   * - Liberty
     - ``lib/dual_latch_typ_1p20V_25C.lib`` and ``lib/dual_latch_slow_1p08V_125C.lib``
   * - GDS
     - ``build/gds/DIV2S_X1.gds``, ``build/gds/DIV2SR_X1.gds`` and
       ``build/gds/DIV2T_X1.gds``
   * - Corners
     - slow and typ
   * - Additional site
     - ``DLSite``
   * - Tracks
     - Metal1 to Metal5 at 0.48 um in x and 0.42 um in y, from the die origin
   * - Die and core
     - 120 um by 124.74 um, core from (19.2, 22.68) to (100.8, 105.84) um
   * - Filler
     - sg13g2_fill_1 and sg13g2_fill_2, no decap cells
   * - Detailed routing seed
     - 1

The kit's decap cells break rule M1.b, so the flow fills gaps with filler cells
alone. The platform's own track file does not follow the 0.48 um by 0.42 um grid on
which the library cells place their pins, and ``block/tracks.tcl`` replaces it.

Rows and power grid
-------------------

``initialize_floorplan -additional_sites DLSite`` lays 22 CoreSite rows and 11
DLSite rows. The first kit row, at the bottom of the core, is in R0, and every DLSite
row covers a kit row in R0 and the mirrored row above it. A DIV2S_X1 therefore has
VSS along both its outer edges and VDD along its middle, as the kit rows below it
do. The DLSite rows alternate between R0 and MX, so a cell in an MX row is mirrored.
Its rails fall on the same nets because each cell is symmetric in its rails.

``block/block.mk`` names the library cells of the block in ``BLOCK_CELLS`` and
passes them to the flow, which reads each cell's LEF and GDS. A cell's LEF pin holds
all of the pin's Metal1 and Metal2, joined through Via1, and the cell's other Via1
is obstruction, so that the router reaches a pin on either layer and drops no via
on a via of the cell.

The platform's power grid follows the kit rows with Metal1 rails, VSS at
y = 22.68 + 7.56 k um and VDD halfway between. After the flow, ``block/rows.tcl``
reads ``build/block/6_final.odb`` and prints the lower kit row and the three rail
nets under each cell on DLSite. If a cell stands on a pair with VDD along its outer
edges, it names the cell and ``make block`` fails. ``make block`` then moves one
such cell up by one kit row in a copy of the database
(``tests/cases/shift_row_cell.tcl``) and fails unless the check refuses the copy.

.. list-table:: Library cell placement (kit rows counted from 0 at the bottom of the core)
   :header-rows: 1

   * - Instance
     - Cell
     - Origin (um)
     - Orientation
     - Kit rows
     - Rails bottom, middle, top
   * - ``u_stage0``
     - DIV2T_X1
     - (33.12, 60.48)
     - MX
     - 10 and 11
     - VSS, VDD, VSS
   * - ``u_stage1``
     - DIV2S_X1
     - (28.80, 60.48)
     - MX
     - 10 and 11
     - VSS, VDD, VSS
   * - ``u_stage2``
     - DIV2S_X1
     - (19.68, 52.92)
     - R0
     - 8 and 9
     - VSS, VDD, VSS
   * - ``u_stage3``
     - DIV2SR_X1
     - (20.64, 60.48)
     - MX
     - 10 and 11
     - VSS, VDD, VSS

Timing
------

``block/fbdiv.sdc`` defines ``clk_in`` and a generated clock on each stage's Q,
divided by 2 from its CLK. The input and output delays are 0.4 ns. ``en`` is
launched from the falling edge of ``clk_in``, so that the AND gate never cuts a
clock pulse short. ``div_raw`` is left untimed, because it is the last divided clock
itself and trails ``clk_in`` by the ripple of the chain.

The retiming flop samples the chain's output one ``clk_in`` period after the edge
that set it, so the period must cover the ripple through the four stages and the
flop's setup time. With a period of 2.0 ns that path missed by 0.01 ns at the slow
corner, and the constraints therefore use 2.5 ns.

After the flow, ``block/min_period.tcl`` times the routed block at the slow corner
with OpenSTA's ``report_check_types -min_period`` and fails if a clock pin runs
faster than the ``min_period`` of its Liberty. In ``make block`` on the tree of
commit f2463f9, ``u_stage0/CLK``
(DIV2T_X1) had 2.5 ns against 0.37 ns, a slack of 2.13 ns, and the flow found no
output over its ``max_capacitance``. ``make block`` then runs
the same check with ``tests/cases/fbdiv_fast.sdc``, whose 0.33 ns clock is too fast
for that stage, and fails unless the check refuses it.

``rst_n`` is timed on ``clk_in`` like the other inputs, so its release at
``u_stage3/RESET_B`` is checked for recovery and removal against the rising edge of
``div_stage2``, the clock of that stage. The flow meets removal with two
sg13g2_dlygate4sd3_1 on ``rst_n``.

With two corners, OpenSTA takes the ripple of the divided clocks from the slow
corner in both, so the report gives the retiming path's slow slack under the typ
corner too.

Results
-------

The figures come from one run of the ``block`` target pinned to three cores
(``taskset -c 5,6,7``, so ``nproc`` gave 3) while other simulations ran, on the tree
of the commit that put DIV2T_X1 into the block. The reports are under
``build/block/flow/reports/ihp-sg13g2/fbdiv/base`` and the figures in
``build/block/flow/logs/ihp-sg13g2/fbdiv/base/6_report.json``.

.. list-table:: Results
   :header-rows: 1

   * - Figure
     - Value
   * - Instances without filler
     - 17
   * - Cell area
     - 323 um2, of which the DIV2T_X1 takes 25 um2, the two DIV2S_X1 65 um2 and the
       DIV2SR_X1 36 um2
   * - Core area
     - 6786 um2
   * - Utilisation
     - 5%
   * - Worst setup slack, both corners
     - 0.94 ns
   * - Worst hold slack, both corners
     - 0.22 ns
   * - Violations after detailed routing
     - 0
   * - Wall time of the ``block`` target
     - about 1 min (synth 3 s, floorplan 5 s, place 6 s, cts 6 s, route 10 s,
       finish 9 s, then the checks)
