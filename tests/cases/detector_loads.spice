* Cells for the detector bench's load copies: gates, wires and extracted capacitors on ports, and ports that can't be copied
.subckt pll_fmon clk ref start rst vdd vss
Xm1 refb ref vdd vdd sg13_lv_pmos w=0.75u l=0.13u       $ inverter on ref
Xm2 refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u
Xm4 start ref held vdd sg13_lv_pmos w=0.5u l=0.13u      $ pass gate driven by ref
Xm5 clr held vdd vdd sg13_lv_pmos w=1.5u l=0.13u
Xm9 held rst vss vss sg13_lv_nmos w=0.5u l=0.13u
Xw1 ref vss cparasitic c=3f
.ends pll_fmon

.subckt pll_cp up upb dn dnb vc vx icp en vdd vss
X25 dump1 up u1c vdd sg13_lv_pmos w=2.4e-06 l=0.13u ng=1 pre_layout=0
X402 u1c upb vc vdd sg13_lv_pmos w=2.4e-06 l=0.13u
+ ng=1 pre_layout=0
X624 d1c dn vc vss sg13_lv_nmos w=1.2e-06 l=0.13u ng=1 pre_layout=0
X268 dump1 dnb d1c vss sg13_lv_nmos w=1.2e-06 l=0.13u ng=1 pre_layout=0
Cw81 dn dnb 4.1317e-16
Cw90 dn vc 4.9401e-16
Cw92 dn vss 1.90622e-15
Cw94 up upb 4.187e-16
.ends pll_cp

.subckt pass_gate a y en enb vdd vss
Xn a en y vss sg13_lv_nmos w=1u l=0.13u
Xp a enb y vdd sg13_lv_pmos w=1u l=0.13u
.ends pass_gate

.subckt nested a y vdd vss
Xi y a vdd vss pll_counter_inv
.ends nested

.subckt resistive a y vdd vss
Xr a y rppd w=1u l=2u
.ends resistive
