pll_fmon counting 1668.75 MHz, the top band's 1.52 GHz at ff plus 10 %

* 16 x 1668.75 / 25 = 1068 counts, past the pins' full scale, so the pins must read 1023 and the eleven ripple
* bits inside must hold 1068 exactly
.param fref=25e6
.param fclk=1668.75e6
.csparam expected_raw=1068
.csparam expected_pins=1023

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* reference, rising edges at 10 ns + k * 40 ns
vref ref_src 0 pulse({vdd} 0 10n 200p 200p {0.5/fref-200p} {1/fref})
xref ref ref_src vdd vss sg13g2_inv_1

* rst and start as the controller drives them, just after rising reference edges: rst falls at 10 ns and start
* rises one cycle later, so the gate opens at 90 ns and done rises at 1450 ns
vrst rst_src 0 pulse(0 {vdd} 10.3n 200p 200p 1 2)
xrst rst rst_src vdd vss sg13g2_inv_1
vstart start_src 0 pulse({vdd} 0 50.3n 200p 200p 1 2)
xstart start start_src vdd vss sg13g2_inv_1

* counted clock, driven as the output buffer drives clk_loc, with its wire
vclk clk_src 0 pulse(0 {vdd} 1n 40p 40p {0.5/fclk-40p} {1/fclk})
xclk1 clk_a clk_src vdd vss sg13g2_inv_1
xclk2 clk clk_a vdd vss sg13g2_inv_4
xwclk clk vss cparasitic c=15f

xmon clk ref start rst c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done vdd vss pll_fmon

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

* gear, as in the monitor's own testbench
.option method=gear
.save v(vdd) v(done) v(xmon.gate) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
+ v(xmon.ripple0) v(xmon.ripple1) v(xmon.ripple2) v(xmon.ripple3) v(xmon.ripple4) v(xmon.ripple5) v(xmon.ripple6) v(xmon.ripple7)
+ v(xmon.ripple8) v(xmon.ripple9) v(xmon.ripple10)

.control
set num_threads=1
tran 1n 1.48u

meas tran vsup avg v(vdd) from=1n to=2n
let vmid = vsup/2
meas tran open when v(xmon.gate)=vmid rise=1
meas tran close when v(xmon.gate)=vmid fall=1
meas tran done_t when v(done)=vmid rise=1
let gate_ns = 1e9*(close - open)

* pins and ripple bits read 5 ns after done; the ripple bits hold the count inverted
let read = done_t + 5e-9
let pins = 0
let raw = 0
let weight = 1
let k = 0
while k <= 10
  meas tran ripple find v(xmon.ripple$&k) at=$&read
  let raw = raw + weight*(ripple lt vmid)
  if k <= 9
    meas tran pin find v(c$&k) at=$&read
    let pins = pins + weight*(pin gt vmid)
  end
  let weight = 2*weight
  let k = k + 1
end
let count_error = abs(pins - expected_pins) + abs(raw - expected_raw)

echo "gate_ns = $&gate_ns"
echo "count_top = $&pins"
echo "raw_count_top = $&raw"
echo "count_error_top = $&count_error"
.endc

.end
