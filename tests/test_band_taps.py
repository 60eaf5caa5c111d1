"""The band search's pick and margin at the preset taps, from known tuning tables."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import pll_bench  # noqa: E402
import pllmeas  # noqa: E402

REFERENCE = 25e6
TAPS = (0.35, 0.75)
LEVELS = (0.30, 0.40, 0.50, 0.60, 0.70, 0.80)


def straight(at_low_tap, at_high_tap, levels=LEVELS):
    """A straight tuning curve through the given frequencies (MHz) at the two taps."""
    slope = (at_high_tap - at_low_tap) / (TAPS[1] - TAPS[0])
    return [(vc, 1e6 * (at_low_tap + slope * (vc - TAPS[0]))) for vc in levels]


# Band 0 reads 250 and 450 MHz at the taps (counts 160 and 288), band 1 400 and 700 MHz (256 and 448). At the
# window's ends band 0 spans 225 to 475 MHz and band 1 362.5 to 737.5 MHz.
TWO_BANDS = {0: straight(250, 450), 1: straight(400, 700)}


def test_taps_follow_the_supply():
    assert pll_bench.search_taps(1.2) == pytest.approx((0.324, 0.828))
    assert pll_bench.search_taps(1.14) == pytest.approx((0.3078, 0.7866))


def test_monitor_counts_half_the_clock_over_32_cycles():
    assert pll_bench.monitor_counts(300e6) == (192, 193)
    assert pll_bench.monitor_counts(600e6) == (384, 385)
    # one count is 1.5625 MHz, and a clock between two counts reads the lower one or the next
    assert pll_bench.monitor_counts(299.99e6) == (191, 192)
    assert pll_bench.monitor_counts(302e6) == (193, 194)


def test_monitor_counts_wrap_at_ten_bits():
    # 1700 MHz is 1088 counts, which the 10-bit counter reads as 64, and 1023 counts may read as 0
    assert pll_bench.monitor_counts(1700e6) == (64, 65)
    assert pll_bench.monitor_counts(1599e6) == (1023, 0)


def test_a_known_table_gives_the_known_picks_and_margin():
    figures = pll_bench.search_figures(TWO_BANDS, TAPS, range(12, 25), REFERENCE)
    assert figures["band0_tap_low_mhz"] == pytest.approx(250)
    assert figures["band1_tap_high_mhz"] == pytest.approx(700)
    # N = 12 to 17 in band 0 and 18 to 24 in band 1. At N = 17 (target 272) both bands have 16 counts of margin
    # and the lower band keeps the tie.
    assert [figures[f"band_taps_n{ratio}"] for ratio in range(12, 25)] == [0] * 6 + [1] * 7
    # the least margin is band 0 at N = 17: 25 MHz below its 450 MHz tap, of 425 MHz
    assert figures["margin_taps_pct"] == pytest.approx(100 * 25 / 425)
    # band 1 holds 425 MHz best between the window's ends, so the picks disagree there
    assert pllmeas.band_margin(pllmeas.band_edges(TWO_BANDS), 425e6)[0] == 1
    assert figures["pick_agrees"] == 0


def test_picks_that_agree_with_the_window_ends():
    figures = pll_bench.search_figures(TWO_BANDS, TAPS, [12, 13, 20, 24], REFERENCE)
    assert figures["pick_agrees"] == 1
    assert figures["margin_taps_pct"] == pytest.approx(100 * 50 / 300)


def test_a_point_measured_at_a_tap_is_read_as_it_is():
    # band 0 ran at 240 MHz at the low tap, 10 MHz below its line, so N = 12 has 60 MHz of margin below 300 MHz
    figures = pll_bench.search_figures(TWO_BANDS, TAPS, [12], REFERENCE, {0: [(0.35, 240e6)]})
    assert figures["band0_tap_low_mhz"] == pytest.approx(240)
    assert figures["band1_tap_low_mhz"] == pytest.approx(400)
    assert figures["margin_taps_pct"] == pytest.approx(100 * 60 / 300)


def test_a_tap_point_that_breaks_the_curve_is_refused():
    # 300 MHz at 0.35 V lies above band 0's 275 MHz at 0.40 V
    with pytest.raises(pllmeas.MeasureError):
        pll_bench.search_figures(TWO_BANDS, TAPS, [12], REFERENCE, {0: [(0.35, 300e6)]})


@pytest.mark.parametrize("counts, picked", [
    ({0: (160, 288), 1: (256, 448)}, 0),     # 16 and 16, a tie
    ({0: (160, 290), 1: (256, 448)}, 0),     # 18 against 16
    ({0: (160, 286), 1: (256, 448)}, 1),     # 14 against 16
    ({1: (256, 448), 0: (160, 286)}, 1),     # the same, listed the other way round
    ({1: (256, 448), 0: (160, 288)}, 0),     # the tie, listed the other way round
])
def test_the_larger_count_margin_wins(counts, picked):
    assert pll_bench.search_pick(counts, 17) == picked


@pytest.mark.parametrize("readings, picks", [
    # band 0 reads 18 or 19 counts of margin, band 1 16 or 15
    ({0: ((160, 161), (290, 291)), 1: ((256, 257), (448, 449))}, {0}),
    # 16 or 17 against 16 or 15: band 0 never reads less, and keeps a tie
    ({0: ((160, 161), (288, 289)), 1: ((256, 257), (448, 449))}, {0}),
    # the same bands the other way round: 16 or 15 against 16 or 17, so either can win
    ({0: ((256, 257), (448, 449)), 1: ((160, 161), (288, 289))}, {0, 1}),
    # band 0 holds 272 only if its high count reads one more
    ({0: ((160, 161), (272, 273))}, {None, 0}),
    # and here only if its low count reads the lower value while its high count reads one more
    ({0: ((271, 272), (272, 273))}, {None, 0}),
])
def test_every_pick_the_readings_allow(readings, picks):
    assert pll_bench.search_picks(readings, 17) == picks


def test_a_pick_within_a_count_takes_the_smaller_margin():
    # At N = 12 (192 counts) band 0 reads 172 or 173 at its 269.9 MHz low tap, 20 or 19 counts of margin, and band
    # 1 reads 211 or 212 at its 329.7 MHz high tap, 19 or 20. The lower readings pick band 0 with 30.1 MHz to
    # spare, but band 1 can win with 29.7 MHz.
    bands = {0: straight(269.9, 470), 1: straight(250, 329.7)}
    figures = pll_bench.search_figures(bands, TAPS, [12], REFERENCE)
    assert figures["band_taps_n12"] == 0
    assert figures["margin_taps_pct"] == pytest.approx(100 * 29.7 / 300)
    # band 0 is also the best band between the window's ends, but the search need not pick it
    assert pllmeas.band_margin(pllmeas.band_edges(bands), 300e6)[0] == 0
    assert figures["pick_agrees"] == 0


@pytest.mark.parametrize("counts", [
    {0: (160, 272), 1: (272, 448)},          # the target on a count is not held
    {0: (100, 200), 1: (300, 400)},          # a gap between the bands
    {0: (300, 160)},                         # counts the wrong way round
])
def test_no_band_holds_the_target(counts):
    assert pll_bench.search_pick(counts, 17) is None


@pytest.mark.parametrize("low, high, worst", [
    (280, 700, 12),                          # 20 MHz below 300 MHz, 6.7 %
    (200, 630, 24),                          # 30 MHz above 600 MHz, 5 %
])
def test_the_least_margin_over_n_in_both_orders(low, high, worst):
    figures = pll_bench.search_figures({0: straight(low, high)}, TAPS, range(12, 25), REFERENCE)
    target = 25 * worst
    expected = min(target - low, high - target) / target
    assert figures["margin_taps_pct"] == pytest.approx(100 * expected)
    assert all(figures[f"band_taps_n{ratio}"] == 0 for ratio in range(12, 25))


def test_a_failed_search_reads_no_margin():
    # nothing reaches 600 MHz at the high tap: the search fails at N = 24, 100 MHz short
    figures = pll_bench.search_figures({0: straight(250, 500)}, TAPS, range(12, 25), REFERENCE)
    assert figures["band_taps_n24"] == -1
    assert figures["band_taps_n19"] == 0
    assert figures["margin_taps_pct"] == pytest.approx(-100 * 100 / 600)
    assert figures["pick_agrees"] == 0


def test_a_target_on_the_high_count_reads_zero():
    # 300.5 MHz at the high tap reads 192 or 193 counts, so the search fails when it reads the target itself,
    # although the tap's frequency lies 0.5 MHz above 300 MHz
    figures = pll_bench.search_figures({0: straight(250, 300.5)}, TAPS, [12], REFERENCE)
    assert figures["band_taps_n12"] == -1
    assert figures["margin_taps_pct"] == 0


def test_a_wrapped_count_loses_the_band():
    # band 1 reaches 1700 MHz at the high tap, which the counter reads as 64 or 65, so band 0 wins however narrow
    bands = {0: straight(250, 310), 1: straight(280, 1700)}
    figures = pll_bench.search_figures(bands, TAPS, [12], REFERENCE)
    assert figures["band_taps_n12"] == 0
    assert figures["margin_taps_pct"] == pytest.approx(100 * 10 / 300)


def test_a_bent_curve_is_read_on_its_parabola():
    # f = 100 + 400 vc + 300 vc^2 MHz, read at 0.324 V
    curve = [(vc, 1e6 * (100 + 400 * vc + 300 * vc ** 2)) for vc in (0.30, 0.4375, 0.575, 0.7125, 0.85)]
    assert pll_bench.frequency_at(curve, 0.324) == pytest.approx(1e6 * (100 + 400 * 0.324 + 300 * 0.324 ** 2))
    assert pll_bench.frequency_at(curve[::-1], 0.828) == pytest.approx(1e6 * (100 + 400 * 0.828 + 300 * 0.828 ** 2))


@pytest.mark.parametrize("levels", [
    (0.40, 0.50, 0.60, 0.70, 0.80),          # starts above the low tap
    (0.30, 0.40, 0.50, 0.60, 0.70),          # ends below the high tap
])
def test_a_table_short_of_a_tap_is_refused(levels):
    with pytest.raises(pllmeas.MeasureError, match="outside"):
        pll_bench.search_figures({0: straight(250, 700, levels)}, TAPS, [16], REFERENCE)


@pytest.mark.parametrize("curve", [
    [(0.30, 200e6), (0.80, 700e6)],
    [(0.30, 200e6), (0.30, 250e6), (0.80, 700e6)],
    [(0.30, 200e6), (0.50, float("nan")), (0.80, 700e6)],
])
def test_a_garbled_curve_is_refused(curve):
    with pytest.raises(pllmeas.MeasureError):
        pll_bench.frequency_at(curve, 0.5)


def test_a_falling_curve_is_refused():
    with pytest.raises(pllmeas.MeasureError):
        pll_bench.search_figures({0: straight(700, 250)}, TAPS, [16], REFERENCE)
