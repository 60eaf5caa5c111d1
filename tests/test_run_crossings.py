import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench" / "crossings"))
import run_crossings  # noqa: E402

# stands in for signoff sim: writes a deck log with two figures, or fails for bench "broken"
FAKE_SIGNOFF = """#!/usr/bin/env python3
import sys
from pathlib import Path
bench, corner, out = sys.argv[3], sys.argv[5], Path(sys.argv[7])
if bench == "broken":
    sys.exit(1)
run = out / "spec" / bench / corner
run.mkdir(parents=True)
(run / "run.log").write_text("gain = 1.25\\nreset_up_ps = 4.0e2 from= 1e-9\\n")
print(f"row range_low, met on the schematic: 1 MHz (at most 300) at {corner}")
"""


def make_log(folder, bench, corner, text, name="run.log"):
    run = folder / f"{bench}_{corner}" / "spec" / bench / corner
    run.mkdir(parents=True)
    (run / name).write_text(text)


def test_figures_from_meas_and_echo_lines():
    text = ("iu_0               =   4.60890e-10 from=  4.00000e-08 to=  8.00000e-08\n"
            "gain = 1.1406\n"
            "f_b0_bottom = 152.1\n"
            "updn_m200_ps        =  -2.25200e+02\n")
    figures = run_crossings.read_figures(text)
    assert figures == {"iu_0": 4.6089e-10, "gain": 1.1406, "f_b0_bottom": 152.1, "updn_m200_ps": -225.2}


def test_last_value_under_a_name_is_kept():
    assert run_crossings.read_figures("count = 12\ncount = 13\n") == {"count": 13.0}
    assert run_crossings.read_figures("count = 13\ncount = 12\n") == {"count": 12.0}


def test_garbled_lines_give_no_figure():
    text = "gain = nan\nError: no such vector gain\ncount = \n= 4\ngain =1.2.3x\n"
    assert run_crossings.read_figures(text) == {}


def test_command_bench_log_is_found(tmp_path):
    make_log(tmp_path, "vco", "ss_cold", "low_mhz = 152.1\n", name="command.log")
    log = run_crossings.run_log(tmp_path / "vco_ss_cold", "vco", "ss_cold")
    assert run_crossings.read_figures(log.read_text()) == {"low_mhz": 152.1}


def test_missing_log_fails(tmp_path):
    with pytest.raises(run_crossings.CrossingError):
        run_crossings.run_log(tmp_path / "pfd_ss_cold", "pfd", "ss_cold")
    assert run_crossings.main(["--out", str(tmp_path), "--bench", "pfd", "--corner", "ss_cold", "--collect"]) == 1
    assert "| pfd | gain | near 1 | failed |" in (tmp_path / "table.md").read_text()


def test_runs_fill_the_table_and_a_failed_run_fails(tmp_path):
    signoff = tmp_path / "signoff"
    signoff.write_text(FAKE_SIGNOFF)
    signoff.chmod(0o755)
    out = tmp_path / "out"
    assert run_crossings.main(["--out", str(out), "--bench", "pfd", "--corner", "ss_cold", "--corner", "ff_wcs",
                               "--signoff", str(signoff), "--parallel", "2"]) == 0
    table = (out / "table.md").read_text()
    assert "| pfd | gain | near 1 | 1.25 | 1.25 |" in table
    assert "| pfd | reset_up_ps | ≥ 150, under 1000 | 400 | 400 |" in table
    assert "- row range_low, met on the schematic: 1 MHz (at most 300) at ff_wcs" in table

    assert run_crossings.main(["--out", str(out), "--bench", "broken", "--corner", "ss_cold",
                               "--signoff", str(signoff)]) == 1
    assert "| broken | CPU s | | failed, " in (out / "table.md").read_text()
