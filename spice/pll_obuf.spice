* Ring-to-CMOS output buffer with a glitch-free fabric clock gate
.subckt pll_obuf inp inn out_en en clk_out clk_loc vdd vss

* power-down control
Xm37 en_n en vdd vdd sg13_lv_pmos w=0.75u l=0.13u       $ minimum logic pair, P/N 1.5
Xm38 en_n en vss vss sg13_lv_nmos w=0.5u l=0.13u        $ minimum logic pair

* bias reference
Xm39 rtop en_n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4  $ bias switch, wide so its drop moves the 50 uA by under 1 %
Xrb rtop nbias vss rhigh w=0.5e-6 l=4.5e-6              $ about 13 kohm sets 50 uA with the diode below
Xm40 nbias en_n vss vss sg13_lv_nmos w=0.5u l=0.13u     $ holds the reference and the tail off while en is low
Xmb nbias nbias vss vss sg13_lv_nmos w=2u l=0.5u        $ L = 0.5 um for the 8x tail copy, gm/ID = 6.5 at 25 uA/um, tools/gmid table

* input pair
Xmt tail nbias vss vss sg13_lv_nmos w=16u l=0.5u ng=8   $ 8x the reference, about 330 uA at tt with the tail node near 0.22 V
Xm1 dl inp tail vss sg13_lv_nmos w=4u l=0.26u ng=2      $ 8x the area of 1u/0.13u, 12 fF a side, more would slow the ring at ss
Xm2 dr inn tail vss sg13_lv_nmos w=4u l=0.26u ng=2      $ same as Xm1
Xm3 dl dl vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4       $ L = 0.26 um halves the length mismatch, dl near 0.57 V
Xm4 dr dr vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4       $ same as Xm3

* complementary outputs
Xm5 nl dl vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4       $ 1:1 copy of the left current
Xm6 o1 dr vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4       $ 1:1 copy of the right current
Xm7 nl nl vss vss sg13_lv_nmos w=8u l=0.26u ng=4        $ turns the left copy around, long for matching
Xm8 o1 nl vss vss sg13_lv_nmos w=8u l=0.26u ng=4        $ same as Xm7
Xm9 nr dr vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4       $ mirror image of Xm5
Xm10 o2 dl vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4      $ mirror image of Xm6
Xm11 nr nr vss vss sg13_lv_nmos w=8u l=0.26u ng=4       $ mirror image of Xm7
Xm12 o2 nr vss vss sg13_lv_nmos w=8u l=0.26u ng=4       $ mirror image of Xm8

* Park o1 low and o2 high while en is low, which holds clk_loc low and ck high. With the tail off both would
* float and leave the inverters below between the rails. ck high keeps the flops' masters open onto their inputs.
Xm41 o1 en_n vss vss sg13_lv_nmos w=0.3u l=0.13u        $ only has to beat leakage
Xm42 o2 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u          $ only has to beat leakage

* first inverters
Xm13 i1 o1 vdd vdd sg13_lv_pmos w=2.2u l=0.13u          $ small, so o1 sees about 3 fF
Xm14 i1 o1 vss vss sg13_lv_nmos w=1.5u l=0.13u          $ trip point below VDD/2, which centres the duty cycle at 600 MHz
Xm15 i2 o2 vdd vdd sg13_lv_pmos w=2.2u l=0.13u          $ same as Xm13
Xm16 i2 o2 vss vss sg13_lv_nmos w=1.5u l=0.13u          $ same as Xm14

* cross-coupled pair
Xm17 i2 i1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u          $ a third of the driver, pulls i1 and i2 into antiphase
Xm18 i2 i1 vss vss sg13_lv_nmos w=0.35u l=0.13u         $ same ratio
Xm19 i1 i2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u          $ same as Xm17
Xm20 i1 i2 vss vss sg13_lv_nmos w=0.35u l=0.13u         $ same as Xm18

* local clock
Xm21 clk_loc i1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2  $ 20 fF of prescaler and monitor in 40 ps
Xm22 clk_loc i1 vss vss sg13_lv_nmos w=2u l=0.13u       $ P/N 1.5

* gate clock
Xm23 ck i2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2       $ same load as clk_loc, so the two sides match
Xm24 ck i2 vss vss sg13_lv_nmos w=2u l=0.13u            $ P/N 1.5

* out_en synchroniser, clocked on the falling edge of ck
Xm25 ckn ck vdd vdd sg13_lv_pmos w=1.5u l=0.13u         $ local inverse of ck for the flops
Xm26 ckn ck vss vss sg13_lv_nmos w=1u l=0.13u           $ P/N 1.5
Xff1 out_en ckn sync1 en vdd vss pll_obuf_dff
Xff2 sync1 ckn gate en vdd vss pll_obuf_dff

* clock gate
Xm27 gn ck vdd vdd sg13_lv_pmos w=2.2u l=0.13u          $ NAND2, parallel pull-up at inverter strength
Xm28 gn gate vdd vdd sg13_lv_pmos w=2.2u l=0.13u        $ same as Xm27
Xm29 gn ck gs vss sg13_lv_nmos w=2u l=0.13u             $ series pair at twice the inverter width
Xm30 gs gate vss vss sg13_lv_nmos w=2u l=0.13u          $ same as Xm29

* fabric driver, fan-out of about 5 a stage into 1 pF
Xm31 d1 gn vdd vdd sg13_lv_pmos w=7u l=0.13u ng=4       $ stage 1
Xm32 d1 gn vss vss sg13_lv_nmos w=4u l=0.13u ng=2       $ P/N 1.5
Xm33 d2 d1 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12     $ stage 2
Xm34 d2 d1 vss vss sg13_lv_nmos w=16u l=0.13u ng=8      $ P/N 1.5
Xm35 clk_out d2 vdd vdd sg13_lv_pmos w=96u l=0.13u ng=48 $ 1 pF edges under 100 ps at tt
Xm36 clk_out d2 vss vss sg13_lv_nmos w=64u l=0.13u ng=32 $ P/N 1.5

* wire load, estimated 60 um of Metal2 from the driver to the pin
Xc1 clk_out vss cparasitic c=9f

.ends pll_obuf

* Static master-slave flop for the synchroniser, so its state survives a stopped ring
.subckt pll_obuf_dff d ck q en vdd vss

* clock phases
Xm1 ckb ck vdd vdd sg13_lv_pmos w=0.75u l=0.13u         $ minimum logic pair, P/N 1.5
Xm2 ckb ck vss vss sg13_lv_nmos w=0.5u l=0.13u          $ minimum logic pair
Xm3 ckd ckb vdd vdd sg13_lv_pmos w=0.75u l=0.13u        $ minimum logic pair, P/N 1.5
Xm4 ckd ckb vss vss sg13_lv_nmos w=0.5u l=0.13u         $ minimum logic pair

* master, open while ck is low
Xm5 d ckb m vss sg13_lv_nmos w=0.5u l=0.13u             $ transmission gate, minimum
Xm6 d ckd m vdd sg13_lv_pmos w=0.5u l=0.13u             $ transmission gate, minimum
Xm7 mb m vdd vdd sg13_lv_pmos w=0.75u l=0.13u           $ minimum logic pair, P/N 1.5
Xm8 mb m vss vss sg13_lv_nmos w=0.5u l=0.13u            $ minimum logic pair
Xm9 mf mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u           $ weak keeper, the gate overrides it
Xm10 mf mb vss vss sg13_lv_nmos w=0.3u l=0.13u          $ weak keeper
Xm11 mf ckd m vss sg13_lv_nmos w=0.3u l=0.13u           $ keeper switch, minimum
Xm12 mf ckb m vdd sg13_lv_pmos w=0.3u l=0.13u           $ keeper switch, minimum

* slave, open while ck is high
Xm13 mb ckd s vss sg13_lv_nmos w=0.5u l=0.13u           $ transmission gate, minimum
Xm14 mb ckb s vdd sg13_lv_pmos w=0.5u l=0.13u           $ transmission gate, minimum
Xm15 q s vdd vdd sg13_lv_pmos w=0.75u l=0.13u           $ minimum logic pair, P/N 1.5
Xm16 q s vss vss sg13_lv_nmos w=0.5u l=0.13u            $ minimum logic pair
Xm17 sf q vdd vdd sg13_lv_pmos w=0.3u l=0.13u           $ weak keeper
Xm18 sf q vss vss sg13_lv_nmos w=0.3u l=0.13u           $ weak keeper
Xm19 sf ckb s vss sg13_lv_nmos w=0.3u l=0.13u           $ keeper switch, minimum
Xm20 sf ckd s vdd sg13_lv_pmos w=0.3u l=0.13u           $ keeper switch, minimum

* asynchronous clear
* Only the slave is cleared. While en is low the buffer parks ck low here, so the master is open and follows d,
* which is low in the controller's order, and the first flop's cleared output keeps the second one's d low.
Xm21 s en vdd vdd sg13_lv_pmos w=1u l=0.13u             $ pulls s high against the keeper, so q is low

.ends pll_obuf_dff
