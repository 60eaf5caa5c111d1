* Frequency monitor: counts clk/2 over 32 reference cycles
.subckt pll_fmon clk ref start rst count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 done vdd vss

* TSPC flops (pll_fmon_tspc) serve every stage whose clock never rests for long: the reference side, the
* divide-by-2, the gate synchroniser and count bit 0. Their state is q = x at the rising clock, and reset drives
* q high. The ripple bits above bit 0 and above reference bit 0 can rest for microseconds in either clock state,
* which a dynamic node does not survive at ff and 125 C (about 7 V/us of leakage), so they are static
* (pll_fmon_toggle). The count is the complement of the ripple bits, so every bit resets high.

* reset and clear
Xm1 rstb rst vdd vdd sg13_lv_pmos w=0.75u l=0.13u       $ minimum logic pair, P/N 1.5
Xm2 rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u        $ minimum logic pair
Xm3 clr rstb vdd vdd sg13_lv_pmos w=1.5u l=0.13u        $ NAND2 of rstb and armb, drives about 70 fF of reset gates
Xm4 clr armb vdd vdd sg13_lv_pmos w=1.5u l=0.13u        $ as Xm3
Xm5 clr rstb c1 vss sg13_lv_nmos w=2u l=0.13u           $ series pair at twice the pull-up
Xm6 c1 armb vss vss sg13_lv_nmos w=2u l=0.13u           $ as Xm5
Xm7 clrb clr vdd vdd sg13_lv_pmos w=1.5u l=0.13u        $ drives the eleven static flops' NAND inputs
Xm8 clrb clr vss vss sg13_lv_nmos w=1u l=0.13u          $ P/N 1.5
Xm9 refb ref vdd vdd sg13_lv_pmos w=0.75u l=0.13u       $ clock of the start sampler, minimum pair
Xm10 refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u       $ minimum pair

* start, sampled on the falling reference edge, half a period after the controller moves it
Xm11 sa start vdd vdd sg13_lv_pmos w=1u l=0.13u         $ inverter into x, in series with the clock device
Xm12 xa start vss vss sg13_lv_nmos w=0.5u l=0.13u       $ minimum
Xsa sa xa ya refb rst s1b vdd vss pll_fmon_tspc
Xm13 s1 s1b vdd vdd sg13_lv_pmos w=0.75u l=0.13u        $ minimum logic pair
Xm14 s1 s1b vss vss sg13_lv_nmos w=0.5u l=0.13u         $ minimum logic pair
Xm15 sb s1 vdd vdd sg13_lv_pmos w=1u l=0.13u            $ inverter into x
Xm16 xb s1 vss vss sg13_lv_nmos w=0.5u l=0.13u          $ minimum
Xsb sb xb yb ref rst s2b vdd vss pll_fmon_tspc

* arm for one reference cycle on the start edge, armb = not (s1 and not s2)
Xm17 sc s1 vdd vdd sg13_lv_pmos w=1u l=0.13u            $ NAND2 into x, each PMOS alone in series with the clock device
Xm18 sc s2b vdd vdd sg13_lv_pmos w=1u l=0.13u           $ as Xm17
Xm19 xc s1 c2 vss sg13_lv_nmos w=1u l=0.13u             $ series pair at twice minimum
Xm20 c2 s2b vss vss sg13_lv_nmos w=1u l=0.13u           $ as Xm19
Xsc sc xc yc ref rst armb vdd vss pll_fmon_tspc
Xm21 arm armb vdd vdd sg13_lv_pmos w=0.75u l=0.13u      $ minimum logic pair
Xm22 arm armb vss vss sg13_lv_nmos w=0.5u l=0.13u       $ minimum logic pair

* 32-cycle gate, gate' = arm or gate and not last
Xm23 g1 arm vdd vdd sg13_lv_pmos w=1.5u l=0.13u         $ AOI21 into x, three deep with the clock device
Xm24 sg gate g1 vdd sg13_lv_pmos w=1.5u l=0.13u         $ as Xm23
Xm25 sg lastb g1 vdd sg13_lv_pmos w=1.5u l=0.13u        $ as Xm23
Xm26 xg arm vss vss sg13_lv_nmos w=0.5u l=0.13u         $ single device
Xm27 xg gate g2 vss sg13_lv_nmos w=1u l=0.13u           $ series pair at twice minimum
Xm28 g2 lastb vss vss sg13_lv_nmos w=1u l=0.13u         $ as Xm27
Xsg sg xg yg ref rst gateb vdd vss pll_fmon_tspc
Xm29 gate gateb vdd vdd sg13_lv_pmos w=0.75u l=0.13u    $ minimum logic pair
Xm30 gate gateb vss vss sg13_lv_nmos w=0.5u l=0.13u     $ minimum logic pair

* reference counter: bit 0 toggles while the gate is open, bits 1 to 4 ripple on the rising edge of the bit below
* r0 and r0b sit at the foot of the XOR's stacks. They switch just after the clock edge, and next to x they let
* a stack node's charge into x, which then floats while the clock is high, and bit 0 toggled back half-way.
Xm31 r1 r0b vdd vdd sg13_lv_pmos w=1.5u l=0.13u         $ XOR into x, three deep with the clock device
Xm32 sr gate r1 vdd sg13_lv_pmos w=1.5u l=0.13u         $ as Xm31
Xm33 r2 r0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u          $ as Xm31
Xm34 sr gateb r2 vdd sg13_lv_pmos w=1.5u l=0.13u        $ as Xm31
Xm35 xr gate r3 vss sg13_lv_nmos w=1u l=0.13u           $ series pairs at twice minimum, the gate's device next to x
Xm36 r3 r0 vss vss sg13_lv_nmos w=1u l=0.13u            $ as Xm35
Xm37 xr gateb r4 vss sg13_lv_nmos w=1u l=0.13u          $ as Xm35
Xm38 r4 r0b vss vss sg13_lv_nmos w=1u l=0.13u           $ as Xm35
Xsr sr xr yr ref clr r0 vdd vss pll_fmon_tspc
Xm39 r0b r0 vdd vdd sg13_lv_pmos w=0.75u l=0.13u        $ minimum logic pair
Xm40 r0b r0 vss vss sg13_lv_nmos w=0.5u l=0.13u         $ minimum logic pair
Xt1 r0 clr clrb r1q r1b vdd vss pll_fmon_toggle
Xt2 r1q clr clrb r2q r2b vdd vss pll_fmon_toggle
Xt3 r2q clr clrb r3q r3b vdd vss pll_fmon_toggle
Xt4 r3q clr clrb r4q r4b vdd vss pll_fmon_toggle

* last cycle of the gate: the count is 31, every ripple bit low
Xm41 n1 r0 vdd vdd sg13_lv_pmos w=2u l=0.13u            $ NOR3, series stack at three times the NMOS
Xm42 n2 r1q n1 vdd sg13_lv_pmos w=2u l=0.13u            $ as Xm41
Xm43 na r2q n2 vdd sg13_lv_pmos w=2u l=0.13u            $ as Xm41
Xm44 na r0 vss vss sg13_lv_nmos w=0.5u l=0.13u          $ minimum
Xm45 na r1q vss vss sg13_lv_nmos w=0.5u l=0.13u         $ minimum
Xm46 na r2q vss vss sg13_lv_nmos w=0.5u l=0.13u         $ minimum
Xm47 n3 r3q vdd vdd sg13_lv_pmos w=2u l=0.13u           $ NOR3, as Xm41
Xm48 n4 r4q n3 vdd sg13_lv_pmos w=2u l=0.13u            $ as Xm41
Xm49 nb gateb n4 vdd sg13_lv_pmos w=2u l=0.13u          $ as Xm41
Xm50 nb r3q vss vss sg13_lv_nmos w=0.5u l=0.13u         $ minimum
Xm51 nb r4q vss vss sg13_lv_nmos w=0.5u l=0.13u         $ minimum
Xm52 nb gateb vss vss sg13_lv_nmos w=0.5u l=0.13u       $ minimum
Xm53 lastb na vdd vdd sg13_lv_pmos w=0.75u l=0.13u      $ NAND2, minimum
Xm54 lastb nb vdd vdd sg13_lv_pmos w=0.75u l=0.13u      $ NAND2, minimum
Xm55 lastb na g3 vss sg13_lv_nmos w=1u l=0.13u          $ series pair at twice minimum
Xm56 g3 nb vss vss sg13_lv_nmos w=1u l=0.13u            $ as Xm55

* done, two reference cycles after the gate closes, held until clear
Xm57 st na vdd vdd sg13_lv_pmos w=1u l=0.13u            $ NAND2 into x, as Xm17
Xm58 st nb vdd vdd sg13_lv_pmos w=1u l=0.13u            $ as Xm57
Xm59 xt na g4 vss sg13_lv_nmos w=1u l=0.13u             $ series pair at twice minimum
Xm60 g4 nb vss vss sg13_lv_nmos w=1u l=0.13u            $ as Xm59
Xst st xt yt ref clr t1b vdd vss pll_fmon_tspc
Xm61 t1 t1b vdd vdd sg13_lv_pmos w=0.75u l=0.13u        $ minimum logic pair
Xm62 t1 t1b vss vss sg13_lv_nmos w=0.5u l=0.13u         $ minimum logic pair
Xm63 su t1 vdd vdd sg13_lv_pmos w=1u l=0.13u            $ inverter into x
Xm64 xu t1 vss vss sg13_lv_nmos w=0.5u l=0.13u          $ minimum
Xsu su xu yu ref clr t2b vdd vss pll_fmon_tspc
Xm65 t2 t2b vdd vdd sg13_lv_pmos w=0.75u l=0.13u        $ minimum logic pair
Xm66 t2 t2b vss vss sg13_lv_nmos w=0.5u l=0.13u         $ minimum logic pair
Xm67 g5 done vdd vdd sg13_lv_pmos w=1.5u l=0.13u        $ NOR2 into x, three deep with the clock device
Xm68 sd t2 g5 vdd sg13_lv_pmos w=1.5u l=0.13u           $ as Xm67
Xm69 xd done vss vss sg13_lv_nmos w=0.5u l=0.13u        $ minimum
Xm70 xd t2 vss vss sg13_lv_nmos w=0.5u l=0.13u          $ minimum
Xsd sd xd yd ref clr doneb vdd vss pll_fmon_tspc
Xm71 done doneb vdd vdd sg13_lv_pmos w=1.5u l=0.13u     $ drives the controller's synchroniser and its wire
Xm72 done doneb vss vss sg13_lv_nmos w=1u l=0.13u       $ P/N 1.5

* run, from arm until two cycles after the gate closes, so that the synchroniser sees it close
Xm73 run armb vdd vdd sg13_lv_pmos w=0.75u l=0.13u      $ NAND4, minimum
Xm74 run gateb vdd vdd sg13_lv_pmos w=0.75u l=0.13u     $ as Xm73
Xm75 run t1b vdd vdd sg13_lv_pmos w=0.75u l=0.13u       $ as Xm73
Xm76 run t2b vdd vdd sg13_lv_pmos w=0.75u l=0.13u       $ as Xm73
Xm77 run armb g6 vss sg13_lv_nmos w=2u l=0.13u          $ series stack at four times minimum
Xm78 g6 gateb g7 vss sg13_lv_nmos w=2u l=0.13u          $ as Xm77
Xm79 g7 t1b g8 vss sg13_lv_nmos w=2u l=0.13u            $ as Xm77
Xm80 g8 t2b vss vss sg13_lv_nmos w=2u l=0.13u           $ as Xm77

* clock gate, the only load on clk
Xm81 ckn clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u        $ NAND2 at 1.7 GHz, about 3 fF on clk
Xm82 ckn run vdd vdd sg13_lv_pmos w=1.5u l=0.13u        $ NAND2 at 1.7 GHz
Xm83 ckn clk g9 vss sg13_lv_nmos w=1u l=0.13u           $ NAND2, series pair at 1.7 GHz
Xm84 g9 run vss vss sg13_lv_nmos w=1u l=0.13u           $ NAND2, series pair at 1.7 GHz
Xm85 ckg ckn vdd vdd sg13_lv_pmos w=1.5u l=0.13u        $ drives the divider's three clock gates
Xm86 ckg ckn vss vss sg13_lv_nmos w=1u l=0.13u          $ P/N 1.5

* TSPC divide-by-2
Xm87 t1a tq vdd vdd sg13_lv_pmos w=1u l=0.13u           $ stage 1, PMOS pair at twice the NMOS for the series stack
Xm88 tx ckg t1a vdd sg13_lv_pmos w=1u l=0.13u           $ stage 1
Xm89 tx tq vss vss sg13_lv_nmos w=0.5u l=0.13u          $ stage 1, minimum
Xm90 ty ckg vdd vdd sg13_lv_pmos w=1u l=0.13u           $ stage 2 precharge
Xm91 ty tx t2a vss sg13_lv_nmos w=1u l=0.13u            $ stage 2 evaluate, series pair
Xm92 t2a ckg vss vss sg13_lv_nmos w=1u l=0.13u          $ stage 2 evaluate, series pair
Xm93 tq ty vdd vdd sg13_lv_pmos w=1.5u l=0.13u          $ stage 3, drives the next stage and the buffer
Xm94 tq ckg t3a vss sg13_lv_nmos w=1u l=0.13u           $ stage 3, series pair
Xm95 t3a ty vss vss sg13_lv_nmos w=1u l=0.13u           $ stage 3, series pair
Xm96 tq run vdd vdd sg13_lv_pmos w=0.3u l=0.13u         $ holds tq high while idle, so q2 rests low and no count can slip through; never fights, ckg is low then

* divided clock and its inverse
Xm97 q2 tq vdd vdd sg13_lv_pmos w=1.5u l=0.13u          $ P/N 1.5, about 10 fF of load
Xm98 q2 tq vss vss sg13_lv_nmos w=1u l=0.13u            $ P/N 1.5
Xm99 q2n q2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u         $ clocks both synchroniser flops and the count gate
Xm100 q2n q2 vss vss sg13_lv_nmos w=1u l=0.13u          $ P/N 1.5

* gate synchroniser, on the falling edge of q2 so that its output moves while q2 is low
Xm101 sy1 gate vdd vdd sg13_lv_pmos w=1u l=0.13u        $ inverter into x
Xm102 xy1 gate vss vss sg13_lv_nmos w=0.5u l=0.13u      $ minimum
Xsy1 sy1 xy1 yy1 q2n clr y1b vdd vss pll_fmon_tspc wc=2u wy=2u wpq=1.5u wnq=0.75u    $ the counter's flop sizes, clocked at up to 840 MHz
Xm103 y1 y1b vdd vdd sg13_lv_pmos w=0.75u l=0.13u       $ minimum logic pair
Xm104 y1 y1b vss vss sg13_lv_nmos w=0.5u l=0.13u        $ minimum logic pair
Xm105 sy2 y1 vdd vdd sg13_lv_pmos w=1u l=0.13u          $ inverter into x
Xm106 xy2 y1 vss vss sg13_lv_nmos w=0.5u l=0.13u        $ minimum
Xsy2 sy2 xy2 yy2 q2n clr y2b vdd vss pll_fmon_tspc wc=2u wy=2u wpq=1.5u wnq=0.75u    $ as Xsy1

* counted clock, cg = q2 and y2
Xm107 g10 q2n vdd vdd sg13_lv_pmos w=3u l=0.13u         $ NOR2, series pair at four times the NMOS, drives one TSPC clock at 840 MHz
Xm108 cg y2b g10 vdd sg13_lv_pmos w=3u l=0.13u          $ as Xm107
Xm109 cg q2n vss vss sg13_lv_nmos w=0.75u l=0.13u       $ single device
Xm110 cg y2b vss vss sg13_lv_nmos w=0.75u l=0.13u       $ single device

* count bit 0, TSPC, its clock rests low once counting ends, so a weak keeper holds ripple0
Xm111 sc0 ripple0 vdd vdd sg13_lv_pmos w=2u l=0.13u     $ inverter into x, as in the counter's flops
Xm112 xc0 ripple0 vss vss sg13_lv_nmos w=0.75u l=0.13u  $ single device
Xsc0 sc0 xc0 yc0 cg clr ripple0 vdd vss pll_fmon_tspc wc=2u wy=2u wpq=1.5u wnq=0.75u   $ as Xsy1
Xm113 inverse0 ripple0 vdd vdd sg13_lv_pmos w=0.75u l=0.13u $ minimum logic pair, gates the keeper
Xm114 inverse0 ripple0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum logic pair
Xm115 ripple0 inverse0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ keeper, a tenth of the flop's output stage
Xm116 ripple0 inverse0 vss vss sg13_lv_nmos w=0.15u l=0.5u $ keeper

* count bits 1 to 9 and the overflow bit 10, static ripple
Xc1 ripple0 clr clrb ripple1 inverse1 vdd vss pll_fmon_toggle
Xc2 ripple1 clr clrb ripple2 inverse2 vdd vss pll_fmon_toggle
Xc3 ripple2 clr clrb ripple3 inverse3 vdd vss pll_fmon_toggle
Xc4 ripple3 clr clrb ripple4 inverse4 vdd vss pll_fmon_toggle
Xc5 ripple4 clr clrb ripple5 inverse5 vdd vss pll_fmon_toggle
Xc6 ripple5 clr clrb ripple6 inverse6 vdd vss pll_fmon_toggle
Xc7 ripple6 clr clrb ripple7 inverse7 vdd vss pll_fmon_toggle
Xc8 ripple7 clr clrb ripple8 inverse8 vdd vss pll_fmon_toggle
Xc9 ripple8 clr clrb ripple9 inverse9 vdd vss pll_fmon_toggle
Xc10 ripple9 clr clrb ripple10 inverse10 vdd vss pll_fmon_toggle

* count outputs, count = not q, every bit read as one once the count passes 1023
* A 10-bit count wraps above 1.6 GHz, inside the top band's range at ff, and the band search would then read a
* fast band as slow.
Xo0 count0 ripple0 ripple10 vdd vss pll_fmon_nand
Xo1 count1 ripple1 ripple10 vdd vss pll_fmon_nand
Xo2 count2 ripple2 ripple10 vdd vss pll_fmon_nand
Xo3 count3 ripple3 ripple10 vdd vss pll_fmon_nand
Xo4 count4 ripple4 ripple10 vdd vss pll_fmon_nand
Xo5 count5 ripple5 ripple10 vdd vss pll_fmon_nand
Xo6 count6 ripple6 ripple10 vdd vss pll_fmon_nand
Xo7 count7 ripple7 ripple10 vdd vss pll_fmon_nand
Xo8 count8 ripple8 ripple10 vdd vss pll_fmon_nand
Xo9 count9 ripple9 ripple10 vdd vss pll_fmon_nand

* wire loads, estimated
Xw1 ref vss cparasitic c=12f                            $ 80 um of Metal2 along the reference-side flops
Xw2 clr vss cparasitic c=15f                            $ 100 um of Metal2 to every flop reset
Xw3 clrb vss cparasitic c=12f                           $ 80 um of Metal2 to the static flops
Xw4 ckg vss cparasitic c=2f                             $ 15 um of Metal2 inside the divider
Xw5 q2n vss cparasitic c=3f                             $ 20 um of Metal2 to the synchroniser and gate
Xw6 ripple10 vss cparasitic c=9f                        $ 60 um of Metal2 along the output gates

.ends pll_fmon

* TSPC back end: clock device after the input gate's pull-up network s, then y and q
* Reset pulls y low, so q is driven high whatever the clock, and it cuts the precharge so that nothing fights.
.subckt pll_fmon_tspc s x y clk r q vdd vss wc=1u wy=1u wpq=1u wnq=0.5u
Xpc x clk s vdd sg13_lv_pmos w={wc} l=0.13u             $ in series with up to two input devices
Xpr p r vdd vdd sg13_lv_pmos w={wc} l=0.13u             $ reset cut, in series with the precharge
Xpy y clk p vdd sg13_lv_pmos w={wc} l=0.13u             $ precharge within the low phase
Xny y x sy vss sg13_lv_nmos w={wy} l=0.13u              $ stacked pair, y must fall well ahead of a q that stays high
Xnyc sy clk vss vss sg13_lv_nmos w={wy} l=0.13u         $ as Xny
Xpq q y vdd vdd sg13_lv_pmos w={wpq} l=0.13u            $ output rise
Xnq q clk sq vss sg13_lv_nmos w={wnq} l=0.13u           $ stacked pair, narrow so that a q staying high barely dips
Xnqy sq y vss vss sg13_lv_nmos w={wnq} l=0.13u          $ as Xnq
Xnr y r vss vss sg13_lv_nmos w=0.5u l=0.13u             $ reset, alone on y once the cut is open
.ends pll_fmon_tspc

* Static toggle flop for the ripple bits, rising edge, reset to q = 1
* The master samples q through a pass gate while ck is low, and the slave passes mb while ck is high. Both
* latches hold with weak keepers, overdriven by the pass gates, so that no clocked keeper switch is needed.
.subckt pll_fmon_toggle ck clr clrb q qb vdd vss
Xm1 ckb ck vdd vdd sg13_lv_pmos w=0.75u l=0.13u         $ minimum logic pair, P/N 1.5
Xm2 ckb ck vss vss sg13_lv_nmos w=0.5u l=0.13u          $ minimum logic pair
Xm3 ckd ckb vdd vdd sg13_lv_pmos w=0.75u l=0.13u        $ minimum logic pair, its delay sets the pass gates' overlap
Xm4 ckd ckb vss vss sg13_lv_nmos w=0.5u l=0.13u         $ minimum logic pair
Xm5 q ckb m vss sg13_lv_nmos w=0.5u l=0.13u             $ master pass gate, minimum
Xm6 q ckd m vdd sg13_lv_pmos w=0.5u l=0.13u             $ master pass gate, minimum
Xm7 mb m vdd vdd sg13_lv_pmos w=0.75u l=0.13u           $ NAND2 with clrb, minimum
Xm8 mb clrb vdd vdd sg13_lv_pmos w=0.75u l=0.13u        $ NAND2, minimum
Xm9 mb m g1 vss sg13_lv_nmos w=1u l=0.13u               $ NAND2, series pair at twice minimum
Xm10 g1 clrb vss vss sg13_lv_nmos w=1u l=0.13u          $ NAND2, series pair at twice minimum
Xm11 m mb vdd vdd sg13_lv_pmos w=0.15u l=0.5u           $ keeper, about a tenth of the pass gate
Xm12 m mb vss vss sg13_lv_nmos w=0.15u l=0.5u           $ keeper
Xm13 mb ckd s vss sg13_lv_nmos w=0.5u l=0.13u           $ slave pass gate, minimum
Xm14 mb ckb s vdd sg13_lv_pmos w=0.5u l=0.13u           $ slave pass gate, minimum
Xm15 o1 clr vdd vdd sg13_lv_pmos w=1.5u l=0.13u         $ NOR2 with clr, series pair at three times the NMOS
Xm16 qb s o1 vdd sg13_lv_pmos w=1.5u l=0.13u            $ as Xm15
Xm17 qb s vss vss sg13_lv_nmos w=0.5u l=0.13u           $ minimum
Xm18 qb clr vss vss sg13_lv_nmos w=0.5u l=0.13u         $ minimum
Xm19 s qb vdd vdd sg13_lv_pmos w=0.15u l=0.5u           $ keeper, as Xm11
Xm20 s qb vss vss sg13_lv_nmos w=0.15u l=0.5u           $ keeper
Xm21 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u             $ drives the next clock, the master and an output gate
Xm22 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u           $ P/N 2, q's rise clocks the next bit
.ends pll_fmon_toggle

* Output NAND2 for the count pins
.subckt pll_fmon_nand y a b vdd vss
Xpa y a vdd vdd sg13_lv_pmos w=0.75u l=0.13u            $ one controller input and its wire
Xpb y b vdd vdd sg13_lv_pmos w=0.75u l=0.13u            $ as Xpa
Xna y a mid vss sg13_lv_nmos w=1u l=0.13u               $ series pair at twice minimum
Xnb mid b vss vss sg13_lv_nmos w=1u l=0.13u             $ as Xna
.ends pll_fmon_nand
