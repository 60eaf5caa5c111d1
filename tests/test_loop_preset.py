"""The transistor run's divider preset, which brings the first fb edge a few clock cycles after the start."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "bench"
sys.path.insert(0, str(BENCH))
import pll_bench  # noqa: E402


class Deck:
    vdd, corner, stand_ins, folder = 1.2, "tt", [], Path("run")

    def includes(self, *levels):
        return "* includes " + " ".join(levels)


def captured_deck(monkeypatch, ratio=24, log="first_fb_s = 1.0E-08\n"):
    decks = []

    def run_loop(setting, name, deck, ratio, counted=True):
        decks.append(deck)
        time = np.linspace(0, 600e-9, 60001)
        fb = np.where(((time - 10e-9) % 40e-9) < 20e-9, 1.2, 0.0) * (time >= 10e-9)
        return {"time": time, "v(fb)": fb}, np.array([1.0]), np.array([0.0]), np.array([ratio]), 1.0, log

    monkeypatch.setattr(pll_bench, "run_loop", run_loop)
    ring = {node: 0.6 for node in pll_bench.RING_NODES}
    pll_bench.transistor_run(Deck(), ratio, 2, {"vc": 0.5}, ring, 10, -0.75e-9)
    return decks[0]


def initial_conditions(deck):
    line = next(line for line in deck.splitlines() if line.startswith(".ic "))
    return {node: float(volts) for node, volts in re.findall(r"v\(([^)]+)\)=(\S+)", line)}


def test_divider_starts_at_a_count_of_two_with_fb_low(monkeypatch):
    start = initial_conditions(captured_deck(monkeypatch))
    counter = "xcore.xdiv.xcnt."
    # the count is held inverted: 2 is 0010, so d1 alone is low
    for bit, level in enumerate((1.2, 0.0, 1.2, 1.2)):
        assert start[f"{counter}d{bit}"] == level
        assert start[f"{counter}d{bit}b"] == 1.2 - level
    assert start[counter + "lb"] == 1.2 and start[counter + "l"] == 0.0
    assert start["xcore.xdiv.out"] == 1.2 and start["xcore.xdiv.xpre.q1"] == 0.0
    assert start["xcore.vc"] == 0.5


def test_divider_is_never_reset_in_the_transistor_run(monkeypatch):
    lines = captured_deck(monkeypatch).splitlines()
    assert "vrstsrc rstsrc 0 1.2" in lines
    assert "xrst div_rst rstsrc drive 0 sg13g2_inv_1" in lines


def test_settling_deck_still_releases_the_divider():
    deck = pll_bench.loop_deck(Deck(), "test", 24, 3, {"vc": 0.5}, 1e-6, 30e-12, 0.5e-9, 30e-9, 30.3e-9)
    source = next(line for line in deck.splitlines() if line.startswith("vrstsrc"))
    assert source == "vrstsrc rstsrc 0 pwl(0 0 5e-10 0 5.5e-10 1.2)"


@pytest.mark.parametrize("ratio, search", [(24, 20e-9), (12, 40e-9)])
def test_first_fb_search_spans_twelve_clock_cycles(monkeypatch, ratio, search):
    deck = captured_deck(monkeypatch, ratio)
    stop = float(next(line for line in deck.splitlines() if line.startswith(".tran")).split()[2])
    period = 1 / pll_bench.REFERENCE_HZ
    finish = period - 0.75e-9 - 0.5 * period + 0.5 * period + 10.5 * period
    assert stop == pytest.approx(search + finish, rel=1e-5)


def run_with_log(monkeypatch, folder, text):
    """pll_bench.ngspice on a deck whose run writes the given log."""
    popen = pll_bench.subprocess.Popen

    def fake_ngspice(command, cwd, **options):
        (cwd / command[-1]).write_text(text)
        return popen(["true"], **options)

    monkeypatch.setattr(pll_bench.subprocess, "Popen", fake_ngspice)
    setting = Deck()
    setting.folder = folder
    return pll_bench.ngspice(setting, "transistor", "* deck\n.end\n")


def test_a_preset_node_that_the_deck_lacks_fails_the_run(monkeypatch, tmp_path):
    with pytest.raises(pll_bench.BenchError, match="IC on non-existent node"):
        run_with_log(monkeypatch, tmp_path, "Warning : IC on non-existent node - xcore.xdiv.xcnt.d0, ignored\n")


def test_a_clean_log_passes(monkeypatch, tmp_path):
    assert "first_fb_s" in run_with_log(monkeypatch, tmp_path, "first_fb_s = 1.0E-08\n")
