# Fabric clock PLL on IHP SG13G2

A clock multiplier for the network-on-chip of a switch ASIC. It multiplies a 25 MHz reference by N = 12 to 24 and
gives 300 to 600 MHz to the fabric, from 1.2 V ± 5 % over −40 to 125 °C, with sg13_lv devices only. The loop is a
self-biased adaptive-bandwidth charge-pump PLL after Song et al. ("An Adaptive-Bandwidth CMOS PLL with Low Jitter
and a Wide Tuning Range", Journal of Semiconductors, 2008): two pumps in the ratio 1:G drive a passive filter whose
resistor is a diode-connected NMOS biased from the ring's own current, so the bandwidth follows the reference and
the damping stays put over N. A frequency monitor lets the controller pick the band and test the loop in the field.

The datasheet (`doc/datasheet.md`) is written for a designer who integrates the IP: pins of `pll_core` and
`pll_ctrl`, registers, operation, and every row with its bench, run and netlist.

## Block diagram

```
            ratio[4:0]                      band[1:0]
 ref ─┬─► PFD ─up/dn─► CP1 (Icp) ──► vc ──┬─► V-V ─vctrl─► VCO ring ──► obuf ──► clk_out (fabric)
      │    ▲  near      CP2 (4·Icp) ─► vx │   conv.        + replica ─vbn─┐  │
      │    │                     filter: C1 vc–vx, MR vx–vss, C2 vc–vss  │  └─► clk_loc ─┬─► ÷2/3 TSPC ─► counter ─► fb
      │    └───────────────────────── fb ◄──────────────────────────────────────────────┘
      │          bias (ratio, band): Icp = I_T·M(band, N)/N, I_R = I_T·M_R(band)/N² ──► CP1, CP2, MR
      └─► fmon: counts clk_loc/2 over 32 ref cycles ─► count[9:0]
```

## Results

The pumps' figures are from their extracted layout (Magic's capacitance, parallel fingers merged), in every loop
bench and in the pumps' own configuration. All other figures are from schematics with the PDK's models, junction
areas from the model's own defaults and estimated wire loads (`cparasitic`), or from the loop model with its
parameters measured on them.

The rows below are from one `signoff run signoff/pll.toml`, through `.ci/run` on a clean clone at commit
2f12af1, which printed them with each bench's figures. The model rows come from bench `model` (the loop model
with its blocks measured at that corner), the lock rows from the loop benches' settling runs, the in-lock rows,
fit error and power from their transistor runs, the static phase error from the settling run's mean offset
and the pump mismatch runs, the spur from the transistor run and the settled ripple with the mismatch kick, and
the model agreement from the model run against the settling run, and the self-test rows from the loop benches'
self-test runs. The rows from fit_error_300 down are the project's own.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| range_low | ≤ 300 MHz | 180.8 | 140.2 | 236.4 | `vco` |
| range_high | ≥ 600 MHz | 1014 | 698.1 | 1518 | `vco` |
| band_overlap | ≥ 5 % | 56.19 | 44.37 | 79.76 | `vco` |
| band_margin | ≥ 10 % | 23.59 | 16.35 | 21.2 | `vco` |
| peaking_300 | ≤ 2 dB | 1.344 | 1.089 | 1.725 | `model` |
| peaking_600 | ≤ 2 dB | 1.315 | 1.041 | 1.495 | `model` |
| bandwidth | ≤ 2.5 MHz | 1.74 | 1.848 | 2.06 | `model` |
| bandwidth_tracking | ≤ 20 % | 13.36 | 12.8 | 15.91 | `model` |
| damping_constant | ≤ 20 % | 8.087 | 5.199 | 14.87 | `model` |
| jitter | ≤ 15 ps | 8.202 | 9.876 | 7.675 | `model` |
| jitter_stretch | ≤ 12 ps | 8.202 | 9.876 | 7.675 | `model` |
| ramp_lock_300 | ≤ 0 cycles | 0 | 0 | 0 | `model` |
| ramp_band_300 | ≤ 0 changes | 0 | 0 | 0 | `model` |
| ramp_lock_600 | ≤ 0 cycles | 0 | 0 | 0 | `model` |
| ramp_band_600 | ≤ 0 changes | 0 | 0 | 0 | `model` |
| lock_tt | ≥ 10 cycles | 44 | – | – | `loop_n24` |
| lock_600 | ≥ 10 cycles | 44 | 33 | 54 | `loop_n24` |
| lock_300 | ≥ 10 cycles | 49 | 36 | 60 | `loop_n12` |
| in_lock_count_300 | ≤ 0 cycles | 0 | 0 | 0 | `loop_n12` |
| in_lock_count_600 | ≤ 0 cycles | 0 | 0 | 0 | `loop_n24` |
| in_lock_sign_300 | ≤ 0 runs | 0 | 0 | 0 | `loop_n12` |
| in_lock_sign_600 | ≤ 0 runs | 0 | 0 | 0 | `loop_n24` |
| divider_count | ≤ 0 periods | 0 | 0 | 0 | `div` |
| static_phase_300 | ≤ 150 ps | 48.15 | 63.35 | 27.03 | `loop_n12` |
| static_phase_600 | ≤ 150 ps | 50.86 | 68.1 | 26.08 | `loop_n24` |
| power | ≤ 30 mW | 9.555 | – | – | `loop_n24` |
| reference_spur | ≤ -35 dBc | – | -47.1 | – | `loop_n24` |
| model_agreement_300 | ≤ 20 % | 4.471 | 5.08 | 7.046 | `loop_n12` |
| model_agreement_600 | ≤ 20 % | 4.366 | 5.201 | 4.429 | `loop_n24` |
| logic_reset | ≤ 0 outputs | 0 (no corner) | – | – | `logic` |
| selftest_300 | ≤ 1 % | 0.1469 | 0.1414 | 0.1647 | `loop_n12` |
| selftest_600 | ≤ 1 % | 0.06091 | 0.06627 | 0.09659 | `loop_n24` |
| logic_bench, flow rows | | not built | | | open |
| fit_error_300 | ≤ 0.2 % | 0.02321 | 0.02851 | 0.0148 | `loop_n12` |
| fit_error_600 | ≤ 0.2 % | 0.02062 | 0.03237 | 0.026 | `loop_n24` |
| locking_time_300 | ≤ 10 µs | 3.4 | 5.56 | 4.88 | `model` |
| locking_time_600 | ≤ 10 µs | 4.44 | 4.76 | 3.92 | `model` |
| fb_edge_300 | 0.9 to 1.1 | 0.9492 | 0.9436 | 0.9431 | `loop_n12` |
| fb_edge_600 | 0.9 to 1.1 | 0.95 | 0.9585 | 0.9515 | `loop_n24` |
| logic_lint | ≤ 0 warnings | 0 (no corner) | – | – | `logic` |
| logic_latches | ≤ 0 latches | 0 (no corner) | – | – | `logic` |

The same run signed off the drawn pumps (`signoff run signoff/pll_cp.toml`, `SIGNOFF PASS`): cp_charge read 0.332,
0.370 and 0.230 fC at tt, ss and ff, and cp_charge_hot_low 0.287 fC at ff, 1.14 V and 125 °C, against 0.4 fC, on
the extracted netlist. The model-row fault (`tests/faults/icp_band_leg.patch`, a band leg of the pump current
switched by the wrong band decode) is caught by bandwidth_tracking (22.98 to 23.87 % over the three corners), and the
layout fault (`tests/faults/dump_plate_short.patch`, the CP1 dump capacitor's top plate joined to a CP2 capacitor)
by LVS. The logic bench, the flow and the duty bench, with the faults planted on the vco and logic benches,
were added after that run. Their figures by hand are given under Blocks and Controller, and the items still open
are listed in `signoff/pending`.

The datasheet holds the same rows with each figure's run and netlist, in tables that `doc/datasheet_table.py`
generates from the run's report.

## Status

Every analog block, the divider and the monitor are transistor-level schematics in `spice/`, the two charge pumps
are drawn (`layout/pll_cp.py`) and signed off as a block, and the controller is synthesisable SystemVerilog in
`rtl/`. Every loop bench simulates the pumps' extracted layout. The loop locks at tt, ss and ff at N = 12 and
N = 24 in the two-run form described under Run cost, and the loop model (`model/`) gives the loop's dynamics,
jitter, temperature ramp and the time from LOCKING to lock after a cold start at every corner from block runs at
that corner. The loop benches compare the model with the transistor run on the same phase step, and print the
static phase error with the pumps' fixed-seed mismatch and the reference spur. They also run the self-test on
transistors (converter, ring, buffer and monitor over the monitor's whole window) in a second process beside the
settling run.

The controller has its self-checking logic bench, cocotb cases in Icarus around the loop model, and goes through
the kit's stock OpenROAD flow (`flow/`). The duty bench runs the converter, ring and buffer at 600 MHz over 30
mismatch samples. Each of these was run by hand on the tree as it stands, and the next CI run gives their rows.

The main open items are the loop's limits at the temperature ends of the process corners, which no row judges
(`review_cr4`), the converter's gain and noise at the slow and cold crossing, the pumps' mismatch and leakage at
the hot crossings, the VCO's share of the power budget and the detector's skew, which the model does not carry.
The flow's metal fill and its LVS were not run. Each item is listed with its reason in `signoff/pending`.

The one-run loop with every block on transistors is too slow for CI (about two CPU hours for 120 reference cycles
at N = 24), so CI uses the two-run form. `make lock` runs that form at tt and N = 24 and draws the lock plot, and
`make lock-one-run` runs the one-run deck by hand.

`signoff` is the project's sign-off tool and must be installed to run the checks. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. Today the run ends `SIGNOFF OPEN`: every item not met yet is listed with its
reason in `signoff/pending`, which CI prints.

## Loop bench figures

The loop benches print more than their rows. These figures are from the same run.

| Figure | N = 24 tt | N = 24 ss | N = 24 ff | N = 12 tt | N = 12 ss | N = 12 ff | Run |
|---|---|---|---|---|---|---|---|
| band | 2 | 3 | 1 | 0 | 1 | 0 | tuning |
| vc at lock (V) | 0.664 | 0.648 | 0.620 | 0.586 | 0.563 | 0.419 | tuning |
| mean fb − ref, last 10 cycles (ps) | 1.5 | 5.3 | 6.1 | 9.0 | 10.3 | 13.5 | settling |
| the same in the model's step response (ps) | −5.9 | −5.8 | −5.0 | −6.4 | −7.2 | −6.1 | model |
| peak-to-peak, last 16 cycles (ps) | 1.9 | 3.0 | 1.0 | 1.8 | 4.2 | 2.1 | settling |
| fb 10 to 90 % rise, settling run / transistor run (ps) | 91 / 96 | 133 / 139 | 63 / 67 | 91 / 96 | 133 / 141 | 64 / 67 | both |
| largest pump mismatch term (ps) | −49.4 | −62.8 | −19.9 | −39.2 | −53.0 | −13.5 | pump mismatch |
| spread of the mismatch terms, 1 σ (ps) | 22.5 | 28.3 | 10.5 | 17.4 | 24.9 | 5.7 | pump mismatch |
| model against settling run, first 60 cycles (%) | 4.4 | 5.2 | 4.4 | 4.5 | 5.1 | 7.0 | settling and model |
| converter's capacitance on vc (pF) | 0.437 | 0.444 | 0.409 | 0.419 | 0.427 | 0.397 | step model |
| fit error (%) | 0.021 | 0.032 | 0.026 | 0.023 | 0.029 | 0.015 | transistor |
| vc drift over ten cycles (mV) | 0.66 | 0.51 | 0.57 | 0.53 | 0.45 | 0.46 | transistor |
| fb periods with other than N clocks | 0 | 0 | 0 | 0 | 0 | 0 | transistor |
| correction of the wrong sign | 0 | 0 | 0 | 0 | 0 | 0 | transistor |
| 25 MHz sideband of clk_loc, last 5 cycles (dBc) | −48.6 | −53.8 | −50.7 | −53.7 | −54.6 | −55.5 | transistor |
| the same from vc's ripple through Kvco (dBc) | −48.6 | −51.8 | −68.5 | −56.2 | −56.8 | −66.7 | transistor |
| the same from the settled vc ripple (dBc) | −58.5 | −65.9 | −59.9 | −69.1 | −77.1 | −72.0 | settling |
| settled ripple with the mismatch kick (dBc) | −46.1 | −47.1 | −51.0 | −54.3 | −54.8 | −60.7 | settling |
| spur figure, the larger of the first and the last of these four (dBc) | −46.1 | −47.1 | −50.7 | −53.7 | −54.6 | −55.5 | both |
| power (mW) | 9.56 | 9.56 | 9.58 | 4.89 | 4.50 | 5.31 | transistor |
| monitor count / clk/2 cycles over its gate | 380 / 380.2 | 380 / 380.2 | 380 / 380.4 | 192 / 191.7 | 192 / 191.7 | 192 / 191.7 | self-test |
| clk_loc over the gate (MHz) | 594.11 | 594.14 | 594.32 | 299.56 | 299.58 | 299.51 | self-test |

The mean offset is the loop's own static offset in the settling run. The static phase error adds to its magnitude
the largest magnitude of ten pump mismatch terms. Each term comes from one extracted `pll_cp` at the bench's corner
with the kit's MOS mismatch section and a fixed seed (101 to 110), fed Icp through a kit resistor, vc and vx held at
the settled point through kit resistors and driven by equal UP and DN pulses of the detector's reset width through
kit inverters. The term is CP1's net charge into vc over one update, less that of the same deck without mismatch,
divided by Icp and taken with the sign that cancels it (a net charge into vc gives fb early). The largest of ten
draws has its median at 1.83 σ.

The spur row takes the larger of two figures. The first is the 25 MHz sideband of clk_loc in the transistor run,
from its rising edges over the run's last five reference cycles, fitted as a line plus a slow drift and sinusoids at
25, 50 and 75 MHz, read as narrowband phase modulation. Those cycles still correct the run's 0.75 ns start, so it
reads above the loop's own ripple. The second is the settled vc ripple of the settling run plus the kick that the
largest mismatch term gives through CP2: held at that offset, the loop cancels CP1's extra charge, but CP2 then puts
G·Icp·Δt into vx every update. That charge lifts vc by G·Icp·Δt/C2 (C2 with the converter's load) and decays with
R·C1·C2/(C1 + C2), 7 to 12 ns, and the bench adds that train's exact tones to the ripple before reading its 25 MHz
sideband through Kvco. At N = 24 the kick sets the row (−46.1 dBc at tt, −47.1 at ss, against the −35 dBc limit).

Before the settling run drove fb through a copy of the counter's output stage, its fitted fb had a 233 ps edge,
and the set/clear detector fires DN later on a slow edge (`skew_230_ps` 74 ps against `skew_80_ps` 9.3 ps in the
pfd deck at tt). The settled offset then read −43.0 ps at N = 24 and tt, and the model, which has no such skew, was
11.8 % off the settling run. With the counter's own edge and the converter's load on vc in both the settling run
and the model, the offset is +1.5 ps and the step error 4.4 %, close to the 4 to 6 % of the first detector. What
is left between them is mostly the detector's skew at the real edge: the settling run's offset lies 7 to 20 ps
above the model's at every corner and ratio, near the pfd deck's skew for an 80 ps edge (9.3, 15.1 and 5.2 ps at
tt, ss and ff), which the model does not carry. The detector's drives were not retuned.

The lock plot below is written by `make lock`, which runs bench `loop_n24` at tt in its two-run form and plots vc
and fb − ref over the settling run (from its 2 ns phase step) and over the ten cycles of the transistor run. The
plot in the tree comes from a `make lock` run on 716c19c with uncommitted changes in the work tree (among them the
output buffer's `en` pin, but not yet its redraw for matching), whose figures equal those of the CI run above at tt
(44 locked cycles, 50.86 ps static phase error, 9.555 mW). That run took 25.4 minutes of wall time and 33.4 CPU
minutes, with the load average near 11 on the eight cores. Its serial branch (tuning, settling run, step comparison,
transistor run, pump mismatch) took 1032 CPU seconds and the self-test run beside it 961.

![Lock transient](doc/lock_transient.png)

## Loop design

CP1 drives vc with Icp and CP2 drives vx, the node between C1 and the diode MR, with G·Icp. C1 is charged by CP1
alone while MR carries both pumps' current, so for the same damping C1 is 1/(1 + G) of a single-pump filter.

    ωn² = Icp·Kvco / (N·C1)   (Kvco in Hz/V)      ζ = ½·(1 + G)·R·C1·ωn,   R = 1/gm(MR)

Both currents are copied from one stage's tail current I_T through legs switched like the ring's own. Icp =
k·I_T·(M_b + m(N))/N, where the band weight M_b is 27, 22, 20 and 15 units for bands 0 to 3 and the ratio weight
m(N) adds 3, 2 and 1 units for N's bits 4, 3 and 2. I_R = I_T·M_R(band)/N² feeds MR, so R follows 1/√I_R. The
band weights make up for Kvco, which rises about 1.3 times a band while I_T at a given frequency stays nearly the
same. The ratio weight is small, because with I_R ∝ I_T/N² the damping goes as √(units·Kvco/M_R) with no N in it,
so any larger ratio weight raises ζ with N within each band.

The figures below are from the model bench at tt in the CI run named under Results, taken at each N's lock point
in its best band, with the blocks measured on the schematic.

| Quantity | N = 12, 300 MHz | N = 24, 600 MHz |
|---|---|---|
| Band (of 0 to 3), vc at lock | 0, 0.585 V | 2, 0.663 V |
| Kvco at lock | 0.45 GHz/V | 0.76 GHz/V |
| Icp | 15.1 µA | 16.8 µA |
| I_R, R | 45.4 µA, 2.67 kΩ | 41.8 µA, 2.79 kΩ |
| G, C1, C2 | 4, 50 pF, 3.03 pF | 4, 50 pF, 3.03 pF |
| converter's capacitance on vc | 0.42 pF | 0.44 pF |
| fn, ζ | 0.54 MHz, 1.17 | 0.52 MHz, 1.18 |
| −3 dB bandwidth, peaking | 1.74 MHz, 1.34 dB | 1.69 MHz, 1.32 dB |

The plan sized Icp at 2.5 µA from ωn² = Icp·Kvco/(N·C1) with Kvco in rad/s/V, which drops the 2π of the
detector's gain. The first behavioural loop rang, and Icp is now about six times larger (see `doc/failures.rst`).

The I_R mirror is low-passed at about 40 kHz, by a 530 kΩ rhigh and a 6.8 pF cap_cmim (67.2 µm square). Without
that, a rise of vc lifts I_T, I_R and vx, and C1 carries the rise back to vc, a positive feedback path with a gain
of about 0.5 at N = 12. The model carries this path. The filter's capacitor used to be a MOS gate, whose gate
current flowed through the 530 kΩ and left I_R 1.07 % low at tt and 2.64 % low at ff, 1.26 V and 125 °C, and it
drifted by that much after the bypass opened. With the cap_cmim and a 0.3 by 2 µm off switch (Xfoff) the bias deck
reads 0.018 % at tt and 0.129 % at that crossing (`ir_leak_pct`, schematic, by hand).

The filter is slow on purpose, and that hurts at the start. The band search ends in band 3 at the high preset tap,
where I_R is 200 to 400 µA against about 45 µA in lock, and a 4 µs filter still holds much of that when LOCKING
releases the preset. In the model under the controller's RTL lock then came about 14.5 µs after LOCKING at N = 12.
We bypass the filter's resistor with a transmission gate (pin `ir_fast`) while a preset is on and through
acquisition, so I_R follows the band and vc in use within about 200 ns (pole 3.5 to 4.6 MHz, bench `bias`). The
controller opens the bypass once its lock detector has seen 16 consecutive cycles with `near` high, well before the
64 that assert lock. Opening it at LOCKING instead would leave I_R about 1.5 times high at ff and N = 12, because
the middle tap lies 0.21 V from the lock point there, and that case is the slowest to lock. A relock after a loss
of lock or reference keeps the filter, since I_R is already at its value. The positive path above acts without the
filter during acquisition, but its gain stays under one and the model carries it.

While a preset is on, C1 would settle through MR alone, and MR cuts off on a down step. The filter therefore ties
vx to a ladder tap at 0.40·VDD, but only on the search codes 01 and 11. On code 10, which holds vc at the middle
tap through BIAS and CAL's 32-cycle settle, vx settles on MR itself. The tap misses MR's own bias by up to 60 mV
at ss and ff, so a clamp that stayed on until LOCKING moved vx by that much when the preset was released. Now the
step on vc at the release is 0.24, 1.03 and 0.36 mV at tt, ss and ff, against 0.91, 28.5 and 33.3 mV with the clamp
on every code (schematic, by hand). With this filter the model at ss gives 3.48 and 5.12 µs from LOCKING to lock
(rows locking_time_300 and locking_time_600, by hand).

`make start` runs the settling run from the product's own start at N = 12 and ff, the worst case: the filtered gate,
vc and vx where the search leaves them in band 3 at the high tap (from a band 3 ring at that tap and an operating
point of the bias cell, pumps and filter), 32 cycles of CAL's settle state in the chosen band with the middle tap,
then LOCKING, with ir_fast dropped when the controller would drop it. ngspice's control loop stops at each rising
reference edge, samples the run's own `near` and runs the lock detector's count, and the bench checks that count
against the RTL's rule in Python. The figures below were run by hand on the tree committed as 4746c11 (schematics,
extracted pumps, ring and dividers fitted), with the loop model started from the same state beside them.

| Start run, N = 12 | ff | tt |
|---|---|---|
| vc, filtered gate and I_R at the end of the search (V, V, µA) | 0.905, 0.288, 411 | 0.849, 0.274, 268 |
| vc and I_R at LOCKING (V, µA), lock point (V) | 0.632, 70.2, 0.419 | 0.598, 46.8, 0.586 |
| bypass opened after LOCKING (cycles), model | 72, 75 | 42, 49 |
| LOCKING to LOCKED (cycles, µs), model | 120, 4.80; 123, 4.92 | 90, 3.60; 97, 3.88 |
| locked cycles, mean offset and peak-to-peak over the last 16 (ps) | 126, 17.7, 1.6 | 160, 12.2, 2.3 |
| reference cycles, CPU of the run (s) | 298, 1168 | 299, 1054 |

At ff vc falls from 0.63 V to 0.33 V within about 250 ns of LOCKING, the loop slips one cycle and it has settled
about 2.3 µs after LOCKING. The first attempt stopped with "Timestep too small" 1.58 µs after LOCKING at ff on an
edge of the fitted counter's drive node, so the start run steps at most 300 ps, against 400 ps in the loop
benches. A later run at ss locked 126 cycles (5.04 µs) after LOCKING, against 5.84 µs from the start
bench's own model. Each corner has run from one fb phase at LOCKING only, because the start mode takes no fb phase
setting. The start run's emulated lock detector now follows the compared-cycle rule described under Controller,
which moves its earliest bypass release from edge 17 to edge 20 after LOCKING. The table above was run before that
change.

## Blocks

| Cell | Function | Testbench (bench name) | Figures at tt |
|---|---|---|---|
| `pll_pfd` | reset PFD with two set/clear stages (69 MOS), 305 ps reset pulse, `near` flag, reset input | `bench/pll_pfd.sp` (`pfd`) | gain 1.07 at ±200 ps, −2.5 ps at zero offset; DN later than UP by 9.3 ps for an 83 ps fb edge and 74 ps for a 233 ps one |
| `pll_cp` | CP1 and CP2 (4:1), current steering, folded-cascode dump amplifiers; drawn (`layout/pll_cp.py`) | `bench/pll_cp.sp` (`cp`) | extracted: 0.33 fC an update at worst over the window, 0.42 mW |
| `pll_bias` | copies I_T from vbn through band-switched legs, ÷N mirrors, I_R low-passed by rhigh and a cap_cmim, with a bypass (`ir_fast`) | `bench/pll_bias.sp` (`bias`) | Icp 13.7 µA, I_R 46.2 µA at N = 24 (band 3), I_R pole 39 kHz, 4.1 MHz bypassed, I_R settles in 180 ns from band 3 to band 0 bypassed (all with the earlier MOS capacitor); I_R 0.018 % low with the filter in |
| `pll_lf` | C1 50 pF, C2 3 pF, MR, preset ladder with T-switched taps, vx clamp on the search taps | `bench/pll_lf.sp` (`lf`) | R = 2.68 kΩ, 0.002 nA into vc with preset 00 (0.64 nA at ff and 125 °C), preset source 1.04 kΩ |
| `pll_vv` | inverting V-V converter, clamp on vctrl | `bench/pll_vv.sp` (`vv`) | active over the whole window, gain ratio 1.085, 39.5 nV/√Hz at 100 kHz referred to vc |
| `pll_vco` | four symmetric-load stages, replica bias, two band bits | `bench/pll_vco.sp` (`ring`) | 4.8 mW at 534 MHz (band 2) |
| `pll_obuf` | differential-to-CMOS, retimed fabric gate into 1 pF, power-down on `en` | `bench/pll_obuf.sp` (`obuf`), `bench/duty_bench.py` (`duty`) | duty 49.88 %, delay 586.7 ps, 2.48 mW, 12.4 fF on each ring output, 0.061 µA with en low; no pulse under 0.83 ns on disable |
| `pll_prescaler` | TSPC ÷2/3 | `bench/pll_prescaler.sp` (`prescaler`) | ÷2 and ÷3 at 1.15 GHz, 114 ps hold margin at 300 MHz |
| `pll_counter` | 4-bit TSPC down counter (108 MOS), one ÷3 cycle for odd N | `bench/pll_counter.sp` (`counter`) | N = 12 and 13, and N = 13 on a 6.7 ns clock phase |
| `pll_fmon` | ÷2 and 10-bit ripple counter over 32 reference cycles, gated by bit 5 of a static 7-bit reference counter (385 MOS), reads 1023 above 1023 | `bench/pll_fmon.sp` (`fmon`), `bench/pll_fmon_top.sp` (`fmon_top`) | 384, 192 and 96 counts at 600, 300 and 150 MHz, gate 1279.95 ns; count, done and gate held within 0.8 mV of the rails for 5 µs with the reference stopped (also at ss, ff, and ff at 1.26 V and 125 °C); 1068 inner counts and 1023 on the pins at 1.67 GHz |

The output buffer has its own power-down. With `en` low a 16 µm PMOS in series with the reference resistor cuts
the bias and nbias is pulled low, two 0.3 µm devices hold o1 low and o2 high so that the inverters behind them do
not sit between the rails, and a pull on each synchroniser flop's slave node clears both flops. clk_out, clk_loc
and the gate are then low, and the buffer draws 0.061, 0.282 and 0.042 µA at tt, ss and ff. The clear takes 59 to
116 ps. The obuf deck sees no pulse on clk_out while the gate is closed during the ring's start, and the shortest
pulse after out_en opens the gate is 0.83 ns against the 1.667 ns period.

The buffer was then redrawn for matching. The duty bench (`bench/duty_bench.py`, bench `duty`) runs converter, ring
(band 2) and buffer on transistors for one mismatch sample at −40, 27 and 125 °C in one ngspice process, with
clk_out into a 1 pF cap_cmim and vc set for 600 MHz, and prints the duty furthest from 50 %. signoff draws the
duty_cycle row's 30 seeds at tt. On the first buffer the samples read 46.00 to 52.92 %, three of them under 47 %,
and most of the worst sample's shift came from the minimum-length input pair (1 by 0.13 µm) and the mirrors and
inverters after it. We now use a tail of 8 times the reference (16/0.5 µm, about 330 µA), an input pair of 4/0.26 µm
in two fingers (12 fF a side), PMOS mirrors of 16/0.26 µm and NMOS mirrors of 8/0.26 µm in four fingers, and 1.5 µm
NMOS in the first inverters, which centres the duty. The ring's dummy loads (Xy1 to Xy3 in `pll_vco`) and the
benches' stand-ins for the buffer's input devices follow the new pair. The 30 samples now read 48.48 to 51.39 %. The
price is 0.6 mW, 74 ps more delay (586.7 ps against 512.8) and band_margin at ss down from 16.35 to 11.94 % (`vco`
at ss, range_high 671.6 MHz). A 2/0.26 µm pair kept 14.32 % of band_margin at ss but took the duty down to 47.23 %,
so the 4 µm pair stayed. The attempts are in Design failures, "Duty cycle under mismatch". These figures are from
the schematics, run by hand on this tree. One duty sample costs about 17 to 20 CPU seconds.

The vco bench also reads the margin that the band search itself sees (row band_margin_search, at least 10 %). It is
the least margin over N = 12 to 24 of the target inside the frequencies at the 0.27 and 0.69·VDD taps of the band
that the search picks, with the picks reproduced from `pll_bandcal`. Each band gets its own ring run at the low tap,
because the tuning curve bends near the bottom of the window. Before the buffer's redraw it read 20.78, 15.96 and
14.37 % at tt, ss and ff, and the bench's picks agreed with the RTL's (`pick_agrees = 1`, schematic, by hand). The
ring with its replica and the converter draw 6.56 mW at 600 MHz at tt in band 2 with the new buffer's load, against
the 6 mW that the plan gives the VCO (ring deck, by hand). The vco bench's fault
(`tests/faults/vco_replica_tail_units.patch`) gives the replica's group-a tail the ring's unit count (9) in place of
36, so the ring's tails run above their design current. Run by hand, it fails band_margin at tt and ss, and the
bench stops with an error at ff.

`spice/pll_div.spice` (prescaler and counter) and `spice/pll_core.spice` (everything) are the levels above. Each
testbench runs by `signoff sim signoff/pll.toml BENCH --corner tt` (or `ss`, `ff`). The block figures above are from
those runs at tt, each from the testbench's last run after its cell's latest change, outside CI, which runs
none of them. The sizes in the cells are taken from the gm/ID and delay tables in `tools/gmid/`, which
`tools/gmid/gmid_tables.py` generates from the PDK.

## Layout of the pumps

`pll_cp` is the one drawn block, because its dump and output nodes set the loop's offset and spur. `layout/pll_cp.py`
draws it with gdstk in about 480 lines: a function for a multi-finger MOS strip, one for a tap stripe, one for a
cap_cmim, a table of rows, and the wires by coordinates. There are no PCells, so no finger width can fall off the
kit's grid.

![pll_cp layout](doc/pll_cp_layout.png)

The PMOS half sits above the NMOS half, each row a strip of fingers with a dummy at either end. Every pump row runs
two CP2 units, then CP1, then two CP2 units, so the 1:4 ratio is common-centroid along the row, and each pump's ON
and OFF switches are interdigitated. The amplifiers' input pairs and mirrors are ABBA, and their tails follow the
pumps' pattern. The switch gate lines (up, upb, dn, dnb) run on Metal2 in their own tracks two pitches
apart and away from the outputs. The nets that leave a row run on Metal3 lanes over the CP1 stacks, with a vss lane
between the CP2 outputs (vx, dump2) and the CP1 outputs (vc, dump1). The five dump capacitors stand in a column on
the right. Every port is labelled on Metal2 or Metal3 in the top cell.

`make layout` writes `build/gds/pll_cp.gds`, extracts it with Magic through `signoff extract` and merges parallel
fingers with `layout/merge_fingers.py`, which keeps every extracted capacitor. Magic's netlist writes each of the
718 fingers as its own device, and the pump testbench on it had not finished its first transient after 11 CPU
minutes; the merged one (67 devices) takes about a minute a corner. `signoff/pll_cp.toml` names the merged netlist
as the extraction, and signoff checks that it matches the schematic and holds Magic's capacitance. `pll.toml` gives
`pll_cp` the same layout and netlist, so every loop bench simulates the extracted pumps. Neither the GDS nor any
extraction is committed.

| Figure (CI run of 70adc59, extracted; the run of 4746c11 printed the same cp_charge) | tt | ss | ff | ff, 1.14 V, 125 °C |
|---|---|---|---|---|
| cp_charge, worst charge an update over vc = 0.30 V to VDD − 0.35 V (fC, ≤ 0.4) | 0.332 | 0.370 | 0.230 | 0.287 |
| Icp in the testbench (µA) | 15.0 | 14.1 | 18.9 | 25.6 |
| CP1 UP/DN mismatch over the window (%) | 1.17 | 1.67 | 1.15 | 2.79 |
| CP1 DN span over the window (%) | 0.73 | 1.14 | 0.71 | 2.30 |
| power of one pump cell (µW) | 424 | 374 | 568 | 677 |

DRC (the kit's KLayout deck) reports no error, and LVS matches 63 devices and the 10 ports. The cell is 104 by
217 µm (22,553 µm²) with 1.80 pF of extracted wiring capacitance. The extracted charge an update is larger than the
schematic's (0.16, 0.31 and 0.10 fC at tt, ss and ff, run by hand). Runs with groups of extracted capacitors left
out traced the difference to the switch gate lines and the cascode-to-switch tracks, which slow the switch with
least overdrive at each end of the window, and the rows judge the extracted figure. With the pump powered down its
testbench leaks 3.3 nA into vc at tt and 29 nA at ss (125 °C) through its switches, which matters only while the
reference is lost. On the schematic at ff, 1.14 V and 125 °C it is 206 nA, through the DN switch. A fix of four
minimum devices at the switches brings that to 9.4 nA for CP1 and 24.9 nA for CP2 (schematic, by hand), but it is
not applied, because the drawn pumps would need their layout, LVS and extraction again.

The pump deck's kit resistor gives 22 to 25 µA at the hot crossings, more than the loop ever uses there. The bias
deck therefore also sweeps CP1 at the bias cell's own largest Icp. It reads UP/DN mismatch 1.13, 1.78 and 1.90 % and
DN span 0.70, 1.21 and 1.41 % at tt, at ff with 1.14 V and 125 °C, and at ss MOS with bcs passives (1.14 V, 125 °C),
against 2 % (bench `bias`, which simulates the extracted pumps, by hand).

## Pins of pll_core

| Pin | Direction | Function |
|---|---|---|
| ref | in | 25 MHz reference |
| ratio4..ratio0 | in | N, 12 to 24 |
| band1, band0 | in | ring band, 0 (slowest) to 3 |
| preset1, preset0 | in | vc preset: 00 off, 01 0.27·VDD, 10 0.5·VDD, 11 0.69·VDD |
| en | in | bias, converter, ring and output buffer enable; low also clears the buffer's out_en synchroniser |
| cp_en | in | pump enable; low holds vc on C1 |
| out_en | in | fabric clock enable, retimed in the buffer |
| div_rst | in | divider reset |
| pfd_rst | in | holds both detector flops cleared |
| ir_fast | in | bypasses the I_R mirror's filter |
| mon_start, mon_rst | in | monitor start and reset |
| clk_out | out | fabric clock, drives 1 pF |
| fb | out | divided clock, as seen by the PFD |
| near | out | both detector pulses under 1 ns at the last reference edge |
| count9..count0, done | out | monitor count (16·N at lock) and its done flag |
| vdd, vss | supply | 1.2 V ± 5 % |

## Controller

`pll_ctrl` (in `rtl/`) drives every control pin of `pll_core` from the reference clock. It holds `pll_regs`,
`pll_seq`, `pll_bandcal`, `pll_lockdet`, `pll_refmon` and `pll_bist`, one module a file. Everything runs on the
reference except the watch inside `pll_refmon`, which runs on fb. `rst_n` clears every flop at once and is released
through two reference flops. After reset the PLL is off with N = 24.

Writes are taken at the rising reference edge with `wr` high, and `rdata` shows the addressed register in the same
cycle.

| Address | Register | Fields | Reset |
|---|---|---|---|
| 0 | CTRL | bit 0 enable, 1 cal_start, 2 bist_start, 3 band_override, 4 out_en (cal_start and bist_start are strobes and read 0) | 0x00 |
| 1 | RATIO | ratio[4:0]; a value outside 12 to 24 is refused, the old ratio is kept and ratio_error is set | 24 |
| 2 | BAND | write: override band[1:0]; read: band on the pins | 0 |
| 3 | STATUS | 0 locked, 1 cal_done, 2 cal_fail, 3 bist_done, 4 freq_fault, 5 lock_fault, 6 ratio_error, 7 ref_lost | 0x00 |
| 4, 5 | COUNT | last monitor count, [7:0] and [9:8] | 0 |
| 6 | TEST | bit 0 cal_fault, a self-test ended by a failed band search | 0x00 |

STATUS bit 0 follows the LOCKED state. STATUS bits 1 to 7 and TEST bit 0 are sticky and are cleared by writing 1
to them. cal_done and cal_fail also clear when CAL is entered, and bist_done, freq_fault, lock_fault and cal_fault
clear when a test starts. Address 7 reads 0.

| State | en | preset | band | div_rst | pfd_rst | cp_en | ir_fast | out_en | Next |
|---|---|---|---|---|---|---|---|---|---|
| OFF | 0 | 00 | kept | 1 | 1 | 0 | 0 | 0 | BIAS when enabled |
| BIAS | 1 | 10 | kept | 1 | 1 | 0 | 1 | 0 | CAL after 32 cycles |
| CAL, search | 1 | 01, 11 | 0 to 3 | 0 | 1 | 0 | 1 | 0 | settle, or hold if no band fits |
| CAL, settle | 1 | 10 | chosen | 0 | 1 | 1 | 1 | 0 | LOCKING after 32 cycles |
| CAL, hold after cal_fail | 1 | 10 | kept | 0 | 1 | 0 | 1 | 0 | cal_start or a new ratio |
| LOCKING | 1 | 00 | chosen | 0 | 0 | 1 | 1 until settled | 0 | LOCKED on lock, CAL after 1024 cycles (256 on relock) |
| LOCKED | 1 | 00 | chosen | 0 | 0 | 1 | 0 | CTRL out_en | LOCKING on loss of lock or reference |

Clearing enable goes to OFF from any state. out_en falls at once and en four reference cycles later, so the
buffer's retimed gate closes while the ring still runs. en low then powers down the buffer with the bias, converter
and ring, and clears its synchroniser.

The band search presets the low tap, then the high tap, in bands 0 to 3. It waits 32 cycles after each change and
then takes one monitor count, read once the monitor's done has passed two flops. The band that holds 16·N strictly
between its two counts with the largest margin wins (the lower band on a tie), where the margin is the smaller of
the target minus the low count and the high count minus the target. With band_override set, the BAND register's
band is loaded and the search is skipped. The settle state then lasts the same 32 cycles, because ir_fast bypasses
the I_R filter through CAL and I_R reaches the override band's value within about 200 ns. It used to last 400
cycles, which was set for the filter before it had a bypass. cal_start, an accepted new ratio, or a loss of
reference during CAL restarts CAL.

The pumps are turned on in CAL's settle state, 32 cycles before LOCKING, because after cp_en rises they deliver
charge of the wrong sign for up to eight updates while their mirrors restart. LOCKING releases the preset, and
the detector's reset follows on a falling reference edge once the pumps have run for twelve cycles, so the first
comparison is correct for any offset within half a reference period. `pll_lockdet` synchronises `near` and asserts
lock after 64 consecutive compared cycles with it high, and drops lock after 4 without. It also flags `settled`
after 16 such cycles, and from then on the sequencer holds ir_fast low until the loop leaves LOCKING and LOCKED, so
a relock keeps the I_R filter.

A compared cycle is one whose reference edge found the detector out of reset. The detector holds `near` high while
its reset is held, so the lock detector takes the sequencer's reset request (`pfd_hold`) through a three-flop pipe
lined up with its `near` synchroniser. Only a compared cycle with `near` high counts toward lock and `settled`, and
any other cycle restarts the count, or counts as a miss in lock. Starting the count at the fall of pfd_rst alone
would still take two samples from before the first comparison. Before this rule, lock came after 49 compared cycles
in the logic bench's case of a reference lost and restored in phase (DR-22).

`pll_refmon` watches a Gray-coded reference heartbeat from fb. After 4 fb edges without a reference edge in
LOCKED, or 8 elsewhere (the top band at its high tap runs fb above 75 MHz at ff), it drops cp_en and the locked pin
directly, holding vc on C1, and its result reaches the reference side through two flops and sets ref_lost. When
the reference returns, the pumps come back on and the detector is released twelve cycles later.

With the watch's synchroniser, the trip comes on the 7th fb edge after the last reference edge in LOCKED and on the
11th outside it (logic bench). Note that until then the detector has seen fb edges with no reference edge, so DN
stays on for those 7 fb edges (about 280 ns at N = 24) and vc falls from 0.663 V to about 0.30 V before the pumps
stop. The relock from there takes 118 to 129 cycles without CAL (loop model at tt, four restart phases).

bist_start is accepted whenever the PLL is enabled, and a start during a running test is ignored. The test waits
for LOCKED and then takes one count. Only cycles spent in LOCKING count toward its limit of 512, so a start in the
enabling write or right after a ratio write lets BIAS and CAL run first (DR-23). A count outside 16·N ± 1 % sets
freq_fault, no lock in time or a loss of lock before the count sets lock_fault, and a band search that ends in
cal_fail ends the test at once with TEST.cal_fault. Every test that starts ends with bist_done, except one cut short
by clearing enable.

### Logic bench

Bench `logic` (`bench/logic_bench.py`) runs the reset test, Verilator lint and Yosys synthesis, and then the
controller's cases. `bench/logic_tb.py` runs `pll_ctrl` in Icarus under cocotb with the loop model in place of
`pll_core`, and `bench/logic_checks.py` turns each case's record into checks. The model takes its parameters from
the committed `tests/cases/model_parameters_tt.json` (see Loop model), so the bench runs no ngspice. Row
logic_bench counts the failed checks. A run by hand on this tree made 142 checks with failures = 0 in about 20 CPU
seconds, and the figures below are from it (loop model at tt).

| Case | What it runs | Figures |
|---|---|---|
| `cold_starts` | cold start at N = 12, 13, 23 and 24: the band of most margin, lock after exactly 64 compared cycles, the bypass opened after 16 | LOCKING to lock 4.08, 4.04, 3.64 and 4.44 µs |
| `ratio_change` | N from 24 to 13: CAL reruns and the loop relocks with no runt on clk_out; ratios 11, 25 and 44 are refused with ratio_error while lock holds | shortest clk_out high time 832.7 ps, half of its 1665.4 ps period |
| `cal_fail` | every band's tuning scaled by 0.545: cal_fail, no lock, vc held at the middle tap with the pumps off | |
| `ref_lost_locked` | reference stopped in LOCKED and restarted at four random phases (DR-4): lock and pumps off in the dark, C1's charge held, ref_lost, relock without CAL | trip on the 7th fb edge, relock in 118 to 129 cycles |
| `ref_lost_in_phase` | reference restored on fb's phase, so `near` is high from the first comparison (DR-22) | lock after exactly 64 compared cycles |
| `ref_lost_cal` | band 3 scaled to 1.37 GHz at the high tap (fb 114 MHz at N = 12): no trip with the reference running, then a loss during CAL, which restarts from band 0 | trip on the 11th fb edge |
| `lock_loss` | a kick on vc drops lock and the loop relocks within 256 cycles keeping the I_R filter; with `near` stuck low CAL reruns 256 cycles after LOCKING | lock dropped after 7 cycles, back 117 cycles later |
| `bist` | counts of 16·N and off by ±3 pass, off by ±4 set freq_fault | |
| `bist_divider` | the model's divider at N − 1 | count 368 against 384, freq_fault |
| `bist_no_lock` | `near` stuck low | lock_fault after exactly 512 LOCKING cycles |
| `bist_cold` | bist_start in the enabling write and right after a ratio write (DR-23) | both pass, 833 cycles from the enabling write |
| `bist_cal_fail` | CAL fails during a test | bist_done and cal_fault, cleared by writing 1 |
| `registers` | reset value of every address, ratio limits, strobes, write-1-to-clear | |
| `override` | band_override with band 2: no search, no monitor run, a 32-cycle settle | LOCKING to lock 4.32 µs |

The harness (`ramp_tb.RetimedLoop`) applies pfd_rst to the model at the falling reference edge, as the controller
does, in the logic bench and the model bench alike.

The logic fault (`tests/faults/lock_count_short.patch`) checks the lock detector's count against 62 in place of 63,
so lock comes after 63 compared cycles. The bench run by hand with it gave failures = 12.

### Flow

`flow/flow.py` (bench `flow`, `make flow`) runs `pll_ctrl` through the stock OpenROAD-flow-scripts on the
ihp-sg13g2 platform (`flow/config.mk`), with the slang front end, and times the slow (slow_1p08V_125C) and fast
(fast_1p32V_m40C) corners in one session. The constraints in `flow/constraint.sdc` are:

- ref_clk at 40 ns
- fb at 7.0 ns (143 MHz), because range_high at ff (1518 MHz) over N = 12 gives 126.5 MHz, and 10 % is added
- the two clocks asynchronous, since every crossing passes a two-flop synchroniser in `pll_refmon`
- false paths from near, done, count and rst_n, each of which passes its own synchroniser
- a derate of 0.95 early and 1.05 late at both corners
- a fifth of the reference period for each side of the bus and `pll_core` ports

The floorplan takes 35 % utilisation and a 25 µm core margin, because with the platform's 17.5 µm the power ring's
via stacks sat 0.2 µm from pins on the die's edge and left a Metal3 spacing violation. Detailed placement pads
every cell by one site, which halved the time of pin access. `flow/make_tracks.tcl` puts the routing tracks on the
cell grid, and `flow/fastroute.tcl` holds back 30 % of each layer in global routing.

The flow's final report gives only the worst slack over both corners, so the bench times each corner again with
OpenSTA on `6_final.odb` and `6_final.spef`, one corner loaded at a time, and checks the worse of the two against
the flow's own figure. A run by hand on this tree gave:

| Figure | Row | Value |
|---|---|---|
| routing violations (DRC and antenna) | flow_route | 0 |
| setup slack, slow corner (ns) | flow_setup_slow | 5.186 |
| hold slack, slow corner (ns) | flow_hold_slow | 0.275 |
| setup slack, fast corner (ns) | flow_setup_fast | 6.261 |
| hold slack, fast corner (ns) | flow_hold_fast | 0.117 |
| CPU and wall time on two threads (s) | | 385, 264 |

Metal fill and the flow's LVS were not run. Without fill, the platform's KLayout check reports 15 density and
fill violations.

## Loop model

`model/` is an edge-by-edge model of `pll_core` under the controller, written to follow the loop's equations. Its
state is vc, vx, the I_R mirror's filtered gate and the ring's phase. Between events the filter is linear, so its
state equations are solved exactly (two modes, or a matrix exponential where they coincide), and the VCO's phase is
integrated from the tuning table f(vc, band, T). The events are the reference edge, the divider's edge (found
within the step by its phase), the end of each detector pulse and its reset pulse. Each pump delivers its own
measured I(v) for UP and DN, MR follows its measured I-V (it cuts off on long DN pulses at ss, which a fixed R
would miss), I_R reaches MR through the mirror's low-pass (the filter's pole, or the bypass's while `ir_fast` is
high), and the preset drives vc through its source resistance. vc carries C2 and the converter's input capacitance,
measured against vc (0.38 to 0.54 pF over the window).
The tables, the pump currents and MR's conductance are linearised again at every detector event and after every
5 mV of vc or vx. A point within 0.5 mV and 1 mK of the last one reuses its table lookups.

| File | Contents |
|---|---|
| `model/params.py` | the parameter file: tuning per band at −40, 27 and 125 °C, Icp and I_R against vbn per ratio and band, the I_R filter's and bypass's poles, pumps, MR, C1, C2, the converter's capacitance on vc, reset pulse, divider delay, monitor |
| `model/loop.py` | the edge-by-edge loop, one reference cycle a call, driven by the controller's pins |
| `model/linear.py` | the linear form at each N: filter with G, the I_R path, the third pole and the detector's sampling delay (Padé) |
| `model/jitter.py` | output phase noise by source through the linear form, the integrated jitter and its plot |

The model bench (`python3 bench/pll_bench.py model`, bench `model`) measures every block at its corner through
the same netlists as every other bench: the tuning tables in every band at the three temperatures, pump currents
against their output voltage, MR's I-V, Icp and I_R against N and band, the I_R pole with the bypass open and
closed, the converter's input capacitance, the reset pulse, the divider delay and the noise sources
(`bench/noise_sources.py`). It writes `model_parameters.json` and prints peaking at N = 12 and 24, the largest
bandwidth, the bandwidth and damping spreads over N = 12 to 24, the jitter at N = 24 with its share by source, the
temperature ramp and the time from LOCKING to lock after a cold start at N = 12 and 24.

The bias cell is measured at every ratio in its best band at −40, 27 and 125 °C, and in every band at N = 12 and
24, so the bench's own figures use no unmeasured (ratio, band) pair. For the other pairs, which only a band search
visits, the model follows the cell's legs for Icp and interpolates I_R·N² in N. Against bias decks of all 52 pairs
this rule is within 3.7 % in Icp and 9.9 % in I_R. The old rule scaled the nearest measured ratio as 1/N and 1/N²
and was up to 74 % off in I_R at ff.

The committed parameter set `tests/cases/model_parameters_tt.json` is what the logic bench runs on. It is copied
from the model bench's own file at tt by `model/freeze_params.py` (`make model-params`), and every model bench run
at tt compares its fresh tables with it (row model_params_file, `params_change_pct` at most 5 % of each table's
full scale). The file must be regenerated whenever a block schematic or the pump layout changes, and
`tests/cases/model_parameters_tt.md` says so beside it.

The bench also prints the loop's linear form at −40 and 125 °C of each corner, in the best band at each
temperature. No row judges them, and they miss the specification's loop limits at the temperature ends (model
bench, runs by hand):

| Figure | Value | Limit |
|---|---|---|
| peaking, tt and −40 °C (N = 15) | 2.08 dB | 2 dB |
| peaking, ss and −40 °C (N = 16) | 2.88 dB | 2 dB |
| bandwidth, ff and 125 °C | 2.66 MHz | 2.5 MHz |
| bandwidth spread over N, tt at −40 and 125 °C, ss at −40 °C, ff at 125 °C | 21.0, 28.2, 73.9 and 21.2 % | 20 % |
| damping spread over N, ss and −40 °C | 39.2 % | 20 % |

MR's resistance follows its mobility (2.13, 2.67 and 3.70 kΩ at −40, 27 and 125 °C, tt, N = 12), so damping and
bandwidth move with temperature, and at ss and −40 °C the converter's gain dip lowers Kvco in mid-window. Holding MR
at its 27 °C table in the model alone brings tt cold to 1.58 dB but leaves ss cold at 2.22 dB. No cell has been
changed for it yet (`review_cr4`).

The bypass's response has more than one pole, and the model takes one pole at its −3 dB frequency. A two-pole fit
moves the LOCKING-to-lock times by at most 0.04 µs.

The model applies pfd_rst at the falling reference edge, as the controller retimes it. The cocotb harness used to
hold each control for a whole reference period, so the detector's release took effect half a period early and an
early fb edge could fire a DN pulse of about 20 ns.

Damping and natural frequency come from the dominant closed-loop pole pair, the two poles nearest the classic ωn
on a log scale, so a pair of real poles gives ζ > 1 as a second-order loop would. The bandwidth is the −3 dB
point of the closed loop.

Phase noise by source uses the ring's impulse sensitivity, from 24 small charge kicks at phases spread over a cycle in one
transient run, with `.noise` of the ring's devices at the cycle's bias points. The converter and replica, pumps, MR
and I_R, bias, detector and divider each get their own `.noise` run at the lock point. The jitter is integrated
from 10 kHz to 12.5 MHz. The plot below is from the model bench at tt in the CI run of 4746c11, which printed the
same figures as the run named under Results (`make phase-noise` makes it afresh).

![Phase noise by source](doc/phase_noise.png)

The temperature ramp runs `pll_ctrl` in Icarus under cocotb (`bench/ramp.py`, `bench/ramp_tb.py`) with the loop
model in place of `pll_core`, so every band change is the controller's own. The testbench starts the PLL cold at
one end of the range, waits for lock, and then ramps −40 to 125 °C over 1 ms, or back, at N = 12 and 24. It counts
the reference cycles with LOCKED low and the band changes over the ramp. A cold start that never locks still runs
its ramp, so that every cycle of it counts as out of lock. In the same Icarus session a cold start at each ratio,
held at the corner's own temperature, times LOCKING to LOCKED (rows locking_time_300 and locking_time_600) and
then holds 500 cycles in lock, which must show no loss of lock and no band change. Its band search ends in band 3
at the high tap, as every search does, so the filter starts where the search leaves it.

### Model against transistors

Each loop bench runs the model for its own step at its own corner. The model's parameters come from that bench's
tuning fit and short block runs of its own (bias at that ratio and band, pumps, filter and MR, the converter's
capacitance at the bench's vc, the reset pulse). The model starts from the settling run's vc with the same 2 ns step, and both responses are
read as fb − ref at each reference edge. The figure is

    step_error_pct = 100 · rms(model − transistor) / rms(transistor)

over the first 60 reference cycles, where "transistor" is the settling run (PFD, pumps, bias, filter and
converter on transistors, oscillator and divider fitted). Identical responses give 0, and a natural frequency 20 % higher at
ζ = 0.8 gives the closed-form value in `tests/test_step_error.py`.

## Crossings

Beyond the three sign-off corners, each block's shortest testbench was run once at four crossings of the
specification's ranges: slow and cold (ss, 1.14 V, −40 °C, wcs passives), fast and hot at low supply (ff, 1.14 V,
125 °C, bcs passives), and passives against transistors (ss MOS with bcs passives at 1.14 V and 125 °C, ff MOS with
wcs passives at 1.26 V and −40 °C). `make crossings` runs every block testbench, `div` and `vco` at all four through
`bench/crossings/crossings.toml`, which CI does not run, and writes `build/crossings/table.md`. The figures are
from the schematics, except the pump's, which are from its extracted layout. The pump and filter rows are from
`make crossings` runs of the cells as they were committed then, and the others from the same script on earlier
cells (the prescaler and counter are unchanged since). The monitor's row is from its deck on the redrawn monitor
(385 transistors). The `vco`, `ring` and `obuf` rows predate the buffer's redraw and the ring's dummy loads that
follow it, and the `bias` and `lf` rows predate the bias cell's cap_cmim and the filter's clamp on the search taps
only. None of these has been rerun. The ring and prescaler testbenches first failed their operating point when
slow and cold and now shunt every node with 1 TΩ, like the other testbenches. Misses are in bold and listed in
`signoff/pending` (`crossing_vv_gain`, `crossing_cp_hot`).

| Bench | Figure | Budget | ss, 1.14 V, −40 °C | ff, 1.14 V, 125 °C | ss MOS, bcs | ff MOS, wcs |
|---|---|---|---|---|---|---|
| `vco` | range_low (MHz) | ≤ 300 | 152.1 | 243.8 | 162.0 | 205.7 |
| `vco` | range_high (MHz) | ≥ 600 | 711.1 | 1111 | 759.2 | 1443 |
| `vco` | band_overlap (%) | ≥ 5 | 18.18 | 50.73 | 37.58 | 93.68 |
| `vco` | band_margin (%) | ≥ 10 | 10.27 | 18.75 | 17.90 | 31.45 |
| `div` | fb periods with other than N clocks (N = 12, 13, 23, 24, and at the ring's top + 10 %) | 0 | 0 | 0 | 0 | 0 |
| `pfd` | gain at ±200 ps | near 1 | 1.14 | 1.06 | 1.12 | 1.03 |
| `pfd` | reset pulse (ps) | 150 to 1000 | 404 | 290 | 435 | 220 |
| `cp` | charge an update, worst over the window (fC) | ≤ 0.4 | 0.32 | 0.26 | 0.30 | 0.19 |
| `cp` | CP1 UP/DN mismatch (%) | ≤ 2 | 1.12 | **2.79** | **2.41** | 1.28 |
| `cp` | CP1 DN span over the window (%) | ≤ 2 | 0.63 | **2.30** | 1.96 | 0.83 |
| `cp` | leakage into vc, powered down (nA) | ≤ 1 | 0.02 | **215** | **29** | 0.67 |
| `bias` | Icp at N = 12 / 24 (µA) | 8 to 25 | 16.1 / 16.4 | 9.3 / 11.0 | 12.1 / 13.6 | 13.3 / 13.6 |
| `bias` | vx at N = 12 (V) | ≤ 0.70 | 0.558 | 0.420 | 0.539 | 0.463 |
| `lf` | leakage into vc, preset 00 (nA) | ≤ 1 | 0.0003 | 0.58 | 0.41 | 0.006 |
| `lf` | preset source resistance (kΩ) | ≤ 2 | 1.58 | 0.79 | 1.33 | 0.77 |
| `lf` | preset settling (ns) | ≤ 1280 | 746 | 252 | 452 | 290 |
| `vv` | gain ratio over the window | ≤ 1.3 | **2.47** | **1.40** | 1.16 | **1.37** |
| `vv` | noise referred to vc, 100 kHz (nV/√Hz) | ≤ 50 | **65.8** | 40.7 | 47.6 | 32.4 |
| `ring` | band 0 bottom / band 3 top (MHz) | ≤ 300 / ≥ 600 | 152.8 / 714.5 | 244.5 / 1114 | 162.7 / 762.0 | 206.8 / 1444 |
| `obuf` | duty (%) | 50 ± 3 | 50.7 | 49.1 | 50.0 | 49.3 |
| `prescaler` | hold margin (ps) | > 0 | 162 | 98 | 159 | 82 |
| `counter` | count at N = 12 / 13 and on a slow phase | 6 | 6 | 6 | 6 | 6 |
| `fmon` | count at 600 / 300 / 150 MHz | 384 / 192 / 96 | 384 / 192 / 96 | 384 / 192 / 96 | 384 / 192 / 96 | 384 / 192 / 96 |

The pump's mismatch misses only in its own testbench, whose kit resistor gives 22 to 25 µA there, while the bias
cell gives 9 to 14 µA at those crossings. At the bias cell's own largest Icp, CP1 stays under 2 % (see Layout of the
pumps). The powered-down leakage does not depend on Icp and is a real miss, which matters while the reference is
lost. Its fix is described under Layout of the pumps and is not applied. The pump's charge an update is also a row
of its own configuration at the fast hot low-supply crossing (cp_charge_hot_low). The converter's gain ratio misses
where the hand-over between its two paths, set by two stacked thresholds, leaves a gap (slow and cold) or an overlap
(fast); three resizings were tried and each was worse at the sign-off corners. The monitor counts exactly at all
four crossings, with its gate at 1279.88 to 1279.98 ns. Its deck took 1166 to 1369 CPU seconds a crossing.

## Running

Two commands do all the set-up on a fresh machine with ngspice 45, Icarus Verilog, Verilator, Yosys with its slang
front end, OpenROAD-flow-scripts under `FLOW_HOME` (by default `/opt/orfs/flow`, with its own OpenROAD), the IHP
SG13G2 PDK under `PDK_ROOT` and `signoff`:

| Command | What it does |
|---|---|
| `make test` | CI's check: the Python tests, the layout, `signoff run` on `signoff/pll.toml` and `signoff/pll_cp.toml`, then the open items |
| `make model`, `make phase-noise` | the model bench at tt, and `doc/phase_noise.png` from its run |
| `make model-params` | the model bench at tt, then `model/freeze_params.py` copies its parameters to `tests/cases/model_parameters_tt.json`; the model bench itself ends with an error while the committed file's tables differ in shape from its own, so that error is ignored here |
| `make logic` | the logic bench: reset test, lint, synthesis and the controller's cases (about 20 CPU seconds) |
| `make flow` | the controller through the stock OpenROAD flow, bench `flow` (about 6 CPU minutes on two threads) |
| `make duty` | the duty bench's 30 mismatch samples at tt, each at −40, 27 and 125 °C (about 18 CPU seconds a sample) |
| `make lock` | bench `loop_n24` at tt in its two-run form, with its figures and `doc/lock_transient.png` (15 to 25 minutes, depending on the machine's load) |
| `make lock-one-run` | bench `lock_n24`, the one-run transistor loop at tt and N = 24 (over two CPU hours) |
| `make tuning-plot RUN=...`, `make datasheet RUN=...` | `doc/tuning_curves.png` and the datasheet's results tables from the reports in `build/signoff`, with RUN naming the run that wrote them |
| `make vco`, `make blocks` | the tuning bench, and every block testbench once at tt |
| `make tables` | regenerates the gm/ID and delay tables |
| `make layout`, `make layout-plot` | draws the pumps into `build/gds/pll_cp.gds` and extracts them, and `doc/pll_cp_layout.png` |
| `make crossings` | every block testbench, `div` and `vco` at the four crossings, into `build/crossings/table.md` |
| `make selftest` | the self-test run alone after the tuning, as the loop benches run it, at N = 12 and 24 at tt, ss and ff |
| `make start` | the settling run from the product's own start (middle tap after the band search) at N = 12 and ff |

Every target that simulates a bench holding `pll_cp` builds the drawn pumps' extraction first, unless it is
already newer than the layout script, the merge script and the pump's schematic.

`.ci/run` installs what is missing (apt and pip packages) and calls `make test`. The Python packages are numpy,
pytest, matplotlib, cocotb and gdstk (`requirements.txt`).

## How the loop was closed

The loop was first closed with every block a behavioural stand-in (`bench/behavioural/`, B-sources and XSPICE),
through the same bench script with `PLL_STAND_IN=all`, which prefixes every figure it prints with `behavioural_`
so that a stand-in run can never be read as a row. That run exposed the pump current that was 2π too small, and
locked once it was fixed. A run with only the PFD on transistors was stopped after 15 CPU minutes, because the
stand-ins' XSPICE bridges made every PFD edge expensive, so the next run had every block on transistors. The loop
decks that CI runs hold no stand-in of the plan's blocks except the fitted ring, buffer and dividers of the
settling run and the monitor left out of the ten-cycle run, as described below.

## Run cost

The first loop measured what a loop run costs, at tt on this machine (8 cores, with up to eight ngspice runs at
once). The whole transistor deck then held 1665 transistors and took about 52 ms of CPU a time point.
A 60 ns piece of it took 213 CPU seconds, so 120 reference cycles at N = 24 (about 150,000 time points at 50 steps
a VCO cycle) would take about two CPU hours. Both loop benches therefore use the two-run form, the N = 12 run first
and then the N = 24 run:

1. A settling run of 100 reference cycles from a 2 ns phase step, with the ring, buffer and dividers replaced by a
   phase-domain model fitted to the same bench's tuning runs at that corner (frequency and vbn against vctrl, over
   the whole control window), and the PFD, pumps, bias, filter and converter on transistors. fb reaches the
   detector through a transistor copy of the counter's output stage (the load flop's output stage, lb's loads and
   the fb inverter) driven from the fitted phase, so the detector sees the counter's own edge: the bench prints
   fb's 10 to 90 % rise in both runs, and their ratio must lie within 0.9 to 1.1 (rows fb_edge_300 and
   fb_edge_600). The ring's load on vctrl is a kit capacitor of its estimated gate area plus a copy of its own
   capacitor there. `locked_cycles`, the offsets, `settled_pp_ps` and the step comparison come from this run.
2. Ten reference cycles with every loop block on transistors, started at the settled vc, vx and I_R gate with the
   ring running from a snapshot, the divider preset at a count of 2 so that fb first rises two or three clock
   cycles in, and fb 0.75 ns late. The pumps are on from the start, and `pfd_rst` is released
   through a kit inverter 0.3 ns after a falling reference edge, as the controller does. The run must show N clock
   cycles in every fb period (`count_errors = 0`) and a correction of the right sign: vc must rise while fb is late
   (`correction_sign_errors = 0`). `power_mw` and `fit_error_pct` (the transistor ring's mean frequency against the
   fitted table at the same vc) come from this run. The monitor, held in reset and outside the loop, is left out.

Nearly all of a loop run's CPU (85 to 90 %, from ngspice's statistics in the loop benches' logs of the CI run of
c894c21) goes into evaluating the transistors at each Newton iteration, so the loop's cost follows the transistor
count. The detector (69 transistors, set/clear stages in place of four master-slave flops) and the counter (108,
TSPC flops) were redrawn for it, which took the transistor run from about 920 transistors to about 720 and the
settling run from about 360 to about 280 (counted in the netlists). ngspice 45 also evaluates devices on two
threads unless told otherwise, and the spinning second thread cost 12 to 40 % more CPU for byte-identical output
(the model bench's divider, ring and kick decks at tt, and the loop bench's tuning deck of band 2 at tt, each run by
hand both ways), so every deck sets `num_threads=1`.

The loop benches also run the pump mismatch decks (eleven short runs of one extracted `pll_cp`, about 25 CPU
seconds) and read the spur from the transistor run's waveforms.

The self-test rows need a transistor run of converter, ring, buffer (with the prescaler as its load) and monitor
over the monitor's whole window. Every device is evaluated at every time point, so the run's cost follows its
transistor count and its time points. Three changes made it affordable. The monitor was redrawn from 563 to 385
transistors, with static stages wherever a node can rest. The ring starts from the tuning's running snapshot at the
tuned vc, as it runs in lock when the product tests itself, and the monitor is started at once, so the run lasts
1.39 µs. The run takes the coarsest time control that still runs and counts every edge, 83 ps steps with
`reltol=3e-3` and `trtol=20` at both ratios, judged by the run's own expected count (clk/2 cycles of its own
clk_loc between the monitor's gate edges), because the row compares the count with the frequency of the same run.
The coarser step runs the ring about 0.9 % slower than 50 steps a cycle would, which the row does not see. Steps of
111 ps stopped with "Timestep too small" at ff at both ratios. The loop benches start the run in a second ngspice
process right after the tuning, beside the settling run, so a bench's wall time stays that of its longer branch,
and each ngspice run's CPU is taken from its own process (`os.wait4`), so neither branch is charged the other's.

Before the caps were set, one whole N = 24 window at ff was measured with these settings and the lean monitor
(`make selftest`, on the schematics, by hand, six runs and two other ngspice runs at once on eight cores). The same
run inside `loop_n24` at ff then took 1057 s, so the CPU of one run moves by about 15 % with the machine's load. The
cap of the N = 24 run is that window's CPU plus about 30 %, and the N = 12 run's cap is scaled by its measured share
of the N = 24 run (0.76, the same steps over the same window with a slower ring).

| Self-test run (`make selftest`, by hand) | tt | ss | ff | Cap a run |
|---|---|---|---|---|
| N = 24: count, expected count, error (%) | 380, 380.2, 0.061 | 380, 380.2, 0.066 | 380, 380.4, 0.097 | |
| N = 24: CPU (s) | 880 | 782 | 927 | 1200 s (20 min) |
| N = 12: count, expected count, error (%) | 192, 191.7, 0.147 | 192, 191.7, 0.141 | 192, 191.7, 0.165 | |
| N = 12: CPU (s) | 683 | 642 | 709 | 900 s (15 min) |

Each bench prints its own CPU time, the CPU of the ngspice runs it starts, each taken from its own process. The
table below is from the CI run named under Results (commit 2f12af1), with up to eight benches at once on eight
cores and two more ngspice runs of the monitor's testbench beside them, which lengthens each run's CPU time. A loop
bench's two branches run at once after the tuning, so its wall time is about the tuning's plus the longer branch's.

| Bench | tt | ss | ff | Cap a run |
|---|---|---|---|---|
| `loop_n12` without the self-test run (tuning, settling, step comparison, transistor, pump mismatch) | 675 s (32, 284, 13, 321, 25) | 639 s (25, 271, 11, 306, 25) | 679 s (41, 287, 15, 313, 23) | 14 min |
| self-test run inside `loop_n12` | 655 s | 620 s | 660 s | 15 min |
| `loop_n24` without the self-test run (the same) | 888 s (31, 274, 12, 549, 22) | 826 s (29, 264, 11, 497, 25) | 931 s (43, 288, 14, 563, 23) | 18 min |
| self-test run inside `loop_n24` | 808 s | 748 s | 893 s | 20 min |
| `model` (blocks and noise, ramp, cold starts) | 276 s (232, 43, 2) | 273 s (230, 41, 2) | 290 s (244, 44, 2) | 7 min |
| `div` | 61 s | 57 s | 65 s | 1.5 min |
| `vco` | 61 s | 54 s | 71 s | 2 min |
| `logic` (no corner; reset test, lint and synthesis in that run) | 1.4 s | | | 3 min |
| `logic` with its cases (no corner) | about 20 s by hand | | | 3 min |
| `flow` (no corner, two threads) | 385 s by hand (264 s wall) | | | 10 min |
| `duty` (30 samples at tt, each at −40, 27 and 125 °C) | 17 to 20 s a sample by hand | | | 0.3 min a sample |
| fault `vco_replica_tail_units` (bench `vco` at each corner) | | | | 2 min |
| fault `lock_count_short` (bench `logic`) | | | | 3 min |
| fault `icp_band_leg` (bench `model` at each corner) | 275 s | 264 s | 279 s | 7 min |
| `signoff/pll_cp.toml` whole (layout checks, `cp` at four points, fault `dump_plate_short`) | about 51 s by its checks' own times | | | 6 min |

The rows marked by hand were added after that run and come from single runs on this tree, and the two new faults
have not run under `signoff run` yet. Together they add about 20 CPU minutes. The whole run of 2f12af1 took 187 CPU
minutes and 33.9 minutes of wall time on eight cores (`time` around `.ci/run`), pytest
and the layout build included, within the 60 minutes that CI allows and the 45 it aims at. The specification's aim
of 30 minutes is missed, because the six self-test runs alone take about 73 CPU minutes and each loop bench now
lasts about as long as its longer branch (about 15 minutes at N = 24), after which only the faults and the pump
configuration remain. A machine with two cores would need about 94 minutes for this CPU alone, close to CI's 120,
which is a known risk. Every bench and every self-test run met its cap in
this run. The model-row fault's runs took 264 to 279 s, within the model bench's 7 minutes (420 s); in the CI run
of 4746c11 they had taken 446 to 478 s, with the model bench's CPU then counted from the children's totals.
The one-run deck is kept for `make lock-one-run`. It was run once at tt (N = 24, 120 reference cycles, an earlier set of
cells) and was stopped by the bench's time limit of 120 minutes, after about two CPU hours, before it finished. Its
limit is now 360 minutes, and a finished run is an open item (`lock_one_run`).

## Files

| Path | Contents |
|---|---|
| `spice/` | the cells, one subcircuit a file, and the levels `pll_div` and `pll_core` |
| `bench/` | block testbenches, the bench script `pll_bench.py` and its measurements `pllmeas.py`, the lock and tuning plots (`plot_lock.py`, `plot_tuning.py`) |
| `bench/model_bench.py`, `bench/noise_sources.py` | the model bench's block runs and the noise sources |
| `bench/ramp.py`, `bench/ramp_tb.py` | the temperature ramp, cocotb around `pll_ctrl` with the loop model |
| `bench/step_model.py` | the loop benches' own block runs for the model's step response |
| `bench/div_bench.py` | the divider count |
| `bench/logic_bench.py`, `bench/logic_tb.py`, `bench/logic_checks.py` | the logic bench: reset test, lint and synthesis, the cocotb cases around the loop model, and the checks made from each case's record |
| `bench/duty_bench.py` | the duty bench: converter, ring and buffer at 600 MHz for one mismatch sample at three temperatures |
| `flow/` | the controller's OpenROAD flow: `config.mk` (platform, corners, floorplan), `constraint.sdc`, `make_tracks.tcl` and `fastroute.tcl` (tracks and global routing), and `flow.py`, which runs the flow and times each corner on the final database |
| `bench/behavioural/` | stand-ins for every cell, used only to close the first loop and to swap blocks one at a time |
| `rtl/` | the controller, one module a file, and its Verilator waivers (`pll_ctrl.vlt`) |
| `model/` | the edge-by-edge loop model, its linear form, the parameter file, the jitter estimate, and `freeze_params.py`, which copies the model bench's parameters at tt into `tests/cases` |
| `layout/` | the pumps' drawing script `pll_cp.py` (gdstk) and `merge_fingers.py`, which merges the extracted fingers |
| `bench/crossings/` | the crossings' configuration and the script that runs every testbench there |
| `bench/selftest.py` | the monitor's reading against the ring's frequency in the self-test run |
| `signoff/` | the sign-off configurations (`pll.toml`, the drawn pumps' `pll_cp.toml`), the locked limits and the open items |
| `tools/gmid/` | the gm/ID and delay tables and their generator |
| `tests/` | tests of the measurements, the bench scripts, the model, the flow's report readers and the datasheet generator; `tests/cases/` holds their inputs, `tests/logic/` the reset testbench and the testbenches that check the I_R bypass rule and the start run's lock count against the RTL, `tests/faults/` the planted faults (`icp_band_leg`, `dump_plate_short`, `vco_replica_tail_units`, `lock_count_short`) |
| `tests/cases/model_parameters_tt.json`, `.md` | the committed loop model parameters at tt that the logic bench runs on, and how they are regenerated |
| `doc/` | the datasheet (`datasheet.md`) and the generator of its results tables (`datasheet_table.py`), the design review (`design_review.rst`), the design failures met so far (`failures.rst`), the plots (lock transient, tuning curves, phase noise, pump layout) |
