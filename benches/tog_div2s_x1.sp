tog_div2s_x1 DIV2S_X1 and sg13g2_dfrbp_1 toggle bench

* Clock periods, set by the searches
.param period_drive=1n period_kit=1n period_kit_anchor=1n edge=20p

* Search brackets, from the kit flop's anchor rate. signoff passes the corner to
* a deck only as vdd, so the anchor (3.2 GHz at tt, 1.75 GHz at ss) follows vdd
.csparam anchor_ghz={vdd > 1.14 ? 3.2 : 1.75}
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}

* DIV2S_X1: kit inverter into CLK, an identical stage and 2 fF on Q
vclock_drive in_drive 0 pulse(0 {vdd} 0 {edge} {edge} {period_drive/2-edge} {period_drive})
vdriver_drive vdd_driver_drive 0 {vdd}
vreference_drive vdd_reference_drive 0 {vdd}
vdut_drive vdd_drive 0 {vdd}
vload_drive vdd_load_drive 0 {vdd}
xdriver_drive clk_drive in_drive vdd_driver_drive 0 sg13g2_inv_1
xreference_drive clk_reference_drive in_drive vdd_reference_drive 0 sg13g2_inv_1
xdut clk_drive q_drive q_n_drive vdd_drive 0 DIV2S_X1
xload_drive q_drive q_load_drive q_n_load_drive vdd_load_drive 0 DIV2S_X1
cload_drive q_drive 0 2f

* Kit flop as a toggle under the same drive and load
vclock_kit in_kit 0 pulse(0 {vdd} 0 {edge} {edge} {period_kit/2-edge} {period_kit})
vdriver_kit vdd_driver_kit 0 {vdd}
vreference_kit vdd_reference_kit 0 {vdd}
vdut_kit vdd_kit 0 {vdd}
vload_kit vdd_load_kit 0 {vdd}
xdriver_kit clk_kit in_kit vdd_driver_kit 0 sg13g2_inv_1
xreference_kit clk_reference_kit in_kit vdd_reference_kit 0 sg13g2_inv_1
xkit q_kit q_n_kit clk_kit q_n_kit vdd_kit vdd_kit 0 sg13g2_dfrbp_1
xload_kit q_load_kit q_n_load_kit q_kit q_n_load_kit vdd_load_kit vdd_load_kit 0 sg13g2_dfrbp_1
cload_kit q_kit 0 2f

* Kit flop in the anchor setup: ideal clock edges and 2 fF on Q
vclock_kit_anchor clk_kit_anchor 0 pulse(0 {vdd} 0 {edge} {edge} {period_kit_anchor/2-edge} {period_kit_anchor})
vdut_kit_anchor vdd_kit_anchor 0 {vdd}
xkit_anchor q_kit_anchor q_n_kit_anchor clk_kit_anchor q_n_kit_anchor vdd_kit_anchor vdd_kit_anchor 0 sg13g2_dfrbp_1
cload_kit_anchor q_kit_anchor 0 2f

* Start DIV2S_X1 in state 0 as signoff's logic check does. The measures skip the
* first cycles, so the bench also holds if the inner node names change and this goes
.ic v(xdut.s)={vdd} v(xdut.m)={vdd} v(xdut.mb)=0 v(q_drive)=0 v(q_n_drive)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set setups = ( drive kit kit_anchor )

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

* Bracket each setup: a cell from a quarter to 4 times the anchor, the kit flop
* from half to twice it
let span_drive = 4
let span_kit = 2
let span_kit_anchor = 2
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
meas tran charge_dut_kit integ i(vdut_kit) from=12n to=44n
meas tran charge_driver_kit integ i(vdriver_kit) from=12n to=44n
meas tran charge_reference_kit integ i(vreference_kit) from=12n to=44n
meas tran charge_dut_kit_anchor integ i(vdut_kit_anchor) from=12n to=44n
let energy_drive = -vsupply*(charge_dut_drive + charge_driver_drive - charge_reference_drive)/16*1e15
let energy_kit = -vsupply*(charge_dut_kit + charge_driver_kit - charge_reference_kit)/16*1e15
let energy_kit_anchor = -vsupply*charge_dut_kit_anchor/16*1e15

* Save each setup's supply currents for the post script
foreach setup $setups
  let value = energy_{$setup}
  echo tog: $setup energy_fj $&value
end
foreach setup drive kit
  let clock = v(clk_{$setup})
  let output = v(q_{$setup})
  let supply = v(vdd_{$setup})
  let dut = i(vdut_{$setup})
  let driver = i(vdriver_{$setup})
  let reference = i(vreference_{$setup})
  wrdata tog_{$setup}_energy.txt clock output supply dut driver reference
end
let clock = v(clk_kit_anchor)
let output = v(q_kit_anchor)
let supply = v(vdd_kit_anchor)
let dut = i(vdut_kit_anchor)
wrdata tog_kit_anchor_energy.txt clock output supply dut
.endc
.end
