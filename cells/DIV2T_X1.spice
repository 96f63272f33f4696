* DIV2T_X1 true single-phase clock divide-by-2

.subckt DIV2T_X1 CLK Q Q_N VDD VSS
* first stage, follows the inverse of X while CLK is low
XP1 P1 X VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XP2 A CLK P1 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN1 A X VSS VSS sg13_lv_nmos w=0.22u l=0.13u ng=1 m=1
* second stage, precharged while CLK is low
XP3 B CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XN2 B A N2 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XN3 N2 CLK VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
* third stage, drives X on the rising edge and holds it while CLK is low
XP4 X B VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN4 X CLK N4 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XN5 N4 B VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
* output buffer from X, and the inverted output from Q
XN6 Q X VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP6 Q X VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XN7 Q_N Q VSS VSS sg13_lv_nmos w=0.22u l=0.13u ng=1 m=1
XP7 Q_N Q VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
.ends
