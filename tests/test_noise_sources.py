"""Phase-noise arithmetic, kick measurement and readers of the noise sources."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "bench"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(BENCH))
import noise_sources as ns  # noqa: E402
import pllmeas  # noqa: E402

PHASES = 2 * np.pi * np.arange(16) / 16
FREQ = np.array([1e4, 1e5, 1e6])


def one_node(isf, white, flicker_at_1hz):
    weights = isf[None, :]
    white_part = np.full((1, 1, PHASES.size, FREQ.size), white)
    flicker_part = np.broadcast_to(flicker_at_1hz / FREQ, (1, 1, PHASES.size, FREQ.size)).copy()
    cross = np.zeros((1, PHASES.size, FREQ.size))
    return ns.phase_rates(weights, white_part, flicker_part, np.ones((1, 1)), cross, cross)


def test_sinusoidal_isf_gives_known_phase_noise():
    dc, amplitude = 2e11, 3e12
    white, flicker = 1e-23, 1e-17
    white_rate, flicker_rate = one_node(dc + amplitude * np.cos(PHASES), white, flicker)
    assert white_rate == pytest.approx((dc ** 2 + amplitude ** 2 / 2) * white, rel=1e-9)
    assert flicker_rate == pytest.approx(dc ** 2 * flicker / FREQ, rel=1e-9)

    psd = ns.phase_psd(FREQ, white_rate + flicker_rate)
    expected = ((dc ** 2 + amplitude ** 2 / 2) * white + dc ** 2 * flicker / FREQ) / (2 * np.pi * FREQ) ** 2
    assert psd == pytest.approx(expected, rel=1e-9)
    source = {"name": "ring", "kind": "vco_phase", "freq": FREQ, "psd": psd}
    assert ns.vco_phase_noise_dbc([source], 1e6) == pytest.approx(10 * math.log10(expected[2] / 2), abs=1e-6)


def test_flicker_follows_the_mean_not_the_rms():
    odd = 3e12 * np.cos(PHASES)
    white_rate, flicker_rate = one_node(odd, 1e-23, 1e-17)
    assert white_rate == pytest.approx(4.5e24 * 1e-23, rel=1e-9)
    assert np.all(flicker_rate < 1e-6 * white_rate)


def test_cyclostationary_noise_upconverts_through_an_odd_isf():
    # noise present only in the first half cycle, where cos is mostly positive
    isf = 3e12 * np.cos(PHASES - np.pi / 2)
    gate = (np.sin(PHASES) > 0).astype(float)
    white = 1e-23 * gate[None, None, :, None] * np.ones((1, 1, 1, FREQ.size))
    flicker = (1e-17 / FREQ)[None, None, None, :] * gate[None, None, :, None]
    cross = np.zeros((1, PHASES.size, FREQ.size))
    _, flicker_rate = ns.phase_rates(isf[None, :], white, flicker, np.ones((1, 1)), cross, cross)
    mean = np.mean(isf * gate)
    assert mean > 0
    assert flicker_rate == pytest.approx(mean ** 2 * 1e-17 / FREQ, rel=1e-9)


def two_node_device(signs, cross_sign):
    isf = np.array([2e12 * np.cos(PHASES), -2e12 * np.cos(PHASES)])
    power = np.full((1, 2, PHASES.size, FREQ.size), 1e-23)
    cross = np.full((1, PHASES.size, FREQ.size), cross_sign * 2e-23)
    white_rate, _ = ns.phase_rates(isf, power, power, np.array([signs]), cross, cross)
    return white_rate


def test_a_differential_device_adds_its_two_nodes_coherently():
    coherent = two_node_device([-1.0, 1.0], -1.0)
    assert coherent == pytest.approx(np.mean((4e12 * np.cos(PHASES)) ** 2) * 1e-23, rel=1e-9)


def test_the_measured_cross_term_overrides_a_wrong_topology_sign():
    # the topology says both nodes get the same sign, the sensed sum says opposite
    assert two_node_device([1.0, 1.0], -1.0) == pytest.approx(two_node_device([-1.0, 1.0], -1.0), rel=1e-9)
    assert np.all(two_node_device([1.0, 1.0], 1.0) < 1e-9 * two_node_device([-1.0, 1.0], -1.0))


def synthetic_record(isf, charges, period=1.6e-9, lead=6, spacing=ns.KICK_SPACING, duty=None):
    """Rising and falling crossings of an oscillator kicked by charges at regular times, settling at once."""
    omega = 2 * np.pi / period
    starts = lead * period + np.arange(len(charges)) * spacing * period
    width = period / 40
    shifts, phases = [], []
    for start, charge in zip(starts, charges):
        phase = (omega * (start + width / 2) + sum(shifts)) % (2 * np.pi)
        phases.append(phase)
        shifts.append(isf(phase) * charge)
    total = lead + len(charges) * spacing + 3
    rising, falling = [], []
    for cycle in range(int(total)):
        for target, store in ((2 * np.pi * cycle, rising), (2 * np.pi * cycle + np.pi, falling)):
            applied = 0.0
            for start, shift in zip(starts, shifts):
                if target / omega - applied / omega > start + width:
                    applied += shift
            time = (target - applied) / omega
            if duty is not None and store is falling:
                time += duty(time)
            store.append(time)
    return np.array(rising), np.array(falling), starts, width, np.array(phases), np.array(shifts)


def test_kicks_recover_a_known_isf_and_its_sign():
    def isf(phase):
        return 4e11 + 3e12 * np.cos(phase) + 1e12 * np.sin(2 * phase)

    charges = 1.5e-15 * np.where(np.arange(ns.KICKS) % 2, -1.0, 1.0)
    rising, falling, starts, width, phases, shifts = synthetic_record(isf, charges)
    steps, found, period, scatter = ns.kick_shifts(rising, falling, starts, width, 1.6e-9)
    assert period == pytest.approx(1.6e-9, rel=1e-9)
    assert scatter < 1e-18
    assert np.allclose(found, phases, atol=1e-6)
    measured = -2 * np.pi * steps / period / charges
    assert np.allclose(measured, isf(phases), rtol=1e-6, atol=1e6)
    coefficients = ns.fourier_fit(found, measured, 3)
    assert coefficients[0] == pytest.approx(4e11, rel=1e-4)
    assert coefficients[1] == pytest.approx(3e12, rel=1e-4)
    assert coefficients[4] == pytest.approx(1e12, rel=1e-4)


def test_kicks_ignore_a_drifting_duty():
    def isf(phase):
        return 3e12 * np.cos(phase)

    charges = 1.5e-15 * np.where(np.arange(ns.KICKS) % 2, -1.0, 1.0)
    rising, falling, starts, width, phases, shifts = synthetic_record(isf, charges, duty=lambda time: 2e-13 * time / 1e-7)
    steps, found, period, _ = ns.kick_shifts(rising, falling, starts, width, 1.6e-9)
    measured = -2 * np.pi * steps / period / charges
    assert np.allclose(measured, isf(found), rtol=0.02, atol=3e10)


def test_kicks_without_a_lead_in_fail():
    charges = 1.5e-15 * np.ones(ns.KICKS)
    rising, falling, starts, width, _, _ = synthetic_record(lambda phase: 1e12, charges, lead=1)
    with pytest.raises(pllmeas.MeasureError):
        ns.kick_shifts(rising, falling, starts, width, 1.6e-9)


def test_widest_gap():
    assert ns.widest_gap([0.1, 0.2, 6.0]) == pytest.approx(5.8)
    assert ns.widest_gap([6.0, 0.2, 0.1]) == pytest.approx(5.8)


def test_a_switched_pump_scales_white_by_duty_and_flicker_by_its_square():
    duty = 0.3e-9 / 40e-9
    psd = ns.switched_psd(np.array([4e-23, 1e-24]), np.array([1e-22, 3e-23]), duty)
    assert psd == pytest.approx(duty * np.array([4e-23, 1e-24]) + duty ** 2 * np.array([1e-22, 3e-23]), rel=1e-12)
    with pytest.raises(pllmeas.MeasureError):
        ns.switched_psd(1e-23, 1e-23, 0.0)
    with pytest.raises(pllmeas.MeasureError):
        ns.switched_psd(1e-23, 1e-23, 1.5)


def test_edge_jitter_in_reference_radians():
    psd = ns.edge_psd(FREQ, 1e-12)
    assert psd == pytest.approx(np.full(3, 2 * (2 * np.pi * 25e6 * 1e-12) ** 2 / 25e6), rel=1e-12)
    assert ns.gate_jitter(1.6e-23, 1e-4, 5e-11) == pytest.approx(math.sqrt(1.6e-23 * 5e-11 / 2) / 1e-4, rel=1e-12)


def test_without_a_vco_source_there_is_no_phase_noise():
    with pytest.raises(pllmeas.MeasureError):
        ns.vco_phase_noise_dbc([{"name": "x", "kind": "vc_voltage", "freq": FREQ, "psd": FREQ}], 1e6)


def test_raw_reader():
    table = ns.read_raw(CASES / "noise_good_ascii.txt")
    assert ns.column(table, "frequency", "good") == pytest.approx([1e3, 1e6])
    assert ns.column(table, "onoise_spectrum", "good") == pytest.approx([2e-9, 1e-10])
    with pytest.raises(pllmeas.MeasureError):
        ns.column(table, "onoise_total", "good")


@pytest.mark.parametrize("name", ["noise_garbled_ascii.txt", "noise_short_ascii.txt", "noise_missing_ascii.txt", "wrdata_good.dat"])
def test_bad_raw_files_fail(name):
    with pytest.raises(pllmeas.MeasureError):
        ns.read_raw(CASES / name)


def test_device_contributions_split_white_and_flicker():
    white, flicker = ns.device_noise(ns.read_raw(CASES / "noise_devices_ascii.txt"), "devices")
    key = "n.xvco.xa4.nsg13_lv_nmos"
    assert set(white) == {key, "r.xvco.xc2.r1"}
    assert flicker[key] == pytest.approx([1.6e-21, 1.6e-24], rel=1e-6)
    assert white[key] == pytest.approx([9e-22, 8.4e-24], rel=1e-6)
    assert white["r.xvco.xc2.r1"] == pytest.approx([1e-24, 1e-24], rel=1e-6)
    assert flicker["r.xvco.xc2.r1"] == pytest.approx([0, 0])
    with pytest.raises(pllmeas.MeasureError):
        ns.device_noise(ns.read_raw(CASES / "noise_good_ascii.txt"), "good")


def test_sign_rule_of_the_stage_devices():
    devices = ns.ring_devices(CASES / "noise_vco.spice")
    assert "xk4p" not in devices
    assert ns.device_signs("n.xvco.xa4.nsg13_lv_nmos", devices) == [1.0, -1.0]
    assert ns.device_signs("n.xvco.xb4.nsg13_lv_nmos", devices) == [-1.0, 1.0]
    assert ns.device_signs("n.xvco.xt4a.nsg13_lv_nmos", devices) == [-1.0, -1.0]
    assert ns.device_signs("n.xvco.xu4a.nsg13_lv_nmos", devices) == [-1.0, -1.0]
    assert ns.device_signs("n.xvco.xd4ap.nsg13_lv_pmos", devices) == [1.0, -1.0]
    assert ns.device_signs("n.xvco.xs4a.nsg13_lv_pmos", devices) == [1.0, 1.0]


def test_a_netlist_without_the_ring_fails():
    with pytest.raises(ns.BenchError):
        ns.ring_devices(CASES / "noise_good_ascii.txt")


def test_without_signoff_the_script_fails():
    clean = {key: value for key, value in os.environ.items() if not key.startswith(("SIGNOFF_", "PLL_"))}
    done = subprocess.run([sys.executable, str(BENCH / "noise_sources.py")], env=clean, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr


@pytest.mark.parametrize("error", [-0.0003, 0.0, 0.0003])
def test_kick_phases_cover_the_cycle_near_the_measured_period(error):
    phases = 2 * np.pi * ((np.arange(ns.KICKS) * ns.KICK_SPACING * (1 + error)) % 1.0)
    assert ns.widest_gap(phases) <= 2.5 * 2 * np.pi / ns.KICKS


class Held:
    vdd = 1.2

    @staticmethod
    def includes():
        return "* models and cells"


def test_the_frozen_ring_gets_its_free_nodes_as_a_nodeset():
    snapshot = {node: 0.6 + 0.01 * index for index, node in enumerate(ns.RING_NODES)}
    still = {"xvco.tail1": 0.21, "xvco.p1": 0.7, "xvco.vbn_amp": 0.55, "outp": 0.8}
    deck = ns.frozen_deck(Held(), 2, 0.55, 0.45, [snapshot, snapshot], still)
    nodeset = [line for line in deck.splitlines() if line.startswith(".nodeset")]
    assert nodeset == [".nodeset v(xvco.tail1)=0.21000 v(xvco.vbn_amp)=0.55000"]
    assert deck.count("noise v(sp) vctl") == 2


def test_every_deck_runs_on_one_thread():
    snapshot = {node: 0.6 for node in ns.RING_NODES}
    decks = [ns.converter_deck(Held(), 2, 0.6), ns.kick_deck(Held(), 2, 0.6, 0.5, 0.45, 1.6e-9)[0],
             ns.frozen_deck(Held(), 2, 0.55, 0.45, [snapshot], {}), ns.pump_deck(Held(), 24, 2, 0.6, 0.45),
             ns.edge_deck(Held()), ns.gate_deck(Held())]
    for deck in decks:
        lines = deck.splitlines()
        assert lines[lines.index(".control") + 1] == "set num_threads=1"
