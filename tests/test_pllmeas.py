"""Known-answer tests for the bench's measurements."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import pllmeas  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# edges and frequency

def test_rising_and_falling_edges_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert pllmeas.crossings(time, signal, 0.25) == pytest.approx([0.25, 2.25])
    assert pllmeas.crossings(time, signal, 0.25, rising=False) == pytest.approx([1.75, 3.75])


def test_crossings_refuse_unequal_lengths():
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


# rise time of an edge

def pulses(rise, fall, count=4, period=40e-9, high=1.2, step=1e-12):
    """Trapezoids from 0 to high: a linear rise whose 10 to 90 % time is rise, then a linear fall likewise."""
    time = np.arange(0, count * period, step)
    phase = time % period
    up, down = rise / 0.8, fall / 0.8
    start, top = 5e-9, 20e-9
    rising = np.clip((phase - start) / up, 0, 1) * (phase < top)
    wave = rising + np.clip(1 - (phase - top) / down, 0, 1) * (phase >= top)
    return time, high * wave


def test_rise_time_of_a_known_edge():
    time, wave = pulses(80e-12, 200e-12)
    mean, count = pllmeas.rise_time(time, wave, 0.12, 1.08)
    assert mean == pytest.approx(80e-12, rel=1e-3)
    assert count == 4


@pytest.mark.parametrize("step", [20e-12, 33e-12])
def test_rise_time_of_a_sparsely_sampled_edge(step):
    # a tanh edge of 80 ps from 10 to 90 %, sampled as coarsely as the loop runs sample fb, at ten offsets
    gain = 2 * math.atanh(0.8) / 80e-12
    readings = []
    for offset in np.linspace(0, step, 10, endpoint=False):
        time = np.arange(-1e-9, 1e-9, step) + offset
        readings.append(pllmeas.rise_time(time, 0.6 * (1 + np.tanh(gain * time)), 0.12, 1.08)[0])
    assert np.mean(readings) == pytest.approx(80e-12, rel=0.02)
    assert max(readings) < 80e-12 * 1.04


def test_smooth_crossings_of_straight_ramps():
    time = np.linspace(0, 8, 17)
    signal = np.interp(time, [0, 3, 4, 7, 8], [0.0, 1.5, 1.5, 0.0, 0.0])
    assert pllmeas.smooth_crossings(time, signal, 0.25) == pytest.approx([0.5], abs=1e-9)
    assert pllmeas.smooth_crossings(time, signal, 1.0, rising=False) == pytest.approx([5.0], abs=1e-9)


def test_rise_time_does_not_take_the_falling_edge():
    time, wave = pulses(200e-12, 80e-12)
    assert pllmeas.rise_time(time, wave, 0.12, 1.08)[0] == pytest.approx(200e-12, rel=1e-3)


def test_twice_the_rise_reads_twice():
    slow = pllmeas.rise_time(*pulses(160e-12, 80e-12), 0.12, 1.08)[0]
    fast = pllmeas.rise_time(*pulses(80e-12, 80e-12), 0.12, 1.08)[0]
    assert slow / fast == pytest.approx(2.0, rel=1e-3)


def test_rise_time_counts_only_the_window():
    time, fast = pulses(80e-12, 80e-12)
    _, slow = pulses(240e-12, 80e-12)
    wave = np.where(time < 80e-9, fast, slow)
    assert pllmeas.rise_time(time, wave, 0.12, 1.08, 80e-9, 160e-9) == (pytest.approx(240e-12, rel=1e-3), 2)
    assert pllmeas.rise_time(time, wave, 0.12, 1.08, 0.0, 80e-9) == (pytest.approx(80e-12, rel=1e-3), 2)


def test_a_dip_below_the_low_level_restarts_the_edge():
    time = np.arange(0, 2e-9, 1e-12)
    # up to 0.5 V, back to 0, then a clean 100 ps edge from 1.0 ns
    wave = np.interp(time, [0, 0.2e-9, 0.4e-9, 1.0e-9, 1.125e-9, 2e-9], [0, 0.5, 0, 0, 1.2, 1.2])
    assert pllmeas.rise_time(time, wave, 0.12, 1.08) == (pytest.approx(100e-12, rel=1e-3), 1)


def test_rise_time_refuses_a_flat_missing_or_broken_signal():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.rise_time(time, np.full(time.size, 1.2), 0.12, 1.08)
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.rise_time([], [], 0.12, 1.08)
    broken = pulses(80e-12, 80e-12)[1]
    broken[100] = float("nan")
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.rise_time(pulses(80e-12, 80e-12)[0], broken, 0.12, 1.08)
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.rise_time(*pulses(80e-12, 80e-12), 1.08, 0.12)
    # a swing that never reaches 90 %
    time, wave = pulses(80e-12, 80e-12, high=1.0)
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.rise_time(time, wave, 0.12, 1.08)


# range figures

EDGES = {0: (180e6, 400e6), 1: (250e6, 530e6), 2: (340e6, 720e6), 3: (460e6, 960e6)}


def test_range_figures_by_hand():
    figures = pllmeas.range_figures(EDGES, range(12, 25), 25e6)
    assert figures["low_mhz"] == pytest.approx(180)
    assert figures["high_mhz"] == pytest.approx(960)
    # band 0 and 1: (400 - 250) / 250 = 60 %; 1 and 2: 190 / 340; 2 and 3: 260 / 460
    assert figures["overlap_pct"] == pytest.approx(100 * 190 / 340)
    # worst N is 12 (300 MHz): band 0 gives min(120, 100) / 300 = 33.3 %, band 1 gives 50 / 300
    # N = 24 (600 MHz): band 2 gives 120 / 600 = 20 %, band 3 gives 140 / 600 = 23.3 %
    # N = 21 (525 MHz): band 2 gives 185 / 525, band 1 gives 5 / 525; N = 22 (550): band 2 gives 170 / 550
    margins = [pllmeas.band_margin(EDGES, n * 25e6)[1] for n in range(12, 25)]
    assert figures["margin_pct"] == pytest.approx(100 * min(margins))
    assert pllmeas.band_margin(EDGES, 600e6) == (3, pytest.approx(140 / 600))
    assert pllmeas.band_margin(EDGES, 300e6) == (0, pytest.approx(100 / 300))


def test_margin_picks_the_worst_ratio_in_either_order():
    wide = {0: (200e6, 800e6), 1: (590e6, 610e6)}
    forward = pllmeas.range_figures(wide, [12, 20], 25e6)["margin_pct"]
    backward = pllmeas.range_figures(wide, [20, 12], 25e6)["margin_pct"]
    # 500 MHz: band 0 gives 300 / 500; 300 MHz: band 0 gives 100 / 300
    assert forward == backward == pytest.approx(100 / 3)


def test_overlap_picks_the_smallest_gap_in_either_order():
    first = {0: (100e6, 210e6), 1: (200e6, 420e6), 2: (300e6, 630e6)}
    second = {0: (100e6, 300e6), 1: (200e6, 315e6), 2: (300e6, 630e6)}
    assert pllmeas.range_figures(first, [12], 25e6)["overlap_pct"] == pytest.approx(5.0)
    assert pllmeas.range_figures(second, [12], 25e6)["overlap_pct"] == pytest.approx(5.0)


def test_band_gap_gives_negative_overlap():
    gap = {0: (100e6, 200e6), 1: (220e6, 440e6)}
    assert pllmeas.range_figures(gap, [12], 25e6)["overlap_pct"] == pytest.approx(-100 * 20 / 220)


def test_falling_band_is_refused():
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.band_edges({0: [(0.3, 400e6), (0.85, 200e6)]})


def test_band_edges_sort_by_control():
    edges = pllmeas.band_edges({2: [(0.85, 700e6), (0.3, 340e6)]})
    assert edges == {2: (340e6, 700e6)}


def test_control_for_interpolates_and_refuses_outside():
    curve = [(0.3, 300e6), (0.5, 400e6), (0.7, 600e6)]
    assert pllmeas.control_for(curve, 500e6) == pytest.approx(0.6)
    assert pllmeas.control_for(curve, 350e6) == pytest.approx(0.4)
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.control_for(curve, 650e6)


# loop cycles

def loop_edges(offsets, ratio=24, reference=25e6):
    period = 1 / reference
    ref = np.arange(len(offsets)) * period + 100e-9
    fb = ref + np.asarray(offsets)
    fb = np.append(fb, fb[-1] + period)
    clock = np.concatenate([np.linspace(start, start + period, ratio, endpoint=False) for start in fb[:-1]])
    return ref, fb, clock


def test_loop_cycles_pair_signed_offsets():
    offsets = [300e-12, -200e-12, 50e-12, 0.0]
    ref, fb, clock = loop_edges(offsets)
    _, measured, counts = pllmeas.loop_cycles(ref, fb, clock)
    assert measured == pytest.approx(offsets, abs=1e-15)
    assert list(counts) == [24] * 4


def test_loop_cycles_count_a_wrong_ratio():
    ref, fb, _ = loop_edges([0.0] * 5, ratio=24)
    _, _, clock = loop_edges([0.0] * 5, ratio=25)
    _, _, counts = pllmeas.loop_cycles(ref, fb, clock)
    assert list(counts) == [25] * 5


def test_locked_cycles_count_the_final_run():
    offsets = [2e-9, 1e-9, 300e-12, 40e-12] + [5e-12] * 12
    counts = [24] * len(offsets)
    locked, mean = pllmeas.locked_cycles(offsets, counts, 24, 2e-9)
    assert mean == pytest.approx(5e-12)
    assert locked == 12


def test_locked_cycles_tolerance_is_ten_ps_either_side():
    offsets = [100e-12] * 10 + [100e-12 + 10.5e-12] + [100e-12] * 10
    assert pllmeas.locked_cycles(offsets, [24] * 21, 24, 2e-9)[0] == 10
    offsets = [100e-12] * 10 + [100e-12 - 10.5e-12] + [100e-12] * 10
    assert pllmeas.locked_cycles(offsets, [24] * 21, 24, 2e-9)[0] == 10
    offsets = [100e-12] * 10 + [100e-12 - 9.5e-12] + [100e-12] * 10
    assert pllmeas.locked_cycles(offsets, [24] * 21, 24, 2e-9)[0] == 21


def test_locked_cycles_refuse_a_wrong_count():
    offsets = [0.0] * 20
    counts = [24] * 20
    counts[-3] = 23
    assert pllmeas.locked_cycles(offsets, counts, 24, 2e-9)[0] == 2
    assert pllmeas.locked_cycles(offsets, [25] * 20, 24, 2e-9)[0] == 0


def test_locked_cycles_need_a_window():
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.locked_cycles([0.0] * 5, [24] * 5, 24, 2e-9)
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.locked_cycles([0.0] * 12, [24] * 11, 24, 2e-9)


def test_a_steady_starting_offset_is_never_locked():
    # pumps that never act hold the 2 ns step for the whole run, to well within 10 ps
    assert pllmeas.locked_cycles([-2e-9] * 100, [24] * 100, 24, 2e-9) == (0, pytest.approx(-2e-9))
    assert pllmeas.locked_cycles([-2e-9] * 100, [24] * 100, 24, -2e-9)[0] == 0


def test_the_mean_must_lie_under_a_tenth_of_the_step_either_side():
    assert pllmeas.locked_cycles([199e-12] * 20, [24] * 20, 24, 2e-9)[0] == 20
    assert pllmeas.locked_cycles([-199e-12] * 20, [24] * 20, 24, 2e-9)[0] == 20
    assert pllmeas.locked_cycles([201e-12] * 20, [24] * 20, 24, 2e-9)[0] == 0
    assert pllmeas.locked_cycles([-201e-12] * 20, [24] * 20, 24, 2e-9)[0] == 0


def test_locked_cycles_refuse_a_missing_step():
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.locked_cycles([0.0] * 20, [24] * 20, 24, 0.0)
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.locked_cycles([0.0] * 20, [24] * 20, 24, float("nan"))


def test_settled_span():
    assert pllmeas.settled_span([50e-12, -3e-12, 4e-12, 1e-12], 3) == pytest.approx(7e-12)


# power and static phase

def test_average_power_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = -(5e-3 + 1e-3 * np.sin(2 * math.pi * 1e9 * time))
    assert pllmeas.average_power(time, current, 1.2, 0, 10e-9) == pytest.approx(6e-3, rel=1e-3)
    assert pllmeas.average_power(time, current, 1.2, 2.5e-9, 7.5e-9) == pytest.approx(6e-3, rel=1e-3)
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.average_power(time, current, 1.2, 5e-9, 20e-9)


def test_static_phase_error_takes_magnitudes():
    assert pllmeas.static_phase_error(-220e-12, [40e-12]) == pytest.approx(260e-12)
    assert pllmeas.static_phase_error(220e-12, [-40e-12]) == pytest.approx(260e-12)
    assert pllmeas.static_phase_error(-900e-12, [0.0]) == pytest.approx(900e-12)
    assert pllmeas.static_phase_error(10e-12, [5e-12, -30e-12]) == pytest.approx(40e-12)
    assert pllmeas.static_phase_error(10e-12, [-30e-12, 5e-12]) == pytest.approx(40e-12)
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.static_phase_error(10e-12, [])
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.static_phase_error(float("nan"), [1e-12])


# waveform files

def test_read_table_reads_a_wrdata_file():
    columns = pllmeas.read_table(CASES / "wrdata_good.dat", ["time", "v(ref)", "i(vdd)"])
    assert columns["time"] == pytest.approx([0.0, 1e-9, 2e-9])
    assert columns["i(vdd)"] == pytest.approx([-1e-3, -2e-3, -3e-3])


@pytest.mark.parametrize("name", ["wrdata_garbled.dat", "wrdata_short_row.dat", "wrdata_empty.dat", "missing.dat"])
def test_read_table_refuses_bad_files(name):
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.read_table(CASES / name, ["time", "v(ref)"])


def test_read_table_refuses_a_missing_column():
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.read_table(CASES / "wrdata_good.dat", ["time", "v(fb)"])


def test_steady_frequency_takes_the_last_periods():
    edges = np.concatenate([[0.0, 0.5e-9, 1.0e-9], 1.0e-9 + np.arange(1, 7) * 2e-9])
    assert pllmeas.steady_frequency(edges) == pytest.approx(500e6)


def test_steady_frequency_refuses_a_ring_still_starting():
    edges = np.cumsum([0.0, 1.0e-9, 1.0e-9, 1.0e-9, 2.0e-9, 2.0e-9])
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.steady_frequency(edges)
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.steady_frequency([0.0, 1e-9, 2e-9])


def test_correction_sign_in_both_directions():
    assert pllmeas.correction_sign([80e-12, 120e-12], 2e-3) == 1
    assert pllmeas.correction_sign([-80e-12, -120e-12], -2e-3) == 1
    assert pllmeas.correction_sign([80e-12, 120e-12], -2e-3) == -1
    assert pllmeas.correction_sign([-80e-12, -120e-12], 2e-3) == -1
    # the mean decides, not the first cycle
    assert pllmeas.correction_sign([-10e-12, 50e-12, 60e-12], 1e-3) == 1


def test_correction_sign_refuses_an_undecided_run():
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.correction_sign([10e-12, -10e-12], 1e-3)
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.correction_sign([10e-12, 20e-12], 0.0)


def test_mean_over_a_known_ramp():
    time = np.linspace(0, 10e-9, 11)
    assert pllmeas.mean_over(time, time * 1e9, 2e-9, 6e-9) == pytest.approx(4.0)
    assert pllmeas.mean_over(time, time * 1e9, 2.5e-9, 3.5e-9) == pytest.approx(3.0)
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.mean_over(time, time, 6e-9, 2e-9)
