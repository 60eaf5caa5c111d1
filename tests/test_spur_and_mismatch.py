"""Known-answer tests for the reference spur and the pump mismatch term."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import pll_bench  # noqa: E402
import pllmeas  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

REFERENCE = 25e6
CARRIER = 600e6


def modulated_edges(beta, modulation=REFERENCE, cycles=5, carrier=CARRIER, start=89e-9, drift=0.0, phase=0.7):
    """Rising edges of a clock whose phase is 2 pi (carrier t + drift t^2) + beta sin(2 pi modulation t + phase),
    found by Newton's method, over the given number of reference cycles."""
    def theta(t):
        return 2 * math.pi * (carrier * t + drift * t * t) + beta * np.sin(2 * math.pi * modulation * t + phase)

    def rate(t):
        return 2 * math.pi * (carrier + 2 * drift * t) + beta * 2 * math.pi * modulation * np.cos(2 * math.pi * modulation * t + phase)

    first = math.ceil(start * carrier)
    count = np.arange(first, first + int(cycles * carrier / REFERENCE) + 1, dtype=float)
    t = count / carrier
    for _ in range(20):
        t = t - (theta(t) - 2 * math.pi * count) / rate(t)
    return t


def sideband(beta):
    return 20 * math.log10(beta / 2)


# spur from clock edges

def test_phase_modulation_at_the_reference_reads_its_sideband():
    spur = pllmeas.edge_spur(modulated_edges(0.01), REFERENCE)
    assert spur[0] == pytest.approx(sideband(0.01), abs=0.5)
    assert spur[1] < sideband(0.01) - 40


def test_twice_the_modulation_reads_6_db_more():
    single = pllmeas.edge_spur(modulated_edges(0.005), REFERENCE)[0]
    double = pllmeas.edge_spur(modulated_edges(0.01), REFERENCE)[0]
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.1)


def test_frequency_error_and_drift_are_taken_out():
    clean = pllmeas.edge_spur(modulated_edges(0.01), REFERENCE)[0]
    offset = pllmeas.edge_spur(modulated_edges(0.01, carrier=CARRIER * 1.002, drift=3e12), REFERENCE)[0]
    assert offset == pytest.approx(clean, abs=0.3)


def test_modulation_at_another_frequency_is_not_the_spur():
    spur = pllmeas.edge_spur(modulated_edges(0.01, modulation=40e6), REFERENCE)
    assert spur[0] < sideband(0.01) - 30


def test_second_harmonic_lands_in_its_own_place():
    spur = pllmeas.edge_spur(modulated_edges(0.01, modulation=2 * REFERENCE), REFERENCE)
    assert spur[1] == pytest.approx(sideband(0.01), abs=0.5)
    assert spur[0] < sideband(0.01) - 30


def test_edge_spur_refuses_short_sparse_or_broken_edges():
    edges = modulated_edges(0.01)
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.edge_spur(edges[edges < edges[0] + 1.5 / REFERENCE], REFERENCE)
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.edge_spur(edges[::5], REFERENCE)
    broken = edges.copy()
    broken[20] = float("nan")
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.edge_spur(broken, REFERENCE)
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.edge_spur(edges[::-1], REFERENCE)
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.edge_spur(np.full(200, 1e-7) + np.arange(200) * 1e-9 * 0, REFERENCE)


# spur from the ripple on the control voltage

def ripple(amplitude, frequency=REFERENCE, stop=200e-9, ramp=0.0):
    time = np.sort(np.concatenate([np.linspace(0, stop, 3001), np.random.default_rng(5).uniform(0, stop, 500)]))
    return time, 0.6 + ramp * time + amplitude * np.sin(2 * math.pi * frequency * time + 0.3)


def test_ripple_through_kvco_by_hand():
    # 1 mV at 25 MHz through 1 GHz/V swings the frequency 1 MHz peak, beta = 0.04 rad, so -33.98 dBc
    time, vc = ripple(1e-3, ramp=2e3)
    spur = pllmeas.ripple_spur(time, vc, 1e9, REFERENCE, 20e-9, 180e-9)
    assert spur[0] == pytest.approx(sideband(0.04), abs=0.1)
    time, vc = ripple(2e-3)
    assert pllmeas.ripple_spur(time, vc, 1e9, REFERENCE, 20e-9, 180e-9)[0] == pytest.approx(sideband(0.08), abs=0.1)


def test_ripple_at_the_second_harmonic_is_divided_by_two():
    time, vc = ripple(1e-3, frequency=2 * REFERENCE)
    spur = pllmeas.ripple_spur(time, vc, 1e9, REFERENCE, 20e-9, 180e-9)
    assert spur[1] == pytest.approx(sideband(0.02), abs=0.1)
    assert spur[0] < sideband(0.02) - 40


def test_ripple_and_edges_agree_on_one_modulated_clock():
    # a clock whose frequency follows carrier + kvco x ripple carries beta = kvco x amplitude / fref
    kvco, amplitude = 0.8e9, 0.5e-3
    beta = kvco * amplitude / REFERENCE
    time, vc = ripple(amplitude)
    from_ripple = pllmeas.ripple_spur(time, vc, kvco, REFERENCE, 0.0, 200e-9)[0]
    from_edges = pllmeas.edge_spur(modulated_edges(beta, start=0.0, phase=0.3 - math.pi / 2), REFERENCE)[0]
    assert from_ripple == pytest.approx(from_edges, abs=0.2)


def test_ripple_spur_refuses_bad_input():
    time, vc = ripple(1e-3)
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.ripple_spur(time, vc, 0.0, REFERENCE, 20e-9, 180e-9)
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.ripple_spur(time, vc, 1e9, REFERENCE, 20e-9, 400e-9)
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.ripple_spur(time, vc, 1e9, REFERENCE, 20e-9, 80e-9)
    broken = vc.copy()
    broken[10] = float("nan")
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.ripple_spur(time, broken, 1e9, REFERENCE, 20e-9, 180e-9)
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.ripple_spur(time, np.full(time.size, 0.6), 1e9, REFERENCE, 20e-9, 180e-9)


# the pump mismatch's kick through CP2

def kick_train(time, first, height, tau, period=1 / REFERENCE):
    """Kicks summed in the time domain, from well ahead of the window so that the train has settled."""
    wave = np.zeros(time.size)
    for edge in first + period * np.arange(-20, int((time[-1] - first) / period) + 1):
        wave += np.where(time >= edge, height * np.exp(-(time - edge) / tau), 0.0)
    return wave


@pytest.mark.parametrize("tau", [2e-9, 7.6e-9, 20e-9])
def test_kick_fundamental_by_hand(tau):
    height, period = 1e-3, 1 / REFERENCE
    expected = 2 * height * (tau / period) / math.sqrt(1 + (2 * math.pi * tau / period) ** 2)
    tones = pllmeas.kick_tones(103e-9, height, tau, REFERENCE)
    assert abs(tones[0]) == pytest.approx(expected, rel=1e-9)
    assert abs(pllmeas.kick_tones(103e-9, 2 * height, tau, REFERENCE)[0]) == pytest.approx(2 * expected, rel=1e-9)
    # the same train summed in time and fitted, phase included
    time = np.linspace(103e-9, 103e-9 + 16 * period, 16 * 20000 + 1)
    fitted = pllmeas.tone_phasors(time, kick_train(time, 103e-9, height, tau), REFERENCE, 3)
    assert np.abs(fitted - tones) == pytest.approx(np.zeros(3), abs=0.005 * expected)


def test_kick_on_a_zero_ripple_through_kvco():
    # 1 mV kicks decaying with 6.37 ns every 40 ns: the fundamental is 2 x 1 mV x 0.159 / sqrt(2) = 0.225 mV, so
    # beta = 1 GHz/V x 0.225 mV / 25 MHz = 9.0 mrad
    tau = 40e-9 / (2 * math.pi)
    time = np.linspace(0, 800e-9, 40001)
    flat = 0.6 + 1e-9 * np.sin(2 * math.pi * 3e6 * time)
    spur = pllmeas.ripple_spur(time, flat, 1e9, REFERENCE, 100e-9, 740e-9, kick=(100e-9, 1e-3, tau))
    assert spur[0] == pytest.approx(sideband(1e9 * 2e-3 * (tau / 40e-9) / math.sqrt(2) / REFERENCE), abs=0.05)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_kick_against_a_ripple_in_either_sign(sign):
    # the ripple carries kicks of one sign in the time domain and the figure adds kicks of the other: only the
    # sinusoid remains. Adding the same sign instead reads what the time-domain sum of both reads.
    tau, height = 5e-9, sign * 0.4e-3
    time = np.linspace(0, 800e-9, 400001)
    sinusoid = 0.2e-3 * np.sin(2 * math.pi * REFERENCE * time + 0.3)
    vc = 0.6 + sinusoid + kick_train(time, 100e-9, height, tau)
    cancelled = pllmeas.ripple_spur(time, vc, 1e9, REFERENCE, 100e-9, 740e-9, kick=(100e-9, -height, tau))
    assert cancelled[0] == pytest.approx(sideband(1e9 * 0.2e-3 / REFERENCE), abs=0.05)
    doubled = pllmeas.ripple_spur(time, vc, 1e9, REFERENCE, 100e-9, 740e-9, kick=(100e-9, height, tau))
    summed = pllmeas.ripple_spur(time, vc + kick_train(time, 100e-9, height, tau), 1e9, REFERENCE, 100e-9, 740e-9)
    # the time-domain sum samples each step on the even grid, which moves it by under 0.1 dB
    assert doubled[0] == pytest.approx(summed[0], abs=0.15)
    alone = pllmeas.ripple_spur(time, 0.6 + sinusoid, 1e9, REFERENCE, 100e-9, 740e-9)[0]
    assert abs(doubled[0] - alone) > 3


def test_mismatch_kick_by_hand():
    # fb 49.4 ps late at 16.6 uA: CP2 puts 4 x 16.6 uA x 49.4 ps = 3.28 fC into vx, which lifts vc by 3.28 fC / 3.44 pF
    # = 0.954 mV, and R C1 C2 / (C1 + C2) = 2.79 kohm x 3.219 pF = 8.98 ns
    height, tau = pllmeas.mismatch_kick(49.4e-12, 16.6e-6, 4.0, 50e-12, 3.44e-12, 2.79e3)
    assert height == pytest.approx(0.9535e-3, rel=1e-3)
    assert tau == pytest.approx(8.981e-9, rel=1e-3)
    # fb early runs DN longer, so vc falls
    assert pllmeas.mismatch_kick(-49.4e-12, 16.6e-6, 4.0, 50e-12, 3.44e-12, 2.79e3)[0] == pytest.approx(-height)
    # C1 and C2 do not trade places: a larger C2 lowers the kick, and tau takes them in series either way
    swapped = pllmeas.mismatch_kick(49.4e-12, 16.6e-6, 4.0, 3.44e-12, 50e-12, 2.79e3)
    assert swapped[0] == pytest.approx(height * 3.44 / 50)
    assert swapped[1] == pytest.approx(tau)


@pytest.mark.parametrize("values", [
    (float("nan"), 16e-6, 4.0, 50e-12, 3e-12, 2.8e3),
    (40e-12, 0.0, 4.0, 50e-12, 3e-12, 2.8e3),
    (40e-12, 16e-6, 4.0, 50e-12, -3e-12, 2.8e3),
    (40e-12, 16e-6, 4.0, 50e-12, 3e-12, 0.0),
])
def test_mismatch_kick_refuses_bad_input(values):
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.mismatch_kick(*values)


@pytest.mark.parametrize("transistor, kicked", [(-50.0, -45.0), (-45.0, -50.0)])
def test_spur_row_takes_the_larger_sideband_in_either_order(monkeypatch, capsys, transistor, kicked):
    monkeypatch.setattr(pll_bench.pllmeas, "edge_spur", lambda edges, reference: [transistor, -60.0, -70.0])
    monkeypatch.setattr(pll_bench.pllmeas, "ripple_spur",
                        lambda *arguments, kick=None, **keywords: [kicked if kick else -58.0, -70.0, -80.0])

    class Quiet:
        stand_ins = []

        def figure(self, name, value, digits=4):
            print(f"{name} = {value:.{digits}g}")

    times = 100e-9 + 40e-9 * np.arange(20)
    wave = {"time": np.linspace(0, 1e-6, 11), "v(xcore.vc)": np.full(11, 0.6)}
    pll_bench.spur_figures(Quiet(), [(0.5, (550e6, 0.5)), (0.7, (650e6, 0.6))], 0.6, wave, times, wave, times,
                           np.linspace(0, 1e-6, 601), (1e-3, 8e-9))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["spur_dbc"]) == -45.0
    assert float(figures["spur_transistor_dbc"]) == transistor
    assert float(figures["spur_kick_dbc"]) == kicked
    assert float(figures["spur_settled_dbc"]) == -58.0


def test_kick_refuses_a_bad_time_constant():
    for tau in (0.0, -1e-9, float("nan")):
        with pytest.raises(pllmeas.MeasureError):
            pllmeas.kick_tones(100e-9, 1e-3, tau, REFERENCE)
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.kick_tones(100e-9, float("inf"), 5e-9, REFERENCE)


def test_slope_at_picks_the_segment():
    table = [(0.7, 900e6), (0.5, 600e6), (0.6, 700e6)]
    assert pllmeas.slope_at(table, 0.55) == pytest.approx(1e9)
    assert pllmeas.slope_at(table, 0.65) == pytest.approx(2e9)
    assert pllmeas.slope_at(table, 0.7) == pytest.approx(2e9)
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.slope_at(table, 0.8)
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.slope_at([(0.5, 600e6)], 0.5)


# pump mismatch term

def test_mismatch_term_by_hand():
    # 0.3 fC more than nominal at 15 uA: fb settles 20 ps early
    terms = pllmeas.mismatch_terms([0.35e-15, -0.25e-15], 0.05e-15, 15e-6)
    assert terms == pytest.approx([-20e-12, 20e-12])


def test_mismatch_term_cancels_the_charge_in_the_loop():
    # fb late by t gives the pumps a net charge icp x t into vc (UP runs longer), which the term must cancel
    charge, icp = 0.42e-15, 11e-6
    term = pllmeas.mismatch_terms([charge], 0.0, icp)[0]
    assert term < 0
    assert icp * term + charge == pytest.approx(0.0, abs=1e-24)


def test_worst_term_picks_the_largest_magnitude_in_either_order():
    terms = pllmeas.mismatch_terms([0.1e-15, -0.6e-15, 0.45e-15], 0.0, 15e-6)
    assert pllmeas.static_phase_error(-10e-12, terms) == pytest.approx(50e-12)
    assert pllmeas.static_phase_error(-10e-12, terms[::-1]) == pytest.approx(50e-12)


def test_mismatch_term_refuses_bad_input():
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.mismatch_terms([], 0.0, 15e-6)
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.mismatch_terms([0.1e-15], 0.0, 0.0)
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.mismatch_terms([float("nan")], 0.0, 15e-6)


# mismatch decks

class Corner:
    def __init__(self, header, folder, process):
        self.header, self.folder, self.process = header, folder, process


def test_mismatch_header_swaps_only_the_low_voltage_section_and_the_seed(tmp_path):
    path = pll_bench.mismatch_header(Corner(CASES / "header_ss.spice", tmp_path, "ss"), 104)
    lines = path.read_text().splitlines()
    assert ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss_mismatch" in lines
    assert ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss" in lines
    assert [line for line in lines if "seed" in line] == [".option seed=104"]
    assert ".temp 125" in lines and ".param vdd=1.14" in lines


def test_mismatch_header_without_the_corner_section_fails(tmp_path):
    with pytest.raises(pll_bench.BenchError):
        pll_bench.mismatch_header(Corner(CASES / "header_ss.spice", tmp_path, "ff"), 104)
