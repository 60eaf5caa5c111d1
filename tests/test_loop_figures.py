"""Figures of the loop benches' transistor run, and the decks that drive it."""

import sys
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "bench"
sys.path.insert(0, str(BENCH))
import pll_bench  # noqa: E402
import pllmeas  # noqa: E402

TABLE = [(0.4, 500e6), (0.6, 700e6)]


def ring_edges(frequency, start=0.0, stop=400e-9):
    return np.arange(start, stop, 1 / frequency)


def steady_vc(volts, stop=400e-9):
    time = np.linspace(0, stop, 4001)
    return time, np.full(time.size, volts)


@pytest.mark.parametrize("ring, expected", [(603e6, 0.005), (597e6, -0.005), (1206e6, 1.01)])
def test_fit_error_of_a_known_ring_signed(ring, expected):
    time, vc = steady_vc(0.5)
    error = pllmeas.fit_error(time, vc, ring_edges(ring), TABLE, 10e-9, 390e-9)
    assert error == pytest.approx(expected, abs=2e-5)


def test_fit_error_follows_vc_along_the_table():
    time = np.linspace(0, 400e-9, 4001)
    vc = 0.45 + 0.1 * time / 400e-9
    edges = ring_edges(600e6)
    # the table is 1 GHz/V, and vc's mean between the first and last edge lies on the ramp's midpoint
    fitted = 500e6 + 1e9 * (0.45 + 0.05 * edges[-1] / 400e-9 - 0.4)
    for table in (TABLE, TABLE[::-1]):
        assert pllmeas.fit_error(time, vc, edges, table, 0.0, 400e-9) == pytest.approx(600e6 / fitted - 1, abs=2e-6)


def test_fit_error_counts_only_the_window():
    time, vc = steady_vc(0.5)
    edges = np.concatenate([ring_edges(700e6, 0, 100e-9), ring_edges(600e6, 100e-9, 400e-9)])
    assert pllmeas.fit_error(time, vc, edges, TABLE, 150e-9, 390e-9) == pytest.approx(0.0, abs=2e-5)


@pytest.mark.parametrize("table, volts, edges", [
    ([(0.4, 500e6)], 0.5, ring_edges(600e6)),
    ([(0.4, 700e6), (0.6, 500e6)], 0.5, ring_edges(600e6)),
    (TABLE, 0.7, ring_edges(600e6)),
    (TABLE, 0.5, ring_edges(600e6)[:2]),
])
def test_fit_error_refuses_what_it_cannot_judge(table, volts, edges):
    time, vc = steady_vc(volts)
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.fit_error(time, vc, edges, table, 0.0, 400e-9)


def test_fit_error_refuses_unequal_lengths():
    time, vc = steady_vc(0.5)
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.fit_error(time, vc[:-1], ring_edges(600e6), TABLE, 0.0, 400e-9)


@pytest.mark.parametrize("low, high, expected", [(0.50, 0.51, 10e-3), (0.51, 0.50, -10e-3)])
def test_vc_drift_of_a_step_in_both_directions(low, high, expected):
    time = np.linspace(0, 400e-9, 4001)
    vc = np.where(time < 200e-9, low, high)
    assert pllmeas.vc_drift(time, vc, 50e-9, 370e-9) == pytest.approx(expected, abs=1e-9)


def test_vc_drift_samples_ahead_of_the_edges():
    time = np.linspace(0, 400e-9, 40001)
    # a 5 mV kick in the nanosecond after the last edge counts only when sampled after that edge
    vc = 0.5 + 0.005 * ((time >= 370e-9) & (time < 371e-9))
    assert pllmeas.vc_drift(time, vc, 50e-9, 370e-9) == pytest.approx(0.0, abs=1e-9)
    assert pllmeas.vc_drift(time, vc, 50e-9, 370e-9, lead=-0.5e-9) == pytest.approx(0.005, abs=1e-9)


@pytest.mark.parametrize("first, last", [(0.5e-9, 370e-9), (370e-9, 50e-9), (50e-9, 420e-9)])
def test_vc_drift_refuses_edges_outside_the_run_or_out_of_order(first, last):
    time = np.linspace(0, 400e-9, 4001)
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.vc_drift(time, np.full(time.size, 0.5), first, last)


def test_reference_pulse_places_its_edges():
    fields = pll_bench.reference_pulse(1.2, 100e-9).split()
    high, low = float(fields[0]), float(fields[1])
    delay, rise, width, period = float(fields[2]), 50e-12, float(fields[5]), float(fields[6])
    assert (high, low) == (1.2, 0.0)
    # falling edge's midpoint at 100 ns, rising edge's half a reference period later
    assert delay + rise / 2 == pytest.approx(100e-9, abs=1e-15)
    assert delay + rise + width + rise / 2 == pytest.approx(120e-9, abs=1e-15)
    assert period == pytest.approx(40e-9)


class Deck:
    vdd, corner, stand_ins = 1.2, "tt", []

    def includes(self, *levels):
        return "* includes " + " ".join(levels)


def test_loop_deck_drives_reset_and_enable_through_kit_inverters():
    deck = pll_bench.loop_deck(Deck(), "test", 24, 3, {"vc": 0.5}, 1e-6, 30e-12, 1e-9, 30e-9, 30.3e-9)
    lines = deck.splitlines()
    assert "xlock pfd_rst locksrc drive 0 sg13g2_inv_1" in lines
    assert "xenable cp_en ensrc drive 0 sg13g2_inv_1" in lines
    assert not any(line.startswith(("vcp_en", "vpfd_rst")) for line in lines)
    locking = next(line for line in lines if line.startswith("vlocksrc"))
    assert "3.03e-08" in locking


def fake_run(log, first_edge):
    def run_loop(setting, name, deck, ratio, counted=True):
        time = np.linspace(0, 600e-9, 60001)
        fb = np.where(((time - first_edge) % 40e-9) < 20e-9, 1.2, 0.0) * (time >= first_edge)
        wave = {"time": time, "v(fb)": fb}
        return wave, np.array([1.0]), np.array([0.0]), np.array([24]), 1.0, log
    return run_loop


@pytest.mark.parametrize("log, first_edge, good", [
    ("first_fb_s = 1.5E-08\n", 15e-9, True),
    ("no edge reported\n", 15e-9, False),
    ("first_fb_s = 1.5X-08\n", 15e-9, False),
    ("first_fb_s = 5.5E-08\n", 15e-9, False),
    ("first_fb_s = 6.0E-08\n", 60e-9, False),
])
def test_transistor_run_needs_the_first_fb_edge_it_placed_the_reference_on(monkeypatch, log, first_edge, good):
    # the search at N = 24 ends 20 ns in, so an edge at 15 ns is found and one at 60 ns (a counter that missed its
    # preset) is refused
    monkeypatch.setattr(pll_bench, "run_loop", fake_run(log, first_edge))
    ring = {node: 0.6 for node in pll_bench.RING_NODES}
    arguments = (Deck(), 24, 3, {"vc": 0.5}, ring, 10, -0.75e-9)
    if good:
        assert pll_bench.transistor_run(*arguments)[4] == 1.0
    else:
        with pytest.raises(pll_bench.BenchError):
            pll_bench.transistor_run(*arguments)
