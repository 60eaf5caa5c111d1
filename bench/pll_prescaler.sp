pll_prescaler output period at the top clock and at the lowest loop clock
* The top clock is the highest VCO frequency plus 10 %, chosen by the supply of the corner:
* 0.9 GHz at 1.14 V, 1.15 GHz at 1.2 V and 1.7 GHz at 1.26 V. The slow clock is 300 MHz
* (N = 12), whose long high phase once let the divide-by-3 cycle slip.

.param fclk={vdd < 1.17 ? 0.9e9 : (vdd > 1.23 ? 1.7e9 : 1.15e9)}
.param tclk={1/fclk} tedge=30p
.param tslow={1/300e6}

vdd vdd 0 {vdd}
vss vss 0 0

* clocks through kit inverters
vclk clksrc 0 pulse(0 {vdd} 1n {tedge} {tedge} {tclk/2-tedge} {tclk})
xc1 clk1 clksrc vdd vss sg13g2_inv_1
xc2 clk clk1 vdd vss sg13g2_inv_4
vslow slowsrc 0 pulse(0 {vdd} 1n {tedge} {tedge} {tslow/2-tedge} {tslow})
xs1 slow1 slowsrc vdd vss sg13g2_inv_1
xs2 slow slow1 vdd vss sg13g2_inv_4

* divide by 2 and by 3
x2 clk vss out2 vdd vss pll_prescaler
x3 clk vdd out3 vdd vss pll_prescaler
x3s slow vdd out3s vdd vss pll_prescaler

* each output drives a counter
xl2 out2 vdd vdd vss vss vss vss mc2 fb2 vdd vss pll_counter
xl3 out3 vdd vdd vss vss vss vss mc3 fb3 vdd vss pll_counter
xl3s out3s vdd vdd vss vss vss vss mc3s fb3s vdd vss pll_counter

* The operating point failed at ss and -40 C on the loads' floating TSPC nodes, so rshunt adds 1 TOhm on
* each, as in the counter deck.
.option method=trap rshunt=1e12
.tran {tclk/50} {12n+10*tslow}

.meas tran t2a when v(out2)='vdd/2' rise=5
.meas tran t2b when v(out2)='vdd/2' rise=15
.meas tran t3a when v(out3)='vdd/2' rise=3
.meas tran t3b when v(out3)='vdd/2' rise=11
.meas tran t3sa when v(out3s)='vdd/2' rise=1
.meas tran t3sb when v(out3s)='vdd/2' rise=3
.meas tran period_div2_ps param='(t2b-t2a)/10*1e12'
.meas tran period_div3_ps param='(t3b-t3a)/8*1e12'
.meas tran ratio_div2 param='(t2b-t2a)/10/tclk'
.meas tran ratio_div3 param='(t3b-t3a)/8/tclk'
.meas tran ratio_div3_slow param='(t3sb-t3sa)/2/tslow'
.meas tran fclk_mhz param='fclk/1e6'

* f2's hold margin in the slow divide-by-3, x falling after y at the edge that sets q2
.meas tran ty2s when v(x3s.xf2.y)='vdd/2' fall=2
.meas tran tx2s when v(x3s.xf2.x)='vdd/2' fall=2
.meas tran hold_margin_ps param='(tx2s-ty2s)*1e12'

.control
set num_threads=1
.endc

.end
