* a finger whose width was cut off
.subckt pll_cp up upb dn dnb vc vx icp en vdd vss
X0 u1c pcas u1s vdd sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w= l=0.5u pre_layout=0
.ends
