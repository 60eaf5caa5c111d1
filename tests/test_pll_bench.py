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


def busy_ngspice(folder):
    """A stand-in for ngspice on PATH that spins for the seconds its deck names and writes its log."""
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text(f"""#!{sys.executable}
import sys, time
deck, log = sys.argv[2], sys.argv[4]
seconds = float(open(deck).read().split()[1])
end = time.process_time() + seconds
while time.process_time() < end:
    pass
open(log, "w").write("done\\n")
""")
    script.chmod(0o755)
    return f"{script.parent}{os.pathsep}{os.environ['PATH']}"


def test_each_run_is_charged_its_own_cpu(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", busy_ngspice(tmp_path))
    before = pll_bench.ngspice_cpu()
    background = pll_bench.Background(Folder(tmp_path), "long", "* 0.6\n")
    _, short = pll_bench.timed_ngspice(Folder(tmp_path), "short", "* 0.15\n")
    _, long = background.finish()
    # the short run ended while the long one ran beside it, and is charged only its own 0.15 s
    assert 0.1 < short < 0.35
    assert 0.5 < long < 0.9
    assert pll_bench.ngspice_cpu() - before == pytest.approx(short + long)


def test_a_stopped_background_run_is_reaped(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", busy_ngspice(tmp_path))
    background = pll_bench.Background(Folder(tmp_path), "long", "* 30\n")
    background.stop()
    assert background.process.returncode not in (None, 0)


def test_the_script_is_the_module_its_helpers_import():
    # model_bench and step_model charge their runs to the script's own CPU ledger
    code = (f"import runpy, sys\nsys.path.insert(0, {str(BENCH)!r})\nsys.argv = ['pll_bench.py']\n"
            f"try:\n    found = runpy.run_path({str(BENCH / 'pll_bench.py')!r}, run_name='__main__')\n"
            "except SystemExit:\n    pass\n"
            "import model_bench\n"
            "print(model_bench.pll_bench.__name__)\n")
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=BENCH.parent)
    # a second import of the file would be named pll_bench
    assert done.stdout.split() == ["__main__"], done.stderr
