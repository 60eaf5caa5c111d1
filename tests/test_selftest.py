"""Known-answer tests for the self-test figures."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import pllmeas  # noqa: E402
import selftest  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VECTORS = ["time", "v(ref)", "v(clk_loc)", "v(xmon.gate)", "v(done)", *(f"v(c{bit})" for bit in reversed(range(10)))]


def levels(count, vdd=1.2):
    return [vdd * ((count >> bit) & 1) for bit in reversed(range(10))]


# count and reading

def test_count_from_levels_reads_count9_first():
    assert selftest.count_from_levels(levels(384), 1.2) == 384
    assert selftest.count_from_levels(levels(1), 1.2) == 1
    # the same pins read in the wrong order give another count
    assert selftest.count_from_levels(levels(384)[::-1], 1.2) == 6


def test_count_refuses_a_pin_between_the_levels():
    pins = levels(192)
    pins[3] = 0.6
    with pytest.raises(pllmeas.MeasureError):
        selftest.count_from_levels(pins, 1.2)


def test_count_refuses_missing_or_garbled_pins():
    with pytest.raises(pllmeas.MeasureError):
        selftest.count_from_levels(levels(192)[:9], 1.2)
    with pytest.raises(pllmeas.MeasureError):
        selftest.count_from_levels([float("nan")] + levels(192)[1:], 1.2)


def test_reading_is_twice_the_count_over_the_gate():
    # 16 N at lock: 192 counts of clk/2 over 32 reference cycles is 300 MHz, not 150
    assert selftest.reading_hz(192) == pytest.approx(300e6)
    assert selftest.reading_hz(384) == pytest.approx(600e6)
    assert selftest.reading_hz(1023) == pytest.approx(1598.4375e6)


@pytest.mark.parametrize("count", [-1, 1024, 191.5, True, "192"])
def test_reading_refuses_a_count_the_pins_cannot_hold(count):
    with pytest.raises((pllmeas.MeasureError, ValueError, TypeError)):
        selftest.reading_hz(count)


# gate and frequency

def square(frequency, stop, step=20e-12, delay=0.0):
    time = np.arange(0.0, stop, step)
    return time, np.where(((time - delay) * frequency) % 1.0 < 0.5, 1.2, 0.0)


def test_gate_window_from_its_rising_and_falling_edges():
    time = np.linspace(0.0, 100e-9, 1001)
    gate = np.where((time > 20.05e-9) & (time < 69.95e-9), 1.2, 0.0)
    opened, closed = selftest.gate_window(time, gate, 0.6)
    assert opened == pytest.approx(20.05e-9, abs=1e-12)
    assert closed == pytest.approx(69.95e-9, abs=1e-12)


def test_gate_window_refuses_a_gate_that_only_falls():
    time = np.linspace(0.0, 100e-9, 1001)
    gate = np.where(time < 70e-9, 1.2, 0.0)
    with pytest.raises(pllmeas.MeasureError):
        selftest.gate_window(time, gate, 0.6)


def test_gate_window_refuses_two_gates():
    time = np.linspace(0.0, 100e-9, 1001)
    gate = np.where(((time > 10e-9) & (time < 30e-9)) | ((time > 50e-9) & (time < 70e-9)), 1.2, 0.0)
    with pytest.raises(pllmeas.MeasureError):
        selftest.gate_window(time, gate, 0.6)


def test_window_frequency_of_a_square_wave():
    time, clock = square(300e6, 200e-9, delay=0.4e-9)
    edges = pllmeas.crossings(time, clock, 0.6)
    assert selftest.window_frequency(edges, 10e-9, 190e-9) == pytest.approx(300e6, rel=1e-3)


def test_window_frequency_refuses_a_window_that_runs_backwards():
    edges = np.arange(0.0, 200e-9, 1 / 300e6)
    with pytest.raises(pllmeas.MeasureError):
        selftest.window_frequency(edges, 190e-9, 10e-9)


def test_expected_count_and_error():
    # 600 MHz over 32 reference periods of 40 ns gives 384 cycles of clk/2
    assert selftest.expected_count(600e6, 80e-9, 1360e-9) == pytest.approx(384)
    assert selftest.error_pct(301.5e6, 300e6) == pytest.approx(0.5)
    assert selftest.error_pct(298.5e6, 300e6) == pytest.approx(0.5)
    # a reading at half the clock is 50 % off, not within the 1 % row
    assert selftest.error_pct(selftest.reading_hz(96), 300e6) == pytest.approx(50)


def test_error_refuses_a_zero_frequency():
    with pytest.raises(pllmeas.MeasureError):
        selftest.error_pct(300e6, 0.0)


# a written run, as the bench reads it

def test_written_run_gives_its_count_and_frequency():
    table = pllmeas.read_table(CASES / "selftest_run.dat", VECTORS)
    opened, closed = selftest.gate_window(table["time"], table["v(xmon.gate)"], 0.6)
    edges = pllmeas.crossings(table["time"], table["v(clk_loc)"], 0.6)
    frequency = selftest.window_frequency(edges, opened, closed)
    count = selftest.count_from_levels([table[f"v(c{bit})"][-1] for bit in reversed(range(10))], 1.2)
    assert (opened, closed) == (pytest.approx(2e-9), pytest.approx(6e-9))
    assert frequency == pytest.approx(1e9)
    assert count == 2
    assert selftest.error_pct(selftest.reading_hz(count), frequency) == pytest.approx(100 * (1 - 3.125e6 / 1e9))


def test_written_run_without_its_monitor_columns_fails():
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.read_table(CASES / "wrdata_good.dat", VECTORS)


def test_garbled_run_fails():
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.read_table(CASES / "selftest_garbled.dat", VECTORS)


# the run's deck

def test_deck_starts_the_ring_running_and_stops_on_done():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
    import pll_bench
    setting = object.__new__(pll_bench.Setting)
    setting.vdd, setting.corner, setting.stand_ins = 1.2, "tt", []
    setting.header = setting.netlist = setting.cells = Path("none.spice")
    ring = {node: 0.5 + 0.01 * index for index, node in enumerate(pll_bench.RING_NODES)}
    deck = pll_bench.selftest_deck(setting, 12, 2, 0.586, ring)
    start = next(line for line in deck.splitlines() if line.startswith(".ic "))
    assert "v(xvco.p1)=0.5000" in start and "v(xvco.n3)=0.5500" in start
    assert "v(outp)=0.5600" in start and "v(outn)=0.5700" in start
    assert "stop when v(done) > 0.6" in deck
    # 83 ps steps at either ratio, over the gate and done and two periods more
    tran = next(line for line in deck.splitlines() if line.startswith(".tran")).split()
    assert float(tran[1]) == pytest.approx(83.3e-12, rel=1e-2)
    assert float(tran[2]) == pytest.approx(10e-9 + 37 * 40e-9)
    assert "xvco vctrl high low en outp outn vbn vdd 0 pll_vco" in deck
    assert "xref2 ref refb drive 0 sg13g2_inv_4" in deck
