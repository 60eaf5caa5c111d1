* V-V converter stand-in: vctrl falls 0.6 V for each volt of vc
.subckt pll_vv vc vctrl en vdd vss
bvv vctrl vss v=(v(vdd)-0.3-0.6*(v(vc)-0.3))*(1+tanh(20*(v(en)-0.6)))/2
.ends pll_vv
