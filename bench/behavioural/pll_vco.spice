* Ring stand-in: phase integrator, 2.1x per band from vctrl = 0.9 V down to 0.57 V, bands 1.35x apart
.subckt pll_vco vctrl band1 band0 en outp outn vbn vdd vss
bfreq freq vss v=187e6*pow(1.35,2*(1+tanh(20*(v(band1)-0.6)))/2+(1+tanh(20*(v(band0)-0.6)))/2)*(1+1.1*(0.9-v(vctrl))/0.33)*(1+tanh(20*(v(en)-0.6)))/2
aphase freq phase sb_integrate
boutp outp vss v=v(vdd)-0.3*(1+tanh(4*sin(6.283185307*v(phase))))
boutn outn vss v=v(vdd)-0.3*(1-tanh(4*sin(6.283185307*v(phase))))
bvbn vbn vss v=0.6
.model sb_integrate int(gain=1 out_ic=0 in_offset=0 out_lower_limit=-1e12 out_upper_limit=1e12 limit_range=1e-6)
.ends pll_vco
