* Pump stand-in: Icp into vc and 4 Icp into vx, steered by up and dn
.subckt pll_cp up upb dn dnb vc vx icp en vdd vss
vsense icp hold 0
vhold hold vss 0.45
bcp1 vss vc i=i(vsense)*((1+tanh(20*(v(up)-0.6)))/2-(1+tanh(20*(v(dn)-0.6)))/2)*(1+tanh(20*(v(en)-0.6)))/2
bcp2 vss vx i=4*i(vsense)*((1+tanh(20*(v(up)-0.6)))/2-(1+tanh(20*(v(dn)-0.6)))/2)*(1+tanh(20*(v(en)-0.6)))/2
.ends pll_cp
