"""Tuning curves read from the model bench's parameter files."""

import copy
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))
import plot_tuning  # noqa: E402
from model import params  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def corner_file(folder, corner, temperature=27.0, vdd=1.2, cold_scale=1.0):
    """The ideal loop's parameters named as a corner, with the -40 C rows scaled by cold_scale."""
    data = copy.deepcopy(params.ideal(vdd=vdd))
    data["corner"] |= {"name": corner, "temperature_c": temperature}
    for entry in data["tuning"]["bands"].values():
        entry["frequency_hz"][0] = [cold_scale * value for value in entry["frequency_hz"][0]]
    path = folder / f"{corner}.json"
    path.write_text(json.dumps(data))
    return path


def test_bands_in_order_at_the_corner_temperature(tmp_path):
    corner, vdd, temperature, vc, bands = plot_tuning.corner_curves(
        corner_file(tmp_path, "ff", temperature=-40.0, vdd=1.26, cold_scale=1.1))
    assert (corner, vdd, temperature) == ("ff", 1.26, -40.0)
    at = int(np.argmin(np.abs(vc - 0.3)))
    # band b runs at 1.35^b x 300 MHz at 0.3 V in the ideal loop, 10 % up in its -40 C rows
    for band in range(4):
        assert bands[band][at] == pytest.approx(1.1 * 1.35 ** band * 300e6)


def test_three_corners_sorted(tmp_path):
    files = [corner_file(tmp_path, name) for name in ("ff", "tt", "ss")]
    assert list(plot_tuning.three_corners(files)) == ["tt", "ss", "ff"]


def test_a_corner_twice_or_missing_fails(tmp_path):
    tt, ss = corner_file(tmp_path, "tt"), corner_file(tmp_path, "ss")
    with pytest.raises(plot_tuning.TuningError, match="another file"):
        plot_tuning.three_corners([tt, ss, tt])
    with pytest.raises(plot_tuning.TuningError):
        plot_tuning.three_corners([tt, ss])
    with pytest.raises(plot_tuning.TuningError, match="not tt, ss, ff"):
        plot_tuning.three_corners([tt, ss, corner_file(tmp_path, "sf")])


def test_missing_or_garbled_file_fails(tmp_path):
    for path in (tmp_path / "none.json", CASES / "tuning_params_garbled.json"):
        with pytest.raises(plot_tuning.TuningError):
            plot_tuning.corner_curves(path)
    files = [corner_file(tmp_path, "tt"), corner_file(tmp_path, "ss"), CASES / "tuning_params_garbled.json"]
    assert plot_tuning.main([*map(str, files), "--run", "test", "--out", str(tmp_path / "tuning.png")]) == 1
    assert not (tmp_path / "tuning.png").exists()


def test_a_band_that_does_not_rise_fails(tmp_path):
    path = corner_file(tmp_path, "tt")
    data = json.loads(path.read_text())
    data["tuning"]["bands"]["2"]["frequency_hz"][1][5] = 1.0
    path.write_text(json.dumps(data))
    with pytest.raises(plot_tuning.TuningError, match="rise"):
        plot_tuning.corner_curves(path)


def test_plot_written(tmp_path):
    files = [corner_file(tmp_path, name) for name in ("tt", "ss", "ff")]
    output = tmp_path / "tuning.png"
    assert plot_tuning.main([*map(str, files), "--run", "test", "--out", str(output)]) == 0
    assert output.stat().st_size > 1000
