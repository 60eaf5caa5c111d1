"""Temperature ramp: the counting, the figures over both directions, and short runs in Icarus."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import ramp  # noqa: E402
from model import params  # noqa: E402


def case(ratio, direction, unlocked=0, band_changes=0, cycles=100, locked=True):
    return {"ratio": ratio, "direction": direction, "locked": locked, "unlocked": unlocked,
            "band_changes": band_changes, "cycles": cycles, "reason": None if locked else "no lock within 10 cycles",
            "lock_cycles": 800, "band_at_lock": 2, "vc_at_lock": 0.6, "vc_low": 0.55, "vc_high": 0.65,
            "window_v": [0.3, 0.85], "events": []}


def test_three_cycles_out_of_lock_count_three():
    locked = [1] * 10 + [0, 0, 0] + [1] * 10
    assert ramp.tally(locked, [2] * len(locked)) == (3, 0)


def test_two_band_changes_count_two():
    bands = [2] * 5 + [3] * 4 + [2] * 6
    assert ramp.tally([1] * len(bands), bands) == (0, 2)


def test_a_change_on_the_last_cycle_counts():
    assert ramp.tally([1, 1, 0], [1, 1, 2]) == (1, 1)


@pytest.mark.parametrize("up, down", [((3, 1), (0, 2)), ((0, 2), (3, 1))])
def test_directions_sum_in_either_order(up, down):
    results = [case(12, "up", *up), case(12, "down", *down), case(24, "down", 5, 0), case(24, "up", 0, 0)]
    values, failures = ramp.figures(results, cycles=100)
    assert failures == []
    assert values["ramp_unlocked_n12"] == 3 and values["ramp_band_changes_n12"] == 3
    assert values["ramp_unlocked_n12_up"] == up[0] and values["ramp_unlocked_n12_down"] == down[0]
    assert values["ramp_band_changes_n12_up"] == up[1] and values["ramp_band_changes_n12_down"] == down[1]
    assert values["ramp_unlocked_n24"] == 5 and values["ramp_unlocked_n24_down"] == 5


def test_a_run_that_never_locked_counts_the_whole_ramp():
    results = [case(12, "up"), case(12, "down", unlocked=100, locked=False), case(24, "up", 2), case(24, "down")]
    values, failures = ramp.figures(results, cycles=100)
    assert failures == []
    assert values["ramp_unlocked_n12"] == 100 and values["ramp_unlocked_n12_down"] == 100
    assert values["ramp_unlocked_n24"] == 2


def test_a_run_that_gave_no_ramp_gives_its_reason_and_no_sum():
    stopped = {"ratio": 12, "direction": "down", "locked": False, "reason": "the loop model stopped: too many events"}
    results = [case(12, "up"), stopped, case(24, "up", 2), case(24, "down")]
    values, failures = ramp.figures(results, cycles=100)
    assert failures == ["the loop model stopped: too many events"]
    assert "ramp_unlocked_n12" not in values and "ramp_band_changes_n12" not in values
    assert values["ramp_unlocked_n12_up"] == 0 and "ramp_unlocked_n12_down" not in values
    assert values["ramp_unlocked_n24"] == 2


def test_report_prints_an_unlocked_ramp_and_fails_on_a_stopped_one(tmp_path, monkeypatch, capsys):
    stopped = {"ratio": 24, "direction": "down", "locked": False, "reason": "the loop model stopped: too many events"}
    results = [case(12, "up"), case(12, "down", unlocked=100, locked=False), case(24, "up"), stopped,
               start(12), start(24)]
    (tmp_path / "ramp").mkdir()
    monkeypatch.setattr(ramp, "simulate", lambda path, folder, **options: (results, 1.0, 100))
    setting = Setting(tmp_path)
    assert ramp.report(setting, tmp_path / "parameters.json") == 1
    captured = capsys.readouterr()
    assert "too many events" in captured.err and "no lock within 10 cycles" in captured.out
    assert ("ramp_unlocked_n12", 100) in setting.printed
    assert not any(name == "ramp_unlocked_n24" for name, _ in setting.printed)
    assert ("locking_to_lock_us_n24", pytest.approx(4.0)) in setting.printed
    assert ("cpu_locking_s", 1.0) in setting.printed and ("ramp_cpu_s", 0.0) in setting.printed
    summary = (tmp_path / "ramp" / "summary.txt").read_text()
    assert "no lock within 10 cycles" in summary and "too many events" in summary


@pytest.mark.parametrize("results, message", [
    ([case(12, "up"), case(24, "up"), case(24, "down")], "no result"),
    ([case(12, "up"), case(12, "down", cycles=60), case(24, "up"), case(24, "down")], "ran 60"),
    ([case(12, "up"), case(12, "up"), case(24, "up"), case(24, "down")], "twice"),
    ([case(12, "up"), {**case(12, "down"), "unlocked": None}, case(24, "up"), case(24, "down")], "no count"),
])
def test_missing_short_or_garbled_results_fail(results, message):
    with pytest.raises(ramp.RampError, match=message):
        ramp.figures(results, cycles=100)


def start(ratio, locking=700, opened=760, lock=800, **changes):
    """A cold start held still, as ramp_tb.run_locking gives it."""
    return {"kind": "locking", "ratio": ratio, "temperature_c": 27.0, "locked": True, "reason": None,
            "period_s": 40e-9, "locking_cycle": locking, "bypass_open_cycle": opened, "lock_cycle": lock,
            "band_at_lock": 2, "vc_at_lock": 0.6, "vx_at_lock": 0.5, "ir_at_lock": 45e-6,
            "hold_cycles": ramp.HOLD_CYCLES, "unlocked": 0, "band_changes": 0, "bypass_cycles": 0, "vc_end": 0.6,
            "ir_end": 45e-6, "cpu_s": 0.5, "trace": []} | changes


@pytest.mark.parametrize("first, second", [((700, 760, 800), (650, 700, 900)), ((650, 700, 900), (700, 760, 800))])
def test_locking_time_runs_from_locking_to_lock_at_each_ratio(first, second):
    values, failures = ramp.locking_figures([start(12, *first), start(24, *second, unlocked=3, band_changes=1)])
    assert failures == []
    assert values["locking_to_lock_us_n12"] == pytest.approx((first[2] - first[0]) * 0.04)
    assert values["locking_to_lock_us_n24"] == pytest.approx((second[2] - second[0]) * 0.04)
    assert values["locking_to_bypass_open_us_n12"] == pytest.approx((first[1] - first[0]) * 0.04)
    assert values["cold_start_locking_cycles_n24"] == second[0] and values["cold_start_lock_cycles_n24"] == second[2]
    assert values["locking_hold_unlocked_n24"] == 3 and values["locking_hold_band_changes_n24"] == 1
    assert values["locking_hold_unlocked_n12"] == 0


def test_a_cold_start_without_lock_or_with_the_bypass_still_on_gives_its_reason_and_no_figure():
    never = {"kind": "locking", "ratio": 12, "locked": False, "reason": "no lock within 4096 reference cycles"}
    values, failures = ramp.locking_figures([never, start(24, opened=None)])
    assert failures == ["no lock within 4096 reference cycles",
                        "the cold start at N = 24 locked with I_R's filter still bypassed"]
    assert values == {}


@pytest.mark.parametrize("results, message", [
    ([start(12)], "no result"),
    ([start(12), start(12), start(24)], "twice"),
    ([start(12), start(24, locking=810)], "out of order"),
    ([start(12), start(24, opened=820)], "out of order"),
    ([start(12), start(24, hold_cycles=20)], "held 20"),
    ([start(12), start(24, unlocked=None)], "no count of unlocked"),
    ([start(12), start(24, lock_cycle="800")], "no count of lock_cycle"),
    ([start(12), start(24, period_s=None)], "no reference period"),
])
def test_missing_or_garbled_cold_starts_fail(results, message):
    with pytest.raises(ramp.RampError, match=message):
        ramp.locking_figures(results)


def test_empty_ramp_fails():
    with pytest.raises(ramp.RampError):
        ramp.tally([], [])


class Setting:
    def __init__(self, folder):
        self.folder = folder
        self.printed = []

    def figure(self, name, value):
        self.printed.append((name, value))


def test_missing_parameter_file_fails(tmp_path, capsys):
    setting = Setting(tmp_path)
    assert ramp.report(setting, tmp_path / "none.json") == 1
    assert "cannot read" in capsys.readouterr().err
    assert setting.printed == []


def test_short_ramp_around_the_rtl_holds_lock(tmp_path):
    """The ideal loop at N = 24, both directions, with 2 us ramps: cold start through the controller's own band
    search to LOCKED, then no cycle out of lock and no band change."""
    path = tmp_path / "ideal.json"
    params.save(params.ideal(), path)
    results, cpu, cycles = ramp.simulate(path, tmp_path / "run", ratios=(24,), seconds=2e-6)
    assert cycles == 50 and cpu > 0
    values, failures = ramp.figures(results, ratios=(24,), cycles=cycles)
    assert failures == []
    assert values["ramp_unlocked_n24"] == 0 and values["ramp_band_changes_n24"] == 0
    for result in results:
        assert result["band_at_lock"] == 0
        assert result["vc_at_lock"] == pytest.approx(0.3 + 300e6 / 0.9e9, abs=0.01)


def test_cold_start_held_still_through_the_rtl_times_its_lock(tmp_path):
    """The ideal loop at N = 24 and 27 C: the search, LOCKING, the bypass of I_R's filter opening once 16 cycles
    with near high have passed the synchroniser, and lock 64 such cycles in; then 500 cycles in lock with the
    filter in place."""
    path = tmp_path / "ideal.json"
    params.save(params.ideal(), path)
    results, _, _ = ramp.simulate(path, tmp_path / "run", ratios=(), locking=(24,))
    values, failures = ramp.locking_figures(results, ratios=(24,))
    assert failures == []
    result = results[0]
    assert result["band_at_lock"] == 0
    assert result["bypass_open_cycle"] - result["locking_cycle"] >= 2 + 16
    assert result["lock_cycle"] - result["bypass_open_cycle"] >= 64 - 16
    assert 66 * 0.04 <= values["locking_to_lock_us_n24"] < 10
    assert values["locking_hold_unlocked_n24"] == 0 and values["locking_hold_band_changes_n24"] == 0
    assert values["locking_hold_bypass_cycles_n24"] == 0
    states = {point["state"]: point["ir_fast"] for point in result["trace"]}
    assert states["CAL_SETTLE"] == 1 and states["LOCKED"] == 0


def test_cold_start_that_cannot_calibrate_counts_every_ramp_cycle(tmp_path):
    """A ring too flat for 600 MHz in any band: the band search fails, no lock comes, and the whole ramp counts as
    out of lock."""
    path = tmp_path / "flat.json"
    params.save(params.ideal(kvco=0.05e9), path)
    results, _, cycles = ramp.simulate(path, tmp_path / "run", ratios=(24,), seconds=1e-6, lock_limit=900)
    assert [result["locked"] for result in results] == [False, False]
    assert "cal_fail" in results[0]["reason"] and "CAL_FAIL" in results[0]["reason"]
    values, failures = ramp.figures(results, ratios=(24,), cycles=cycles)
    assert failures == []
    assert values["ramp_unlocked_n24"] == 2 * cycles == 50


def test_ring_that_slows_fast_when_hot_loses_lock_and_is_counted(tmp_path):
    """The ideal ring at half speed at 125 C and as fast as at 27 C below that, through a 20 us ramp at N = 24:
    far too fast a drift to follow, so lock is lost once the ramp passes 27 C (203 of the 500 cycles) and not
    regained. Every cycle out of lock is counted, and the events recorded show near low and no LOCKED state."""
    data = params.ideal()
    for entry in data["tuning"]["bands"].values():
        line = entry["frequency_hz"][1]
        entry["frequency_hz"] = [line, line, [0.5 * value for value in line]]
    path = tmp_path / "slow_hot.json"
    params.save(data, path)
    results, _, cycles = ramp.simulate(path, tmp_path / "run", ratios=(24,), seconds=20e-6, directions=("up",))
    result = results[0]
    assert result["locked"] and result["cycles"] == cycles == 500 and result["band_at_lock"] == 0
    assert 100 < result["unlocked"] <= 500 - 203 and result["band_changes"] == 0
    out = [event for event in result["events"] if not event["locked"]]
    assert len(out) == min(result["unlocked"], 200)
    assert out[0]["temperature_c"] > 27.0 and out[0]["near"] == 0
    assert all(event["state"] != "LOCKED" for event in out)
