#!/usr/bin/env python3
"""Temperature ramp and cold-start timing: pll_ctrl in Icarus under cocotb, with the loop model in place of
pll_core."""

import argparse
import json
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
from model import params as model_params  # noqa: E402

RTL = ROOT / "rtl"
TOP = "ramp_top"
SEED = 20260
RATIOS = (12, 24)
DIRECTIONS = {"up": (-40.0, 125.0), "down": (125.0, -40.0)}
RAMP_SECONDS = 1e-3
LOCK_LIMIT = 4096             # reference cycles from enable; a cold start takes 750 to 1150
# Cold starts held at the corner's temperature. After lock each holds for 20 us, five times the I_R filter's time
# constant, so a step of I_R left when its bypass opens has died out by the end.
LOCKING_RATIOS = (12, 24)
HOLD_CYCLES = 500


class RampError(Exception):
    pass


def tally(locked, bands):
    """Reference cycles with locked low, and changes of band from one cycle to the next, over the ramp."""
    if len(locked) != len(bands) or not locked:
        raise RampError("the ramp recorded no cycles, or lock and band samples of unequal length")
    unlocked = sum(1 for value in locked if not value)
    changes = sum(1 for before, after in zip(bands, bands[1:]) if after != before)
    return unlocked, changes


def is_locking(result):
    return result.get("kind") == "locking"


def _count(result, name, where):
    value = result.get(name)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise RampError(f"{where} gave no count of {name}")
    return value


def locking_figures(results, ratios=LOCKING_RATIOS, hold_cycles=HOLD_CYCLES):
    """Figures of the cold starts held still: the time from LOCKING to lock and to the bypass of I_R's filter
    opening, the cycles from the enabling write to LOCKING and to lock, and what the hold after lock counted. A cold
    start that never locked, or whose bypass never opened, gives no figures and its reason."""
    found = {}
    for result in results:
        ratio = result.get("ratio")
        if ratio in found:
            raise RampError(f"the cold start at N = {ratio} appears twice in the results")
        found[ratio] = result
    values, failures = {}, []
    for ratio in ratios:
        result = found.get(ratio)
        where = f"the cold start at N = {ratio}"
        if result is None:
            raise RampError(f"no result for {where}")
        if not result.get("locked"):
            failures.append(result.get("reason") or f"{where} gave no lock")
            continue
        if result.get("bypass_open_cycle") is None:
            failures.append(f"{where} locked with I_R's filter still bypassed")
            continue
        locking, opened, lock = (_count(result, name, where)
                                 for name in ("locking_cycle", "bypass_open_cycle", "lock_cycle"))
        if not locking <= opened <= lock:
            raise RampError(f"{where} gave LOCKING at cycle {locking}, the bypass opening at {opened} and lock at "
                            f"{lock}, out of order")
        if _count(result, "hold_cycles", where) != hold_cycles:
            raise RampError(f"{where} held {result['hold_cycles']} cycles after lock, not {hold_cycles}")
        period = result.get("period_s")
        if isinstance(period, bool) or not isinstance(period, (int, float)) or not period > 0:
            raise RampError(f"{where} gave no reference period")
        values[f"locking_to_lock_us_n{ratio}"] = (lock - locking) * period * 1e6
        values[f"locking_to_bypass_open_us_n{ratio}"] = (opened - locking) * period * 1e6
        values[f"cold_start_locking_cycles_n{ratio}"] = locking
        values[f"cold_start_lock_cycles_n{ratio}"] = lock
        for name in ("unlocked", "band_changes", "bypass_cycles"):
            values[f"locking_hold_{name}_n{ratio}"] = _count(result, name, where)
    return values, failures


def figures(results, ratios=RATIOS, cycles=None):
    """Figures of the cases, per direction and summed over both directions at each ratio, and the reasons of
    the cases that gave no count (a model that stopped). A ratio with such a case gets no sum. A case that never
    locked before the ramp still ran it, so its cycles out of lock are counted."""
    found = {}
    for result in results:
        key = (result.get("ratio"), result.get("direction"))
        if key in found:
            raise RampError(f"case N = {key[0]} {key[1]} appears twice in the results")
        found[key] = result
    values, failures = {}, []
    for ratio in ratios:
        counted = {}
        for direction in DIRECTIONS:
            result = found.get((ratio, direction))
            if result is None:
                raise RampError(f"no result for N = {ratio} ramping {direction}")
            if "unlocked" not in result:
                failures.append(result.get("reason") or f"N = {ratio} ramping {direction} gave no ramp")
                continue
            if cycles is not None and result.get("cycles") != cycles:
                raise RampError(f"N = {ratio} ramping {direction} ran {result.get('cycles')} ramp cycles, not {cycles}")
            for name in ("unlocked", "band_changes"):
                value = result.get(name)
                if isinstance(value, bool) or not isinstance(value, int) or value < 0:
                    raise RampError(f"N = {ratio} ramping {direction} gave no count of {name}")
                counted[f"ramp_{name}_n{ratio}_{direction}"] = value
        if len(counted) == 2 * len(DIRECTIONS):
            for name in ("unlocked", "band_changes"):
                values[f"ramp_{name}_n{ratio}"] = sum(counted[f"ramp_{name}_n{ratio}_{direction}"]
                                                      for direction in DIRECTIONS)
        values.update(counted)
    return values, failures


# The testbench reads one bus a reference cycle instead of twelve signals, because each read is a simulator call.
# pfd_rst is taken ahead of its falling-edge retiming (see ramp_tb.py), and cal_fail is the STATUS flag.
WRAPPER = """`timescale 1ns/1ps

// Generated by bench/ramp.py: pll_ctrl with its outputs gathered on one bus for the ramp testbench.
module ramp_top (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        fb,
  input  logic [2:0]  addr,
  input  logic        wr,
  input  logic [7:0]  wdata,
  output logic [7:0]  rdata,
  input  logic        near,
  input  logic [9:0]  count,
  input  logic        done,
  output logic [18:0] pins
);

  logic [4:0] ratio;
  logic [1:0] band, preset;
  logic       en, cp_en, out_en, div_rst, pfd_rst, ir_fast, mon_start, mon_rst, locked;

  pll_ctrl ctrl (.*);

  assign pins = {ir_fast, ctrl.regs.cal_fail, locked, mon_rst, mon_start, ctrl.seq.pfd_rst_request, div_rst, out_en, cp_en, en,
                 preset, band, ratio};

endmodule
"""


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(parameter_file, folder, ratios=RATIOS, seconds=RAMP_SECONDS, lock_limit=LOCK_LIMIT,
             directions=tuple(DIRECTIONS), locking=(), hold_cycles=HOLD_CYCLES):
    """Every ratio in every direction, then a cold start held still at each ratio of locking, in one Icarus session.
    Returns the cases' results, the CPU seconds and the number of reference cycles that each ramp must hold."""
    parameter_file = Path(parameter_file).resolve()
    cycles = round(seconds * model_params.load(parameter_file).reference_hz)
    try:
        from cocotb_tools.runner import get_runner, get_results
    except ImportError:
        raise RampError("cocotb is not installed (pip install cocotb)") from None

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results_file = folder / "ramp_results.json"
    results_file.unlink(missing_ok=True)
    cases = [{"ratio": ratio, "direction": direction} for ratio in ratios for direction in directions]
    cases += [{"kind": "locking", "ratio": ratio, "hold_cycles": hold_cycles} for ratio in locking]
    before = children_cpu()
    runner = get_runner("icarus")
    try:
        wrapper = folder / f"{TOP}.sv"
        wrapper.write_text(WRAPPER)
        runner.build(sources=[*sorted(RTL.glob("*.sv")), wrapper], hdl_toplevel=TOP, build_dir=folder / "sim_build",
                     timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
        xml = runner.test(test_module="ramp_tb", hdl_toplevel=TOP, build_dir=folder / "sim_build", test_dir=folder,
                          seed=SEED, results_xml=str(folder / "results.xml"), log_file=folder / "ramp.log",
                          extra_env={"RAMP_PARAMETERS": str(parameter_file), "RAMP_CASES": json.dumps(cases),
                                     "RAMP_SECONDS": repr(seconds), "RAMP_LOCK_LIMIT": str(lock_limit),
                                     "RAMP_RESULTS": str(results_file)})
        tests, failed = get_results(Path(xml))
    except (SystemExit, RuntimeError, OSError) as error:
        raise RampError(f"the Icarus run failed ({error}); see {folder / 'build.log'} and "
                        f"{folder / 'ramp.log'}") from None
    cpu = children_cpu() - before
    if tests != 1 or failed:
        raise RampError(f"the cocotb test failed; see {folder / 'ramp.log'}")
    try:
        results = json.loads(results_file.read_text())
    except (OSError, json.JSONDecodeError):
        raise RampError(f"the testbench left no readable {results_file.name}; see {folder / 'ramp.log'}") from None
    return results, cpu, cycles


def report(setting, parameter_file):
    """The model bench's ramp and cold-start figures at its corner. Returns 0, or 1 with the reasons on stderr."""
    folder = setting.folder / "ramp"
    try:
        results, cpu, cycles = simulate(parameter_file, folder, locking=LOCKING_RATIOS)
        ramps = [result for result in results if not is_locking(result)]
        starts = [result for result in results if is_locking(result)]
        values, failures = figures(ramps, cycles=cycles)
        locking_values, locking_failures = locking_figures(starts)
        locking_cpu = sum(float(result.get("cpu_s", 0.0)) for result in starts)
        (folder / "summary.txt").write_text("\n".join(describe(results)) + "\n")
    except (RampError, model_params.ParameterError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    print("note: locking_* and cold_start_* come from cold starts through the controller's RTL with the loop model, "
          "held at the corner's temperature; the time runs from the reference edge that enters LOCKING to the one "
          "that asserts locked")
    for name, value in (values | locking_values).items():
        setting.figure(name, value)
    setting.figure("ramp_cpu_s", cpu - locking_cpu)
    setting.figure("cpu_locking_s", locking_cpu)
    for result in ramps:
        if not result.get("locked") and "unlocked" in result:
            print(f"note: ramp started unlocked: {result.get('reason')}")
    for reason in failures + locking_failures:
        print(f"ramp: {reason}", file=sys.stderr)
    return 1 if failures or locking_failures else 0


def describe(results):
    """Lines on each case for a person reading the run."""
    try:
        return _describe(results)
    except (KeyError, TypeError, ValueError) as error:
        raise RampError(f"the results lack {error} for their summary") from None


def _describe(results):
    lines = []
    for result in results:
        if is_locking(result):
            lines += _describe_locking(result)
            continue
        start, stop = DIRECTIONS[result["direction"]]
        head = f"N = {result['ratio']} {result['direction']} ({start:g} to {stop:g} C)"
        if "unlocked" not in result:
            lines.append(f"{head}: {result.get('reason')}")
            continue
        if not result.get("locked"):
            lines.append(f"{head}: {result.get('reason')}; the ramp ran unlocked, {result['unlocked']} cycles "
                         f"unlocked, {result['band_changes']} band changes")
            continue
        lines.append(f"{head}: locked after {result['lock_cycles']} cycles in band {result['band_at_lock']} at "
                     f"vc {result['vc_at_lock']:.3f} V; over the ramp vc {result['vc_low']:.3f} to "
                     f"{result['vc_high']:.3f} V (window {result['window_v'][0]:.2f} to "
                     f"{result['window_v'][1]:.2f} V), "
                     f"{result['unlocked']} cycles unlocked, {result['band_changes']} band changes")
        for event in result["events"][:5]:
            lines.append(f"    cycle {event['cycle']} at {event['temperature_c']:.1f} C: vc {event['vc_v']:.3f} V, "
                         f"band {event['band']}, locked {event['locked']}, near {event['near']}, {event['state']}")
    return lines


def _describe_locking(result):
    head = f"N = {result['ratio']} cold start at {result['temperature_c']:g} C"
    if not result.get("locked"):
        return [f"{head}: {result.get('reason')}"]
    lines = [f"{head}: LOCKING at cycle {result['locking_cycle']}, bypass open at {result['bypass_open_cycle']}, "
             f"locked at {result['lock_cycle']} in band {result['band_at_lock']} at vc {result['vc_at_lock']:.3f} V, "
             f"vx {result['vx_at_lock']:.3f} V, I_R {result['ir_at_lock'] * 1e6:.1f} uA; then {result['hold_cycles']} "
             f"cycles with {result['unlocked']} unlocked and {result['band_changes']} band changes, I_R "
             f"{result['ir_end'] * 1e6:.1f} uA at vc {result['vc_end']:.3f} V"]
    for point in result.get("trace", []):
        lines.append(f"    cycle {point['cycle']}: {point['state']}, ir_fast {point['ir_fast']}, near {point['near']}, "
                     f"vc {point['vc_v']:.3f} V, vx {point['vx_v']:.3f} V, I_R {point['ir_a'] * 1e6:.1f} uA")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="model_parameters.json written by the model bench")
    parser.add_argument("--out", required=True, help="folder for the build, the log and the results")
    parser.add_argument("--ratio", type=int, action="append", help="ratio to run (default 12 and 24)")
    parser.add_argument("--microseconds", type=float, default=RAMP_SECONDS * 1e6, help="length of each ramp")
    parser.add_argument("--cases", choices=("ramp", "locking", "both"), default="ramp",
                        help="the ramps, the cold starts held at the corner's temperature, or both")
    args = parser.parse_args()
    ratios = tuple(args.ratio) if args.ratio else RATIOS
    seconds = args.microseconds * 1e-6
    ramp_ratios = ratios if args.cases != "locking" else ()
    locking = ratios if args.cases != "ramp" else ()
    try:
        results, cpu, cycles = simulate(args.parameters, args.out, ramp_ratios, seconds, locking=locking)
        values, failures = figures([r for r in results if not is_locking(r)], ramp_ratios, cycles=cycles)
        locking_values, locking_failures = locking_figures([r for r in results if is_locking(r)], locking)
        print("\n".join(describe(results)))
    except (RampError, model_params.ParameterError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    for name, value in (values | locking_values).items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_s = {cpu:.4g}")
    for reason in failures + locking_failures:
        print(f"ramp: {reason}", file=sys.stderr)
    return 1 if failures or locking_failures else 0

if __name__ == "__main__":
    sys.exit(main())
