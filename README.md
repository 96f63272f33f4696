# dual-latch

dual-latch is a library of frequency-divider cells for the IHP SG13G2 kit at 1.2 V,
made for the feedback divider chain of a PLL at the least energy per output cycle.
Its core is the static divide-by-2 of the paper "A 75 GHz Current Mode Logic Static
Frequency Divider Realized in a Commercially Available InP Process" (Section II):
two D-latches clocked 180 degrees apart, with the second latch's output fed back
inverted to the first. The cells are re-sized for the kit's low-voltage MOS devices,
drawn from Python source and proven after extraction. The measure is the kit's own
divider, sg13g2_dfrbp_1 wired as a toggle.

## Cells

| Cell | Circuit | Ports | State |
|---|---|---|---|
| DIV2S_X1 | static latch pair in CMOS with transmission-gate latches, clocked keepers and an internal clock inverter | CLK in; Q, Q_N out | drawn and characterised at typ and slow |
| DIV2SR_X1 | DIV2S_X1 with an asynchronous active-low reset: a NAND in place of the first latch's inverter and a clocked NAND keeper in the second latch | CLK, RESET_B in; Q, Q_N out | drawn and characterised at typ and slow, misses its rate rows (doc/cells.rst) |
| DIV2T_X1 | true single-phase clock (TSPC) divider, dynamic: a nine-transistor Yuan-Svensson divider with an output buffer and Q_N from Q | CLK in; Q, Q_N out | drawn and characterised at typ and slow, with its lowest clock rate from four clock stops |
| DIV23_X1 | divide-by-2/3 stage of a modular programmable divider: two TSPC flip-flops with the swallow and end-of-cycle gating in their first stages, dynamic | CLK, P, MOD_IN in; Q, MOD_OUT out | drawn and checked in a four-stage chain (chain_div23); not characterised yet, and its toggle bench is not built yet |
| DIV2S_X2, DIV2T_X2 | X2 variants | | not built yet |
| DIV2CML_NKA, DIV2CML_KA | MOS CML blocks without and with keep-alive current | | not built yet |

Q toggles on each rising edge of CLK. DIV2S_X1 and DIV2T_X1 have no reset and start
in an unknown state, which the Verilog model takes as state 0. signoff/pending lists every part of
the plan that is not built yet.

In DIV2S_X1 the first latch is transparent while CLK is low and the second while CLK
is high. Each latch is a transmission gate into an inverter, held by a clocked
inverter while its gate is shut. Q is the second latch's inverter output, and a
separate inverter makes Q_N, which feeds the first latch. Both outputs lie inside
the divide loop, so the Liberty allows 8 fF on Q (the next stage's CLK and a short
route) and 1 fF on Q_N; take a complement from an inverter on Q. The cell is 9 sites wide
(4.32 um by 7.56 um) and has 20 transistors, drawn with shared diffusion, every
transistor against the well edge, each latch in one row and Metal2 only across the
rows (doc/cells.rst). The schematic is cells/DIV2S_X1.spice.

DIV2T_X1 is dynamic. While CLK is held low or high its inner nodes float, so it keeps
its state only for a limited time and has a lowest clock rate, which a Liberty file
cannot express. doc/cells.rst gives it at both corners, and `dl sheet DIV2T_X1`
shows the specification's row for it at ss.
The cells are verified at the tt and ss corners of the Liberty files only. With fast
transistors at 125 C, DIV2T_X1 fails to divide when the CLK transition approaches
the Liberty's max_transition (0.64 ns), so drive its CLK with sharp edges there.

## What you need

- The IHP SG13G2 kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`).
- Magic, Netgen, KLayout and ngspice on `PATH`.
- Python 3.11 or newer. The make targets make a virtual environment in `.venv` and
  install the package with the registry packages it imports: klayout and numpy, and
  pytest for the tests.
- `signoff`, the project's sign-off command. The project does not write or wrap its
  checks. Only a `signoff run` that ends in SIGNOFF PASS is signed off. Until then the
  run ends in SIGNOFF OPEN with every failing item listed in signoff/pending. A row
  that three recorded design attempts miss may be given `out_of_reach` in the locked
  specification by its owner. Its limit stays, and a `--release` run with it still
  ends in SIGNOFF OPEN, which this README then states with the row's name. No row has
  `out_of_reach` today.

## The two commands

| Command | What it does |
|---|---|
| `make` | the main job: sets up `.venv`, generates and characterises every cell into build/, runs `signoff run signoff/dual-latch.toml` and `make schematic`, then prints signoff/pending |
| `make test` | the tests: unit tests, every cell generated from source, `dl char`, the cross-check of the figures that signoff does not simulate, `make block`, `signoff run` whole, `make schematic`, and the pending list |
| `make block` | places and routes the test block fbdiv with OpenROAD-flow-scripts and writes build/block/6_final.odb and 6_final.gds (doc/block.rst). It runs the flow's steps one by one with their output in build/block/flow.log, and prints one line a step with its time (`block: route took N s`). A failing step is named with the log, and the target fails |
| `make schematic` | runs `signoff sim signoff/dual-latch.toml tog_div2s_x1 tog_div2sr_x1 --schematic --out build/signoff/schematic`, which simulates the toggle benches on the hand schematics (cells/CELL.spice) and the kit's netlists at tt and ss, about 5 minutes on 2 cores. signoff sim exits 1 when a row misses on the schematic, so the target passes when build/signoff/schematic/spec/values.csv holds a value for each row of each bench at each of its corners, and fails otherwise. `dl sheet` reads these values |

CI runs `bash .ci/run`, which checks that the tools are there and calls `make test`.
`make views` copies the built LEF, Liberty and Verilog to lef/, lib/ and cells/ for
commit. CI never runs it, so the rebuilt check compares what is committed with what
CI has just built.

## The dl command

| Command | What it does |
|---|---|
| `dl gen CELL... --out build/` | draws the devices with the kit's Magic generators, places and wires them with klayout.db, and writes build/gds/CELL.gds (flat, one top cell), build/lef/CELL.lef and build/lef/dual_latch.lef (the site). An unknown cell, a cell that is not built yet, a missing Magic or kit, or a Magic run that fails stops it with one error line and no GDS or LEF. An `--out` folder that cannot be written stops it with one error line before Magic runs, and nothing is written |
| `dl char [--corner typ] [--corner slow]` | runs `signoff extract`, then one ngspice process per corner on the extracted netlists, and writes build/lib/dual_latch_typ_1p20V_25C.lib, build/lib/dual_latch_slow_1p08V_125C.lib and build/verilog/CELL.v. It has no option for another build folder, because `signoff extract` always writes build/extracted. doc/characterisation.rst says how each figure is measured |
| `dl sheet CELL` | prints the datasheet: function, ports, the Liberty's headline figures at both corners, and the cell's specification rows from the last full `signoff run`. Each row's values come from build/signoff/dual-latch/spec/values.csv and its status from signoff's report.json as signoff gives it (met, missed, pending with the reason, stretch met or missed, not measured). A second table puts the cell's rate and energy at tt and ss beside those of the kit flop, from rows kit_fmax_tt, kit_fmax_ss, kit_energy_tt and kit_energy_ss of the same values.csv. In both tables each figure of the toggle bench (a row whose figure starts with tog_ and the cell's name) has the schematic's value beside it, from build/signoff/schematic/spec/values.csv of `make schematic`, with no verdict. Without that folder the schematic column says not run and a line under each table names `make schematic`. A cell that is not built yet is named as such. Missing results stop it with one error line that names the command which makes them, and a garbled report or values file, the schematic's included, stops it with one error line |
| `dl check CELL... --drc --lvs` | runs `signoff run signoff/dual-latch.toml --only drc,lvs --out build/signoff/check` and prints the named cells' items from build/signoff/check/report.json. The full run's results in build/signoff/dual-latch are left as they were. An unknown cell or one that is not built yet is refused before signoff runs. A missing or unreadable report, a cell with no item or a failing item gives a non-zero exit. `--report FILE` reads a report without running signoff |

`--kit` names the kit under `$PDK_ROOT` for `dl gen` (default `ihp-sg13g2`).

The kit's KLayout DRC deck runs through signoff, so `dl check --drc` delivers the
kit's DRC. Signoff's LVS is Magic extraction matched by Netgen. The kit's KLayout LVS
script is not run by the project, because the project writes no second runner for a
check that signoff makes.

## Results

The results come from the `signoff run signoff/dual-latch.toml` of a CI run on a
fresh clone at commit c973ddf on this machine (pinned to 2 cores), which ended in
SIGNOFF OPEN with every open item in signoff/pending.

| Check | DIV2S_X1 | DIV2SR_X1 | DIV2T_X1 |
|---|---|---|---|
| drc (kit's KLayout deck) | pass | pass | pass |
| abutment (each cell in every flip beside itself, the others, sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_dfrbp_1) | pass, 57 side-by-side junctions in 10 rows | | |
| lvs (Magic and Netgen) | pass, 20 devices and 5 ports | pass, 24 devices and 6 ports | pass, 13 devices and 5 ports |
| pex, lef, original | pass, 7.79 fF of wiring (goal: at most 8 fF) | pass, 9.76 fF (at most 10.25 fF) | pass, 4.51 fF (at most 6.375 fF) |
| logic (Verilog and Liberty against the extracted netlist at tt and ss) | pass | pass | pass |
| liberty, arcs (OpenSTA and Yosys read both corners; every table against signoff's ngspice runs) | pass | pass | pass |
| rebuilt (lef/, lib/, cells/*.v) | pass | pass | pass |
| faults (non-inverted feedback, same clock phase, reset on one latch only, stale Liberty) | pass, each caught | | |
| routed (fbdiv with a DIV2T_X1, two DIV2S_X1 and a DIV2SR_X1 among kit cells: kit DRC and LVS) | pass, 169 devices match | | |

The toggle benches drive CLK from a kit inverter on its own supply and load Q with
the CLK pin of an identical stage plus 2 fF. tog_div2s_x1 measures, beside DIV2S_X1
on their own supplies, the kit's sg13g2_dfrbp_1 wired as a toggle under the same
drive and load and in the anchor setup (an ideal 20 ps clock and 2 fF). signoff
judges the kit flop's rows and the ratios of each cell to the kit from the same run.
The schematic figures come from `make schematic` of the same tree. The rows of
min_period and of the largest loads come from the Liberty that `dl char` wrote for
commit f2463f9, which lowered max_capacitance and changed nothing else in it.

| Figure | DIV2S_X1 | DIV2SR_X1 | DIV2T_X1 | sg13g2_dfrbp_1 |
|---|---|---|---|---|
| placement area | 32.7 um2 | 36.3 um2 | 25.4 um2 | 52.6 um2 (kit LEF) |
| area judged by the spec rows (bounding box with well overhang) | 38.4 um2 | 42.2 um2 | 30.7 um2 | |
| highest toggle rate, tt | 3.06 GHz | 2.93 GHz | 6.47 GHz | 3.20 GHz |
| highest toggle rate, ss | 1.75 GHz | 1.68 GHz | 4.16 GHz | 1.95 GHz |
| the same on the schematic, tt and ss | 4.33 and 2.47 GHz | 3.97 and 2.37 GHz | 6.06 and 3.90 GHz | |
| energy per output cycle at a 1 GHz clock, tt | 58.7 fJ | 62.2 fJ | 40.9 fJ | 131.2 fJ |
| energy per output cycle at a 1 GHz clock, ss | 47.7 fJ | 50.6 fJ | 32.9 fJ | 105.7 fJ |
| the same on the schematic, tt and ss | 27.1 and 21.6 fJ | 31.5 and 25.2 fJ | 33.3 and 26.2 fJ | |
| lowest clock rate, tt and ss | static | static | 4.5 kHz and 31.5 kHz | static |
| CLK capacitance rising and falling, typ (Liberty) | 4.9 and 4.8 fF | 4.7 and 4.7 fF | 3.8 and 4.0 fF | 3.0 and 2.5 fF (kit Liberty) |
| min_period, typ and slow (Liberty, with the largest loads below) | 0.384 and 0.659 ns | 0.396 and 0.659 ns | 0.198 and 0.373 ns | |
| largest load on Q and on Q_N (Liberty max_capacitance) | 8 and 1 fF | 8 and 1 fF | 15 and 15 fF | 300 fF each (kit Liberty) |

Against the kit flop, signoff's ratio goals in the same run are:

| Ratio to sg13g2_dfrbp_1 | DIV2S_X1 | DIV2SR_X1 | DIV2T_X1 |
|---|---|---|---|
| rate, tt | 0.958 | 0.917 | 2.022 |
| rate, ss | 0.897 | 0.859 | 2.134 |
| energy, tt | 0.448 | 0.474 | 0.312 |
| energy, ss | 0.452 | 0.479 | 0.311 |

DIV2T_X1 meets every binding row of its bench at both corners: the rate rows
(5.1 GHz at tt, 2.8 GHz at ss), the energy rows (55 fJ, 45 fJ) and fmin (at most
5 MHz at ss). It toggles at twice the kit flop's rate for under a third of its
energy. It is dynamic: its Liberty leakage (3.3 uW at typ) is the mean of a CLK-low
state of 20 nW and a CLK-high state of 6.5 uW, in which its second stage sits near
half the supply. DIV2S_X1 and DIV2SR_X1 meet their energy rows (60 and 70 fJ at tt,
50 and 58 fJ at ss) and miss their rate rows (4.2 and 3.8 GHz at tt, 2.3 and
2.1 GHz at ss). Their schematics divide 36 to 42% faster, so the drawings' 7.8 and
9.8 fF of wiring set the rate, above all about 1 fF between CLK and CLKB
(doc/cells.rst). Three design attempts at DIV2S_X1's rate rows and two at
DIV2SR_X1's are recorded there. In the same run the kit flop's anchor figures
(3.20 GHz and 116.6 fJ at tt, 1.95 GHz and 93.7 fJ at ss) lie inside the narrow rows
that pin the benches.

## Layout of the repository

| Path | Contents |
|---|---|
| src/dual_latch/ | the package and the `dl` command |
| cells/ | schematics (CELL.spice, written by hand) and Verilog models (CELL.v, generated by `dl char`) |
| lef/, lib/ | committed LEF and Liberty, generated by `dl gen` and `dl char` and compared by the rebuilt check |
| signoff/ | dual-latch.toml, the locked dual-latch.limits.toml and pending |
| tests/ | pytest tests, with tests/cases/ for inputs the project writes and tests/faults/ for planted faults |
| block/ | the test block's Verilog, constraints, flow configuration and checks |
| doc/ | template.rst, characterisation.rst, block.rst, design_review.rst, ci.rst |
