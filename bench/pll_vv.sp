pll_vv: vctrl against vc over the control window, loaded by the ring

.csparam vdd_c={vdd}

* supplies, the ring on its own source so the converter's current stands alone
vdd vdd 0 {vdd}
vring vdd_ring 0 {vdd}
vss vss 0 0

* vc through the loop filter's output resistance
vvc vc_src 0 0.5
xrc vc_src vc vss rppd w=0.5u l=5u

* enable and band 11 (the heaviest load) through kit inverters
ven en_src 0 0
vband band_src 0 0
xien en en_src vdd vss sg13g2_inv_1
xib1 band1 band_src vdd vss sg13g2_inv_1
xib0 band0 band_src vdd vss sg13g2_inv_1

xdut vc vctrl en vdd vss pll_vv
xvco vctrl band1 band0 en outp outn vbn vdd_ring vss pll_vco

.control
dc vvc 0 $&vdd_c 0.01
let top = vdd_c - 0.35
let gain = -deriv(v(vctrl))
meas dc vctrl_bottom find v(vctrl) at=0.3
meas dc vctrl_top find v(vctrl) at=$&top
meas dc vctrl_clamp find v(vctrl) at=$&vdd_c
meas dc gain_min min gain from=0.3 to=$&top
meas dc gain_max max gain from=0.3 to=$&top
meas dc gain_bottom find gain at=0.3

* active means a local gain of at least 0.1 V/V, a third of the mean
let sweep = v(vc)
let npoints = length(sweep)
let index = 0
while index < npoints - 1
  if gain[index] >= 0.1
    break
  end
  let index = index + 1
end
let active_from = floor(sweep[index]*100 + 0.5)/100

meas dc i_bottom find i(vdd) at=0.3
meas dc i_top find i(vdd) at=$&top
let kvv = (vctrl_bottom - vctrl_top)/(top - 0.3)
let i_bottom_ua = -i_bottom*1e6
let i_top_ua = -i_top*1e6
echo "vctrl_bottom = $&vctrl_bottom"
echo "vctrl_top = $&vctrl_top"
echo "vctrl_clamp = $&vctrl_clamp"
echo "kvv = $&kvv"
echo "gain_bottom = $&gain_bottom"
echo "gain_min = $&gain_min"
echo "gain_max = $&gain_max"
echo "active_from = $&active_from"
echo "supply_bottom_ua = $&i_bottom_ua"
echo "supply_top_ua = $&i_top_ua"
.endc

.end
