* Loop filter with the diode resistor MR and the vc preset ladder
.subckt pll_lf vc vx ir preset1 preset0 vdd vss

* C1, 50 pF from vc to vx
* Seven plates of 69 x 69 um (7.14 pF each), because the kit's cap_cmim cell stops at 8 pF.
Xc1a vc vx cap_cmim w=69u l=69u
Xc1b vc vx cap_cmim w=69u l=69u
Xc1c vc vx cap_cmim w=69u l=69u
Xc1d vc vx cap_cmim w=69u l=69u
Xc1e vc vx cap_cmim w=69u l=69u
Xc1f vc vx cap_cmim w=69u l=69u
Xc1g vc vx cap_cmim w=69u l=69u

* C2, 3 pF from vc to vss
Xc2 vc vss cap_cmim w=44.7u l=44.7u

* MR
* ir and vx are one net. The strip below is the wire between the two ports, about 170 ohm.
Xrw ir vx vss rppd w=2u l=1u                            $ 2 um wide for the 45 uA
Xmr vx vx vss vss sg13_lv_nmos w=5u l=1u ng=2           $ 9 uA/um at 45 uA gives gm/ID = 8.0 at L = 1 um (tools/gmid table), R = 2.8 kOhm

* preset decode
Xi1p p1b preset1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ minimum logic, static
Xi1n p1b preset1 vss vss sg13_lv_nmos w=0.3u l=0.13u    $ minimum logic, static
Xi0p p0b preset0 vdd vdd sg13_lv_pmos w=2.4u l=0.13u    $ also drives the vx clamp
Xi0n p0b preset0 vss vss sg13_lv_nmos w=1.2u l=0.13u    $ half of Xi0p

* tap 1 select (01)
Xs1pa s1b p1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u       $ minimum logic, static
Xs1pb s1b preset0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ minimum logic, static
Xs1na s1b p1b s1m vss sg13_lv_nmos w=0.6u l=0.13u       $ minimum logic, static
Xs1nb s1m preset0 vss vss sg13_lv_nmos w=0.6u l=0.13u   $ minimum logic, static
Xs1ip s1 s1b vdd vdd sg13_lv_pmos w=1.2u l=0.13u        $ drives an 8 um gate, edge under 1 ns
Xs1in s1 s1b vss vss sg13_lv_nmos w=0.6u l=0.13u        $ half of Xs1ip

* tap 2 select (10)
Xs2pa s2b preset1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ minimum logic, static
Xs2pb s2b p0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u       $ minimum logic, static
Xs2na s2b preset1 s2m vss sg13_lv_nmos w=0.6u l=0.13u   $ minimum logic, static
Xs2nb s2m p0b vss vss sg13_lv_nmos w=0.6u l=0.13u       $ minimum logic, static
Xs2ip s2 s2b vdd vdd sg13_lv_pmos w=2.4u l=0.13u        $ Xt2n has five times Xt1n's gate area
Xs2in s2 s2b vss vss sg13_lv_nmos w=1.2u l=0.13u        $ half of Xs2ip

* tap 3 select (11), low-active for Xt3p
Xs3pa s3b preset1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ minimum logic, static
Xs3pb s3b preset0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ minimum logic, static
Xs3na s3b preset1 s3m vss sg13_lv_nmos w=0.6u l=0.13u   $ minimum logic, static
Xs3nb s3m preset0 vss vss sg13_lv_nmos w=0.6u l=0.13u   $ minimum logic, static

* ladder power (any code but 00)
Xoffpa offm preset1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ two in series, twice the width
Xoffpb off preset0 offm vdd sg13_lv_pmos w=1.2u l=0.13u $ two in series, twice the width
Xoffna off preset1 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic, static
Xoffnb off preset0 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ minimum logic, static
Xonp on off vdd vdd sg13_lv_pmos w=2.4u l=0.13u         $ also drives the foot and Xun
Xonn on off vss vss sg13_lv_nmos w=1.2u l=0.13u         $ half of Xonp

* ladder, 1.2 kOhm with its switches
* It draws about 1 mA while a preset is on, so the taps stay near 300 ohm and vc settles in a few hundred ns.
Xhead ltop off vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8  $ about 45 ohm on, taken into the top segment
Xr5 ltop tap3 vss rppd w=4u l=4.77u                     $ 327 ohm, with Xhead 0.31 of the ladder
Xr4 tap3 tap2 vss rppd w=4u l=3.25u                     $ 228 ohm, 0.19 of the ladder
Xr3 tap2 tapx vss rppd w=4u l=1.58u                     $ 120 ohm, 0.10 of the ladder
Xr2 tapx tap1 vss rppd w=4u l=2.14u                     $ 156 ohm, 0.13 of the ladder
Xr1 tap1 lbot vss rppd w=4u l=4.26u                     $ 294 ohm, with Xfoot 0.27 of the ladder; 4 um wide for 1 mA
Xfoot lbot on vss vss sg13_lv_nmos w=20u l=0.13u ng=4   $ about 30 ohm on, taken into the bottom segment

* tap switches
* A T-switch: each tap has its own outer switch to the common node m, and one inner switch joins m to vc.
* With preset 00, m is held at vx, so both inner devices sit at a negative gate drive whatever the ladder
* floats to. The PMOS junction on vc then dominates (about 0.09 nA/um at ff and 125 C), which sets Xup's width.
* A plain switch from the floating ladder to vc leaks 16 nA at ff and 125 C.
Xt1n tap1 s1 m vss sg13_lv_nmos w=8u l=0.13u             $ the low tap needs no PMOS, about 110 ohm
Xt2n tap2 s2 m vss sg13_lv_nmos w=16u l=0.3u             $ mid-rail at ss and -40 C; L = 0.3 um has the lower Vt here (reverse short-channel effect)
Xt2p tap2 s2b m vdd sg13_lv_pmos w=16u l=0.13u ng=2      $ helps Xt2n at ff; 8 um fingers, because a wider finger conducts less in the model
Xt3p tap3 s3b m vdd sg13_lv_pmos w=32u l=0.13u ng=4      $ the high tap needs no NMOS, about 230 ohm at ss and -40 C
Xun m on vc vss sg13_lv_nmos w=10u l=0.3u                $ about 700 ohm at the middle tap at ss and -40 C, 0.09 nA off at ff and 125 C
Xup m off vc w sg13_lv_pmos w=5u l=0.13u                 $ about 0.45 nA of junction leakage at ff and 125 C, 1 kOhm at the high tap
Xkn m off vx vss sg13_lv_nmos w=0.3u l=0.13u             $ holds m at vx against the outer switches' leakage, tens of nA at most
Xkp m on vx vdd sg13_lv_pmos w=0.6u l=0.13u              $ minimum logic, static

* Xup's own n-well
* The well follows m while a preset is on, so Xup has no body effect, which takes the high tap's source
* resistance from 1.9 to 1.6 kOhm at ss and -40 C. It goes to VDD when idle, because a well at m would be
* forward biased whenever vc is above vx.
Xwa w on vdd vdd sg13_lv_pmos w=0.6u l=0.13u             $ minimum logic, static
Xwb w off m vdd sg13_lv_pmos w=0.6u l=0.13u              $ minimum logic, static

* vx clamp during the band search
* The search steps vc by up to 0.5 V between the outer taps, and C1 carries each step to vx, where MR
* cuts off on a down step. So vx is tied to a tap near its bias (0.40 VDD) on codes 01 and 11 only.
* On code 10, which the controller holds for the last 32 cycles before LOCKING, vx settles on MR at
* the I_R in use, because the tap misses MR's own bias by up to 60 mV at ss and ff.
Xtxn tapx preset0 vx vss sg13_lv_nmos w=8u l=0.13u      $ about 150 ohm at 0.4 VDD
Xtxp tapx p0b vx vdd sg13_lv_pmos w=16u l=0.13u         $ twice Xtxn for the PMOS mobility

* wire load, estimated 80 um of Metal2 from the taps to m, 20 um from m to vc and 60 um to vx
Xcw1 vc vss cparasitic c=15f
Xcw2 vx vss cparasitic c=9f
Xcw3 m vss cparasitic c=12f

.ends pll_lf
