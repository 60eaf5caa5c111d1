* Programmable counter after the prescaler
*
* A 4-bit down-counter runs P = ratio4..ratio1 states per fb period, setting
* the fb flop for one clock at a count of 1 and reloading P on the next clock.
* fb is that flop's buffered output, so its rising edge (the one the detector
* uses) follows a clk edge by the same delay for every N. When ratio0 is high,
* mc is raised for that same clock, and the prescaler divides the next period
* by 3 to make 2P + 1 input clocks.

.subckt pll_counter clk ratio4 ratio3 ratio2 ratio1 ratio0 rst mc fb vdd vss

* gates
.subckt pll_counter_inv a y vdd vss wn=0.5u wp=1u
Xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u    $ P/N = 2 evens the edges, 28/26 ps fall/rise at FO1
Xn y a vss vss sg13_lv_nmos w={wn} l=0.13u    $ minimum length for speed
.ends pll_counter_inv

.subckt pll_counter_nand2 a b y vdd vss
Xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u     $ same as the inverter's pull-up
Xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u     $ same as the inverter's pull-up
Xna y a mid vss sg13_lv_nmos w=1u l=0.13u     $ two in series, so twice the inverter's NMOS
Xnb mid b vss vss sg13_lv_nmos w=1u l=0.13u   $ two in series, so twice the inverter's NMOS
.ends pll_counter_nand2

.subckt pll_counter_nor2 a b y vdd vss
Xpa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u   $ two in series, so twice the inverter's PMOS
Xpb y b mid vdd sg13_lv_pmos w=2u l=0.13u     $ two in series, so twice the inverter's PMOS
Xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u   $ same as the inverter's pull-down
Xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u   $ same as the inverter's pull-down
.ends pll_counter_nor2

.subckt pll_counter_tg a y gn gp vdd vss
Xn a gn y vss sg13_lv_nmos w=0.5u l=0.13u     $ minimum useful pass gate, it drives one gate
Xp a gp y vdd sg13_lv_pmos w=1u l=0.13u       $ P/N = 2 as in the inverters
.ends pll_counter_tg

* inverting multiplexer, y = not (s ? in1 : in0)
.subckt pll_counter_muxi s sb in0 in1 y vdd vss
X0 in0 m sb s vdd vss pll_counter_tg
X1 in1 m s sb vdd vss pll_counter_tg
Xout m y vdd vss pll_counter_inv
.ends pll_counter_muxi

* static master-slave flop, asynchronous reset
.subckt pll_counter_dff d clk rst q qb vdd vss
Xclkb clk clkb vdd vss pll_counter_inv
Xclki clkb clki vdd vss pll_counter_inv
Xrstb rst rstb vdd vss pll_counter_inv

Xmaster d m clkb clki vdd vss pll_counter_tg
Xmnand m rstb mb vdd vss pll_counter_nand2
Xmback mb mf vdd vss pll_counter_inv wn=0.3u wp=0.6u    $ weak keeper, the input gate overrides it
Xmhold mf m clki clkb vdd vss pll_counter_tg

Xslave mb s clki clkb vdd vss pll_counter_tg
Xsnor s rst q vdd vss pll_counter_nor2
Xsback q qb vdd vss pll_counter_inv
Xshold qb s clkb clki vdd vss pll_counter_tg
.ends pll_counter_dff

* count and fb flops
Xc0 d0 clk rst c0 c0b vdd vss pll_counter_dff
Xc1 d1 clk rst c1 c1b vdd vss pll_counter_dff
Xc2 d2 clk rst c2 c2b vdd vss pll_counter_dff
Xc3 d3 clk rst c3 c3b vdd vss pll_counter_dff
Xf dfb clk rst fbq fbqb vdd vss pll_counter_dff

* borrow chain
Xz1 c1 c0 z1 vdd vss pll_counter_nor2
Xz1b z1 z1b vdd vss pll_counter_inv
Xz2 c2 z1b z2 vdd vss pll_counter_nor2
Xz2b z2 z2b vdd vss pll_counter_inv

* count less one, inverted
Xdec1 c0 c0b c1b c1 dec1b vdd vss pll_counter_muxi
Xdec2 z1 z1b c2 c2b dec2b vdd vss pll_counter_muxi
Xdec3 z2 z2b c3 c3b dec3b vdd vss pll_counter_muxi

* load on fb
Xsb fbq selb vdd vss pll_counter_inv
Xs selb sel vdd vss pll_counter_inv wn=1u wp=2u    $ drives eight pass gates
Xp1 ratio1 p1b vdd vss pll_counter_inv
Xp2 ratio2 p2b vdd vss pll_counter_inv
Xp3 ratio3 p3b vdd vss pll_counter_inv
Xp4 ratio4 p4b vdd vss pll_counter_inv
Xd0 sel selb c0 p1b d0 vdd vss pll_counter_muxi
Xd1 sel selb dec1b p2b d1 vdd vss pll_counter_muxi
Xd2 sel selb dec2b p3b d2 vdd vss pll_counter_muxi
Xd3 sel selb dec3b p4b d3 vdd vss pll_counter_muxi

* count of 2 sets fb next
Xe1 c3 c2 e1 vdd vss pll_counter_nor2
Xe2 c0 c1b e2 vdd vss pll_counter_nor2
Xe e1 e2 dfbb vdd vss pll_counter_nand2
Xeb dfbb dfb vdd vss pll_counter_inv

* divide-by-3 request
Xmcn fbq ratio0 mcb vdd vss pll_counter_nand2
Xmc mcb mc vdd vss pll_counter_inv

* fb driver
Xfb1 fbq fb1 vdd vss pll_counter_inv
Xfb2 fb1 fb vdd vss pll_counter_inv wn=1.5u wp=3u    $ drives the detector input and its wire

* wire load, estimated 30 um of Metal2 on the select and clock nets
Xcsel sel vss cparasitic c=4f
Xcclk clk vss cparasitic c=4f

.ends pll_counter
