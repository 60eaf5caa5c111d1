* NAND-reset phase-frequency detector with lock window flag

.subckt pll_pfd ref fb rst up upb dn dnb near vdd vss

* phase flop, D tied high
* arm is set while clk is low and cleared by clr, and firedb falls when clk
* rises on an armed flop. Both nodes carry keepers, so every state holds for
* as long as the inputs do. With a weak pull-up on firedb the operating point
* settled halfway round the reset loop with both flops half set, so Xbp is as
* wide as Xip and the firing stack overpowers it.
.subckt pll_pfd_flop clk clr firedb fired vdd vss
Xap1 arm1 clr vdd vdd sg13_lv_pmos w=1u l=0.13u         $ arms only while clr is low
Xap2 arm clk arm1 vdd sg13_lv_pmos w=1u l=0.13u         $ with Xfn1, 3 um of gate on each input
Xan arm clr vss vss sg13_lv_nmos w=1u l=0.13u           $ clears arm quickly against Xkp
Xkp arm firedb vdd vdd sg13_lv_pmos w=0.15u l=0.5u      $ weak keeper, holds arm high while fired
Xkn arm firedb kmid vss sg13_lv_nmos w=0.15u l=0.5u     $ weak keeper, holds arm low after a clear while clk stays high
Xkc kmid clk vss vss sg13_lv_nmos w=0.15u l=0.13u       $ lets go while clk is low, so the keeper never fights the arming

Xfp firedb arm vdd vdd sg13_lv_pmos w=1u l=0.13u        $ lifts firedb once arm is cleared, sets the pulse's falling edge
Xfn1 firedb clk fmid vss sg13_lv_nmos w=2u l=0.13u      $ clk nearest the output, so fmid is already low when clk rises
Xfn2 fmid arm vss vss sg13_lv_nmos w=2u l=0.13u         $ two in series, so twice the inverter's NMOS
Xip fired firedb vdd vdd sg13_lv_pmos w=1u l=0.13u      $ drives the output pair, the keepers and the window NOR
Xin fired firedb vss vss sg13_lv_nmos w=0.5u l=0.13u    $ P/N = 2 as in the drivers
Xbp firedb fired vdd vdd sg13_lv_pmos w=1u l=0.13u      $ holds firedb high while clk is low
Xbn firedb fired vss vss sg13_lv_nmos w=0.15u l=0.5u    $ weak keeper, holds firedb low while clk is low
.ends pll_pfd_flop

* output pair
* The true output goes through two inverters and the complement through a
* pass gate and one inverter, so both edges leave at the same time.
.subckt pll_pfd_drive fired out outb vdd vss wn=1u bwn=1u
Xap ua fired vdd vdd sg13_lv_pmos w=1u l=0.13u          $ P/N = 2 evens the edges, 28/26 ps fall/rise at FO1
Xan ua fired vss vss sg13_lv_nmos w=0.5u l=0.13u        $ minimum length for speed
Xop out ua vdd vdd sg13_lv_pmos w=2u l=0.13u            $ 8 um of pump PMOS gate and the wire, about 14 fF
Xon out ua vss vss sg13_lv_nmos w={wn} l=0.13u          $ P/N = 2 evens the edges into PMOS gates
Xtn fired vdd mid vss sg13_lv_nmos w=0.4u l=0.13u       $ sized so out and outb cross within a few ps
Xtp fired vss mid vdd sg13_lv_pmos w=0.8u l=0.13u       $ P/N = 2 as in the inverters
Xbp outb mid vdd vdd sg13_lv_pmos w=2u l=0.13u          $ as Xop
Xbn outb mid vss vss sg13_lv_nmos w={bwn} l=0.13u       $ as Xon
.ends pll_pfd_drive

* phase flops and outputs
* DN drives NMOS gates, which load its falling edges most, so its pull-downs
* are wider. At 1.15 um and 1.1 um the UP and DN pulses are within 1 ps of
* each other at zero offset at tt.
Xfup ref clr upfb upf vdd vss pll_pfd_flop
Xfdn fb clr dnfb dnf vdd vss pll_pfd_flop
Xdup upf up upb vdd vss pll_pfd_drive
Xddn dnf dn dnb vdd vss pll_pfd_drive wn=1.15u bwn=1.1u

* reset path
Xrp1 rmid upfb vdd vdd sg13_lv_pmos w=2u l=0.13u        $ two in series, so twice the inverter's PMOS
Xrp2 both dnfb rmid vdd sg13_lv_pmos w=2u l=0.13u       $ two in series, so twice the inverter's PMOS
Xrn1 both upfb vss vss sg13_lv_nmos w=0.5u l=0.13u      $ same as the inverter's pull-down
Xrn2 both dnfb vss vss sg13_lv_nmos w=0.5u l=0.13u      $ same as the inverter's pull-down
Xdp bothb both vdd vdd sg13_lv_pmos w=1u l=0.25u       $ long enough for a 308 ps reset pulse at tt
Xdn bothb both vss vss sg13_lv_nmos w=0.5u l=0.25u     $ as Xdp
Xsp rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u          $ minimum size, rst only changes between comparisons
Xsn rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u        $ minimum size, rst only changes between comparisons
Xcpa clr bothb vdd vdd sg13_lv_pmos w=2u l=0.13u        $ drives both flops' clears, the flag's set and the wire
Xcpb clr rstb vdd vdd sg13_lv_pmos w=2u l=0.13u         $ rst holds both flops cleared
Xcna clr bothb cmid vss sg13_lv_nmos w=2u l=0.13u       $ two in series, twice the driver's NMOS
Xcnb cmid rstb vss vss sg13_lv_nmos w=2u l=0.13u        $ two in series, twice the driver's NMOS

* pulse width detector
Xwpa wor upf vdd vdd sg13_lv_pmos w=2u l=0.13u          $ two in series, so twice the inverter's PMOS
Xwpb pulseb dnf wor vdd sg13_lv_pmos w=2u l=0.13u       $ two in series, so twice the inverter's PMOS
Xwna pulseb upf vss vss sg13_lv_nmos w=0.5u l=0.13u     $ same as the inverter's pull-down
Xwnb pulseb dnf vss vss sg13_lv_nmos w=0.5u l=0.13u     $ same as the inverter's pull-down
Xwp wtop pulseb vdd vdd sg13_lv_pmos w=1u l=0.13u       $ on-resistance small next to the resistor
Xwn wramp pulseb vss vss sg13_lv_nmos w=1u l=0.13u      $ empties the ramp within 30 ps at the pulse's end
Xwr wtop wramp vss rppd w=0.5u l=27u                    $ about 14 kohm, sets the 1 ns window with the capacitor
Xwc wramp vss cap_cmim w=8u l=8u                        $ about 96 fF, large next to the inverter's gate
Xwip narrow wramp vdd vdd sg13_lv_pmos w=1u l=0.13u     $ low once a pulse is wider than the window
Xwin narrow wramp vss vss sg13_lv_nmos w=0.5u l=0.13u   $ P/N = 2

* lock window flag
* A reset pulse sets near unless the window has run out, and a pulse wider
* than the window clears it, so near is high after each comparison whose
* pulses were both under about 1 ns and the controller samples it on ref.
Xls nearb clr lmid vss sg13_lv_nmos w=1u l=0.13u        $ sets near within the shortest reset pulse
Xln lmid narrow vss vss sg13_lv_nmos w=1u l=0.13u       $ blocks the set once the window has run out
Xlc nearb narrow vdd vdd sg13_lv_pmos w=1u l=0.13u      $ clears near, never against Xls because narrow gates both
Xkp nearb near vdd vdd sg13_lv_pmos w=0.15u l=0.5u      $ weak keeper
Xkn nearb near vss vss sg13_lv_nmos w=0.15u l=0.5u      $ weak keeper
Xop near nearb vdd vdd sg13_lv_pmos w=2u l=0.13u        $ drives the controller's wire
Xon near nearb vss vss sg13_lv_nmos w=1u l=0.13u        $ P/N = 2

* wire load, estimated 30 um of Metal2 for the reset net
Xcrst clr vss cparasitic c=4f

.ends pll_pfd
