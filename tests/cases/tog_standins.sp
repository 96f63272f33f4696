* Stand-in cells for the toggle bench test

* Inverter with a smooth transfer and a fixed supply current
.subckt sg13g2_inv_1 Y A VDD VSS
bout y vss v = v(vdd,vss)*0.5*(1 - tanh(20*(v(a,vss)/v(vdd,vss) - 0.5)))
rsupply vdd vss 100k
.ends

* Divider that never divides: Q stays low whatever CLK does
.subckt DIV2S_X1 CLK Q Q_N VDD VSS
cclock clk vss 1f
rq q vss 1k
rq_n q_n vdd 1k
rs s vss 1meg
rm m vss 1meg
rmb mb vss 1meg
rsupply vdd vss 100k
.ends

* Toggle flop of two ideal latches, fast enough to divide at any rate tried
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
cclock clk vss 1f
smaster d master clk vss standin_open_high
cmaster master vss 10f
emaster master_out vss master vss 1
sslave master_out slave clk vss standin_closed_high
cslave slave vss 10f
eq q vss slave vss 1
bq_n q_n vss v = v(vdd,vss) - v(slave,vss)
rsupply vdd vss 10k

* Hold Q low for the first 0.1 ns, since the loop's DC solution is midway
vstart start vss pulse(1.2 0 0.1n 10p 10p 1 2)
sstart slave vss start vss standin_closed_high
.model standin_closed_high sw(vt=0.6 vh=0.05 ron=100 roff=1g)
.model standin_open_high sw(vt=0.6 vh=0.05 ron=1g roff=100)
.ends
