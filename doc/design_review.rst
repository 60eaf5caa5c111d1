Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and worked concrete cases
through it. Each finding below is kept with its failing case, its severity, the fix, and the test or run that shows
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
       damping_constant are pending.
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
     - pending (``review_dr4``): the logic is not built yet.
   * - DR-5
     - serious
     - Counting started as the preset switched, so band edges read 40 to 90 counts inward.
     - The controller waits 32 reference cycles after every preset, band change and BIAS. The preset source
       impedance is at most 2 kOhm.
     - ``bench/pll_lf.sp`` (bench ``lf``): vc settles within 2 mV in 240, 370 and 153 ns at tt, ss and ff,
       against the 1280 ns wait. The logic bench's cold start is pending.
   * - DR-6
     - serious
     - A VCO at -92 dBc/Hz at 1 MHz alone used most of the 15 ps jitter budget.
     - VCO phase noise at most -97 dBc/Hz at 1 MHz at the slow corner.
     - pending (``review_dr6``): phase noise by source comes with the model.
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
       and ff. The logic check that the gate is closed outside LOCKED is pending.
   * - DR-9
     - moderate
     - At 1.14 V a 2.0x band left the worst target 18 % of margin, and the overlap row could not see it.
     - Bands of at least 2.1x at 1.2 V, taps at 0.27, 0.5 and 0.69 of VDD, and the row band_margin.
     - the ``vco`` bench's ``margin_pct``: 22.7, 20.6 and 27.1 % at tt, ss and ff.
   * - DR-10
     - moderate
     - With G = 3 and fn = 0.6 MHz the peaking reached 2.0 dB and the bandwidth 2.5 MHz at +25 % in fn.
     - fn = 0.5 MHz, G = 4, damping 1.05, budgeted with the third pole and the sampling delay.
     - the loop numbers in the README; the model rows are pending.
   * - DR-11
     - moderate
     - The CPU table left out the faults, the pump layout's configuration and the loop bench's own block runs.
     - The table counts them, and the loop bench measures only what its run needs.
     - The CPU time of the loop runs is in the README; the whole CI time is pending (``review_dr11``).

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
       converter, and the change has not had a review of its own yet.
     - ``bench/pll_vv.sp`` (bench ``vv``): active from 0 V to the top of the window at tt, ss and ff. The review
       of the change is pending (``review_vv_change``).
   * - B-3
     - moderate
     - This ring draws nearly the same I_T at a given frequency in every band, and I_T grows as f^1.3 rather than
       f^2, so a resistor mirror weighted in proportion to each band's beta spread I_R about 3x.
     - The band weights of the resistor mirror are fitted at each band's middle ratio. I_R still moves by up to
       29 % within a band.
     - ``bench/pll_bias.sp``; the spread is pending (``ir_spread``) until the model rows measure the damping.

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
     - ``bench/pll_bias.sp`` prints the pole (``ir_pole_khz``). The model's share is pending
       (``review_ir_path``).
   * - R2-2
     - serious
     - Cold start at N = 12 at the fast corner: CAL presets the top band to its high tap, fb runs above 75 MHz,
       four fb edges fit in one reference period, ``pll_refmon`` flags a lost reference, and the sequencer enters
       LOCKING from an unfinished CAL in a band that cannot reach 300 MHz.
     - Outside LOCKED, ``pll_refmon`` trips only after eight fb edges, and a loss during CAL restarts CAL.
       The rule is in the controller's description in the README.
     - pending (``review_refmon_cal``): the logic is not built yet. The top band reaches 1.37 GHz at ff
       (``vco`` bench), so the case is real.
   * - R2-3
     - serious
     - No transistor run used an odd ratio, so a divider that misses its one divide-by-3 cycle at the slow corner
       would lock N = 23 at 550 MHz unnoticed, and the lock rows would still pass.
     - ``bench/pll_div.sp`` runs the transistor divider at N = 12, 13, 23 and 24 at the VCO's top frequency plus
       10 % and counts every fb period. The loop benches count a cycle as locked only when its fb period holds
       exactly N clock cycles.
     - bench ``div`` (``div_errors``); ``bench/pllmeas.py`` ``locked_cycles`` and its tests. The model bench's
       divider run is pending with the model.
   * - R2-4
     - moderate
     - A negative static phase error passed its row at any size, because the row has only a maximum and the
       mean offset could cancel the mismatch term.
     - Static phase error is the magnitude of the mean offset plus the largest magnitude of the mismatch terms.
     - ``bench/pllmeas.py`` ``static_phase_error`` and its tests, with offsets of both signs. The printed row waits
       for the pump bench's mismatch term (pending).
   * - R2-5
     - serious
     - A pump that fails in the field stops the loop from locking, and the self-test, which starts only in lock,
       never reports it.
     - ``bist_start`` is accepted whenever the PLL is enabled, and if lock is not reached within 512 reference
       cycles the test sets ``lock_fault`` and ``bist_done``.
     - pending (``review_bist_nolock``): the logic is not built yet. The rule is in the controller's description.
