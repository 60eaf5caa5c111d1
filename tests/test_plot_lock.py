"""Reading a loop bench's runs for the lock plot."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import plot_lock  # noqa: E402
import pllmeas  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_cycles_keep_times_and_offsets_apart():
    times, offsets = plot_lock.read_cycles(CASES / "lock_cycles_good.dat")
    assert times == pytest.approx([50e-9, 90e-9, 130e-9])
    # fb early by 2 ns at the first edge, late by 35 ps at the last
    assert offsets == pytest.approx([-2e-9, -1.25e-9, 35e-12])


@pytest.mark.parametrize("case", ["lock_cycles_garbled.dat", "lock_cycles_short_row.dat", "lock_cycles_backwards.dat",
                                  "lock_cycles_empty.dat", "no_such_file.dat"])
def test_bad_cycles_fail(case):
    with pytest.raises(pllmeas.MeasureError):
        plot_lock.read_cycles(CASES / case)


def loop_folder(tmp_path, *runs, bench="loop_n24"):
    folder = tmp_path / bench / "tt"
    folder.mkdir(parents=True)
    for run in runs:
        shutil.copy(CASES / "lock_settling.dat", folder / f"{run}.dat")
        shutil.copy(CASES / "lock_cycles_good.dat", folder / f"{run}_cycles.dat")
    return folder


def test_run_reads_vc_not_vx(tmp_path):
    time, vc, times, _ = plot_lock.read_run(loop_folder(tmp_path, "settling"), "settling")
    assert vc == pytest.approx([0.640, 0.642, 0.644])
    assert time[-1] == pytest.approx(100e-9)
    assert np.size(times) == 3


def test_plot_needs_both_runs(tmp_path, capsys):
    folder = loop_folder(tmp_path, "settling")
    assert plot_lock.main([str(folder), str(tmp_path / "lock.png"), "--commit", "abc1234"]) == 1
    assert "transistor" in capsys.readouterr().err
    assert not (tmp_path / "lock.png").exists()


def test_plot_needs_a_commit(tmp_path):
    folder = loop_folder(tmp_path, "settling", "transistor")
    assert plot_lock.main([str(folder), str(tmp_path / "lock.png"), "--commit", " "]) == 1


def test_plot_written(tmp_path):
    folder = loop_folder(tmp_path, "settling", "transistor")
    assert plot_lock.main([str(folder), str(tmp_path / "lock.png"), "--commit", "abc1234"]) == 0
    assert (tmp_path / "lock.png").stat().st_size > 1000


def test_run_named_from_its_folder(tmp_path):
    assert plot_lock.run_name(tmp_path / "spec/loop_n12/ss") == ("loop_n12", 12, "ss")


def test_a_folder_of_another_bench_fails(tmp_path):
    folder = loop_folder(tmp_path, "settling", "transistor", bench="lock_n24")
    assert plot_lock.main([str(folder), str(tmp_path / "lock.png"), "--commit", "abc1234"]) == 1
