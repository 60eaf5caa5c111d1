pll_fmon counting 600 MHz and 300 MHz against a 25 MHz reference

.param fref=25e6
.param fclk=600e6
.csparam vdd_c={vdd}

* supplies, the monitor on its own source for its power
vdd vdd 0 {vdd}
vmon vdd_mon 0 {vdd}
vss vss 0 0

* reference, rising edges at 10 ns + k * 40 ns
vref ref_src 0 pulse({vdd} 0 10n 200p 200p {0.5/fref-200p} {1/fref})
xref ref ref_src vdd vss sg13g2_inv_1

* reset until 3 ns, start from 6 to 66 ns
vrst rst_src 0 pulse(0 {vdd} 3n 200p 200p 1 2)
xrst rst rst_src vdd vss sg13g2_inv_1
vstart start_src 0 pulse({vdd} 0 6n 200p 200p 60n 2)
xstart start start_src vdd vss sg13g2_inv_1

* counted clock, as clk_loc from the output buffer
vclk clk_src 0 pulse(0 {vdd} 1n 60p 60p {0.5/fclk-60p} {1/fclk})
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

.option method=trap
.save v(vdd) i(vmon) v(done) v(xmon.gate) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)

.control
set num_threads=1
* 600 MHz, then 300 MHz on the same monitor, the clock source altered between the runs
foreach mhz 600 300
  let half_s = 0.5e-6/$mhz - 60e-12
  let period_s = 1e-6/$mhz
  alter @vclk[pulse] = [ 0 $&vdd_c 1e-9 60e-12 60e-12 $&half_s $&period_s ]
  tran 1n 1.53u

  meas tran vsup avg v(vdd) from=1n to=2n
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
end
.endc

.end
