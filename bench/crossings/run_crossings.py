#!/usr/bin/env python3
"""Each bench once at each crossing of bench/crossings/crossings.toml, and one table of the figures."""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

CONFIG = "bench/crossings/crossings.toml"
CROSSINGS = ("ss_cold", "ff_hot_low", "ss_bcs", "ff_wcs")
BENCHES = ("pfd", "cp", "bias", "lf", "vv", "ring", "obuf", "prescaler", "counter", "fmon", "div", "vco")

# Figures that a budget bears on, with the budget as the table gives it
BUDGETS = {
    "pfd": [("gain", "near 1"), ("gain_50", "near 1"), ("reset_up_ps", "≥ 150, under 1000"),
            ("reset_dn_ps", "≥ 150, under 1000"), ("updn_0_ps", "near 0"), ("near_p50", "1"), ("near_p2000", "0"),
            ("near_m2000", "0"), ("up_held", "1"), ("dn_held", "1"), ("release_peak_mv", "no pulse"),
            ("power_uw", "≤ 500")],
    "cp": [("cp1_up_span_pct", "≤ 2"), ("cp1_dn_span_pct", "≤ 2"), ("cp1_mismatch_pct", "≤ 2"),
           ("cp2_up_span_pct", "≤ 2"), ("cp2_dn_span_pct", "≤ 2"), ("cp2_mismatch_pct", "≤ 2"),
           ("cp1_leak_pa", "≤ 1000"), ("cp1_charge_fc_v030", "≤ 0.4 in size"), ("cp1_charge_fc_v060", "≤ 0.4 in size"),
           ("cp1_charge_fc_vtop", "≤ 0.4 in size"), ("charge_max_fc", "≤ 0.4")],
    "bias": [("search_n12_ok", "1"), ("search_n12_band0_ok", "1"), ("search_n24_ok", "1"),
             ("icp_n12_ua", "8 to 25"), ("icp_n24_ua", "8 to 25"), ("ir_n12_ua", "near 45"), ("ir_n24_ua", "near 45"),
             ("vx_n12", "≤ 0.70"), ("vx_n24", "≤ 0.70"), ("ir_pole_khz", "near 40"), ("pd_supply_na", "power-down")],
    "lf": [("r_mr_ohm", "near 2700"), ("preset_settle_ns", "≤ 1280"), ("vx_preset_v", "≤ 0.70"), ("vx_v", "≤ 0.70"),
           ("vc_leak_na", "≤ 1"), ("preset_source_ohm", "≤ 2000")],
    "vv": [("active_from", "≤ 0.30"), ("gain_min", "≥ 0.1"), ("gain_ratio", "≤ 1.3"), ("noise_vc_100k_nv", "≤ 50")],
    "ring": [("f_b0_bottom", "≤ 300"), ("f_b3_top", "≥ 600"), ("swing_b0_bottom", "ring runs"),
             ("swing_b3_top", "ring runs")],
    "obuf": [("duty_pct", "50 ± 3"), ("loc_duty_pct", "50 ± 3"), ("power_mw", "≤ 5"), ("min_pulse_ns", "no runt"),
             ("rise_ps", "edge"), ("fall_ps", "edge")],
    "prescaler": [("fclk_mhz", "ring top + 10 %"), ("ratio_div2", "2"), ("ratio_div3", "3"),
                  ("ratio_div3_slow", "3"), ("hold_margin_ps", "> 0")],
    "counter": [("fclk_mhz", "ring top / 2 + 10 %"), ("count_n12", "6"), ("count_n13", "6"),
                ("mc_cycles_n12", "0"), ("mc_cycles_n13", "1"), ("count_slow_n13", "6"),
                ("mc_cycles_slow_n13", "1"), ("stay_high_min_v", "holds a 1")],
    "fmon": [("count_600", "384"), ("count_300", "192"), ("gate_ns_600", "1280")],
    "div": [("fclk_top_mhz", "ring top + 10 %"), ("count_n12", "12"), ("count_n13", "13"), ("count_n23", "23"),
            ("count_n24", "24"), ("count_n12_top", "12"), ("count_n13_top", "13"), ("count_n23_top", "23"),
            ("count_n24_top", "24"), ("div_errors", "0")],
    "vco": [("low_mhz", "≤ 300"), ("high_mhz", "≥ 600"), ("overlap_pct", "≥ 5"), ("margin_pct", "≥ 10")],
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


class CrossingError(Exception):
    pass


def read_figures(text):
    """Every 'name = number' line of a log, the last value under each name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run_log(folder, bench, corner):
    """A deck's run.log, or a command bench's command.log."""
    run = Path(folder) / "spec" / bench / corner
    for name in ("run.log", "command.log"):
        if (run / name).is_file():
            return run / name
    raise CrossingError(f"{run} holds no run.log or command.log")


def start(signoff, config, bench, corner, out_root):
    folder = Path(out_root) / f"{bench}_{corner}"
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = [signoff, "sim", config, bench, "--corner", corner, "--out", str(folder), "-j", "1"]
    output = open(folder.parent / f"{bench}_{corner}.out", "w")
    return subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT), output


def run_all(signoff, config, runs, out_root, parallel):
    """Runs of (bench, corner), at most parallel at once; CPU seconds and exit status of each."""
    pending = list(runs)
    active = {}
    results = {}
    while pending or active:
        while pending and len(active) < parallel:
            bench, corner = pending.pop(0)
            process, output = start(signoff, config, bench, corner, out_root)
            active[process.pid] = (bench, corner, process, output, time.time())
            print(f"started {bench} at {corner}", flush=True)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in active:
            continue
        bench, corner, process, output, began = active.pop(pid)
        process.returncode = os.waitstatus_to_exitcode(status)
        output.close()
        cpu = usage.ru_utime + usage.ru_stime
        results[(bench, corner)] = {"status": process.returncode, "cpu_s": cpu, "wall_s": time.time() - began}
        (Path(out_root) / f"{bench}_{corner}.json").write_text(json.dumps(results[(bench, corner)]) + "\n")
        print(f"{bench} at {corner}: exit {process.returncode}, {cpu:.0f} CPU s", flush=True)
    return results


def collect(out_root, runs, results):
    table = {}
    for bench, corner in runs:
        record = Path(out_root) / f"{bench}_{corner}.json"
        entry = dict(results.get((bench, corner)) or (json.loads(record.read_text()) if record.is_file() else {}))
        try:
            entry["figures"] = read_figures(run_log(Path(out_root) / f"{bench}_{corner}", bench, corner).read_text())
        except (CrossingError, OSError) as error:
            entry["figures"] = {}
            entry["error"] = str(error)
        printed = Path(out_root) / f"{bench}_{corner}.out"
        entry["rows"] = [line for line in printed.read_text().splitlines() if line.startswith("row ")] \
            if printed.is_file() else []
        table[(bench, corner)] = entry
    return table


def cell(entry, name):
    if entry.get("status", 0) != 0 or "error" in entry:
        return "failed" if name not in entry["figures"] else f"{entry['figures'][name]:.4g} (failed run)"
    if name not in entry["figures"]:
        return "not printed"
    return f"{entry['figures'][name]:.4g}"


def write_table(path, table, benches, corners):
    lines = ["| Bench | Figure | Budget | " + " | ".join(corners) + " |",
             "|---|---|---|" + "---|" * len(corners)]
    for bench in benches:
        for name, budget in BUDGETS.get(bench, []):
            lines.append(f"| {bench} | {name} | {budget} | "
                         + " | ".join(cell(table[(bench, corner)], name) for corner in corners) + " |")
        statuses = []
        for corner in corners:
            entry = table[(bench, corner)]
            if "status" not in entry:
                statuses.append("not run")
            elif entry["status"] != 0 or "error" in entry:
                statuses.append(f"failed, {entry['cpu_s']:.0f}")
            else:
                statuses.append(f"{entry['cpu_s']:.0f}")
        lines.append(f"| {bench} | CPU s | | " + " | ".join(statuses) + " |")
    rows = [line for bench in benches for corner in corners for line in table[(bench, corner)]["rows"]]
    if rows:
        lines += ["", "Rows of the specification as signoff printed them:", ""] + [f"- {line}" for line in rows]
    lines += ["", "All figures by run:", ""]
    for bench in benches:
        for corner in corners:
            figures = table[(bench, corner)]["figures"]
            lines.append(f"- {bench} {corner}: " + ", ".join(f"{name} = {value:.5g}" for name, value in figures.items()))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--bench", action="append", help="bench name (default: all)")
    parser.add_argument("--corner", action="append", help="crossing name (default: all four)")
    parser.add_argument("--parallel", type=int, default=1, help="runs at once, each on one core")
    parser.add_argument("--collect", action="store_true", help="rebuild the table from runs already made")
    parser.add_argument("--signoff", default=os.environ.get("SIGNOFF", "signoff"))
    args = parser.parse_args(argv)

    benches = args.bench or list(BENCHES)
    corners = args.corner or list(CROSSINGS)
    runs = [(bench, corner) for bench in benches for corner in corners]
    results = {} if args.collect else run_all(args.signoff, args.config, runs, args.out, max(1, args.parallel))
    table = collect(args.out, runs, results)
    write_table(Path(args.out) / "table.md", table, benches, corners)
    print(f"table: {Path(args.out) / 'table.md'}")

    failed = [f"{bench} at {corner}" for (bench, corner), entry in table.items()
              if entry.get("status", 0) != 0 or "error" in entry]
    if failed:
        print("failed: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
