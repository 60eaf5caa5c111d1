* PLL core: every analog block, the divider and the monitor
.subckt pll_core ref ratio4 ratio3 ratio2 ratio1 ratio0 band1 band0 preset1 preset0 en cp_en out_en
+ div_rst pfd_rst ir_fast mon_start mon_rst clk_out fb near count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 done
+ vdd vss

* detector and pumps
xpfd ref fb pfd_rst up upb dn dnb near vdd vss pll_pfd
xcp up upb dn dnb vc vx icp cp_en vdd vss pll_cp

* bias and filter
xbias vbn ratio4 ratio3 ratio2 ratio1 ratio0 band1 band0 ir_fast icp ir en vdd vss pll_bias
xlf vc vx ir preset1 preset0 vdd vss pll_lf

* oscillator
xvv vc vctrl en vdd vss pll_vv
xvco vctrl band1 band0 en outp outn vbn vdd vss pll_vco
xobuf outp outn out_en en clk_out clk_loc vdd vss pll_obuf

* divider and monitor
xdiv clk_loc ratio4 ratio3 ratio2 ratio1 ratio0 div_rst fb vdd vss pll_div
xmon clk_loc ref mon_start mon_rst count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 done vdd vss pll_fmon

* wire loads between blocks, estimated at 0.15 fF/um of Metal2 on a 150 um by 250 um floorplan
xw_up up vss cparasitic c=3f         $ PFD to pump, 20 um
xw_upb upb vss cparasitic c=3f
xw_dn dn vss cparasitic c=3f
xw_dnb dnb vss cparasitic c=3f
xw_vc vc vss cparasitic c=15f        $ pump, filter and V-V converter, 100 um
xw_vx vx vss cparasitic c=12f        $ pump to filter, 80 um
xw_icp icp vss cparasitic c=9f       $ bias to pump, 60 um
xw_ir ir vss cparasitic c=9f         $ bias to filter, 60 um
xw_vbn vbn vss cparasitic c=12f      $ ring to bias, 80 um
xw_vctrl vctrl vss cparasitic c=9f   $ V-V converter to ring, 60 um
xw_outp outp vss cparasitic c=3f     $ ring to buffer, 20 um
xw_outn outn vss cparasitic c=3f
xw_loc clk_loc vss cparasitic c=15f  $ buffer to divider and monitor, 100 um
xw_fb fb vss cparasitic c=23f        $ divider to PFD across the core, 150 um
xw_ref ref vss cparasitic c=23f      $ reference pin to PFD and monitor, 150 um
xw_rst pfd_rst vss cparasitic c=15f  $ controller pin to PFD, 100 um

.ends pll_core
