"""The committed parameter file at tt, its generator, and the model bench's comparison with it."""

import copy
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
from model import freeze_params, params  # noqa: E402

COMMITTED = ROOT / "tests/cases/model_parameters_tt.json"


def scaled(data, dotted, factor):
    """A copy of the data with one table (by its dotted name) multiplied by the factor."""
    data = copy.deepcopy(data)
    *path, last = dotted.split(".")
    table = data
    for key in path:
        table = table[key]
    table[last] = (np.asarray(table[last]) * factor).tolist()
    return data


def test_same_file_reads_zero():
    data = params.ideal()
    change, table, skipped = params.largest_change(data, copy.deepcopy(data))
    assert change == 0.0 and table is None
    assert sorted(skipped) == ["about", "corner.name", "corner.process"]


def test_three_percent_on_one_scalar():
    data = params.ideal()
    change, table, _ = params.largest_change(data, scaled(data, "filter.c1_f", 1.03))
    assert change == pytest.approx(3.0)
    assert table == "filter.c1_f"


def test_factor_of_two_on_a_table_reads_100_percent():
    data = params.ideal()
    change, table, _ = params.largest_change(data, scaled(data, "bias.ratios.18.2.icp_a", 2.0))
    assert change == pytest.approx(100.0)
    assert table == "bias.ratios.18.2.icp_a"


def test_share_is_of_the_committed_tables_full_scale():
    data = params.ideal()
    fresh = copy.deepcopy(data)
    # one point of a table moved by 2 % of the table's largest value, not of its own
    row = fresh["tuning"]["bands"]["0"]["vbn_v"][1]
    row[0] += 0.02 * max(max(abs(value) for value in line) for line in data["tuning"]["bands"]["0"]["vbn_v"])
    change, table, _ = params.largest_change(data, fresh)
    assert change == pytest.approx(2.0)
    assert table == "tuning.bands.0.vbn_v"


@pytest.mark.parametrize("first, second", [(1.03, 1.05), (1.05, 1.03)])
def test_larger_of_two_changes_wins_in_either_order(first, second):
    data = params.ideal()
    fresh = scaled(scaled(data, "filter.c1_f", first), "filter.c2_f", second)
    change, table, _ = params.largest_change(data, fresh)
    assert change == pytest.approx(5.0)
    assert table == ("filter.c2_f" if second > first else "filter.c1_f")


def test_a_fall_reads_like_a_rise():
    data = params.ideal()
    change, _, _ = params.largest_change(data, scaled(data, "filter.c2_f", 0.97))
    assert change == pytest.approx(3.0)


def test_all_zero_table_is_judged_on_the_fresh_scale():
    data = params.ideal()
    fresh = copy.deepcopy(data)
    fresh["pumps"]["leak_vc_a"] = [1e-12] * len(fresh["pumps"]["leak_vc_a"])
    change, table, _ = params.largest_change(data, fresh)
    assert change == pytest.approx(100.0)
    assert table == "pumps.leak_vc_a"


def test_missing_pair_fails():
    data = params.ideal()
    fresh = copy.deepcopy(data)
    del fresh["bias"]["ratios"]["13"]
    with pytest.raises(params.ParameterError, match="lacks bias.ratios.13"):
        params.largest_change(data, fresh)


def test_extra_key_fails():
    data = params.ideal()
    fresh = copy.deepcopy(data)
    fresh["divider"]["skew_s"] = 1e-12
    with pytest.raises(params.ParameterError, match="adds divider.skew_s"):
        params.largest_change(data, fresh)


def test_other_shape_fails():
    data = params.ideal()
    fresh = copy.deepcopy(data)
    fresh["filter"]["converter"] = {"vc_v": [0.0, 0.6, 1.2], "c_f": [0.0, 0.0, 0.0]}
    with pytest.raises(params.ParameterError, match="shape"):
        params.largest_change(data, fresh)


def test_other_grid_fails():
    data = params.ideal()
    fresh = copy.deepcopy(data)
    fresh["tuning"]["vc_v"] = [value + 0.001 for value in fresh["tuning"]["vc_v"]]
    with pytest.raises(params.ParameterError, match="grid tuning.vc_v"):
        params.largest_change(data, fresh)


@pytest.mark.parametrize("change, message", [
    (lambda data: data["corner"].update(process=1), "text in one file"),
    (lambda data: data.update(extra=[1.0, "x"]), "not a finite number"),
    (lambda data: data.update(extra=[[1.0, 2.0], [3.0]]), "unequal length"),
    (lambda data: data.update(extra={}), "empty table"),
    (lambda data: data["filter"].update(c1_f=None), "c1_f"),
])
def test_non_numbers_fail(change, message):
    data = params.ideal()
    fresh = copy.deepcopy(data)
    change(fresh)
    if "extra" in fresh:
        data["extra"] = fresh["extra"]
    with pytest.raises(params.ParameterError, match=message):
        params.largest_change(data, fresh)


def test_garbled_or_missing_file_fails(tmp_path):
    path = tmp_path / "fresh.json"
    path.write_text(json.dumps(params.ideal())[:-30])
    with pytest.raises(params.ParameterError, match="not JSON"):
        params.read(path)
    with pytest.raises(params.ParameterError, match="cannot read"):
        params.read(tmp_path / "none.json")


def test_freeze_marks_the_file_and_keeps_its_tables(tmp_path):
    source, target = tmp_path / "model_parameters.json", tmp_path / "frozen.json"
    data = params.ideal()
    data["corner"]["name"] = "tt"
    params.save(data, source)
    freeze_params.freeze(source, target)
    frozen = params.read(target)
    assert frozen["about"].startswith("Generated by model/freeze_params.py")
    assert frozen["about"].endswith(data["about"])
    assert params.largest_change(frozen, data)[0] == 0.0


def test_freeze_refuses_another_corner_or_a_garbled_file(tmp_path):
    source, target = tmp_path / "model_parameters.json", tmp_path / "frozen.json"
    data = params.ideal()
    data["corner"]["name"] = "ss"
    params.save(data, source)
    with pytest.raises(params.ParameterError, match="corner ss"):
        freeze_params.freeze(source, target)
    source.write_text("{")
    with pytest.raises(params.ParameterError, match="not JSON"):
        freeze_params.freeze(source, target)
    assert not target.exists()


def test_committed_file_is_a_generated_file_at_tt():
    data = params.read(COMMITTED)
    assert data["corner"]["name"] == "tt"
    assert data["about"].startswith("Generated by model/freeze_params.py")


class Recorder:
    corner = "tt"

    def __init__(self):
        self.figures = {}

    def figure(self, name, value):
        self.figures[name] = value


def test_bench_prints_the_change_or_fails(tmp_path, capsys):
    import model_bench
    frozen, fresh = tmp_path / "frozen.json", tmp_path / "model_parameters.json"
    data = params.ideal()
    params.save(data, frozen)
    params.save(scaled(data, "filter.cx_f", 1.03), fresh)
    setting = Recorder()
    assert model_bench.compare_frozen(setting, fresh, frozen)
    assert setting.figures["params_change_pct"] == pytest.approx(3.0)
    assert "largest change is in filter.cx_f" in capsys.readouterr().out

    setting = Recorder()
    assert not model_bench.compare_frozen(setting, fresh, tmp_path / "none.json")
    assert setting.figures == {}
    assert "cannot read" in capsys.readouterr().err
