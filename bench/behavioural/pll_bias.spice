* Bias stand-in: fixed Icp and I_R, with no tracking of the ring
.subckt pll_bias vbn ratio4 ratio3 ratio2 ratio1 ratio0 band1 band0 ir_fast icp ir en vdd vss
bicp vdd icp i=15u*(1+tanh(20*(v(en)-0.6)))/2
bir vdd ir i=45u*(1+tanh(20*(v(en)-0.6)))/2
.ends pll_bias
