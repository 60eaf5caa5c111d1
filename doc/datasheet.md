# Fabric clock PLL on IHP SG13G2: datasheet

The IP multiplies a 25 MHz reference by N = 12 to 24 and drives the 300 to 600 MHz clock of a switch ASIC's
network-on-chip. It runs from 1.2 V ± 5 % over −40 to 125 °C and uses sg13_lv devices only. The loop is a
self-biased adaptive-bandwidth charge-pump PLL: two pumps in the ratio 1:4 drive a passive filter whose resistor is
a diode-connected NMOS biased from the ring's own current, so the bandwidth follows the reference and the damping
stays nearly constant over N. A frequency monitor on the chip lets the controller pick the ring's band at start-up
and test the PLL in the field.

The IP comes as two parts. `pll_core` (`spice/pll_core.spice`) holds every analog block, the divider and the
monitor as transistor schematics, and `pll_ctrl` (`rtl/pll_ctrl.sv`) is the synthesisable controller that drives
every control pin of the core from the reference clock. The two charge pumps (`pll_cp`) are the only drawn block so
far. The rest of the core has no layout yet, and its wire loads are estimates for a 150 by 250 µm floorplan.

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

## Operating conditions

| Quantity | Value |
|---|---|
| Reference | 25 MHz, CMOS levels |
| Ratio N | 12 to 24, output 300 to 600 MHz |
| Supply | 1.2 V ± 5 % (vdd, vss) |
| Temperature | −40 to 125 °C |
| Load on clk_out | 1 pF |
| Devices | sg13_lv MOS, the kit's cap_cmim and resistors |

## Pins

### pll_core

| Pin | Direction | Width | Function |
|---|---|---|---|
| ref | in | 1 | 25 MHz reference |
| ratio4..ratio0 | in | 5 | N, 12 to 24 |
| band1, band0 | in | 2 | ring band, 0 (slowest) to 3 |
| preset1, preset0 | in | 2 | vc preset: 00 off, 01 0.27·VDD, 10 0.5·VDD, 11 0.69·VDD |
| en | in | 1 | enables the bias, converter, ring and output buffer; low powers the buffer down and clears its out_en synchroniser |
| cp_en | in | 1 | pump enable; low holds vc on C1 |
| out_en | in | 1 | fabric clock enable, retimed in the buffer |
| div_rst | in | 1 | divider reset |
| pfd_rst | in | 1 | holds both detector stages cleared |
| ir_fast | in | 1 | bypasses the filter of the I_R mirror |
| mon_start, mon_rst | in | 2 | monitor start and reset |
| clk_out | out | 1 | fabric clock |
| fb | out | 1 | divided clock, as the detector sees it |
| near | out | 1 | both detector pulses were under 1 ns at the last reference edge |
| count9..count0 | out | 10 | monitor count, 16·N at lock, 1023 at and above full scale |
| done | out | 1 | monitor count ready |
| vdd, vss | supply | | 1.2 V and ground |

### pll_ctrl

| Port | Direction | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | the reference, the controller's clock |
| rst_n | in | 1 | asynchronous reset, released through two reference flops |
| addr | in | 3 | register address |
| wr | in | 1 | write strobe, taken at the rising reference edge |
| wdata | in | 8 | write data |
| rdata | out | 8 | the addressed register, in the same cycle |
| fb, near, count, done | in | 1, 1, 10, 1 | from pll_core |
| ratio, band, preset | out | 5, 2, 2 | to pll_core |
| en, cp_en, out_en, div_rst, pfd_rst, ir_fast, mon_start, mon_rst | out | 1 each | to pll_core |
| locked | out | 1 | the PLL is in LOCKED and the reference is running |

The host interface runs on the reference clock, so a host in another clock domain must synchronise `wr`, `addr`
and `wdata` to it and hold them for a whole reference cycle.

## Registers

| Address | Name | Bits | Field | Access | Reset |
|---|---|---|---|---|---|
| 0 | CTRL | 0 | enable | RW | 0 |
| | | 1 | cal_start, a one-cycle strobe that restarts the band calibration | W, reads 0 | 0 |
| | | 2 | bist_start, a one-cycle strobe that starts the self-test | W, reads 0 | 0 |
| | | 3 | band_override, use the BAND register and skip the search | RW | 0 |
| | | 4 | out_en, request the fabric clock | RW | 0 |
| | | 7:5 | reserved | reads 0 | 0 |
| 1 | RATIO | 4:0 | ratio N | RW | 24 (0x18) |
| 2 | BAND | 1:0 | write: override band; read: the band on the pins | W / R | 0 |
| 3 | STATUS | 0 | locked | R | 0 |
| | | 1 | cal_done | R, W1C | 0 |
| | | 2 | cal_fail | R, W1C | 0 |
| | | 3 | bist_done | R, W1C | 0 |
| | | 4 | freq_fault | R, W1C | 0 |
| | | 5 | lock_fault | R, W1C | 0 |
| | | 6 | ratio_error | R, W1C | 0 |
| | | 7 | ref_lost | R, W1C | 0 |
| 4 | COUNT | 7:0 | last monitor count, bits 7:0 | R | 0 |
| 5 | COUNT_HIGH | 1:0 | last monitor count, bits 9:8 | R | 0 |
| 6 | TEST | 0 | cal_fault, a self-test ended by a failed band search | R, W1C | 0 |
| 7 | | | reserved | reads 0 | 0 |

RATIO takes the whole written byte, so a value outside 12 to 24 (0x2c, for example) is refused. The old ratio is
kept and ratio_error is set. A valid write that changes N restarts the calibration. The STATUS flags in bits 1 to
7 and TEST.cal_fault are sticky and are cleared by writing 1 to them. A flag set and cleared in the same cycle stays
set. A new calibration also clears cal_done and cal_fail, and a new self-test clears bist_done, freq_fault,
lock_fault and cal_fault.

## Operation

### Start-up

After `rst_n` is released the PLL is off with N = 24. Write RATIO first and then CTRL with enable set (and out_en
if the fabric clock is wanted as soon as the loop locks). The sequencer then steps through its states on the
reference clock:

| State | Length | What it does |
|---|---|---|
| OFF | | everything off, divider and detector in reset |
| BIAS | 32 cycles | bias, converter and ring on, vc preset to the middle tap, divider in reset |
| CAL | see below | band search, then 32 cycles at the middle tap with the pumps on |
| LOCKING | up to 1024 cycles | preset released, detector out of reset once the pumps have run 12 cycles |
| LOCKED | | the lock detector holds lock, out_en follows CTRL.out_en |

In the model bench's cold starts, LOCKING came 675 reference cycles (27 µs) after the enabling write. The time from
LOCKING to LOCKED is given by rows locking_time_300 and locking_time_600 under Results.

### Band calibration

In each band from 0 to 3 the controller presets vc to the low tap (0.27·VDD) and then the high tap (0.69·VDD),
waits 32 reference cycles and takes one monitor count. The monitor counts clk_loc/2 over 32 reference cycles, so
it reads 16·N at lock. The band whose two counts hold 16·N strictly between them with the largest margin wins, and
on a tie the lower band wins. cal_done is then set. If no band holds the target, or the monitor never answers,
cal_fail is set and the PLL waits in CAL until cal_start or a new ratio is written.

With band_override set the search is skipped and the band in BAND is used, with the same 32 cycles at the middle
tap before LOCKING.

While a preset is on and through acquisition, `ir_fast` bypasses the filter of the I_R mirror, so the filter
resistor follows the band and vc in use within about 200 ns. The filter is switched back in once the lock
detector has seen 16 consecutive compared cycles with `near` high (see Lock).

### Lock

The lock detector counts the compared cycles in which `near` is high (both detector pulses under 1 ns). A compared
cycle is one whose reference edge found the detector out of reset. The detector holds `near` high while it is in
reset, so a cycle without a comparison never counts toward lock. It restarts the count, and in LOCKED it counts as
a miss. Lock is asserted after 64 consecutive compared cycles with `near` high and dropped after 4 consecutive
cycles without. A drop in LOCKED sends the PLL back to LOCKING as a relock, which keeps the band and the filter and
times out after 256 cycles. A timeout in LOCKING starts a new calibration.

### Loss of reference

A watch clocked by fb checks that a heartbeat from the reference side keeps moving. After 4 fb edges without it in
LOCKED, or 8 in any other state, the controller drops `cp_en` and `locked` at once, so vc holds on C1 and the
ring keeps running. With the watch's synchroniser, the trip comes on the 7th fb edge after the last reference edge
in LOCKED and on the 11th outside it.

Until the trip the detector sees fb edges with no reference edge, so DN stays on. At N = 24 that is about 280 ns,
in which vc falls from 0.663 V to about 0.30 V in the loop model at tt, so the ring runs well below its last
frequency while the reference is lost. vc then drifts with the leakage of the powered-down pumps. The pump
testbench reads 3.3 nA at tt and 29 nA at ss and 125 °C on the extracted layout, and 206 nA at ff, 1.14 V and
125 °C on the schematic.
When the reference returns, ref_lost is set and the loop relocks without a new calibration, in 119 to 125 cycles in
the logic bench. A loss during CAL restarts the calibration from band 0.

### Self-test

Write CTRL with bist_start set while the PLL is enabled. The self-test waits for LOCKED and then takes one monitor
count. A count outside 16·N ± 1 % (381 to 387 at N = 24), or no count at all, sets freq_fault. Only the cycles
spent in LOCKING count toward its wait of 512 cycles, so bist_start can go with the enabling write or right after a
ratio write, and BIAS and CAL run first. No lock in time, or a loss of lock before the count, sets lock_fault, and a
band search that ends in cal_fail ends the test at once with TEST.cal_fault. Every self-test that starts ends
with bist_done, except one cut short by clearing enable.

### Output gate

The fabric clock is on only in LOCKED with CTRL.out_en set. The buffer retimes out_en on the ring's clock, so the
gate opens and closes on whole clock periods. The output buffer's testbench showed no pulse shorter than 0.83 ns
when the gate opens or closes, and no pulse while the gate is closed during the ring's start. In the logic bench a
ratio change from 24 to 13 gave no runt on clk_out. Its shortest high time was 832.7 ps, half of its 1665.4 ps
period.

### Power-down

Clearing CTRL.enable sends the PLL to OFF at the next reference edge: out_en falls first, the pumps stop, vc's
preset is released and the divider and detector are reset. `en` stays high for 4 more reference cycles, so the
buffer's gate closes while the ring still runs, and then the bias, converter, ring and buffer are powered down.
With `en` low the buffer cuts its bias, clears its out_en synchroniser and holds clk_out and clk_loc low, and it
draws 0.061, 0.282 and 0.042 µA at tt, ss and ff (buffer testbench, schematic). The current of the whole core in
OFF has not been simulated.

## Results

Every figure below comes from one `signoff run` of both configurations, `signoff/pll.toml` and
`signoff/pll_cp.toml`. The loop benches (`loop_n12`, `loop_n24`) and the model bench simulate the drawn pumps'
extracted netlist beside the schematics of the other cells. Each loop bench has two runs: a settling run of 100
reference cycles from a 2 ns phase step, in which the ring, buffer and dividers are a phase-domain model fitted to
the same bench's tuning at that corner, and ten reference cycles with every loop block on transistors, started in
lock. Its self-test run (converter, ring, buffer and monitor on transistors) runs beside them. The model rows come
from the edge-by-edge loop model with every block measured at that corner. The logic rows run once without a
process corner and are shown under tt.

<!-- results: generated by doc/datasheet_table.py, not edited by hand -->

Generated by `doc/datasheet_table.py` from the reports of `signoff run` in the CI run of commit 820721e (`pll` PASS, `pll_cp` PASS).

### Rows of the specification

| Row | Limit | tt | ss | ff | Bench | Run | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| range_low | ≤ 300 MHz | 172.2 | 134.2 | 224.1 | `vco` | tuning | schematic | met |
| range_high | ≥ 600 MHz | 974.6 | 673.1 | 1457 | `vco` | tuning | schematic | met |
| band_overlap | ≥ 5 % | 56.72 | 44.74 | 80.62 | `vco` | tuning | schematic | met |
| band_margin | ≥ 10 % | 23.74 | 12.18 | 25.29 | `vco` | tuning | schematic | met |
| peaking_300 | ≤ 2 dB | 1.399 | 1.116 | 1.747 | `model` | loop model | model | met |
| peaking_600 | ≤ 2 dB | 1.412 | 1.064 | 1.579 | `model` | loop model | model | met |
| bandwidth | ≤ 2.5 MHz | 1.74 | 1.869 | 2.064 | `model` | loop model | model | met |
| bandwidth_tracking | ≤ 20 % | 12.76 | 15.96 | 17.55 | `model` | loop model | model | met |
| damping_constant | ≤ 20 % | 6.792 | 5.228 | 9.613 | `model` | loop model | model | met |
| jitter | ≤ 15 ps | 9.904 | 9.423 | 7.423 | `model` | loop model | model | met |
| jitter_stretch | ≤ 12 ps | 9.904 | 9.423 | 7.423 | `model` | loop model | model | stretch, met on the schematic |
| ramp_lock_300 | ≤ 0 cycles | 0 | 0 | 0 | `model` | loop model | model | met |
| ramp_band_300 | ≤ 0 changes | 0 | 0 | 0 | `model` | loop model | model | met |
| ramp_lock_600 | ≤ 0 cycles | 0 | 0 | 0 | `model` | loop model | model | met |
| ramp_band_600 | ≤ 0 changes | 0 | 0 | 0 | `model` | loop model | model | met |
| lock_tt | ≥ 10 cycles | 50 | – | – | `loop_n24` | settling | schematic, pumps extracted | met |
| lock_600 | ≥ 10 cycles | 50 | 34 | 56 | `loop_n24` | settling | schematic, pumps extracted | met |
| lock_300 | ≥ 10 cycles | 49 | 36 | 63 | `loop_n12` | settling | schematic, pumps extracted | met |
| in_lock_count_300 | ≤ 0 cycles | 0 | 0 | 0 | `loop_n12` | transistor | schematic, pumps extracted | met |
| in_lock_count_600 | ≤ 0 cycles | 0 | 0 | 0 | `loop_n24` | transistor | schematic, pumps extracted | met |
| in_lock_sign_300 | ≤ 0 runs | 0 | 0 | 0 | `loop_n12` | transistor | schematic, pumps extracted | met |
| in_lock_sign_600 | ≤ 0 runs | 0 | 0 | 0 | `loop_n24` | transistor | schematic, pumps extracted | met |
| divider_count | ≤ 0 periods | 0 | 0 | 0 | `div` | divider runs | schematic | met |
| static_phase_300 | ≤ 150 ps | 50.81 | 66.15 | 24.45 | `loop_n12` | settling, pump mismatch | schematic, pumps extracted | met |
| static_phase_600 | ≤ 150 ps | 31.08 | 66.86 | 25.53 | `loop_n24` | settling, pump mismatch | schematic, pumps extracted | met |
| power | ≤ 30 mW | 10.62 | – | – | `loop_n24` | transistor | schematic, pumps extracted | met |
| reference_spur | ≤ -35 dBc | – | -47.11 | – | `loop_n24` | transistor, settling | schematic, pumps extracted | met |
| selftest_300 | ≤ 1 % | 0.1292 | 0.1342 | 0.1452 | `loop_n12` | self-test | schematic, pumps extracted | met |
| selftest_600 | ≤ 1 % | 0.09157 | 0.0655 | 0.09071 | `loop_n24` | self-test | schematic, pumps extracted | met |
| model_agreement_300 | ≤ 20 % | 4.245 | 6.93 | 3.358 | `loop_n12` | model against settling | schematic, pumps extracted | met |
| model_agreement_600 | ≤ 20 % | 4.242 | 6.208 | 3.935 | `loop_n24` | model against settling | schematic, pumps extracted | met |
| duty_cycle | 47 to 53 % | 48.52 to 51.47 (30 samples) | – | – | `duty` | mismatch samples | schematic | stretch, met on the schematic |
| logic_bench | ≤ 0 checks | 0 | – | – | `logic` | logic bench | RTL | met |
| logic_reset | ≤ 0 outputs | 0 | – | – | `logic` | Icarus reset test | RTL | met |
| flow_route | ≤ 0 violations | 0 | – | – | `flow` | OpenROAD flow | RTL | met |
| flow_setup_slow | ≥ 0 ns | 5.186 | – | – | `flow` | OpenROAD flow | RTL | met |
| flow_hold_slow | ≥ 0 ns | 0.2754 | – | – | `flow` | OpenROAD flow | RTL | met |
| flow_setup_fast | ≥ 0 ns | 6.261 | – | – | `flow` | OpenROAD flow | RTL | met |
| flow_hold_fast | ≥ 0 ns | 0.1166 | – | – | `flow` | OpenROAD flow | RTL | met |
| cp_charge | ≤ 0.4 fC | 0.3323 | 0.37 | 0.2298 | `cp` | pump deck | extracted layout | met |

### The project's own rows

| Row | Limit | tt | ss | ff | Bench | Run | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| fit_error_300 | ≤ 0.2 % | 0.02525 | 0.00717 | 0.005895 | `loop_n12` | transistor | schematic, pumps extracted | met |
| fit_error_600 | ≤ 0.2 % | 0.005979 | 0.01815 | 0.004924 | `loop_n24` | transistor | schematic, pumps extracted | met |
| locking_time_300 | ≤ 10 us | 4.04 | 4.64 | 4.84 | `model` | loop model | model | met |
| locking_time_600 | ≤ 10 us | 5.12 | 5.36 | 3.12 | `model` | loop model | model | met |
| fb_edge_300 | 0.9 to 1.1 | 0.9384 | 0.9378 | 0.9355 | `loop_n12` | settling against transistor | schematic, pumps extracted | met |
| fb_edge_600 | 0.9 to 1.1 | 0.9502 | 0.9585 | 0.9475 | `loop_n24` | settling against transistor | schematic, pumps extracted | met |
| band_margin_search | ≥ 10 % | 20.91 | 11.81 | 18.79 | `vco` | tuning | schematic | met |
| model_params_file | ≤ 5 % | 0 | – | – | `model` | loop model | model | met |
| logic_lint | ≤ 0 warnings | 0 | – | – | `logic` | Verilator lint | RTL | met |
| logic_latches | ≤ 0 latches | 0 | – | – | `logic` | Yosys synthesis | RTL | met |
| cp_charge_hot_low | ≤ 0.4 fC | – | – | 0.287 at 125 °C, 1.14 V | `cp` | pump deck | extracted layout | met |

<!-- end of results -->

The columns are the three sign-off corners: tt is typical MOS at 1.2 V and 27 °C, ss is slow MOS at 1.14 V and
125 °C with the kit's wcs passives, and ff is fast MOS at 1.26 V and −40 °C with its bcs passives. Elsewhere in the
operating conditions the loop model misses the specification's peaking at ss, 1.14 V and −40 °C, with 2.532 dB at
300 MHz and 2.092 dB at 600 MHz against 2 dB, and its bandwidth reaches 2.695 MHz at ff and 125 °C against 2.5 MHz
(bench `model`, linear form at the temperature ends, CI run of 820721e), so the peaking and bandwidth rows are
unmet. The bandwidth and damping spreads over N also exceed the 20 % of their rows there (bandwidth 76.28 % and
damping 45.22 % at ss and −40 °C).

## Plots

The tuning curves of the four bands, from the model bench's tuning tables (ring schematics with the converter's DC
curve), with the control window shaded:

![Tuning curves](tuning_curves.png)

Lock at N = 24 and tt in the two-run form, written by `make lock`:

![Lock transient](lock_transient.png)

Phase noise at 600 MHz by source, an estimate from simulated device noise and sensitivities written by the model
bench:

![Phase noise](phase_noise.png)

The drawn pumps, 104 by 217 µm:

![Pump layout](pll_cp_layout.png)
