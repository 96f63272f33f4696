* DIV2SR_X1 static divide-by-2 with asynchronous active-low reset

.subckt DIV2SR_X1 CLK RESET_B Q Q_N VDD VSS
* clock inverter
XN1 CLKB CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP1 CLKB CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* first latch, transparent while CLK is low
XN2 M CLKB Q_N VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP2 M CLK Q_N VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* first latch NAND, M to MB, held high while RESET_B is low
XN3 X1 M VSS VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 m=1
XN11 MB RESET_B X1 VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 m=1
XP3 MB M VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XP11 MB RESET_B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* first latch keeper, clocked half beside M
XN5 M CLK N4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN4 N4 MB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP5 M CLKB P4 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XP4 P4 MB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* second latch, transparent while CLK is high
XN6 S CLK MB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP6 S CLKB MB VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XN7 Q S VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XP7 Q S VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
* second latch keeper, a clocked NAND of Q and RESET_B; RESET_B low cuts
* its pull-down, and XP12 passes MB, held high, to S
XN12 S RESET_B Y8 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN9 Y8 CLKB N8 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN8 N8 Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP9 S CLK P8 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XP8 P8 Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XP12 S RESET_B MB VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* inverted output, fed back to the first latch
XN10 Q_N Q VSS VSS sg13_lv_nmos w=0.34u l=0.13u ng=1 m=1
XP10 Q_N Q VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
.ends
