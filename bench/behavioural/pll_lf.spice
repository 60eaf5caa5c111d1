* Filter stand-in: ideal C1 and C2, square-law MR, preset through 1.5 kOhm
.subckt pll_lf vc vx ir preset1 preset0 vdd vss
c1 vc vx 50p
c2 vc vss 3p
rwire ir vx 100
bmr vx vss i=7.6e-4*pow(max(v(vx)-0.36,0),2)
bs1 s1 vss v=(1+tanh(20*(v(preset1)-0.6)))/2
bs0 s0 vss v=(1+tanh(20*(v(preset0)-0.6)))/2
bpreset vss vc i=(v(s1)+v(s0)-v(s1)*v(s0))*(v(vdd)*(0.27*v(s0)*(1-v(s1))+0.5*v(s1)*(1-v(s0))+0.69*v(s1)*v(s0))-v(vc))/1500
.ends pll_lf
