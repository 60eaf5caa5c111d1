"""Measurements of the logic bench's cases."""

import copy
import math

import pll_bench

PRESET_LOW, PRESET_HIGH = 1, 3


class CheckError(Exception):
    pass


def monitor_count(frequency, reference_hz, gate_cycles=32):
    """What pll_fmon reads for a steady clock: VCO/2 cycles over its gate of reference cycles, unrounded."""
    if not (frequency >= 0 and reference_hz > 0 and gate_cycles > 0):
        raise CheckError(f"no monitor count for {frequency!r} Hz on a {reference_hz!r} Hz reference")
    return frequency / 2 * gate_cycles / reference_hz


def tap_counts(parameters, temperature=None):
    """Monitor counts of every band at the search's low and high taps, with vc settled on each tap."""
    if temperature is None:
        temperature = parameters.temperature
    gate = parameters.monitor["gate_cycles"]
    counts = {}
    for band in sorted(parameters.tuning):
        low = parameters.frequency(parameters.preset[PRESET_LOW][0], band, temperature)
        high = parameters.frequency(parameters.preset[PRESET_HIGH][0], band, temperature)
        counts[band] = (monitor_count(low, parameters.reference_hz, gate),
                        monitor_count(high, parameters.reference_hz, gate))
    return counts


def best_band(counts, ratio):
    """The band the search picks from its counts, by pll_bandcal's rule as the vco bench applies it
    (pll_bench.search_pick). None if no band holds the target."""
    if not counts:
        raise CheckError("no band counts given")
    for band, (low, high) in counts.items():
        if not (math.isfinite(low) and math.isfinite(high)):
            raise CheckError(f"band {band} has no finite counts")
    return pll_bench.search_pick(counts, ratio)


def scaled_plant(data, scales):
    """A copy of a parameter file's data with the tuning of some bands scaled, {band: factor}."""
    derived = copy.deepcopy(data)
    bands = derived["tuning"]["bands"]
    for band, factor in scales.items():
        if not factor > 0:
            raise CheckError(f"band {band} cannot be scaled by {factor!r}")
        entry = bands[str(band)]
        entry["frequency_hz"] = [[value * factor for value in row] for row in entry["frequency_hz"]]
    derived["about"] = f"{data.get('about', 'parameters')}; tuning scaled {scales}"
    return derived


def compared_run(records, until):
    """Consecutive compared cycles with near high that the lock detector can have counted by the edge until.

    records[k] = (pfd_rst, near) as they stood at reference edge k: the detector's reset (high holds it) and the near
    level sampled there, which tells the comparison made at edge k - 1. The detector counts the comparison of edge k
    at edge k + 3 (a synchroniser flop at k + 1, the second at k + 2), and the sequencer acts on the count one edge
    later, so the run ends at edge until - 4."""
    last = until - 4
    if until >= len(records) or last < 0:
        raise CheckError(f"edge {until} leaves no compared cycle within the {len(records)} edges recorded")
    run = 0
    for k in range(last, -1, -1):
        pfd_rst, _ = records[k]
        _, near = records[k + 1]
        if pfd_rst not in (0, 1) or near not in (0, 1):
            raise CheckError(f"edge {k} has pfd_rst {pfd_rst!r} and near {near!r}, not levels")
        if pfd_rst or not near:
            break
        run += 1
    return run


def crossings(samples, level):
    """Times at which the phase (cycles) passes level + k for every whole k, by straight lines between the
    samples [(time, phase)], which must move forward in time and never fall."""
    times = []
    for (t0, p0), (t1, p1) in zip(samples, samples[1:]):
        if t1 < t0 or p1 < p0:
            raise CheckError(f"the phase samples run backwards at {t0:.6g} s")
        k = math.floor(p0 - level) + 1
        while level + k <= p1:
            crossing = level + k
            if crossing > p0 or (crossing == p0 and not times):
                times.append(t0 + (t1 - t0) * (crossing - p0) / (p1 - p0) if p1 > p0 else t0)
            k += 1
    return times


def gated_clock(samples, out_en):
    """clk_out's pulses [(rise, fall)] through pll_obuf's gate.

    The ring's phase runs in cycles, whole where clk_loc rises. The gate clock ck is clk_loc's inverse, so it falls
    at whole phases and rises halfway between. out_en passes two flops clocked on ck's falling edge, and clk_out is
    ck AND the second flop, so the gate moves only while ck is low. out_en is [(time, level)] in time order, the
    first entry the level before the samples begin."""
    if not samples or not out_en:
        raise CheckError("no phase samples or no out_en level")
    if any(level not in (0, 1) for _, level in out_en):
        raise CheckError("out_en must be 0 or 1")
    events = sorted([(time, 0) for time in crossings(samples, 0.0)] + [(time, 1) for time in crossings(samples, 0.5)])
    index, level = 1, out_en[0][1]
    first = gate = 0
    rise = None
    pulses = []
    for time, kind in events:
        while index < len(out_en) and out_en[index][0] <= time:
            level = out_en[index][1]
            index += 1
        if kind == 1:
            rise = time if gate else None
            continue
        if rise is not None:
            pulses.append((rise, time))
            rise = None
        first, gate = level, first
    return pulses


def shortest(pulses):
    """The shortest high pulse and the shortest period (rise to rise) of a clock, None where there are too few."""
    if any(fall <= rise for rise, fall in pulses):
        raise CheckError("a pulse ends before it starts")
    high = min((fall - rise for rise, fall in pulses), default=None)
    period = min((b[0] - a[0] for a, b in zip(pulses, pulses[1:])), default=None)
    return high, period
