tog_switch10f ideal switches into 10 fF

* Run by hand: ngspice -b tog_switch10f.sp
.param vdd=1.2 period=1n edge=20p

vclock in 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vdriver vdd_driver 0 {vdd}
vreference vdd_reference 0 {vdd}
sup_driver vdd_driver out in 0 charge
sdown_driver out 0 0 in discharge
sup_reference vdd_reference out_reference in 0 charge
sdown_reference out_reference 0 0 in discharge
cload out 0 10f
.model charge sw vt=0.6 vh=0 ron=1k roff=1e12
.model discharge sw vt=-0.6 vh=0 ron=1k roff=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 15.625p 10n 0 15.625p

* Save what the post script integrates
let output = v(out)
let supply = v(vdd_driver)
let driver = i(vdriver)
let reference = i(vreference)
wrdata tog_switch10f_energy.txt output supply driver reference
.endc
.end
