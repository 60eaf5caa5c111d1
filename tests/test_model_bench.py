"""The model bench's own readers: netlist nodes, echoed figures, band choice and a failing run."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "bench"
sys.path.insert(0, str(BENCH))
import model_bench  # noqa: E402

NETLIST = """* cells
.subckt inner a y vdd vss
Xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends inner
.subckt ring vctrl out vdd vss
Xa n1 out tail vss sg13_lv_nmos w=1u l=0.13u
Xb out n1 tail vss sg13_lv_nmos w=1u l=0.13u m=2
Xc n1 vss cap_cmim w=7u l=7u
Xd n1 n2 vdd vss inner
Xw n2 vss cparasitic c=3f
.ends ring
"""


def test_subckt_nodes(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    ports, internal = model_bench.subckt_nodes(path, "ring")
    assert ports == ["vctrl", "out", "vdd", "vss"]
    assert internal == ["n1", "tail", "n2"]
    with pytest.raises(model_bench.CharacterisationError):
        model_bench.subckt_nodes(path, "none")


def test_echoed_values():
    log = "x\nmodel_c_vc = 5.3e-11\nmodel_c_vx = 5.0e-11\nmodel_bad = nan\nmodel_word = abc\n"
    assert model_bench.echoed_values(log, ["model_c_vc", "model_c_vx"]) == {"model_c_vc": 5.3e-11, "model_c_vx": 5.0e-11}
    for name in ("model_missing", "model_bad", "model_word"):
        with pytest.raises(model_bench.CharacterisationError):
            model_bench.echoed_values(log, [name])


class Supply:
    vdd = 1.2


def tuning(first, second):
    grid = [0.25, 0.5, 0.95]
    lines = {0: [100e6, 150e6, 200e6], 1: first, 2: second, 3: [900e6, 1000e6, 1100e6]}
    return {"vc_v": grid, "bands": {str(band): {"frequency_hz": [line] * 3} for band, line in lines.items()}}


def test_best_band_in_both_orders():
    """500 MHz sits in the middle of one band and near the edge of the other, whichever number each has."""
    middle, edge = [380e6, 500e6, 620e6], [470e6, 600e6, 730e6]
    assert model_bench.best_bands(Supply(), tuning(middle, edge), 27.0)[20] == 1
    assert model_bench.best_bands(Supply(), tuning(edge, middle), 27.0)[20] == 2


def test_without_temperature_the_bench_fails(tmp_path):
    clean = {key: value for key, value in os.environ.items() if not key.startswith(("SIGNOFF_", "PLL_"))}
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    environment = clean | {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header), "SIGNOFF_DIR": str(tmp_path),
                           "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2"}
    done = subprocess.run([sys.executable, str(BENCH / "pll_bench.py"), "model"], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_TEMP" in done.stderr
    assert "peaking" not in done.stdout


def test_step_coefficient_from_two_runs_in_either_order():
    true, k = 600e6, 4.3
    coarse, fine = (25.0, true * (1 - k / 25.0 ** 2)), (100.0, true * (1 - k / 100.0 ** 2))
    assert model_bench.step_coefficient(coarse, fine) == pytest.approx(k, rel=1e-9)
    assert model_bench.step_coefficient(fine, coarse) == pytest.approx(k, rel=1e-9)
    assert model_bench.step_corrected(coarse[1], 25.0, k) == pytest.approx(true, rel=1e-12)
    assert model_bench.step_corrected(coarse[1], 50.0, k) < 0.995 * true
    with pytest.raises(model_bench.CharacterisationError):
        model_bench.step_coefficient(coarse, (25.0, fine[1]))


def test_frequency_groups_keep_within_the_spread():
    spread = model_bench.SPREAD
    estimates = {0: 100e6, 1: 1.01 * spread * 100e6, 2: 500e6, 3: 0.99 * spread * 100e6, 4: 1.02 * spread * 100e6}
    assert model_bench.frequency_groups(estimates) == [[0, 3], [1, 4], [2]]
    assert model_bench.frequency_groups({}) == []


def test_a_snapshot_moves_with_its_still_point():
    snapshot = {"outp": 0.9, "vbn": 0.5, "tail1": 0.2}
    source = {"outp": 0.8, "vbn": 0.45, "tail1": 0.25, "supply": 1e-3}
    target = {"outp": 0.85, "vbn": 0.40, "tail1": 0.25, "supply": 2e-3}
    assert model_bench.shifted(snapshot, source, target) == pytest.approx({"outp": 0.95, "vbn": 0.45, "tail1": 0.2})
    slower = {"supply": 1e-3, "vctrl": 0.4}
    faster = {"supply": 2e-3, "vctrl": 0.6}
    # twice the current over 0.6 V of swing against 0.8 V
    assert model_bench.scaled_estimate(300e6, slower, faster, 1.2) == pytest.approx(300e6 * 2 * 0.8 / 0.6)
    assert model_bench.scaled_estimate(800e6, faster, slower, 1.2) == pytest.approx(800e6 * 0.5 * 0.6 / 0.8)


def test_every_other_point_of_a_sweep():
    sweep = np.round(np.arange(0.1, 1.1001, 0.05), 4)
    kept = model_bench.every_other({"v-sweep": sweep, "i(v1)": 2 * sweep}, 0.1)
    assert kept["v-sweep"] == pytest.approx(np.arange(0.1, 1.1001, 0.1))
    assert kept["i(v1)"] == pytest.approx(2 * kept["v-sweep"])
    for wrong in (np.round(np.arange(0.1, 1.1001, 0.1), 4), sweep[:1]):
        with pytest.raises(model_bench.CharacterisationError):
            model_bench.every_other({"v-sweep": wrong, "i(v1)": wrong}, 0.1)


def test_decks_run_on_one_thread():
    assert model_bench.control(["run"])[:2] == [".control", "set num_threads=1"]


def test_a_ring_settles_on_the_mean_of_two_periods():
    period = 2e-9
    alternating = period * (1 + 1e-3 * np.array([1, -1, 1, -1, 1]))
    assert model_bench.settled(alternating)
    for trend in (1, -1):
        drifting = period * (1 + trend * 1.2e-3 * np.arange(5))
        assert not model_bench.settled(drifting)
        assert not model_bench.settled(drifting[::-1])
    assert model_bench.settled(period * (1 + 0.4e-3 * np.arange(5)))
    assert not model_bench.settled(np.array([period, period]))
    assert not model_bench.settled(np.array([]))


# converter input capacitance

class Folder:
    def __init__(self, folder):
        self.folder = folder


def test_converter_capacitance_of_a_known_load(tmp_path):
    """The deck's control section on 0.45 pF in parallel with 10 kOhm, whose conductance is 35 times the
    capacitor's susceptance at 1 MHz: every level must read the capacitor alone."""
    import pll_bench
    levels = [0.3, 0.6, 0.9]
    body, runs = model_bench.converter_capacitance_lines(1.2, levels, 3)
    assert sum(line.startswith("alter vvc dc") for line in runs) == 3 and "xvv vc vctrl hi vdd 0 pll_vv" in body
    deck = "\n".join(["* known load", "vvc vc 0 dc 0.3 ac 1", "c1 vc 0 0.45p", "r1 vc 0 10k", *runs, ".end"]) + "\n"
    found = model_bench.converter_capacitances(pll_bench.ngspice(Folder(tmp_path), "known", deck), levels)
    assert found["vc_v"] == levels
    assert found["c_f"] == pytest.approx([0.45e-12] * 3, rel=1e-4)


def test_converter_capacitance_log_cut_short_fails():
    log = (Path(__file__).resolve().parent / "cases" / "model_converter_cut.log").read_text()
    levels = [0.25, 0.35, 0.45, 0.55, 0.65, 0.75, 0.85, 0.95]
    found = model_bench.converter_capacitances(log, levels[:3])
    assert found["c_f"] == pytest.approx([5.16849e-13, 4.71724e-13, 4.17285e-13])
    with pytest.raises(model_bench.CharacterisationError, match="model_c_converter_3"):
        model_bench.converter_capacitances(log, levels)


@pytest.mark.parametrize("value", ["-4.1e-13", "nan", "4.1e-9", "0.41pF"])
def test_converter_capacitance_out_of_reason_fails(value):
    log = f"model_c_converter_0 = 4.2e-13\nmodel_c_converter_1 = {value}\n"
    with pytest.raises(model_bench.CharacterisationError):
        model_bench.converter_capacitances(log, [0.3, 0.6])
