pll_pfd phase and reset figures
* Offset is the fb edge less the ref edge, so a positive offset means ref
* leads and UP is the wider pulse.

.param tref=40n tedge=50p

vdd vdd 0 {vdd}
vss vss 0 0
vddp vddp 0 {vdd}

* Each output carries the pump switches' gates that it drives in pll_core, one
* unit in CP1 and four in CP2, and its 20 um wire. UP and UPB each drive 12 um
* of PMOS gate, twice the 6 um of NMOS gate on DN and DNB.
.subckt pumpload_p g vss vdd
xsw vdd g vdd vdd sg13_lv_pmos w=2.4u l=0.13u m=5
xw g vss cparasitic c=3f
.ends pumpload_p
.subckt pumpload_n g vss vdd
xsw vss g vss vss sg13_lv_nmos w=1.2u l=0.13u m=5
xw g vss cparasitic c=3f
.ends pumpload_n

* reference
vref refsrc 0 pulse({vdd} 0 10n {tedge} {tedge} {tref/2} {tref})

vfb_m2000 fbsrc_m2000 0 pulse({vdd} 0 {10n-2000p} {tedge} {tedge} {tref/2} {tref})
vfb_m200 fbsrc_m200 0 pulse({vdd} 0 {10n-200p} {tedge} {tedge} {tref/2} {tref})
vfb_m50 fbsrc_m50 0 pulse({vdd} 0 {10n-50p} {tedge} {tedge} {tref/2} {tref})
vfb_0 fbsrc_0 0 pulse({vdd} 0 10n {tedge} {tedge} {tref/2} {tref})
vfb_p50 fbsrc_p50 0 pulse({vdd} 0 {10n+50p} {tedge} {tedge} {tref/2} {tref})
vfb_p200 fbsrc_p200 0 pulse({vdd} 0 {10n+200p} {tedge} {tedge} {tref/2} {tref})
vfb_p2000 fbsrc_p2000 0 pulse({vdd} 0 {10n+2000p} {tedge} {tedge} {tref/2} {tref})

* offset -2000 ps
xr_m2000 ref_m2000 refsrc vdd vss sg13g2_inv_1
xf_m2000 fb_m2000 fbsrc_m2000 vdd vss sg13g2_inv_1
x_m2000 ref_m2000 fb_m2000 vss up_m2000 upb_m2000 dn_m2000 dnb_m2000 near_m2000 vdd vss pll_pfd
xlup_m2000 up_m2000 vss vdd pumpload_p
xlupb_m2000 upb_m2000 vss vdd pumpload_p
xldn_m2000 dn_m2000 vss vdd pumpload_n
xldnb_m2000 dnb_m2000 vss vdd pumpload_n
xn_m2000 nearload_m2000 near_m2000 vdd vss sg13g2_inv_1

* offset -200 ps
xr_m200 ref_m200 refsrc vdd vss sg13g2_inv_1
xf_m200 fb_m200 fbsrc_m200 vdd vss sg13g2_inv_1
x_m200 ref_m200 fb_m200 vss up_m200 upb_m200 dn_m200 dnb_m200 near_m200 vdd vss pll_pfd
xlup_m200 up_m200 vss vdd pumpload_p
xlupb_m200 upb_m200 vss vdd pumpload_p
xldn_m200 dn_m200 vss vdd pumpload_n
xldnb_m200 dnb_m200 vss vdd pumpload_n
xn_m200 nearload_m200 near_m200 vdd vss sg13g2_inv_1

* offset -50 ps
xr_m50 ref_m50 refsrc vdd vss sg13g2_inv_1
xf_m50 fb_m50 fbsrc_m50 vdd vss sg13g2_inv_1
x_m50 ref_m50 fb_m50 vss up_m50 upb_m50 dn_m50 dnb_m50 near_m50 vdd vss pll_pfd
xlup_m50 up_m50 vss vdd pumpload_p
xlupb_m50 upb_m50 vss vdd pumpload_p
xldn_m50 dn_m50 vss vdd pumpload_n
xldnb_m50 dnb_m50 vss vdd pumpload_n
xn_m50 nearload_m50 near_m50 vdd vss sg13g2_inv_1

* offset 0 ps
xr_0 ref_0 refsrc vdd vss sg13g2_inv_1
xf_0 fb_0 fbsrc_0 vdd vss sg13g2_inv_1
x_0 ref_0 fb_0 vss up_0 upb_0 dn_0 dnb_0 near_0 vddp vss pll_pfd
xlup_0 up_0 vss vdd pumpload_p
xlupb_0 upb_0 vss vdd pumpload_p
xldn_0 dn_0 vss vdd pumpload_n
xldnb_0 dnb_0 vss vdd pumpload_n
xn_0 nearload_0 near_0 vdd vss sg13g2_inv_1

* offset 50 ps
xr_p50 ref_p50 refsrc vdd vss sg13g2_inv_1
xf_p50 fb_p50 fbsrc_p50 vdd vss sg13g2_inv_1
x_p50 ref_p50 fb_p50 vss up_p50 upb_p50 dn_p50 dnb_p50 near_p50 vdd vss pll_pfd
xlup_p50 up_p50 vss vdd pumpload_p
xlupb_p50 upb_p50 vss vdd pumpload_p
xldn_p50 dn_p50 vss vdd pumpload_n
xldnb_p50 dnb_p50 vss vdd pumpload_n
xn_p50 nearload_p50 near_p50 vdd vss sg13g2_inv_1

* offset 200 ps
xr_p200 ref_p200 refsrc vdd vss sg13g2_inv_1
xf_p200 fb_p200 fbsrc_p200 vdd vss sg13g2_inv_1
x_p200 ref_p200 fb_p200 vss up_p200 upb_p200 dn_p200 dnb_p200 near_p200 vdd vss pll_pfd
xlup_p200 up_p200 vss vdd pumpload_p
xlupb_p200 upb_p200 vss vdd pumpload_p
xldn_p200 dn_p200 vss vdd pumpload_n
xldnb_p200 dnb_p200 vss vdd pumpload_n
xn_p200 nearload_p200 near_p200 vdd vss sg13g2_inv_1

* offset 2000 ps
xr_p2000 ref_p2000 refsrc vdd vss sg13g2_inv_1
xf_p2000 fb_p2000 fbsrc_p2000 vdd vss sg13g2_inv_1
x_p2000 ref_p2000 fb_p2000 vss up_p2000 upb_p2000 dn_p2000 dnb_p2000 near_p2000 vdd vss pll_pfd
xlup_p2000 up_p2000 vss vdd pumpload_p
xlupb_p2000 upb_p2000 vss vdd pumpload_p
xldn_p2000 dn_p2000 vss vdd pumpload_n
xldnb_p2000 dnb_p2000 vss vdd pumpload_n
xn_p2000 nearload_p2000 near_p2000 vdd vss sg13g2_inv_1

* skew against a slow fb edge
* fb comes from a kit inverter into a kit capacitor, sized for a 10 to 90 % rise of
* about 80 ps (the counter's own driver into its wire) and about 230 ps (the
* phase-domain counter's tanh edge) at tt. The skew grows by 0.05 to 0.3 ps for
* each ps that fb lags ref, and fb's lag moves from -34 to +47 ps over the
* corners. So each edge drives three detectors, fb early, level with ref at tt
* and late, and the skew is read at zero lag between the two that bracket it.
.param lead_80_early=33p lead_80_mid=18p lead_80_late=3p
.param lead_230_early=143p lead_230_mid=88p lead_230_late=33p
vfb_s80e fbsrc_s80e 0 pulse({vdd} 0 {10n-lead_80_early} {tedge} {tedge} {tref/2} {tref})
xr_s80e ref_s80e refsrc vdd vss sg13g2_inv_1
xf_s80e fb_s80e fbsrc_s80e vdd vss sg13g2_inv_1
xc_s80e fb_s80e vss cap_cmim w=2u l=2u
x_s80e ref_s80e fb_s80e vss up_s80e upb_s80e dn_s80e dnb_s80e near_s80e vdd vss pll_pfd
xlup_s80e up_s80e vss vdd pumpload_p
xlupb_s80e upb_s80e vss vdd pumpload_p
xldn_s80e dn_s80e vss vdd pumpload_n
xldnb_s80e dnb_s80e vss vdd pumpload_n
xn_s80e nearload_s80e near_s80e vdd vss sg13g2_inv_1

vfb_s80m fbsrc_s80m 0 pulse({vdd} 0 {10n-lead_80_mid} {tedge} {tedge} {tref/2} {tref})
xr_s80m ref_s80m refsrc vdd vss sg13g2_inv_1
xf_s80m fb_s80m fbsrc_s80m vdd vss sg13g2_inv_1
xc_s80m fb_s80m vss cap_cmim w=2u l=2u
x_s80m ref_s80m fb_s80m vss up_s80m upb_s80m dn_s80m dnb_s80m near_s80m vdd vss pll_pfd
xlup_s80m up_s80m vss vdd pumpload_p
xlupb_s80m upb_s80m vss vdd pumpload_p
xldn_s80m dn_s80m vss vdd pumpload_n
xldnb_s80m dnb_s80m vss vdd pumpload_n
xn_s80m nearload_s80m near_s80m vdd vss sg13g2_inv_1

vfb_s80l fbsrc_s80l 0 pulse({vdd} 0 {10n-lead_80_late} {tedge} {tedge} {tref/2} {tref})
xr_s80l ref_s80l refsrc vdd vss sg13g2_inv_1
xf_s80l fb_s80l fbsrc_s80l vdd vss sg13g2_inv_1
xc_s80l fb_s80l vss cap_cmim w=2u l=2u
x_s80l ref_s80l fb_s80l vss up_s80l upb_s80l dn_s80l dnb_s80l near_s80l vdd vss pll_pfd
xlup_s80l up_s80l vss vdd pumpload_p
xlupb_s80l upb_s80l vss vdd pumpload_p
xldn_s80l dn_s80l vss vdd pumpload_n
xldnb_s80l dnb_s80l vss vdd pumpload_n
xn_s80l nearload_s80l near_s80l vdd vss sg13g2_inv_1

vfb_s230e fbsrc_s230e 0 pulse({vdd} 0 {10n-lead_230_early} {tedge} {tedge} {tref/2} {tref})
xr_s230e ref_s230e refsrc vdd vss sg13g2_inv_1
xf_s230e fb_s230e fbsrc_s230e vdd vss sg13g2_inv_1
xc_s230e fb_s230e vss cap_cmim w=4.5u l=4.5u
x_s230e ref_s230e fb_s230e vss up_s230e upb_s230e dn_s230e dnb_s230e near_s230e vdd vss pll_pfd
xlup_s230e up_s230e vss vdd pumpload_p
xlupb_s230e upb_s230e vss vdd pumpload_p
xldn_s230e dn_s230e vss vdd pumpload_n
xldnb_s230e dnb_s230e vss vdd pumpload_n
xn_s230e nearload_s230e near_s230e vdd vss sg13g2_inv_1

vfb_s230m fbsrc_s230m 0 pulse({vdd} 0 {10n-lead_230_mid} {tedge} {tedge} {tref/2} {tref})
xr_s230m ref_s230m refsrc vdd vss sg13g2_inv_1
xf_s230m fb_s230m fbsrc_s230m vdd vss sg13g2_inv_1
xc_s230m fb_s230m vss cap_cmim w=4.5u l=4.5u
x_s230m ref_s230m fb_s230m vss up_s230m upb_s230m dn_s230m dnb_s230m near_s230m vdd vss pll_pfd
xlup_s230m up_s230m vss vdd pumpload_p
xlupb_s230m upb_s230m vss vdd pumpload_p
xldn_s230m dn_s230m vss vdd pumpload_n
xldnb_s230m dnb_s230m vss vdd pumpload_n
xn_s230m nearload_s230m near_s230m vdd vss sg13g2_inv_1

vfb_s230l fbsrc_s230l 0 pulse({vdd} 0 {10n-lead_230_late} {tedge} {tedge} {tref/2} {tref})
xr_s230l ref_s230l refsrc vdd vss sg13g2_inv_1
xf_s230l fb_s230l fbsrc_s230l vdd vss sg13g2_inv_1
xc_s230l fb_s230l vss cap_cmim w=4.5u l=4.5u
x_s230l ref_s230l fb_s230l vss up_s230l upb_s230l dn_s230l dnb_s230l near_s230l vdd vss pll_pfd
xlup_s230l up_s230l vss vdd pumpload_p
xlupb_s230l upb_s230l vss vdd pumpload_p
xldn_s230l dn_s230l vss vdd pumpload_n
xldnb_s230l dnb_s230l vss vdd pumpload_n
xn_s230l nearload_s230l near_s230l vdd vss sg13g2_inv_1

* Leaving reset with UP held, then with DN held. rst is high at the start,
* low from 5 ns, high again from 15 ns and released just after the reference's
* falling edge at 30 ns. UP's case has fb edges only from 50.2 ns and DN's case
* holds ref high until 30 ns, so one flop is set when rst rises.
vrst rstsrc 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 30.3n 0 30.35n {vdd})
xrst rst rstsrc vdd vss sg13g2_inv_1
xrstload rstload rst vdd vss sg13g2_inv_1

vfb_rup fbsrc_rup 0 pulse({vdd} 0 {50n+200p} {tedge} {tedge} {tref/2} {tref})
xr_rup ref_rup refsrc vdd vss sg13g2_inv_1
xf_rup fb_rup fbsrc_rup vdd vss sg13g2_inv_1
x_rup ref_rup fb_rup rst up_rup upb_rup dn_rup dnb_rup near_rup vdd vss pll_pfd
xlup_rup up_rup vss vdd pumpload_p
xlupb_rup upb_rup vss vdd pumpload_p
xldn_rup dn_rup vss vdd pumpload_n
xldnb_rup dnb_rup vss vdd pumpload_n
xn_rup nearload_rup near_rup vdd vss sg13g2_inv_1

vref_rdn refsrc_rdn 0 pulse(0 {vdd} 30n {tedge} {tedge} {tref/2-tedge} {tref})
xr_rdn ref_rdn refsrc_rdn vdd vss sg13g2_inv_1
xf_rdn fb_rdn fbsrc_m200 vdd vss sg13g2_inv_1
x_rdn ref_rdn fb_rdn rst up_rdn upb_rdn dn_rdn dnb_rdn near_rdn vdd vss pll_pfd
xlup_rdn up_rdn vss vdd pumpload_p
xlupb_rdn upb_rdn vss vdd pumpload_p
xldn_rdn dn_rdn vss vdd pumpload_n
xldnb_rdn dnb_rdn vss vdd pumpload_n
xn_rdn nearload_rdn near_rdn vdd vss sg13g2_inv_1

* Holding a state for a whole reference period. fb rises once and stays
* high, so after the first comparison DN's flop stays cleared with its clock
* high and, from the ref edge at 50 ns, UP stays high to the end of the run.
vfb_hold fbsrc_hold 0 pwl(0 {vdd} {10n-200p} {vdd} {10n-200p+tedge} 0)
xr_hold ref_hold refsrc vdd vss sg13g2_inv_1
xf_hold fb_hold fbsrc_hold vdd vss sg13g2_inv_1
x_hold ref_hold fb_hold vss up_hold upb_hold dn_hold dnb_hold near_hold vdd vss pll_pfd
xlup_hold up_hold vss vdd pumpload_p
xlupb_hold upb_hold vss vdd pumpload_p
xldn_hold dn_hold vss vdd pumpload_n
xldnb_hold dnb_hold vss vdd pumpload_n
xn_hold nearload_hold near_hold vdd vss sg13g2_inv_1

.option method=trap
.tran 20p 90n

* UP less DN width over the cycle around the ref edge at 50 ns
.meas tran iu_m2000 integ v(up_m2000) from=40n to=80n
.meas tran id_m2000 integ v(dn_m2000) from=40n to=80n
.meas tran updn_m2000_ps param='(iu_m2000-id_m2000)/vdd*1e12'
.meas tran iu_m200 integ v(up_m200) from=40n to=80n
.meas tran id_m200 integ v(dn_m200) from=40n to=80n
.meas tran updn_m200_ps param='(iu_m200-id_m200)/vdd*1e12'
.meas tran iu_m50 integ v(up_m50) from=40n to=80n
.meas tran id_m50 integ v(dn_m50) from=40n to=80n
.meas tran updn_m50_ps param='(iu_m50-id_m50)/vdd*1e12'
.meas tran iu_0 integ v(up_0) from=40n to=80n
.meas tran id_0 integ v(dn_0) from=40n to=80n
.meas tran updn_0_ps param='(iu_0-id_0)/vdd*1e12'
.meas tran iu_p50 integ v(up_p50) from=40n to=80n
.meas tran id_p50 integ v(dn_p50) from=40n to=80n
.meas tran updn_p50_ps param='(iu_p50-id_p50)/vdd*1e12'
.meas tran iu_p200 integ v(up_p200) from=40n to=80n
.meas tran id_p200 integ v(dn_p200) from=40n to=80n
.meas tran updn_p200_ps param='(iu_p200-id_p200)/vdd*1e12'
.meas tran iu_p2000 integ v(up_p2000) from=40n to=80n
.meas tran id_p2000 integ v(dn_p2000) from=40n to=80n
.meas tran updn_p2000_ps param='(iu_p2000-id_p2000)/vdd*1e12'

* gain in ps of (UP less DN) for each ps of offset
.meas tran gain param='(updn_p200_ps-updn_m200_ps)/400'
.meas tran gain_50 param='(updn_p50_ps-updn_m50_ps)/100'

* reset pulse at zero offset
.meas tran reset_up_ps param='iu_0/vdd*1e12'
.meas tran reset_dn_ps param='id_0/vdd*1e12'

* UP against DN timing at zero offset
.meas tran t_up0 when v(up_0)='vdd/2' rise=1 td=45n
.meas tran t_dn0 when v(dn_0)='vdd/2' rise=1 td=45n
.meas tran t_upf0 when v(up_0)='vdd/2' fall=1 td=45n
.meas tran t_dnf0 when v(dn_0)='vdd/2' fall=1 td=45n
.meas tran rise_skew_ps param='(t_up0-t_dn0)*1e12'
.meas tran fall_skew_ps param='(t_upf0-t_dnf0)*1e12'
.meas tran reset_mismatch_ps param='reset_up_ps-reset_dn_ps'

* fb edges, their lag behind ref at VDD/2, and the detector's skew: the delay
* from fb to DN less the delay from ref to UP, at the ref edge at 50 ns
.meas tran t_fb_s80e when v(fb_s80e)='vdd/2' rise=1 td=45n
.meas tran t_ref_s80e when v(ref_s80e)='vdd/2' rise=1 td=45n
.meas tran t_up_s80e when v(up_s80e)='vdd/2' rise=1 td=45n
.meas tran t_dn_s80e when v(dn_s80e)='vdd/2' rise=1 td=45n
.meas tran lag_s80e param='(t_fb_s80e-t_ref_s80e)*1e12'
.meas tran skew_s80e param='((t_dn_s80e-t_fb_s80e)-(t_up_s80e-t_ref_s80e))*1e12'
.meas tran t_fb_s80m when v(fb_s80m)='vdd/2' rise=1 td=45n
.meas tran t_ref_s80m when v(ref_s80m)='vdd/2' rise=1 td=45n
.meas tran t_up_s80m when v(up_s80m)='vdd/2' rise=1 td=45n
.meas tran t_dn_s80m when v(dn_s80m)='vdd/2' rise=1 td=45n
.meas tran lag_s80m param='(t_fb_s80m-t_ref_s80m)*1e12'
.meas tran skew_s80m param='((t_dn_s80m-t_fb_s80m)-(t_up_s80m-t_ref_s80m))*1e12'
.meas tran t_fb_s80l when v(fb_s80l)='vdd/2' rise=1 td=45n
.meas tran t_ref_s80l when v(ref_s80l)='vdd/2' rise=1 td=45n
.meas tran t_up_s80l when v(up_s80l)='vdd/2' rise=1 td=45n
.meas tran t_dn_s80l when v(dn_s80l)='vdd/2' rise=1 td=45n
.meas tran lag_s80l param='(t_fb_s80l-t_ref_s80l)*1e12'
.meas tran skew_s80l param='((t_dn_s80l-t_fb_s80l)-(t_up_s80l-t_ref_s80l))*1e12'
.meas tran t_fb80_lo when v(fb_s80m)='0.1*vdd' rise=1 td=45n
.meas tran t_fb80_hi when v(fb_s80m)='0.9*vdd' rise=1 td=45n
.meas tran fb_rise_80_ps param='(t_fb80_hi-t_fb80_lo)*1e12'
.meas tran fb_lag_80_ps param='lag_s80m'
.meas tran skew_80_low param='skew_s80e-lag_s80e*(skew_s80m-skew_s80e)/(lag_s80m-lag_s80e)'
.meas tran skew_80_high param='skew_s80m-lag_s80m*(skew_s80l-skew_s80m)/(lag_s80l-lag_s80m)'
.meas tran skew_80_ps param='lag_s80m > 0 ? skew_80_low : skew_80_high'
.meas tran skew_80_bracketed param='lag_s80e < 0 && lag_s80l > 0 ? 1 : 0'
.meas tran t_fb_s230e when v(fb_s230e)='vdd/2' rise=1 td=45n
.meas tran t_ref_s230e when v(ref_s230e)='vdd/2' rise=1 td=45n
.meas tran t_up_s230e when v(up_s230e)='vdd/2' rise=1 td=45n
.meas tran t_dn_s230e when v(dn_s230e)='vdd/2' rise=1 td=45n
.meas tran lag_s230e param='(t_fb_s230e-t_ref_s230e)*1e12'
.meas tran skew_s230e param='((t_dn_s230e-t_fb_s230e)-(t_up_s230e-t_ref_s230e))*1e12'
.meas tran t_fb_s230m when v(fb_s230m)='vdd/2' rise=1 td=45n
.meas tran t_ref_s230m when v(ref_s230m)='vdd/2' rise=1 td=45n
.meas tran t_up_s230m when v(up_s230m)='vdd/2' rise=1 td=45n
.meas tran t_dn_s230m when v(dn_s230m)='vdd/2' rise=1 td=45n
.meas tran lag_s230m param='(t_fb_s230m-t_ref_s230m)*1e12'
.meas tran skew_s230m param='((t_dn_s230m-t_fb_s230m)-(t_up_s230m-t_ref_s230m))*1e12'
.meas tran t_fb_s230l when v(fb_s230l)='vdd/2' rise=1 td=45n
.meas tran t_ref_s230l when v(ref_s230l)='vdd/2' rise=1 td=45n
.meas tran t_up_s230l when v(up_s230l)='vdd/2' rise=1 td=45n
.meas tran t_dn_s230l when v(dn_s230l)='vdd/2' rise=1 td=45n
.meas tran lag_s230l param='(t_fb_s230l-t_ref_s230l)*1e12'
.meas tran skew_s230l param='((t_dn_s230l-t_fb_s230l)-(t_up_s230l-t_ref_s230l))*1e12'
.meas tran t_fb230_lo when v(fb_s230m)='0.1*vdd' rise=1 td=45n
.meas tran t_fb230_hi when v(fb_s230m)='0.9*vdd' rise=1 td=45n
.meas tran fb_rise_230_ps param='(t_fb230_hi-t_fb230_lo)*1e12'
.meas tran fb_lag_230_ps param='lag_s230m'
.meas tran skew_230_low param='skew_s230e-lag_s230e*(skew_s230m-skew_s230e)/(lag_s230m-lag_s230e)'
.meas tran skew_230_high param='skew_s230m-lag_s230m*(skew_s230l-skew_s230m)/(lag_s230l-lag_s230m)'
.meas tran skew_230_ps param='lag_s230m > 0 ? skew_230_low : skew_230_high'
.meas tran skew_230_bracketed param='lag_s230e < 0 && lag_s230l > 0 ? 1 : 0'

* complementary outputs at +200 ps
.meas tran t_up when v(up_p200)='vdd/2' rise=2
.meas tran t_upb when v(upb_p200)='vdd/2' fall=2
.meas tran t_dn when v(dn_p200)='vdd/2' rise=2
.meas tran t_dnb when v(dnb_p200)='vdd/2' fall=2
.meas tran skew_up_ps param='(t_upb-t_up)*1e12'
.meas tran skew_dn_ps param='(t_dnb-t_dn)*1e12'
.meas tran t_upf when v(up_p200)='vdd/2' fall=2
.meas tran t_upbr when v(upb_p200)='vdd/2' rise=2
.meas tran t_dnf when v(dn_p200)='vdd/2' fall=2
.meas tran t_dnbr when v(dnb_p200)='vdd/2' rise=2
.meas tran skew_upf_ps param='(t_upbr-t_upf)*1e12'
.meas tran skew_dnf_ps param='(t_dnbr-t_dnf)*1e12'

* lock window flag just before the ref edge at 90 ns, as 0 or 1
.meas tran vnear_p50 find v(near_p50) at=89n
.meas tran vnear_m50 find v(near_m50) at=89n
.meas tran vnear_p2000 find v(near_p2000) at=89n
.meas tran vnear_m2000 find v(near_m2000) at=89n
.meas tran near_p50 param='vnear_p50 > vdd/2 ? 1 : 0'
.meas tran near_m50 param='vnear_m50 > vdd/2 ? 1 : 0'
.meas tran near_p2000 param='vnear_p2000 > vdd/2 ? 1 : 0'
.meas tran near_m2000 param='vnear_m2000 > vdd/2 ? 1 : 0'

* leaving reset: the flop set before rst rose, its clearing, any pulse between
* the release and the next comparison, and that comparison against the steady
* detectors at the same offset
.meas tran vup_held find v(up_rup) at=14.5n
.meas tran vdn_held find v(dn_rdn) at=14.5n
.meas tran up_held param='vup_held > vdd/2 ? 1 : 0'
.meas tran dn_held param='vdn_held > vdd/2 ? 1 : 0'
.meas tran t_rst when v(rst)='vdd/2' rise=1 td=10n
.meas tran t_upclr when v(up_rup)='vdd/2' fall=1 td=10n
.meas tran t_dnclr when v(dn_rdn)='vdd/2' fall=1 td=10n
.meas tran clear_up_ps param='(t_upclr-t_rst)*1e12'
.meas tran clear_dn_ps param='(t_dnclr-t_rst)*1e12'
.meas tran release_up_rup_mv max v(up_rup) from=30n to=49.5n
.meas tran release_dn_rup_mv max v(dn_rup) from=30n to=49.5n
.meas tran release_up_rdn_mv max v(up_rdn) from=30n to=49.5n
.meas tran release_dn_rdn_mv max v(dn_rdn) from=30n to=49.5n
.meas tran release_peak_mv param='max(max(release_up_rup_mv, release_dn_rup_mv), max(release_up_rdn_mv, release_dn_rdn_mv))*1e3'
.meas tran iu_rup integ v(up_rup) from=45n to=85n
.meas tran id_rup integ v(dn_rup) from=45n to=85n
.meas tran iu_rdn integ v(up_rdn) from=45n to=85n
.meas tran id_rdn integ v(dn_rdn) from=45n to=85n
.meas tran first_updn_up_held_ps param='(iu_rup-id_rup)/vdd*1e12'
.meas tran first_updn_dn_held_ps param='(iu_rdn-id_rdn)/vdd*1e12'
.meas tran first_error_up_held_ps param='first_updn_up_held_ps-updn_p200_ps'
.meas tran first_error_dn_held_ps param='first_updn_dn_held_ps-updn_m200_ps'

* held states: UP's lowest level over its 40 ns pulse and DN's highest level
* from the end of the first comparison
.meas tran vup_hold_min min v(up_hold) from=51n to=90n
.meas tran vdn_hold_max max v(dn_hold) from=11n to=90n
.meas tran vupb_hold_max max v(upb_hold) from=51n to=90n
.meas tran hold_up_min_mv param='vup_hold_min*1e3'
.meas tran hold_dn_max_mv param='vdn_hold_max*1e3'
.meas tran hold_upb_max_mv param='vupb_hold_max*1e3'

* power of the zero-offset detector
.meas tran ipfd avg i(vddp) from=30n to=90n
.meas tran power_uw param='-ipfd*vdd*1e6'

.control
set num_threads=1
.endc

.end
