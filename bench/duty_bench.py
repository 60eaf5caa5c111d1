#!/usr/bin/env python3
"""Duty cycle of clk_out at 600 MHz for one mismatch sample, at -40, 27 and 125 C."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pll_bench  # noqa: E402
import pllmeas  # noqa: E402
from pll_bench import BenchError  # noqa: E402

TARGET_HZ = 600e6
# The ring may run this far from 600 MHz. With the nominal models at tt the duty moved by 0.26 % from 566 to
# 643 MHz at -40 C and by 0.06 % from 556 to 628 MHz at 125 C, so 1 % of frequency is worth about 0.02 % of duty.
FREQUENCY_TOLERANCE = 0.01
BAND = 2
# vc for 600 MHz in band 2 and the ring's gain there, from two runs at each temperature with the nominal models
# at tt. A plain run of this bench reads 599.2 to 600.0 MHz. A sample whose ring misses 600 MHz by more than
# the tolerance is run again at a vc moved along the slope.
TEMPERATURES = {
    "cold": (-40.0, 0.6790, 0.75e9),
    "room": (27.0, 0.6977, 0.735e9),
    "hot": (125.0, 0.6954, 0.68e9),
}
RETUNES = 2
STEPS_PER_CYCLE = 50
# At 50 steps a cycle single clk_out cycles scatter by up to 0.3 % from the step alone, and the mean of four read
# within 0.07 % of a run at 200 steps (seed 2 at all three temperatures). At 200 steps the first cycle after the
# gate opens reads within 0.005 % of the later ones, so none is dropped.
MEASURED_CYCLES = 4
# The gate opens on the second falling edge of ck after the first flop's master has taken out_en, and clk_out
# first rises about 2.3 ring periods in. Seven periods then leave four whole cycles with 0.7 of a period to spare.
RUN_PERIODS = 7.0
SETTLED_SPREAD_PCT = 1.0
PERIOD_TOLERANCE = 0.02
SWING_LOW, SWING_HIGH = 0.1, 0.9
# vctrl near the 600 MHz point, for the ring's starting snapshot
VCTRL_ESTIMATE = 0.51
VECTORS = ("v(outp)", "v(outn)", "v(clk_out)")


# Measurement

def clock_edges(time, signal, vdd):
    """Crossings of VDD/2 that are whole edges: after a rising one the clock reaches 90 % of VDD before it falls
    back through VDD/2, and after a falling one 10 %. An unfinished last edge is dropped, and a runt or glitch
    anywhere fails. Returns the rising and falling crossings."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if not (math.isfinite(vdd) and vdd > 0):
        raise pllmeas.MeasureError(f"the supply must be a positive voltage, not {vdd!r}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise pllmeas.MeasureError("the clock holds a value that is not finite")
    half = vdd / 2
    rises = pllmeas.crossings(time, signal, half)
    falls = pllmeas.crossings(time, signal, half, rising=False)
    edges = sorted([(moment, True) for moment in rises] + [(moment, False) for moment in falls])
    for (moment, rising), (_, next_rising) in zip(edges, edges[1:]):
        if rising == next_rising:
            raise pllmeas.MeasureError(f"two {'rising' if rising else 'falling'} edges in a row at {moment:.4g} s")
    whole = []
    for index, (moment, rising) in enumerate(edges):
        until = edges[index + 1][0] if index + 1 < len(edges) else math.inf
        after = signal[(time > moment) & (time < until)]
        reached = np.any(after >= SWING_HIGH * vdd) if rising else np.any(after <= SWING_LOW * vdd)
        if not reached:
            if until == math.inf:
                continue
            raise pllmeas.MeasureError(f"the clock edge at {moment:.4g} s does not reach the far rail")
        whole.append((moment, rising))
    rises = np.array([moment for moment, rising in whole if rising])
    falls = np.array([moment for moment, rising in whole if not rising])
    return rises, falls


def duty_cycles(rises, falls, cycles=MEASURED_CYCLES):
    """Duty (%) and period of each of the last whole cycles, each from a rising edge to the next with one falling
    edge between them."""
    rises, falls = np.asarray(rises, float), np.asarray(falls, float)
    if cycles < 1:
        raise pllmeas.MeasureError(f"a duty cycle needs one or more cycles, not {cycles}")
    if rises.size < cycles + 1:
        raise pllmeas.MeasureError(f"only {rises.size} rising edges, too few for {cycles} cycles")
    duties, periods = [], []
    for start, stop in zip(rises[-cycles - 1:-1], rises[-cycles:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise pllmeas.MeasureError(f"{inside.size} falling edges between the rising edges at {start:.4g} and "
                                       f"{stop:.4g} s, not one")
        duties.append(100 * (inside[0] - start) / (stop - start))
        periods.append(stop - start)
    return np.array(duties), np.array(periods)


def measure_run(path, vdd, cycles=MEASURED_CYCLES):
    """measure_wave on one run's wrdata file."""
    return measure_wave(pllmeas.read_table(path, ["time", *VECTORS]), vdd, cycles)


def measure_wave(wave, vdd, cycles=MEASURED_CYCLES):
    """Duty of clk_out over its last cycles and the ring's frequency over the same span. Every clock period must
    match the ring's, so a lost or extra pulse fails."""
    rises, falls = clock_edges(wave["time"], wave["v(clk_out)"], vdd)
    duties, periods = duty_cycles(rises, falls, cycles)
    ring = pllmeas.crossings(wave["time"], wave["v(outp)"] - wave["v(outn)"], 0.0)
    ring = ring[ring <= rises[-1]]
    frequency = pllmeas.steady_frequency(ring, cycles)
    off = np.abs(periods * frequency - 1)
    if np.any(off > PERIOD_TOLERANCE):
        raise pllmeas.MeasureError(f"a clk_out period is {100 * off.max():.1f} % off the ring's, so a pulse was "
                                   "lost or added")
    spread = float(duties.max() - duties.min())
    if spread > SETTLED_SPREAD_PCT:
        raise pllmeas.MeasureError(f"the last {cycles} duty cycles spread over {spread:.2f} %, so clk_out has not "
                                   "settled")
    return {"duty": float(duties.mean()), "duties": duties, "frequency": frequency}


def ring_frequency(path):
    """The ring's frequency over the last two periods of a run whose clock could not be measured, so that a ring far
    off 600 MHz is retuned rather than failed; None if the ring did not run either."""
    try:
        wave = pllmeas.read_table(path, ["time", *VECTORS])
        edges = pllmeas.crossings(wave["time"], wave["v(outp)"] - wave["v(outn)"], 0.0)
        return pllmeas.steady_frequency(edges, 2)
    except pllmeas.MeasureError:
        return None


def furthest_from_half(values):
    """The name and value of the duty cycle furthest from 50 %, the first of equals."""
    if not values:
        raise pllmeas.MeasureError("no duty cycle to pick from")
    for name, value in values.items():
        if not math.isfinite(value):
            raise pllmeas.MeasureError(f"the {name} duty cycle is {value!r}")
    name = max(values, key=lambda key: abs(values[key] - 50))
    return name, values[name]


def next_vc(points, slope, target=TARGET_HZ):
    """vc for the target from the runs so far [(vc, f), ...]: the slope through the last two, else the given one."""
    if len(points) >= 2:
        (vc1, f1), (vc2, f2) = points[-2:]
        if vc2 != vc1 and f2 != f1:
            slope = (f2 - f1) / (vc2 - vc1)
    if not slope > 0:
        raise pllmeas.MeasureError(f"the ring's frequency does not rise with vc (slope {slope:.3g} Hz/V)")
    vc, frequency = points[-1]
    return vc + (target - frequency) / slope


def within_tolerance(frequency, target=TARGET_HZ):
    return abs(frequency / target - 1) <= FREQUENCY_TOLERANCE


# Runs

def seed_of(setting):
    """The sample's seed, after checking that the header draws the kit's mismatch with it; None for a plain run."""
    seed = os.environ.get("SIGNOFF_SEED", "").strip()
    if not seed:
        return None
    if not seed.isdigit():
        raise BenchError(f"SIGNOFF_SEED is not a whole number: {seed!r}")
    text = setting.header.read_text()
    if not re.search(rf"^\.lib\s+\S*cornerMOSlv\.lib\s+mos_{setting.process}_mismatch\s*$", text, re.M | re.I):
        raise BenchError(f"{setting.header} has a seed but not the kit's mos_{setting.process}_mismatch section")
    if not re.search(rf"^\.option\s+seed\s*=\s*{seed}\b", text, re.M | re.I):
        raise BenchError(f"{setting.header} does not set seed {seed}")
    return int(seed)


def duty_deck(setting, runs, seed):
    """Converter, ring and buffer with their loads, run at each (name, temperature, vc) of runs in turn."""
    vdd = setting.vdd
    period = 1 / TARGET_HZ
    step, stop = period / STEPS_PER_CYCLE, RUN_PERIODS * period
    b1, b0 = ("high" if bit else "low" for bit in pll_bench.bits(BAND, 2))
    snapshot = pll_bench.ring_snapshot(vdd, VCTRL_ESTIMATE)
    start = [f"v(xvco.{node})={snapshot[node]:.4f}" for node in pll_bench.RING_NODES[:6]]
    start += [f"v({node})={snapshot[node]:.4f}" for node in pll_bench.RING_NODES[6:]]
    # out_en is high from the start, and both flops start cleared, as en low and then out_en low leave them. Without
    # the masters here the operating point can leave one holding a 1 behind an open slave.
    start += [f"v(xobuf.{node})=0" for node in ("xff1.m", "sync1", "xff2.m", "gate")]
    sample = f"seed {seed}" if seed is not None else "nominal models"
    lines = [
        f"* clk_out duty at 600 MHz, {setting.corner}, {sample}", setting.includes(),
        ".option method=trap rshunt=1e12 gminsteps=0",
        f"vdd vdd 0 {vdd}", f"vdrive drive 0 {vdd}", f"vhigh high 0 {vdd}", "vlow low 0 0",
        "* en and out_en from the controller's flops",
        "xen en low drive 0 sg13g2_inv_1",
        "xout_en out_en low drive 0 sg13g2_inv_1",
        "* vc held through the filter's output resistance",
        f"vc vcs 0 {runs[0][2]:.4f}", "xr vcs vc 0 rppd w=1u l=2u",
        "xvv vc vctrl en vdd 0 pll_vv",
        f"xvco vctrl {b1} {b0} en outp outn vbn vdd 0 pll_vco",
        "xobuf outp outn out_en en clk_out clk_loc vdd 0 pll_obuf",
        "* the fabric's 1 pF, and the prescaler's and monitor's clock inputs as in the buffer's testbench",
        "xload clk_out 0 cap_cmim w=25.8u l=25.8u",
        "xpre pre_in clk_loc drive 0 sg13g2_inv_4",
        "xmon mon_in clk_loc drive 0 sg13g2_inv_1",
        "* wire loads as in pll_core",
        "xw_vc vc 0 cparasitic c=15f", "xw_vbn vbn 0 cparasitic c=12f", "xw_vctrl vctrl 0 cparasitic c=9f",
        "xw_outp outp 0 cparasitic c=3f", "xw_outn outn 0 cparasitic c=3f", "xw_loc clk_loc 0 cparasitic c=15f",
        ".ic " + " ".join(start),
        ".control", pll_bench.ONE_THREAD, "set wr_singlescale", "set wr_vecnames", f"save {' '.join(VECTORS)}",
    ]
    for name, temperature, vc in runs:
        lines += [f"option temp={temperature:g}", f"alter vc dc={vc:.4f}", f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                  f"wrdata {name}.dat {' '.join(VECTORS)}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_session(setting, name, runs, seed):
    """One ngspice process over runs; returns each run's measurement by name, or its error."""
    pll_bench.ngspice(setting, name, duty_deck(setting, runs, seed))
    found = {}
    for run, _, _ in runs:
        try:
            found[run] = measure_run(setting.folder / f"{run}.dat", setting.vdd)
        except pllmeas.MeasureError as error:
            found[run] = error
    return found


def duty_bench(setting):
    seed = seed_of(setting)
    first = [(name, temperature, vc) for name, (temperature, vc, _) in TEMPERATURES.items()]
    found = run_session(setting, "duty", first, seed)
    results, tried = {}, {}
    for name, (temperature, vc, slope) in TEMPERATURES.items():
        result, points, run = found[name], [], name
        for attempt in range(RETUNES + 1):
            path = setting.folder / f"{run}.dat"
            frequency = result["frequency"] if isinstance(result, dict) else ring_frequency(path)
            if isinstance(result, pllmeas.MeasureError) and (frequency is None or within_tolerance(frequency)):
                raise BenchError(f"{name} ({temperature:g} C) at vc {vc:.4f} V: {result}; see {path}")
            points.append((vc, frequency))
            if within_tolerance(frequency):
                break
            if attempt == RETUNES:
                raise BenchError(f"{name} ({temperature:g} C): the ring ran at {frequency / 1e6:.1f} MHz after "
                                 f"{attempt + 1} runs, not within {100 * FREQUENCY_TOLERANCE:g} % of 600 MHz")
            vc = next_vc(points, slope)
            run = f"{name}_{attempt + 1}"
            again = run_session(setting, run, [(run, temperature, vc)], seed)
            result = again[run]
        results[name], tried[name] = result | {"vc": vc}, len(points)

    worst, duty = furthest_from_half({name: result["duty"] for name, result in results.items()})
    sample = f"seed {seed} with the kit's mismatch models" if seed is not None else "the nominal models (no seed)"
    print(f"note: converter, ring (band {BAND}) and buffer on transistors, {sample}, clk_out into a 1 pF cap_cmim. "
          f"Each temperature's duty is the mean over the last {MEASURED_CYCLES} clk_out cycles at VDD/2 of a run "
          f"{RUN_PERIODS:g} ring periods long, with vc set for 600 MHz. duty_pct is the one furthest from 50 %, "
          f"here {worst}")
    setting.figure("duty_pct", duty)
    for name, result in results.items():
        setting.figure(f"duty_{name}_pct", result["duty"])
    for name, result in results.items():
        setting.figure(f"freq_{name}_mhz", result["frequency"] / 1e6, 5)
        setting.figure(f"vc_{name}_v", result["vc"])
        setting.figure(f"runs_{name}", tried[name])
    setting.figure("duty_cpu_s", pll_bench.cpu_used())


def main():
    try:
        duty_bench(pll_bench.Setting())
    except (BenchError, pllmeas.MeasureError) as error:
        print(f"duty_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
