* Feedback divider, prescaler and counter

.subckt pll_div clk ratio4 ratio3 ratio2 ratio1 ratio0 rst fb vdd vss
Xpre clk mc out vdd vss pll_prescaler
Xcnt out ratio4 ratio3 ratio2 ratio1 ratio0 rst mc fb vdd vss pll_counter

* wire load, estimated 60 um of Metal2 between the two cells on each net
Xcout out vss cparasitic c=8f
Xcmc mc vss cparasitic c=8f
.ends pll_div
