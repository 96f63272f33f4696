* DIV2S_X1 static divide-by-2

.subckt DIV2S_X1 CLK Q Q_N VDD VSS
* clock inverter
XN1 CLKB CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XP1 CLKB CLK VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
* first latch, transparent while CLK is low
XN2 Q_N CLKB M VSS sg13_lv_nmos w=0.22u l=0.13u ng=1 m=1
XP2 Q_N CLK M VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XN3 MB M VSS VSS sg13_lv_nmos w=0.22u l=0.13u ng=1 m=1
XP3 MB M VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XN4 M MB N4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN5 N4 CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP4 M MB P4 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XP5 P4 CLKB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* second latch, transparent while CLK is high
XN6 MB CLK S VSS sg13_lv_nmos w=0.22u l=0.13u ng=1 m=1
XP6 MB CLKB S VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XN7 Q S VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XP7 Q S VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XN8 S Q N8 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN9 N8 CLKB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP8 S Q P8 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XP9 P8 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* inverted output, fed back to the first latch
XN10 Q_N Q VSS VSS sg13_lv_nmos w=0.22u l=0.13u ng=1 m=1
XP10 Q_N Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends
