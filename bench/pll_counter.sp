pll_counter count at the top prescaler output rate and at its slowest phases
* The fast clock is half of the highest VCO frequency plus 10 %: 450 MHz at 1.14 V,
* 575 MHz at 1.2 V and 850 MHz at 1.26 V. Alone, the counter runs N/2 clocks
* for N = 12 and for N = 13, and only mc shows the difference.
* The slow clock stands for a 300 MHz loop clock divided by 3: high for two of its
* periods and low for one, longer than any phase the counter sees in the loop, so
* every dynamic node must hold its level that long.

.param fclk={vdd < 1.17 ? 0.45e9 : (vdd > 1.23 ? 0.85e9 : 0.575e9)}
.param tclk={1/fclk} tedge=30p
.param tslow=10n

vdd vdd 0 {vdd}
vss vss 0 0

* clocks and reset through kit inverters
vclk clksrc 0 pulse(0 {vdd} 1n {tedge} {tedge} {tclk/2-tedge} {tclk})
xc1 clk clksrc vdd vss sg13g2_inv_1
vslow slowsrc 0 pulse(0 {vdd} 1n {tedge} {tedge} {tslow/3-tedge} {tslow})
xs1 slow slowsrc vdd vss sg13g2_inv_1
vrst rstsrc 0 pulse(0 {vdd} 2n {tedge} {tedge} 1 2)
xr1 rst rstsrc vdd vss sg13g2_inv_1

* N = 12 and N = 13 at the fast clock, N = 13 at the slow one
x12 clk vss vdd vdd vss vss rst mc12 fb12 vdd vss pll_counter
x13 clk vss vdd vdd vss vdd rst mc13 fb13 vdd vss pll_counter
x13s slow vss vdd vdd vss vdd rst mc13s fb13s vdd vss pll_counter

* loads: the prescaler's mc inverter and the detector's fb input with its wire
xm12 mcl12 mc12 vdd vss sg13g2_inv_1
xm13 mcl13 mc13 vdd vss sg13g2_inv_1
xm13s mcl13s mc13s vdd vss sg13g2_inv_1
xp12 vss fb12 vss up12 upb12 dn12 dnb12 near12 vdd vss pll_pfd
xp13 vss fb13 vss up13 upb13 dn13 dnb13 near13 vdd vss pll_pfd
xp13s vss fb13s vss up13s upb13s dn13s dnb13s near13s vdd vss pll_pfd
xw12 fb12 vss cparasitic c=23f
xw13 fb13 vss cparasitic c=23f
xw13s fb13s vss cparasitic c=23f

* The operating point failed at ss and -40 C on the counters' floating TSPC nodes without a path from every
* node to ground, so rshunt adds 1 TOhm on each, as in the loop decks.
.option method=trap rshunt=1e12
.tran {tclk/50} {4n+36*tslow}

* clocks between fb rising edges, and clocks with mc high in each fb period
* (each integral runs over two whole fb periods)
.meas tran t12a when v(fb12)='vdd/2' rise=2
.meas tran t12b when v(fb12)='vdd/2' rise=4
.meas tran t13a when v(fb13)='vdd/2' rise=2
.meas tran t13b when v(fb13)='vdd/2' rise=4
.meas tran count_n12 param='(t12b-t12a)/2/tclk'
.meas tran count_n13 param='(t13b-t13a)/2/tclk'
.meas tran mc12_int integ v(mc12) from={4n+20*tclk} to={4n+32*tclk}
.meas tran mc13_int integ v(mc13) from={4n+20*tclk} to={4n+32*tclk}
.meas tran mc_cycles_n12 param='mc12_int/vdd/2/tclk'
.meas tran mc_cycles_n13 param='mc13_int/vdd/2/tclk'
.meas tran fclk_mhz param='fclk/1e6'

.meas tran s13a when v(fb13s)='vdd/2' rise=2
.meas tran s13b when v(fb13s)='vdd/2' rise=4
.meas tran count_slow_n13 param='(s13b-s13a)/2/tslow'
.meas tran mc13s_int integ v(mc13s) from={4n+18*tslow} to={4n+30*tslow}
.meas tran mc_cycles_slow_n13 param='mc13s_int/vdd/2/tslow'

* d3 stays high at N = 12 and 13, so its lowest level is the dip of a TSPC output that holds a 1
.meas tran stay_high_min_v min v(x12.d3) from={4n+20*tclk} to={4n+36*tslow}
.meas tran stay_high_min_slow_v min v(x13s.d3) from={4n+18*tslow} to={4n+36*tslow}

* fb while rst is high, and the first fb edge after rst falls
.meas tran fb_reset_max_v max v(fb12) from=0 to=2n
.meas tran tfirst when v(fb12)='vdd/2' rise=1
.meas tran first_fb_clocks param='(tfirst-2n)/tclk'

.control
set num_threads=1
.endc

.end
