tog_div2s_x1 DIV2S_X1 toggle bench

* Clock period, set by the search
.param period_drive=1n edge=20p

* Search bracket, from the kit flop's anchor rate. signoff passes the corner to
* a deck only as vdd, so the anchor (3.2 GHz at tt, 1.75 GHz at ss) follows vdd
.csparam anchor_ghz={vdd > 1.14 ? 3.2 : 1.75}
.csparam span=4
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}

* Drive setup: kit inverter into CLK, an identical stage and 2 fF on Q
vclock_drive in_drive 0 pulse(0 {vdd} 0 {edge} {edge} {period_drive/2-edge} {period_drive})
vdriver vdd_driver 0 {vdd}
vreference vdd_reference 0 {vdd}
vdrive vdd_drive 0 {vdd}
vload vdd_load 0 {vdd}
xdriver clk_drive in_drive vdd_driver 0 sg13g2_inv_1
xreference clk_reference in_drive vdd_reference 0 sg13g2_inv_1
xdut clk_drive q_drive q_n_drive vdd_drive 0 DIV2S_X1
xload q_drive q_load q_n_load vdd_load 0 DIV2S_X1
cload_drive q_drive 0 2f

* Start in state 0 as signoff's logic check does. The measures skip the first
* cycles, so the bench also holds if the inner node names change and this goes
.ic v(xdut.s)={vdd} v(xdut.m)={vdd} v(xdut.mb)=0 v(q_drive)=0 v(q_n_drive)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set setups = ( drive )

* Keep loop values in the const plot, which outlives each tran's plot
setplot const
let warm = 8
let window = 34
let edges = 17
let trial = 0
let period = 0
let frequency = 0
let stop = 0
let step = 0
let start = 0
let count = 0
let last = 0
let divides = 0
foreach setup $setups
  let low_{$setup} = anchor_ghz/span
  let high_{$setup} = anchor_ghz*span
end

* Bisect every setup at once, geometrically, in 6 steps
while trial lt 6
  let stop = 0
  let step = 1
  foreach setup $setups
    let period = 1e-9/sqrt(low_{$setup}*high_{$setup})
    alterparam period_{$setup}=$&period
    if (warm + window)*period gt stop
      let stop = (warm + window)*period
    end
    if period/64 lt step
      let step = period/64
    end
  end
  reset
  tran $&step $&stop 0 $&step

  foreach setup $setups
    * Check 16 output periods of twice the input's
    let frequency = sqrt(low_{$setup}*high_{$setup})
    let period = 1e-9/frequency
    let start = stop - window*period
    let divides = 1
    let count = 1
    while count le edges
      let crossing = -1
      meas tran crossing when v(q_{$setup})=$&vhalf rise=$&count td=$&start
      if crossing lt 0
        let divides = 0
        break
      end
      if count gt 1
        if abs(crossing - last - 2*period) gt 0.02*period
          let divides = 0
          break
        end
      end
      let last = crossing
      let count = count + 1
    end

    * Keep the passing end
    echo tog: $setup trial $&trial at $&frequency GHz divides $&divides
    if divides
      let low_{$setup} = frequency
    else
      let high_{$setup} = frequency
    end
  end
  let trial = trial + 1
end

* Save runs at 0.95 and 1.05 times fmax for the post script
foreach factor 0.95 1.05
  let stop = 0
  let step = 1
  foreach setup $setups
    let period = 1e-9/($factor*low_{$setup})
    alterparam period_{$setup}=$&period
    if (warm + window)*period gt stop
      let stop = (warm + window)*period
    end
    if period/64 lt step
      let step = period/64
    end
  end
  reset
  tran $&step $&stop 0 $&step
  foreach setup $setups
    let clock = v(clk_{$setup})
    let output = v(q_{$setup})
    let supply = v(vdd_{$setup})
    wrdata tog_{$setup}_at_{$factor}.txt clock output supply
  end
end

* Measure energy at 1 GHz over 16 output cycles
foreach setup $setups
  alterparam period_{$setup}=1n
end
reset
tran 15.625p 46n 0 15.625p
meas tran charge_drive integ i(vdrive) from=12n to=44n
meas tran charge_driver integ i(vdriver) from=12n to=44n
meas tran charge_reference integ i(vreference) from=12n to=44n
let energy_fj = -vsupply*(charge_drive + charge_driver - charge_reference)/16*1e15

* Save supply currents for the post script
let clock = v(clk_drive)
let output = v(q_drive)
let supply = v(vdd_drive)
let dut = i(vdrive)
let driver = i(vdriver)
let reference = i(vreference)
wrdata tog_drive_energy.txt clock output supply dut driver reference

* Print the figures
let fmax_ghz = low_drive
print fmax_ghz energy_fj
.endc
.end
