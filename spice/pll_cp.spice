* Charge pumps CP1 (Icp into vc) and CP2 (4 x Icp into vx) with their dump amplifiers
.subckt pll_cp up upb dn dnb vc vx icp en vdd vss

* enable
Xenbp enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u             $ minimum size, static
Xenbn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u             $ minimum size, static
Xenin icp en nbias vss sg13_lv_nmos w=4u l=0.13u             $ under 10 mV at 25 uA, so icp stays near 0.32 V

* power-down clamps
* With en low every mirror gate is pulled to its rail, so sources, sinks and amplifiers carry no current
* and vc and vx float whatever the PFD does.
Xoffnb nbias enb vss vss sg13_lv_nmos w=0.3u l=0.13u         $ minimum size; pulls only a gate line
Xoffnc ncas enb vss vss sg13_lv_nmos w=0.3u l=0.13u          $ minimum size; pulls only a gate line
Xoffpb pbias en vdd vdd sg13_lv_pmos w=0.3u l=0.13u          $ minimum size; pulls only a gate line
Xoffpc pcas en vdd vdd sg13_lv_pmos w=0.3u l=0.13u           $ minimum size; pulls only a gate line

* input diode, wide-swing cascode
Xn0c nbias ncas n0 vss sg13_lv_nmos w=32u l=1u ng=8          $ 0.47 uA/um at 15 uA, gm/ID = 22 at L = 1 um (tools/gmid table), needs under 0.1 V
Xn0 n0 nbias vss vss sg13_lv_nmos w=16u l=2u ng=4            $ unit sink; 0.94 uA/um, gm/ID = 15 at L = 2 um (tools/gmid table), sits at 0.17 V

* PMOS diode
Xn1c pbias ncas n1 vss sg13_lv_nmos w=32u l=1u ng=8          $ same as Xn0c
Xn1 n1 nbias vss vss sg13_lv_nmos w=16u l=2u ng=4            $ same as Xn0
Xp0c pbias pcas p0 vdd sg13_lv_pmos w=32u l=0.5u ng=8        $ 0.47 uA/um, gm/ID = 19 at L = 0.5 um (tools/gmid table)
Xp0 p0 pbias vdd vdd sg13_lv_pmos w=32u l=1u ng=8            $ unit source; 0.47 uA/um, gm/ID = 15 at L = 1 um (tools/gmid table)

* cascode gates
* These copies have no cascode, so the bias cannot latch at zero: a low ncas lifts icp, which turns Xn2 on.
Xn2 pcas nbias vss vss sg13_lv_nmos w=16u l=2u ng=4          $ same as Xn0
Xpcd pcas pcas vdd vdd sg13_lv_pmos w=12u l=2u               $ gm/ID = 8 at L = 2 um, leaves 0.18 V across Xp0 at tt and 0.20 V at ss
Xpn ncas pcas vdd vdd sg13_lv_pmos w=12u l=2u                $ copies Xpcd
Xncd ncas ncas vss vss sg13_lv_nmos w=4u l=2u                $ gm/ID = 9 at L = 2 um, puts Xn0 at 0.17 V, enough at vc = 0.30 V

* CP1 down
Xd1s d1s nbias vss vss sg13_lv_nmos w=16u l=2u ng=4          $ same as Xn0
Xd1c d1c ncas d1s vss sg13_lv_nmos w=32u l=1u ng=8           $ same as Xn0c
Xd1on vc dn d1c vss sg13_lv_nmos w=1.2u l=0.13u              $ down within 3 % of up at vc = 0.30 V and 25 uA (ff, 1.14 V, 125 C); 1.6 um gave 0.46 fC at ss
Xd1off dump1 dnb d1c vss sg13_lv_nmos w=1.2u l=0.13u         $ matches Xd1on

* CP1 up
Xu1s u1s pbias vdd vdd sg13_lv_pmos w=32u l=1u ng=8          $ same as Xp0
Xu1c u1c pcas u1s vdd sg13_lv_pmos w=32u l=0.5u ng=8         $ same as Xp0c
Xu1on vc upb u1c vdd sg13_lv_pmos w=2.4u l=0.13u             $ twice Xd1on; 1.6 um left 0.42 fC per update at vc = 0.30 V with ss devices and bcs passives
Xu1off dump1 up u1c vdd sg13_lv_pmos w=2.4u l=0.13u          $ matches Xu1on

* CP1 dump amplifier, input pairs
* A folded cascode on the pump's own cascode gates. A five-transistor follower has a gain near 20 here,
* and its 10 mV of offset at the ends of the window would cost 0.15 fC per update.
Xf1nt f1nt nbias vss vss sg13_lv_nmos w=16u l=2u ng=4        $ one unit sink, Icp
Xf1na f1pl vc f1nt vss sg13_lv_nmos w=16u l=1u               $ gm/ID = 22 at L = 1 um (tools/gmid table), carries the top of the window
Xf1nb f1pr dump1 f1nt vss sg13_lv_nmos w=16u l=1u            $ matches Xf1na
Xf1pt f1pt pbias vdd vdd sg13_lv_pmos w=32u l=1u ng=8        $ one unit source, Icp
Xf1pa f1nl vc f1pt vdd sg13_lv_pmos w=32u l=1u               $ gm/ID = 19 at L = 1 um (tools/gmid table), carries the bottom of the window
Xf1pb f1nr dump1 f1pt vdd sg13_lv_pmos w=32u l=1u            $ matches Xf1pa

* CP1 dump amplifier, folded branches
Xf1sl f1pl pbias vdd vdd sg13_lv_pmos w=32u l=1u ng=8        $ same as Xp0; twice the NMOS pair's share at balance
Xf1sr f1pr pbias vdd vdd sg13_lv_pmos w=32u l=1u ng=8        $ same as Xp0
Xf1cl f1o pcas f1pl vdd sg13_lv_pmos w=32u l=0.5u ng=8       $ same as Xp0c
Xf1cr dump1 pcas f1pr vdd sg13_lv_pmos w=32u l=0.5u ng=8     $ same as Xp0c
Xf1kl f1o ncas f1nl vss sg13_lv_nmos w=32u l=1u ng=8         $ same as Xn0c
Xf1kr dump1 ncas f1nr vss sg13_lv_nmos w=32u l=1u ng=8       $ same as Xn0c
Xf1ml f1nl f1o vss vss sg13_lv_nmos w=8u l=1u m=2            $ carries 0.5 to 1.5 Icp; L = 1 um keeps the mirror pole above 100 MHz
Xf1mr f1nr f1o vss vss sg13_lv_nmos w=8u l=1u m=2            $ matches Xf1ml

* CP2 down
Xd2s d2s nbias vss vss sg13_lv_nmos w=16u l=2u ng=4 m=4      $ G = 4 units of Xn0
Xd2c d2c ncas d2s vss sg13_lv_nmos w=32u l=1u ng=8 m=4       $ four units of Xn0c
Xd2on vx dn d2c vss sg13_lv_nmos w=1.2u l=0.13u m=4          $ four units of Xd1on, same drop
Xd2off dump2 dnb d2c vss sg13_lv_nmos w=1.2u l=0.13u m=4     $ matches Xd2on

* CP2 up
Xu2s u2s pbias vdd vdd sg13_lv_pmos w=32u l=1u ng=8 m=4      $ G = 4 units of Xp0
Xu2c u2c pcas u2s vdd sg13_lv_pmos w=32u l=0.5u ng=8 m=4     $ four units of Xp0c
Xu2on vx upb u2c vdd sg13_lv_pmos w=2.4u l=0.13u m=4         $ four units of Xu1on
Xu2off dump2 up u2c vdd sg13_lv_pmos w=2.4u l=0.13u m=4      $ matches Xu2on

* CP2 dump amplifier
Xf2nt f2nt nbias vss vss sg13_lv_nmos w=16u l=2u ng=4 m=4    $ four units of Xf1nt
Xf2na f2pl vx f2nt vss sg13_lv_nmos w=16u l=1u m=4           $ four units of Xf1na
Xf2nb f2pr dump2 f2nt vss sg13_lv_nmos w=16u l=1u m=4        $ four units of Xf1nb
Xf2pt f2pt pbias vdd vdd sg13_lv_pmos w=32u l=1u ng=8 m=4    $ four units of Xf1pt
Xf2pa f2nl vx f2pt vdd sg13_lv_pmos w=32u l=1u m=4           $ four units of Xf1pa
Xf2pb f2nr dump2 f2pt vdd sg13_lv_pmos w=32u l=1u m=4        $ four units of Xf1pb
Xf2sl f2pl pbias vdd vdd sg13_lv_pmos w=32u l=1u ng=8 m=4    $ four units of Xf1sl
Xf2sr f2pr pbias vdd vdd sg13_lv_pmos w=32u l=1u ng=8 m=4    $ four units of Xf1sr
Xf2cl f2o pcas f2pl vdd sg13_lv_pmos w=32u l=0.5u ng=8 m=4   $ four units of Xf1cl
Xf2cr dump2 pcas f2pr vdd sg13_lv_pmos w=32u l=0.5u ng=8 m=4 $ four units of Xf1cr
Xf2kl f2o ncas f2nl vss sg13_lv_nmos w=32u l=1u ng=8 m=4     $ four units of Xf1kl
Xf2kr dump2 ncas f2nr vss sg13_lv_nmos w=32u l=1u ng=8 m=4   $ four units of Xf1kr
Xf2ml f2nl f2o vss vss sg13_lv_nmos w=8u l=1u m=8            $ four units of Xf1ml
Xf2mr f2nr f2o vss vss sg13_lv_nmos w=8u l=1u m=8            $ four units of Xf1mr

* dump node capacitors
* The folded cascodes ring for about 20 ns after a long update when a dump node carries only its
* wire load. These capacitors damp that, and they add nothing to the charge on vc.
Xcd1 dump1 vss cap_cmim w=14u l=14u                          $ 0.3 pF
Xcd2 dump2 vss cap_cmim w=14u l=14u m=4                      $ four units of Xcd1

.ends pll_cp
