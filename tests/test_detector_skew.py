"""Detector skew: the model bench's detector run and its readings, and the offset that a fixed skew gives the loop
model."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))
import model_bench  # noqa: E402
from model import linear, loop, params  # noqa: E402

CELLS = ROOT / "tests/cases/detector_loads.spice"
VDD = 1.2
EDGE = 20e-12
PERIOD = 40e-9


def ramps(time, rises, falls):
    """A logic wave with linear 20 ps edges centred on the given times."""
    level = np.zeros_like(time)
    for edge in rises:
        level += np.clip((time - edge) / EDGE + 0.5, 0.0, 1.0)
    for edge in falls:
        level -= np.clip((time - edge) / EDGE + 0.5, 0.0, 1.0)
    return VDD * level


def detector_wave(references, feedback, skew=0.0, delay=200e-12, reset_up=300e-12, reset_dn=300e-12, stop=None):
    """time, ref, fb, up and dn of a set/clear detector: UP rises a delay after ref, DN the same delay plus the
    skew after fb, and both fall their own reset delay after the later of the two rises."""
    stop = stop if stop is not None else max(references[-1], feedback[-1]) + 2e-9
    time = np.arange(0.0, stop, 1e-12)
    up_rises, dn_rises, up_falls, dn_falls = [], [], [], []
    for reference, fb in zip(references, feedback):
        up, dn = reference + delay, fb + delay + skew
        both = max(up, dn)
        up_rises.append(up)
        dn_rises.append(dn)
        up_falls.append(both + reset_up)
        dn_falls.append(both + reset_dn)
    return (time, ramps(time, references, [edge + PERIOD / 2 for edge in references]),
            ramps(time, feedback, [edge + PERIOD / 2 for edge in feedback]),
            ramps(time, up_rises, up_falls), ramps(time, dn_rises, dn_falls))


# Readings of one run

@pytest.mark.parametrize("skew, up, dn", [(12e-12, 312e-12, 300e-12), (-12e-12, 300e-12, 312e-12)])
def test_widths_carry_the_skew_on_the_earlier_pulse(skew, up, dn):
    found = model_bench.detector_widths(*detector_wave([10e-9, 50e-9], [10e-9, 50e-9], skew), VDD)
    assert found["reset_up_s"] == pytest.approx(up, abs=0.05e-12)
    assert found["reset_dn_s"] == pytest.approx(dn, abs=0.05e-12)
    assert found["skew_s"] == pytest.approx(skew, abs=0.05e-12)
    assert found["lag_s"] == pytest.approx(0.0, abs=0.05e-12)


def test_unequal_reset_delays_in_both_orders():
    for first, second in ((310e-12, 290e-12), (290e-12, 310e-12)):
        found = model_bench.detector_widths(*detector_wave([10e-9, 50e-9], [10e-9, 50e-9], reset_up=first,
                                                           reset_dn=second), VDD)
        assert (found["reset_up_s"], found["reset_dn_s"]) == pytest.approx((first, second), abs=0.05e-12)


def test_late_fb_widens_up_and_reads_its_lag():
    found = model_bench.detector_widths(*detector_wave([10e-9, 50e-9], [10e-9, 50.007e-9]), VDD)
    assert found["lag_s"] == pytest.approx(7e-12, abs=0.05e-12)
    assert found["reset_up_s"] == pytest.approx(307e-12, abs=0.05e-12)
    assert found["reset_dn_s"] == pytest.approx(300e-12, abs=0.05e-12)


def test_the_last_comparison_is_read():
    found = model_bench.detector_widths(*detector_wave([10e-9, 50e-9], [10.1e-9, 50e-9]), VDD)
    assert found["reset_up_s"] == pytest.approx(300e-12, abs=0.05e-12)


def test_one_comparison_fails():
    with pytest.raises(model_bench.CharacterisationError, match="reference edges"):
        model_bench.detector_widths(*detector_wave([10e-9], [10e-9]), VDD)


def test_missing_fb_edge_fails():
    time, ref, _, up, dn = detector_wave([10e-9, 50e-9], [10e-9, 50e-9])
    _, _, fb, _, _ = detector_wave([10e-9, 50e-9], [10e-9, 70e-9], stop=time[-1] + 1e-12)
    with pytest.raises(model_bench.CharacterisationError, match="fb edge"):
        model_bench.detector_widths(time, ref, fb, up, dn, VDD)


def test_pulse_that_never_ends_fails():
    time, ref, fb, up, dn = detector_wave([10e-9, 50e-9], [10e-9, 50e-9])
    dn[time > 50.1e-9] = VDD
    with pytest.raises(model_bench.CharacterisationError, match="dn pulse"):
        model_bench.detector_widths(time, ref, fb, up, dn, VDD)


def test_garbled_table_fails():
    time, ref, fb, up, dn = detector_wave([10e-9, 50e-9], [10e-9, 50e-9])
    with pytest.raises(model_bench.CharacterisationError):
        model_bench.detector_widths(time, ref, fb[:-5], up, dn, VDD)


# Loads copied from the netlist

def test_monitor_load_on_ref():
    lines = model_bench.port_loads(CELLS, "pll_fmon", ["ref"], "xmon_")
    assert lines == ["xmon_Xm1 vdd ref vdd vdd sg13_lv_pmos w=0.75u l=0.13u",
                     "xmon_Xm2 0 ref 0 0 sg13_lv_nmos w=0.5u l=0.13u",
                     "xmon_Xm4 vdd ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u",
                     "xmon_Xw1 ref 0 cparasitic c=3f"]


def test_pump_load_keeps_gates_and_extracted_capacitors():
    lines = model_bench.port_loads(CELLS, "pll_cp", ["up", "upb", "dn", "dnb"], "xcp_")
    assert "xcp_X402 vdd upb vdd vdd sg13_lv_pmos w=2.4e-06 l=0.13u ng=1 pre_layout=0" in lines
    assert "xcp_X624 0 dn 0 0 sg13_lv_nmos w=1.2e-06 l=0.13u ng=1 pre_layout=0" in lines
    assert "xcp_Cw81 dn dnb cparasitic c=4.1317e-16" in lines
    assert "xcp_Cw90 dn 0 cparasitic c=4.9401e-16" in lines
    assert "xcp_Cw92 dn 0 cparasitic c=1.90622e-15" in lines
    assert "xcp_Cw94 up upb cparasitic c=4.187e-16" in lines
    assert len(lines) == 8


@pytest.mark.parametrize("cell, nets, message", [
    ("pass_gate", ["a"], "other than at a MOS gate"),
    ("nested", ["a"], "other than at a MOS gate"),
    ("resistive", ["a"], "other than at a MOS gate"),
    ("pll_cp", ["vc"], "other than at a MOS gate"),
    ("pll_fmon", ["clk"], "no load"),
    ("pll_fmon", ["refin"], "no port"),
    ("pll_pfd", ["fb"], "no subcircuit"),
])
def test_loads_that_cannot_be_copied_fail(cell, nets, message):
    with pytest.raises(model_bench.CharacterisationError, match=message):
        model_bench.port_loads(CELLS, cell, nets, "x")


# The detector run, its ngspice runs replaced by the detector above

class Setting:
    vdd = VDD
    netlist = CELLS
    corner = "tt"

    def __init__(self):
        self.figures = {}

    def figure(self, name, value, digits=4):
        self.figures[name] = value


def fake_runs(monkeypatch, first_fb, path_delay=45e-12, moved=0.0, drift=0.0, skew=10e-12):
    """Each run reads where the deck puts the reference and returns the detector above. fb lies moved later in
    every run after the first and drifts by drift from run to run, and the first run stops at fb's first edge as
    the deck's stop command does."""
    runs = []

    def run_deck(setting, name, body, outputs, levels=()):
        text = "\n".join(body)
        rise = float(re.search(r"^vref refs 0 pulse\(0 \S+ (\S+)", text, re.M)[1]) + 25e-12
        assert "v(fb) > 0.6" in text if name.endswith("probe") else "stop when" not in text
        fb = first_fb + (moved if runs else 0.0) + drift * len(runs)
        runs.append(name)
        references = [rise + path_delay, rise + path_delay + PERIOD]
        if name.endswith("probe"):
            wave = detector_wave(references[:1], [fb], skew, stop=fb + 10e-12)
        else:
            wave = detector_wave(references, [fb, fb + PERIOD], skew)
        model_bench.DECK_CPU[name] = 1.0
        return {"pfd.dat": dict(zip(model_bench.DETECTOR_COLUMNS, wave))}

    monkeypatch.setattr(model_bench, "run_deck", run_deck)
    return runs


def test_detector_places_the_reference_on_fb(monkeypatch):
    runs = fake_runs(monkeypatch, first_fb=7.3e-9)
    setting = Setting()
    found = model_bench.detector(setting)
    assert runs == ["model_pfd_probe", "model_pfd_1"]
    assert found["reset_up_s"] == pytest.approx(310e-12, abs=0.1e-12)
    assert found["reset_dn_s"] == pytest.approx(300e-12, abs=0.1e-12)
    assert setting.figures["detector_skew_ps"] == pytest.approx(10.0, abs=0.1)
    assert abs(setting.figures["detector_lag_ps"]) < 0.1
    assert model_bench.DECK_CPU["model_pfd"] == 2.0


def test_detector_runs_again_while_fb_moves(monkeypatch):
    runs = fake_runs(monkeypatch, first_fb=7.3e-9, moved=0.5e-12)
    found = model_bench.detector(Setting())
    assert runs == ["model_pfd_probe", "model_pfd_1", "model_pfd_2"]
    assert found["reset_up_s"] == pytest.approx(310e-12, abs=0.1e-12)


def test_detector_that_never_lines_up_fails(monkeypatch):
    fake_runs(monkeypatch, first_fb=7.3e-9, drift=2e-12)
    with pytest.raises(model_bench.CharacterisationError, match="apart"):
        model_bench.detector(Setting())


def test_detector_without_an_fb_edge_fails(monkeypatch):
    fake_runs(monkeypatch, first_fb=1e-9)
    with pytest.raises(model_bench.CharacterisationError, match="no fb edge"):
        model_bench.detector(Setting())


# The loop model's settled offset

def settled_offset(reset_up, reset_dn, up_share=1.0):
    data = params.ideal()
    data["pfd"].update(reset_up_s=reset_up, reset_dn_s=reset_dn)
    data["pumps"]["cp1_up_per_icp"] = [[up_share] * len(row) for row in data["pumps"]["cp1_up_per_icp"]]
    parameters = params.Parameters(data)
    point = linear.operating_point(parameters, 24)
    _, offsets = loop.step_response(parameters, 24, point.band, point.vc, 0.2e-9, 120)
    return float(np.mean(offsets[-10:]))


@pytest.mark.parametrize("reset_up, reset_dn", [(310e-12, 290e-12), (290e-12, 310e-12), (293e-12, 290e-12)])
def test_fixed_skew_moves_the_settled_offset_by_its_own_size(reset_up, reset_dn):
    """With equal pumps the loop settles where Icp (t_up - t_dn) per update cancels, so fb - ref = t_dn - t_up."""
    shift = settled_offset(reset_up, reset_dn) - settled_offset(290e-12, 290e-12)
    assert shift == pytest.approx(reset_dn - reset_up, abs=0.3e-12)


def test_skew_is_weighed_by_each_pumps_current():
    """CP1's UP current 5 % high and UP held 20 ps longer: fb settles early, so DN carries the gap, and
    I_up t_up = I_dn (t_dn - offset) puts it at -35.5 ps."""
    offset = settled_offset(310e-12, 290e-12, up_share=1.05)
    assert offset == pytest.approx(290e-12 - 1.05 * 310e-12, abs=0.3e-12)


# The pumps' charge under the detector's edges

ICP = 12.5e-6


def line_of_charges(zero, gain=1.0, lags=(-10e-12, 0.0, 10e-12)):
    return list(lags), [zero + gain * ICP * lag for lag in lags]


@pytest.mark.parametrize("zero, reset_up, reset_dn, expected", [
    (-0.25e-15, 300e-12, 300e-12, -20e-12),
    (0.25e-15, 300e-12, 300e-12, 20e-12),
    (-0.25e-15, 310e-12, 300e-12, -30e-12),
    (-0.25e-15, 300e-12, 310e-12, -10e-12),
])
def test_charge_at_zero_lag_over_icp_less_the_model_own(zero, reset_up, reset_dn, expected):
    found = model_bench.charge_skew(*line_of_charges(zero), ICP, reset_up, reset_dn, 1.0, 1.0)
    assert found["charge_skew_s"] == pytest.approx(expected, abs=0.01e-12)
    assert found["gain"] == pytest.approx(1.0)


def test_charge_rising_faster_than_icp_is_matched_at_its_balance():
    """With 1.5 Icp a ps of lag, -0.25 fC balances at +13.33 ps, which the model reaches with 13.33 ps more DN."""
    found = model_bench.charge_skew(*line_of_charges(-0.25e-15, gain=1.5), ICP, 300e-12, 300e-12, 1.0, 1.0)
    assert found["balance_s"] == pytest.approx(13.333e-12, abs=0.01e-12)
    assert found["charge_skew_s"] == pytest.approx(-13.333e-12, abs=0.01e-12)
    assert found["gain"] == pytest.approx(1.5)


def test_charge_skew_weighs_each_pump_share():
    """Balance at -20 ps with UP at 0.9 and DN at 1.05 of Icp: the model's own charge there is 270 - 315 - 21 = -66 ps
    of Icp, which UP makes up in 66 / 0.9 = 73.33 ps."""
    lags, charges = line_of_charges(0.0)
    charges = [0.9 * ICP * (lag + 20e-12) for lag in lags]
    found = model_bench.charge_skew(lags, charges, ICP, 300e-12, 300e-12, 0.9, 1.05)
    assert found["balance_s"] == pytest.approx(-20e-12, abs=0.01e-12)
    assert found["charge_skew_s"] == pytest.approx(73.333e-12, abs=0.01e-12)


def test_charge_skew_does_not_depend_on_the_order_of_the_lags():
    lags, charges = line_of_charges(-0.2e-15, gain=1.2)
    forward = model_bench.charge_skew(lags, charges, ICP, 309e-12, 299e-12, 1.02, 0.98)
    backward = model_bench.charge_skew(lags[::-1], charges[::-1], ICP, 309e-12, 299e-12, 1.02, 0.98)
    assert forward == pytest.approx(backward)


@pytest.mark.parametrize("lags, charges, icp", [
    ([0.0], [-0.25e-15], ICP),
    ([0.0, 0.0], [-0.25e-15, -0.2e-15], ICP),
    ([-10e-12, 0.0, 10e-12], [-0.3e-15, float("nan"), -0.2e-15], ICP),
    ([-10e-12, 0.0, 10e-12], [-0.2e-15, -0.25e-15, -0.3e-15], ICP),
    ([-10e-12, 0.0, 10e-12], [-0.3e-15, -0.25e-15], ICP),
    ([-10e-12, 0.0, 10e-12], [-0.3e-15, -0.25e-15, -0.2e-15], 0.0),
])
def test_missing_or_garbled_charges_fail(lags, charges, icp):
    with pytest.raises(model_bench.CharacterisationError):
        model_bench.charge_skew(lags, charges, icp, 300e-12, 300e-12, 1.0, 1.0)


def pump_current(time, edge, charge, idle=2e-9, width=20e-12, ramp=10e-12):
    """An idle current and a pulse of the given charge with linear edges, so its area holds off the time grid."""
    step = np.clip((time - edge) / ramp + 0.5, 0.0, 1.0) - np.clip((time - edge - width) / ramp + 0.5, 0.0, 1.0)
    return idle + step * charge / width


def test_pump_charge_takes_the_pulse_less_the_idle_current():
    time = np.arange(0.0, 60e-9, 1e-12)
    assert model_bench.pump_charge(time, pump_current(time, 50e-9, 0.2e-15), 50e-9) == pytest.approx(0.2e-15, rel=0.01)
    assert model_bench.pump_charge(time, pump_current(time, 50e-9, -0.1e-15), 50e-9) == pytest.approx(-0.1e-15, rel=0.01)


def test_pump_charge_outside_the_run_or_garbled_fails():
    time = np.arange(0.0, 60e-9, 1e-12)
    current = pump_current(time, 50e-9, 0.2e-15)
    with pytest.raises(model_bench.CharacterisationError):
        model_bench.pump_charge(time, current, 57e-9)
    with pytest.raises(model_bench.CharacterisationError):
        model_bench.pump_charge(time, current, 5e-9)
    current[50000] = np.nan
    with pytest.raises(model_bench.CharacterisationError):
        model_bench.pump_charge(time, current, 50e-9)


def test_detector_deck_with_a_hold_point_drives_one_pump():
    deck = "\n".join(model_bench.detector_deck(Setting(), 10e-9, 50e-9, (0.58, 0.45, 13.8e-6)))
    assert "xcp up upb dn dnb qc qx icp hi vdd 0 pll_cp" in deck
    assert "vqc qcs 0 0.5800" in deck and "vqx qxs 0 0.4500" in deck
    squares = (VDD - 0.32) / 13.8e-6 / 1360
    assert f"rhigh w=1u l={squares:.3f}u" in deck
    assert "xcp_" not in deck


def fake_charge_runs(monkeypatch, zero, gain=1.0, icp=ICP):
    """Each charge run reads where the deck puts the reference, puts fb at a fixed time and returns the detector
    with a pump current whose pulse carries zero + gain Icp (fb - ref)."""
    fb = 10.2e-9
    runs = []

    def run_deck(setting, name, body, outputs, levels=()):
        text = "\n".join(body)
        assert "pll_cp" in text and "xcp_" not in text
        rise = float(re.search(r"^vref refs 0 pulse\(0 \S+ (\S+)", text, re.M)[1]) + 25e-12
        stop = float(re.search(r"^\.tran \S+ (\S+)", text, re.M)[1])
        runs.append(name)
        references = [rise, rise + PERIOD]
        time, ref, fbw, up, dn = detector_wave(references, [fb, fb + PERIOD], stop=stop)
        charge = zero + gain * icp * (fb - rise)
        model_bench.DECK_CPU[name] = 1.0
        return {"charge.dat": dict(zip(model_bench.CHARGE_COLUMNS, (time, ref, fbw, up, dn,
                                                                     -pump_current(time, references[-1], charge),
                                                                     np.full(time.size, icp))))}

    monkeypatch.setattr(model_bench, "run_deck", run_deck)
    monkeypatch.setitem(model_bench.DETECTOR_PLACED, "rise_s", 10.2e-9)
    return runs


def test_detector_charge_runs_each_lag_and_gives_the_skew(monkeypatch):
    runs = fake_charge_runs(monkeypatch, zero=-0.25e-15)
    setting = Setting()
    skew = model_bench.detector_charge(setting, (0.58, 0.45, ICP), 310e-12, 300e-12, (1.0, 1.0))
    assert runs == [f"model_pfd_charge_{index}" for index in range(len(model_bench.CHARGE_LAGS))]
    assert skew == pytest.approx(-30e-12, abs=0.1e-12)
    assert setting.figures["detector_charge_+0ps_fc"] == pytest.approx(-0.25, abs=0.005)
    assert setting.figures["detector_charge_icp_ua"] == pytest.approx(12.5)
    assert setting.figures["detector_balance_ps"] == pytest.approx(20.0, abs=0.1)


def test_detector_charge_without_the_detector_placement_fails(monkeypatch):
    fake_charge_runs(monkeypatch, zero=-0.25e-15)
    monkeypatch.delitem(model_bench.DETECTOR_PLACED, "rise_s")
    with pytest.raises(model_bench.CharacterisationError, match="placement"):
        model_bench.detector_charge(Setting(), (0.58, 0.45, ICP), 310e-12, 300e-12, (1.0, 1.0))
