* Programmable counter after the prescaler, TSPC flops

.subckt pll_counter clk ratio4 ratio3 ratio2 ratio1 ratio0 rst mc fb vdd vss

* TSPC back end: the clock device after the input gate's pull-up network s, then y and q
* The clock device sits next to x, as in the prescaler, so that charge left in the stack can't reach x while
* the clock is high.
.subckt pll_counter_tspc s x y clk q vdd vss wpq=1.5u wnq=0.75u
Xpc x clk s vdd sg13_lv_pmos w=2u l=0.13u           $ in series with up to four input devices
Xpy y clk vdd vdd sg13_lv_pmos w=1u l=0.13u         $ precharge within the low phase, one prescaler clock
Xny y x sy vss sg13_lv_nmos w=2u l=0.13u            $ stacked pair, y must fall well ahead of a q that stays high
Xnyc sy clk vss vss sg13_lv_nmos w=2u l=0.13u       $ as Xny
Xpq q y vdd vdd sg13_lv_pmos w={wpq} l=0.13u        $ output rise, q drives up to five input gates and its inverter
Xnq q clk sq vss sg13_lv_nmos w={wnq} l=0.13u       $ stacked pair, narrow so that a q staying high barely dips before y falls
Xnqy sq y vss vss sg13_lv_nmos w={wnq} l=0.13u      $ as Xnq
.ends pll_counter_tspc

.subckt pll_counter_inv a y vdd vss wn=0.5u wp=1u
Xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u    $ P/N = 2 evens the edges
Xn y a vss vss sg13_lv_nmos w={wn} l=0.13u    $ minimum length for speed
.ends pll_counter_inv

.subckt pll_counter_nand2 a b y vdd vss
Xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u     $ same as the inverter's pull-up
Xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u     $ same as the inverter's pull-up
Xna y a mid vss sg13_lv_nmos w=1u l=0.13u     $ two in series, so twice the inverter's NMOS
Xnb mid b vss vss sg13_lv_nmos w=1u l=0.13u   $ two in series, so twice the inverter's NMOS
.ends pll_counter_nand2

* count bits
* The flops hold the count inverted (d = not count) and count down from P = ratio4..ratio1 to 1. l is high only
* for the clock at a count of 1, whose decrement is 0, so each bit ORs l and its ratio bit into its decrement and
* loads P without a multiplexer.

* bit 0, d0 = not (d0 or l and ratio1)
Xn0a x0 d0 vss vss sg13_lv_nmos w=0.5u l=0.13u         $ single device
Xn0b x0 l n0 vss sg13_lv_nmos w=0.75u l=0.13u          $ pair in series
Xn0c n0 ratio1 vss vss sg13_lv_nmos w=0.75u l=0.13u    $ as Xn0b
Xp0a u0 ratio1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u     $ three deep with the clock device
Xp0b u0 l vdd vdd sg13_lv_pmos w=1.5u l=0.13u          $ as Xp0a
Xp0c s0 d0 u0 vdd sg13_lv_pmos w=1.5u l=0.13u          $ as Xp0a
Xd0 s0 x0 y0 clk d0 vdd vss pll_counter_tspc

* bit 1, d1 = not (d1b and d0b or d1 and d0 or l and ratio2)
Xn1a x1 d1b n1a vss sg13_lv_nmos w=0.75u l=0.13u       $ pairs in series
Xn1b n1a d0b vss vss sg13_lv_nmos w=0.75u l=0.13u      $ as Xn1a
Xn1c x1 d1 n1c vss sg13_lv_nmos w=0.75u l=0.13u        $ as Xn1a
Xn1d n1c d0 vss vss sg13_lv_nmos w=0.75u l=0.13u       $ as Xn1a
Xn1e x1 l n1e vss sg13_lv_nmos w=0.75u l=0.13u         $ as Xn1a
Xn1f n1e ratio2 vss vss sg13_lv_nmos w=0.75u l=0.13u   $ as Xn1a
Xp1a u1a ratio2 vdd vdd sg13_lv_pmos w=2u l=0.13u      $ four deep with the clock device
Xp1b u1a l vdd vdd sg13_lv_pmos w=2u l=0.13u           $ as Xp1a
Xp1c u1b d1 u1a vdd sg13_lv_pmos w=2u l=0.13u          $ as Xp1a
Xp1d u1b d0 u1a vdd sg13_lv_pmos w=2u l=0.13u          $ as Xp1a
Xp1e s1 d1b u1b vdd sg13_lv_pmos w=2u l=0.13u          $ as Xp1a
Xp1f s1 d0b u1b vdd sg13_lv_pmos w=2u l=0.13u          $ as Xp1a
Xd1 s1 x1 y1 clk d1 vdd vss pll_counter_tspc

* bit 2, d2 = not (d2b and (d1b or d0b) or d2 and d1 and d0 or l and ratio3)
Xn2a x2 d2b n2a vss sg13_lv_nmos w=0.75u l=0.13u       $ pair in series
Xn2b n2a d1b vss vss sg13_lv_nmos w=0.75u l=0.13u      $ as Xn2a
Xn2c n2a d0b vss vss sg13_lv_nmos w=0.75u l=0.13u      $ as Xn2a
Xn2d x2 d2 n2d vss sg13_lv_nmos w=1u l=0.13u           $ three in series
Xn2e n2d d1 n2e vss sg13_lv_nmos w=1u l=0.13u          $ as Xn2d
Xn2f n2e d0 vss vss sg13_lv_nmos w=1u l=0.13u          $ as Xn2d
Xn2g x2 l n2g vss sg13_lv_nmos w=0.75u l=0.13u         $ pair in series
Xn2h n2g ratio3 vss vss sg13_lv_nmos w=0.75u l=0.13u   $ as Xn2g
Xp2a u2a ratio3 vdd vdd sg13_lv_pmos w=2u l=0.13u      $ up to five deep with the clock device
Xp2b u2a l vdd vdd sg13_lv_pmos w=2u l=0.13u           $ as Xp2a
Xp2c u2b d2 u2a vdd sg13_lv_pmos w=2u l=0.13u          $ as Xp2a
Xp2d u2b d1 u2a vdd sg13_lv_pmos w=2u l=0.13u          $ as Xp2a
Xp2e u2b d0 u2a vdd sg13_lv_pmos w=2u l=0.13u          $ as Xp2a
Xp2f s2 d2b u2b vdd sg13_lv_pmos w=2u l=0.13u          $ as Xp2a
Xp2g u2c d1b u2b vdd sg13_lv_pmos w=2u l=0.13u         $ as Xp2a
Xp2h s2 d0b u2c vdd sg13_lv_pmos w=2u l=0.13u          $ as Xp2a
Xd2 s2 x2 y2 clk d2 vdd vss pll_counter_tspc

* bit 3, d3 = not (d3b and (d2b or d1b or d0b) or l and ratio4)
* A count of 0 comes only after rst or at power-up. Bit 3 then stays 0, so the count goes on at 7, not 15.
Xn3a x3 d3b n3a vss sg13_lv_nmos w=0.75u l=0.13u       $ pair in series
Xn3b n3a d2b vss vss sg13_lv_nmos w=0.75u l=0.13u      $ as Xn3a
Xn3c n3a d1b vss vss sg13_lv_nmos w=0.75u l=0.13u      $ as Xn3a
Xn3d n3a d0b vss vss sg13_lv_nmos w=0.75u l=0.13u      $ as Xn3a
Xn3e x3 l n3e vss sg13_lv_nmos w=0.75u l=0.13u         $ as Xn3a
Xn3f n3e ratio4 vss vss sg13_lv_nmos w=0.75u l=0.13u   $ as Xn3a
Xp3a u3a ratio4 vdd vdd sg13_lv_pmos w=2u l=0.13u      $ up to five deep with the clock device
Xp3b u3a l vdd vdd sg13_lv_pmos w=2u l=0.13u           $ as Xp3a
Xp3c s3 d3b u3a vdd sg13_lv_pmos w=2u l=0.13u          $ as Xp3a
Xp3d u3b d2b u3a vdd sg13_lv_pmos w=2u l=0.13u         $ as Xp3a
Xp3e u3c d1b u3b vdd sg13_lv_pmos w=2u l=0.13u         $ as Xp3a
Xp3f s3 d0b u3c vdd sg13_lv_pmos w=2u l=0.13u          $ as Xp3a
Xd3 s3 x3 y3 clk d3 vdd vss pll_counter_tspc

* inverted count bits
* They are also the hold delay into the next stage. Every input that can pull an x low arrives two stages
* after the clock edge, as in the prescaler's own loop.
Xi0 d0 d0b vdd vss pll_counter_inv
Xi1 d1 d1b vdd vss pll_counter_inv
Xi2 d2 d2b vdd vss pll_counter_inv
Xi3 d3 d3b vdd vss pll_counter_inv

* load flop, lb = not (count is 2) = not (d1b and d0 and d2 and d3)
* lb falls one stage after the clock edge that ends a count of 2, the same edge for every N, and fb follows it.
Xnla xl d1b nla vss sg13_lv_nmos w=1.2u l=0.13u        $ four in series
Xnlb nla d0 nlb vss sg13_lv_nmos w=1.2u l=0.13u        $ as Xnla
Xnlc nlb d2 nlc vss sg13_lv_nmos w=1.2u l=0.13u        $ as Xnla
Xnld nlc d3 vss vss sg13_lv_nmos w=1.2u l=0.13u        $ as Xnla
Xpla sl d1b vdd vdd sg13_lv_pmos w=1u l=0.13u          $ single device before the clock device
Xplb sl d0 vdd vdd sg13_lv_pmos w=1u l=0.13u           $ as Xpla
Xplc sl d2 vdd vdd sg13_lv_pmos w=1u l=0.13u           $ as Xpla
Xpld sl d3 vdd vdd sg13_lv_pmos w=1u l=0.13u           $ as Xpla
Xl sl xl yl clk lb vdd vss pll_counter_tspc wpq=2u wnq=1u    $ lb drives the fb driver, its fall sets the fb edge

* reset
* rst holds only the load flop, so fb stays low while the count runs on, and fb first rises within 14 clocks after
* rst falls. rst pulls yl low, so lb is high in the operating point whatever the clock and can't fall on release.
Xrst yl rst vss vss sg13_lv_nmos w=2u l=0.13u          $ overcomes Xpy of the load flop, 1 um PMOS, while the clock is low

* load, divide-by-3 request and fb driver
* mc is high with l, so the prescaler divides the next period by 3 and an fb period lasts 2P + 1 of its clocks.
Xil lb l vdd vss pll_counter_inv
Xmcn l ratio0 mcb vdd vss pll_counter_nand2
Xmc mcb mc vdd vss pll_counter_inv
Xfb lb fb vdd vss pll_counter_inv wn=1.5u wp=3u    $ drives the detector input and its wire

* wire load, estimated 40 um of Metal2 on the clock net and 30 um on l
Xcclk clk vss cparasitic c=6f
Xcl l vss cparasitic c=4f

.ends pll_counter
