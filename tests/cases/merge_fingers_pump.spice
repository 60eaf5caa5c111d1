* three fingers of one PMOS in both orientations, a lone NMOS and two wire capacitors
.subckt pll_cp up upb dn dnb vc vx icp en vdd vss
X0 u1c pcas u1s vdd sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X1 u1s pcas u1c vdd sg13_lv_pmos ad=0.5p pd=3u as=0.76p ps=4.38u w=4u l=0.5u
+ pre_layout=0
X2 u1c pcas u1s vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X3 vc dn d1c vss sg13_lv_nmos ad=0.272p pd=2.28u as=0.152p ps=1.18u w=0.8u l=0.13u pre_layout=0
Cw0 u1c vdd 1.5e-15
Cw1 vc dump1 15f
.ends
