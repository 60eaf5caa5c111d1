* detector-like cell for the fb load copy, with a nested gate and a size override

.subckt toy_inv a y vdd vss wn=0.5u wp=1u
Xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
Xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends toy_inv

.subckt toy_flop d clk q vdd vss
Xclkb clk clkb vdd vss toy_inv wn=0.3u wp=0.6u
Xq d q vdd vss toy_inv
.ends toy_flop

.subckt toy_pfd ref fb up vdd vss
Xfr vdd ref qr vdd vss toy_flop
Xff vdd fb qf vdd vss toy_flop
Xdummy vss fb dq vdd vss toy_flop
Xbuf fb fbb vdd vss toy_inv wp=2u
Xcap qf vss cparasitic c=2f
.ends toy_pfd

.subckt toy_tg a y gn gp vdd vss
Xn a gn y vss sg13_lv_nmos w=0.5u l=0.13u
Xp a gp y vdd sg13_lv_pmos w=1u l=0.13u
.ends toy_tg

* fb into a pass gate's channel
.subckt toy_pass ref fb up vdd vss
Xt fb up vdd vss vdd vss toy_tg
.ends toy_pass

* fb onto a wire capacitor
.subckt toy_wire ref fb up vdd vss
Xw fb vss cparasitic c=5f
.ends toy_wire

* fb on the lower device of a stack
.subckt toy_stack ref fb up vdd vss
Xpa up ref vdd vdd sg13_lv_pmos w=1u l=0.13u
Xpb up fb vdd vdd sg13_lv_pmos w=1u l=0.13u
Xna up ref mid vss sg13_lv_nmos w=1u l=0.13u
Xnb mid fb vss vss sg13_lv_nmos w=1u l=0.13u
.ends toy_stack

* a size that is an expression
.subckt toy_expression ref fb up vdd vss
Xb fb up vdd vss toy_inv wp={2*wn}
.ends toy_expression
