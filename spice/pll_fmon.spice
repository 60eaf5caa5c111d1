* Frequency monitor: counts clk/2 over 32 reference cycles
.subckt pll_fmon clk ref start rst count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 done vdd vss

* The reference side counts the gated reference in a 7-bit static ripple counter cleared to 31. The gate is its
* bit 5, high from 32 to 63, so both gate edges come through the same five ripple stages, and done is bits 6 and
* 1 (66), two cycles after the gate closes. Done stops the counter's clock, and every node then holds statically.
* The flops hold the count inverted except bit 5, which holds the gate itself, so each bit clears through one
* NMOS on whichever of its latches is opaque while it clears.

* start, latched while the reference is low, and cleared by rst
Xm1 refb ref vdd vdd sg13_lv_pmos w=0.75u l=0.13u       $ minimum logic pair, P/N 1.5
Xm2 refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u        $ minimum logic pair
Xm3 start refb held vss sg13_lv_nmos w=0.5u l=0.13u     $ pass gate, minimum
Xm4 start ref held vdd sg13_lv_pmos w=0.5u l=0.13u      $ pass gate, minimum
Xm5 clr held vdd vdd sg13_lv_pmos w=1.5u l=0.13u        $ drives every clear gate, about 25 fF with its wire
Xm6 clr held vss vss sg13_lv_nmos w=1u l=0.13u          $ P/N 1.5
Xm7 held clr vdd vdd sg13_lv_pmos w=0.15u l=0.5u        $ keeper, a tenth of the pass gate
Xm8 held clr vss vss sg13_lv_nmos w=0.15u l=0.5u        $ keeper
Xm9 held rst vss vss sg13_lv_nmos w=0.5u l=0.13u        $ reset, overdrives the keeper while the reference is high

* counted reference, ref and not clr and not done
* Done rises while the reference is high, so it cuts a high phase short, and only rising edges count.
Xm10 rc1 refb vdd vdd sg13_lv_pmos w=1.5u l=0.13u       $ NOR3, series stack at three times the NMOS
Xm11 rc2 clr rc1 vdd sg13_lv_pmos w=1.5u l=0.13u        $ as Xm10
Xm12 rck done rc2 vdd sg13_lv_pmos w=1.5u l=0.13u       $ as Xm10
Xm13 rck refb vss vss sg13_lv_nmos w=0.5u l=0.13u       $ minimum
Xm14 rck clr vss vss sg13_lv_nmos w=0.5u l=0.13u        $ minimum
Xm15 rck done vss vss sg13_lv_nmos w=0.5u l=0.13u       $ minimum
Xm16 rckb rck vdd vdd sg13_lv_pmos w=0.75u l=0.13u      $ minimum logic pair
Xm17 rckb rck vss vss sg13_lv_nmos w=0.5u l=0.13u       $ minimum logic pair

* reference counter, each bit on the rising edge of the q below, bit 6 on the gate's fall
Xr0 rck rckb clr cycle0 cycle0b vdd vss pll_fmon_toggle_reset
Xr1 cycle0 cycle0b clr cycle1 cycle1b vdd vss pll_fmon_toggle_reset
Xr2 cycle1 cycle1b clr cycle2 cycle2b vdd vss pll_fmon_toggle_reset
Xr3 cycle2 cycle2b clr cycle3 cycle3b vdd vss pll_fmon_toggle_reset
Xr4 cycle3 cycle3b clr cycle4 cycle4b vdd vss pll_fmon_toggle_reset
Xr5 cycle4 cycle4b clr gate gateb vdd vss pll_fmon_toggle_reset
Xr6 gateb gate clr cycle6 cycle6b vdd vss pll_fmon_toggle_set

* done, count bits 6 and 1 both set
Xm18 dn1 cycle6 vdd vdd sg13_lv_pmos w=1.5u l=0.13u     $ NOR2, series pair at three times the NMOS
Xm19 done cycle1 dn1 vdd sg13_lv_pmos w=1.5u l=0.13u    $ as Xm18, drives the controller's flop and its wire
Xm20 done cycle6 vss vss sg13_lv_nmos w=0.5u l=0.13u    $ minimum
Xm21 done cycle1 vss vss sg13_lv_nmos w=0.5u l=0.13u    $ minimum

* divider enable, from rst falling until done
Xm22 rn1 rst vdd vdd sg13_lv_pmos w=1.5u l=0.13u        $ NOR2, series pair at three times the NMOS
Xm23 run done rn1 vdd sg13_lv_pmos w=1.5u l=0.13u       $ as Xm22
Xm24 run rst vss vss sg13_lv_nmos w=0.5u l=0.13u        $ minimum
Xm25 run done vss vss sg13_lv_nmos w=0.5u l=0.13u       $ minimum
Xm26 stop run vdd vdd sg13_lv_pmos w=0.75u l=0.13u      $ minimum logic pair, resets the synchroniser
Xm27 stop run vss vss sg13_lv_nmos w=0.5u l=0.13u       $ minimum logic pair

* clock gate, the only load on clk
Xm28 ckn clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u        $ NAND2 at 1.7 GHz, about 3 fF on clk
Xm29 ckn run vdd vdd sg13_lv_pmos w=1.5u l=0.13u        $ NAND2 at 1.7 GHz
Xm30 ckn clk g1 vss sg13_lv_nmos w=1u l=0.13u           $ NAND2, series pair at 1.7 GHz
Xm31 g1 run vss vss sg13_lv_nmos w=1u l=0.13u           $ NAND2, series pair at 1.7 GHz
Xm32 ckg ckn vdd vdd sg13_lv_pmos w=1.5u l=0.13u        $ drives the divider's three clock gates
Xm33 ckg ckn vss vss sg13_lv_nmos w=1u l=0.13u          $ P/N 1.5

* TSPC divide-by-2
Xm34 t1a tq vdd vdd sg13_lv_pmos w=1u l=0.13u           $ stage 1, PMOS pair at twice the NMOS for the series stack
Xm35 tx ckg t1a vdd sg13_lv_pmos w=1u l=0.13u           $ stage 1
Xm36 tx tq vss vss sg13_lv_nmos w=0.5u l=0.13u          $ stage 1, minimum
Xm37 ty ckg vdd vdd sg13_lv_pmos w=1u l=0.13u           $ stage 2 precharge
Xm38 ty tx t2a vss sg13_lv_nmos w=1u l=0.13u            $ stage 2 evaluate, series pair
Xm39 t2a ckg vss vss sg13_lv_nmos w=1u l=0.13u          $ stage 2 evaluate, series pair
Xm40 tq ty vdd vdd sg13_lv_pmos w=1.5u l=0.13u          $ stage 3, drives the next stage and the buffer
Xm41 tq ckg t3a vss sg13_lv_nmos w=1u l=0.13u           $ stage 3, series pair
Xm42 t3a ty vss vss sg13_lv_nmos w=1u l=0.13u           $ stage 3, series pair
Xm43 tq run vdd vdd sg13_lv_pmos w=0.3u l=0.13u         $ holds tq high while stopped, so q2 rests low; never fights, ckg is low then

* divided clock and its inverse
Xm44 q2 tq vdd vdd sg13_lv_pmos w=1.5u l=0.13u          $ P/N 1.5, about 10 fF of load
Xm45 q2 tq vss vss sg13_lv_nmos w=1u l=0.13u            $ P/N 1.5
Xm46 q2n q2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u         $ clocks both synchroniser flops and the count gate
Xm47 q2n q2 vss vss sg13_lv_nmos w=1u l=0.13u           $ P/N 1.5

* gate synchroniser, on the falling edge of q2 so that its output moves while q2 is low
* Both flops reset to the closed gate while the divider is stopped, so no node floats then.
Xs1 gate q2n stop sync1 vdd vss pll_fmon_tspc
Xm48 sync1b sync1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u  $ minimum logic pair
Xm49 sync1b sync1 vss vss sg13_lv_nmos w=0.5u l=0.13u   $ minimum logic pair
Xs2 sync1b q2n stop sync2 vdd vss pll_fmon_tspc

* counted clock, q2 while the synchronised gate is open
* sync2 floats while q2 is high. Its device sits at the supply, where the channel stays still as cg switches;
* next to cg, the channel's rise lifted an open gate's sync2 to 0.59 V.
Xm50 g2 sync2 vdd vdd sg13_lv_pmos w=3u l=0.13u         $ NOR2, series pair at four times the NMOS, drives one TSPC clock at 840 MHz
Xm51 cg q2n g2 vdd sg13_lv_pmos w=3u l=0.13u            $ as Xm50
Xm52 cg q2n vss vss sg13_lv_nmos w=0.75u l=0.13u        $ single device
Xm53 cg sync2 vss vss sg13_lv_nmos w=0.75u l=0.13u      $ single device

* count bit 0, TSPC; its clock rests low once counting ends, so a weak keeper holds ripple0
Xc0 ripple0 cg clr ripple0 vdd vss pll_fmon_tspc
Xm54 inverse0 ripple0 vdd vdd sg13_lv_pmos w=0.75u l=0.13u $ minimum logic pair, gates the keeper and clocks bit 1
Xm55 inverse0 ripple0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum logic pair
Xm56 ripple0 inverse0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ keeper, a tenth of the flop's output stage
Xm57 ripple0 inverse0 vss vss sg13_lv_nmos w=0.15u l=0.5u $ keeper

* count bits 1 to 9 and the overflow bit 10, static ripple, every bit cleared to q = 1
Xc1 ripple0 inverse0 clr ripple1 inverse1 vdd vss pll_fmon_toggle_set
Xc2 ripple1 inverse1 clr ripple2 inverse2 vdd vss pll_fmon_toggle_set
Xc3 ripple2 inverse2 clr ripple3 inverse3 vdd vss pll_fmon_toggle_set
Xc4 ripple3 inverse3 clr ripple4 inverse4 vdd vss pll_fmon_toggle_set
Xc5 ripple4 inverse4 clr ripple5 inverse5 vdd vss pll_fmon_toggle_set
Xc6 ripple5 inverse5 clr ripple6 inverse6 vdd vss pll_fmon_toggle_set
Xc7 ripple6 inverse6 clr ripple7 inverse7 vdd vss pll_fmon_toggle_set
Xc8 ripple7 inverse7 clr ripple8 inverse8 vdd vss pll_fmon_toggle_set
Xc9 ripple8 inverse8 clr ripple9 inverse9 vdd vss pll_fmon_toggle_set
Xc10 ripple9 inverse9 clr ripple10 inverse10 vdd vss pll_fmon_toggle_set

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
Xw1 ref vss cparasitic c=3f                             $ 20 um of Metal2 to the start latch
Xw2 clr vss cparasitic c=15f                            $ 100 um of Metal2 to every flop's clear
Xw3 gate vss cparasitic c=5f                            $ 30 um of Metal2 from the reference counter to the synchroniser
Xw4 ckg vss cparasitic c=2f                             $ 15 um of Metal2 inside the divider
Xw5 q2n vss cparasitic c=3f                             $ 20 um of Metal2 to the synchroniser and gate
Xw6 ripple10 vss cparasitic c=9f                        $ 60 um of Metal2 along the output gates

.ends pll_fmon

* TSPC flop, q = not d at the rising clock; reset drives q high whatever the clock
* Reset pulls y low and cuts the precharge, so that nothing fights. The clock device sits next to x, so charge
* left between the input devices can't reach x while the clock is high.
.subckt pll_fmon_tspc d clk r q vdd vss
Xpd s d vdd vdd sg13_lv_pmos w=2u l=0.13u               $ input, in series with the clock device
Xnd x d vss vss sg13_lv_nmos w=0.75u l=0.13u            $ input, single device
Xpc x clk s vdd sg13_lv_pmos w=2u l=0.13u               $ clocked at up to 840 MHz
Xpr p r vdd vdd sg13_lv_pmos w=2u l=0.13u               $ reset cut, in series with the precharge
Xpy y clk p vdd sg13_lv_pmos w=2u l=0.13u               $ precharge within the low phase
Xny y x sy vss sg13_lv_nmos w=2u l=0.13u                $ stacked pair, y must fall well ahead of a q that stays high
Xnyc sy clk vss vss sg13_lv_nmos w=2u l=0.13u           $ as Xny
Xpq q y vdd vdd sg13_lv_pmos w=1.5u l=0.13u             $ output rise
Xnq q clk sq vss sg13_lv_nmos w=0.75u l=0.13u           $ stacked pair, narrow so that a q staying high barely dips
Xnqy sq y vss vss sg13_lv_nmos w=0.75u l=0.13u          $ as Xnq
Xnr y r vss vss sg13_lv_nmos w=0.5u l=0.13u             $ reset, alone on y once the cut is open
.ends pll_fmon_tspc

* Static toggle flop, on the rising edge of ck, with ckb its complement from the bit below
* The master samples q while ck is low and the slave passes mb while ck is high. Both latches hold with weak
* keepers that the pass gates overdrive. Clear pulls the one latch that is opaque while the bit below is itself
* cleared: the master here, because the clock is then high and the slave passes the cleared mb to q = 1.
.subckt pll_fmon_toggle_set ck ckb clr q qb vdd vss
Xm1 q ckb m vss sg13_lv_nmos w=0.5u l=0.13u             $ master pass gate, minimum
Xm2 q ck m vdd sg13_lv_pmos w=0.5u l=0.13u              $ master pass gate, minimum
Xm3 mb m vdd vdd sg13_lv_pmos w=0.75u l=0.13u           $ minimum logic pair
Xm4 mb m vss vss sg13_lv_nmos w=0.5u l=0.13u            $ minimum logic pair
Xm5 m mb vdd vdd sg13_lv_pmos w=0.15u l=0.5u            $ keeper, about a tenth of the pass gate
Xm6 m mb vss vss sg13_lv_nmos w=0.15u l=0.5u            $ keeper
Xm7 m clr vss vss sg13_lv_nmos w=0.3u l=0.13u           $ clear, against the keeper alone
Xm8 mb ck s vss sg13_lv_nmos w=0.5u l=0.13u             $ slave pass gate, minimum
Xm9 mb ckb s vdd sg13_lv_pmos w=0.5u l=0.13u            $ slave pass gate, minimum
Xm10 qb s vdd vdd sg13_lv_pmos w=0.75u l=0.13u          $ minimum logic pair, clocks the next bit with q
Xm11 qb s vss vss sg13_lv_nmos w=0.5u l=0.13u           $ minimum logic pair
Xm12 s qb vdd vdd sg13_lv_pmos w=0.15u l=0.5u           $ keeper, as Xm5
Xm13 s qb vss vss sg13_lv_nmos w=0.15u l=0.5u           $ keeper
Xm14 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u             $ drives the next clock, the master and an output gate
Xm15 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u           $ P/N 2, q's rise clocks the next bit
.ends pll_fmon_toggle_set

* The same flop cleared to q = 0, for bits whose clock is low while they are cleared, so the slave is pulled
.subckt pll_fmon_toggle_reset ck ckb clr q qb vdd vss
Xm1 q ckb m vss sg13_lv_nmos w=0.5u l=0.13u             $ master pass gate, minimum
Xm2 q ck m vdd sg13_lv_pmos w=0.5u l=0.13u              $ master pass gate, minimum
Xm3 mb m vdd vdd sg13_lv_pmos w=0.75u l=0.13u           $ minimum logic pair
Xm4 mb m vss vss sg13_lv_nmos w=0.5u l=0.13u            $ minimum logic pair
Xm5 m mb vdd vdd sg13_lv_pmos w=0.15u l=0.5u            $ keeper, about a tenth of the pass gate
Xm6 m mb vss vss sg13_lv_nmos w=0.15u l=0.5u            $ keeper
Xm7 mb ck s vss sg13_lv_nmos w=0.5u l=0.13u             $ slave pass gate, minimum
Xm8 mb ckb s vdd sg13_lv_pmos w=0.5u l=0.13u            $ slave pass gate, minimum
Xm9 qb s vdd vdd sg13_lv_pmos w=0.75u l=0.13u           $ minimum logic pair, clocks the next bit with q
Xm10 qb s vss vss sg13_lv_nmos w=0.5u l=0.13u           $ minimum logic pair
Xm11 s qb vdd vdd sg13_lv_pmos w=0.15u l=0.5u           $ keeper, as Xm5
Xm12 s qb vss vss sg13_lv_nmos w=0.15u l=0.5u           $ keeper
Xm13 s clr vss vss sg13_lv_nmos w=0.3u l=0.13u          $ clear, against the keeper alone
Xm14 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u             $ drives the next clock and the master
Xm15 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u           $ P/N 2, q's rise clocks the next bit
.ends pll_fmon_toggle_reset

* Output NAND2 for the count pins
.subckt pll_fmon_nand y a b vdd vss
Xpa y a vdd vdd sg13_lv_pmos w=0.75u l=0.13u            $ one controller input and its wire
Xpb y b vdd vdd sg13_lv_pmos w=0.75u l=0.13u            $ as Xpa
Xna y a mid vss sg13_lv_nmos w=1u l=0.13u               $ series pair at twice minimum
Xnb mid b vss vss sg13_lv_nmos w=1u l=0.13u             $ as Xna
.ends pll_fmon_nand
