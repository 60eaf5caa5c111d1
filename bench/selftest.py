"""The monitor's reading against the ring's own frequency in the self-test run."""

import math

import numpy as np

import pllmeas

REFERENCE_HZ = 25e6
GATE_CYCLES = 32
COUNT_BITS = 10


def count_from_levels(levels, vdd, margin=0.25):
    """The count from the monitor's pin voltages, count9 first. A pin that is not within margin x VDD of a rail
    has not settled, and fails."""
    levels = [float(level) for level in levels]
    if len(levels) != COUNT_BITS:
        raise pllmeas.MeasureError(f"{len(levels)} count pins, not {COUNT_BITS}")
    if not (math.isfinite(vdd) and vdd > 0):
        raise pllmeas.MeasureError(f"the supply must be a positive voltage, not {vdd!r}")
    count = 0
    for index, level in enumerate(levels):
        if not math.isfinite(level) or margin * vdd < level < (1 - margin) * vdd:
            raise pllmeas.MeasureError(f"count{COUNT_BITS - 1 - index} sits at {level!r} V, between the logic levels")
        count = 2 * count + (level >= 0.5 * vdd)
    return count


def reading_hz(count, reference_hz=REFERENCE_HZ, cycles=GATE_CYCLES):
    """The clock frequency that a count of clk/2 over the gate stands for."""
    if isinstance(count, bool) or int(count) != count or not 0 <= count < 2 ** COUNT_BITS:
        raise pllmeas.MeasureError(f"a monitor count is a whole number from 0 to {2 ** COUNT_BITS - 1}, not {count!r}")
    return 2 * int(count) * reference_hz / cycles


def gate_window(time, gate, level):
    """The monitor's gate, from its one rising crossing to the falling crossing after it."""
    opened = pllmeas.crossings(time, gate, level)
    closed = pllmeas.crossings(time, gate, level, rising=False)
    if opened.size != 1:
        raise pllmeas.MeasureError(f"the gate opened {opened.size} times, not once")
    closed = closed[closed > opened[0]]
    if closed.size != 1:
        raise pllmeas.MeasureError(f"the gate closed {closed.size} times after it opened, not once")
    return float(opened[0]), float(closed[0])


def window_frequency(edges, start, stop):
    """Mean frequency of the rising edges that lie inside [start, stop]."""
    edges = np.asarray(edges, float)
    if not stop > start:
        raise pllmeas.MeasureError(f"the window {start:.4g} to {stop:.4g} s does not run forwards")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise pllmeas.MeasureError(f"only {inside.size} clock edges between {start:.4g} and {stop:.4g} s")
    if np.any(np.diff(inside) <= 0):
        raise pllmeas.MeasureError("the clock edges are not in order")
    return (inside.size - 1) / float(inside[-1] - inside[0])


def expected_count(frequency, start, stop):
    """The clk/2 cycles that a clock at frequency gives over the gate [start, stop]."""
    if not (math.isfinite(frequency) and frequency > 0) or not stop > start:
        raise pllmeas.MeasureError("an expected count needs a positive frequency and a window that runs forwards")
    return frequency * (stop - start) / 2


def error_pct(reading, frequency):
    """Magnitude of the reading against the frequency, in percent."""
    if not (math.isfinite(frequency) and frequency > 0 and math.isfinite(reading)):
        raise pllmeas.MeasureError(f"cannot compare a reading of {reading!r} Hz with {frequency!r} Hz")
    return 100 * abs(reading - frequency) / frequency
