pll_prescaler output period at the top clock
* The clock is the highest VCO frequency plus 10 %, chosen by the supply of
* the corner: 0.9 GHz at 1.14 V, 1.1 GHz at 1.2 V and 1.4 GHz at 1.26 V.

.param fclk={vdd < 1.17 ? 0.9e9 : (vdd > 1.23 ? 1.4e9 : 1.1e9)}
.param tclk={1/fclk} tedge=30p

vdd vdd 0 {vdd}
vss vss 0 0

* clock through kit inverters
vclk clksrc 0 pulse(0 {vdd} 1n {tedge} {tedge} {tclk/2-tedge} {tclk})
xc1 clk1 clksrc vdd vss sg13g2_inv_1
xc2 clk clk1 vdd vss sg13g2_inv_4

* divide by 2 and by 3
x2 clk vss out2 vdd vss pll_prescaler
x3 clk vdd out3 vdd vss pll_prescaler

* each output drives a counter
xl2 out2 vdd vdd vss vss vss vss mc2 fb2 vdd vss pll_counter
xl3 out3 vdd vdd vss vss vss vss mc3 fb3 vdd vss pll_counter

.option method=trap
.tran {tclk/50} {12n+40*tclk}

.meas tran t2a when v(out2)='vdd/2' rise=5
.meas tran t2b when v(out2)='vdd/2' rise=15
.meas tran t3a when v(out3)='vdd/2' rise=3
.meas tran t3b when v(out3)='vdd/2' rise=11
.meas tran period_div2_ps param='(t2b-t2a)/10*1e12'
.meas tran period_div3_ps param='(t3b-t3a)/8*1e12'
.meas tran ratio_div2 param='(t2b-t2a)/10/tclk'
.meas tran ratio_div3 param='(t3b-t3a)/8/tclk'
.meas tran fclk_mhz param='fclk/1e6'

.end
