tog_div2t_x1 DIV2T_X1 toggle and clock-stop bench

* Clock period, set by the search
.param period_drive=1n edge=20p

* Search bracket, from the kit flop's anchor rate in tog_div2s_x1. signoff passes
* the corner to a deck only as vdd, so the anchor (3.2 GHz at tt, 1.75 GHz at ss)
* follows vdd
.csparam anchor_ghz={vdd > 1.14 ? 3.2 : 1.75}
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}

* Tighten reltol, because after a rising edge X cuts off B's discharge, and the
* level B is left at (about 0.05 V at ss) moves by 0.1 V with reltol 1e-3 and the
* stop time with it. Keep abstol at 1e-13 and allow 100 Newton iterations a time
* point, since abstol=1e-14 or the default 10 iterations stalled the time step at
* the kit inverter's output on some clock edges.
.option method=gear reltol=1e-4 abstol=1e-13 itl4=100

* DIV2T_X1: kit inverter into CLK, an identical stage and 2 fF on Q
vclock_drive in_drive 0 pulse(0 {vdd} 0 {edge} {edge} {period_drive/2-edge} {period_drive})
vdriver_drive vdd_driver_drive 0 {vdd}
vreference_drive vdd_reference_drive 0 {vdd}
vdut_drive vdd_drive 0 {vdd}
vload_drive vdd_load_drive 0 {vdd}
xdriver_drive clk_drive in_drive vdd_driver_drive 0 sg13g2_inv_1
xreference_drive clk_reference_drive in_drive vdd_reference_drive 0 sg13g2_inv_1
xdut clk_drive q_drive q_n_drive vdd_drive 0 DIV2T_X1
xload_drive q_drive q_load_drive q_n_load_drive vdd_load_drive 0 DIV2T_X1
cload_drive q_drive 0 2f

* Clock stops: the same load, clocked at 50 MHz with 100 ps edges. The clock stops
* after rising edge pre, in its high phase (high=1) or its low phase (high=0), for
* hold longer than the phase's own half period, and then runs on. The clock comes
* from an ideal source, since a kit inverter in its place stalled the time step at
* its output on some edges after long stops.
.param hold_period=20n hold_edge=0.1n pre=4 high=0 hold=1n
.csparam stop_period={hold_period}
.func rise(k) {k*hold_period-hold_period/2+hold*max(0,min(1,k-pre))}
.func fall(k) {k*hold_period+hold*max(0,min(1,k-pre+high))}
vclock_hold clk_hold 0 pwl(0 0 {rise(1)-hold_edge/2} 0 {rise(1)+hold_edge/2} {vdd} {fall(1)-hold_edge/2} {vdd} {fall(1)+hold_edge/2} 0
+ {rise(2)-hold_edge/2} 0 {rise(2)+hold_edge/2} {vdd} {fall(2)-hold_edge/2} {vdd} {fall(2)+hold_edge/2} 0
+ {rise(3)-hold_edge/2} 0 {rise(3)+hold_edge/2} {vdd} {fall(3)-hold_edge/2} {vdd} {fall(3)+hold_edge/2} 0
+ {rise(4)-hold_edge/2} 0 {rise(4)+hold_edge/2} {vdd} {fall(4)-hold_edge/2} {vdd} {fall(4)+hold_edge/2} 0
+ {rise(5)-hold_edge/2} 0 {rise(5)+hold_edge/2} {vdd} {fall(5)-hold_edge/2} {vdd} {fall(5)+hold_edge/2} 0
+ {rise(6)-hold_edge/2} 0 {rise(6)+hold_edge/2} {vdd} {fall(6)-hold_edge/2} {vdd} {fall(6)+hold_edge/2} 0
+ {rise(7)-hold_edge/2} 0 {rise(7)+hold_edge/2} {vdd} {fall(7)-hold_edge/2} {vdd} {fall(7)+hold_edge/2} 0
+ {rise(8)-hold_edge/2} 0 {rise(8)+hold_edge/2} {vdd} {fall(8)-hold_edge/2} {vdd} {fall(8)+hold_edge/2} 0
+ {rise(9)-hold_edge/2} 0 {rise(9)+hold_edge/2} {vdd} {fall(9)-hold_edge/2} {vdd} {fall(9)+hold_edge/2} 0
+ {rise(10)-hold_edge/2} 0 {rise(10)+hold_edge/2} {vdd} {fall(10)-hold_edge/2} {vdd} {fall(10)+hold_edge/2} 0)
vdut_hold vdd_hold 0 {vdd}
vload_hold vdd_load_hold 0 {vdd}
xhold clk_hold q_hold q_n_hold vdd_hold 0 DIV2T_X1
xload_hold q_hold q_load_hold q_n_load_hold vdd_load_hold 0 DIV2T_X1
cload_hold q_hold 0 2f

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

* Bracket the cell from half to 4 times the anchor, 1.6 to 12.8 GHz at tt
let low_drive = anchor_ghz/2
let high_drive = anchor_ghz*4
foreach setup $setups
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

* Stop the clock at each level with Q at each level, and find the longest stop
* after which Q has kept its level and counts on from it. The toggle setup is
* unpowered from here on, because its own cells, left clocked or not, would lose
* their dynamic nodes during the long stops and stall the time step.
alterparam period_drive=1
setplot const
set levels = ( low high )
set phases = ( 0 1 )
let stop_steps = 10
let stop_low = 1e-9
let stop_high = 1m
let tp = stop_period
let lo = 0
let hi = 0
let mid = 0
let top = 0
let bottom = 0
let state = 0
let ok = 0
let moment = 0
let expected = 0
let before = 0
let threshold = 0
let watch_start = 0
let watch_end = 0
let band = 0
let edge_count = 0
let q_start = 0
let q_end = 0
let q_after = 0
let stopped_high = 0
foreach level 1 2
  foreach edges_before 4 5
    alterparam high=$phases[$level]
    alterparam pre=$edges_before
    let stopped_high = $phases[$level]
    let before = $edges_before
    let lo = stop_low
    let hi = stop_high
    let trial = 0
    while trial lt stop_steps + 2
      if trial eq 0
        let mid = lo
      else
        if trial eq 1
          let mid = hi
        else
          let mid = sqrt(lo*hi)
        end
      end
      alterparam hold=$&mid
      reset
      alter vdriver_drive 0
      alter vreference_drive 0
      alter vdut_drive 0
      alter vload_drive 0
      * Let the step grow with the stop, and keep it to 1/4000 of it so that the
      * edges after the stop still get breakpoints of their own
      let stop = (before + 6)*tp + mid
      let step = mid/4000
      if step lt 0.1n
        let step = 0.1n
      end

      * Halt where Q leaves its 5% band during the stop. Past that, Q's inverter
      * and the first stage pass slowly through their gain with steps of
      * nanoseconds, where ngspice stalled for lack of convergence.
      if trial gt 0
        let watch_start = before*tp
        let watch_end = before*tp + mid + (1 - stopped_high)*tp/2 - tp/4
        if state
          let band = 0.95*vsupply
          stop when time > $&watch_start when time < $&watch_end when v(q_hold) < $&band
        else
          let band = 0.05*vsupply
          stop when time > $&watch_start when time < $&watch_end when v(q_hold) > $&band
        end
      end
      tran 1n $&stop 0 $&step
      delete all

      * Q before the stop, where the edge that restarts the clock has gone 10% of
      * its way, and at the falling edge after each of the next four rising edges.
      * A run halted in the stop has no Q at the restart, which fails the trial.
      * Times after a long stop are taken at clock edges, since a time given as a
      * number keeps only 6 digits.
      let moment = before*tp - tp/8
      let q_start = -1
      meas tran q_start find v(q_hold) at=$&moment
      if trial eq 0
        let state = q_start gt vhalf
      end
      let ok = abs(q_start - state*vsupply) lt 0.05*vsupply
      let q_end = -1
      if stopped_high
        let threshold = 0.9*vsupply
        meas tran q_end find v(q_hold) when v(clk_hold)=$&threshold fall=$&before
      else
        let threshold = 0.1*vsupply
        let count = before + 1
        meas tran q_end find v(q_hold) when v(clk_hold)=$&threshold rise=$&count
      end
      if abs(q_end - state*vsupply) ge 0.05*vsupply
        let ok = 0
      end
      let count = 1
      while count le 4
        let edge_count = before + count
        let q_after = -1
        meas tran q_after find v(q_hold) when v(clk_hold)=$&vhalf fall=$&edge_count
        let expected = state
        if count eq 1 or count eq 3
          let expected = 1 - state
        end
        if abs(q_after - expected*vsupply) ge 0.1*vsupply
          let ok = 0
        end
        let count = count + 1
      end
      echo tog: stop $levels[$level] trial $&trial of $&mid s from Q at $&q_start V holds $&ok

      * Skip the rest when the shortest stop is lost or the longest held
      if trial eq 0
        let bottom = ok
        if ok eq 0
          let trial = stop_steps + 1
        end
      else
        if trial eq 1
          let top = ok
          if ok
            let lo = hi
            let trial = stop_steps + 1
          end
        else
          if ok
            let lo = mid
          else
            let hi = mid
          end
        end
      end
      destroy all
      let trial = trial + 1
    end

    * Report the longest stop held, or that even the shortest was lost
    set held = low
    if state
      set held = high
    end
    if bottom
      let value = lo
      echo tog: drive hold clk_$levels[$level] q_$held top $&top holds_s $&value
    else
      echo tog: drive hold clk_$levels[$level] q_$held loses the shortest stop $&stop_low s
    end
  end
end
.endc
.end
