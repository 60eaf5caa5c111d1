"""The logic bench's reading of Verilator, Yosys, Icarus and cocotb case output, and its failures.

The clean cases and logic_verilator_two.txt are the tools' own output, kept from runs on this machine; the others
were written by hand from them. The logic_cases_* files were written by hand in the form logic_tb.py writes.
"""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "bench"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(BENCH))
import logic_bench  # noqa: E402
from logic_bench import BenchError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# Verilator
def test_clean_lint_has_no_warning():
    assert logic_bench.verilator_warnings(case("logic_verilator_clean.txt")) == 0


def test_each_warning_counts_once():
    assert logic_bench.verilator_warnings(case("logic_verilator_two.txt")) == 2


@pytest.mark.parametrize("name", ["logic_verilator_error.txt", "logic_verilator_cut.txt",
                                  "logic_verilator_garbled.txt"])
def test_error_cut_or_garbled_lint_fails(name):
    with pytest.raises(BenchError):
        logic_bench.verilator_warnings(case(name))


def test_empty_lint_report_fails():
    with pytest.raises(BenchError):
        logic_bench.verilator_warnings("")


# Yosys
def test_controller_synthesises_without_latch():
    assert logic_bench.yosys_latches(case("logic_yosys_stat_clean.json")) == 0


def test_latches_of_both_polarities_count():
    assert logic_bench.yosys_latches(case("logic_yosys_stat_latches.json")) == 3


@pytest.mark.parametrize("name", ["logic_yosys_stat_cut.json", "logic_yosys_stat_no_design.json"])
def test_cut_or_incomplete_statistics_fail(name):
    with pytest.raises(BenchError):
        logic_bench.yosys_latches(case(name))


def test_statistics_that_do_not_add_up_fail():
    text = case("logic_yosys_stat_latches.json").replace('"num_cells":         12,\n         "num_cells_by_type"',
                                                          '"num_cells":         13,\n         "num_cells_by_type"')
    with pytest.raises(BenchError):
        logic_bench.yosys_latches(text)


def test_no_loop():
    assert logic_bench.yosys_loops(case("logic_yosys_scc_none.txt")) == 0


def test_two_loops():
    assert logic_bench.yosys_loops(case("logic_yosys_scc_two.txt")) == 2


@pytest.mark.parametrize("name", ["logic_yosys_scc_disagree.txt", "logic_yosys_scc_cut.txt"])
def test_inconsistent_or_cut_loop_report_fails(name):
    with pytest.raises(BenchError):
        logic_bench.yosys_loops(case(name))


def test_empty_loop_report_fails():
    with pytest.raises(BenchError):
        logic_bench.yosys_loops("")


# Icarus
def test_clean_reset():
    assert logic_bench.reset_figures(case("logic_reset_clean.txt")) == {"unknown_outputs": 0, "off_state_errors": 0}


def test_reset_with_unknowns_and_notes():
    assert logic_bench.reset_figures(case("logic_reset_unknown.txt")) == {"unknown_outputs": 3, "off_state_errors": 2}


@pytest.mark.parametrize("name", ["logic_reset_missing.txt", "logic_reset_twice.txt", "logic_reset_garbled.txt",
                                  "logic_reset_not_a_number.txt"])
def test_missing_repeated_or_garbled_reset_output_fails(name):
    with pytest.raises(BenchError):
        logic_bench.reset_figures(case(name))


def test_missing_reset_test_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "RESET_TEST", tmp_path / "none.sv")
    with pytest.raises(BenchError):
        logic_bench.reset_test(tmp_path)


def test_missing_top_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "RTL", tmp_path)
    with pytest.raises(BenchError):
        logic_bench.sources()


# The whole script, with stand-in tools that print the cases
def fake_tools(folder, verilator_case="logic_verilator_two.txt", reset_case="logic_reset_clean.txt",
               verilator_status=0, compile_remark="", cases="logic_cases_pass.json"):
    """Stand-ins for the four tools. vvp under cocotb (LOGIC_RESULTS set) leaves the case results and a results
    file of one passing test, and prints the reset test otherwise."""
    folder.mkdir()
    cases = str(CASES / cases) if cases else ""
    scripts = {
        "verilator": f"sys.stdout.write(open({str(CASES / verilator_case)!r}).read())\nsys.exit({verilator_status})",
        "yosys": "import re\n"
                 "script = sys.argv[sys.argv.index('-p') + 1]\n"
                 "stat, loops = re.findall(r'tee -q -o (\\S+)', script)\n"
                 f"open(stat, 'w').write(open({str(CASES / 'logic_yosys_stat_latches.json')!r}).read())\n"
                 f"open(loops, 'w').write(open({str(CASES / 'logic_yosys_scc_two.txt')!r}).read())",
        "iverilog": f"print({compile_remark!r}, end='')",
        "vvp": "import os, shutil\n"
               "if 'LOGIC_RESULTS' in os.environ:\n"
               f"    if {cases!r}:\n"
               f"        shutil.copy({cases!r}, os.environ['LOGIC_RESULTS'])\n"
               "    open(os.environ['COCOTB_RESULTS_FILE'], 'w').write("
               "'<testsuites><testsuite tests=\"1\" failures=\"0\" errors=\"0\"/></testsuites>')\n"
               "else:\n"
               f"    sys.stdout.write(open({str(CASES / reset_case)!r}).read())",
    }
    for name, body in scripts.items():
        path = folder / name
        path.write_text(f"#!{sys.executable}\nimport sys\n{body}\n")
        path.chmod(0o755)
    return folder


def run_bench(path, out):
    clean = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, str(BENCH / "logic_bench.py")], capture_output=True, text=True,
                          env=clean | {"PATH": str(path), "SIGNOFF_DIR": str(out)})


def figures(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines() if not line.startswith("note: "))


def test_bench_prints_its_figures(tmp_path):
    done = run_bench(fake_tools(tmp_path / "bin"), tmp_path / "out")
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)
    assert (printed["unknown_outputs"], printed["lint_warnings"], printed["latches"]) == ("0", "2", "5")
    assert (printed["failures"], printed["lock_time_n12_us"], printed["lock_time_n24_us"]) == ("0", "4.04", "4.44")
    assert float(printed["cpu_s"]) >= float(printed["cpu_cases_s"]) >= 0


def test_bench_counts_failed_checks_and_a_missing_case(tmp_path):
    done = run_bench(fake_tools(tmp_path / "bin", cases="logic_cases_misses.json"), tmp_path / "out")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["failures"] == "3"
    assert "note: case registers: MISS gave no result" in done.stdout
    assert "note: case override: MISS override: the settle lasts 32 cycles (400 cycles)" in done.stdout


def test_bench_fails_when_the_cases_leave_no_results(tmp_path):
    done = run_bench(fake_tools(tmp_path / "bin", cases=""), tmp_path / "out")
    assert done.returncode != 0 and "failures" not in done.stdout and "logic_results.json" in done.stderr


def test_bench_fails_when_the_pll_is_not_off(tmp_path):
    done = run_bench(fake_tools(tmp_path / "bin", reset_case="logic_reset_unknown.txt"), tmp_path / "out")
    assert done.returncode != 0
    assert figures(done.stdout)["unknown_outputs"] == "3"


def test_bench_fails_without_tools(tmp_path):
    (tmp_path / "empty").mkdir()
    done = run_bench(tmp_path / "empty", tmp_path / "out")
    assert done.returncode != 0 and done.stdout == "" and "not installed" in done.stderr


def test_bench_fails_when_a_tool_fails(tmp_path):
    done = run_bench(fake_tools(tmp_path / "bin", verilator_case="logic_verilator_error.txt", verilator_status=1),
                     tmp_path / "out")
    assert done.returncode != 0 and done.stdout == ""


def test_bench_fails_on_a_garbled_report(tmp_path):
    done = run_bench(fake_tools(tmp_path / "bin", verilator_case="logic_verilator_garbled.txt"), tmp_path / "out")
    assert done.returncode != 0 and done.stdout == ""


def test_bench_fails_when_icarus_remarks(tmp_path):
    remark = "rtl/pll_regs.sv:123: sorry: constant selects in always_* processes are not fully supported.\n"
    done = run_bench(fake_tools(tmp_path / "bin", compile_remark=remark), tmp_path / "out")
    assert done.returncode != 0 and done.stdout == "" and "remarks" in done.stderr


# The cocotb cases' results

def results(name):
    return json.loads(case(name))


def test_passing_cases_give_no_failure_and_the_lock_times():
    failures, values, lines = logic_bench.case_figures(results("logic_cases_pass.json"))
    assert failures == 0
    assert values == {"lock_time_n12_us": 4.04, "lock_time_n13_us": 4.08, "lock_time_n23_us": 3.64,
                      "lock_time_n24_us": 4.44}
    assert len(lines) == len(logic_bench.CASES) and all(line.startswith("note: case ") for line in lines)


def test_each_failed_check_and_missing_case_counts_once():
    failures, _, lines = logic_bench.case_figures(results("logic_cases_misses.json"))
    assert failures == 3
    assert sum("MISS" in line for line in lines) == 3


def test_a_missing_lock_time_counts():
    failures, values, _ = logic_bench.case_figures(results("logic_cases_no_lock_time.json"))
    assert failures == 1 and "lock_time_n13_us" not in values


def test_no_results_at_all_count_every_case():
    failures, _, _ = logic_bench.case_figures([])
    assert failures == len(logic_bench.CASES)


@pytest.mark.parametrize("name", ["logic_cases_garbled.json", "logic_cases_twice.json"])
def test_garbled_or_repeated_results_fail(name):
    with pytest.raises(BenchError):
        logic_bench.case_figures(results(name))


@pytest.mark.parametrize("change", [
    lambda cases: cases[0].update(checks=[]),
    lambda cases: cases[0]["figures"].update(lock_time_n12_us="4.0"),
    lambda cases: cases[0].update(name="nothing_asked"),
    lambda cases: cases.append("cold_starts"),
])
def test_a_case_of_the_wrong_form_fails(change):
    cases = results("logic_cases_pass.json")
    change(cases)
    with pytest.raises(BenchError):
        logic_bench.case_figures(cases)


def test_results_that_are_not_a_list_fail():
    with pytest.raises(BenchError):
        logic_bench.case_figures({"cold_starts": []})


def test_first_parameter_file_that_exists_is_used(tmp_path):
    first, second = tmp_path / "first.json", tmp_path / "second.json"
    second.write_text("{}")
    assert logic_bench.parameter_file((first, second)) == second
    first.write_text("{}")
    assert logic_bench.parameter_file((first, second)) == first


def test_no_parameter_file_fails(tmp_path):
    with pytest.raises(BenchError):
        logic_bench.parameter_file((tmp_path / "none.json",))
