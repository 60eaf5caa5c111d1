"""Known-answer tests for the divider bench's measurements."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import div_bench  # noqa: E402
import pllmeas  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CLOCK = 1.0e9
PERIOD = 1 / CLOCK


# fb periods

def edges(*clocks):
    return 3.3e-9 + PERIOD * np.cumsum([0, *clocks])


def test_thirteen_clocks_every_period():
    counts, wrong = div_bench.fb_periods(edges(13, 13, 13), CLOCK, 13, periods=3)
    assert counts == pytest.approx([13, 13, 13])
    assert wrong == 0


def test_a_missed_divide_by_three_is_one_wrong_period():
    counts, wrong = div_bench.fb_periods(edges(13, 12, 13), CLOCK, 13, periods=3)
    assert counts[1] == pytest.approx(12)
    assert wrong == 1


def test_twelve_clocks_are_wrong_for_thirteen_and_right_for_twelve():
    assert div_bench.fb_periods(edges(12, 12, 12), CLOCK, 13, periods=3)[1] == 3
    assert div_bench.fb_periods(edges(12, 12, 12), CLOCK, 12, periods=3)[1] == 0


def test_half_and_double_periods_are_wrong():
    assert div_bench.fb_periods(edges(12, 24, 12), CLOCK, 24, periods=3)[1] == 2
    assert div_bench.fb_periods(edges(24, 12, 24), CLOCK, 12, periods=3)[1] == 2


def test_a_runt_fb_edge_splits_a_period():
    counts, wrong = div_bench.fb_periods(edges(24, 6.5, 17.5, 24), CLOCK, 24, periods=3)
    assert wrong == 2
    assert counts.size == 3
    counts, wrong = div_bench.fb_periods(edges(6.5, 17.5, 24), CLOCK, 24)
    assert counts == pytest.approx([6.5])
    assert wrong == 1


def test_only_the_first_periods_are_counted():
    counts, wrong = div_bench.fb_periods(edges(23, 23, 23, 22), CLOCK, 23, periods=3)
    assert counts.size == 3
    assert wrong == 0


def test_one_period_is_counted_by_default():
    assert div_bench.PERIODS == 1
    counts, wrong = div_bench.fb_periods(edges(23, 22), CLOCK, 23)
    assert counts == pytest.approx([23])
    assert wrong == 0
    counts, wrong = div_bench.fb_periods(edges(22, 23), CLOCK, 23)
    assert counts == pytest.approx([22])
    assert wrong == 1


def test_a_period_that_never_ended_is_wrong():
    counts, wrong = div_bench.fb_periods(edges(24, 24), CLOCK, 24, periods=3)
    assert counts.size == 2
    assert wrong == 1
    assert div_bench.fb_periods(edges(), CLOCK, 24, periods=3)[1] == 3
    counts, wrong = div_bench.fb_periods(edges(), CLOCK, 24)
    assert counts.size == 0
    assert wrong == 1


def test_a_quarter_clock_off_is_wrong():
    assert div_bench.fb_periods(edges(12.3, 12, 12, 12), CLOCK, 12)[1] == 1
    assert div_bench.fb_periods(edges(11.7, 12, 12, 12), CLOCK, 12)[1] == 1
    assert div_bench.fb_periods(edges(12.1, 12, 12, 12), CLOCK, 12)[1] == 0


def test_fb_edges_out_of_order_or_not_finite_fail():
    with pytest.raises(pllmeas.MeasureError):
        div_bench.fb_periods([1e-9, 3e-9, 2e-9], CLOCK, 12)
    with pytest.raises(pllmeas.MeasureError):
        div_bench.fb_periods([1e-9, np.nan, 2e-9], CLOCK, 12)
    with pytest.raises(pllmeas.MeasureError):
        div_bench.fb_periods(edges(12, 12), 0.0, 12)


# one case's waveforms

def square(time, period, delay, high=0.5):
    return np.where(((time - delay) % period) < high * period, 1.2, 0.0)


def write_case(path, ratio, clocks):
    time = np.arange(0, (sum(clocks) + 8) * PERIOD, PERIOD / 40)
    # edges halfway between samples, so that each crossing lands exactly on its edge
    clock = square(time, PERIOD, 0.1125 * PERIOD)
    fb = np.zeros_like(time)
    for start in 2.3e-9 + PERIOD * np.cumsum([0, *clocks]):
        fb[(time >= start) & (time < start + 3 * PERIOD)] = 1.2
    with open(path, "w") as stream:
        stream.write(" time v(clk_loc) v(fb)\n")
        for row in zip(time, clock, fb):
            stream.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_a_case_file_by_hand(tmp_path):
    path = tmp_path / "n13.dat"
    write_case(path, 13, [12, 13, 13])
    counts, wrong, clock_hz = div_bench.count_case(path, 1.2, 13, CLOCK)
    assert counts == pytest.approx([12], abs=0.05)
    assert wrong == 1
    assert clock_hz == pytest.approx(CLOCK, rel=1e-3)
    write_case(path, 13, [13, 12, 13])
    counts, wrong, _ = div_bench.count_case(path, 1.2, 13, CLOCK)
    assert counts == pytest.approx([13], abs=0.05)
    assert wrong == 0


def test_the_clock_is_timed_over_the_counted_periods(tmp_path):
    path = tmp_path / "n12.dat"
    write_case(path, 12, [12, 12, 12])
    text = path.read_text().splitlines()
    rows = [text[0]]
    for line in text[1:]:
        time, clock, fb = (float(word) for word in line.split())
        # start-up edges at twice the clock before the first fb edge, as while the buffer's bias settles
        if time < 2.0e-9:
            clock = 1.2 if (time % (PERIOD / 2)) < PERIOD / 4 else 0.0
        rows.append(f"{time:.6e} {clock:.6e} {fb:.6e}")
    path.write_text("\n".join(rows) + "\n")
    counts, wrong, clock_hz = div_bench.count_case(path, 1.2, 12, CLOCK)
    assert wrong == 0
    assert clock_hz == pytest.approx(CLOCK, rel=1e-3)


def test_a_case_at_half_the_clock_is_all_wrong(tmp_path):
    path = tmp_path / "n12.dat"
    write_case(path, 12, [12, 12, 12])
    assert div_bench.count_case(path, 1.2, 12, CLOCK / 2)[1] == div_bench.PERIODS


def test_a_case_whose_clock_stopped_fails(tmp_path):
    path = tmp_path / "n12.dat"
    write_case(path, 12, [12, 12])
    text = path.read_text().splitlines()
    rows = [text[0]]
    for line in text[1:]:
        time, clock, fb = (float(word) for word in line.split())
        rows.append(f"{time:.6e} {clock if time < 6e-9 else 0.0:.6e} {fb:.6e}")
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(pllmeas.MeasureError):
        div_bench.count_case(path, 1.2, 12, CLOCK)


def test_a_missing_garbled_or_incomplete_case_fails(tmp_path):
    for path in (tmp_path / "absent.dat", CASES / "div_case_garbled.dat", CASES / "div_case_no_fb.dat"):
        with pytest.raises(pllmeas.MeasureError):
            div_bench.count_case(path, 1.2, 12, CLOCK)


def test_a_case_whose_fb_never_rose_fails(tmp_path):
    path = tmp_path / "flat.dat"
    write_case(path, 12, [12, 12, 12, 12])
    text = path.read_text().splitlines()
    rows = [text[0]] + [" ".join(line.split()[:2] + ["0.0"]) for line in text[1:]]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(pllmeas.MeasureError):
        div_bench.count_case(path, 1.2, 12, CLOCK)



# races in the prescaler's f2

def race(x_after_y, step=1e-12, clocks=4, lead=0.3e-9):
    """y falls lead into each clock, and x falls x_after_y later on every second clock, both as 20 ps ramps."""
    time = np.arange(0, clocks * PERIOD, step)
    x = np.full(time.size, 1.2)
    y = np.full(time.size, 1.2)
    for clock in range(clocks):
        start = clock * PERIOD + lead
        y_ramp = np.clip((time - start) / 20e-12, 0, 1)
        y = np.where((time >= start) & (time < start + PERIOD / 2), 1.2 * (1 - y_ramp), y)
        if clock % 2:
            x_ramp = np.clip((time - start - x_after_y) / 20e-12, 0, 1)
            x = np.where((time >= start - 0.2e-9) & (time < start + PERIOD / 2), 1.2 * (1 - x_ramp), x)
    return time, x, y


def test_hold_margin_of_each_race_by_hand():
    margins, steps = div_bench.hold_races(*race(80e-12), 1.2, CLOCK)
    assert margins == pytest.approx([80e-12, 80e-12], abs=1e-13)
    assert steps == pytest.approx([1e-12, 1e-12], rel=1e-6)


def test_x_falling_first_gives_a_negative_margin():
    early, _ = div_bench.hold_races(*race(-30e-12), 1.2, CLOCK)
    late, _ = div_bench.hold_races(*race(30e-12), 1.2, CLOCK)
    assert early == pytest.approx([-30e-12, -30e-12], abs=1e-13)
    assert late == pytest.approx([30e-12, 30e-12], abs=1e-13)


def test_an_edge_where_x_stays_high_is_no_race():
    time, x, y = race(80e-12)
    margins, _ = div_bench.hold_races(time, np.full(time.size, 1.2), y, 1.2, CLOCK)
    assert margins.size == 0
    assert div_bench.hold_races(time, x, y, 1.2, CLOCK)[0].size == 2


def test_a_coarse_run_shows_a_step_as_long_as_the_race():
    time, x, y = race(80e-12)
    # keep every tenth point, then drop all points between the two crossings of each race
    keep = np.zeros(time.size, bool)
    keep[::10] = True
    for start in (PERIOD + 0.3e-9, 3 * PERIOD + 0.3e-9):
        keep[(time > start + 5e-12) & (time < start + 95e-12)] = False
    margins, steps = div_bench.hold_races(time[keep], x[keep], y[keep], 1.2, CLOCK)
    assert steps.min() >= 90e-12 - 1e-13
    assert np.all(steps >= margins)


def test_a_race_is_resolved_only_in_steps_under_half_its_margin():
    assert div_bench.unresolved_races([80e-12, 30e-12], [39e-12, 16e-12]) == 1
    assert div_bench.unresolved_races([30e-12, 80e-12], [16e-12, 39e-12]) == 1
    assert div_bench.unresolved_races([80e-12, -80e-12], [39e-12, 39e-12]) == 0
    assert div_bench.unresolved_races([80e-12], [40e-12]) == 1
    assert div_bench.unresolved_races([], []) == 0
    with pytest.raises(pllmeas.MeasureError):
        div_bench.unresolved_races([80e-12, 80e-12], [10e-12])
    with pytest.raises(pllmeas.MeasureError):
        div_bench.unresolved_races([np.nan], [10e-12])


def test_races_of_a_missing_or_garbled_case_fail(tmp_path):
    for path in (tmp_path / "absent.dat", CASES / "div_case_garbled.dat", CASES / "div_case_no_fb.dat"):
        with pytest.raises(pllmeas.MeasureError):
            div_bench.race_case(path, 1.2, CLOCK)
    with pytest.raises(pllmeas.MeasureError):
        div_bench.hold_races(*race(80e-12), 1.2, 0.0)


def test_only_slow_runs_with_a_divide_by_three_cycle_tighten_the_charge_tolerance():
    drive = div_bench.ring_drive(*ring())
    cases = [("n12_own", 12, 300e6), ("n13_own", 13, 325e6), ("n24_own", 24, 600e6), ("n23_own", 23, 575e6)]
    deck = div_bench.case_deck(Stub(), cases, drive, LOAD, "cases_own")
    tolerances = [float(line.split("=")[1]) for line in deck.splitlines() if line.startswith("option chgtol")]
    assert tolerances == [1e-14, 1e-15, 1e-14, 1e-15]
    # at 1.67 GHz the longest step is 24 ps, under the limit, and at 0.77 GHz it is 52 ps, over it
    top = [("n13_top", 13, 1.67e9), ("n23_top", 23, 0.77e9), ("n24_top", 24, 0.77e9)]
    deck = div_bench.case_deck(Stub(), top, drive, LOAD, "cases_top")
    tolerances = [float(line.split("=")[1]) for line in deck.splitlines() if line.startswith("option chgtol")]
    assert tolerances == [1e-14, 1e-15, 1e-14]
    lines = deck.splitlines()
    # each setting comes before its own run
    assert all(lines[lines.index(f"wrdata {name}.dat v(clk_loc) v(fb) v(xdiv.xpre.xf2.x) v(xdiv.xpre.xf2.y)") - 2]
               .startswith("option chgtol") for name, _, _ in top)


def test_case_deck_writes_the_race_nodes():
    drive = div_bench.ring_drive(*ring())
    deck = div_bench.case_deck(Stub(), [("n13_own", 13, 325e6)], drive, LOAD, "cases_own")
    line = next(line for line in deck.splitlines() if line.startswith("wrdata"))
    assert line.split()[2:] == ["v(clk_loc)", "v(fb)", "v(xdiv.xpre.xf2.x)", "v(xdiv.xpre.xf2.y)"]


# ring drive

def ring(frequency=1.0e9, swing=0.6, common_mode=0.8, current=5e-3, cycles=12):
    time = np.linspace(0, cycles / frequency, cycles * 400 + 1)
    phase = 2 * np.pi * frequency * time
    outp = common_mode + 0.5 * swing * np.sin(phase)
    outn = common_mode - 0.5 * swing * np.sin(phase)
    return time, outp, outn, np.full(time.size, current)


def test_ring_drive_of_a_sine_by_hand():
    drive = div_bench.ring_drive(*ring())
    assert drive["frequency"] == pytest.approx(1.0e9, rel=1e-4)
    assert drive["swing"] == pytest.approx(0.6, rel=1e-3)
    assert drive["common_mode"] == pytest.approx(0.8, abs=1e-3)
    assert drive["current"] == pytest.approx(5e-3)
    # the cycle starts at the rising crossing of outp - outn, with outp climbing
    assert drive["outp"][0] == pytest.approx(0.8, abs=2e-3)
    assert drive["outp"][div_bench.SOURCE_POINTS // 4] == pytest.approx(1.1, abs=2e-3)
    assert drive["outn"][div_bench.SOURCE_POINTS // 4] == pytest.approx(0.5, abs=2e-3)


def test_ring_drive_refuses_a_ring_still_starting():
    time, outp, outn, supply = ring()
    phase = 2 * np.pi * 1.0e9 * time * (1 + 0.5 * time / time[-1])
    with pytest.raises(pllmeas.MeasureError):
        div_bench.ring_drive(time, 0.8 + 0.3 * np.sin(phase), 0.8 - 0.3 * np.sin(phase), supply)


def test_ring_drive_refuses_a_stopped_ring():
    time, _, _, supply = ring()
    with pytest.raises(pllmeas.MeasureError):
        div_bench.ring_drive(time, np.full(time.size, 0.8), np.full(time.size, 0.8), supply)


def test_source_resistance_by_hand():
    assert div_bench.source_resistance(0.6, 5e-3) == pytest.approx(960)
    assert div_bench.source_resistance(0.3, 5e-3) == pytest.approx(480)
    for swing, current in ((0.0, 5e-3), (0.6, 0.0), (0.6, -5e-3), (np.nan, 5e-3)):
        with pytest.raises(pllmeas.MeasureError):
            div_bench.source_resistance(swing, current)


def cycle(*terms, mean=0.8, points=32):
    phase = 2 * np.pi * np.arange(points) / points
    return mean + sum(amplitude * np.sin(k * phase + np.radians(degrees)) for k, amplitude, degrees in terms)


def off(degrees, target):
    return (degrees - target + 180.0) % 360.0 - 180.0


def test_harmonics_of_a_known_cycle():
    mean, terms = div_bench.harmonics(cycle((1, 0.3, 0.0), (3, 0.05, 30.0)))
    assert mean == pytest.approx(0.8)
    assert terms[0][0] == pytest.approx(0.3)
    assert off(terms[0][1], 0.0) == pytest.approx(0.0, abs=1e-6)
    assert terms[1][0] == pytest.approx(0.0, abs=1e-9)
    assert terms[2][0] == pytest.approx(0.05)
    assert off(terms[2][1], 30.0) == pytest.approx(0.0, abs=1e-6)


def test_harmonics_tell_outp_from_outn():
    _, outp = div_bench.harmonics(cycle((1, 0.3, 0.0)))
    _, outn = div_bench.harmonics(cycle((1, 0.3, 180.0)))
    assert off(outn[0][1] - outp[0][1], 180.0) == pytest.approx(0.0, abs=1e-6)


def test_harmonics_refuse_short_or_garbled_cycles():
    for values in (cycle((1, 0.3, 0.0), points=11), np.append(cycle((1, 0.3, 0.0)), np.nan)):
        with pytest.raises(pllmeas.MeasureError):
            div_bench.harmonics(values)


def test_sine_stack_by_hand():
    lines = div_bench.sine_stack("p", "sp", cycle((1, 0.3, 0.0), (2, 0.1, -45.0)), 250e6)
    assert len(lines) == div_bench.HARMONICS
    words = [line.replace("(", " ").replace(")", " ").split() for line in lines]
    assert words[0][1] == "sp" and words[-1][2] == "0"
    assert all(a[2] == b[1] for a, b in zip(words, words[1:]))
    assert float(words[0][4]) == pytest.approx(0.8, abs=1e-5)
    assert all(float(word[4]) == 0.0 for word in words[1:])
    assert [float(word[6]) for word in words] == pytest.approx([250e6 * k for k in range(1, len(lines) + 1)])
    assert float(words[0][5]) == pytest.approx(0.3, abs=1e-5)
    assert float(words[1][5]) == pytest.approx(0.1, abs=1e-5)
    assert off(float(words[1][9]), -45.0) == pytest.approx(0.0, abs=1e-3)


def test_sine_stack_refuses_a_zero_frequency():
    with pytest.raises(pllmeas.MeasureError):
        div_bench.sine_stack("p", "sp", cycle((1, 0.3, 0.0)), 0.0)


# converter levels

def write_sweep(path, levels, vctrls):
    with open(path, "w") as stream:
        stream.write(" v-sweep v(vctrl)\n")
        for level, vctrl in zip(levels, vctrls):
            stream.write(f"{level:.6e} {vctrl:.6e}\n")


def test_vctrl_at_levels_by_hand(tmp_path):
    path = tmp_path / "converter.dat"
    sweep = np.arange(0.29, 0.87, 0.005)
    write_sweep(path, sweep, 0.7 - 0.3 * sweep)
    top, bottom = div_bench.vctrl_at(path, [0.85, 0.30])
    assert top == pytest.approx(0.445, abs=1e-6)
    assert bottom == pytest.approx(0.61, abs=1e-6)


def test_vctrl_at_refuses_a_short_or_missing_sweep(tmp_path):
    path = tmp_path / "converter.dat"
    write_sweep(path, np.arange(0.29, 0.60, 0.005), np.full(62, 0.5))
    with pytest.raises(pllmeas.MeasureError):
        div_bench.vctrl_at(path, [0.85, 0.30])
    with pytest.raises(pllmeas.MeasureError):
        div_bench.vctrl_at(tmp_path / "absent.dat", [0.85, 0.30])


# case deck

class Stub:
    vdd = 1.2
    corner = "tt"

    @staticmethod
    def includes(*levels):
        return "* models and cells"


LOAD = ["xfbl_xff_xclkb_xp fbl_xff_clkb fb vdd vdd sg13_lv_pmos w=1u l=0.13u $ as xff.xclkb.xp in pll_pfd"]


def test_case_deck_starts_from_the_preset_count_with_the_gate_closed():
    drive = div_bench.ring_drive(*ring())
    deck = div_bench.case_deck(Stub(), [("n13_own", 13, 325e6)], drive, LOAD, "cases_own")
    lines = deck.splitlines()
    tran = next(line for line in lines if line.startswith("tran")).split()
    assert tran[-1] != "uic"
    assert any(line.startswith(".option") and "rshunt=1e12" in line for line in lines)
    assert float(tran[1]) == pytest.approx(1 / (div_bench.STEPS_PER_CLOCK * 325e6), rel=1e-2)
    assert float(tran[2]) == pytest.approx((div_bench.PERIODS * 13 + div_bench.LEAD_CLOCKS) / 325e6, rel=1e-3)
    start = {node: float(volts) for node, volts in
             (word[2:].split(")=") for word in next(line for line in lines if line.startswith(".ic")).split()[1:])}
    # count 2 held inverted (0010, so d1 alone low), with fb low and the prescaler's output high
    assert [start[f"xdiv.xcnt.d{bit}"] for bit in range(4)] == [1.2, 0.0, 1.2, 1.2]
    assert start["xdiv.xcnt.lb"] == 1.2 and start["xdiv.xcnt.l"] == 0.0
    assert start["fb"] == 0.0
    assert start["xdiv.out"] == 1.2 and start["xdiv.xpre.q1"] == 0.0
    assert next(line for line in lines if line.startswith("xobuf")).split()[3] == "0"
    assert LOAD[0] in lines
    assert not any(line.startswith("xpfd") for line in lines)


def runs(deck):
    """The alter lines and the tran line of each run in a case deck."""
    found, alters = [], []
    for line in deck.splitlines():
        if line.startswith("alter"):
            alters.append(line)
        elif line.startswith("tran"):
            found.append((alters, line.split()))
            alters = []
    return found


def test_case_deck_sets_each_run_to_its_own_n_and_clock():
    drive = div_bench.ring_drive(*ring())
    cases = [("n24_own", 24, 600e6), ("n13_own", 13, 325e6)]
    deck = div_bench.case_deck(Stub(), cases, drive, LOAD, "cases_own")
    found = runs(deck)
    assert len(found) == 2
    for (name, ratio, clock_hz), (alters, tran) in zip(cases, found):
        levels = {line.split()[1]: float(line.split()[-1]) for line in alters if line.startswith("alter vratio")}
        assert levels == {f"vratio{bit}": 1.2 * (ratio >> bit & 1) for bit in range(5)}
        fundamental = next(line for line in alters if line.startswith("alter @vp1[sin]")).split()
        assert float(fundamental[6]) == pytest.approx(clock_hz, rel=1e-5)
        assert float(tran[2]) == pytest.approx((div_bench.PERIODS * ratio + div_bench.LEAD_CLOCKS) / clock_hz, rel=1e-3)
        assert f"wrdata {name}.dat v(clk_loc) v(fb)" in deck
    # the sources in the netlist start at the first case's clock
    assert "6.000000e+08" in next(line for line in deck.splitlines() if line.startswith("vp1 "))


def test_ratio_pins_by_hand():
    assert div_bench.ratio_pins(13, 1.2) == [("ratio4", 0.0), ("ratio3", 1.2), ("ratio2", 1.2), ("ratio1", 0.0),
                                             ("ratio0", 1.2)]
    assert [level for _, level in div_bench.ratio_pins(24, 1.2)] == [1.2, 1.2, 0.0, 0.0, 0.0]
    for ratio in (-1, 32):
        with pytest.raises(div_bench.BenchError):
            div_bench.ratio_pins(ratio, 1.2)


def test_sine_alters_match_the_stack():
    values = cycle((1, 0.3, 0.0), (2, 0.1, -45.0))
    stack = div_bench.sine_stack("p", "sp", values, 250e6)
    alters = div_bench.sine_alters("p", values, 250e6)
    assert len(alters) == len(stack)
    for source, alter in zip(stack, alters):
        name = source.split()[0]
        assert alter.startswith(f"alter @{name}[sin] = [ ")
        assert alter.split("[ ")[1].rstrip(" ]") == source.split("sin(")[1].rstrip(")")
    assert float(div_bench.sine_alters("p", values, 500e6)[1].split()[6]) == pytest.approx(1e9)


# fb load

SUPPLIES = {"vdd": "vdd", "vss": "0"}


def test_fb_load_copies_every_gate_on_the_pin():
    copies = div_bench.gate_load((CASES / "div_fb_load.spice").read_text(), "toy_pfd", "fb", SUPPLIES)
    found = {where: (drain, source, model, values["w"]) for where, drain, source, _, model, values in copies}
    assert found == {
        "xff.xclkb.xp": ("fbl_xff_clkb", "vdd", "sg13_lv_pmos", "0.6u"),
        "xff.xclkb.xn": ("fbl_xff_clkb", "0", "sg13_lv_nmos", "0.3u"),
        "xdummy.xclkb.xp": ("fbl_xdummy_clkb", "vdd", "sg13_lv_pmos", "0.6u"),
        "xdummy.xclkb.xn": ("fbl_xdummy_clkb", "0", "sg13_lv_nmos", "0.3u"),
        "xbuf.xp": ("fbl_fbb", "vdd", "sg13_lv_pmos", "2u"),
        "xbuf.xn": ("fbl_fbb", "0", "sg13_lv_nmos", "0.5u"),
    }
    lines = div_bench.gate_load_lines(copies, "fb", "toy_pfd")
    assert lines[0].split()[:7] == ["xfbl_xff_xclkb_xp", "fbl_xff_clkb", "fb", "vdd", "vdd", "sg13_lv_pmos", "w=0.6u"]
    assert all(line.split()[2] == "fb" for line in lines)


def test_fb_load_copies_a_stacked_gate_as_a_gate_capacitor():
    copies = div_bench.gate_load((CASES / "div_fb_load.spice").read_text(), "toy_stack", "fb", SUPPLIES)
    found = {where: (drain, source, bulk, model) for where, drain, source, bulk, model, _ in copies}
    # the PMOS sits on a drain that no NMOS copy shares, the NMOS under another device
    assert found == {"xpb": ("vdd", "vdd", "vdd", "sg13_lv_pmos"), "xnb": ("0", "0", "0", "sg13_lv_nmos")}


def test_fb_load_refuses_what_it_cannot_copy():
    text = (CASES / "div_fb_load.spice").read_text()
    for cell in ("toy_pass", "toy_wire", "toy_expression", "absent"):
        with pytest.raises(div_bench.BenchError):
            div_bench.gate_load(text, cell, "fb", SUPPLIES)
    with pytest.raises(div_bench.BenchError):
        div_bench.gate_load(text, "toy_pfd", "clk", SUPPLIES)
    with pytest.raises(div_bench.BenchError):
        div_bench.gate_load((CASES / "div_fb_load_unclosed.spice").read_text(), "toy_pfd", "fb", SUPPLIES)


def test_fb_load_of_a_pin_with_no_gate_fails():
    with pytest.raises(div_bench.BenchError):
        div_bench.gate_load((CASES / "div_fb_load.spice").read_text(), "toy_pfd", "up", SUPPLIES)


def test_ring_deck_starts_every_stage_from_its_snapshot():
    deck = div_bench.ring_deck(Stub(), 3, 0.85, 0.45, 1.0e9, div_bench.RING_CYCLES, "ring_top")
    lines = deck.splitlines()
    start = next(line for line in lines if line.startswith(".ic")).split()[1:]
    nodes = {word.split(")=")[0][2:] for word in start}
    assert nodes == {"xvco.p1", "xvco.n1", "xvco.p2", "xvco.n2", "xvco.p3", "xvco.n3", "outp", "outn"}
    tran = next(line for line in lines if line.startswith(".tran")).split()
    assert float(tran[2]) == pytest.approx(div_bench.RING_CYCLES / 1.0e9)
    assert "uic" not in tran
