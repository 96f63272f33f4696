* DIV23_X1 true single-phase clock divide-by-2/3 stage

.subckt DIV23_X1 CLK P MOD_IN Q MOD_OUT VDD VSS
* input inverters, P to PB and MOD_IN to IB
XN1 PB P VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP1 PB P VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XN2 IB MOD_IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP2 IB MOD_IN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* divider's first stage, A follows the inverse of X while CLK is low, and is held
* high while Q is low in the cycle that the end-of-cycle logic swallows
XP3 P3 X VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XP4 A CLK P3 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XP5 A Q P6 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XP6 P6 IB P5 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XP7 P5 PB P4 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XP8 P4 M VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XN3 A X N3 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XN4 N3 IB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XN5 N3 PB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XN6 N3 M VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* divider's second stage, precharged while CLK is low
XP9 B CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XN7 B A N7 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XN8 N7 CLK VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
* divider's third stage, drives X on the rising edge
XP10 X B VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN9 X CLK N9 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XN10 N9 B VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
* Q driver
XN11 Q X VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP11 Q X VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
* end-of-cycle first stage, C = !(M | IB | Q) while CLK is low
XP12 P12 M VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XP13 P13 IB P12 VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XP14 P14 Q P13 VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XP15 C CLK P14 VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XN12 C M VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN13 C IB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN14 C Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* end-of-cycle second stage, precharged while CLK is low
XP16 E CLK VDD VDD sg13_lv_pmos w=0.22u l=0.13u ng=1 m=1
XN15 E C N15 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XN16 N15 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* end-of-cycle third stage, drives M on the rising edge
XP17 M E VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XN17 M CLK N17 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XN18 N17 E VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* MOD_OUT driver through MN
XN19 MN M VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP19 MN M VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XN20 MOD_OUT MN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP20 MOD_OUT MN VDD VDD sg13_lv_pmos w=0.22u l=0.13u ng=1 m=1
.ends
