#!/usr/bin/env python3
"""pll_ctrl through OpenROAD-flow-scripts on ihp-sg13g2, and its routing violations and slack at each corner."""

import json
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "pll_ctrl"
CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}

FLOW_SECONDS = 1080
STA_SECONDS = 300

# the final metrics round the setup slack to 1 ps
AGREEMENT_NS = 0.002

DRT_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$")
DRT_DONE = "[INFO DRT-0198] Complete detail routing."
DRC_RECORD = (re.compile(r"^violation type: \S.*$"), re.compile(r"^\tsrcs: .*$"),
              re.compile(r"^\tbbox = \(\S+, \S+\) - \(\S+, \S+\) on Layer \S+$"))
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\S+) net violations\.$")
ANTENNA_PINS = re.compile(r"^\[INFO ANT-0001\] Found (\S+) pin violations\.$")
STA_CORNER = re.compile(r"^timing at corner (\S+)$")
STA_SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
LIBERTY = re.compile(r"^read_liberty -corner (\S+) (\S+)$")
SDC_DERATE = re.compile(r"^set_timing_derate -(early|late) (\S+)$")


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is not finite: {text!r}")
    return value


def count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{what} is not a count: {text!r}")
    return int(text)


def route_drc(log_text, report_text):
    """Violations left by the detailed router: its last count before it finished, which the DRC report must match."""
    lines = [line.strip() for line in log_text.splitlines()]
    if DRT_DONE not in lines:
        raise FlowError("the detailed route log does not say that routing finished")
    counts = [match[1] for line in lines[:lines.index(DRT_DONE)] if (match := DRT_COUNT.match(line))]
    if not counts:
        raise FlowError("the detailed route log gives no violation count")
    violations = count(counts[-1], "the detailed router's violation count")

    records = 0
    expected = 0
    for line_number, line in enumerate(report_text.splitlines(), 1):
        if not DRC_RECORD[expected].match(line):
            raise FlowError(f"line {line_number} of the routing DRC report is not understood: {line!r}")
        if expected == 0:
            records += 1
        expected = (expected + 1) % len(DRC_RECORD)
    if expected != 0:
        raise FlowError("the routing DRC report ends inside a record")
    if records != violations:
        raise FlowError(f"the routing DRC report lists {records} violations, the router's log {violations}")
    return violations


def antenna_nets(text):
    """Nets that break the antenna rule, from one check_antennas run; its pin count must come with it."""
    nets = [match[1] for line in text.splitlines() if (match := ANTENNA_NETS.match(line.strip()))]
    pins = [match[1] for line in text.splitlines() if (match := ANTENNA_PINS.match(line.strip()))]
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError(f"the antenna check printed {len(nets)} net counts and {len(pins)} pin counts, not one each")
    net_count = count(nets[0], "the antenna net count")
    pin_count = count(pins[0], "the antenna pin count")
    if (net_count == 0) != (pin_count == 0):
        raise FlowError(f"the antenna check found {net_count} nets but {pin_count} pins")
    return net_count


def corner_slacks(text, corner):
    """Worst setup and hold slack (ns) from one corner's timing log, which must name that corner."""
    corners = [match[1] for line in text.splitlines() if (match := STA_CORNER.match(line.strip()))]
    if corners != [corner]:
        raise FlowError(f"the timing log is for corners {corners}, not for {corner} alone")
    slacks = {}
    for line in text.splitlines():
        if match := STA_SLACK.match(line.strip()):
            if match[1] in slacks:
                raise FlowError(f"the {corner} timing log gives the worst {match[1]} slack twice")
            slacks[match[1]] = number(match[2], f"the worst {match[1]} slack at {corner}")
    missing = [kind for kind in ("max", "min") if kind not in slacks]
    if missing:
        raise FlowError(f"the {corner} timing log gives no worst {' or '.join(missing)} slack")
    return slacks["max"], slacks["min"]


def flow_worst(text):
    """Worst setup and hold slack over every corner, from the final report's metrics."""
    try:
        metrics = json.loads(text)
        values = metrics["finish__timing__setup__ws"], metrics["finish__timing__hold__ws"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise FlowError(f"the final report's metrics are not understood ({error})") from None
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise FlowError(f"the final report's worst slacks are not numbers: {values}")
    return values


def check_worst(slacks, worst):
    """Each corner timed on its own must give back the flow's worst slack over both."""
    for index, kind in enumerate(("setup", "hold")):
        ours = min(pair[index] for pair in slacks.values())
        if abs(ours - worst[index]) > AGREEMENT_NS:
            raise FlowError(f"the worst {kind} slack over the corners is {ours:.4f} ns, the flow's {worst[index]} ns")


def check_derates(sdc_text):
    """The final SDC must still carry the derates that the constraints set."""
    found = {}
    for line in sdc_text.splitlines():
        if match := SDC_DERATE.match(line.strip()):
            found[match[1]] = number(match[2], f"the {match[1]} derate")
    for kind, value in DERATES.items():
        if found.get(kind) is None or abs(found[kind] - value) > 1e-6:
            raise FlowError(f"the final SDC's {kind} derate is {found.get(kind)}, not {value}")


def corner_libraries(log_text):
    """The Liberty files that the flow read for each corner, from a stage log."""
    libraries = {}
    for line in log_text.splitlines():
        if match := LIBERTY.match(line.strip()):
            libraries.setdefault(match[1], []).append(match[2])
    if sorted(libraries) != sorted(CORNERS):
        raise FlowError(f"the flow timed corners {sorted(libraries)}, not {list(CORNERS)}")
    return libraries


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} does not exist")
    return path.read_text(errors="replace")


def run_flow(flow_home, work, threads, log):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"FLOW_HOME={flow_home}",
               f"WORK_HOME={work}", f"NUM_CORES={threads}", "finish"]
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=FLOW_SECONDS)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"the flow took over {FLOW_SECONDS} s; see {log}") from None
    if code != 0:
        raise FlowError(f"the flow exited with {code}; see {log}")


def run_sta(openroad, folder, corner, libraries, results, antennas):
    """Times one corner alone on the final database with the flow's SPEF and SDC."""
    script = folder / f"sta_{corner}.tcl"
    log = folder / f"sta_{corner}.log"
    lines = [f"read_liberty {library}" for library in libraries]
    lines += [f"read_db {results / '6_final.odb'}",
              f"read_sdc {results / '6_final.sdc'}",
              f"read_spef {results / '6_final.spef'}",
              f'puts "timing at corner {corner}"',
              "report_worst_slack -max -digits 4",
              "report_worst_slack -min -digits 4",
              "report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3",
              "report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3"]
    if antennas:
        lines.append("check_antennas")
    script.write_text("\n".join(lines) + "\n")
    try:
        done = subprocess.run([openroad, "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                              cwd=folder, capture_output=True, text=True, timeout=STA_SECONDS)
    except subprocess.TimeoutExpired:
        raise FlowError(f"timing at {corner} took over {STA_SECONDS} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"timing at {corner} exited with {done.returncode}; see {log}")
    if re.search(r"^\[ERROR ", done.stdout, re.M):
        raise FlowError(f"timing at {corner} reported an error; see {log}")
    return done.stdout


def openroad_path(flow_home):
    bundled = flow_home.parent / "tools/install/OpenROAD/bin/openroad"
    path = os.environ.get("OPENROAD_EXE") or (str(bundled) if bundled.is_file() else shutil.which("openroad"))
    if not path:
        raise FlowError("openroad not found")
    return path


def main():
    start = time.monotonic()
    try:
        flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
        if not (flow_home / "Makefile").is_file() or not (flow_home / "platforms" / PLATFORM).is_dir():
            raise FlowError(f"{flow_home} holds no OpenROAD-flow-scripts with {PLATFORM}")
        threads = int(os.environ.get("FLOW_THREADS", "2"))
        folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
        work = folder / "work"
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)

        run_flow(flow_home, work, threads, folder / "flow.log")

        tail = Path(PLATFORM) / DESIGN / "base"
        logs, reports, results = work / "logs" / tail, work / "reports" / tail, work / "results" / tail

        drc = route_drc(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
        check_derates(read(results / "6_final.sdc"))
        libraries = corner_libraries(read(logs / "6_report.log"))
        worst = flow_worst(read(logs / "6_report.json"))

        # The final report gives one worst slack over both corners, so each corner is timed again on its own
        openroad = openroad_path(flow_home)
        slacks = {}
        antennas = None
        for corner in CORNERS:
            text = run_sta(openroad, folder, corner, libraries[corner], results, corner == CORNERS[0])
            slacks[corner] = corner_slacks(text, corner)
            if corner == CORNERS[0]:
                antennas = antenna_nets(text)
        check_worst(slacks, worst)
    except (FlowError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"route_violations = {drc + antennas}")
    print(f"route_drc = {drc}")
    print(f"antenna_nets = {antennas}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner][0]:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner][1]:.4f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {time.monotonic() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
