"""Known-answer tests for the duty-cycle bench's measurements."""

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import duty_bench  # noqa: E402
import pllmeas  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
EDGE = 60e-12


def clock(frequency, duty, cycles, delay=0.9e-9, step=5e-12, high=VDD, low=0.0):
    """A trapezoid clock sampled finely enough that its VDD/2 crossings are exact."""
    period = 1 / frequency
    times, values = [0.0], [low]
    for index in range(cycles):
        start = delay + index * period
        fall = start + duty * period
        times += [start, start + EDGE, fall, fall + EDGE]
        values += [low, high, high, low]
    stop = delay + cycles * period
    time = np.arange(0.0, stop, step)
    return time, np.interp(time, times, values), delay + period * np.arange(cycles)


def wave(ring_hz, clock_hz, duty, cycles=7):
    time, signal, _ = clock(clock_hz, duty, cycles)
    _, ring, _ = clock(ring_hz, 0.5, int(cycles * ring_hz / clock_hz) + 1, delay=0.4e-9, high=0.2, low=-0.2)
    ring = np.interp(time, np.arange(ring.size) * 5e-12, ring)
    return {"time": time, "v(outp)": 0.9 + ring / 2, "v(outn)": 0.9 - ring / 2, "v(clk_out)": signal}


# edges and duty

def test_forty_percent_reads_forty():
    time, signal, starts = clock(600e6, 0.4, 7)
    rises, falls = duty_bench.clock_edges(time, signal, VDD)
    duties, periods = duty_bench.duty_cycles(rises, falls, 4)
    assert duties == pytest.approx([40.0] * 4, abs=1e-6)
    assert periods == pytest.approx([1 / 600e6] * 4, rel=1e-9)
    # rising edges are the rising ones: half-way up each 60 ps ramp
    assert rises == pytest.approx(starts + EDGE / 2, abs=1e-15)


def test_inverted_clock_reads_sixty():
    time, signal, _ = clock(600e6, 0.4, 7)
    rises, falls = duty_bench.clock_edges(time, VDD - signal, VDD)
    duties, _ = duty_bench.duty_cycles(rises, falls, 4)
    assert duties == pytest.approx([60.0] * 4, abs=1e-6)


def test_swapped_edges_read_the_other_duty():
    time, signal, _ = clock(600e6, 0.4, 7)
    rises, falls = duty_bench.clock_edges(time, signal, VDD)
    duties, _ = duty_bench.duty_cycles(falls, rises, 4)
    assert duties == pytest.approx([60.0] * 4, abs=1e-6)


def test_half_rate_clock_gives_twice_the_period():
    time, signal, _ = clock(300e6, 0.4, 7)
    duties, periods = duty_bench.duty_cycles(*duty_bench.clock_edges(time, signal, VDD), 4)
    assert duties == pytest.approx([40.0] * 4, abs=1e-6)
    assert periods == pytest.approx([1 / 300e6] * 4, rel=1e-9)


def test_only_the_last_cycles_count():
    time, signal, _ = clock(600e6, 0.4, 7)
    # the first cycle is longer high, as if the driver were still starting
    period = 1 / 600e6
    first = (time > 0.9e-9 + 0.4 * period) & (time < 0.9e-9 + 0.7 * period)
    signal[first] = VDD
    duties, _ = duty_bench.duty_cycles(*duty_bench.clock_edges(time, signal, VDD), 4)
    assert duties == pytest.approx([40.0] * 4, abs=1e-6)
    assert duty_bench.duty_cycles(*duty_bench.clock_edges(time, signal, VDD), 6)[0][0] > 65


def test_too_few_cycles_fail():
    time, signal, _ = clock(600e6, 0.4, 3)
    with pytest.raises(pllmeas.MeasureError):
        duty_bench.duty_cycles(*duty_bench.clock_edges(time, signal, VDD), 4)


def test_a_period_with_no_falling_edge_fails():
    rises = np.array([1.0, 2.0, 3.0]) * 1e-9
    with pytest.raises(pllmeas.MeasureError):
        duty_bench.duty_cycles(rises, np.array([1.4e-9]), 2)
    with pytest.raises(pllmeas.MeasureError):
        duty_bench.duty_cycles(rises, np.array([1.4e-9, 1.6e-9, 2.4e-9]), 2)


def test_a_runt_pulse_fails():
    time, signal, _ = clock(600e6, 0.4, 7)
    # a pulse that turns back at 0.7 VDD inside the low half of the fourth cycle
    at = 0.9e-9 + 3.6 / 600e6
    runt = (time >= at) & (time <= at + 2 * EDGE)
    signal[runt] = 0.7 * VDD * (1 - np.abs(time[runt] - at - EDGE) / EDGE)
    with pytest.raises(pllmeas.MeasureError, match="far rail"):
        duty_bench.clock_edges(time, signal, VDD)


def test_an_unfinished_last_edge_is_dropped():
    time, signal, _ = clock(600e6, 0.4, 7)
    cut = time < 0.9e-9 + 6 / 600e6 + EDGE * 0.7
    rises, falls = duty_bench.clock_edges(time[cut], signal[cut], VDD)
    assert rises.size == 6 and falls.size == 6


def test_edges_refuse_a_bad_supply_or_values():
    time, signal, _ = clock(600e6, 0.4, 7)
    with pytest.raises(pllmeas.MeasureError):
        duty_bench.clock_edges(time, signal, 0.0)
    signal[10] = math.nan
    with pytest.raises(pllmeas.MeasureError):
        duty_bench.clock_edges(time, signal, VDD)


# whole waveform

def test_wave_reads_duty_and_ring_frequency():
    found = duty_bench.measure_wave(wave(600e6, 600e6, 0.4), VDD)
    assert found["duty"] == pytest.approx(40.0, abs=1e-6)
    assert found["frequency"] == pytest.approx(600e6, rel=1e-6)


def test_clock_at_half_the_ring_fails():
    with pytest.raises(pllmeas.MeasureError, match="pulse"):
        duty_bench.measure_wave(wave(600e6, 300e6, 0.4, cycles=7), VDD)


def test_unsettled_duty_fails():
    data = wave(600e6, 600e6, 0.4)
    period = 1 / 600e6
    # one of the last four cycles stays high 4 % of a period longer
    late = (data["time"] > 0.9e-9 + 4.4 * period) & (data["time"] < 0.9e-9 + 4.44 * period)
    data["v(clk_out)"][late] = VDD
    with pytest.raises(pllmeas.MeasureError, match="settled"):
        duty_bench.measure_wave(data, VDD)


def test_file_reads_forty_percent_at_600_mhz():
    found = duty_bench.measure_run(CASES / "duty_forty.dat", VDD)
    assert found["duty"] == pytest.approx(40.0, abs=1e-6)
    assert found["duties"] == pytest.approx([40.0] * 4, abs=1e-6)
    assert found["frequency"] == pytest.approx(600e6, rel=1e-6)


@pytest.mark.parametrize("name", ["duty_half_rate.dat", "duty_garbled.dat", "duty_stuck.dat", "duty_missing.dat",
                                  "wrdata_good.dat"])
def test_bad_files_fail(name):
    with pytest.raises(pllmeas.MeasureError):
        duty_bench.measure_run(CASES / name, VDD)


def test_ring_frequency_of_a_run_whose_clock_failed():
    assert duty_bench.ring_frequency(CASES / "duty_stuck.dat") == pytest.approx(600e6, rel=1e-6)
    assert duty_bench.ring_frequency(CASES / "duty_half_rate.dat") == pytest.approx(600e6, rel=1e-6)
    assert duty_bench.ring_frequency(CASES / "duty_missing.dat") is None
    assert duty_bench.ring_frequency(CASES / "duty_garbled.dat") is None


# worst of three

@pytest.mark.parametrize("values, expected", [
    ({"cold": 49.0, "hot": 52.5}, ("hot", 52.5)),
    ({"cold": 52.5, "hot": 49.0}, ("cold", 52.5)),
    ({"cold": 46.0, "hot": 51.0}, ("cold", 46.0)),
    ({"cold": 51.0, "hot": 46.0}, ("hot", 46.0)),
    ({"cold": 49.8, "room": 50.1, "hot": 50.3}, ("hot", 50.3)),
    ({"cold": 50.3, "room": 49.6, "hot": 50.1}, ("room", 49.6)),
])
def test_furthest_from_half(values, expected):
    assert duty_bench.furthest_from_half(values) == expected


def test_furthest_from_half_refuses_nothing_or_nan():
    with pytest.raises(pllmeas.MeasureError):
        duty_bench.furthest_from_half({})
    with pytest.raises(pllmeas.MeasureError):
        duty_bench.furthest_from_half({"cold": 50.2, "hot": math.nan})


# frequency search

def test_next_vc_from_the_given_slope_then_the_secant():
    assert duty_bench.next_vc([(0.66, 594e6)], 0.75e9) == pytest.approx(0.668)
    assert duty_bench.next_vc([(0.66, 606e6)], 0.75e9) == pytest.approx(0.652)
    # two runs 10 mV apart, 5 MHz apart: 0.5 GHz/V, not the given slope
    assert duty_bench.next_vc([(0.66, 590e6), (0.67, 595e6)], 0.75e9) == pytest.approx(0.68)


def test_next_vc_refuses_a_falling_curve():
    with pytest.raises(pllmeas.MeasureError):
        duty_bench.next_vc([(0.66, 595e6), (0.67, 590e6)], 0.75e9)


def test_tolerance_is_one_percent():
    assert duty_bench.within_tolerance(605.9e6)
    assert duty_bench.within_tolerance(594.1e6)
    assert not duty_bench.within_tolerance(606.1e6)
    assert not duty_bench.within_tolerance(593.9e6)
    assert not duty_bench.within_tolerance(300e6)


# sample

def setting(header):
    return SimpleNamespace(header=CASES / header, process="tt")


def test_seed_is_read_with_its_mismatch_header(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert duty_bench.seed_of(setting("duty_header_seed7.spice")) == 7


def test_seed_without_mismatch_models_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "1")
    with pytest.raises(duty_bench.BenchError):
        duty_bench.seed_of(setting("duty_header_nominal.spice"))


def test_seed_other_than_the_header_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "8")
    with pytest.raises(duty_bench.BenchError):
        duty_bench.seed_of(setting("duty_header_seed7.spice"))
    monkeypatch.setenv("SIGNOFF_SEED", "seven")
    with pytest.raises(duty_bench.BenchError):
        duty_bench.seed_of(setting("duty_header_seed7.spice"))


def test_no_seed_is_a_plain_run(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert duty_bench.seed_of(setting("duty_header_nominal.spice")) is None


def test_deck_runs_each_temperature_with_the_buffer_enabled(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    fake = SimpleNamespace(vdd=1.2, corner="tt", includes=lambda: f".include {header}\n.include {netlist}")
    runs = [(name, temperature, vc) for name, (temperature, vc, _) in duty_bench.TEMPERATURES.items()]
    deck = duty_bench.duty_deck(fake, runs, 7)
    assert "xobuf outp outn out_en en clk_out clk_loc vdd 0 pll_obuf" in deck
    assert "xout_en out_en low drive 0 sg13g2_inv_1" in deck
    assert "xload clk_out 0 cap_cmim w=25.8u l=25.8u" in deck
    # the synchroniser starts cleared, and nothing holds the gate open
    start = next(line for line in deck.splitlines() if line.startswith(".ic "))
    assert "v(xobuf.gate)=0" in start and "v(xobuf.sync1)=0" in start
    assert [line for line in deck.splitlines() if line.startswith("option temp=")] == \
        ["option temp=-40", "option temp=27", "option temp=125"]
    assert deck.count("\ntran ") == 3 and deck.count("wrdata ") == 3
