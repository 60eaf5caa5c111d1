#!/usr/bin/env python3
"""Controller checks: lint, synthesis, the reset test and the cocotb cases around the loop model."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
RTL = ROOT / "rtl"
RESET_TEST = ROOT / "tests/logic/pll_ctrl_reset_tb.sv"
# The loop model's parameters: the committed characterisation at tt, else the model bench's own latest run
PARAMETERS = (ROOT / "tests/cases/model_parameters_tt.json", ROOT / "build/signoff/pll.sim.model/model_parameters.json")
CASES = ("cold_starts", "ratio_change", "cal_fail", "ref_lost_locked", "ref_lost_in_phase", "ref_lost_cal",
         "lock_loss", "bist", "bist_divider", "bist_no_lock", "bist_cold", "bist_cal_fail", "registers", "override")
LOCK_TIME_RATIOS = (12, 13, 23, 24)
SEED = 20261
TOP = "pll_ctrl"
TOOLS = ("verilator", "yosys", "iverilog", "vvp")
TOOL_SECONDS = 300

VERILATOR_WARNING = re.compile(r"^%Warning-[A-Z0-9_]+: ")
VERILATOR_REPORT = "- V e r i l a t i o n   R e p o r t:"
SCC_PASS = re.compile(r"^\d+\. Executing SCC pass")
SCC_MODULE = re.compile(r"^Found (\d+) SCCs in module \S+\.$")
SCC_TOTAL = re.compile(r"^Found (\d+) SCCs\.$")
RESET_FIGURE = re.compile(r"^(unknown_outputs|off_state_errors) = (\d+)$")
RESET_NOTE = "reset test: "


class BenchError(Exception):
    pass


def verilator_warnings(text):
    """Warnings in a Verilator lint report; an error, a stray line or a report cut short raises."""
    warnings = 0
    reports = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line[0].isspace():
            continue
        if VERILATOR_WARNING.match(line):
            warnings += 1
        elif line.startswith("%Error"):
            raise BenchError(f"Verilator reports an error: {line}")
        elif line.startswith(VERILATOR_REPORT):
            reports += 1
        elif not line.startswith("- Verilator: "):
            raise BenchError(f"line {number} of the Verilator report is not understood: {line!r}")
    if reports != 1:
        raise BenchError(f"the Verilator report has {reports} summary lines, not one, so it did not finish")
    return warnings


def yosys_latches(text):
    """Latch cells of any kind in the whole design, from the JSON that Yosys's stat -json writes."""
    try:
        design = json.loads(text)["design"]
        cells = design["num_cells_by_type"]
        total = design["num_cells"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise BenchError(f"the Yosys statistics are not understood ({error})") from None
    if not isinstance(cells, dict) or not all(isinstance(number, int) for number in cells.values()):
        raise BenchError("the Yosys cell counts are not a table of integers")
    if not isinstance(total, int) or total <= 0 or sum(cells.values()) != total:
        raise BenchError(f"the Yosys cell counts do not add up to its {total} cells")
    if not any("dff" in kind.lower() for kind in cells):
        raise BenchError("the synthesised controller holds no flip-flop, so synthesis went wrong")
    return sum(number for kind, number in cells.items() if "dlatch" in kind.lower())


def yosys_loops(text):
    """Combinational loops that Yosys's scc pass found; its total must agree with the loops it listed."""
    listed = 0
    per_module = 0
    totals = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or SCC_PASS.match(line):
            continue
        if line.startswith("Found an SCC: "):
            listed += 1
        elif match := SCC_MODULE.match(line):
            per_module += int(match[1])
        elif match := SCC_TOTAL.match(line):
            totals.append(int(match[1]))
        else:
            raise BenchError(f"line {number} of the Yosys loop report is not understood: {line!r}")
    if len(totals) != 1:
        raise BenchError(f"the Yosys loop report has {len(totals)} totals, not one")
    if totals[0] != listed or totals[0] != per_module:
        raise BenchError(f"the Yosys loop report's total of {totals[0]} disagrees with the {listed} loops it lists")
    return totals[0]


def reset_figures(text):
    """unknown_outputs and off_state_errors from the reset test, each printed exactly once."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = RESET_FIGURE.match(line.strip())
        if match:
            if match[1] in figures:
                raise BenchError(f"the reset test printed {match[1]} twice")
            figures[match[1]] = int(match[2])
        elif line.strip() and not line.startswith(RESET_NOTE):
            raise BenchError(f"line {number} of the reset test's output is not understood: {line!r}")
    missing = [name for name in ("unknown_outputs", "off_state_errors") if name not in figures]
    if missing:
        raise BenchError(f"the reset test did not print {', '.join(missing)}")
    return figures


def run(command, folder, log):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TOOL_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} took over {TOOL_SECONDS} s") from None
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}; see {folder / log}")
    return done.stdout + done.stderr


def sources():
    files = sorted(RTL.glob("*.sv"))
    if not any(path.stem == TOP for path in files):
        raise BenchError(f"{RTL / TOP}.sv does not exist")
    return [str(path) for path in files]


def lint(folder):
    configs = [str(path) for path in sorted(RTL.glob("*.vlt"))]
    text = run(["verilator", "--lint-only", "-Wall", "-Wno-fatal", "--top-module", TOP, *configs, *sources()],
               folder, "lint.log")
    return verilator_warnings(text)


def synthesis(folder):
    """Latch cells plus combinational loops, because read_slang turns an always_comb that misses an assignment
    into a loop through a multiplexer, not into a latch cell."""
    stat = folder / "stat.json"
    loops = folder / "loops.txt"
    for path in (stat, loops):
        path.unlink(missing_ok=True)
    script = (f"read_slang {' '.join(sources())} --top {TOP}; synth -top {TOP} -flatten; "
              f"tee -q -o {stat} stat -json; tee -q -o {loops} scc")
    run(["yosys", "-q", "-p", script], folder, "synthesis.log")
    for path in (stat, loops):
        if not path.is_file():
            raise BenchError(f"Yosys did not write {path}")
    return yosys_latches(stat.read_text()) + yosys_loops(loops.read_text())


def reset_test(folder):
    if not RESET_TEST.is_file():
        raise BenchError(f"{RESET_TEST} does not exist")
    compiled = run(["iverilog", "-g2012", "-Wall", "-o", "reset.vvp", str(RESET_TEST), *sources()], folder,
                   "reset_compile.log")
    # Icarus says "sorry" where it simulates a construct only in part, so any remark fails the test
    if compiled.strip():
        raise BenchError(f"iverilog printed remarks; see {folder / 'reset_compile.log'}")
    return reset_figures(run(["vvp", "-n", "reset.vvp"], folder, "reset.log"))


def parameter_file(candidates=PARAMETERS):
    for path in candidates:
        if path.is_file():
            return path
    raise BenchError(f"no loop model parameters: none of {', '.join(str(path) for path in candidates)} exists")


def case_figures(results, names=CASES, ratios=LOCK_TIME_RATIOS):
    """failures (failed checks, a case that gave no result counting one), the lock times, and a line for each
    check. A result that is not of the testbench's form raises."""
    if not isinstance(results, list):
        raise BenchError("the case results are not a list")
    found = {}
    for result in results:
        if not isinstance(result, dict) or not isinstance(result.get("name"), str):
            raise BenchError(f"a case result has no name: {result!r:.80}")
        if result["name"] in found:
            raise BenchError(f"case {result['name']} appears twice in the results")
        found[result["name"]] = result
    unknown = set(found) - set(names)
    if unknown:
        raise BenchError(f"the results hold cases that were not asked for: {', '.join(sorted(unknown))}")
    failures, lines, figures = 0, [], {}
    for name in names:
        result = found.get(name)
        if result is None:
            failures += 1
            lines.append(f"note: case {name}: MISS gave no result")
            continue
        checks = result.get("checks")
        if not isinstance(checks, list) or not checks:
            raise BenchError(f"case {name} made no check")
        for check in checks:
            if (not isinstance(check, dict) or not isinstance(check.get("what"), str)
                    or not isinstance(check.get("passed"), bool)):
                raise BenchError(f"case {name} has a check of the wrong form: {check!r:.80}")
            detail = f" ({check['detail']})" if check.get("detail") else ""
            lines.append(f"note: case {name}: {'pass' if check['passed'] else 'MISS'} {check['what']}{detail}")
            failures += not check["passed"]
        for text in result.get("notes", []):
            lines.append(f"note: case {name}: {text}")
        for key, value in (result.get("figures") or {}).items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BenchError(f"case {name} gave {key} = {value!r}, not a number")
            figures[key] = value
    for ratio in ratios:
        key = f"lock_time_n{ratio}_us"
        if key not in figures and "cold_starts" in found:
            failures += 1
            lines.append(f"note: case cold_starts: MISS no lock time at N = {ratio}")
    return failures, figures, lines


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cocotb_cases(folder, parameters, names=CASES, seed=SEED):
    """The cases in one Icarus session under cocotb; returns their results."""
    try:
        from cocotb_tools.runner import get_runner, get_results
        import ramp
    except ImportError as error:
        raise BenchError(f"the cocotb bench cannot start ({error})") from None
    folder = folder / "cocotb"
    folder.mkdir(parents=True, exist_ok=True)
    results_file = folder / "logic_results.json"
    results_file.unlink(missing_ok=True)
    wrapper = folder / f"{ramp.TOP}.sv"
    wrapper.write_text(ramp.WRAPPER)
    runner = get_runner("icarus")
    try:
        runner.build(sources=[*sorted(RTL.glob("*.sv")), wrapper], hdl_toplevel=ramp.TOP,
                     build_dir=folder / "sim_build", timescale=("1ns", "1ps"), always=True,
                     log_file=folder / "build.log")
        xml = runner.test(test_module="logic_tb", hdl_toplevel=ramp.TOP, build_dir=folder / "sim_build",
                          test_dir=folder, seed=seed, results_xml=str(folder / "results.xml"),
                          log_file=folder / "cases.log",
                          extra_env={"LOGIC_PARAMETERS": str(parameters), "LOGIC_CASES": json.dumps(list(names)),
                                     "LOGIC_RESULTS": str(results_file), "LOGIC_SEED": str(seed)})
        tests, failed = get_results(Path(xml))
    except (SystemExit, RuntimeError, OSError) as error:
        raise BenchError(f"the cocotb run failed ({error}); see {folder / 'build.log'} and "
                         f"{folder / 'cases.log'}") from None
    if tests != 1 or failed:
        raise BenchError(f"the cocotb test stopped; see {folder / 'cases.log'}")
    try:
        return json.loads(results_file.read_text())
    except (OSError, json.JSONDecodeError):
        raise BenchError(f"the testbench left no readable {results_file.name}; see {folder / 'cases.log'}") from None


def main():
    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise BenchError(f"{', '.join(missing)} not installed")
        folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
        folder.mkdir(parents=True, exist_ok=True)
        parameters = parameter_file()

        warnings = lint(folder)
        latches = synthesis(folder)
        figures = reset_test(folder)
        before = children_cpu()
        failures, case_values, lines = case_figures(cocotb_cases(folder, parameters))
        cases_cpu = children_cpu() - before
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    print(f"note: the cases run pll_ctrl in Icarus with the loop model from {parameters.relative_to(ROOT)}")
    print("\n".join(lines))
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    print(f"lint_warnings = {warnings}")
    print(f"latches = {latches}")
    for name, value in case_values.items():
        print(f"{name} = {value:.4g}")
    print(f"failures = {failures}")
    print(f"cpu_cases_s = {cases_cpu:.2f}")
    print(f"cpu_s = {children_cpu():.2f}")
    if figures["off_state_errors"]:
        print(f"logic_bench: the PLL is not off after reset ({figures['off_state_errors']} failed checks); "
              f"see {folder / 'reset.log'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
