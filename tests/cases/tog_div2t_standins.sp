* Stand-in cells for the clock stops of tog_div2t_x1

* Inverter with a smooth transfer and a fixed supply current
.subckt sg13g2_inv_1 Y A VDD VSS
bout y vss v = v(vdd,vss)*0.5*(1 - tanh(20*(v(a,vss)/v(vdd,vss) - 0.5)))
rsupply vdd vss 100k
.ends

* Toggle of two ideal latches whose held high level leaks away: 10 fF over
* 1 Gohm falls to where Q leaves its 5% band (0.529 of the supply) in 6.36 us,
* at either CLK level. A held low level stays.
.subckt DIV2T_X1 CLK Q Q_N VDD VSS
cclock clk vss 1f
bnext next vss v = v(vdd,vss) - v(slave,vss)
smaster next master clk vss standin_open_high
cmaster master vss 10f
rmaster master vss 1g
emaster master_out vss master vss 1
sslave master_out slave clk vss standin_closed_high
cslave slave vss 10f
rslave slave vss 1g
bq q vss v = v(vdd,vss)*0.5*(1 + tanh(50*(v(slave,vss)/v(vdd,vss) - 0.5)))
bq_n q_n vss v = v(vdd,vss) - v(q,vss)
rsupply vdd vss 10k

* Hold the slave low for the first 0.1 ns, since the loop's DC solution is midway
vstart start vss pulse(1.2 0 0.1n 10p 10p 1 2)
sstart slave vss start vss standin_closed_high
.model standin_closed_high sw(vt=0.6 vh=0.05 ron=100 roff=1e15)
.model standin_open_high sw(vt=0.6 vh=0.05 ron=1e15 roff=100)
.ends
