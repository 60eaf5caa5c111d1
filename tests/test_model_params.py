"""Parameter file of the loop model: round trip, its tables, and files that must be refused."""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import params  # noqa: E402


def test_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    params.save(params.ideal(), path)
    loaded = params.load(path)
    assert loaded.c1 == pytest.approx(50e-12)
    assert loaded.frequency(0.5, 2, 27.0) == pytest.approx(1.35 ** 2 * 300e6 + 0.9e9 * 0.2)
    assert loaded.kvco(0.5, 2, 27.0) == pytest.approx(0.9e9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(params.ParameterError, match="cannot read"):
        params.load(tmp_path / "none.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(params.ideal())[:-40])
    with pytest.raises(params.ParameterError, match="not JSON"):
        params.load(path)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("pumps"), "pumps"),
    (lambda data: data.update(format="other"), "format"),
    (lambda data: data["filter"].update(c1_f=float("nan")), "c1_f"),
    (lambda data: data["filter"].update(c2_f=-1e-12), "positive"),
    (lambda data: data["tuning"]["bands"]["1"]["frequency_hz"][0].reverse(), "rise"),
    (lambda data: data["tuning"]["bands"]["2"]["vbn_v"][1].pop(), "values"),
    (lambda data: data["bias"]["ratios"].clear(), "band 0"),
    (lambda data: data["pfd"].update(reset_up_s="290p"), "reset_up_s"),
    (lambda data: data["pfd"].pop("reset_dn_s"), "reset_dn_s"),
    (lambda data: data["pfd"].pop("charge_skew_s"), "charge_skew_s"),
    (lambda data: data["pfd"].update(charge_skew_s=None), "charge_skew_s"),
])
def test_incomplete_or_wrong_parameters_fail(change, message):
    data = params.ideal()
    change(data)
    with pytest.raises(params.ParameterError, match=message):
        params.Parameters(data)


def test_monotone_cubic_meets_its_points_and_holds_a_line():
    curve = params.Curve([0.0, 1.0, 2.0, 4.0], [1.0, 3.0, 5.0, 9.0])
    for x, y in [(0.0, 1.0), (1.0, 3.0), (2.0, 5.0), (4.0, 9.0), (3.0, 7.0), (0.5, 2.0)]:
        assert curve.value(x) == pytest.approx(y)
    assert curve.slope(2.7) == pytest.approx(2.0)
    assert curve.value(-1.0) == 1.0 and curve.value(5.0) == 9.0
    assert curve.slope(5.0) == 0.0


def test_monotone_cubic_never_overshoots_a_step():
    curve = params.Curve([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 1.0, 1.0])
    values = [curve.value(x) for x in np.linspace(0, 3, 301)]
    assert min(values) >= 0.0 and max(values) <= 1.0
    assert np.all(np.diff(values) >= 0)


def test_temperature_is_linear_between_tables():
    table = params.Table([0.0, 1.0], [-40.0, 27.0, 125.0], [[1.0, 1.0], [2.0, 2.0], [4.0, 4.0]])
    assert table(0.5, -6.5) == pytest.approx(1.5)
    assert table(0.5, 76.0) == pytest.approx(3.0)
    assert table(0.5, -60.0) == 1.0 and table(0.5, 150.0) == 4.0


def bias_only(ratios, icp, ir):
    """The ideal set with its bias tables at the given ratios only, icp(N, band) and ir(N, band) flat in vbn."""
    data = params.ideal()
    size = len(data["bias"]["vbn_v"])
    data["bias"]["ratios"] = {str(ratio): {str(band): {"icp_a": [[icp(ratio, band)] * size] * 3,
                                                       "ir_a": [[ir(ratio, band)] * size] * 3} for band in params.BANDS}
                              for ratio in ratios}
    return params.Parameters(data)


def test_bias_cell_units_follow_band_and_ratio_bits():
    assert params.icp_units(12, 0) == 27 + 2 + 1
    assert params.icp_units(17, 1) == 22 + 3
    assert params.icp_units(24, 3) == 15 + 3 + 2
    assert params.icp_units(23, 2) == 20 + 3 + 1


def test_unmeasured_ratio_follows_the_bias_cells_rule_exactly():
    # a bias cell that meets its rule: Icp = k U(N) / N and I_R = c / N^2
    parameters = bias_only((12, 24), lambda n, b: 1e-6 * params.icp_units(n, b) / n * 12, lambda n, b: 40e-6 * 144 / n ** 2)
    for ratio in (13, 17, 20, 23):
        assert parameters.icp(0.5, ratio, 1, 27.0) == pytest.approx(1e-6 * params.icp_units(ratio, 1) / ratio * 12)
        assert parameters.ir(0.5, ratio, 1, 27.0) == pytest.approx(40e-6 * 144 / ratio ** 2)


def test_unmeasured_ratio_interpolates_between_its_neighbours():
    # I_R N^2 rising by half from N = 12 to N = 24 reads a quarter up at N = 15, not the value of either end
    parameters = bias_only((12, 24), lambda n, b: 10e-6, lambda n, b: 40e-6 * (1 + (n - 12) / 24) * 144 / n ** 2)
    assert parameters.ir(0.5, 15, 2, 27.0) == pytest.approx(40e-6 * 1.125 * 144 / 225)
    units = params.icp_units
    expected = 10e-6 * units(15, 2) / 15 * (0.75 * 12 / units(12, 2) + 0.25 * 24 / units(24, 2))
    assert parameters.icp(0.5, 15, 2, 27.0) == pytest.approx(expected)


def test_ratio_beyond_the_measured_ones_scales_from_the_nearest():
    parameters = bias_only((12, 16), lambda n, b: 10e-6, lambda n, b: 40e-6)
    assert parameters.icp(0.5, 20, 0, 27.0) == pytest.approx(10e-6 * params.icp_units(20, 0) / 20 * 16 / params.icp_units(16, 0))
    assert parameters.ir(0.5, 20, 0, 27.0) == pytest.approx(40e-6 * (16 / 20) ** 2)
    icp, ir, _ = parameters.bias_terms(0.5, 20, 0, 27.0)
    assert icp == pytest.approx(parameters.icp(0.5, 20, 0, 27.0))
    assert ir == pytest.approx(parameters.ir(0.5, 20, 0, 27.0))


def test_measured_ratio_is_taken_as_it_is():
    parameters = bias_only((12, 14, 24), lambda n, b: n * 1e-6, lambda n, b: n * 2e-6)
    assert parameters.icp(0.5, 14, 3, 27.0) == pytest.approx(14e-6)
    assert parameters.ir(0.5, 14, 3, 27.0) == pytest.approx(28e-6)


def test_mr_voltage_inverts_its_current():
    parameters = params.Parameters(params.ideal())
    vx = parameters.mr_voltage(45e-6, 27.0)
    assert parameters.mr_current(vx, 27.0) == pytest.approx(45e-6, rel=1e-6)
    assert 1 / parameters.mr_conductance(vx, 27.0) == pytest.approx(2700, rel=0.01)
    with pytest.raises(params.ParameterError):
        parameters.mr_voltage(1.0, 27.0)


def test_file_of_the_older_format_fails_with_its_reason():
    data = params.ideal()
    data["format"] = "pll-loop-model-parameters/1"
    del data["bias"]["ir_fast_pole_hz"], data["filter"]["converter"]
    with pytest.raises(params.ParameterError, match="lacks the converter's capacitance.*rerun the model bench"):
        params.Parameters(data)


@pytest.mark.parametrize("change, message", [
    (lambda data: data["bias"].pop("ir_fast_pole_hz"), "ir_fast_pole_hz"),
    (lambda data: data["bias"].update(ir_fast_pole_hz={}), "ir_fast_pole_hz"),
    (lambda data: data["bias"].update(ir_fast_pole_hz={"24": -2e6}), "positive"),
    (lambda data: data["bias"].update(ir_fast_pole_hz={"high": 2e6}), "not a ratio"),
    (lambda data: data["filter"].pop("converter"), "converter"),
    (lambda data: data["filter"]["converter"].update(c_f=[0.4e-12]), "holds 1 values, not 2"),
    (lambda data: data["filter"]["converter"].update(c_f=[0.4e-12, -0.1e-12]), "negative"),
    (lambda data: data["filter"]["converter"].update(vc_v=[0.9, 0.3]), "rise"),
])
def test_missing_or_wrong_bypass_pole_and_converter_fail(change, message):
    data = params.ideal()
    change(data)
    with pytest.raises(params.ParameterError, match=message):
        params.Parameters(data)


def test_converter_capacitance_follows_its_table_and_holds_at_the_ends():
    data = params.ideal()
    data["filter"]["converter"] = {"vc_v": [0.3, 0.5, 0.7], "c_f": [0.5e-12, 0.4e-12, 0.5e-12]}
    parameters = params.Parameters(data)
    assert parameters.converter_capacitance(0.5) == pytest.approx(0.4e-12)
    assert parameters.converter_capacitance(0.4) == pytest.approx(0.45e-12, rel=0.05)
    assert parameters.converter_capacitance(0.1) == pytest.approx(0.5e-12)
    assert parameters.converter_capacitance(1.0) == pytest.approx(0.5e-12)


def test_bypass_and_filter_poles_are_kept_apart():
    data = params.ideal(ir_pole=35e3, ir_fast_pole=2.4e6)
    data["bias"]["ir_fast_pole_hz"] = {"12": 2.0e6, "24": 3.0e6}
    parameters = params.Parameters(data)
    assert parameters.ir_pole(24) == pytest.approx(35e3)
    assert parameters.ir_pole(24, fast=True) == pytest.approx(3.0e6)
    assert parameters.ir_pole(18, fast=True) == pytest.approx(2.5e6)
    assert parameters.ir_pole(18) == pytest.approx(35e3)
