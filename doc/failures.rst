Design failures
===============

Each entry is a design that did not work when it was first simulated, with its cause and the fix.

Pump current 2 pi too small
---------------------------

The first behavioural loop (every block a stand-in, N = 24, tt) rang for the whole 100-cycle run and settled to
nothing better than 250 ps. The plan sized Icp at 2.5 uA from wn^2 = Icp Kvco / (N C1) with Kvco in rad/s/V,
which leaves out the 2 pi of the phase detector's gain (Icp / 2 pi per radian). With 2.5 uA the loop had
fn of about 0.2 MHz and a damping factor of about 0.4. Icp is now about 15 uA at 600 MHz, which gives the planned
fn = 0.5 MHz and damping of about 1.05 with R, C1 and G unchanged. The same stand-in loop then locked in under 80
cycles.

Pump sinks lost their current over the window
---------------------------------------------

A single long NMOS sink (L = 2 um) moved its current by 20 % between vc = 0.30 and 0.85 V, because of DIBL. The
sinks and sources now have wide-swing cascodes at L = 1 um, and both pumps stay within 1.4 % over the window.

Pump stack out of headroom at 15 uA
-----------------------------------

Moving Icp from 2.5 to 15 uA with the first-pass devices left the DN stack with no headroom at vc = 0.30 V. The
unit devices were resized to about 1 uA/um or less, with 0.8 um NMOS and 1.6 um PMOS switches. Wider switches
(2.4 to 4.8 um), tried first, raised the charge per update to 0.5 to 2.5 fC and were dropped. The drawn pumps later
took 1.2 and 2.4 um switches for the hot crossings (see below).

Dump amplifiers too weak
------------------------

A five-transistor follower as the dump amplifier has a gain near 20 with sg13_lv devices, so the dump node sat
up to 12 mV from vc at the window ends and each update left 0.15 to 0.7 fC. A complementary folded cascode on the
pump's own cascode gates brought the offset under 1 mV at tt. It then rang for about 20 ns after a long update,
which 0.3 pF on each dump node cured.

Preset too slow at the slow corner
----------------------------------

vc took 1356 ns to settle after a preset change at ss, against the controller's wait of 1280 ns, because C1
charged through MR (3.6 kOhm at ss) and MR cuts off on large down steps. The ladder is now 1.2 kOhm with larger
switches, and a 0.40 VDD tap holds vx while the preset is on, so C1 no longer settles through MR. The worst case
is now 370 ns at ss.

Band steps too small
--------------------

With leg counts in the ratio of the planned band steps, the bands came out only 1.22 to 1.29 times apart, because
every leg switched on adds its own gate and channel capacitance. A fixed 75 fF capacitor on every stage node and
legs of 9, 14, 21 and 34 units restored steps near 1.35.

V-V converter clamp and level shift
-----------------------------------

A cascode current limit in the converter ate the headroom under vctrl, so its output sat at the limit over the
whole window. The clamp is now the saturating tail of the converter's upper pair. The PMOS follower that the plan
puts ahead of the converter's NMOS runs out of headroom above vc = 0.6 V, so it drives only the lower path and a
degenerated NMOS pair takes the top of the window.

Ring started in the wrong mode
------------------------------

A perfectly balanced ring sat at its balanced point for about 20 ns, and then ran a few cycles at twice its
frequency before it settled. A 10 fF imbalance on stage 1 starts it, the tuning measurement takes the frequency
from the last four periods only and refuses a run whose last periods still differ, and the loop runs start the
ring from a snapshot of its running nodes.

Ring enable kicked vctrl
------------------------

Raising en pushed vctrl to 1.29 V, because the load source nodes floated low while the ring was off. The load
switches now follow the band bits only, so a disabled ring floats up to VDD.

I_R did not follow the square law
---------------------------------

With the resistor mirror weighted in proportion to each band's beta, I_R spread about 3x over the bands, because
this ring draws nearly the same I_T at a given frequency in every band, and I_T grows as f^1.3, not f^2. The band
weights are now fitted at each band's middle ratio (19, 22, 25 and 27). I_R still drifts by up to 29 % within a
band (55 uA at N = 12 in band 1 at tt), which the damping spread will show once the model exists.

Divider never left reset in its bench
-------------------------------------

The counter and divider benches drove rst from an inverter whose input stepped high at 0 ns, so rst stayed high
and fb never rose. The source now steps so that rst is high for the first 2 ns only.

Reset pulse too long, complementary outputs skewed
--------------------------------------------------

A seven-inverter reset chain gave a 400 ps reset pulse at tt, and a 0.5/1 um pass gate left upb 9 to 12 ps ahead
of up. Three inverters (292 ps at tt, 213 ps at ff) and a 0.4/0.8 um pass gate bring the skew under 3 ps at tt.

Monitor drew current in reset
-----------------------------

The monitor drew 198 uA while held in reset, because the PMOS pair of its start edge-detect NOR was wired in
parallel. It is a series stack now, and the reset current is 8.5 nA. Its reset flop also came out of reset with
q = 1 when reset fell while the clock was high, because the master latch was reset through a NOR. The master now
uses a NAND with the inverted reset.

Buffer duty cycle
-----------------

clk_out first ran at 51.6 % duty, because the first inverters switched below mid-rail and the NAND's pull-up was
weak. First inverters at P/N 2.2, a 2.2 um NAND PMOS and a 7 um first driver PMOS give 49.6 to 49.9 % at all three
corners.

Loop run started with the reference ahead of fb
-----------------------------------------------

The first short transistor run put the first reference edge 0.5 ns after the expected first fb edge, but the
counter leaves reset at zero and counts down through 15, so fb first rose 29 clock cycles after the reset. The
PFD saw 40 ns of UP before the first fb edge and pushed vc 0.12 V away from lock. A fixed estimate of that first
edge then missed by 1 to 10 ns across corners, because the ring's first cycles after its snapshot differ. The
transistor run now starts with a short run that holds the reference and finds the first fb edge, which the same
start reproduces, and places the reference from it.

Loop operating point failed at the fast corner
----------------------------------------------

At ff (1.26 V, -40 C) the transistor loop run found no operating point with vc and vx held by .ic: gmin and source
stepping both failed, and the transient start stopped on a time step too small. The bias testbench had met the same
at ss and -40 C. The loop decks now set rshunt = 1e12, which puts 1 TOhm from every node to ground (under 1.3 pA,
a millionth of the pump current), and the operating point converges at every corner.

Whole transistor loop too slow for CI
-------------------------------------

The whole transistor deck held 1665 transistors (788 of them in the monitor) and took 52 ms a time point on this
machine under load, so 120 reference cycles at N = 24 (about 150,000 time points) would take about two hours of
CPU. Both loop benches therefore use the two-run form: a settling run with the oscillator and dividers fitted in
the phase domain, and ten transistor cycles started in lock.

V-V converter gain fell at the top of the window
------------------------------------------------

The converter's upper path was an NMOS pair with one gate at vc and its drain on vctrl. Once vc passed vctrl plus a
threshold, about 0.65 V at tt, that device entered triode and the path's gain fell, so the two paths handed over
with a kink near the N = 24 lock point (local gain 0.15 to 0.41, band 3 slope 0.81 then 1.17 GHz/V). Degeneration
did not help. The upper path is now driven from an NMOS follower about 0.25 V below vc, which keeps its device
saturated up to VDD - 0.35 V, and the largest over the smallest local gain is 1.22 at tt.

Large converter devices made a slow pole
----------------------------------------

The first resizing for flicker noise used long, wide followers at a few uA and a 288 um2 output diode, and the
converter's bandwidth from vc to vctrl with the ring loaded fell to 6 to 18 MHz, where the loop would see its phase
lag. Followers in moderate inversion and a 96 um2 diode restored 23 to 51 MHz.

Ring operating point was expensive
----------------------------------

Every tuning deck spent several seconds in gmin stepping after plain Newton failed on the ring's operating point.
Setting gminsteps=0 sends ngspice straight to source stepping, which converges in under a second.

Latch check missed loops
------------------------

The logic bench first counted only latch cells after synthesis. An always_comb block that misses an assignment came
out of read_slang as a multiplexer feeding its own input, which Yosys reports only as a logic loop, not as a latch
cell. The bench now adds the loops found by Yosys's scc pass to the latch count, and a copy of the RTL with one case
arm removed reads 8.

Icarus refused conditionals between enum values
-----------------------------------------------

The first Icarus compile of pll_seq stopped at a conditional expression whose operands were enum values, which
Verilator and Yosys had accepted. Those assignments are now written as if/else, and a case select that drew a
"sorry" from Icarus moved to continuous assigns. The logic bench fails on any remark from iverilog.

Charge kicks did not settle with the converter on vctrl
-------------------------------------------------------

The first ISF transient kicked the ring every two cycles with the converter driving vctrl. Each kick moved vctrl
by about 1.4 uV, and the phase kept creeping for about ten cycles, 30 % of the step, which left 100 fs of residual
in the fit. The ISF deck now holds vctrl and vbn at the converter's operating point. The converter's own noise has
its own deck.

ISF mean lost in the period fit
-------------------------------

Fitting the ring's period together with one phase step for each kick let the mean step, which sets the flicker
upconversion, trade against the period, and it read +414, -359 or -1440 fs depending on the drift model. The period
now comes from an unkicked lead-in, the kicks alternate in sign, and the phase is read at the centre of each pair of
crossings.

Kick phases left a gap
----------------------

The kicks were spaced from the period of the 50-steps-a-cycle tuning, which reads the ring 0.3 % fast against 200
steps, so they covered only 86 % of the cycle. A short run without kicks now measures the period first.

Bias cells in one DC deck
-------------------------

A DC sweep of 52 pll_bias instances against vbn in one deck ran for minutes, because Newton needed about 250
iterations a point with eight instances in one matrix against about 22 for one. The bias cell is now characterised
one (ratio, band) at a time, only in the bands the model uses.

Tuning ring started from another band's snapshot
------------------------------------------------

Band 3 at the lowest vctrl, started from band 1's snapshot, settled through an underdamped replica-bias mode over
more than ten cycles and failed the frequency check at tt. Band 1 now runs first at every level, and the other
bands start from band 1 at the same vctrl, where vbn is nearly the same.

Bandwidth read at -3.000 dB
---------------------------

The model's -3 dB bandwidth missed the hand formula for a second-order loop by 0.17 %, because the threshold was
-3.000 dB and not 1/sqrt(2). It is corrected.

Odd ratios divided by N - 1 at their own frequency
--------------------------------------------------

At N = 13 and tt, converter, ring, buffer and divider at 325 MHz held 12 clocks in every fb period, while the divider
bench had counted 13 with an ideal 1.1 GHz clock. In the prescaler's TSPC flops the clock PMOS sat at the supply end
of the NOR stack. When q2 fell with the clock high, the stack's stored charge lifted the floating first-stage node to
0.58 V, and over the long high phase at 325 MHz the second stage discharged and q1 flipped, so the divide-by-3 cycle
became a divide-by-2. The clock device now sits next to the output node of the stack, which isolates it while the
clock is high, and the prescaler bench has a divide-by-3 case at 300 MHz.

Divider bench preset lost at the first step
-------------------------------------------

The divider bench started the counter near the end of its count with .ic on the flop outputs only. Each flop went
back to its latches' state at the first step, so at N = 23 the first fb edge came after 30 clocks and only three
periods were left to count. Every latch node of every flop is now set.

Divider bench operating point failed at ss and -40 C
----------------------------------------------------

With the latches preset, gmin stepping, source stepping and the transient operating point all failed. rshunt = 1e12
(about 1 pA a node), as in the loop decks, made it converge.

Detector started from its operating point
-----------------------------------------

At ff the DC operating point left the detector's DN flop set, and CP2 pulled vc down by about 8 mV/ns until the
first edges arrived, so the ten-cycle transistor run drifted by 4 to 5 ns. Nothing cleared the flops' power-up
state. The rst input now forces both clears through a NAND2 in the reset chain, the loop decks hold it until just
after a falling reference edge, and the detector deck shows a clean release and a correct first comparison from
either held state.

Pumps gave charge of the wrong sign after enable
------------------------------------------------

With the detector's reset and cp_en released together, vc dipped by 14 to 46 mV while fb was late and the offset
grew from 0.62 to 2.1 ns (N = 12, tt). A run of pll_cp alone showed net charge of the wrong sign for about three
updates after cp_en rose, settling within 6 updates at tt, 4 at ff and 8 at ss, because the mirror gates restart
from the rails through the power-down clamps. The sequencer now turns the pumps on in CAL_SETTLE and releases the
detector only after twelve reference cycles of them, and the loop decks enable the pumps before the release.

Fitted table 0.4 % off at 600 MHz
---------------------------------

The transistor ring ran at 597.3 MHz where the settling run's table said 600.0 MHz (N = 24, tt), before any update,
because the chord across tuning points 60 mV apart lies above the curve. One more ring now runs at the estimated
lock point (for 80 ns at first, now 40 ns, whose last 20 ns read within 0.002 % of the 80 ns run at both N and
every corner), and the fit error is under 0.03 %.

Tuning runs read the ring slow
------------------------------

A ring started from a snapshot creeps by about 0.25 % over its first 50 ns, and the short tuning runs measure it
within about 10 ns, so the fit error read +0.14 % at N = 24 and tt. The settled point above fixes the lock point.

Sign test read the ripple
-------------------------

At N = 24 and tt the mean offset was +75 ps while vc's change read -1.21 mV, because vc was averaged over the last
update's ripple of about 1 mV, more than ten updates' net charge. Together with a starting step of only 0.2 ns this
explains the earlier wrong sign at ss. vc is now sampled 1 ns ahead of reference edges, and the run starts 0.75 ns
late.

Tuning retries at 125 C reran whole decks
-----------------------------------------

Rings at 125 C ran more than 10 % faster than their 27 C estimate and tripped the coarse-step check, and each retry
reran the whole deck from its first snapshot with four more cycles, so the model bench's tuning took 683 CPU
seconds at tt. Each ring's estimate is now scaled by its still supply current, and only a ring that has not settled
goes on, from its own last edge.

Four still rings in one DC deck took 150 s
------------------------------------------

Newton went through gmin and then source stepping at every temperature with four rings in one matrix. One ring now
takes the bands in turn through kit inverters, with source stepping first, at about 4 s a temperature.

Twenty kicks misread the ISF
----------------------------

With 20 charge kicks the fit of eight harmonics of the impulse sensitivity had almost no redundancy, and the ring's
sharp ISF aliased into it: the fit left a 14 % residual and the mean came out 7.8e11 against 4.8e11 with 24 kicks.
The noise sources keep 24 kicks.

One pump-current weight could not hold the bandwidth
----------------------------------------------------

The model put the bandwidth spread over N = 12 to 24 at 32, 50 and 28 % at tt, ss and ff against the 20 % row,
because the ring's Kvco rises about 1.3 times from one band to the next while its tail current at a given frequency
is nearly the same in every band, and the tail current grows only about as f^1.3 within a band. Band weights on
Icp alone reached 29.8 % at ss and ff, because band 0 covers N = 12 to 18 at ff and Icp Kvco / N falls 1.5 times
across it. Icp now has band legs and ratio legs, and the model reads 10.8, 14.5 and 12.2 %.

Damping rose with N inside every band
-------------------------------------

With Icp weighted by band and by the ratio's bits, the model gave damping spreads of 14.6, 16.6 and 23.5 % over
N = 12 to 24 at tt, ss and ff, over the 20 % row at ff. Within each band the damping climbed about 3 % a step of N.
The ratio legs added about 0.6 units of Icp a step of N, sized to hold Icp Kvco / N flat for the bandwidth, but with
I_R following I_T / N^2 the damping goes as the square root of the units times Kvco over the resistor mirror's
weight, with no N in it, so every ratio unit raised the damping directly. The weight moved into the band legs (27,
22, 20 and 15 units) and the ratio legs keep about 0.2 units a step (3, 2, 1, 0, 0). The model bench gave 8.6, 6.2
and 9.3 % with the replica amplifier of that time, and the CI run with the present cells gives 8.3, 5.1 and 15.0 %.

Icp from vbn peaked at 250 MHz with long output units
-----------------------------------------------------

The first cut of the weighted Icp legs voided the bias bench's pole measurement, because the transfer from vbn to
Icp rose to 5.7 times its DC value near 250 MHz. The 600 um2 of long unit gates coupled pump_gate into the summing
node, where their transconductance at 0.5 uA a unit is small. A 2.4 pF cap_cmim on the summing node gives a plain
roll-off at 84 to 149 MHz over the corners.

Large output diode slowed the converter again
---------------------------------------------

With the converter at three times its current and an 1150 um2 output diode, the bandwidth from vc to vctrl with the
ring loaded fell to 17.7 MHz at ss, below the 23 MHz that the loop's phase budget allows, because the diode's gate
area grew faster than its transconductance. The diode is now 900 um2 at four times the original current, which
gives 26.4 MHz at ss and keeps most of the flicker saving.

Wider replica amplifier cut the replica loop's margin
-----------------------------------------------------

The first scaled replica had four half-stages, an amplifier eight times as wide at four times the current and
2.5 pF on vbn, and showed 52 degrees of phase margin in band 0 at ff against 61 before, because the ring's tails on
vbn did not scale and the amplifier's transconductance outgrew vbn's capacitance. The amplifier now scales with the
replica, vbn carries 3.4 pF, and the worst margin is 56.5 degrees.

Converter gain sagged at the top of the window
----------------------------------------------

After the first repair the local gain still fell by about a fifth from the middle to the top of the window (gain
ratio 1.23, 1.36 and 1.36), because the low path's NMOS entered triode there while the output diode's conductance
rose by 45 % over the window. A 52 uA standing current raises the diode's conductance where it is lowest, and more
degeneration in the low path softens the handover. The ratio is now 1.09, 1.16 and 1.26.

Longer level-shift follower moved the low path
----------------------------------------------

Lengthening the level-shift follower to 2 um for its flicker noise raised the shift, and the converter's mean gain
fell from 0.29 to 0.24 at tt. It was reverted.

clk_loc read high after a start without an operating point
----------------------------------------------------------

When the divider bench's case decks started without an operating point, clk_loc's first edge came 0.23 clock after
the start while the buffer's bias settled, and the clock frequency averaged over every edge read 1122.6 MHz for a
1111.3 MHz source at tt. The counts were right, because they are timed from fb edges. The frequency is now taken
between the first and last counted fb edges.

Divide-by-3 lost at ff and 325 MHz from a hold race in the prescaler
--------------------------------------------------------------------

At N = 13, ff and 325 MHz the divider bench counted one fb period of 12 clocks. At the edge that sets q2, q1 falls
one stage after the clock, and through Xq1b it pulled the second flop's first-stage node low only 60 ps after that
flop's second stage had fallen. With the bench's 123 ps steps the second stage stopped at 0.67 V and q2 at 0.15 V,
so the divide-by-3 cycle became a divide-by-2. The second flop now takes q1 through its own minimum inverter, which
gives 80 ps at ff, and the prescaler deck prints this margin as ``hold_margin_ps`` for its slow divide-by-3 case.

Replica amplifier in triode when hot
------------------------------------

At ff and 125 C band 0's low-tap frequency was 305 MHz against 253 MHz at -40 C, and calibration found no band for
N = 12. The replica amplifier's vctrl-side device had its drain on vbn, 0.30 V below vctrl at the bottom of the
window, and at 65 mV of Vds against 250 mV of Vdsat it was in triode. The loop's gain collapsed, rep sat 90 mV below
vctrl, and the replica drew 746 uA against 546 uA with the loop held. Both input drains now sit on PMOS diodes and
reach vbn through mirrors, rep stays within 4 mV of vctrl, and band 0's low tap is 282 MHz at ff and 125 C.

Replica amplifier tail fed from vbn stopped the cold operating point
--------------------------------------------------------------------

With the first symmetric amplifier, source stepping failed with NaN in several operating points at -40 C, and the
ring's tuning decks at ff and tt sat in a transient operating point for over four minutes. The tail, fed from vbn,
closed a positive loop with the source-side mirror, which still works at a lower supply than the sink side's two
mirrors. The tail is now seven copies of the resistor-fed trickle, and every operating point tried converges.

Mirror poles cut the replica loop's margin
------------------------------------------

The symmetric amplifier with 3.4 pF on vbn peaked by 7.9 times in vbn over vctrl (band 0, ff, -40 C), against 1.06
for the old amplifier, because both input paths now pass a mirror pole of 100 to 250 MHz where the old one passed
half the signal around its mirror. vbn now carries 17 pF, which gives 1.07 at worst in a hand AC run at five points.


ngspice ran two threads a run
-----------------------------

The benches were meant to run ngspice on one thread, but ngspice 45 evaluates devices on two OpenMP threads unless
``num_threads`` is set, and it ignores ``OMP_NUM_THREADS``. The second thread spins, so the loop bench's tuning deck of
band 2 at tt, run by hand both ways, took 7.3 CPU s against 5.9 with one thread, for byte-identical output. Every deck that the command benches write now
sets ``num_threads=1`` in its control section.

Tuning at -40 and 125 C read up to 1 % off
------------------------------------------

When the model bench's tuning runs were shortened, the tables at -40 and 125 C moved by up to 1 % (band 1, -40 C,
tt). Each band's middle ring there started from the corner's snapshot without the shift of its still point, so it
rang for about ten periods, and the two-period settling check passed on a swing of that ringing (323.2 MHz against
320.1 MHz after 40 periods). The snapshot now moves with its still point, and settling is judged on the mean of two
periods.

Pump sweep fell back on source stepping at ff
---------------------------------------------

The model bench's pump deck took 35 CPU s at ff against 8 at tt. With 100 mV steps, Newton failed at most points of
the nine-pump DC sweep, and each failure fell back on source stepping. Sweeping in 50 mV steps and keeping every
other point gives the same table within 1e-5 at a quarter of the CPU.

Detector's arming keeper fought its pull-up
-------------------------------------------

The first lean detector drew 61 uW against 9.3 uW before. The NMOS keeper that holds ``arm`` low after a clear was
gated by ``firedb`` alone, so it was on for the whole low half of the reference and fought the arming PMOS stack.
A series NMOS gated by the flop's clock now lets go while the clock is low, and the detector draws 6.9 uW at tt.

Detector's operating point halfway round the reset loop
-------------------------------------------------------

With weak keepers on ``firedb``, the model bench stopped with "the detector gave no UP pulse when both inputs rose
together". Its edge deck started with ``rst`` low, and gmin stepping settled on the reset loop's midpoint (clr
0.58 V, up 1.07 V, dn 0.95 V), which exists because the loop has an odd number of inversions. The ``firedb``
keeper is now as wide as the inverter it holds, which gives a clean operating point at tt, ss, ff and at both ends
of the temperature range, and the edge deck now holds ``rst`` until 400 ps before its edges.

Detector's output pair swap moved the loop's offset
---------------------------------------------------

The first lean detector drove UP and DN through the pass gate and UPB and DNB through plain inverters. The settled
offset at N = 24 and tt went from -23 to -70 ps, although the pulse widths matched within 1 ps. A hand deck with the
real pumps showed 1.08 fC more charge into vc an update, from the changed edge shapes on the vc-side switch gates
(UPB and DN). With the pass gate back on the complement outputs the difference is 0.22 fC, and the offset -37 ps.

Counter preset lost through its stack nodes
-------------------------------------------

The first divider run with the TSPC counter preset only the count outputs, the second-stage nodes and the inverters.
Stack nodes left at 0 V jumped in the first picosecond and lifted the floating count nodes (d0 from 0 to 0.66 V)
through the gates they share, the prescaler's start clocked a corrupted count, and count_n12 read 8.55 at tt. Every
counter node is now preset, stacks included, and the divider decks start from an operating point with those nodes
held (``rshunt=1e12``), because with ``uic`` the floating nodes still moved by up to 0.7 V at the first step.

TSPC counter output dipped while holding a one
----------------------------------------------

At ff, N = 13 and 325 MHz, one divider period held 29 clocks. At an edge where d3 should stay high, its output
stack discharged it before the first stage had fallen, and the dip reached bit 3's input through d3's inverter and
stalled the first stage half-way, so the flop latched a zero. The second stage is now 2 um and the output stage
0.75 um (1 um in the load flop), and d3's deepest dip is 0.2 to 0.23 V at every corner.

Divider case with KLU stopped
-----------------------------

With ``.option klu`` the divider case at N = 12, 300 MHz and tt stopped at 137 ns with "Timestep too small" on node
outp, and took more Newton iterations than the default solver (9686 against 8504). Factoring is under 5 % of the
divider's CPU, so the divider decks stay on the default solver.

Settling run with a long maximum step
-------------------------------------

To save CPU the settling run's maximum step was raised from 400 ps. At 2 ns (N = 24, tt) only 99 reference cycles
were paired, the first offset moved from -2.087 to -2.143 ns and the step error rose to 94 %, because the fitted fb
edge is an algebraic source with no charge of its own, so the step control barely sees it. At 1 ns and 800 ps the
loop held but settled_pp_ps moved by 1.8 and 1.3 ps, and at 600 ps the first offset at ff moved by 2.9 ps. At
500 ps every figure held with the old detector, but with the set/clear detector the run at N = 12 and tt stopped
at 129 ns with "Timestep too small" as an fb edge began, so the step stays at 400 ps.

Preset ladder leaking into vc
-----------------------------

With preset 00 the filter bench at ff, 1.26 V and 125 C read 16 nA into vc against 1 nA (19.7 nA at 1.14 V). The
idle ladder floats near 1.12 V and each 16 um PMOS tap switch sees no gate drive towards vc. T-switches with each
tap's middle node held at vx removed the channel leakage but still read 5.4 nA, because the vc-side PMOS junction
leaks about 0.09 nA/um at 125 C. The taps now share one inner switch with a 5 um PMOS whose well follows its
source while presetting, and the leakage is 0.64 nA.

Middle preset tap too resistive when slow and cold
--------------------------------------------------

Once the bench printed the preset's source resistance, the old middle tap read 3.36 kOhm at ss, 1.14 V and -40 C
against 2 kOhm, because at mid-rail both switch devices sit near threshold with body effect. The NMOS switches now
use L = 0.3 um, which has the lower threshold in this model, and a 32 um PMOS switch is split into 8 um fingers,
which the model's width scaling favours by about 2.7 times. The worst tap now reads 1.58 kOhm.

Extracted pump too slow to simulate
-----------------------------------

The first pump bench on Magic's netlist had used over 11 CPU minutes before its first transient finished, because
Magic writes each of the 718 fingers as its own transistor. ``layout/merge_fingers.py`` merges parallel fingers
into one device each (67 devices) and keeps every extracted capacitor, and signoff simulates that netlist. A corner
now takes about 60 CPU seconds.

Extracted pump's charge five times the schematic's
--------------------------------------------------

The first extraction left 0.40 fC an update at tt and 0.51 fC at ss, against 0.08 fC on the schematic. Runs with
groups of extracted capacitors removed traced it to the switch gate lines (about 9 fF on up and upb, 2.6 fF between
them) and to long tracks on the cascode-to-switch nodes, which slow the switch that has little overdrive at each end
of the window. The switch rows were centred under the CP1 stacks, the gate lines kept on Metal2 two tracks apart
and away from the outputs, and the charge fell to 0.27, 0.22 and 0.21 fC.

Pump charge at the hot low-supply crossings
-------------------------------------------

Extracted, CP1 left 0.45 fC an update at vc = 0.30 V with ff devices at 1.14 V and 125 C, and 0.52 fC with ss
devices and bcs passives there. The pump current is 22 to 25 uA in that bench and the 0.8 um NMOS switch's drop
starved the DN cascode at the bottom of the window. NMOS switches of 1.6 um mended the bottom but raised the charge
at the top of the window to 0.46 fC at ss, so the switches are now 1.2 um NMOS and 2.4 um PMOS, and the worst point
is 0.37 fC. The ff hot low-supply case is kept as the row cp_charge_hot_low.

Metal3 lanes under minimum area
-------------------------------

The first DRC run of the pumps failed M3.d on five lanes of nets that join one row each, holding a single via. The
lanes are now at least 0.6 um long, and the switch-gate labels sit on their Metal2 tracks.

Monitor's reference bit toggled back half-way
---------------------------------------------

In the first self-test run with the lean monitor the gate never closed: the count ran on to 220 and done never
rose. Bit 0 of the reference counter is a TSPC flop fed by an XOR of its output and the gate, and with that output
next to the floating node in the pull-down stacks, charge sharing lifted the node to 0.37 V and the next stage
half-clocked bit 1. The gate's devices now sit next to the floating node with the output at the feet of the stacks.

Ring and prescaler decks with no operating point when slow and cold
-------------------------------------------------------------------

At ss, 1.14 V and -40 C the ring deck's first point and the prescaler deck stopped in their operating points
("timestep too small" on vc, and on clk1 after gmin and source stepping), because high-impedance nodes had no DC
path there. Both decks now shunt every node with 1 TOhm (``rshunt``) like the other decks, and their figures at
tt, ss, ff and the other crossings agree with the runs before to five digits.

Self-test run too costly for the loop benches
---------------------------------------------

The monitor's whole window on transistors (converter, ring, buffer, prescaler load and monitor, 1.45 us) took 1609
CPU seconds at N = 12 and tt and 2198 at N = 24 and ss, against the 100 to 150 that the loop benches' budget then
left it. The monitor was redrawn from 788 to 563 transistors, and 25 steps a VCO cycle in place of 50 saved about
10 %. On the first 300 ns of the run at 25 steps (N = 12, tt, run by hand), ``reltol=3e-3`` saved 27 %,
``trtol=20`` 28 % and 12 steps a cycle 36 %, far from the factor of ten needed, because the run takes 5 to 7 Newton
iterations a point while the ring starts and the counter toggles. For a while the run was a bench of its own
(``make selftest``) and the self-test rows stayed open.

Every device is evaluated at every time point, so the monitor's 563 transistors were about 60 % of the run (424
against 160 CPU s over the first 200 ns at ff and N = 24, with and without it). The run now starts the ring from the
tuning's running snapshot, takes 83 ps steps with ``reltol=3e-3`` and ``trtol=20`` (the Newton iterations over its
first 100 ns fell from 17866 to 8160), and uses the monitor of 385 transistors. The whole window then took 928 CPU
s at N = 24 and 682 at N = 12 (ff, by hand), and the run goes beside the settling run in its own process.
Steps of 111 ps stopped with "Timestep too small" at ff at both ratios, and so did 20 steps of a 300 MHz cycle
(167 ps) at N = 12 and tt, because the monitor's edges, not the ring's period, set the step.

Monitor testbench stopped under the trapezoidal rule
----------------------------------------------------

The lean monitor's testbench, with its three counts and the reference stopped for 5 us, twice stopped with
"Timestep too small" at tt under trap, which rang on the flops' small nodes after clock edges. The testbench now
uses gear. The self-test run keeps trap at 83 ps steps, which ran at every corner and ratio.

Settling run's offset set by a stand-in's fb edge
-------------------------------------------------

The settling run's fitted counter made fb as a tanh of a sine, a 233 ps edge, against about 90 ps from the
counter's own output inverter into its 23 fF wire. The set/clear detector fires DN later on a slow edge (skew 74 ps
at 230 ps against 9 ps at 80 ps, pfd deck at tt), so the settled offset read -43 ps at N = 24 and tt, and the model,
which has no such skew, was 11.8 % off the settling run. fb now reaches the detector through a copy of the counter's
output stage, driven from the fitted phase, and the bench prints both runs' fb edges. The offset is +1.5 ps and the
step error 4.4 % at N = 24 and tt (loop bench by hand). The first copy also drove the clock device's gate from its
own fitted clock edge, and the run stopped with "Timestep too small" as the load flop's internal node fell (at
460 ns at N = 24 and tt); with the clock device's gate held high and one fitted edge it runs at every corner. With
only gate charge on the fitted node, the step control straddled its edge and fb's delay wandered by 6 ps from cycle
to cycle (settled peak-to-peak 11.1 ps, 30 locked cycles); 0.1 pF of cap_cmim on that node smooths it (1.9 ps, 44).

I_R filter still at the search's last tap when the loop closes
--------------------------------------------------------------

The band search ends in band 3 at the high tap, where I_R is 200 to 300 uA against about 45 uA in lock, and the
I_R mirror's 40 kHz filter had not settled when LOCKING released the preset. In the model under the controller's RTL
lock came 14.2 to 14.6 us after LOCKING at N = 12 (tt, ss, ff). A transmission gate now bypasses the filter's
resistor while a preset is on and until the lock detector has seen 16 cycles with near high, and lock comes 3.4 to
5.6 us after LOCKING at every corner and ratio. The first-cut gate (1 and 2 um at minimum length) measured 43 kOhm
at ss, 1.14 V and -40 C, where the filtered gate sits near VDD - 0.6 V, and I_R was still 5.8 % high 400 ns after
the band change. The gate is now two 4 um devices at L = 0.3 um (1.2 kOhm there, pole 3.5 to 4.6 MHz), equal in
width so that their charge at release cancels (I_R moves by under 0.17 %).

Start run stopped on the fitted counter's edge
----------------------------------------------

The first settling run from the product's own start (N = 12, ff, ``make start``) stopped with "Timestep too small"
1.58 us after LOCKING, on a falling edge of the fitted counter's drive node while the detector's idle nodes rang
from step to step under the trapezoidal rule. Steps of at most 300 ps with trap, or 400 ps with gear, both passed
that point, and gear cost about a fifth more CPU, so the start run steps at most 300 ps. After the stop, the
control loop's next ``resume`` had started the whole run again in a new plot; the loop now checks that each stop
lands on the reference edge it waited for and ends ngspice with an error otherwise. The first version also took
vc at the end of the search to be the unloaded high tap, but with the preset on the filter's clamp ties vx to the
ladder, and I_R lifts the tap by 39 mV at ff, so the band 3 ring and the bias cell's operating point are now run
until their vc agree within 2 mV.

Output buffer's power-down first cuts
-------------------------------------

The buffer's first power-down switched only its bias. With the reference and the tail off, o1 and o2 float and the
output inverters drew 420 uA at tt with en low; two 0.3 um devices now hold o1 low and o2 high (0.06 uA at tt,
0.28 uA at ss). The first series switch in the bias resistor's branch (8 um) lowered the 50 uA reference by 1.4 %
at tt; at 16 um it is 0.7 % (operating point at tt, ss and ff). In the obuf deck, the first check of clk_out with
the gate closed started at t = 0 and caught the flops' forced-set state before en cleared them; it now starts at
1 ns, and the deck prints the time the clear takes (59 to 116 ps). An early measure that read the ports under the
instance's name failed, and the lines that used it kept stale values; the deck now reads the ports by their full
names and fails the figure when a measure fails.

Detector released half a period early in the model
--------------------------------------------------

The controller retimes pfd_rst on the falling reference edge, but the cocotb harness handed the model each control
for a whole reference period, so a release took effect at the rising edge. An fb edge in the first half of that
cycle then fired a DN pulse of about 20 ns; in the logic bench's case with the reference restored in phase it
pulled vc from 0.663 V to 0.391 V. The model now holds pfd_rst over the first half of the cycle in which it falls,
in the model bench and the logic bench alike. The logic bench's cold starts moved from 3.32, 4.40, 4.32 and 4.44 us
to 4.08, 4.04, 3.64 and 4.44 us from LOCKING to lock (N = 12, 13, 23, 24).

Lock counted from cycles with no comparison
-------------------------------------------

The PFD holds near high while its reset is held, and after a loss of reference the lock detector ran through the
warm-up with the detector reset, so lock came after 49 compared cycles in the logic bench's case against the 64 it
must see. pll_lockdet now takes the sequencer's PFD hold through a three-flop pipe lined up with its near
synchroniser, and only samples from compared cycles count toward lock, toward the settled flag and as misses. The
start run's emulated lock detector and its ngspice control lines follow the same rule (the bypass drops three
edges later, at edge 20 from LOCKING).

Self-test ended with lock_fault on a healthy loop
-------------------------------------------------

pll_bist counted its 512-cycle wait from bist_start, so a start with the enabling write, or just after a ratio
write, met a cold start of about 715 cycles and ended with lock_fault (STATUS 0x28 in both logic bench cases before
the fix). Only cycles spent in LOCKING count now, and a CAL failure ends the test with its own flag, cal_fault
(register TEST, address 6, bit 0).

Model's scaling of unmeasured bias pairs
----------------------------------------

The model took Icp and I_R of a (ratio, band) pair the model bench had not measured from the nearest measured ratio
of the band, as 1/N and 1/N^2. The ratio's bits switch legs of their own and I_R·N^2 moves about 25 % over N, so the
rule was up to 29.8 % off in Icp and 61.8 % in I_R at tt (N = 12, band 3, the band search's last band), and 74.4 % in
I_R at ff (bias decks of all 52 pairs at tt, ss and ff, by hand). The model bench now measures every ratio in its
best band at -40, 27 and 125 C and every band at N = 12 and 24, so its own figures use no unmeasured pair, and the
rule for the rest follows the cell's legs (Icp) and interpolates I_R·N^2 in N (within 3.7 % and 9.9 %).

Loop limits missed at the temperature ends
------------------------------------------

The specification's peaking row binds over the whole supply and temperature range, but the CI rows judge each
process corner at its own supply and temperature only. The model bench's linear form at -40 and 125 C of each corner
shows the miss: at ss, 1.14 V and -40 C the loop peaks 2.532 dB at 300 MHz and 2.092 dB at 600 MHz against 2 dB
(3.063 dB at its worst N), and at ff and 125 C its bandwidth reaches 2.695 MHz against 2.5 MHz (CI run of 820721e).
The bandwidth spread over N exceeds 20 % at all four ends (up to 76.28 % at ss and -40 C), and the damping spread at
tt and ss at -40 C (21.95 and 45.22 %). The first figures, by hand on the cells before the buffer's redraw, gave the
worst N instead (2.88 dB at N = 16 at ss and 2.08 dB at N = 15 at tt, both at -40 C, and 2.66 MHz at ff and 125 C),
and the documents said that no row judged these ends and showed peaking as met. MR's resistance follows its mobility
(2.13 kOhm at -40 C against 3.70 kOhm at 125 C, tt, N = 12, by hand), so damping and bandwidth move with
temperature, and at ss and -40 C the converter's gain dip lowers Kvco to 0.24 to 0.38 GHz/V in mid-window. One
attempt, in the model alone: holding MR at its 27 C table brought tt cold to 1.58 dB but left ss cold at 2.22 dB
(worst N, by hand on earlier cells). No cell has been changed; the rows stay unmet in the pending list.

Controller's flow: a violation at the die edge and slow pin access
------------------------------------------------------------------

With the platform's 17.5 um core margin, the power ring's via stacks sat 0.2 um from pins on the die's edge, and
one Metal3 spacing violation between ref_clk and VDD survived 16 iterations of the detailed router, which cost
about three minutes. A 25 um core margin removed it. Pin access then took about 40 s in both global and detailed
routing; one site of padding in detailed placement halved it and cut the router's CPU from 340 to 248 s. The first
constraints left the asynchronous inputs without input delays, so check_setup listed the first flops of the near
and done synchronisers as unconstrained; they now have a 0 ns input delay beside their false paths. The flow's
final report gives only the worst slack over both corners, so the bench times each corner again on the final
database and checks the worse of the two against the flow's own figure.

Band search's margin read between tuning points
-----------------------------------------------

The first cut of the vco bench's search-side margin read the ring's frequency at the low tap on a straight line
between the tuning levels, and printed 13.79 % at ff against 14.37 % from a ring run at the tap itself: the tuning
curve bends near the bottom of the window (a straight line read up to 0.68 % high at ff, a parabola 0.31 %). Each
band now gets its own ring run at the low tap, and the high tap is read from a parabola through the three nearest
levels (within 0.03 % of a run there at tt, ss and ff).

Duty cycle under mismatch
-------------------------

The duty bench's 30 samples (tt, each at -40, 27 and 125 C) read 46.00 % at worst (sample 13, 125 C), with three
samples below the stretch row's 47 %. Switching mismatch off in parts of a copy of the netlist put about 0.2 % of
sample 13's 3.45 % shift on the ring and converter, 1.8 % on the buffer's input pair (1 um by 0.13 um) and 1.5 % on
the mirrors and inverters after it, all at minimum length. The first version of the bench also let the
operating point leave the synchroniser's first flop holding a one, so the gate opened at t = 0; both flops now
start cleared and the gate opens through them.

The buffer was then redrawn for matching, one attempt a 30-sample run of the duty bench. Attempt A (input pair 4 um
by 0.26 um, mirrors at L = 0.26 um, same current) put every sample within 47.62 to 50.85 % but moved the mean to
49.3 %, and the mirrors then dominated (-1.50 points of sample 24 at 125 C against -0.55 from the pair). Attempt C2
(mirrors at L = 0.39 and 0.5 um) cut the buffer's static offset from 9.5 to 6.7 mV but widened the duty spread
(sigma 0.80 to 0.97 %), because the larger mirror gates slow the mirror poles and flatten the current's slope at
the crossing. Attempt E1 (twice the current, mirrors twice as wide at L = 0.26 um, pair 8 um by 0.26 um) had the
least spread but put 23 fF on each ring node, and band_margin fell to 9.57 % at ss. The buffer kept is E1 with the
pair at 4 um by 0.26 um and the first inverters' NMOS at 1.5 um, which centres the duty: 48.48 to 51.39 % over the
30 samples, at 0.6 mW more than before (2.48 mW at tt). It costs the ring 12 fF a node, and band_margin at ss fell
from 16.35 to 11.94 %. Two smaller pairs were tried with the same mirrors: 2 um by 0.26 um kept band_margin at
14.32 % at ss but let the duty fall to 47.23 %, and the first pair (1 um by 0.13 um) read 45.77 to 52.85 % with four
samples outside, so the pair's own mismatch matters as much as the mirrors'. The ring's dummy loads and the benches' stand-ins for the
buffer's inputs follow the new pair. Switching mismatch off one device with the kit's switch also moved the random
draw of every device after it, so the first split of sample 13's shift between the pair and the mirrors may be off;
the later splits used a copy of the model file in which the switch only scales the draw.

Divider race crossed in one step
--------------------------------

The div bench steps 25 times a clock (123 ps at 325 MHz), and the prescaler's TSPC nodes hold a few fC, under
ngspice's default charge tolerance, so the solver crossed f2's race in one step: at ff and 325 MHz it read a hold
margin of 31.6 ps where 200 steps a clock read 81.6 to 83.5 ps. Odd-N runs whose largest step exceeds 40 ps now set
chgtol to 1e-15 (81.4 to 83.5 ps at 25 steps a clock, 23 CPU s for the two runs against 42 s at 200 steps), and the
bench prints each race's margin and the step in which it was crossed, and fails if a race was crossed in a step of
half its margin or more.

Bias deck's search at ff, 1.26 V, 125 C
---------------------------------------

The bias deck's own vctrl search started at 0.5 V and stepped at most 50 mV for seven runs, so at ff, 1.26 V and
125 C, where the targets lie near 0.79 V, it ended 2 % off the frequency (search_ok = 0) at N = 12 in band 1 and
N = 24 in band 3. It now keeps a bracket, takes secant steps of up to 80 mV, bisects once bracketed, and allows 12
runs; it finds every case at tt, ss, ff and that crossing.

Monitor's crossings stopped by the wall-clock limit
---------------------------------------------------

The first run of the monitor's deck at ss and -40 C was stopped by the 30-minute wall-clock limit after 1240 CPU
seconds on a loaded machine. With three times the patience the four crossings ran (1166 to 1369 CPU s each) and
counted 384, 192 and 96 with the gate at 1279.88 to 1279.98 ns.

Preset released off MR's own operating point
--------------------------------------------

The filter's clamp held vx at a fixed 0.40 of VDD while a preset was on, but MR's own vx at the loop's I_R moves
the other way with process (0.479 V at tt, 0.524 V at ss, 0.438 V at ff), so at release vc stepped by 28.5 mV at ss
and -33.3 mV at ff (lf deck). No single place on the ladder suits both corners (ss would need 0.46 of VDD and ff
0.35). The clamp now acts only on the search's codes 01 and 11; on code 10, the 32-cycle settle before LOCKING, vx
settles on MR itself, and the step is 0.24, 1.03 and 0.36 mV at tt, ss and ff.

I_R low by the filter capacitor's gate current
-----------------------------------------------

The I_R filter's MOS capacitor carried 2.22 nA of gate current at tt and 19.6 nA at ff, 1.26 V, 125 C through the
filter's 530 kOhm, and its minimum-length off switch another 5.5 nA there, so I_R read 1.07 % and 2.64 % low with the
filter in. Half the resistor with twice the gate area changed nothing, because the drop is R times a gate current
that grows with area. The capacitor is now a 6.8 pF cap_cmim of 67.2 um square (about 4500 um^2 against 600 um^2 of
gate) with the same pole, and the switch is 0.3 um by 2 um: -0.018 % at tt and -0.129 % at ff, 1.26 V, 125 C.

Ring fitted on a plain gate for the buffer's input
--------------------------------------------------

The tuning runs loaded the ring's last stage with a plain gate of the buffer's input device size, tied to ground,
which sees the whole channel where the pair's gates sit on the tail and see about two thirds of it. With the
buffer's first pair (1 um by 0.13 um) the fitted ring missed the transistor ring by 0.02 %; with the redrawn pair
(4 um by 0.26 um) by 0.15 % at N = 12, and the ten transistor cycles then showed a correction of the wrong sign in
one cycle at tt and at ss (loop_n12 by hand). The loop benches' tuning runs (and the vco bench's) now copy the
buffer's bias, pair and mirrors from its cell. The model bench's rings took the same copy first, and its band 0
ring at -40 C and tt then jumped between a 0.89 ns period and an aliased 17.8 ns one from deck to deck and never
settled, so they keep the plain gates and run about 0.15 % slower than the loop's fitted ring.

Detector measured on edges and loads unlike the product's
---------------------------------------------------------

The model took the detector's reset widths from a deck with kit inverters on ref and fb and small capacitors on UP
and DN. With the product's own edges (fb from the divider's output stage) and the extracted pump's switch gates as
load, UP came out 10.2 ps wider than DN at tt, and the model's settled offset moved further from the settling
run's, from -6.4 to -12.2 ps against +9.0 ps at N = 12. The widths times the pumps' DC currents miss how the pumps
respond to the detector's own output edges: a deck with the detector driving one extracted pll_cp balances CP1's
charge at fb - ref = +12.7 ps (tt) and +15.3 ps (ss), and the charge rises 1.23 to 1.43 times faster than Icp per
ps of lag. The model now carries that charge as an equivalent width (pfd.charge_skew_s, -20.7 ps at tt and
-30.8 ps at ss at N = 12), measured at each loop bench's own lock point.

The vco fault that the bench could not judge
--------------------------------------------

The first vco fault gave the replica's group-a tail the ring's unit count (9 of 36). It failed band_margin at tt
and ss, but at ff its band 1 ring had not settled at the window's bottom, so the bench stopped with an error, that
corner gave no figure, and signoff could not count the fault as caught (CI run of e0d2cc8). With half the count
(18) the bench measures every corner and band_margin fails at ff (-22 %). A decode slip that makes band 2 equal
band 3 was tried as well and passes every range row.
