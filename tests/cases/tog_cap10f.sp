tog_cap10f kit inverter into 10 fF

* Run by hand in a folder holding a copy of the kit's .spiceinit:
*   PDK=ihp-sg13g2 ngspice -b tog_cap10f.sp
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.param vdd=1.2 period=1n edge=20p

vclock in 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vdriver vdd_driver 0 {vdd}
vreference vdd_reference 0 {vdd}
xdriver out in vdd_driver 0 sg13g2_inv_1
xreference out_reference in vdd_reference 0 sg13g2_inv_1
cload out 0 10f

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
wrdata tog_cap10f_energy.txt output supply driver reference
.endc
.end
