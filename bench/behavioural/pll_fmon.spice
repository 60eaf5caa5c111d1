* Monitor stand-in: counts nothing, every output low
.subckt pll_fmon clk ref start rst count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 done vdd vss
b9 count9 vss v=0
b8 count8 vss v=0
b7 count7 vss v=0
b6 count6 vss v=0
b5 count5 vss v=0
b4 count4 vss v=0
b3 count3 vss v=0
b2 count2 vss v=0
b1 count1 vss v=0
b0 count0 vss v=0
bdone done vss v=0
.ends pll_fmon
