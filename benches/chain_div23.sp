chain_div23 four DIV23_X1 stages in a modular divider chain

* Input clock period, set per run
.param period=1n edge=20p

* fmax of DIV23_X1 per corner, the fmax_ghz of tog_div23_x1 on the extracted
* cell at commit 9d56df9 (3.27 GHz at tt, 1.97 GHz at ss)
.csparam fmax_ghz={vdd > 1.14 ? 3.27 : 1.97}
.csparam vsupply={vdd}

* Options of tog_div23_x1
.option method=gear reltol=1e-4 abstol=1e-13 itl4=100

* Ratio 16: P bits p0 to p3 0 0 0 0, stage 3 with MOD_IN high
vclock_16 in_16 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vsupply_16 vdd_16 0 {vdd}
xdriver_16 clk0_16 in_16 vdd_16 0 sg13g2_inv_1
xstage0_16 clk0_16 0 mod1_16 clk1_16 mod0_16 vdd_16 0 DIV23_X1
xstage1_16 clk1_16 0 mod2_16 clk2_16 mod1_16 vdd_16 0 DIV23_X1
xstage2_16 clk2_16 0 mod3_16 clk3_16 mod2_16 vdd_16 0 DIV23_X1
xstage3_16 clk3_16 0 vdd_16 clk4_16 mod3_16 vdd_16 0 DIV23_X1

* Ratio 23: P bits p0 to p3 1 1 1 0, stage 3 with MOD_IN high
vclock_23 in_23 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vsupply_23 vdd_23 0 {vdd}
xdriver_23 clk0_23 in_23 vdd_23 0 sg13g2_inv_1
xstage0_23 clk0_23 vdd_23 mod1_23 clk1_23 mod0_23 vdd_23 0 DIV23_X1
xstage1_23 clk1_23 vdd_23 mod2_23 clk2_23 mod1_23 vdd_23 0 DIV23_X1
xstage2_23 clk2_23 vdd_23 mod3_23 clk3_23 mod2_23 vdd_23 0 DIV23_X1
xstage3_23 clk3_23 0 vdd_23 clk4_23 mod3_23 vdd_23 0 DIV23_X1

* Ratio 31: P bits p0 to p3 1 1 1 1, stage 3 with MOD_IN high
vclock_31 in_31 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vsupply_31 vdd_31 0 {vdd}
xdriver_31 clk0_31 in_31 vdd_31 0 sg13g2_inv_1
xstage0_31 clk0_31 vdd_31 mod1_31 clk1_31 mod0_31 vdd_31 0 DIV23_X1
xstage1_31 clk1_31 vdd_31 mod2_31 clk2_31 mod1_31 vdd_31 0 DIV23_X1
xstage2_31 clk2_31 vdd_31 mod3_31 clk3_31 mod2_31 vdd_31 0 DIV23_X1
xstage3_31 clk3_31 vdd_31 vdd_31 clk4_31 mod3_31 vdd_31 0 DIV23_X1

* Run 11 cycles of ratio 31 at 1 GHz and at 0.9 times fmax, and save each
* chain's clock and first MOD_OUT for the post script
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
setplot const
let period = 0
let stop = 0
let step = 0
let which = 0
* Rate names start with a letter, since ngspice reads 1ghz as a number
set rates = ( at_1ghz at_0p9fmax )
foreach index 1 2
  set rate = $rates[$index]
  let which = $index
  let period = 1n
  if which eq 2
    let period = 1e-9/(0.9*fmax_ghz)
  end
  alterparam period=$&period
  reset
  let stop = 11*31*period
  let step = period/40
  tran $&step $&stop 0 $&step
  foreach ratio 16 23 31
    let clock = v(clk0_{$ratio})
    let output = v(mod0_{$ratio})
    let supply = v(vdd_{$ratio})
    wrdata chain_{$ratio}_{$rate}.txt clock output supply
  end
  echo chain: ran $rate with a clock period of $&period s
  destroy all
end
.endc
.end
