Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it. Each finding below is kept with its failing case, its severity, the fix, and the test or run that shows
the fix holds. A finding whose part is not built yet is pending, with its row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Row
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - serious
     - The bias cell had no band input, so it copied the tail's current density and not I_T. With 300 and 600 MHz
       in different bands, fn(N = 12) / fn(N = 24) came out 1.35 to 1.57 at tt.
     - band1:band0 enter ``pll_bias``, whose copy of I_T switches the ring's own tail legs.
     - ``bench/pll_bias.sp`` (bench ``bias``): Icp and I_R at N = 12 (band 1) and N = 24 (band 3). At tt
       Icp is 11.7 and 15.4 uA and I_R 54.9 and 46.6 uA. The model rows bandwidth_tracking and
       damping_constant (bench ``model``, every N from 12 to 24 at each corner).
   * - DR-2
     - serious
     - With MR's legs switched by band, MR's current density moved 6x between N = 12 and 24, and vx reached
       0.80 to 0.96 V at slow, -40 C, 1.14 V, where CP2's UP source has no headroom.
     - MR is one fixed device and the resistor mirror's output is weighted by band, so I_R and vx are the same at
       every N and band. vx must stay at or below 0.70 V at slow, -40 C, 1.14 V.
     - ``bench/pll_bias.sp`` and ``bench/pll_cp.sp``, run by hand at ``--corner ss --at temp=-40``: vx is
       0.530 V with 45 uA into MR (bench ``cp``), and 0.558 V and 0.536 V at N = 12 and 24 with the bias cell's
       own I_R (bench ``bias``).
   * - DR-3
     - serious
     - A 40-cycle loop run from a 2 ns step ended with -21 to -140 ps of transient, which landed in the static
       phase error, and a count of ``near`` passed the lock rows even at a damping of 0.3.
     - The loop run lasts at least 100 reference cycles and settles below 5 ps before its last 16. A cycle is
       locked when its offset is within 10 ps of the mean of the last ten and the fb period holds exactly N
       clock cycles.
     - ``bench/pll_bench.py loop`` (benches ``loop_n24`` and ``loop_n12``): a 100-cycle settling run and ten
       transistor cycles started in lock, whose CPU time is in the README; ``tests/test_pllmeas.py``.
   * - DR-4
     - serious
     - When the reference stops, ``near`` never updates, so ``locked`` stays high while vc falls.
     - ``pll_refmon``, clocked by fb, drops lock and the pumps' enable after four fb edges with no reference edge.
     - ``rtl/pll_refmon.sv``, clocked by fb, and ``rtl/pll_seq.sv``. Logic bench case ``ref_lost_locked``: the
       reference stopped in LOCKED and restarted at four random phases; the watch trips on the 7th fb edge, C1's
       charge holds within 1 mV, ref_lost is set and the loop relocks in 119 to 125 cycles without CAL (logic bench, CI run of 42ad046).
   * - DR-5
     - serious
     - Counting started as the preset switched, so band edges read 40 to 90 counts inward.
     - The controller waits 32 reference cycles after every preset, band change and BIAS. The preset source
       impedance is at most 2 kOhm.
     - ``bench/pll_lf.sp`` (bench ``lf``): vc settles within 2 mV in 240, 370 and 153 ns at tt, ss and ff,
       against the 1280 ns wait. Logic bench case ``cold_starts`` (N = 12, 13, 23 and 24) runs the waits through
       the RTL and checks the band of most margin.
   * - DR-6
     - serious
     - A VCO at -92 dBc/Hz at 1 MHz alone used most of the 15 ps jitter budget.
     - VCO phase noise at most -97 dBc/Hz at 1 MHz at the slow corner.
     - bench ``model`` (``vco_pn_1mhz_dbc``, the ring's phase noise from its impulse sensitivity): -99.7 dBc/Hz
       at ss, -99.5 at tt and -98.8 at ff (schematic); phase noise by source in ``doc/phase_noise.png``.
   * - DR-7
     - moderate
     - The reference's V-V converter was dead below the NMOS threshold, so the window from 0.30 V lost its lower
       part and Kvco doubled.
     - A PMOS level shift ahead of the converter's NMOS keeps it active over the whole window.
     - ``bench/pll_vv.sp`` (bench ``vv``) over the whole window at tt, ss and ff; the ``vco`` bench gives
       band averages of 0.44 to 0.97 GHz/V at tt.
   * - DR-8
     - moderate
     - ``clk_out`` followed ``out_en`` alone, so the fabric could see bursts during calibration and a runt at
       disable.
     - The gate is out_en and LOCKED together, retimed on the VCO clock, and the ring stops only after the gate
       has closed.
     - ``bench/pll_obuf.sp`` (bench ``obuf``): disable and enable at 600 MHz, shortest pulse 0.83 ns at tt, ss
       and ff, and no pulse while the gate is closed during the ring's start. Logic bench case ``ratio_change``:
       clk_out through a change from N = 24 to 13, shortest high time 832.7 ps, half of its 1665.4 ps period.
   * - DR-9
     - moderate
     - At 1.14 V a 2.0x band left the worst target 18 % of margin, and the overlap row could not see it.
     - Bands of at least 2.1x at 1.2 V, taps at 0.27, 0.5 and 0.69 of VDD, and the row band_margin.
     - the ``vco`` bench's ``margin_pct``: 22.7, 20.6 and 27.1 % at tt, ss and ff.
   * - DR-10
     - moderate
     - With G = 3 and fn = 0.6 MHz the peaking reached 2.0 dB and the bandwidth 2.5 MHz at +25 % in fn.
     - fn = 0.5 MHz, G = 4, damping 1.05, budgeted with the third pole and the sampling delay.
     - bench ``model``, rows peaking_300, peaking_600 and bandwidth.
   * - DR-11
     - moderate
     - The CPU table left out the faults, the pump layout's configuration and the loop bench's own block runs.
     - The table counts them, and the loop bench measures only what its run needs.
     - the run-cost table in the README: about 135 CPU minutes for the whole run in the CI run of 615457e, faults
       included.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Row
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B-1
     - serious
     - The plan's Icp of 2.5 uA came from wn^2 = Icp Kvco / (N C1) with Kvco in rad/s/V, which drops the 2 pi of
       the detector's gain. The behavioural loop rang at fn of about 0.2 MHz with damping near 0.4.
     - Icp is about 15 uA at 600 MHz. R, C1, C2 and G are unchanged.
     - the behavioural loop, then ``loop_n24`` at tt.
   * - B-2
     - moderate
     - The PMOS follower that the plan puts ahead of the V-V converter's NMOS runs out of headroom above
       vc = 0.6 V at every corner, so the converter would be dead at the top of the window.
     - The follower feeds a degenerated NMOS for the lower part of the window, and a degenerated NMOS pair
       against 0.63 VDD takes the top. The pair's tail current is the clamp on vctrl. This changes the plan's
       converter, which was reviewed with the model (rows CR-1 to CR-9).
     - ``bench/pll_vv.sp`` (bench ``vv``): active from 0 V to the top of the window at tt, ss and ff.
   * - B-3
     - moderate
     - This ring draws nearly the same I_T at a given frequency in every band, and I_T grows as f^1.3 rather than
       f^2, so a resistor mirror weighted in proportion to each band's beta spread I_R about 3x.
     - The band weights of the resistor mirror are fitted at each band's middle ratio. I_R still moves by up to
       29 % within a band.
     - ``bench/pll_bias.sp``; bench ``model`` measures the damping it gives at every N (row
       damping_constant). The spread itself stays listed (``ir_spread``).

Second review
-------------

A second reading of the plan found five more cases. Each was checked against the design as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Row
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R2-1
     - serious
     - I_R copies I_T, which rises with frequency, so a rise of vc lifts I_R and vx, and C1 carries that back to
       vc. With gm/ID = 8 the gain of this path is about 0.5 at N = 12 and would latch the loop at 1.
     - The I_R mirror's gate is low-passed at about 27 to 43 kHz (rhigh and a MOS capacitor), far below the loop's
       bandwidth, so the path has a gain of about 0.03 at 0.5 MHz. The loop equations and the model must carry the
       path from I_T through I_R to vx.
     - ``bench/pll_bias.sp`` prints the pole (``ir_pole_khz``). The loop model carries I_T through the low-passed
       I_R mirror to MR's voltage at every edge (``model/loop.py``), with the pole measured by bench ``model``.
   * - R2-2
     - serious
     - Cold start at N = 12 at the fast corner: CAL presets the top band to its high tap, fb runs above 75 MHz,
       four fb edges fit in one reference period, ``pll_refmon`` flags a lost reference, and the sequencer enters
       LOCKING from an unfinished CAL in a band that cannot reach 300 MHz.
     - Outside LOCKED, ``pll_refmon`` trips only after eight fb edges, and a loss during CAL restarts CAL.
       The rule is in the controller's description in the README.
     - ``rtl/pll_refmon.sv`` (eight fb edges outside LOCKED) and ``rtl/pll_seq.sv`` (CAL restarts). The top band
       reaches about 1.4 GHz at ff (``vco`` bench), so the case is real. Logic bench case ``ref_lost_cal``: band 3
       scaled to 1.37 GHz at the high tap (fb 114 MHz at N = 12) gives no trip with the reference running, and a
       loss during CAL trips on the 11th fb edge and restarts CAL from band 0.
   * - R2-3
     - serious
     - No transistor run used an odd ratio, so a divider that misses its one divide-by-3 cycle at the slow corner
       would lock N = 23 at 550 MHz unnoticed, and the lock rows would still pass.
     - ``bench/pll_div.sp`` runs the transistor divider at N = 12, 13, 23 and 24 at the VCO's top frequency plus
       10 % and counts every fb period. The loop benches count a cycle as locked only when its fb period holds
       exactly N clock cycles.
     - bench ``div`` (``div_errors``); ``bench/pllmeas.py`` ``locked_cycles`` and its tests. Bench ``model``
       measures the divider's delay.
   * - R2-4
     - moderate
     - A negative static phase error passed its row at any size, because the row has only a maximum and the
       mean offset could cancel the mismatch term.
     - Static phase error is the magnitude of the mean offset plus the largest magnitude of the mismatch terms.
     - ``bench/pllmeas.py`` ``static_phase_error`` and its tests, with offsets of both signs; rows static_phase_300
       and static_phase_600 with the pump mismatch terms.
   * - R2-5
     - serious
     - A pump that fails in the field stops the loop from locking, and the self-test, which starts only in lock,
       never reports it.
     - ``bist_start`` is accepted whenever the PLL is enabled, and if lock is not reached within 512 reference
       cycles the test sets ``lock_fault`` and ``bist_done``.
     - ``rtl/pll_bist.sv``. Logic bench case ``bist_no_lock``: with ``near`` stuck low the test ends with
       lock_fault and bist_done after exactly 512 LOCKING cycles.

Review of the first loop
------------------------

The first transistor loop was reviewed from its netlists and benches, with short block simulations at the worst
corner. The rows below keep its findings and what now covers each. The figures
quoted are in the README's results, each with its run.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Row
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-12
     - serious
     - Flicker noise of the V-V converter. Its output diode (four 1 x 0.26 um units) gave 93 % of vctrl's noise
       at 100 kHz, 281 nV/rtHz referred to vc at tt, about -84 dBc/Hz at 1 MHz and about 28 ps rms through the
       loop.
     - Output diode of 96 um2 with an rhigh source resistor, RC-filtered vbn_ref and vbp, long mirror and
       follower devices, and a replica-amplifier pair and load of nine times the gate area. Budget: converter and
       replica together at most 50 nV/rtHz at 100 kHz referred to vc, every corner.
     - bench ``vv`` (``noise_vc_100k_nv``, ``noise_vc_1m_nv``, from ``.noise`` at four vc levels in band 3);
       the model row jitter with phase noise by source (``doc/phase_noise.png``).
   * - DR-13
     - serious
     - ``locked_cycles`` accepted any steady offset, so a loop whose pumps never act passed the lock rows with its
       starting step intact.
     - A cycle is locked only when the mean of the last ten offsets also lies under a tenth of the starting step.
       The transistor half of the two-run form gates through the rows in_lock_count and in_lock_sign.
     - ``tests/test_pllmeas.py``: a constant -2 ns offset gives no locked cycle, and the mean's bound is tested on
       both sides and both signs; benches ``loop_n12`` and ``loop_n24``.
   * - DR-14
     - serious
     - The converter's two paths handed over near the N = 24 lock point, so band 3 at tt sloped 0.81 then 1.17
       GHz/V around vc = 0.48 V and wn and the damping moved by up to 32 % with the lock point.
     - The upper path is driven from an NMOS follower below vc, so both paths stay saturated and their gains add
       flat over the window. Budget: largest over smallest local gain at most 1.3.
     - bench ``vv`` (``gain_ratio``); bench ``vco`` (each band's largest and smallest slope); the model rows
       bandwidth_tracking and damping_constant.
   * - DR-15
     - serious
     - The ten transistor cycles did not start in lock at ff, because the operating point left the detector's DN
       output high and CP2 pulled vx and vc down by about 8 mV/ns before the first edges. At ss the correction
       had the wrong sign.
     - ``pll_pfd`` has a reset input. The controller holds it, with the pumps disabled, until LOCKING and
       releases it at a reference edge, and the loop decks drive it the same way. The transistor run starts with a
       set offset well above the ripple and prints the fit error and vc's drift.
     - bench ``pfd`` (release from either flop state); benches ``loop_n12`` and ``loop_n24``
       (``fit_error_pct``, rows fit_error_300 and fit_error_600, and in_lock_sign_300 and in_lock_sign_600).
   * - DR-16
     - serious
     - The whole transistor loop at N = 13 held 12 clock cycles in every fb period, while the divider bench,
       clocked by an ideal source picked by supply, counted 13.
     - The prescaler's TSPC flops shared the NOR stack's charge onto their first-stage node over the long clock-high
       phase at 325 MHz, so the divide-by-3 cycle became a divide-by-2. The clock device now sits next to that node.
       The divider bench drives the divider from ``pll_obuf`` at each N's own frequency and at the ring's top
       frequency plus 10 %, measured in the same bench.
     - bench ``div`` (row divider_count at every corner).
   * - DR-17
     - moderate
     - With preset 00 the ladder's tap switches leak up to 16 nA into vc at ff and 125 C.
     - T-switched taps or smaller switches within the 2 kOhm preset budget; leakage into vc at most 1 nA.
     - bench ``lf`` prints ``vc_leak_na`` and ``preset_source_ohm``: with the taps T-switched onto one inner switch
       held at vx, the leakage is 0.64 nA at worst (ff, 1.26 V, 125 C) and the source resistance 1.58 kOhm at worst
       (ss, 1.14 V, -40 C), from runs at tt, ss, ff and the crossings (schematic).
   * - DR-18
     - serious
     - The whole run would cost about 250 CPU minutes with the rest of the specification, over what CI on two
       cores can give in 120 minutes.
     - Each bench records its CPU time, and the whole run stays under about 180 CPU minutes: no separate first-fb
       search, fewer tuning runs, faults aimed at the short benches.
     - the run-cost table in the README. The plan for two cores was replaced by the plan for the eight that CI
       has (DR-21): the CI run of 2f12af1, with the self-test runs in the loop benches, took 187 CPU minutes and
       33.9 minutes of wall time on eight cores, every bench and self-test run within its cap.

Review of the plan for the model, the layout and the flow
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Row
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - PR-1
     - serious
     - The CPU table summed to about 218 minutes against the 180 that CI on two cores allows.
     - A cap for every bench and fault, summing to 175, and the cuts that the loop benches need.
     - the run-cost table in the README.
   * - PR-2
     - serious
     - The divider row was named but not in the limits, so an odd ratio dividing wrongly failed no row.
     - Row divider_count.
     - bench ``div``.
   * - PR-3
     - serious
     - The controller, its logic bench, the model, the repairs and two faults were too much for one piece of work.
     - The logic bench and the logic fault move to the flow's part; the reset test and the ramp stay with the model.
     - bench ``logic`` (reset test, lint, latches, and the cases, row logic_bench); fault ``lock_count_short``.
   * - PR-4
     - serious
     - The crossings came after the corners were closed and the pumps drawn, so a crossing failure would force a
       redraw.
     - The crossings open the layout's part, before anything is drawn.
     - ``make crossings`` (the README's crossings table); the misses are pending (``crossing_vv_gain``,
       ``crossing_cp_hot``).
   * - PR-5
     - moderate
     - The logic bench's committed parameter set would go stale after the pumps are drawn or the preset changes.
     - The tt model bench compares fresh parameters with the committed set, within 5 %.
     - row model_params_file (bench ``model`` at tt, ``params_change_pct`` against
       ``tests/cases/model_parameters_tt.json``, made by ``model/freeze_params.py``).

Review of the changed blocks and the model
------------------------------------------

The converter and replica after their noise and gain repairs, the band-weighted bias and the loop model were
reviewed from their netlists, benches and model runs, with block runs at the corners' temperature ends. No fault was
found in the detector, the controller's sequences or the prescaler.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Row
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - CR-1
     - serious
     - At ss and -40 C the converter's local gain has a hole in mid-window (0.110 against 0.272, a ratio of 2.47),
       its noise reaches 63.8 nV/rtHz at 100 kHz, and band_margin falls to 9.9 %.
     - open
     - pending (``crossing_vv_gain``); bench ``vv`` and ``vco`` with ``--at temp=-40`` at ss.
   * - CR-2
     - serious
     - At ff and 125 C band 0's low tap runs at about 308 MHz (253 MHz at -40 C), so CAL finds no band for
       N = 12 and a cold start at 125 C never locks.
     - The cause was CR-6. With the replica amplifier mended, band 0's low tap is 282 MHz at ff and 125 C, and
       calibration finds band 0 for N = 12 with 6 % of margin at its taps.
     - row ramp_lock_300 (bench ``model``, ff); bench ``vco`` with ``--at temp=125`` at ff.
   * - CR-3
     - serious
     - The damping spread over N reaches 23.5 % at ff, from 0.925 at N = 12 to 1.142 at N = 24.
     - The ratio legs of Icp raised the damping with N, so the weight moved into the band legs (27, 22, 20 and 15
       units) and the ratio legs keep 3, 2 and 1 units on ratio bits 4 to 2.
     - row damping_constant (bench ``model``).
   * - CR-4
     - serious
     - Peaking at 300/600 MHz exceeds 2 dB at ss, 1.14 V, -40 C (2.532, 2.092 dB); bandwidth 2.695 MHz at
       ff, 125 C (model, CI run of 820721e).
     - open: MR follows mobility; converter gain dips.
     - pending (``review_cr4``).
   * - CR-5
     - moderate
     - The converter's gain ratio exceeds 1.3 at ff with 1.14 V (1.40, 1.36 and 1.49 at the three temperatures).
     - open, with the crossings
     - pending (``crossing_vv_gain``).
   * - CR-6
     - moderate
     - The replica loop's gain collapses at ff and 125 C, where its amplifier's Xm2 leaves saturation and
       rep - vctrl reaches -104 mV.
     - Both input drains of the replica amplifier sit on PMOS diodes and reach vbn through mirrors, its tail is
       fed from the trickle, and vbn carries 17 pF. rep stays within 4 mV of vctrl at every corner and temperature
       run.
     - bench ``vco`` at ff with ``--at temp=125`` (band_margin 13.9 %, from 3.6 %).
   * - CR-7
     - minor
     - With band_override the loop closed while I_R's 4 us filter was still settling after a cold start.
     - The settle state lasted 400 reference cycles (16 us) with band_override. Since DR-20's bypass settles I_R
       within about 200 ns through CAL, the settle is back to 32 cycles.
     - ``rtl/pll_seq.sv``; logic bench case ``override`` (a 32-cycle settle, lock 4.32 us after LOCKING in band 2).
   * - CR-8
     - minor
     - For a ratio and band pair that the model bench does not measure, the model scales Icp as 1/N from a
       measured pair, while the bias cell's legs follow the ratio's bits.
     - The model bench measures every ratio in its best band at -40, 27 and 125 C and every band at N = 12 and 24,
       and the rule for the other pairs follows the cell's legs for Icp and interpolates I_R N^2 in N. The old rule
       was up to 74 % off in I_R at ff, the new one is within 3.7 % in Icp and 9.9 % in I_R (bias decks of all 52
       pairs at tt, ss and ff, by hand).
     - bench ``model``; ``tests/test_model_params.py``.
   * - CR-9
     - minor
     - The ring and converter draw 6.1 to 6.4 mW at 600 MHz against the 6 mW that the power budget of the plan gives the VCO.
       The total of 30 mW is met with wide margin. With the buffer's larger input pair (B-6) it is 6.56 mW at tt in
       band 2 (ring deck, by hand).
     - open
     - pending (``vco_power_line``); row power.


Review of the model, the controller and the drawn pumps as built
----------------------------------------------------------------

The loop as it stood after the pumps were drawn was reviewed from its netlists, benches and RTL, with short block
runs at tt, ss and ff. DR-22 and DR-23 were mended in the RTL once the logic bench could show them.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Row
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-19
     - serious
     - The settling run's fitted counter made fb with a 233 ps edge against about 90 ps from the counter's own
       output stage, and the set/clear detector fires DN later on a slow edge. The settled offset followed the
       stand-in's edge (-43 ps at N = 24 and tt), and so did part of the model's step error (11.8 % at tt). The
       settling run also lacked the converter's load on vc (about 0.44 pF, 14 % of C2), which the model lacked too.
     - fb reaches the detector through a transistor copy of the counter's output stage driven from the fitted
       phase, the transistor converter stays on vc with the fitted ring tabulated against vctrl, and the model's C2
       takes the converter's capacitance against vc as the model bench measures it. The detector's drives were not
       retuned.
     - bench ``pfd`` (``skew_80_ps`` 9.3 and ``skew_230_ps`` 74.4 at tt, with the pumps' 12 and 6 um switch gates);
       benches ``loop_n12`` and ``loop_n24`` (``fb_rise_ratio``, rows fb_edge_300 and fb_edge_600; the offsets, the
       static phase rows and model_agreement_300 and model_agreement_600); bench ``model`` (``c_converter_pf``).
   * - DR-20
     - moderate
     - The band search ends in band 3 at the high tap, where I_R is 200 to 400 uA, and the I_R filter (about
       4 us) had not settled when LOCKING released the preset. In the model under the controller's RTL lock came
       14.2 to 14.6 us after LOCKING at N = 12.
     - A transmission gate across the filter's resistor, driven by a new pin ``ir_fast``, which the sequencer holds
       high from BIAS through CAL and in LOCKING until the lock detector has seen 16 cycles with near high. A relock
       keeps the filter.
     - bench ``bias`` (``ir_pole_fast_khz``, ``ir_settle_fast_ns``, ``ir_release_step_pct``); rows
       locking_time_300 and locking_time_600 (bench ``model``, a cold start through the RTL at each corner);
       bench ``start_n12`` (``make start``), the settling run from the middle tap at N = 12 and ff;
       ``tests/logic/pll_ctrl_ir_fast_tb.sv`` through ``tests/test_ir_fast_rule.py``.
   * - DR-21
     - serious
     - The self-test run costs about 2,500 CPU s at N = 24, so the self-test rows cannot run in CI as a bench of
       their own within the run budget.
     - The self-test run goes into the loop benches, in a second ngspice process beside the settling run, with
       the monitor redrawn from 563 to 385 transistors (static wherever a node can rest), the ring started from the
       tuning's running snapshot, and 83 ps steps with looser tolerances, the coarsest that still ran and counted
       every edge against the run's own expected count. Each ngspice run's CPU comes from its own process. Its caps
       were set from one whole N = 24 window measured at ff (927 CPU s).
     - rows selftest_300 and selftest_600 (``loop_n12``, ``loop_n24``) at tt, ss and ff; the self-test run's CPU
       against its cap in the README's run-cost table; the monitor's deck, ``fmon_top`` and its crossings.
   * - DR-22
     - moderate
     - ``pll_pfd`` holds ``near`` high while its reset is held, so after a loss of reference 13 of the 64 cycles
       that assert lock are counted with no comparison. In the logic bench, lock came after 49 compared cycles.
     - ``pll_lockdet`` takes the sequencer's PFD hold (``pfd_hold``) through a three-flop pipe lined up with its
       ``near`` synchroniser. Only a compared cycle with ``near`` high counts toward lock and ``settled``, and any
       other cycle restarts the count, or counts as a miss in lock. The start run's emulated lock detector follows
       the same rule.
     - logic bench cases ``ref_lost_in_phase`` (the reference restored on fb's phase, so ``near`` is high from the
       first comparison: lock after exactly 64 compared cycles) and ``cold_starts``, ``ratio_change``,
       ``ref_lost_locked``, ``lock_loss`` and ``override``, each of which checks the 64 compared cycles and the
       bypass after 16; ``tests/test_start_run.py``.
   * - DR-23
     - serious
     - ``pll_bist`` waits 512 cycles for LOCKED from the start, so a self-test started with the enabling write or
       just after a ratio write ends with lock_fault on a healthy PLL (STATUS 0x28 in both logic bench cases before
       the fix).
     - Only cycles in LOCKING count toward the 512, and a band search that ends in cal_fail ends the test with
       bist_done and a new sticky flag, cal_fault, in register TEST (address 6, bit 0, cleared by writing 1 and when
       a test starts).
     - logic bench cases ``bist_cold`` (bist_start in the enabling write and right after a ratio write, both
       passing, the first 850 cycles from the write), ``bist_no_lock`` (lock_fault after exactly 512 LOCKING
       cycles) and ``bist_cal_fail`` (cal_fault, cleared by writing 1).

Smaller points of the same review: the pfd deck's pump loads now match ``pll_cp`` (12 um of PMOS gate on up and upb,
6 um of NMOS on dn and dnb); the spur row now takes the larger of the transistor run's sideband and the settled
ripple with the largest mismatch term's kick through CP2 added (``spur_kick_dbc``); band_margin is taken at the
window's ends while the band search ranks bands at the preset taps, so the vco bench now also reads the margin at
the taps for the band the search picks (row band_margin_search, at least 10 %).

Found while building the logic bench, the flow and the duty bench
-----------------------------------------------------------------

These came up while the controller's logic bench, its flow and the duty bench were built and run, and while the
open block items were worked off. Figures are from runs by hand on the schematics (the pumps extracted where a bench
holds them) or from the loop model, as each row says.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Row
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B-4
     - moderate
     - The cocotb harness handed the loop model each control for a whole reference period, so a release of
       pfd_rst took effect at the rising edge, half a period before the controller's falling-edge release. An fb
       edge early in that cycle fired a DN pulse of about 20 ns, and with the reference restored in phase it pulled
       vc from 0.663 to 0.391 V.
     - ``ramp_tb.RetimedLoop`` applies pfd_rst at the falling edge, in the model bench and the logic bench alike.
       The logic bench's cold starts moved from 3.32, 4.40, 4.32 and 4.44 us to 4.08, 4.04, 3.64 and 4.44 us from
       LOCKING to lock (N = 12, 13, 23, 24).
     - logic bench cases ``ref_lost_in_phase`` and ``cold_starts``; rows locking_time_300 and locking_time_600
       (bench ``model``).
   * - B-5
     - moderate
     - After a loss of reference in LOCKED the detector sees fb edges with no reference edge, so DN stays on for
       the 7 fb edges (about 280 ns at N = 24) that the watch needs to trip. vc falls from 0.663 V to about
       0.30 V before the pumps stop (loop model at tt).
     - Not changed. C1's charge is held once the watch trips, and the relock from there takes 119 to 125 cycles
       without CAL, inside the relock's 256.
     - logic bench case ``ref_lost_locked`` (vc 0.304 to 0.308 V at the trip, four restart phases).
   * - B-6
     - serious
     - The duty bench's 30 mismatch samples (tt, each at -40, 27 and 125 C) read 46.00 to 52.92 %, three under
       the 47 % of row duty_cycle. Of the worst sample's 3.45 % shift, about 1.8 % came from the buffer's input
       pair (1 by 0.13 um) and 1.5 % from the minimum-length mirrors and inverters after it.
     - The buffer is redrawn for matching: tail 8 times the reference (about 330 uA), input pair 4/0.26 um in two
       fingers, PMOS mirrors 16/0.26 um and NMOS mirrors 8/0.26 um in four fingers, first inverters' NMOS 1.5 um to
       centre the duty. The ring's dummy loads and the benches' stand-ins for the buffer's inputs follow. The
       samples now read 48.52 to 51.47 % (CI run of e0d2cc8), at 2.48 mW against 1.88 and 586.7 ps of delay
       against 512.8 (obuf deck at tt, by hand). band_margin at ss falls from 16.35 to 12.18 % (CI run of e0d2cc8).
     - bench ``duty`` (row duty_cycle); bench ``obuf`` (duty 49.88 % at tt, 12.4 fF input); bench ``vco`` at ss
       (band_margin, band_margin_search).
   * - B-7
     - moderate
     - ``pll_obuf`` had no power-down and drew about 0.4 mW of bias with the ring stopped. With the tail off, o1
       and o2 float and the inverters behind them drew 420 uA at tt.
     - A pin ``en``, tied to ``pll_core``'s own: a 16 um PMOS in series with the reference resistor cuts the bias
       and nbias is pulled low, two 0.3 um devices hold o1 low and o2 high, and both synchroniser flops are cleared
       through their slave nodes, so clk_out, clk_loc and the gate are low.
     - bench ``obuf``: 0.061, 0.282 and 0.042 uA with en low at tt, ss and ff, the clear in 59 to 116 ps, no pulse
       on clk_out while the gate is closed during the ring's start, shortest pulse 0.83 ns after out_en opens it.
   * - B-8
     - moderate
     - With en low the pump leaks 206 nA into vc through the DN switch at ff, 1.14 V and 125 C (schematic), so vc
       drifts while the reference is lost.
     - A fix of four minimum devices at the switches brings CP1 to 9.4 nA and CP2 to 24.9 nA (schematic). It is
       not applied, because the pumps are drawn and would need their layout, LVS and extraction again.
     - open (``crossing_cp_hot``).
   * - B-9
     - moderate
     - The filter clamped vx to a 0.40 VDD tap while any preset was on. The tap misses MR's own bias by up to
       60 mV at ss and ff, so releasing the preset at LOCKING stepped vc by 0.91, 28.5 and 33.3 mV at tt, ss and ff.
     - The clamp acts only on the search codes 01 and 11. On code 10 (BIAS and CAL's 32-cycle settle) vx settles
       on MR itself, and the release step is 0.24, 1.03 and 0.36 mV. The model at ss then gives 3.48 and 5.12 us
       from LOCKING to lock.
     - bench ``lf``; rows locking_time_300 and locking_time_600 (bench ``model``).
   * - B-10
     - minor
     - The gate current of the I_R filter's MOS capacitor flowed through the filter's 530 kOhm, so with the filter
       in I_R was 1.07 % low at tt and 2.64 % low at ff, 1.26 V and 125 C, and drifted by that much after the
       bypass opened.
     - The capacitor is a 6.8 pF cap_cmim (67.2 um square) and the off switch Xfoff is 0.3 by 2 um. I_R is now
       0.018 % low at tt and 0.129 % low at ff, 1.26 V and 125 C.
     - bench ``bias`` (``ir_leak_pct``).
   * - B-11
     - minor
     - In the controller's flow the power ring's via stacks sat 0.2 um from pins on the die's edge with the
       platform's 17.5 um core margin, and one Metal3 spacing violation survived 16 iterations of the detailed
       router. The flow's final report also gives only the worst slack over both corners.
     - A 25 um core margin, and the bench times each corner again with OpenSTA on the final database and
       parasitics, one corner loaded at a time, and checks the worse against the flow's own figure.
     - bench ``flow`` (rows flow_route, flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast: 0
       violations and 5.186, 0.275, 6.261 and 0.117 ns by hand); ``tests/test_flow_reports.py``.
   * - B-12
     - moderate
     - The model's settled offset lay 7 to 20 ps below the settling run's. Measuring the detector's widths on the
       product's own edges with the pumps' switch gates as load widened the gap to 21 to 27 ps at N = 12, because
       the pumps' charge under the detector's own output edges rises 1.2 to 1.4 times faster than Icp per ps of
       lag, which widths times DC currents do not carry.
     - The model bench and each loop bench drive one extracted ``pll_cp`` from the detector at the lock point, at
       zero and 20 ps of lag, and the model carries the balance as an equivalent width (``charge_skew_ps``). In the
       CI run of e0d2cc8 the offsets lie 2.8 to 6.4 ps apart and the step error reads 3.4 to 6.9 %.
     - rows model_agreement_300 and model_agreement_600; ``tests/test_detector_skew.py``.
   * - B-13
     - moderate
     - With the buffer's larger pair, the loop benches' tuning runs still loaded the ring with a plain gate tied to
       ground, which sees the whole channel, so the fitted ring missed the transistor ring by 0.15 % and one of the
       ten transistor cycles corrected with the wrong sign at N = 12 (tt and ss, by hand).
     - The tuning runs copy the buffer's bias, pair and mirrors from its cell (fit error 0.025 % at tt). The model
       bench keeps the plain gates, because its band 0 ring at -40 C did not settle with the copy, so the model's
       rings run about 0.15 % slower than the loop's fitted ring.
     - rows fit_error_300, fit_error_600, in_lock_sign_300 and in_lock_sign_600; ``tests/test_buffer_inputs.py``.

The bias deck's own vctrl search now keeps a bracket and finds every case at tt, ss, ff and at ff, 1.26 V and
125 C, where it used to end 2 % off. The bias deck also sweeps CP1 at the bias cell's largest Icp and reads mismatch
1.13, 1.78 and 1.90 % and DN span 0.70, 1.21 and 1.41 % at tt, at ff with 1.14 V and 125 C, and at ss MOS with bcs
passives. The div bench sets a tighter charge tolerance on odd-N runs with large steps, so the prescaler's race is
no longer crossed in one step (hold margins 112.2, 165.4 and 81.4 ps at tt, ss and ff). The bypass's response has
more than one pole, and a two-pole fit moves the LOCKING-to-lock times by at most 0.04 us.
