"""The logic bench's measurements: the band search's pick, derived plants, compared cycles and the gated clock."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))
import logic_checks  # noqa: E402
from logic_checks import CheckError  # noqa: E402
from model import params  # noqa: E402


# monitor counts and the band search

def test_count_at_600_and_300_mhz():
    assert logic_checks.monitor_count(600e6, 25e6) == pytest.approx(384)
    assert logic_checks.monitor_count(300e6, 25e6) == pytest.approx(192)


@pytest.mark.parametrize("frequency, reference", [(600e6, 0.0), (-1.0, 25e6), (float("nan"), 25e6)])
def test_count_refuses_a_bad_clock(frequency, reference):
    with pytest.raises(CheckError):
        logic_checks.monitor_count(frequency, reference)


def test_tap_counts_of_the_ideal_loop():
    # band 0 runs 300 MHz + 0.9 GHz/V (vc - 0.3 V); the taps are 0.27 and 0.69 of 1.2 V
    counts = logic_checks.tap_counts(params.Parameters(params.ideal()))
    assert counts[0] == pytest.approx((321.6e6 * 6.4e-7, 775.2e6 * 6.4e-7))
    assert counts[1][0] == pytest.approx((1.35 * 300e6 + 0.9e9 * 0.024) * 6.4e-7)


COUNTS = {0: (121.8, 262.5), 1: (168.8, 353.7), 2: (226.4, 462.6), 3: (318.8, 633.9)}


@pytest.mark.parametrize("ratio, band", [(12, 0), (13, 0), (23, 2), (24, 2)])
def test_band_of_most_margin(ratio, band):
    assert logic_checks.best_band(COUNTS, ratio) == band


@pytest.mark.parametrize("counts, band", [({0: (150, 260), 1: (100, 300)}, 1), ({0: (100, 300), 1: (150, 260)}, 0)])
def test_larger_margin_wins_in_either_order(counts, band):
    assert logic_checks.best_band(counts, 12) == band


@pytest.mark.parametrize("counts", [{0: (100, 300), 1: (100, 300)}, {1: (100, 300), 0: (100, 300)}])
def test_tie_goes_to_the_lower_band(counts):
    assert logic_checks.best_band(counts, 12) == 0


def test_target_on_a_count_is_not_held():
    assert logic_checks.best_band({0: (192, 300), 1: (100, 192)}, 12) is None


@pytest.mark.parametrize("counts", [{}, {0: (float("nan"), 300)}])
def test_missing_or_garbled_counts_fail(counts):
    with pytest.raises(CheckError):
        logic_checks.best_band(counts, 12)


def test_scaled_plant_scales_one_band_only():
    data = params.ideal()
    derived = logic_checks.scaled_plant(data, {3: 2.0})
    before, after = params.Parameters(data), params.Parameters(derived)
    assert after.frequency(0.6, 3, 27.0) == pytest.approx(2 * before.frequency(0.6, 3, 27.0))
    assert after.frequency(0.6, 2, 27.0) == pytest.approx(before.frequency(0.6, 2, 27.0))
    assert data["tuning"]["bands"]["3"] == params.ideal()["tuning"]["bands"]["3"]


def test_scaling_by_zero_fails():
    with pytest.raises(CheckError):
        logic_checks.scaled_plant(params.ideal(), {1: 0.0})


# compared cycles: the PFD held over edges 0 to 11, near high throughout unless set low

def records(near_low=(), held=12, edges=100):
    return [(int(k < held), int(k not in near_low)) for k in range(edges)]


def test_run_from_the_release_to_lock():
    # comparisons at edges 12 to 75 reach the count by edge 79
    assert logic_checks.compared_run(records(), 79) == 64


def test_first_comparison_read_one_edge_later():
    # the sample at edge 13 tells the comparison at edge 12, so only that one is lost
    assert logic_checks.compared_run(records(near_low={13}), 79) == 63


def test_low_near_restarts_the_run():
    assert logic_checks.compared_run(records(near_low={40}), 79) == 36


def test_detector_held_at_the_last_edge_gives_none():
    assert logic_checks.compared_run(records(held=80), 79) == 0


@pytest.mark.parametrize("entries, until", [(records(), 3), (records(), 100), ([(0, 1)] * 50 + [(0, 2)] * 50, 79),
                                            ([(None, 1)] * 100, 79)])
def test_short_or_garbled_records_fail(entries, until):
    with pytest.raises(CheckError):
        logic_checks.compared_run(entries, until)


# the fabric clock through the output buffer's gate

def ring(megahertz=500, nanoseconds=40):
    """Phase samples of a steady ring, one a nanosecond."""
    return [(k * 1e-9, k * megahertz * 1e-3) for k in range(nanoseconds + 1)]


def test_gate_opens_two_falls_after_out_en():
    # ck falls at every 2 ns and rises halfway: out_en at 3.3 ns passes the falls at 4 and 6 ns, so the first
    # pulse is the high phase from 7 to 8 ns; out_en's fall at 20.1 ns lets the pulses up to 24 ns through
    pulses = logic_checks.gated_clock(ring(), [(0.0, 0), (3.3e-9, 1), (20.1e-9, 0)])
    assert [(round(rise * 1e9, 6), round(fall * 1e9, 6)) for rise, fall in pulses] == \
        [(k + 1.0, k + 2.0) for k in range(6, 23, 2)]


def test_out_en_toggling_mid_pulse_gives_whole_pulses():
    out_en = [(0.0, 0)] + [(k * 0.7e-9, k % 2) for k in range(1, 50)]
    high, period = logic_checks.shortest(logic_checks.gated_clock(ring(), out_en))
    assert high == pytest.approx(1e-9) and period >= 2e-9 - 1e-15


def test_a_slower_ring_gives_longer_pulses():
    pulses = logic_checks.gated_clock(ring(megahertz=250), [(0.0, 1)])
    assert logic_checks.shortest(pulses) == pytest.approx((2e-9, 4e-9))


def test_shortest_of_unequal_pulses_in_either_order():
    pulses = [(0.0, 1.0), (2.0, 2.5), (4.0, 5.0)]
    assert logic_checks.shortest(pulses) == (0.5, 2.0)
    assert logic_checks.shortest([(0.0, 0.5), (2.0, 3.0), (5.0, 6.0)]) == (0.5, 2.0)


@pytest.mark.parametrize("samples, out_en", [([], [(0.0, 1)]), (ring(), []), ([(0.0, 1.0), (1e-9, 0.5)], [(0.0, 1)]),
                                             (ring(), [(0.0, 2)])])
def test_missing_or_garbled_gate_inputs_fail(samples, out_en):
    with pytest.raises(CheckError):
        logic_checks.gated_clock(samples, out_en)


def test_a_pulse_ending_before_it_starts_fails():
    with pytest.raises(CheckError):
        logic_checks.shortest([(1.0, 0.5)])
