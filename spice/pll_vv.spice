* Inverting V-V converter from vc to the ring's load bias vctrl
.subckt pll_vv vc vctrl en vdd vss

* enable
Xi1 en_n en vss vss sg13_lv_nmos w=0.5u l=0.13u                 $ static logic at minimum size
Xi2 en_n en vdd vdd sg13_lv_pmos w=1u l=0.13u                   $ P/N 2

* bias reference, about 8 uA at tt
Xs1 bias_r en_n vdd vdd sg13_lv_pmos w=2u l=0.13u               $ enable switch, a few mV of drop
Xr1 bias_r vbn_ref vss rhigh w=0.5u l=28u                       $ about 76 kohm
Xm1 vbn_ref vbn_ref vss vss sg13_lv_nmos w=2u l=2u              $ 4 uA/um, gm/ID = 8.2 at L = 2 um, tools/gmid table
Xm0 vbn_ref en_n vss vss sg13_lv_nmos w=0.5u l=0.13u            $ holds the mirrors off while disabled
Xm2 vbp vbn_ref vss vss sg13_lv_nmos w=2u l=2u                  $ 1:1 copy for the PMOS side
Xm3 vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u                      $ 2 uA/um, gm/ID = 8.9 at L = 1 um, tools/gmid table
Xm0p vbp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u                 $ holds the PMOS mirror off while disabled

* pair reference at 0.63 VDD
Xr4 bias_r vref vss rhigh w=0.5u l=36u                          $ 98 kohm
Xr5 vref vss vss rhigh w=0.5u l=62u                             $ 169 kohm

* PMOS level shift
Xm4 shift vbp vdd vdd sg13_lv_pmos w=4u l=1u                    $ 8 uA, same as Xm3
Xm5 vss vc shift shift sg13_lv_pmos w=16u l=0.5u                $ well tied to its source, 0.5 uA/um and gm/ID = 19.6 give about 0.42 V of shift

* low path
* The follower runs out of headroom at the top of the window, since vc + 0.42 V passes VDD - 0.1 V
* from about vc = 0.6 V on. This path covers the bottom and the pair below takes over above it.
Xm6 vctrl shift low_s vss sg13_lv_nmos w=2u l=0.5u              $ 11 to 20 uA/um, gm/ID about 9, tools/gmid table
Xr2 low_s vss vss rppd w=0.5u l=24u                             $ about 12.5 kohm of degeneration, 75 uA/V at the bottom

* high path, saturates at the top and so bounds the ring's frequency
Xm7 vctrl vc pair_a vss sg13_lv_nmos w=8u l=0.5u                $ 3 uA/um, gm/ID = 15, tools/gmid table
Xm8 vdd vref pair_b vss sg13_lv_nmos w=8u l=0.5u                $ same as Xm7
Xr6 pair_a pair_tail vss rppd w=0.5u l=3u                       $ 1.6 kohm, widens the pair's linear range
Xr7 pair_b pair_tail vss rppd w=0.5u l=3u                       $ same as Xr6
Xm9 pair_tail vbn_ref vss vss sg13_lv_nmos w=2u l=2u m=7        $ 56 uA, the clamp on I_T above the window

* minimum current
Xm10 vctrl vbn_ref vss vss sg13_lv_nmos w=1.2u l=2u             $ 5 uA, keeps the ring running below the window

* output diode
Xm11 vctrl vctrl load_sw vdd sg13_lv_pmos w=1u l=0.26u m=4      $ the ring's load unit, so I_T = I_out x units on / 2
Xm12 load_sw en_n vdd vdd sg13_lv_pmos w=3u l=0.13u m=2         $ the ring's load switch at the same current density
Xm13 vctrl en vdd vdd sg13_lv_pmos w=1u l=0.13u                 $ holds vctrl at VDD while disabled, so the ring's loads are off

.ends pll_vv
