* Four-stage symmetric-load ring oscillator with replica bias and two band bits
.subckt pll_vco vctrl band1 band0 en outp outn vbn vdd vss

* enable and band decode
* The load switches follow the band bits alone, so a disabled ring floats up to VDD through its
* loads and the load sources never jump when en rises, which would kick vctrl above VDD.
Xdis_n en_n en vss vss sg13_lv_nmos w=0.5u l=0.13u            $ static logic at minimum size
Xdis_p en_n en vdd vdd sg13_lv_pmos w=1u l=0.13u              $ P/N 2
Xena_n on_a en_n vss vss sg13_lv_nmos w=2u l=0.13u            $ drives 5 x 9 tail switches, 180 fF
Xena_p on_a en_n vdd vdd sg13_lv_pmos w=4u l=0.13u            $ P/N 2
Xnor_n1 band_none band1 vss vss sg13_lv_nmos w=0.5u l=0.13u   $ static logic at minimum size
Xnor_n2 band_none band0 vss vss sg13_lv_nmos w=0.5u l=0.13u   $ static logic at minimum size
Xnor_p1 band_none_s band1 vdd vdd sg13_lv_pmos w=2u l=0.13u   $ two in series, twice the width
Xnor_p2 band_none band0 band_none_s vdd sg13_lv_pmos w=2u l=0.13u $ two in series, twice the width
Xany_n band_any band_none vss vss sg13_lv_nmos w=0.5u l=0.13u $ static logic at minimum size
Xany_p band_any band_none vdd vdd sg13_lv_pmos w=1u l=0.13u   $ P/N 2
Xb1n_n band1_n band1 vss vss sg13_lv_nmos w=0.5u l=0.13u      $ static logic at minimum size
Xb1n_p band1_n band1 vdd vdd sg13_lv_pmos w=1u l=0.13u        $ P/N 2
Xboth_n1 band_both_n band1 band_both_s vss sg13_lv_nmos w=1u l=0.13u $ two in series, twice the width
Xboth_n2 band_both_s band0 vss vss sg13_lv_nmos w=1u l=0.13u  $ two in series, twice the width
Xboth_p1 band_both_n band1 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ parallel pull-up
Xboth_p2 band_both_n band0 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ parallel pull-up
Xgb_n1 tail_off_b_s1 en vss vss sg13_lv_nmos w=2u l=0.13u     $ 2 in series, 2 x the inverter's 1 um
Xgb_n2 tail_off_b band_any tail_off_b_s1 vss sg13_lv_nmos w=2u l=0.13u $ 2 in series, 2 x the inverter's 1 um
Xgb_p1 tail_off_b en vdd vdd sg13_lv_pmos w=2u l=0.13u        $ parallel pull-up at inverter strength
Xgb_p2 tail_off_b band_any vdd vdd sg13_lv_pmos w=2u l=0.13u  $ parallel pull-up at inverter strength
Xeb_n on_b tail_off_b vss vss sg13_lv_nmos w=2u l=0.13u       $ drives the group's tail switches
Xeb_p on_b tail_off_b vdd vdd sg13_lv_pmos w=4u l=0.13u       $ P/N 2
Xgc_n1 tail_off_c_s1 en vss vss sg13_lv_nmos w=2u l=0.13u     $ 2 in series, 2 x the inverter's 1 um
Xgc_n2 tail_off_c band1 tail_off_c_s1 vss sg13_lv_nmos w=2u l=0.13u $ 2 in series, 2 x the inverter's 1 um
Xgc_p1 tail_off_c en vdd vdd sg13_lv_pmos w=2u l=0.13u        $ parallel pull-up at inverter strength
Xgc_p2 tail_off_c band1 vdd vdd sg13_lv_pmos w=2u l=0.13u     $ parallel pull-up at inverter strength
Xec_n on_c tail_off_c vss vss sg13_lv_nmos w=2u l=0.13u       $ drives the group's tail switches
Xec_p on_c tail_off_c vdd vdd sg13_lv_pmos w=4u l=0.13u       $ P/N 2
Xgd_n1 tail_off_d_s1 en vss vss sg13_lv_nmos w=3u l=0.13u     $ 3 in series, 3 x the inverter's 1 um
Xgd_n2 tail_off_d_s2 band1 tail_off_d_s1 vss sg13_lv_nmos w=3u l=0.13u $ 3 in series, 3 x the inverter's 1 um
Xgd_n3 tail_off_d band0 tail_off_d_s2 vss sg13_lv_nmos w=3u l=0.13u $ 3 in series, 3 x the inverter's 1 um
Xgd_p1 tail_off_d en vdd vdd sg13_lv_pmos w=2u l=0.13u        $ parallel pull-up at inverter strength
Xgd_p2 tail_off_d band1 vdd vdd sg13_lv_pmos w=2u l=0.13u     $ parallel pull-up at inverter strength
Xgd_p3 tail_off_d band0 vdd vdd sg13_lv_pmos w=2u l=0.13u     $ parallel pull-up at inverter strength
Xed_n on_d tail_off_d vss vss sg13_lv_nmos w=2u l=0.13u       $ drives the group's tail switches
Xed_p on_d tail_off_d vdd vdd sg13_lv_pmos w=4u l=0.13u       $ P/N 2

* stage 1, inputs crossed to close the ring
Xa1 n1 outn tail1 vss sg13_lv_nmos w=32u l=0.26u ng=8         $ steers 1.3 mA of band 11 with 0.45 V of input swing
Xb1 p1 outp tail1 vss sg13_lv_nmos w=32u l=0.26u ng=8         $ same as Xa1
Xs1a load1_a vss vdd vdd sg13_lv_pmos w=3u l=0.13u m=9        $ gate at vss, kept so group a matches the switched ones, under 30 mV drop
Xd1ap p1 p1 load1_a vdd sg13_lv_pmos w=1u l=0.26u m=9         $ 1 um unit at 2 x Lmin, 13 uA/um and gm/ID = 6.4 at 600 MHz, tools/gmid table
Xc1ap p1 vctrl load1_a vdd sg13_lv_pmos w=1u l=0.26u m=9      $ same unit as the diode, so the load is symmetric about vctrl
Xd1an n1 n1 load1_a vdd sg13_lv_pmos w=1u l=0.26u m=9         $ 1 um unit at 2 x Lmin, 13 uA/um and gm/ID = 6.4 at 600 MHz, tools/gmid table
Xc1an n1 vctrl load1_a vdd sg13_lv_pmos w=1u l=0.26u m=9      $ group a, 9 units
Xt1a tail1 vbn tail1_a vss sg13_lv_nmos w=1u l=0.26u m=9      $ 1 um unit at 2 x Lmin, 27 uA/um and gm/ID = 8.2 at 600 MHz, tools/gmid table
Xu1a tail1_a on_a vss vss sg13_lv_nmos w=2u l=0.13u m=9       $ 2 um a unit at minimum length, about 15 mV drop
Xs1b load1_b band_none vdd vdd sg13_lv_pmos w=3u l=0.13u m=5  $ group b, 5 units
Xd1bp p1 p1 load1_b vdd sg13_lv_pmos w=1u l=0.26u m=5         $ group b, 5 units
Xc1bp p1 vctrl load1_b vdd sg13_lv_pmos w=1u l=0.26u m=5      $ group b, 5 units
Xd1bn n1 n1 load1_b vdd sg13_lv_pmos w=1u l=0.26u m=5         $ group b, 5 units
Xc1bn n1 vctrl load1_b vdd sg13_lv_pmos w=1u l=0.26u m=5      $ group b, 5 units
Xt1b tail1 vbn tail1_b vss sg13_lv_nmos w=1u l=0.26u m=5      $ group b, 5 units
Xu1b tail1_b on_b vss vss sg13_lv_nmos w=2u l=0.13u m=5       $ group b, 5 units
Xs1c load1_c band1_n vdd vdd sg13_lv_pmos w=3u l=0.13u m=7    $ group c, 7 units
Xd1cp p1 p1 load1_c vdd sg13_lv_pmos w=1u l=0.26u m=7         $ group c, 7 units
Xc1cp p1 vctrl load1_c vdd sg13_lv_pmos w=1u l=0.26u m=7      $ group c, 7 units
Xd1cn n1 n1 load1_c vdd sg13_lv_pmos w=1u l=0.26u m=7         $ group c, 7 units
Xc1cn n1 vctrl load1_c vdd sg13_lv_pmos w=1u l=0.26u m=7      $ group c, 7 units
Xt1c tail1 vbn tail1_c vss sg13_lv_nmos w=1u l=0.26u m=7      $ group c, 7 units
Xu1c tail1_c on_c vss vss sg13_lv_nmos w=2u l=0.13u m=7       $ group c, 7 units
Xs1d load1_d band_both_n vdd vdd sg13_lv_pmos w=3u l=0.13u m=13 $ group d, 13 units
Xd1dp p1 p1 load1_d vdd sg13_lv_pmos w=1u l=0.26u m=13        $ group d, 13 units
Xc1dp p1 vctrl load1_d vdd sg13_lv_pmos w=1u l=0.26u m=13     $ group d, 13 units
Xd1dn n1 n1 load1_d vdd sg13_lv_pmos w=1u l=0.26u m=13        $ group d, 13 units
Xc1dn n1 vctrl load1_d vdd sg13_lv_pmos w=1u l=0.26u m=13     $ group d, 13 units
Xt1d tail1 vbn tail1_d vss sg13_lv_nmos w=1u l=0.26u m=13     $ group d, 13 units
Xu1d tail1_d on_d vss vss sg13_lv_nmos w=2u l=0.13u m=13      $ group d, 13 units
Xk1p p1 vss cap_cmim w=7u l=7u                                $ 75 fF fixed load, so the bands step with the legs' beta
Xk1n n1 vss cap_cmim w=7u l=7u                                $ same as Xk1p
Xy1p vss p1 vss vss sg13_lv_nmos w=4u l=0.26u ng=2            $ dummy for the pll_obuf input device on outp
Xy1n vss n1 vss vss sg13_lv_nmos w=4u l=0.26u ng=2            $ dummy for the pll_obuf input device on outn
Xkick p1 vss cap_cmim w=2.5u l=2.5u                           $ 10 fF imbalance, so the ring leaves its balanced state at power-up
Xw1p p1 vss cparasitic c=5f                                   $ wire load, estimated 40 um of Metal2
Xw1n n1 vss cparasitic c=5f                                   $ wire load, estimated 40 um of Metal2

* stage 2
Xa2 n2 p1 tail2 vss sg13_lv_nmos w=32u l=0.26u ng=8           $ same as stage 1
Xb2 p2 n1 tail2 vss sg13_lv_nmos w=32u l=0.26u ng=8           $ same as stage 1
Xs2a load2_a vss vdd vdd sg13_lv_pmos w=3u l=0.13u m=9        $ group a, 9 units
Xd2ap p2 p2 load2_a vdd sg13_lv_pmos w=1u l=0.26u m=9         $ group a, 9 units
Xc2ap p2 vctrl load2_a vdd sg13_lv_pmos w=1u l=0.26u m=9      $ group a, 9 units
Xd2an n2 n2 load2_a vdd sg13_lv_pmos w=1u l=0.26u m=9         $ group a, 9 units
Xc2an n2 vctrl load2_a vdd sg13_lv_pmos w=1u l=0.26u m=9      $ group a, 9 units
Xt2a tail2 vbn tail2_a vss sg13_lv_nmos w=1u l=0.26u m=9      $ group a, 9 units
Xu2a tail2_a on_a vss vss sg13_lv_nmos w=2u l=0.13u m=9       $ group a, 9 units
Xs2b load2_b band_none vdd vdd sg13_lv_pmos w=3u l=0.13u m=5  $ group b, 5 units
Xd2bp p2 p2 load2_b vdd sg13_lv_pmos w=1u l=0.26u m=5         $ group b, 5 units
Xc2bp p2 vctrl load2_b vdd sg13_lv_pmos w=1u l=0.26u m=5      $ group b, 5 units
Xd2bn n2 n2 load2_b vdd sg13_lv_pmos w=1u l=0.26u m=5         $ group b, 5 units
Xc2bn n2 vctrl load2_b vdd sg13_lv_pmos w=1u l=0.26u m=5      $ group b, 5 units
Xt2b tail2 vbn tail2_b vss sg13_lv_nmos w=1u l=0.26u m=5      $ group b, 5 units
Xu2b tail2_b on_b vss vss sg13_lv_nmos w=2u l=0.13u m=5       $ group b, 5 units
Xs2c load2_c band1_n vdd vdd sg13_lv_pmos w=3u l=0.13u m=7    $ group c, 7 units
Xd2cp p2 p2 load2_c vdd sg13_lv_pmos w=1u l=0.26u m=7         $ group c, 7 units
Xc2cp p2 vctrl load2_c vdd sg13_lv_pmos w=1u l=0.26u m=7      $ group c, 7 units
Xd2cn n2 n2 load2_c vdd sg13_lv_pmos w=1u l=0.26u m=7         $ group c, 7 units
Xc2cn n2 vctrl load2_c vdd sg13_lv_pmos w=1u l=0.26u m=7      $ group c, 7 units
Xt2c tail2 vbn tail2_c vss sg13_lv_nmos w=1u l=0.26u m=7      $ group c, 7 units
Xu2c tail2_c on_c vss vss sg13_lv_nmos w=2u l=0.13u m=7       $ group c, 7 units
Xs2d load2_d band_both_n vdd vdd sg13_lv_pmos w=3u l=0.13u m=13 $ group d, 13 units
Xd2dp p2 p2 load2_d vdd sg13_lv_pmos w=1u l=0.26u m=13        $ group d, 13 units
Xc2dp p2 vctrl load2_d vdd sg13_lv_pmos w=1u l=0.26u m=13     $ group d, 13 units
Xd2dn n2 n2 load2_d vdd sg13_lv_pmos w=1u l=0.26u m=13        $ group d, 13 units
Xc2dn n2 vctrl load2_d vdd sg13_lv_pmos w=1u l=0.26u m=13     $ group d, 13 units
Xt2d tail2 vbn tail2_d vss sg13_lv_nmos w=1u l=0.26u m=13     $ group d, 13 units
Xu2d tail2_d on_d vss vss sg13_lv_nmos w=2u l=0.13u m=13      $ group d, 13 units
Xk2p p2 vss cap_cmim w=7u l=7u                                $ same as stage 1
Xk2n n2 vss cap_cmim w=7u l=7u                                $ same as stage 1
Xy2p vss p2 vss vss sg13_lv_nmos w=4u l=0.26u ng=2            $ same as stage 1
Xy2n vss n2 vss vss sg13_lv_nmos w=4u l=0.26u ng=2            $ same as stage 1
Xw2p p2 vss cparasitic c=5f                                   $ wire load, estimated 40 um of Metal2
Xw2n n2 vss cparasitic c=5f                                   $ wire load, estimated 40 um of Metal2

* stage 3
Xa3 n3 p2 tail3 vss sg13_lv_nmos w=32u l=0.26u ng=8           $ same as stage 1
Xb3 p3 n2 tail3 vss sg13_lv_nmos w=32u l=0.26u ng=8           $ same as stage 1
Xs3a load3_a vss vdd vdd sg13_lv_pmos w=3u l=0.13u m=9        $ group a, 9 units
Xd3ap p3 p3 load3_a vdd sg13_lv_pmos w=1u l=0.26u m=9         $ group a, 9 units
Xc3ap p3 vctrl load3_a vdd sg13_lv_pmos w=1u l=0.26u m=9      $ group a, 9 units
Xd3an n3 n3 load3_a vdd sg13_lv_pmos w=1u l=0.26u m=9         $ group a, 9 units
Xc3an n3 vctrl load3_a vdd sg13_lv_pmos w=1u l=0.26u m=9      $ group a, 9 units
Xt3a tail3 vbn tail3_a vss sg13_lv_nmos w=1u l=0.26u m=9      $ group a, 9 units
Xu3a tail3_a on_a vss vss sg13_lv_nmos w=2u l=0.13u m=9       $ group a, 9 units
Xs3b load3_b band_none vdd vdd sg13_lv_pmos w=3u l=0.13u m=5  $ group b, 5 units
Xd3bp p3 p3 load3_b vdd sg13_lv_pmos w=1u l=0.26u m=5         $ group b, 5 units
Xc3bp p3 vctrl load3_b vdd sg13_lv_pmos w=1u l=0.26u m=5      $ group b, 5 units
Xd3bn n3 n3 load3_b vdd sg13_lv_pmos w=1u l=0.26u m=5         $ group b, 5 units
Xc3bn n3 vctrl load3_b vdd sg13_lv_pmos w=1u l=0.26u m=5      $ group b, 5 units
Xt3b tail3 vbn tail3_b vss sg13_lv_nmos w=1u l=0.26u m=5      $ group b, 5 units
Xu3b tail3_b on_b vss vss sg13_lv_nmos w=2u l=0.13u m=5       $ group b, 5 units
Xs3c load3_c band1_n vdd vdd sg13_lv_pmos w=3u l=0.13u m=7    $ group c, 7 units
Xd3cp p3 p3 load3_c vdd sg13_lv_pmos w=1u l=0.26u m=7         $ group c, 7 units
Xc3cp p3 vctrl load3_c vdd sg13_lv_pmos w=1u l=0.26u m=7      $ group c, 7 units
Xd3cn n3 n3 load3_c vdd sg13_lv_pmos w=1u l=0.26u m=7         $ group c, 7 units
Xc3cn n3 vctrl load3_c vdd sg13_lv_pmos w=1u l=0.26u m=7      $ group c, 7 units
Xt3c tail3 vbn tail3_c vss sg13_lv_nmos w=1u l=0.26u m=7      $ group c, 7 units
Xu3c tail3_c on_c vss vss sg13_lv_nmos w=2u l=0.13u m=7       $ group c, 7 units
Xs3d load3_d band_both_n vdd vdd sg13_lv_pmos w=3u l=0.13u m=13 $ group d, 13 units
Xd3dp p3 p3 load3_d vdd sg13_lv_pmos w=1u l=0.26u m=13        $ group d, 13 units
Xc3dp p3 vctrl load3_d vdd sg13_lv_pmos w=1u l=0.26u m=13     $ group d, 13 units
Xd3dn n3 n3 load3_d vdd sg13_lv_pmos w=1u l=0.26u m=13        $ group d, 13 units
Xc3dn n3 vctrl load3_d vdd sg13_lv_pmos w=1u l=0.26u m=13     $ group d, 13 units
Xt3d tail3 vbn tail3_d vss sg13_lv_nmos w=1u l=0.26u m=13     $ group d, 13 units
Xu3d tail3_d on_d vss vss sg13_lv_nmos w=2u l=0.13u m=13      $ group d, 13 units
Xk3p p3 vss cap_cmim w=7u l=7u                                $ same as stage 1
Xk3n n3 vss cap_cmim w=7u l=7u                                $ same as stage 1
Xy3p vss p3 vss vss sg13_lv_nmos w=4u l=0.26u ng=2            $ same as stage 1
Xy3n vss n3 vss vss sg13_lv_nmos w=4u l=0.26u ng=2            $ same as stage 1
Xw3p p3 vss cparasitic c=5f                                   $ wire load, estimated 40 um of Metal2
Xw3n n3 vss cparasitic c=5f                                   $ wire load, estimated 40 um of Metal2

* stage 4
Xa4 outn p3 tail4 vss sg13_lv_nmos w=32u l=0.26u ng=8         $ same as stage 1
Xb4 outp n3 tail4 vss sg13_lv_nmos w=32u l=0.26u ng=8         $ same as stage 1
Xs4a load4_a vss vdd vdd sg13_lv_pmos w=3u l=0.13u m=9        $ group a, 9 units
Xd4ap outp outp load4_a vdd sg13_lv_pmos w=1u l=0.26u m=9     $ group a, 9 units
Xc4ap outp vctrl load4_a vdd sg13_lv_pmos w=1u l=0.26u m=9    $ group a, 9 units
Xd4an outn outn load4_a vdd sg13_lv_pmos w=1u l=0.26u m=9     $ group a, 9 units
Xc4an outn vctrl load4_a vdd sg13_lv_pmos w=1u l=0.26u m=9    $ group a, 9 units
Xt4a tail4 vbn tail4_a vss sg13_lv_nmos w=1u l=0.26u m=9      $ group a, 9 units
Xu4a tail4_a on_a vss vss sg13_lv_nmos w=2u l=0.13u m=9       $ group a, 9 units
Xs4b load4_b band_none vdd vdd sg13_lv_pmos w=3u l=0.13u m=5  $ group b, 5 units
Xd4bp outp outp load4_b vdd sg13_lv_pmos w=1u l=0.26u m=5     $ group b, 5 units
Xc4bp outp vctrl load4_b vdd sg13_lv_pmos w=1u l=0.26u m=5    $ group b, 5 units
Xd4bn outn outn load4_b vdd sg13_lv_pmos w=1u l=0.26u m=5     $ group b, 5 units
Xc4bn outn vctrl load4_b vdd sg13_lv_pmos w=1u l=0.26u m=5    $ group b, 5 units
Xt4b tail4 vbn tail4_b vss sg13_lv_nmos w=1u l=0.26u m=5      $ group b, 5 units
Xu4b tail4_b on_b vss vss sg13_lv_nmos w=2u l=0.13u m=5       $ group b, 5 units
Xs4c load4_c band1_n vdd vdd sg13_lv_pmos w=3u l=0.13u m=7    $ group c, 7 units
Xd4cp outp outp load4_c vdd sg13_lv_pmos w=1u l=0.26u m=7     $ group c, 7 units
Xc4cp outp vctrl load4_c vdd sg13_lv_pmos w=1u l=0.26u m=7    $ group c, 7 units
Xd4cn outn outn load4_c vdd sg13_lv_pmos w=1u l=0.26u m=7     $ group c, 7 units
Xc4cn outn vctrl load4_c vdd sg13_lv_pmos w=1u l=0.26u m=7    $ group c, 7 units
Xt4c tail4 vbn tail4_c vss sg13_lv_nmos w=1u l=0.26u m=7      $ group c, 7 units
Xu4c tail4_c on_c vss vss sg13_lv_nmos w=2u l=0.13u m=7       $ group c, 7 units
Xs4d load4_d band_both_n vdd vdd sg13_lv_pmos w=3u l=0.13u m=13 $ group d, 13 units
Xd4dp outp outp load4_d vdd sg13_lv_pmos w=1u l=0.26u m=13    $ group d, 13 units
Xc4dp outp vctrl load4_d vdd sg13_lv_pmos w=1u l=0.26u m=13   $ group d, 13 units
Xd4dn outn outn load4_d vdd sg13_lv_pmos w=1u l=0.26u m=13    $ group d, 13 units
Xc4dn outn vctrl load4_d vdd sg13_lv_pmos w=1u l=0.26u m=13   $ group d, 13 units
Xt4d tail4 vbn tail4_d vss sg13_lv_nmos w=1u l=0.26u m=13     $ group d, 13 units
Xu4d tail4_d on_d vss vss sg13_lv_nmos w=2u l=0.13u m=13      $ group d, 13 units
Xk4p outp vss cap_cmim w=7u l=7u                              $ same as stage 1
Xk4n outn vss cap_cmim w=7u l=7u                              $ same as stage 1
Xw4p outp vss cparasitic c=5f                                 $ wire load, estimated 40 um of Metal2
Xw4n outn vss cparasitic c=5f                                 $ wire load, estimated 40 um of Metal2

* replica half stage, four stage halves in parallel
* Its flicker noise moves vbn and so every tail at once, and four halves in parallel halve it. The replica then
* draws 4 x I_T, all through one side.
Xar rep vdd tail_r vss sg13_lv_nmos w=32u l=0.26u ng=8 m=4    $ four stage pairs, gate held at VDD
Xsra load_r_a vss vdd vdd sg13_lv_pmos w=3u l=0.13u m=36      $ group a, 4 x 9 units
Xdra rep rep load_r_a vdd sg13_lv_pmos w=1u l=0.26u m=36      $ group a, 4 x 9 units
Xcra rep vctrl load_r_a vdd sg13_lv_pmos w=1u l=0.26u m=36    $ group a, 4 x 9 units
Xtra tail_r vbn tail_r_a vss sg13_lv_nmos w=1u l=0.26u m=36   $ group a, 4 x 9 units
Xura tail_r_a on_a vss vss sg13_lv_nmos w=2u l=0.13u m=36     $ group a, 4 x 9 units
Xsrb load_r_b band_none vdd vdd sg13_lv_pmos w=3u l=0.13u m=20 $ group b, 4 x 5 units
Xdrb rep rep load_r_b vdd sg13_lv_pmos w=1u l=0.26u m=20      $ group b, 4 x 5 units
Xcrb rep vctrl load_r_b vdd sg13_lv_pmos w=1u l=0.26u m=20    $ group b, 4 x 5 units
Xtrb tail_r vbn tail_r_b vss sg13_lv_nmos w=1u l=0.26u m=20   $ group b, 4 x 5 units
Xurb tail_r_b on_b vss vss sg13_lv_nmos w=2u l=0.13u m=20     $ group b, 4 x 5 units
Xsrc load_r_c band1_n vdd vdd sg13_lv_pmos w=3u l=0.13u m=28  $ group c, 4 x 7 units
Xdrc rep rep load_r_c vdd sg13_lv_pmos w=1u l=0.26u m=28      $ group c, 4 x 7 units
Xcrc rep vctrl load_r_c vdd sg13_lv_pmos w=1u l=0.26u m=28    $ group c, 4 x 7 units
Xtrc tail_r vbn tail_r_c vss sg13_lv_nmos w=1u l=0.26u m=28   $ group c, 4 x 7 units
Xurc tail_r_c on_c vss vss sg13_lv_nmos w=2u l=0.13u m=28     $ group c, 4 x 7 units
Xsrd load_r_d band_both_n vdd vdd sg13_lv_pmos w=3u l=0.13u m=52 $ group d, 4 x 13 units
Xdrd rep rep load_r_d vdd sg13_lv_pmos w=1u l=0.26u m=52      $ group d, 4 x 13 units
Xcrd rep vctrl load_r_d vdd sg13_lv_pmos w=1u l=0.26u m=52    $ group d, 4 x 13 units
Xtrd tail_r vbn tail_r_d vss sg13_lv_nmos w=1u l=0.26u m=52   $ group d, 4 x 13 units
Xurd tail_r_d on_d vss vss sg13_lv_nmos w=2u l=0.13u m=52     $ group d, 4 x 13 units

* replica amplifier, drives vbn until rep equals vctrl
* Both input drains sit on PMOS diodes and reach vbn through mirrors. With the vctrl side's drain on vbn itself,
* that device entered triode in band 0 at the bottom of the window (ff, hot: vctrl - vbn = 0.30 V), the loop's gain
* collapsed, rep sat 90 mV under vctrl and the ring ran 20 % fast.
Xm1 amp_m rep amp_tail vss sg13_lv_nmos w=24u l=1.5u m=4      $ 144 um2 a side for flicker noise, L for gain
Xm2 amp_p vctrl amp_tail vss sg13_lv_nmos w=24u l=1.5u m=4    $ same as Xm1
Xm3 amp_m amp_m vdd vdd sg13_lv_pmos w=12u l=1.5u m=4         $ 72 um2 for flicker noise
Xm4 vbn amp_m vdd vdd sg13_lv_pmos w=12u l=1.5u m=4           $ same as Xm3
Xm12 amp_p amp_p vdd vdd sg13_lv_pmos w=12u l=1.5u m=4        $ same as Xm3, so both input drains sit alike
Xm13 amp_n amp_p vdd vdd sg13_lv_pmos w=12u l=1.5u m=4        $ same as Xm3
Xm14 amp_n amp_n vss vss sg13_lv_nmos w=6u l=3u m=4           $ 72 um2, long so its noise refers to the input weakly
Xm15 vbn amp_n vss vss sg13_lv_nmos w=6u l=3u m=4             $ same as Xm14
Xm5 amp_tail trickle amp_sw vss sg13_lv_nmos w=1u l=1u m=7    $ seven copies of the trickle, 175 uA at tt
Xm6 amp_sw on_a vss vss sg13_lv_nmos w=2u l=0.13u m=4         $ enable
Xc1 vbn vss cap_cmim w=80u l=140u                             $ 17 pF, dominant pole of the replica loop, 0.6 dB of closed-loop peaking at worst (band 0, ff, -40 C)
Xm7 vbn en_n vss vss sg13_lv_nmos w=1u l=0.13u                $ holds vbn at 0 V while disabled

* amplifier bias
* The tail is fed from a resistor, not from vbn. Fed from vbn, it closed a positive loop through the source-side
* mirror, which holds up at a lower supply than the sink side, and source stepping failed at -40 C.
Xm8 trickle_s en_n vdd vdd sg13_lv_pmos w=1u l=0.13u          $ enable
Xr1 trickle_s trickle vss rhigh w=0.5u l=10u                  $ about 28 kohm, 25 uA at tt
Xm9 trickle trickle vss vss sg13_lv_nmos w=1u l=1u            $ long L so the copy holds over the tail voltage

* vctrl decoupling
Xc2 vctrl vdd cap_cmim w=10u l=20u                            $ 300 fF to VDD, so the loads' VSG rides out supply steps

.ends pll_vco
