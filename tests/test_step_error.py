"""The model's agreement with the transistors on a phase step, and the loop bench's model parameters."""

import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))
import pllmeas  # noqa: E402
import step_model  # noqa: E402
from model import loop, params  # noqa: E402

PERIOD = 40e-9
STEP = -2e-9
CYCLES = 60


def second_order(natural, damping, count=CYCLES):
    """Phase error of a type-II second-order loop after a phase step, at each reference edge, and the (A, z) of its
    form Re(A z^k)."""
    beta = damping / math.sqrt(1 - damping ** 2)
    amplitude = STEP * complex(1, beta)
    pole = cmath.exp(complex(-damping * natural, natural * math.sqrt(1 - damping ** 2)) * PERIOD)
    time = np.arange(count) * PERIOD
    damped = np.exp(-damping * natural * time)
    angle = natural * math.sqrt(1 - damping ** 2) * time
    response = STEP * damped * (np.cos(angle) - beta * np.sin(angle))
    return response, (amplitude, pole)


def geometric(ratio, count=CYCLES):
    return (1 - ratio ** count) / (1 - ratio)


def product_sum(first, second):
    """Sum over k of Re(A z^k) Re(B w^k), in closed form."""
    (a, z), (b, w) = first, second
    return 0.5 * (a * b * geometric(z * w)).real + 0.5 * (a * b.conjugate() * geometric(z * w.conjugate())).real


# step_error

def test_identical_responses_agree_exactly():
    response, _ = second_order(2 * math.pi * 0.5e6, 0.8)
    assert pllmeas.step_error(response, response.copy()) == 0.0


def test_a_fifth_more_natural_frequency_gives_its_closed_form():
    natural = 2 * math.pi * 0.5e6
    transistor, slow = second_order(natural, 0.8)
    model, fast = second_order(1.2 * natural, 0.8)
    own, cross, other = product_sum(slow, slow), product_sum(slow, fast), product_sum(fast, fast)
    expected = math.sqrt((other - 2 * cross + own) / own)
    assert pllmeas.step_error(transistor, model) == pytest.approx(expected, rel=1e-9)
    assert 0.05 < expected < 0.5


def test_the_transistor_response_sets_the_scale():
    transistor, _ = second_order(2 * math.pi * 0.5e6, 0.8)
    assert pllmeas.step_error(transistor, 2 * transistor) == pytest.approx(1.0)
    assert pllmeas.step_error(2 * transistor, transistor) == pytest.approx(0.5)
    natural = 2 * math.pi * 0.5e6
    slow, _ = second_order(natural, 0.8)
    fast, _ = second_order(1.2 * natural, 0.8)
    assert pllmeas.step_error(slow, fast) != pytest.approx(pllmeas.step_error(fast, slow), rel=1e-3)


def test_only_the_first_cycles_count():
    transistor, _ = second_order(2 * math.pi * 0.5e6, 0.8, 100)
    model = transistor.copy()
    model[CYCLES:] += 1e-9
    assert pllmeas.step_error(transistor, model) == 0.0
    model[CYCLES - 1] += 1e-9
    assert pllmeas.step_error(transistor, model) > 0


def test_unequal_lengths_fail():
    transistor, _ = second_order(2 * math.pi * 0.5e6, 0.8, 80)
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.step_error(transistor, transistor[:70])
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.step_error(transistor[:70], transistor)


def test_too_few_cycles_fail():
    transistor, _ = second_order(2 * math.pi * 0.5e6, 0.8, CYCLES - 1)
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.step_error(transistor, transistor)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_values_that_are_not_finite_fail(bad):
    transistor, _ = second_order(2 * math.pi * 0.5e6, 0.8)
    broken = transistor.copy()
    broken[5] = bad
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.step_error(transistor, broken)
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.step_error(broken, transistor)


def test_no_step_fails():
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.step_error(np.zeros(CYCLES), np.ones(CYCLES))


# the bench's parameters and pole

def test_pole_of_a_first_order_low_pass():
    frequency = 100 * 10 ** (np.arange(121) / 20)
    gain = 3e-6 / np.sqrt(1 + (frequency / 39e3) ** 2)
    assert pllmeas.corner_frequency(frequency, gain) == pytest.approx(39e3, rel=0.01)
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.corner_frequency(frequency[:40], gain[:40])


def test_cpu_marks_skip_the_first_call():
    log = "Note: x\nelapsed time since last call (seconds) = 1.5 \nNo. of Data Rows : 3\n" \
          "elapsed time since last call (seconds) = 0.25 \n"
    assert step_model.cpu_marks(log) == [1.5, 0.25]


class Corner:
    corner, process, vdd = "tt", "tt", 1.2


def blocks_from_ideal(ratio):
    """Bias, pump and filter tables taken from params.ideal(), as block_tables would give them."""
    ideal = params.ideal()
    entry = ideal["bias"]["ratios"][str(ratio)]["0"]
    pumps = ideal["pumps"]
    lf = ideal["filter"]
    return {"bias": {"vbn_v": ideal["bias"]["vbn_v"], "icp_a": entry["icp_a"][0], "ir_a": entry["ir_a"][0]},
            "pumps": pumps, "ir_pole_hz": 35e3, "ir_fast_pole_hz": 2e6, "hold": (0.60, 0.50, 15e-6),
            "converter": {"vc_v": [0.55, 0.60, 0.65], "c_f": [0.40e-12, 0.42e-12, 0.45e-12]},
            "filter": {key: lf[key] for key in ("c1_f", "c2_f", "cx_f", "mr_vx_v")} | {"mr_a": lf["mr_a"][0]}}


def test_parameters_follow_the_fitted_table_and_run(monkeypatch):
    ratio, band = 24, 2
    monkeypatch.setattr(step_model, "detector_charge", lambda setting, hold, reset_up, reset_dn, shares: -20e-12)
    points = [(0.30, (420e6, None)), (0.58, (590e6, 0.58)), (0.60, (600e6, 0.59)), (0.62, (612e6, 0.60)),
              (0.85, (800e6, None))]
    pfd = {"reset_up_s": 300e-12, "reset_dn_s": 290e-12, "near_window_s": 1e-9}
    data = step_model.parameters(Corner(), 27.0, ratio, band, points, blocks_from_ideal(ratio), pfd)
    parameters = params.Parameters(data)
    assert parameters.frequency(0.61, band, 27.0) == pytest.approx(606e6, rel=1e-4)
    assert parameters.kvco(0.59, band, 27.0) == pytest.approx(0.5e9, rel=0.02)
    assert parameters.bias_vbn(0.70, band, 27.0) == pytest.approx(0.60)
    assert parameters.divider_delay == 0.0
    assert parameters.charge_skew == -20e-12
    assert parameters.converter_capacitance(0.60) == pytest.approx(0.42e-12)
    assert parameters.ir_pole(ratio, fast=True) == pytest.approx(2e6)
    _, offsets = loop.step_response(parameters, ratio, band, 0.60, -STEP, 80, 27.0)
    assert offsets[0] == pytest.approx(STEP, abs=1e-12)
    assert abs(np.mean(offsets[-10:])) < 0.05 * abs(STEP)


def test_parameters_refuse_a_falling_table():
    points = [(0.30, (420e6, None)), (0.58, (590e6, 0.58)), (0.60, (580e6, 0.59)), (0.85, (800e6, None))]
    pfd = {"reset_up_s": 300e-12, "reset_dn_s": 290e-12, "near_window_s": 1e-9}
    with pytest.raises(pllmeas.MeasureError):
        step_model.parameters(Corner(), 27.0, 24, 2, points, blocks_from_ideal(24), pfd)
