"""The bench script's own failures: missing inputs and a simulation that fails."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "bench"
sys.path.insert(0, str(BENCH))
import pll_bench  # noqa: E402


def run(arguments, environment):
    clean = {key: value for key, value in os.environ.items() if not key.startswith(("SIGNOFF_", "PLL_"))}
    return subprocess.run([sys.executable, str(BENCH / "pll_bench.py"), *arguments], env=clean | environment,
                          capture_output=True, text=True)


def test_without_signoff_it_fails_in_one_line():
    done = run(["vco"], {})
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1
    assert "SIGNOFF_HEADER" in done.stderr


def test_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    done = run(["vco"], {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "none.spice"),
                         "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2"})
    assert done.returncode != 0 and "none.spice" in done.stderr


def test_garbled_supply_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    done = run(["vco"], {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header),
                         "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2V"})
    assert done.returncode != 0 and "SIGNOFF_VDD" in done.stderr


def test_ratio_outside_the_range_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    done = run(["loop", "25"], {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header),
                                "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2"})
    assert done.returncode != 0 and "12 to 24" in done.stderr


class Folder:
    def __init__(self, folder):
        self.folder = folder


def test_failed_simulation_raises(tmp_path):
    deck = "* broken\nv1 a 0 1\nx1 a 0 no_such_cell\n.tran 1n 10n\n.end\n"
    with pytest.raises(pll_bench.BenchError):
        pll_bench.ngspice(Folder(tmp_path), "broken", deck)


def test_clean_simulation_passes(tmp_path):
    deck = "* fine\nv1 a 0 1\nr1 a 0 1k\n.tran 1n 10n\n.control\nrun\n.endc\n.end\n"
    assert "fine" in pll_bench.ngspice(Folder(tmp_path), "fine", deck).lower()
