* Loop bias: pump and filter-resistor currents copied from the ring tail
.subckt pll_bias vbn ratio4 ratio3 ratio2 ratio1 ratio0 band1 band0 ir_fast icp ir en vdd vss

* enable and band decode
Xen_n disable en vss vss sg13_lv_nmos w=0.5u l=0.13u                $ minimum logic, static
Xen_p disable en vdd vdd sg13_lv_pmos w=1u l=0.13u                  $ minimum logic, static
Xb1_n not_band1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u           $ minimum logic, static
Xb1_p not_band1 band1 vdd vdd sg13_lv_pmos w=1u l=0.13u             $ minimum logic, static
Xb0_n not_band0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u           $ minimum logic, static
Xb0_p not_band0 band0 vdd vdd sg13_lv_pmos w=1u l=0.13u             $ minimum logic, static

* band_on1 = en and (band1 or band0)
Xo1_n1 band_none band1 vss vss sg13_lv_nmos w=0.5u l=0.13u          $ minimum logic, static
Xo1_n2 band_none band0 vss vss sg13_lv_nmos w=0.5u l=0.13u          $ minimum logic, static
Xo1_p1 band_none_s band1 vdd vdd sg13_lv_pmos w=2u l=0.13u          $ two in series, twice the width
Xo1_p2 band_none band0 band_none_s vdd sg13_lv_pmos w=2u l=0.13u    $ two in series, twice the width
Xt1_n1 band_on1 disable vss vss sg13_lv_nmos w=0.5u l=0.13u         $ minimum logic, static
Xt1_n2 band_on1 band_none vss vss sg13_lv_nmos w=0.5u l=0.13u       $ minimum logic, static
Xt1_p1 band_on1_s disable vdd vdd sg13_lv_pmos w=2u l=0.13u         $ two in series, twice the width
Xt1_p2 band_on1 band_none band_on1_s vdd sg13_lv_pmos w=2u l=0.13u  $ two in series, twice the width

* band_on2 = en and band1
Xt2_n1 band_on2 disable vss vss sg13_lv_nmos w=0.5u l=0.13u         $ minimum logic, static
Xt2_n2 band_on2 not_band1 vss vss sg13_lv_nmos w=0.5u l=0.13u       $ minimum logic, static
Xt2_p1 band_on2_s disable vdd vdd sg13_lv_pmos w=2u l=0.13u         $ two in series, twice the width
Xt2_p2 band_on2 not_band1 band_on2_s vdd sg13_lv_pmos w=2u l=0.13u  $ two in series, twice the width

* band_on3 = en and band1 and band0
Xt3_n1 band_on3 disable vss vss sg13_lv_nmos w=0.5u l=0.13u         $ minimum logic, static
Xt3_n2 band_on3 not_band1 vss vss sg13_lv_nmos w=0.5u l=0.13u       $ minimum logic, static
Xt3_n3 band_on3 not_band0 vss vss sg13_lv_nmos w=0.5u l=0.13u       $ minimum logic, static
Xt3_p1 band_on3_s1 disable vdd vdd sg13_lv_pmos w=3u l=0.13u        $ three in series, three times the width
Xt3_p2 band_on3_s2 not_band1 band_on3_s1 vdd sg13_lv_pmos w=3u l=0.13u $ three in series, three times the width
Xt3_p3 band_on3 not_band0 band_on3_s2 vdd sg13_lv_pmos w=3u l=0.13u $ three in series, three times the width

* ratio decode, leg_off for PMOS switches and leg_on for NMOS switches
Xr4_n1 leg_off4 ratio4 ratio4_s vss sg13_lv_nmos w=0.5u l=0.13u    $ minimum logic, static
Xr4_n2 ratio4_s en vss vss sg13_lv_nmos w=0.5u l=0.13u              $ minimum logic, static
Xr4_p1 leg_off4 ratio4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u          $ minimum logic, static
Xr4_p2 leg_off4 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u              $ minimum logic, static
Xr4_ni leg_on4 leg_off4 vss vss sg13_lv_nmos w=0.5u l=0.13u         $ minimum logic, static
Xr4_pi leg_on4 leg_off4 vdd vdd sg13_lv_pmos w=1u l=0.13u           $ minimum logic, static

Xr3_n1 leg_off3 ratio3 ratio3_s vss sg13_lv_nmos w=0.5u l=0.13u    $ minimum logic, static
Xr3_n2 ratio3_s en vss vss sg13_lv_nmos w=0.5u l=0.13u              $ minimum logic, static
Xr3_p1 leg_off3 ratio3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u          $ minimum logic, static
Xr3_p2 leg_off3 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u              $ minimum logic, static
Xr3_ni leg_on3 leg_off3 vss vss sg13_lv_nmos w=0.5u l=0.13u         $ minimum logic, static
Xr3_pi leg_on3 leg_off3 vdd vdd sg13_lv_pmos w=1u l=0.13u           $ minimum logic, static

Xr2_n1 leg_off2 ratio2 ratio2_s vss sg13_lv_nmos w=0.5u l=0.13u    $ minimum logic, static
Xr2_n2 ratio2_s en vss vss sg13_lv_nmos w=0.5u l=0.13u              $ minimum logic, static
Xr2_p1 leg_off2 ratio2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u          $ minimum logic, static
Xr2_p2 leg_off2 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u              $ minimum logic, static
Xr2_ni leg_on2 leg_off2 vss vss sg13_lv_nmos w=0.5u l=0.13u         $ minimum logic, static
Xr2_pi leg_on2 leg_off2 vdd vdd sg13_lv_pmos w=1u l=0.13u           $ minimum logic, static

Xr1_n1 leg_off1 ratio1 ratio1_s vss sg13_lv_nmos w=0.5u l=0.13u    $ minimum logic, static
Xr1_n2 ratio1_s en vss vss sg13_lv_nmos w=0.5u l=0.13u              $ minimum logic, static
Xr1_p1 leg_off1 ratio1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u          $ minimum logic, static
Xr1_p2 leg_off1 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u              $ minimum logic, static
Xr1_ni leg_on1 leg_off1 vss vss sg13_lv_nmos w=0.5u l=0.13u         $ minimum logic, static
Xr1_pi leg_on1 leg_off1 vdd vdd sg13_lv_pmos w=1u l=0.13u           $ minimum logic, static

Xr0_n1 leg_off0 ratio0 ratio0_s vss sg13_lv_nmos w=0.5u l=0.13u    $ minimum logic, static
Xr0_n2 ratio0_s en vss vss sg13_lv_nmos w=0.5u l=0.13u              $ minimum logic, static
Xr0_p1 leg_off0 ratio0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u          $ minimum logic, static
Xr0_p2 leg_off0 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u              $ minimum logic, static
Xr0_ni leg_on0 leg_off0 vss vss sg13_lv_nmos w=0.5u l=0.13u         $ minimum logic, static
Xr0_pi leg_on0 leg_off0 vdd vdd sg13_lv_pmos w=1u l=0.13u           $ minimum logic, static

* tail copy
* One finger for each tail leg of one ring stage, switched by the same decode, so the copy
* carries one stage's I_T in every band (a fifth of the ring's tail current).
Xtail0 pump_gate vbn tail0 vss sg13_lv_nmos w=1u l=0.26u m=9        $ ring tail unit leg, same W and L
Xtail1 pump_gate vbn tail1 vss sg13_lv_nmos w=1u l=0.26u m=5        $ ring tail unit leg, same W and L
Xtail2 pump_gate vbn tail2 vss sg13_lv_nmos w=1u l=0.26u m=7        $ ring tail unit leg, same W and L
Xtail3 pump_gate vbn tail3 vss sg13_lv_nmos w=1u l=0.26u m=13       $ ring tail unit leg, same W and L
Xtsw0 tail0 en vss vss sg13_lv_nmos w=2u l=0.13u m=9                $ ring leg switch, same size
Xtsw1 tail1 band_on1 vss vss sg13_lv_nmos w=2u l=0.13u m=5          $ ring leg switch, same size
Xtsw2 tail2 band_on2 vss vss sg13_lv_nmos w=2u l=0.13u m=7          $ ring leg switch, same size
Xtsw3 tail3 band_on3 vss vss sg13_lv_nmos w=2u l=0.13u m=13         $ ring leg switch, same size

* pump mirror, N legs of five fingers on the diode side
Xpd4 pump_leg4 pump_gate vdd vdd sg13_lv_pmos w=2u l=1u m=80        $ gm/ID = 7.4 at 2.5 uA/um, L = 1 um (tools/gmid table)
Xpd3 pump_leg3 pump_gate vdd vdd sg13_lv_pmos w=2u l=1u m=40        $ gm/ID = 7.4 at 2.5 uA/um, L = 1 um (tools/gmid table)
Xpd2 pump_leg2 pump_gate vdd vdd sg13_lv_pmos w=2u l=1u m=20        $ gm/ID = 7.4 at 2.5 uA/um, L = 1 um (tools/gmid table)
Xpd1 pump_leg1 pump_gate vdd vdd sg13_lv_pmos w=2u l=1u m=10        $ gm/ID = 7.4 at 2.5 uA/um, L = 1 um (tools/gmid table)
Xpd0 pump_leg0 pump_gate vdd vdd sg13_lv_pmos w=2u l=1u m=5         $ gm/ID = 7.4 at 2.5 uA/um, L = 1 um (tools/gmid table)
Xps4 pump_gate leg_off4 pump_leg4 vdd sg13_lv_pmos w=1u l=0.13u m=80 $ one switch a finger
Xps3 pump_gate leg_off3 pump_leg3 vdd sg13_lv_pmos w=1u l=0.13u m=40 $ one switch a finger
Xps2 pump_gate leg_off2 pump_leg2 vdd sg13_lv_pmos w=1u l=0.13u m=20 $ one switch a finger
Xps1 pump_gate leg_off1 pump_leg1 vdd sg13_lv_pmos w=1u l=0.13u m=10 $ one switch a finger
Xps0 pump_gate leg_off0 pump_leg0 vdd sg13_lv_pmos w=1u l=0.13u m=5 $ one switch a finger
Xpoff pump_gate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u              $ holds the line at vdd when off

* Icp output, weighted by band and ratio
* Kvco steps up about 1.3x a band while the ring draws the same I_T at a given frequency, so the lower bands
* add legs. The ratio legs add only about 0.2 units a step of N. A larger step, such as the 0.6 units that keeps
* Icp Kvco / N flat within a band, lets the damping climb with N in every band.
* Every leg is one long unit, 0.13 to 0.14 of a diode finger at every corner.
Xicpb icp_base pump_gate vdd vdd sg13_lv_pmos w=2u l=8u m=15        $ band 3 weight, 12 uA at N = 18 and ss
Xicpb_sw icp_sum disable icp_base vdd sg13_lv_pmos w=1u l=0.13u m=15 $ one switch a unit, so every leg sees the same drop
Xicp3 icp_band3 pump_gate vdd vdd sg13_lv_pmos w=2u l=8u m=5        $ 5 more units below band 3
Xicp3_sw icp_sum band_on3 icp_band3 vdd sg13_lv_pmos w=1u l=0.13u m=5 $ one switch a unit, on while band_on3 is low
Xicp2 icp_band2 pump_gate vdd vdd sg13_lv_pmos w=2u l=8u m=2        $ 2 more units below band 2
Xicp2_sw icp_sum band_on2 icp_band2 vdd sg13_lv_pmos w=1u l=0.13u m=2 $ one switch a unit, on while band_on2 is low
Xicp1 icp_band1 pump_gate vdd vdd sg13_lv_pmos w=2u l=8u m=5        $ 5 more units in band 0
Xicp1_sw icp_sum band_on1 icp_band1 vdd sg13_lv_pmos w=1u l=0.13u m=5 $ one switch a unit, on while band_on1 is low
Xicpr4 icp_ratio4 pump_gate vdd vdd sg13_lv_pmos w=2u l=8u m=3      $ ratio weight 16
Xicpr4_sw icp_sum leg_off4 icp_ratio4 vdd sg13_lv_pmos w=1u l=0.13u m=3 $ one switch a unit
Xicpr3 icp_ratio3 pump_gate vdd vdd sg13_lv_pmos w=2u l=8u m=2      $ ratio weight 8, rounded up
Xicpr3_sw icp_sum leg_off3 icp_ratio3 vdd sg13_lv_pmos w=1u l=0.13u m=2 $ one switch a unit
Xicpr2 icp_ratio2 pump_gate vdd vdd sg13_lv_pmos w=2u l=8u m=1      $ ratio weight 4, rounded up
Xicpr2_sw icp_sum leg_off2 icp_ratio2 vdd sg13_lv_pmos w=1u l=0.13u m=1 $ one switch a unit
Xicp_sw icp disable icp_sum vdd sg13_lv_pmos w=1u l=0.13u m=8       $ up to 17 uA into the pump's 0.32 V input
* The unit gates (530 um^2) couple pump_gate into icp_sum. Without Xicp_c Icp from vbn peaked 5.7x near
* 250 MHz, with 600 um^2 of them, and with it Icp rolls off near 150 MHz (117 MHz at ss).
Xicp_c icp_sum vss cap_cmim w=40u l=40u                            $ 2.4 pF

* feed to the resistor chain, four fingers
Xfeed feed_leg pump_gate vdd vdd sg13_lv_pmos w=2u l=1u m=4        $ keeps the second diode near 1 uA a finger
Xfeed_sw scale_gate disable feed_leg vdd sg13_lv_pmos w=1u l=0.13u m=4 $ same switch as a diode finger

* second 1/N, N legs of one finger
Xnd4 scale_leg4 scale_gate vss vss sg13_lv_nmos w=1u l=1u m=16     $ about 1 uA a finger, L = 1 um for matching
Xnd3 scale_leg3 scale_gate vss vss sg13_lv_nmos w=1u l=1u m=8      $ about 1 uA a finger, L = 1 um for matching
Xnd2 scale_leg2 scale_gate vss vss sg13_lv_nmos w=1u l=1u m=4      $ about 1 uA a finger, L = 1 um for matching
Xnd1 scale_leg1 scale_gate vss vss sg13_lv_nmos w=1u l=1u m=2      $ about 1 uA a finger, L = 1 um for matching
Xnd0 scale_leg0 scale_gate vss vss sg13_lv_nmos w=1u l=1u m=1      $ about 1 uA a finger, L = 1 um for matching
Xns4 scale_gate leg_on4 scale_leg4 vss sg13_lv_nmos w=1u l=0.13u m=16 $ one switch a finger
Xns3 scale_gate leg_on3 scale_leg3 vss sg13_lv_nmos w=1u l=0.13u m=8  $ one switch a finger
Xns2 scale_gate leg_on2 scale_leg2 vss sg13_lv_nmos w=1u l=0.13u m=4  $ one switch a finger
Xns1 scale_gate leg_on1 scale_leg1 vss sg13_lv_nmos w=1u l=0.13u m=2  $ one switch a finger
Xns0 scale_gate leg_on0 scale_leg0 vss sg13_lv_nmos w=1u l=0.13u m=1  $ one switch a finger
Xnoff scale_gate disable vss vss sg13_lv_nmos w=0.5u l=0.13u        $ holds the line at vss when off

* band-weighted output
* Weights 19/22/25/27 come from the ring's I_T at the middle ratio of each band. At a fixed
* frequency the ring draws nearly the same I_T in every band, so weights in proportion to
* beta (9/14/21/34) would spread I_R by about 3x.
Xnb0 weight0 scale_gate vss vss sg13_lv_nmos w=1u l=1u m=19         $ band weight
Xnb1 weight1 scale_gate vss vss sg13_lv_nmos w=1u l=1u m=3          $ band weight
Xnb2 weight2 scale_gate vss vss sg13_lv_nmos w=1u l=1u m=3          $ band weight
Xnb3 weight3 scale_gate vss vss sg13_lv_nmos w=1u l=1u m=2          $ band weight
Xnw0 resistor_gate en weight0 vss sg13_lv_nmos w=1u l=0.13u m=19     $ one switch a finger
Xnw1 resistor_gate band_on1 weight1 vss sg13_lv_nmos w=1u l=0.13u m=3 $ one switch a finger
Xnw2 resistor_gate band_on2 weight2 vss sg13_lv_nmos w=1u l=0.13u m=3 $ one switch a finger
Xnw3 resistor_gate band_on3 weight3 vss sg13_lv_nmos w=1u l=0.13u m=2 $ one switch a finger

* I_R mirror
* The output gate is low-passed at about 40 kHz (R near 530 kOhm, C near 6.8 pF), well below
* the loop's 1.3 MHz bandwidth. Without it I_R follows vc through the ring current, and C1
* carries the change of vx back to vc, which raises the gain of both filter paths.
* Every current into the filtered gate drops across the 530 kOhm, and 2.5 nA (1.3 mV) already
* moves I_R by 1 %. So the capacitor is a MIM plate, because a 600 um^2 MOS gate leaked 2.2 nA at
* tt and 20 nA at ff, 1.26 V and 125 C. Xfoff is long for the same reason.
Xrd resistor_gate resistor_gate vdd vdd sg13_lv_pmos w=2u l=1u m=6  $ gm/ID = 8 at 2.25 uA/um, L = 1 um (tools/gmid table)
Xroff resistor_gate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u          $ holds the line at vdd when off
Xrf resistor_gate filtered_gate vss rhigh w=0.5u l=180u             $ about 530 kOhm, sets the pole with Xcf
Xcf filtered_gate vdd cap_cmim w=67.2u l=67.2u                      $ 6.8 pF and 4500 um^2, for the 39 kHz that the MOS gate gave
Xfoff filtered_gate en vdd vdd sg13_lv_pmos w=0.3u l=2u             $ holds the line at vdd when off, 0.2 nA at ff and 125 C against 5.5 nA at L = 0.13 um
Xir ir filtered_gate vdd vdd sg13_lv_pmos w=2u l=1u m=10            $ 10/6 of Xrd gives 45 uA, saturated with vx up to 0.7 V

* I_R filter bypass
* While a preset is on and through acquisition the controller holds ir_fast high, so that I_R follows the band and
* vc in use within a few hundred ns instead of the filter's 4 us.
Xfi_n fast_n ir_fast vss vss sg13_lv_nmos w=0.5u l=0.13u            $ minimum logic, static
Xfi_p fast_n ir_fast vdd vdd sg13_lv_pmos w=1u l=0.13u              $ minimum logic, static
* Both devices are 0.3 um long, where the kit's reverse short-channel effect gives a lower threshold. Near
* VDD - 0.6 V at ss and -40 C a pair of 1 and 2 um at 0.13 um reached 43 kOhm, and I_R was still 6 % high 400 ns
* after a band change. Equal widths cancel most of the charge that the gates put into Xcf when ir_fast falls.
Xfb_n resistor_gate ir_fast filtered_gate vss sg13_lv_nmos w=4u l=0.3u    $ with Xfb_p 1.2 kOhm at the gate's 0.50 V at ss and -40 C, so the diode's 1/gm sets the speed
Xfb_p resistor_gate fast_n filtered_gate vdd sg13_lv_pmos w=4u l=0.3u     $ same width as Xfb_n, so the two gate edges nearly cancel

* wire loads
Xw1 pump_gate vdd cparasitic c=20f                                  $ wire load, estimated 120 um of Metal2 across the pump legs
Xw2 scale_gate vss cparasitic c=15f                                 $ wire load, estimated 90 um of Metal2 across the second diode
Xw3 resistor_gate vdd cparasitic c=8f                               $ wire load, estimated 50 um of Metal2 to the resistor
Xw4 icp_sum vss cparasitic c=15f                                    $ wire load, estimated 100 um of Metal2 across the Icp legs

.ends pll_bias
