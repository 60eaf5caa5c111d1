"""The settling run's stand-ins: the fitted ring behind the converter, and the copy of the counter's output stage."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "bench"
sys.path.insert(0, str(BENCH))
import pll_bench  # noqa: E402

# (vc, (f, vbn)) as start_point gives them, the window's ends included
POINTS = [(0.30, (400e6, 0.49)), (0.62, (590e6, 0.57)), (0.66, (600e6, 0.58)), (0.70, (611e6, 0.59)),
          (0.85, (690e6, 0.63))]


class Corner:
    vdd, corner, process = 1.2, "tt", "tt"

    def __init__(self, folder):
        self.folder = folder


def inverting(setting, levels):
    return [0.7 - 0.3 * vc for vc in levels]


def test_tables_run_in_rising_vctrl_through_the_inverting_converter(monkeypatch, tmp_path):
    monkeypatch.setattr(pll_bench, "converter_levels", inverting)
    rate, bias = pll_bench.stand_in_tables(Corner(tmp_path), 24, POINTS)
    assert [vctrl for vctrl, _ in rate] == pytest.approx([0.445, 0.49, 0.502, 0.514, 0.61])
    # the fastest ring sits at the lowest vctrl: 690 MHz / 24 is 3.75 MHz above the reference
    assert rate[0][1] == pytest.approx(690e6 / 24 - 25e6)
    assert rate[-1][1] == pytest.approx(400e6 / 24 - 25e6)
    assert [volts for _, volts in bias] == [0.63, 0.59, 0.58, 0.57, 0.49]


def test_tables_refuse_a_converter_that_folds(monkeypatch, tmp_path):
    monkeypatch.setattr(pll_bench, "converter_levels", lambda setting, levels: [0.5] * len(levels))
    with pytest.raises(pll_bench.BenchError):
        pll_bench.stand_in_tables(Corner(tmp_path), 24, POINTS)


def stand_ins(monkeypatch, tmp_path):
    monkeypatch.setattr(pll_bench, "converter_levels", inverting)
    pll_bench.fitted_stand_ins(Corner(tmp_path), 24, POINTS, -0.2)
    return (tmp_path / "fitted.spice").read_text()


def subcircuit(text, name):
    found = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", text, re.M | re.S)
    assert found, f"no subcircuit {name}"
    return found.group(0)


def test_the_converter_stays_on_transistors(monkeypatch, tmp_path):
    text = stand_ins(monkeypatch, tmp_path)
    assert ".subckt pll_vv" not in text
    ring = subcircuit(text, "pll_vco")
    table = re.search(r"brate rate vss v=pwl\(v\(vctrl\), ([^)]*)\)", ring).group(1)
    levels = [float(value) for value in table.split(",")[0::2]]
    assert levels == sorted(levels) and len(levels) == len(POINTS)
    bias = re.search(r"bvbn vbn vss v=pwl\(v\(vctrl\), ([^)]*)\)", ring).group(1)
    assert [float(value) for value in bias.split(",")[1::2]] == [0.63, 0.59, 0.58, 0.57, 0.49]
    assert re.search(r"^xgates vctrl vdd cap_cmim w=41.6u l=41.6u$", ring, re.M)
    assert re.search(r"^xc2 vctrl vdd cap_cmim w=10u l=20u$", ring, re.M)


def test_fb_is_driven_by_a_copy_of_the_counters_output_stage(monkeypatch, tmp_path):
    counter = subcircuit(stand_ins(monkeypatch, tmp_path), "pll_counter")
    devices = {line.split()[0]: line.split()[1:] for line in counter.splitlines() if line.startswith("x")}
    assert devices["xpq"] == ["lb", "y", "vdd", "vdd", "sg13_lv_pmos", "w=2u", "l=0.13u"]
    assert devices["xnq"] == ["lb", "vdd", "sq", "vss", "sg13_lv_nmos", "w=1u", "l=0.13u"]
    assert devices["xnqy"] == ["sq", "y", "vss", "vss", "sg13_lv_nmos", "w=1u", "l=0.13u"]
    assert devices["xfbp"] == ["fb", "lb", "vdd", "vdd", "sg13_lv_pmos", "w=3u", "l=0.13u"]
    assert devices["xfbn"] == ["fb", "lb", "vss", "vss", "sg13_lv_nmos", "w=1.5u", "l=0.13u"]
    assert devices["xilp"][:2] == ["l", "lb"] and devices["xiln"][:2] == ["l", "lb"]
    assert not re.search(r"^b\w* fb ", counter, re.M)


def evaluate(counter, name, phase):
    """The value of a stand-in B-source at whole-cycle phases of fb, with v(clk) = 0 and time = phase / 25 MHz."""
    expression = re.search(rf"^b{name} \w+ vss v=(.*)$", counter, re.M).group(1)
    expression = expression.replace("v(vdd)", "1.2").replace("v(clk)", "0").replace("tanh", "np.tanh")
    expression = expression.replace("sin", "np.sin").replace("cos", "np.cos")
    return eval(expression, {"np": np, "time": (phase + 0.2) / 25e6})


def test_y_rises_at_whole_phase_with_the_counter_clocks_edge(monkeypatch, tmp_path):
    counter = subcircuit(stand_ins(monkeypatch, tmp_path), "pll_counter")
    phase = np.linspace(-0.25, 0.75, 200001)
    y = evaluate(counter, "y", phase)
    rising = np.nonzero((y[:-1] < 0.6) & (y[1:] >= 0.6))[0]
    falling = np.nonzero((y[:-1] >= 0.6) & (y[1:] < 0.6))[0]
    assert phase[rising] == pytest.approx([0.0], abs=1e-4)
    assert phase[falling] == pytest.approx([0.5], abs=1e-4)
    # 10 to 90 % in 160 ps
    near = np.abs(phase) < 0.1
    low, high = (np.interp(level, y[near], phase[near]) for level in (0.12, 1.08))
    assert (high - low) / 25e6 == pytest.approx(160e-12, rel=0.01)
    assert re.search(r"^xcy y vss cap_cmim ", counter, re.M)


def test_the_window_ends_keep_their_vbn(monkeypatch):
    ring = {node: 0.6 for node in pll_bench.RING_NODES}
    low, high = pll_bench.window(1.2)
    monkeypatch.setattr(pll_bench, "band_curves", lambda setting, bands, levels: {
        band: [(low, 300e6 + 100e6 * band, 0.45), (high, 700e6 + 100e6 * band, 0.65)] for band in bands})

    def tuning(setting, band, levels, near=False, known=(), scale=None):
        return [(vc, 300e6 + 400e6 * (vc - low) / (high - low) + 100e6 * band, 0.5 + 0.1 * vc, ring) for vc in levels]

    monkeypatch.setattr(pll_bench, "tuning", tuning)
    monkeypatch.setattr(pll_bench, "settled_point",
                        lambda setting, band, vc, nodes, expected: (vc, expected, 0.5 + 0.1 * vc, ring))
    band, _, _, fitted, _ = pll_bench.start_point(Corner(None), 24)
    assert fitted[0] == (low, (pytest.approx(300e6 + 100e6 * band), 0.45))
    assert fitted[-1] == (high, (pytest.approx(700e6 + 100e6 * band), 0.65))
    assert all(vbn is not None for _, (_, vbn) in fitted)
    assert len(fitted) > 3


def test_fb_rise_reads_the_edges_of_the_given_cycles():
    time = np.arange(0, 400e-9, 2e-12)
    phase = time % 40e-9
    # 90 ps from 10 to 90 % in the first five cycles, 180 ps after
    rise = np.where(time < 200e-9, 90e-12, 180e-12) / 0.8
    fb = 1.2 * np.clip((phase - 10e-9) / rise, 0, 1) * (phase < 30e-9)
    times = 10e-9 + 40e-9 * np.arange(10)
    assert pll_bench.fb_rise(Corner(None), {"time": time, "v(fb)": fb}, times[:5]) == pytest.approx(90e-12, rel=1e-3)
    assert pll_bench.fb_rise(Corner(None), {"time": time, "v(fb)": fb}, times[5:]) == pytest.approx(180e-12, rel=1e-3)
