"""The linear form away from the corner's temperature, and the bands a drift keeps."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import linear, params  # noqa: E402
from model.params import BANDS, RATIOS  # noqa: E402


def tuned(frequency):
    """The ideal set with its tuning from frequency(band, vc, temperature)."""
    data = params.ideal()
    vc = np.array(data["tuning"]["vc_v"])
    for band in BANDS:
        data["tuning"]["bands"][str(band)]["frequency_hz"] = [list(frequency(band, vc, temperature))
                                                              for temperature in data["temperatures_c"]]
    return params.Parameters(data)


def narrow(band, vc):
    """Bands 1.35 times apart, each 1.44 times from the bottom to the top of the control window."""
    return 250e6 * 1.35 ** band * (1 + 0.8 * (vc - linear.WINDOW_LOW))


def test_cold_table_sets_the_cold_loop():
    parameters = tuned(lambda band, vc, temperature: narrow(band, vc) * (1 + (temperature < 0) * (vc - 0.3)))
    warm = linear.loop_figures(parameters, ratios=(18,))[18]["point"]
    cold = linear.loop_figures(parameters, ratios=(18,), temperature=-40.0)[18]["point"]
    assert cold.band == warm.band
    # at 27 C Kvco is 0.8 of the band's bottom frequency a volt; at -40 C the table's own slope at the cold lock point
    bottom = 250e6 * 1.35 ** warm.band
    assert warm.kvco == pytest.approx(0.8 * bottom, rel=1e-3)
    slope = bottom * (0.8 * (1 + cold.vc - 0.3) + (1 + 0.8 * (cold.vc - 0.3)))
    assert cold.kvco == pytest.approx(slope, rel=1e-3)
    assert cold.natural / warm.natural == pytest.approx(math.sqrt(cold.kvco / warm.kvco), rel=1e-6)


def test_band_picked_cold_is_held_at_the_corner():
    # Every band runs 1.35 times faster at -40 C, one band's step, so a search there picks the band below
    parameters = tuned(lambda band, vc, temperature: narrow(band, vc) * (1.35 if temperature < 0 else 1.0))
    own = {ratio: linear.operating_point(parameters, ratio).band for ratio in RATIOS}
    cold = {ratio: linear.operating_point(parameters, ratio, temperature=-40.0).band for ratio in RATIOS}
    moved = {ratio for ratio in RATIOS if cold[ratio] != own[ratio]}
    assert len(moved) >= 6

    rows, outside = linear.held_band_figures(parameters, 27.0, (-40.0, 27.0))
    reached = {(row["point"].ratio, row["point"].band) for row in rows}
    assert reached | {(int(line.split()[2]), int(line.split()[5].rstrip(":"))) for line in outside} == \
        {(ratio, cold[ratio]) for ratio in moved}
    for row in rows:
        point = row["point"]
        assert point.band == cold[point.ratio] != own[point.ratio]
        assert parameters.frequency(point.vc, point.band, 27.0) == pytest.approx(point.ratio * 25e6, rel=1e-9)
        assert point.kvco == pytest.approx(0.8 * 250e6 * 1.35 ** point.band, rel=1e-3)


def test_no_held_rows_when_the_temperatures_agree():
    parameters = params.Parameters(params.ideal())
    rows, outside = linear.held_band_figures(parameters, 125.0, (-40.0, 27.0, 125.0))
    assert rows == [] and outside == []


class Recorder:
    def __init__(self):
        self.figures = {}

    def figure(self, name, value):
        self.figures[name] = value


def test_bench_figures_at_the_ends():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
    import model_bench
    parameters = params.Parameters(params.ideal())
    setting = Recorder()
    model_bench.temperature_ends(setting, parameters)
    rows = linear.loop_figures(parameters)
    # the ideal set is the same at every temperature, so both ends read the corner's loop
    for end in ("cold", "hot"):
        assert setting.figures[f"peaking_{end}_max_db"] == pytest.approx(max(row["peaking_db"] for row in rows.values()))
        assert setting.figures[f"peaking_{end}_n12_db"] == pytest.approx(rows[12]["peaking_db"])
        assert setting.figures[f"bandwidth_{end}_max_mhz"] == pytest.approx(max(row["bandwidth_hz"] for row in rows.values()) / 1e6)
        assert setting.figures[f"damping_{end}_spread_pct"] == pytest.approx(linear.spread_pct([row["damping"] for row in rows.values()]))
        assert setting.figures[f"held_bands_{end}"] == 0
