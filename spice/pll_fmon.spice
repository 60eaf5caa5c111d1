* Frequency monitor: counts clk/2 over 32 reference cycles
.subckt pll_fmon clk ref start rst count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 done vdd vss

* reset and clear
Xm1 rstb rst vdd vdd sg13_lv_pmos w=0.75u l=0.13u       $ minimum logic pair, P/N 1.5
Xm2 rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u        $ minimum logic pair
Xm3 clr rstb vdd vdd sg13_lv_pmos w=0.75u l=0.13u       $ NAND2 of rstb and armb, minimum
Xm4 clr armb vdd vdd sg13_lv_pmos w=0.75u l=0.13u       $ NAND2, minimum
Xm5 clr rstb c1 vss sg13_lv_nmos w=1u l=0.13u           $ NAND2, series pair at twice minimum
Xm6 c1 armb vss vss sg13_lv_nmos w=1u l=0.13u           $ NAND2, series pair at twice minimum

* start synchroniser and edge detect
Xs1 start ref rst s1 s1b vdd vss pll_fmon_dffr
Xs2 s1 ref rst s2 s2b vdd vss pll_fmon_dffr
Xs3 s2 ref rst s3 s3b vdd vss pll_fmon_dffr
Xm7 a1 s2b vdd vdd sg13_lv_pmos w=1.5u l=0.13u          $ NOR2, series pair at twice minimum
Xm8 armd s3 a1 vdd sg13_lv_pmos w=1.5u l=0.13u          $ NOR2, series pair at twice minimum
Xm9 armd s2b vss vss sg13_lv_nmos w=0.5u l=0.13u        $ NOR2, minimum
Xm10 armd s3 vss vss sg13_lv_nmos w=0.5u l=0.13u        $ NOR2, minimum
Xs4 armd ref rst arm armb vdd vss pll_fmon_dffr

* 32-cycle gate
Xg1 gated ref rst gate gateb vdd vss pll_fmon_dffr
Xm11 gated armb vdd vdd sg13_lv_pmos w=0.75u l=0.13u    $ NAND2 of armb and hold, minimum
Xm12 gated hold vdd vdd sg13_lv_pmos w=0.75u l=0.13u    $ NAND2, minimum
Xm13 gated armb g1 vss sg13_lv_nmos w=1u l=0.13u        $ NAND2, series pair at twice minimum
Xm14 g1 hold vss vss sg13_lv_nmos w=1u l=0.13u          $ NAND2, series pair at twice minimum
Xm15 hold gate vdd vdd sg13_lv_pmos w=0.75u l=0.13u     $ NAND2 of gate and lastb, minimum
Xm16 hold lastb vdd vdd sg13_lv_pmos w=0.75u l=0.13u    $ NAND2, minimum
Xm17 hold gate g2 vss sg13_lv_nmos w=1u l=0.13u         $ NAND2, series pair at twice minimum
Xm18 g2 lastb vss vss sg13_lv_nmos w=1u l=0.13u         $ NAND2, series pair at twice minimum

* reference counter, bit 0 toggles while the gate is open
Xm19 r0d r0b g3 vdd sg13_lv_pmos w=1.5u l=0.13u         $ XOR, series pair at twice minimum
Xm20 g3 gate vdd vdd sg13_lv_pmos w=1.5u l=0.13u        $ XOR, series pair at twice minimum
Xm21 r0d r0 g4 vdd sg13_lv_pmos w=1.5u l=0.13u          $ XOR, series pair at twice minimum
Xm22 g4 gateb vdd vdd sg13_lv_pmos w=1.5u l=0.13u       $ XOR, series pair at twice minimum
Xm23 r0d r0 g5 vss sg13_lv_nmos w=1u l=0.13u            $ XOR, series pair at twice minimum
Xm24 g5 gate vss vss sg13_lv_nmos w=1u l=0.13u          $ XOR, series pair at twice minimum
Xm25 r0d r0b g6 vss sg13_lv_nmos w=1u l=0.13u           $ XOR, series pair at twice minimum
Xm26 g6 gateb vss vss sg13_lv_nmos w=1u l=0.13u         $ XOR, series pair at twice minimum
Xr0 r0d ref clr r0 r0b vdd vss pll_fmon_dffr
Xr1 r1b r0b clr r1 r1b vdd vss pll_fmon_dffr
Xr2 r2b r1b clr r2 r2b vdd vss pll_fmon_dffr
Xr3 r3b r2b clr r3 r3b vdd vss pll_fmon_dffr
Xr4 r4b r3b clr r4 r4b vdd vss pll_fmon_dffr

* last cycle of the gate, count 31
Xm27 na r0 vdd vdd sg13_lv_pmos w=0.75u l=0.13u         $ NAND3, minimum
Xm28 na r1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u         $ NAND3, minimum
Xm29 na r2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u         $ NAND3, minimum
Xm30 na r0 g7 vss sg13_lv_nmos w=1.5u l=0.13u           $ NAND3, series stack at three times minimum
Xm31 g7 r1 g8 vss sg13_lv_nmos w=1.5u l=0.13u           $ NAND3, series stack at three times minimum
Xm32 g8 r2 vss vss sg13_lv_nmos w=1.5u l=0.13u          $ NAND3, series stack at three times minimum
Xm33 nb r3 vdd vdd sg13_lv_pmos w=0.75u l=0.13u         $ NAND3, minimum
Xm34 nb r4 vdd vdd sg13_lv_pmos w=0.75u l=0.13u         $ NAND3, minimum
Xm35 nb gate vdd vdd sg13_lv_pmos w=0.75u l=0.13u       $ NAND3, minimum
Xm36 nb r3 g9 vss sg13_lv_nmos w=1.5u l=0.13u           $ NAND3, series stack at three times minimum
Xm37 g9 r4 g10 vss sg13_lv_nmos w=1.5u l=0.13u          $ NAND3, series stack at three times minimum
Xm38 g10 gate vss vss sg13_lv_nmos w=1.5u l=0.13u       $ NAND3, series stack at three times minimum
Xm39 last na g11 vdd sg13_lv_pmos w=1.5u l=0.13u        $ NOR2, series pair at twice minimum
Xm40 g11 nb vdd vdd sg13_lv_pmos w=1.5u l=0.13u         $ NOR2, series pair at twice minimum
Xm41 last na vss vss sg13_lv_nmos w=0.5u l=0.13u        $ NOR2, minimum
Xm42 last nb vss vss sg13_lv_nmos w=0.5u l=0.13u        $ NOR2, minimum
Xm43 lastb last vdd vdd sg13_lv_pmos w=0.75u l=0.13u    $ minimum logic pair, P/N 1.5
Xm44 lastb last vss vss sg13_lv_nmos w=0.5u l=0.13u     $ minimum logic pair

* done, two reference cycles after the gate closes
Xt1 last ref clr t1 t1b vdd vss pll_fmon_dffr
Xt2 t1 ref clr t2 t2b vdd vss pll_fmon_dffr
Xm45 doned doneb vdd vdd sg13_lv_pmos w=0.75u l=0.13u   $ NAND2 of doneb and t2b, minimum
Xm46 doned t2b vdd vdd sg13_lv_pmos w=0.75u l=0.13u     $ NAND2, minimum
Xm47 doned doneb g12 vss sg13_lv_nmos w=1u l=0.13u      $ NAND2, series pair at twice minimum
Xm48 g12 t2b vss vss sg13_lv_nmos w=1u l=0.13u          $ NAND2, series pair at twice minimum
Xd1 doned ref clr done doneb vdd vss pll_fmon_dffr

* run, from arm until the synchroniser has closed
Xm49 idle1 arm g13 vdd sg13_lv_pmos w=1.5u l=0.13u      $ NOR2, series pair at twice minimum
Xm50 g13 gate vdd vdd sg13_lv_pmos w=1.5u l=0.13u       $ NOR2, series pair at twice minimum
Xm51 idle1 arm vss vss sg13_lv_nmos w=0.5u l=0.13u      $ NOR2, minimum
Xm52 idle1 gate vss vss sg13_lv_nmos w=0.5u l=0.13u     $ NOR2, minimum
Xm53 idle2 t1 g14 vdd sg13_lv_pmos w=1.5u l=0.13u       $ NOR2, series pair at twice minimum
Xm54 g14 t2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u         $ NOR2, series pair at twice minimum
Xm55 idle2 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u       $ NOR2, minimum
Xm56 idle2 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u       $ NOR2, minimum
Xm57 run idle1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u     $ NAND2, minimum
Xm58 run idle2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u     $ NAND2, minimum
Xm59 run idle1 g15 vss sg13_lv_nmos w=1u l=0.13u        $ NAND2, series pair at twice minimum
Xm60 g15 idle2 vss vss sg13_lv_nmos w=1u l=0.13u        $ NAND2, series pair at twice minimum
Xm61 runb run vdd vdd sg13_lv_pmos w=0.75u l=0.13u      $ minimum logic pair, P/N 1.5
Xm62 runb run vss vss sg13_lv_nmos w=0.5u l=0.13u       $ minimum logic pair

* clock gate, the only load on clk
Xm63 ckn clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u        $ NAND2 at 1.4 GHz, about 3 fF on clk
Xm64 ckn run vdd vdd sg13_lv_pmos w=1.5u l=0.13u        $ NAND2 at 1.4 GHz
Xm65 ckn clk g16 vss sg13_lv_nmos w=1u l=0.13u          $ NAND2, series pair at 1.4 GHz
Xm66 g16 run vss vss sg13_lv_nmos w=1u l=0.13u          $ NAND2, series pair at 1.4 GHz
Xm67 ckg ckn vdd vdd sg13_lv_pmos w=1.5u l=0.13u        $ drives the six TSPC clock gates
Xm68 ckg ckn vss vss sg13_lv_nmos w=1u l=0.13u          $ P/N 1.5

* TSPC divide-by-2
Xm69 t1a tq vdd vdd sg13_lv_pmos w=1u l=0.13u           $ stage 1, PMOS pair at twice the NMOS for the series stack
Xm70 tx ckg t1a vdd sg13_lv_pmos w=1u l=0.13u           $ stage 1
Xm71 tx tq vss vss sg13_lv_nmos w=0.5u l=0.13u          $ stage 1, minimum
Xm72 ty ckg vdd vdd sg13_lv_pmos w=1u l=0.13u           $ stage 2 precharge
Xm73 ty tx t2a vss sg13_lv_nmos w=1u l=0.13u            $ stage 2 evaluate, series pair
Xm74 t2a ckg vss vss sg13_lv_nmos w=1u l=0.13u          $ stage 2 evaluate, series pair
Xm75 tq ty vdd vdd sg13_lv_pmos w=1.5u l=0.13u          $ stage 3, drives the next stage and the buffer
Xm76 tq ckg t3a vss sg13_lv_nmos w=1u l=0.13u           $ stage 3, series pair
Xm77 t3a ty vss vss sg13_lv_nmos w=1u l=0.13u           $ stage 3, series pair
Xm78 tq runb vss vss sg13_lv_nmos w=0.3u l=0.13u        $ holds tq low while idle so no node floats, never fights because ckg is low then

* divided clock and its inverse
Xm79 q2 tq vdd vdd sg13_lv_pmos w=1.5u l=0.13u          $ P/N 1.5, about 10 fF of load
Xm80 q2 tq vss vss sg13_lv_nmos w=1u l=0.13u            $ P/N 1.5
Xm81 q2n q2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u        $ minimum logic pair, clocks the synchroniser
Xm82 q2n q2 vss vss sg13_lv_nmos w=0.5u l=0.13u         $ minimum logic pair

* gate synchroniser, on the falling edge of q2 so its output moves while q2 is low
Xy1 gate q2n clr y1 y1b vdd vss pll_fmon_dffr
Xy2 y1 q2n clr y2 y2b vdd vss pll_fmon_dffr

* counted clock
Xm83 cgn q2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u        $ NAND2, minimum
Xm84 cgn y2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u        $ NAND2, minimum
Xm85 cgn q2 g17 vss sg13_lv_nmos w=1u l=0.13u           $ NAND2, series pair at twice minimum
Xm86 g17 y2 vss vss sg13_lv_nmos w=1u l=0.13u           $ NAND2, series pair at twice minimum
Xm87 cg cgn vdd vdd sg13_lv_pmos w=1.5u l=0.13u         $ twice minimum, drives one flop clock at 700 MHz
Xm88 cg cgn vss vss sg13_lv_nmos w=1u l=0.13u           $ P/N 1.5

* ripple counter
Xc0 count0b cg clr count0 count0b vdd vss pll_fmon_dffr
Xc1 count1b count0b clr count1 count1b vdd vss pll_fmon_dffr
Xc2 count2b count1b clr count2 count2b vdd vss pll_fmon_dffr
Xc3 count3b count2b clr count3 count3b vdd vss pll_fmon_dffr
Xc4 count4b count3b clr count4 count4b vdd vss pll_fmon_dffr
Xc5 count5b count4b clr count5 count5b vdd vss pll_fmon_dffr
Xc6 count6b count5b clr count6 count6b vdd vss pll_fmon_dffr
Xc7 count7b count6b clr count7 count7b vdd vss pll_fmon_dffr
Xc8 count8b count7b clr count8 count8b vdd vss pll_fmon_dffr
Xc9 count9b count8b clr count9 count9b vdd vss pll_fmon_dffr

* wire loads, estimated
Xw1 ref vss cparasitic c=12f                            $ 80 um of Metal2 along the reference-side flops
Xw2 clr vss cparasitic c=15f                            $ 100 um of Metal2 to every flop reset
Xw3 ckg vss cparasitic c=2f                             $ 15 um of Metal2 inside the divider
Xw4 q2 vss cparasitic c=3f                              $ 20 um of Metal2 to the synchroniser and gate

.ends pll_fmon

* Static flop with asynchronous reset, rising edge, for the monitor
.subckt pll_fmon_dffr d ck r q qb vdd vss

* clock and reset phases
Xm1 ckb ck vdd vdd sg13_lv_pmos w=0.75u l=0.13u         $ minimum logic pair, P/N 1.5
Xm2 ckb ck vss vss sg13_lv_nmos w=0.5u l=0.13u          $ minimum logic pair
Xm3 rb r vdd vdd sg13_lv_pmos w=0.75u l=0.13u           $ minimum logic pair, P/N 1.5
Xm4 rb r vss vss sg13_lv_nmos w=0.5u l=0.13u            $ minimum logic pair
Xm5 ckd ckb vdd vdd sg13_lv_pmos w=0.75u l=0.13u        $ minimum logic pair, P/N 1.5
Xm6 ckd ckb vss vss sg13_lv_nmos w=0.5u l=0.13u         $ minimum logic pair

* master, forced to m = 0 by r so the slave agrees when r falls during ck high
Xm7 d ckb m vss sg13_lv_nmos w=0.5u l=0.13u             $ transmission gate, minimum
Xm8 d ckd m vdd sg13_lv_pmos w=0.5u l=0.13u             $ transmission gate, minimum
Xm9 mb m vdd vdd sg13_lv_pmos w=0.75u l=0.13u           $ NAND2 with rb, minimum
Xm10 mb rb vdd vdd sg13_lv_pmos w=0.75u l=0.13u         $ NAND2, minimum
Xm11 mb m mn vss sg13_lv_nmos w=1u l=0.13u              $ NAND2, series pair at twice minimum
Xm12 mn rb vss vss sg13_lv_nmos w=1u l=0.13u            $ NAND2, series pair at twice minimum
Xm13 mf mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u          $ weak keeper, the gate overrides it
Xm14 mf mb vss vss sg13_lv_nmos w=0.3u l=0.13u          $ weak keeper
Xm15 mf ckd m vss sg13_lv_nmos w=0.3u l=0.13u           $ keeper switch, minimum
Xm16 mf ckb m vdd sg13_lv_pmos w=0.3u l=0.13u           $ keeper switch, minimum

* slave, open while ck is high
Xm17 mb ckd s vss sg13_lv_nmos w=0.5u l=0.13u           $ transmission gate, minimum
Xm18 mb ckb s vdd sg13_lv_pmos w=0.5u l=0.13u           $ transmission gate, minimum
Xm19 q s sr vdd sg13_lv_pmos w=1.5u l=0.13u             $ NOR2 with r, series pair at twice minimum
Xm20 sr r vdd vdd sg13_lv_pmos w=1.5u l=0.13u           $ NOR2, series pair at twice minimum
Xm21 q s vss vss sg13_lv_nmos w=0.5u l=0.13u            $ NOR2, minimum
Xm22 q r vss vss sg13_lv_nmos w=0.5u l=0.13u            $ NOR2, minimum
Xm23 sf q vdd vdd sg13_lv_pmos w=0.3u l=0.13u           $ weak keeper
Xm24 sf q vss vss sg13_lv_nmos w=0.3u l=0.13u           $ weak keeper
Xm25 sf ckb s vss sg13_lv_nmos w=0.3u l=0.13u           $ keeper switch, minimum
Xm26 sf ckd s vdd sg13_lv_pmos w=0.3u l=0.13u           $ keeper switch, minimum

* inverse output
Xm27 qb q vdd vdd sg13_lv_pmos w=0.75u l=0.13u          $ minimum logic pair, P/N 1.5
Xm28 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u           $ minimum logic pair

.ends pll_fmon_dffr
