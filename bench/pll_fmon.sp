pll_fmon counting 600, 300 and 150 MHz against a 25 MHz reference, with the reference stopped after done and in the gate

.param fref=25e6
.csparam vdd_c={vdd}

* supplies, the monitor on its own source for its power
vdd vdd 0 {vdd}
vmon vdd_mon 0 {vdd}
vss vss 0 0

* reference, set for each run below; rising edges at 50 ns + k * 40 ns
vref ref_src 0 pulse({vdd} 0 10n 200p 200p {0.5/fref-200p} {1/fref})
xref ref ref_src vdd vss sg13g2_inv_1

* rst and start as the controller drives them, each moved just after a rising reference edge: rst falls at
* 50 ns, start rises one cycle later; both are set for each run below
vrst rst_src 0 pwl(0 0 50.3n 0 50.5n {vdd})
xrst rst rst_src vdd vss sg13g2_inv_1
vstart start_src 0 pwl(0 {vdd} 90.3n {vdd} 90.5n 0)
xstart start start_src vdd vss sg13g2_inv_1

* counted clock, as clk_loc from the output buffer
vclk clk_src 0 pulse(0 {vdd} 45n 60p 60p 773p 1.667n)
xclk clk clk_src vdd vss sg13g2_inv_1

xmon clk ref start rst c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done vdd_mon vss pll_fmon

* loads: the controller's register inputs
xl9 n9 c9 vdd vss sg13g2_inv_1
xl8 n8 c8 vdd vss sg13g2_inv_1
xl7 n7 c7 vdd vss sg13g2_inv_1
xl6 n6 c6 vdd vss sg13g2_inv_1
xl5 n5 c5 vdd vss sg13g2_inv_1
xl4 n4 c4 vdd vss sg13g2_inv_1
xl3 n3 c3 vdd vss sg13g2_inv_1
xl2 n2 c2 vdd vss sg13g2_inv_1
xl1 n1 c1 vdd vss sg13g2_inv_1
xl0 n0 c0 vdd vss sg13g2_inv_1
xld nd done vdd vss sg13g2_inv_1

* The flops' nodes hold a few fC, under the default charge tolerance of 10 fC, so the step control let 100 ps
* steps cross their edges, and a 150 MHz run stopped with "timestep too small". chgtol=3e-15 keeps their edges
* within 6 ps of a run at 1e-15, and xmu=0.49 damps trap's ringing on the same nodes.
.option method=trap xmu=0.49 chgtol=3e-15
.save v(vdd) i(vmon) v(ref) v(rst) v(done) v(xmon.gate) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
+ v(xmon.ripple0) v(xmon.ripple1) v(xmon.ripple2) v(xmon.ripple3) v(xmon.ripple4) v(xmon.ripple5) v(xmon.ripple6)
+ v(xmon.ripple7) v(xmon.ripple8) v(xmon.ripple9) v(xmon.ripple10) v(xmon.cycle0) v(xmon.cycle1) v(xmon.cycle2)
+ v(xmon.cycle3) v(xmon.cycle4) v(xmon.cycle6)

.control
set num_threads=1

* Each run counts one window with the controller's timing. The gate opens at the rising edge of 130 ns and
* closes at 1410 ns, and done rises at 1490 ns. The reference then stops for 5 us, low after the 600 MHz count
* and high after the 300 MHz count, while the controller, which runs on the reference, holds start high and rst
* low. The 150 MHz run is read, released with rst and started again. Its reference stops high at 2410 ns,
* half-way through the second gate, and rst is raised at 7410 ns with the reference still stopped, as the
* controller's own reset does.
* The clock stops 20 ns after the reference in every run. After done it reaches nothing past the closed clock
* gate. In the stall it would keep the count running for 5 us, about as many clock cycles as the 600 MHz count,
* and the state after rst does not depend on it.
foreach mhz 600 300 150
  if $mhz = 600
    alter @vref[pulse] = [ $&vdd_c 0 10e-9 200e-12 200e-12 19.8e-9 40e-9 38 ]
    let stop_t = 1510e-9
    let end_t = stop_t + 5e-6
  end
  if $mhz = 300
    alter @vref[pulse] = [ 0 $&vdd_c 30e-9 200e-12 200e-12 19.8e-9 40e-9 37 ]
    let stop_t = 1490e-9
    let end_t = stop_t + 5e-6
  end
  if $mhz = 150
    alter @vref[pulse] = [ 0 $&vdd_c 30e-9 200e-12 200e-12 19.8e-9 40e-9 60 ]
    alter @vrst[pwl] = [ 0 0 50.3e-9 0 50.5e-9 $&vdd_c 1610.3e-9 $&vdd_c 1610.5e-9 0 1690.3e-9 0 1690.5e-9 $&vdd_c 7410.3e-9 $&vdd_c 7410.5e-9 0 ]
    alter @vstart[pwl] = [ 0 $&vdd_c 90.3e-9 $&vdd_c 90.5e-9 0 1610.3e-9 0 1610.5e-9 $&vdd_c 1730.3e-9 $&vdd_c 1730.5e-9 0 7410.3e-9 0 7410.5e-9 $&vdd_c ]
    let stop_t = 2410e-9
    let end_t = 7440e-9
  end

  * the clock runs from 45 ns, before rst falls, to 20 ns after the reference stops
  let half_s = 0.5e-6/$mhz - 60e-12
  let period_s = 1e-6/$mhz
  let pulses = ceil((stop_t - 25e-9)*$mhz*1e6)
  alter @vclk[pulse] = [ 0 $&vdd_c 45e-9 60e-12 60e-12 $&half_s $&period_s $&pulses ]
  tran 5n $&end_t

  meas tran vsup avg v(vdd) from=0 to=40n
  let vmid = vsup/2
  meas tran open when v(xmon.gate)=vmid rise=1
  meas tran close when v(xmon.gate)=vmid fall=1
  meas tran done_t when v(done)=vmid rise=1
  let gate_ns = 1e9*(close - open)
  let done_delay_ns = 1e9*(done_t - close)

  * count read 5 ns after done, against the exact count, 16 clocks a reference cycle for every 25 MHz
  let read = done_t + 5e-9
  let count = 0
  let weight = 1
  let k = 0
  while k <= 9
    meas tran bit find v(c$&k) at=$&read
    let count = count + weight*(bit gt vmid)
    let weight = 2*weight
    let k = k + 1
  end
  let count_error = abs(count - 16*$mhz/25)

  * power while counting, and after done
  let count_from = open + 20e-9
  let idle_to = read + 20e-9
  meas tran imon avg i(vmon) from=$&count_from to=$&close
  meas tran iidle avg i(vmon) from=$&read to=$&idle_to
  let power_mw = -1e3*imon*vsup
  let idle_uw = -1e6*iidle*vsup

  echo "gate_ns_$mhz = $&gate_ns"
  echo "count_$mhz = $&count"
  echo "count_error_$mhz = $&count_error"
  echo "done_delay_ns_$mhz = $&done_delay_ns"
  echo "power_mw_$mhz = $&power_mw"
  echo "idle_uw_$mhz = $&idle_uw"

  * hold with the reference stopped: every pin's farthest excursion from the rail it was read at
  if $mhz > 150
    let worst = 0
    let held = 0
    let weight = 1
    let k = 0
    while k <= 9
      meas tran bit find v(c$&k) at=$&read
      meas tran low min v(c$&k) from=$&read to=$&end_t
      meas tran high max v(c$&k) from=$&read to=$&end_t
      meas tran last find v(c$&k) at=$&end_t
      let excursion = (bit gt vmid)*(vsup - low) + (bit le vmid)*high
      let worst = (excursion gt worst)*excursion + (excursion le worst)*worst
      let held = held + weight*(last gt vmid)
      let weight = 2*weight
      let k = k + 1
    end
    meas tran low min v(done) from=$&read to=$&end_t
    let excursion = vsup - low
    let worst = (excursion gt worst)*excursion + (excursion le worst)*worst
    meas tran high max v(xmon.gate) from=$&read to=$&end_t
    let worst = (high gt worst)*high + (high le worst)*worst
    meas tran done_end find v(done) at=$&end_t
    meas tran gate_end find v(xmon.gate) at=$&end_t
    let stop_us = 1e6*(end_t - stop_t)
    let worst_mv = 1e3*worst
    let done_end_v = done_end
    let gate_end_v = gate_end
    if $mhz = 600
      echo "hold_low_us = $&stop_us"
      echo "count_hold_low = $&held"
      echo "done_hold_low_v = $&done_end_v"
      echo "gate_hold_low_v = $&gate_end_v"
      echo "hold_low_worst_mv = $&worst_mv"
    else
      echo "hold_high_us = $&stop_us"
      echo "count_hold_high = $&held"
      echo "done_hold_high_v = $&done_end_v"
      echo "gate_hold_high_v = $&gate_end_v"
      echo "hold_high_worst_mv = $&worst_mv"
    end
  end

  * stopped in the gate, then reset: pins, done, gate, the ripple count and the reference count 20 ns after rst
  if $mhz = 150
    meas tran gate_stall find v(xmon.gate) at=2400e-9
    meas tran ref_stall find v(ref) at=7400e-9
    let state_t = 7430e-9
    let pins = 0
    let raw = 0
    let weight = 1
    let k = 0
    while k <= 10
      meas tran ripple find v(xmon.ripple$&k) at=$&state_t
      let raw = raw + weight*(ripple lt vmid)
      if k <= 9
        meas tran pin find v(c$&k) at=$&state_t
        let pins = pins + weight*(pin gt vmid)
      end
      let weight = 2*weight
      let k = k + 1
    end
    let reference = 0
    let weight = 1
    let k = 0
    while k <= 6
      if k = 5
        meas tran bit find v(xmon.gate) at=$&state_t
        let reference = reference + weight*(bit gt vmid)
      else
        meas tran bit find v(xmon.cycle$&k) at=$&state_t
        let reference = reference + weight*(bit lt vmid)
      end
      let weight = 2*weight
      let k = k + 1
    end
    meas tran done_reset find v(done) at=$&state_t
    meas tran gate_reset find v(xmon.gate) at=$&state_t
    let gate_stall_v = gate_stall
    let ref_stall_v = ref_stall
    let done_reset_v = done_reset
    let gate_reset_v = gate_reset
    echo "gate_stall_v = $&gate_stall_v"
    echo "ref_stall_v = $&ref_stall_v"
    echo "count_stall_reset = $&pins"
    echo "raw_count_stall_reset = $&raw"
    echo "reference_count_stall_reset = $&reference"
    echo "done_stall_reset_v = $&done_reset_v"
    echo "gate_stall_reset_v = $&gate_reset_v"
  end
end
.endc

.end
