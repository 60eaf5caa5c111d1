"""Where the tuning runs expect each ring, which sets each run's step and length."""

import sys
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "bench"
sys.path.insert(0, str(BENCH))
import pll_bench  # noqa: E402


class Corner:
    vdd, corner, process = 1.2, "tt", "tt"


def test_without_a_measurement_the_plan_stands():
    plan = pll_bench.planned_frequency(Corner(), 2, 0.5)
    assert pll_bench.expected_frequency(Corner(), 2, 0.5, []) == pytest.approx(plan)
    assert pll_bench.expected_frequency(Corner(), 2, 0.5, [], scale=0.9) == pytest.approx(0.9 * plan)


def test_one_measured_point_scales_the_plan():
    measured = [(0.3, 0.5 * pll_bench.planned_frequency(Corner(), 1, 0.3))]
    plan = pll_bench.planned_frequency(Corner(), 1, 0.7)
    # a point of the band itself outweighs another band's error
    assert pll_bench.expected_frequency(Corner(), 1, 0.7, measured, scale=2.0) == pytest.approx(0.5 * plan)


@pytest.mark.parametrize("measured", [
    [(0.3, 300e6), (0.5, 500e6), (0.85, 650e6)],
    [(0.85, 650e6), (0.5, 500e6), (0.3, 300e6)],
])
def test_the_two_nearest_points_give_the_line(measured):
    # 0.45 V lies nearest 0.5 and 0.3 V, on their line of 1 GHz/V
    assert pll_bench.expected_frequency(Corner(), 2, 0.45, measured) == pytest.approx(450e6)
    # 0.9 V lies beyond 0.85 V, on the line through 0.5 and 0.85 V
    assert pll_bench.expected_frequency(Corner(), 2, 0.9, measured) == pytest.approx(650e6 + 150e6 / 0.35 * 0.05)


def test_each_band_starts_from_the_previous_bands_error(monkeypatch):
    calls = []

    def tuning(setting, band, levels, near=False, known=(), scale=None):
        calls.append((band, scale))
        share = {0: 0.9, 1: 1.1, 2: 1.0}[band]
        return [(vc, share * pll_bench.planned_frequency(setting, band, vc)) for vc in levels]

    monkeypatch.setattr(pll_bench, "tuning", tuning)
    curves = pll_bench.band_curves(Corner(), [2, 0, 1], [0.3, 0.85])
    assert sorted(curves) == [0, 1, 2]
    assert [band for band, _ in calls] == [0, 1, 2]
    assert calls[0][1] is None
    assert calls[1][1] == pytest.approx(0.9)
    assert calls[2][1] == pytest.approx(1.1)


def test_a_first_level_with_a_scale_runs_narrow(monkeypatch):
    spans = []

    def ring_point(setting, band, vc, vctrl, name, near, expected, span):
        spans.append(span)
        edges = np.arange(6) / expected
        return expected, edges, {"time": edges, "v(vbn0)": np.full(6, 0.55)}

    monkeypatch.setattr(pll_bench, "ring_point", ring_point)
    monkeypatch.setattr(pll_bench, "converter_levels", lambda setting, levels: list(levels))
    pll_bench.tuning(Corner(), 1, [0.3, 0.5])
    pll_bench.tuning(Corner(), 1, [0.3, 0.5], scale=0.95)
    pll_bench.tuning(Corner(), 1, [0.5], known=[(0.3, 250e6), (0.85, 560e6)])
    assert spans == [pll_bench.FIRST_SPAN, pll_bench.EXPECTED_SPAN, pll_bench.EXPECTED_SPAN, pll_bench.EXPECTED_SPAN,
                     pll_bench.EXPECTED_SPAN]
