tog_div2sr_x1 DIV2SR_X1 toggle bench

* Clock period, set by the search
.param period_drive=1n edge=20p

* Search bracket, from the kit flop's anchor rate in tog_div2s_x1. signoff passes
* the corner to a deck only as vdd, so the anchor (3.2 GHz at tt, 1.75 GHz at ss)
* follows vdd
.csparam anchor_ghz={vdd > 1.14 ? 3.2 : 1.75}
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}

* DIV2SR_X1: kit inverter into CLK, an identical stage and 2 fF on Q, both with
* RESET_B high from their own supplies
vclock_drive in_drive 0 pulse(0 {vdd} 0 {edge} {edge} {period_drive/2-edge} {period_drive})
vdriver_drive vdd_driver_drive 0 {vdd}
vreference_drive vdd_reference_drive 0 {vdd}
vdut_drive vdd_drive 0 {vdd}
vload_drive vdd_load_drive 0 {vdd}
xdriver_drive clk_drive in_drive vdd_driver_drive 0 sg13g2_inv_1
xreference_drive clk_reference_drive in_drive vdd_reference_drive 0 sg13g2_inv_1
xdut clk_drive vdd_drive q_drive q_n_drive vdd_drive 0 DIV2SR_X1
xload_drive q_drive vdd_load_drive q_load_drive q_n_load_drive vdd_load_drive 0 DIV2SR_X1
cload_drive q_drive 0 2f

* Start DIV2SR_X1 in state 0, the state its reset sets. The measures skip the
* first cycles, so the bench also holds if the inner node names change and this goes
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
let steps = 6
let trial = 0
let needed = 0
let value = 0
let period = 0
let frequency = 0
let stop = 0
let step = 0
let start = 0
let count = 0
let last = 0
let divides = 0

* Bracket the cell from a quarter to 4 times the anchor
let span_drive = 4
foreach setup $setups
  let low_{$setup} = anchor_ghz/span_{$setup}
  let high_{$setup} = anchor_ghz*span_{$setup}
  let passed_{$setup} = 0
  let frequency_{$setup} = 0
end

* Bisect every setup at once, geometrically, in 6 steps. A last trial runs only
* where a setup never divided, at the bottom of its bracket.
while trial le steps
  let needed = 0
  foreach setup $setups
    let value = passed_{$setup}
    if value eq 0
      let needed = 1
    end
  end
  if trial eq steps
    if needed eq 0
      break
    end
  end

  let stop = 0
  let step = 1
  foreach setup $setups
    let frequency = sqrt(low_{$setup}*high_{$setup})
    if trial eq steps
      let frequency = low_{$setup}
    end
    let frequency_{$setup} = frequency
    let period = 1e-9/frequency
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
    let frequency = frequency_{$setup}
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
    echo tog: $setup trial $&trial at $&frequency GHz divides $&divides

    * Keep the passing end
    if trial lt steps
      if divides
        let passed_{$setup} = 1
        let low_{$setup} = frequency
      else
        let high_{$setup} = frequency
      end
    else
      let value = passed_{$setup}
      if value eq 0
        let passed_{$setup} = divides
      end
    end
  end
  let trial = trial + 1
end

* Report each setup's rate, or that the bottom of its bracket does not divide
foreach setup $setups
  let value = passed_{$setup}
  if value
    let value = low_{$setup}
    echo tog: $setup fmax_ghz $&value
  else
    let value = low_{$setup}
    echo tog: $setup does not divide at its bracket bottom $&value GHz
  end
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
    let value = passed_{$setup}
    if value
      let clock = v(clk_{$setup})
      let output = v(q_{$setup})
      let supply = v(vdd_{$setup})
      wrdata tog_{$setup}_at_{$factor}.txt clock output supply
    end
  end
end

* Measure energy at 1 GHz over 16 output cycles
foreach setup $setups
  alterparam period_{$setup}=1n
end
reset
tran 15.625p 46n 0 15.625p
meas tran charge_dut_drive integ i(vdut_drive) from=12n to=44n
meas tran charge_driver_drive integ i(vdriver_drive) from=12n to=44n
meas tran charge_reference_drive integ i(vreference_drive) from=12n to=44n
let energy_drive = -vsupply*(charge_dut_drive + charge_driver_drive - charge_reference_drive)/16*1e15

* Save each setup's supply currents for the post script
foreach setup $setups
  let value = energy_{$setup}
  echo tog: $setup energy_fj $&value
end
let clock = v(clk_drive)
let output = v(q_drive)
let supply = v(vdd_drive)
let dut = i(vdut_drive)
let driver = i(vdriver_drive)
let reference = i(vreference_drive)
wrdata tog_drive_energy.txt clock output supply dut driver reference
.endc
.end
