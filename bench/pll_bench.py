#!/usr/bin/env python3
"""PLL benches on transistors: the tuning range (vco), the closed loop (loop N) and its start after the band search
(start N)."""

import argparse
import itertools
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import replace
from pathlib import Path
from time import process_time

import numpy as np

# Run as a script, this module is also the pll_bench that model_bench and step_model import, so that they share
# its CPU ledger and its exceptions
if __name__ == "__main__":
    sys.modules.setdefault("pll_bench", sys.modules[__name__])

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pllmeas  # noqa: E402
import selftest  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = 25e6
RATIOS = range(12, 25)
BANDS = range(4)
STEPS_PER_CYCLE = 50
SETTLING_STEP = 200e-12
# The transistor run presets the divider at a count of 2, so fb first rises one counter clock (two or three
# clock cycles) in
FIRST_FB_CLOCKS = 4
REFERENCE_EARLY = 0.2e-9
IN_LOCK_CYCLES = 10
TUNING_CYCLES = 12
TUNING_LEVELS = 5
LOOP_CYCLES = 100
SETTLED_CYCLES = 16
REFERENCE_LATE = 2e-9
LEAF_CELLS = ("pll_pfd", "pll_cp", "pll_bias", "pll_lf", "pll_vv", "pll_vco", "pll_obuf", "pll_prescaler", "pll_counter", "pll_fmon")
# ngspice only warns about an initial condition on a node that the deck lacks, such as a preset flop node of a
# counter whose nets changed, so that warning fails a run too
NGSPICE_ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|Unable to open|"
                            r"Too (few|many) parameters|could not find a valid modelname|no such vector|unknown subckt|"
                            r"IC on non-existent node", re.M)
# ngspice 45 evaluates devices on two threads unless told otherwise, and the second one spins, so every deck's
# control section starts with this
ONE_THREAD = "set num_threads=1"


class BenchError(Exception):
    pass


class Setting:
    """What signoff hands the bench: models, cells, folder and corner."""

    def __init__(self):
        self.header = Path(self.need("SIGNOFF_HEADER"))
        self.netlist = Path(self.need("SIGNOFF_NETLIST"))
        self.folder = Path(self.need("SIGNOFF_DIR"))
        self.corner = self.need("SIGNOFF_CORNER")
        self.process = self.need("SIGNOFF_PROCESS")
        try:
            self.vdd = float(self.need("SIGNOFF_VDD"))
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
        self.cells = Path(self.need("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        for path in (self.header, self.netlist, self.cells):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")
        stand_in = os.environ.get("PLL_STAND_IN", "")
        self.stand_ins = list(LEAF_CELLS) if stand_in == "all" else [cell for cell in stand_in.split(",") if cell]
        unknown = [cell for cell in self.stand_ins if cell not in LEAF_CELLS]
        if unknown:
            raise BenchError(f"PLL_STAND_IN names no leaf cell: {', '.join(unknown)}")

    @staticmethod
    def need(name):
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set; run this bench through signoff")
        return value

    def includes(self, *levels):
        """Stand-ins come first, because ngspice keeps the first definition of a subcircuit."""
        lines = [f".include {ROOT / 'bench/behavioural' / cell}.spice" for cell in self.stand_ins]
        lines += [f".include {self.header}", f".include {self.netlist}", f".include {self.cells}"]
        lines += [f".include {ROOT / 'spice' / level}.spice" for level in levels]
        return "\n".join(lines)

    def figure(self, name, value, digits=4):
        prefix = "behavioural_" if self.stand_ins else ""
        print(f"{prefix}{name} = {value:.{digits}g}")


class Background:
    """One ngspice run in its own process beside the bench's other runs. Its CPU comes from its own usage when it
    is reaped, so no other run's CPU is folded into it."""

    def __init__(self, setting, name, deck):
        self.name = name
        self.path, self.log, self.output = (setting.folder / f"{name}.{kind}" for kind in ("sp", "log", "out"))
        self.path.write_text(deck)
        self.stream = open(self.output, "w")
        try:
            self.process = subprocess.Popen(["ngspice", "-b", self.path.name, "-o", self.log.name], cwd=setting.folder,
                                            stdin=subprocess.DEVNULL, stdout=self.stream, stderr=subprocess.STDOUT)
        except OSError as error:
            self.stream.close()
            raise BenchError(f"ngspice did not start: {error}") from None

    def finish(self):
        """Wait for the run and return its log and the CPU seconds of its process."""
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.stream.close()
        cpu = usage.ru_utime + usage.ru_stime
        NGSPICE_CPU[0] += cpu
        return checked_log(self.name, self.log, self.output.read_text(errors="replace"), self.process.returncode), cpu

    def stop(self):
        if self.process.returncode is None:
            self.process.kill()
            self.finish_quietly()

    def finish_quietly(self):
        try:
            self.finish()
        except BenchError:
            pass


# CPU seconds of every ngspice run of this bench that has ended, each from its own process
NGSPICE_CPU = [0.0]


def timed_ngspice(setting, name, deck):
    """Run one deck in the bench's folder and return its log and the CPU seconds of that ngspice process."""
    return Background(setting, name, deck).finish()


def ngspice(setting, name, deck):
    """Run one deck in the bench's folder and return its log."""
    return timed_ngspice(setting, name, deck)[0]


def ngspice_cpu():
    return NGSPICE_CPU[0]


def checked_log(name, log, output, returncode):
    text = log.read_text(errors="replace") if log.exists() else ""
    found = NGSPICE_ERRORS.search(text + output)
    if returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {returncode}"
        raise BenchError(f"ngspice failed on {name}.sp ({reason}); see {log}")
    return text


def logic(level, vdd):
    return f"{vdd if level else 0}"


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


# Tuning curves

def guess(setting, band):
    """Rough band edges from the frequency plan and the corner, used only to size a run's length and step."""
    speed = {"tt": 1.0, "ss": 0.8, "ff": 1.4}.get(setting.process, 1.4)
    low = 187e6 * 1.35 ** band * speed
    return low, 2.1 * low


RING_NODES = ("p1", "n1", "p2", "n2", "p3", "n3", "outp", "outn")
# Differential share of the swing on each stage at a rising output crossing, read from a running ring (band 2, tt);
# the same shape holds within a few percent over the window and the bands
RING_SHAPE = (0.86, 0.96, 0.70, 0.0)
# A ring started from its snapshot has settled after two periods: with three, no range figure moved by more than
# 0.13 % at any corner
SETTLING_PERIODS = 2
MEASURED_PERIODS = 2
# span of a snapshot ring's run about its expected frequency, in step and in length: wide for a level that has only
# the plan to go by, and narrow once a measured level of its band or the previous band has corrected the plan
FIRST_SPAN = 0.2
EXPECTED_SPAN = 0.08


def ring_snapshot(vdd, vctrl):
    """Node voltages of a running ring at a rising output crossing, estimated from vctrl: the low level sits just
    above vctrl and the high level just below VDD, both further out as the ring runs faster."""
    fast = max(0.0, 0.65 - vctrl)
    high, low = vdd - 0.04 - 0.25 * fast, vctrl + 0.03 + 0.18 * fast
    middle, half = (high + low) / 2, (high - low) / 2
    snapshot = {}
    for share, positive, negative in zip(RING_SHAPE, RING_NODES[0::2], RING_NODES[1::2]):
        snapshot[positive], snapshot[negative] = middle + half * share, middle - half * share
    return snapshot


def converter_levels(setting, levels):
    """vctrl at each vc level, from a DC sweep of the converter, for the rings' starting snapshots."""
    key = (id(setting), tuple(levels))
    if key not in CONVERTER_LEVELS:
        CONVERTER_LEVELS[key] = converter_sweep(setting, levels)
    return CONVERTER_LEVELS[key]


# one sweep serves every band of a run
CONVERTER_LEVELS = {}


def converter_sweep(setting, levels):
    vdd = setting.vdd
    lines = [f"* converter levels at {setting.corner}", setting.includes(), ".option itl1=400", f"vdd vdd 0 {vdd}",
             f"ven en 0 {vdd}", "vc vc 0 0.5", "xvv vc vctrl en vdd 0 pll_vv", ".control", ONE_THREAD, "set wr_singlescale",
             "set wr_vecnames", f"dc vc {min(levels) - 0.01:.4f} {max(levels) + 0.01:.4f} 0.005",
             "wrdata converter_levels.dat v(vctrl)", ".endc", ".end"]
    ngspice(setting, "converter_levels", "\n".join(lines) + "\n")
    table = pllmeas.read_table(setting.folder / "converter_levels.dat", ["v-sweep", "v(vctrl)"])
    return [float(np.interp(vc, table["v-sweep"], table["v(vctrl)"])) for vc in levels]


def planned_frequency(setting, band, vc):
    low, high = guess(setting, band)
    bottom, top = window(setting.vdd)
    return low + (high - low) * (vc - bottom) / (top - bottom)


def tuning_deck(setting, band, levels, name, snapshot=False, vctrls=None, estimate=None):
    """One converter and ring for each vc level in one band, each ring output loaded like the buffer's input and
    the wire to it in pll_core. With vctrls, each ring starts from an estimated snapshot of its running nodes, and
    estimate (fastest, slowest) sets a run of a few periods."""
    vdd = setting.vdd
    b1, b0 = ("high" if bit else "low" for bit in bits(band, 2))
    if estimate is None:
        low, high = guess(setting, band)
        step = 1 / (STEPS_PER_CYCLE * 1.1 * high)
        stop = TUNING_CYCLES / (0.75 * low)
    else:
        fastest, slowest = estimate
        step = 1 / (STEPS_PER_CYCLE * fastest)
        stop = (SETTLING_PERIODS + MEASURED_PERIODS + 1) / slowest
    # The operating point needs source stepping; gmin stepping, tried first by default, costs seconds a deck
    lines = [f"* tuning of band {band} at {setting.corner}", setting.includes(), ".option method=trap gminsteps=0",
             f"vdd vdd 0 {vdd}", f"ven en 0 {vdd}", f"vhigh high 0 {vdd}", "vlow low 0 0"]
    saves, start = [], []
    for index, vc in enumerate(levels):
        lines += [
            f"vc{index} vcs{index} 0 {vc:.4f}",
            f"xr{index} vcs{index} vc{index} 0 rppd w=1u l=2u",
            f"xvv{index} vc{index} vctrl{index} en vdd 0 pll_vv",
            f"xvco{index} vctrl{index} {b1} {b0} en outp{index} outn{index} vbn{index} vdd 0 pll_vco",
            *buffer_inputs(str(index), f"outp{index}", f"outn{index}"),
            f"xwp{index} outp{index} 0 cparasitic c=3f",
            f"xwn{index} outn{index} 0 cparasitic c=3f",
        ]
        saves += [f"v(outp{index})", f"v(outn{index})", f"v(vbn{index})"]
        if snapshot:
            saves += [f"v(xvco{index}.{node})" for node in RING_NODES[:6]]
        if vctrls is not None:
            nodes = ring_snapshot(vdd, vctrls[index])
            start += [f"v(xvco{index}.{node})={volts:.4f}" for node, volts in nodes.items() if node in RING_NODES[:6]]
            start += [f"v({node}{index})={volts:.4f}" for node, volts in nodes.items() if node in RING_NODES[6:]]
    if start:
        lines.append(".ic " + " ".join(start))
    lines += [f".tran {step:.3g} {stop:.3g} 0 {step:.3g}", ".control", ONE_THREAD, "set wr_singlescale", "set wr_vecnames",
              f"save {' '.join(saves)}", "run", f"wrdata {name}.dat {' '.join(saves)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_point(setting, band, vc, vctrl, name, near, expected, span):
    """One ring started from its snapshot: its steady frequency over the last periods and the table it ran.

    The step is set for a ring somewhat faster than expected and the length for one somewhat slower. A ring outside
    that span is run once or twice more at the frequency it showed."""
    for attempt in range(3):
        fastest, slowest = (1 + span) * expected, (1 - span) * expected
        deck = tuning_deck(setting, band, [vc], name, snapshot=near, vctrls=[vctrl], estimate=(fastest, slowest))
        ngspice(setting, name, deck)
        names = ["time", "v(outp0)", "v(outn0)", "v(vbn0)"]
        if near:
            names += [f"v(xvco0.{node})" for node in RING_NODES[:6]]
        table = pllmeas.read_table(setting.folder / f"{name}.dat", names)
        edges = pllmeas.crossings(table["time"], table["v(outp0)"] - table["v(outn0)"], 0.0)
        if edges.size > SETTLING_PERIODS + MEASURED_PERIODS:
            frequency = pllmeas.steady_frequency(edges[SETTLING_PERIODS:], MEASURED_PERIODS)
            if frequency <= fastest:
                return frequency, edges, table
            expected = frequency
        elif edges.size > 2:
            expected = 1 / float(np.median(np.diff(edges)))
        else:
            expected *= 0.5
    raise BenchError(f"band {band} at vc = {vc:.3f} V did not run at a frequency it could be measured at")


def expected_frequency(setting, band, vc, measured, scale=None):
    """Where a ring at vc should run: a line through the two measured points of its band nearest vc, the plan
    scaled by the one measured point's error, or else the plan scaled by another band's error (scale)."""
    planned = planned_frequency(setting, band, vc)
    if len(measured) == 1:
        return planned * measured[0][1] / planned_frequency(setting, band, measured[0][0])
    if len(measured) > 1:
        (vc1, f1), (vc2, f2) = sorted(sorted(measured, key=lambda point: abs(point[0] - vc))[:2])
        return f2 + (f2 - f1) * (vc - vc2) / (vc2 - vc1) if vc2 != vc1 else f2
    return planned * (scale or 1.0)


BUFFER_INPUT_DEVICES = ("Xrb", "Xmb", "Xmt", "Xm1", "Xm2", "Xm3", "Xm4", "Xm5", "Xm6", "Xm7", "Xm8", "Xm9", "Xm10",
                        "Xm11", "Xm12")


def buffer_inputs(suffix, inp, inn, vdd="vdd", cell=ROOT / "spice/pll_obuf.spice"):
    """pll_obuf's bias, input pair and mirrors, copied from the cell with the buffer enabled, as the load the ring's
    last stage drives. A plain gate in their place loads the ring by its whole channel, where the pair's gates sit
    on the tail and see about two thirds of it, and the fitted ring then missed the transistor ring by 0.15 %."""
    try:
        text = cell.read_text()
    except OSError as error:
        raise BenchError(f"the output buffer's cell can't be read: {error}") from None
    body = re.search(r"^\.subckt pll_obuf (.*?)^\.ends pll_obuf", text, re.M | re.S)
    if not body:
        raise BenchError(f"{cell} holds no pll_obuf subcircuit")
    pins = {"inp": inp, "inn": inn, "vdd": vdd, "vss": "0", "rtop": vdd}
    lines, found = [], set()
    for line in body.group(1).splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0] not in BUFFER_INPUT_DEVICES:
            continue
        model = next((index for index, field in enumerate(fields) if field == "rhigh" or field.startswith("sg13_")), None)
        if model is None:
            raise BenchError(f"pll_obuf's {fields[0]} names no model this copy knows")
        nodes = model - 1
        nets = [pins.get(net, f"{net}_{suffix}") for net in fields[1:1 + nodes]]
        lines.append(" ".join([f"{fields[0]}_{suffix}", *nets, *fields[1 + nodes:]]))
        found.add(fields[0])
    if found != set(BUFFER_INPUT_DEVICES):
        raise BenchError(f"pll_obuf lacks {', '.join(sorted(set(BUFFER_INPUT_DEVICES) - found))}")
    return lines


def tuning(setting, band, levels, near=False, known=(), scale=None, label="tuning"):
    """Frequency and mean vbn at each vc level of one band, from the ring's differential output: (vc, f, vbn).

    With near, each point also gives the ring's node voltages at its last rising output crossing, so a loop run can
    start the ring already oscillating. Points of the band already measured (known), or another band's measured
    share of the plan (scale), set the first level's run as narrowly as the later ones. The runs are named from
    label.
    """
    vctrls = converter_levels(setting, levels)
    curve, measured = [], list(known)
    for index, (vc, vctrl) in enumerate(zip(levels, vctrls)):
        name = f"{label}{band}_{index}" + ("_near" if near else "")
        expected = expected_frequency(setting, band, vc, measured, scale)
        try:
            span = FIRST_SPAN if not measured and scale is None else EXPECTED_SPAN
            frequency, edges, table = ring_point(setting, band, vc, vctrl, name, near, expected, span)
        except pllmeas.MeasureError as error:
            raise BenchError(f"band {band} at vc = {vc:.3f} V: {error}") from None
        measured.append((vc, frequency))
        vbn = float(np.mean(table["v(vbn0)"][table["time"] >= edges[-5]]))
        if near:
            at = edges[-1]
            ring = {node: float(np.interp(at, table["time"], table[f"v(xvco0.{node})"])) for node in RING_NODES[:6]}
            ring |= {node: float(np.interp(at, table["time"], table[f"v({node}0)"])) for node in RING_NODES[6:]}
            curve.append((vc, frequency, vbn, ring))
        else:
            curve.append((vc, frequency, vbn))
    return curve


def band_curves(setting, bands, levels):
    """Tuning of each band at the same levels. Each band's first level is expected where the plan puts it, scaled
    by the previous band's error there: the plan's error moved by under 5 % from band to band at every corner."""
    curves, scale = {}, None
    for band in sorted(bands):
        curves[band] = tuning(setting, band, levels, scale=scale)
        scale = curves[band][0][1] / planned_frequency(setting, band, levels[0])
    return curves


def window(vdd):
    return 0.30, vdd - 0.35


def frequencies(curves):
    """{band: [(vc, f), ...]} from band curves whose points carry more."""
    return {band: [point[:2] for point in curve] for band, curve in curves.items()}


def candidates(setting, target):
    """The two bands whose planned range holds the target nearest its middle, the only ones a loop run measures."""
    def distance(band):
        low, high = guess(setting, band)
        return abs(np.log(target / np.sqrt(low * high)))
    return sorted(sorted(BANDS, key=distance)[:2])


def vco_bench(setting):
    before = ngspice_cpu()
    bottom, top = window(setting.vdd)
    levels = [float(level) for level in np.linspace(bottom, top, TUNING_LEVELS)]
    curves = frequencies(band_curves(setting, BANDS, levels))
    edges = pllmeas.band_edges(curves)
    for band, (low, high) in sorted(edges.items()):
        setting.figure(f"band{band}_low_mhz", low / 1e6)
        setting.figure(f"band{band}_high_mhz", high / 1e6)
        largest, smallest = pllmeas.tuning_slopes(curves[band])
        setting.figure(f"band{band}_slope_max_ghz_per_v", largest / 1e9)
        setting.figure(f"band{band}_slope_min_ghz_per_v", smallest / 1e9)
    for name, value in pllmeas.range_figures(edges, RATIOS, REFERENCE_HZ).items():
        setting.figure(name, value)
    taps = search_taps(setting.vdd)
    at_low_tap = {band: [point[:2] for point in tuning(setting, band, [taps[0]], known=curve, label="tap")]
                  for band, curve in sorted(curves.items())}
    for name, value in search_figures(curves, taps, RATIOS, REFERENCE_HZ, at_low_tap).items():
        setting.figure(name, value)
    setting.figure("vco_cpu_s", ngspice_cpu() - before)


# Band search as the controller runs it

# pll_lf's low and high preset taps, as shares of VDD
SEARCH_TAP_SHARES = (0.27, 0.69)
# pll_fmon counts clk/2 over 32 reference cycles in a 10-bit ripple counter, so 16 N at lock
MONITOR_GATE_CYCLES = 32
MONITOR_BITS = 10


def search_taps(vdd):
    return tuple(round(share * vdd, 4) for share in SEARCH_TAP_SHARES)


def monitor_counts(frequency, reference=REFERENCE_HZ):
    """pll_fmon's two readings of a steady clock: the whole clk/2 cycles in its gate, or one more, as the gate's
    phase falls, each wrapped by its counter."""
    whole = math.floor(0.5 * frequency * MONITOR_GATE_CYCLES / reference)
    return tuple(count % (1 << MONITOR_BITS) for count in (whole, whole + 1))


def frequency_at(curve, vc):
    """Frequency at vc on a measured curve [(vc, f), ...], from a parabola through the three points nearest vc, so
    a measured point is read as it is. A vc outside the measured points is refused."""
    points = sorted(curve)
    if len(points) < 3 or not all(math.isfinite(value) for point in points for value in point):
        raise pllmeas.MeasureError("a curve needs three or more finite points")
    vcs, freqs = np.array(points).T
    if np.any(np.diff(vcs) <= 0):
        raise pllmeas.MeasureError("two tuning points share one vc")
    if not vcs[0] <= vc <= vcs[-1]:
        raise pllmeas.MeasureError(f"vc = {vc:.3f} V lies outside the measured {vcs[0]:.3f} to {vcs[-1]:.3f} V")
    nearest = np.sort(np.argsort(np.abs(vcs - vc), kind="stable")[:3])
    frequency = 0.0
    for index in nearest:
        others = [other for other in nearest if other != index]
        frequency += freqs[index] * np.prod([(vc - vcs[other]) / (vcs[index] - vcs[other]) for other in others])
    return float(frequency)


def search_pick(counts, ratio):
    """The band that pll_bandcal picks from one reading of the monitor's counts {band: (low tap, high tap)}, or None.

    This is pll_bandcal's rule: the bands are closed from 0 to 3, a band holds the target 16 N when its low count
    lies strictly below it and its high count strictly above, its margin is the smaller of the two distances in
    counts, and a later band wins only with a strictly larger margin, so the lower band keeps a tie. With no band
    holding the target the search ends with cal_fail."""
    target = 16 * ratio
    best, best_margin = None, 0
    for band in sorted(counts):
        low, high = counts[band]
        if low < target < high:
            margin = min(target - low, high - target)
            if best is None or margin > best_margin:
                best, best_margin = band, margin
    return best


def search_picks(readings, ratio):
    """Every pick that the search can make when each count {band: ((low, low + 1), (high, high + 1))} may read
    either way. Two bands within a count of a tie can go either way in the product."""
    bands = sorted(readings)
    picks = set()
    for choice in itertools.product((0, 1), repeat=2 * len(bands)):
        counts = {band: (readings[band][0][choice[2 * index]], readings[band][1][choice[2 * index + 1]])
                  for index, band in enumerate(bands)}
        picks.add(search_pick(counts, ratio))
    return picks


def search_figures(curves, taps, ratios, reference, extra=None):
    """The band search's view of the tuning curves {band: [(vc, f), ...]}: each band's frequency at the two taps,
    the band picked for each N with the lower readings (-1 where the search fails), the least margin over N and over
    every pick the readings allow of the target inside the picked band's tap frequencies, and whether every such pick
    equals the best band at the window's ends. Points measured at the taps (extra, {band: [(vc, f), ...]}) join
    their band's curve.

    The low tap needs its own ring run, because the curve bends near the window's bottom. Against rings run at both
    taps by hand (this bench's tuning runs on the schematics at tt, ss and ff), the parabola through the window's
    levels read up to 0.31 % off at the low tap and a chord 0.68 %, both at ff. At the high tap the parabola read
    within 0.03 %."""
    edges = pllmeas.band_edges(curves)
    merged = {band: sorted(curve + list((extra or {}).get(band, []))) for band, curve in curves.items()}
    pllmeas.band_edges(merged)
    low_tap, high_tap = taps
    at_taps = {band: (frequency_at(curve, low_tap), frequency_at(curve, high_tap)) for band, curve in merged.items()}
    readings = {band: tuple(monitor_counts(f, reference) for f in pair) for band, pair in at_taps.items()}
    lower = {band: (low[0], high[0]) for band, (low, high) in readings.items()}
    figures, margins, agrees = {}, [], True
    for band, (low, high) in sorted(at_taps.items()):
        figures[f"band{band}_tap_low_mhz"] = low / 1e6
        figures[f"band{band}_tap_high_mhz"] = high / 1e6
    for ratio in ratios:
        target = ratio * reference
        picks = search_picks(readings, ratio)
        if None in picks:
            # The search can fail here, so the figure may read no better than zero
            best = max(min(target - low, high - target) for low, high in at_taps.values())
            margins.append(min(0.0, best / target))
        else:
            margins.append(min(min(target - at_taps[band][0], at_taps[band][1] - target) for band in picks) / target)
        picked = search_pick(lower, ratio)
        figures[f"band_taps_n{ratio}"] = -1 if picked is None else picked
        agrees &= picks == {pllmeas.band_margin(edges, target)[0]}
    figures["margin_taps_pct"] = 100 * min(margins)
    figures["pick_agrees"] = int(agrees)
    return figures


# Closed loop

# The transistor run starts with fb this much late, so that vc must rise, well above the ripple
TRANSISTOR_STEP = 0.75e-9
# pfd_rst falls this long after a falling reference edge, as the controller releases it
LOCKING_DELAY = 0.3e-9
# 500 ps saved 4 % of the iterations with the figures unchanged, but with the set/clear detector the run at N = 12
# and tt stopped at 129 ns with "Timestep too small" on an fb edge, which 400 ps passes. 600 ps moved the first
# offset by 2.9 ps at N = 24 and ff, because fb's fitted edge was sampled more coarsely.
SETTLING_MAX_STEP = 400e-12
# The point that the settling run locks near is measured over the last FIT_MEASURE of a run FIT_RUN long. Started
# from a near ring's snapshot, the ring read within 0.002 % over 20 to 40 ns of what it read over 60 to 80 ns, at both
# ratios and every corner (the loop benches' 80 ns runs in CI at c894c21).
FIT_RUN = 40e-9
FIT_MEASURE = 20e-9
LOOP_VECTORS = ("v(ref)", "v(fb)", "v(xcore.clk_loc)", "v(xcore.vc)", "v(xcore.vx)", "v(xcore.xbias.filtered_gate)",
                "v(pfd_rst)", "i(vdd)")


def controls(setting, ratio, band, driven=()):
    """Static control pins, less those that the deck drives itself (driven)."""
    levels = {f"ratio{4 - index}": bit for index, bit in enumerate(bits(ratio, 5))}
    levels |= {"band1": band >> 1, "band0": band & 1, "preset1": 0, "preset0": 0, "ir_fast": 0, "en": 1, "out_en": 1,
               "mon_start": 0, "mon_rst": 1}
    return [f"v{name} {name} 0 {logic(level, setting.vdd)}" for name, level in levels.items() if name not in driven]


def reference_pulse(vdd, fall):
    """The reference held high until a falling edge at fall, its rising edges half a period later."""
    period = 1 / REFERENCE_HZ
    return f"{vdd} 0 {fall - 25e-12:.9g} 50p 50p {0.5 * period - 50e-12:.6g} {period:.6g}"


def loop_deck(setting, title, ratio, band, start, stop, step, release, fall, locking, extra=(), control=("run",),
              pins=None, vectors=LOOP_VECTORS):
    """pll_core with the reference through kit inverters, vc and vx preset, and pfd_rst released at locking as the
    controller releases it on entering LOCKING. The divider is released from reset at release, or with release None
    is never reset, so that its preset state stands. pins maps a control pin to the deck lines that drive it in
    place of its static level."""
    vdd = setting.vdd
    pins = pins or {}
    # The operating point with vc held by .ic fails at ff and -40 C without a path from every node to ground, so
    # rshunt adds 1 TOhm on each node: under 1.3 pA, a millionth of the pump current.
    lines = [f"* {title}, N = {ratio}, {setting.corner}", *extra, setting.includes("pll_div", "pll_core"),
             ".option method=trap rshunt=1e12", f"vdd vdd 0 {vdd}", f"vdrive drive 0 {vdd}",
             *controls(setting, ratio, band, pins), *(line for driven in pins.values() for line in driven)]
    lines += [
        "* reference through kit inverters",
        f"vrefsrc refsrc 0 pulse({reference_pulse(vdd, fall)})",
        "xref1 refb refsrc drive 0 sg13g2_inv_1",
        "xref2 ref refb drive 0 sg13g2_inv_4",
        "* divider reset",
        f"vrstsrc rstsrc 0 pwl(0 0 {release:.4g} 0 {release + 50e-12:.4g} {vdd})" if release is not None
        else f"vrstsrc rstsrc 0 {vdd}",
        "xrst div_rst rstsrc drive 0 sg13g2_inv_1",
        "* entering LOCKING: the detector leaves reset just after a falling reference edge",
        f"vlocksrc locksrc 0 pulse(0 {vdd} {locking:.9g} 50p 50p 1 2)",
        "xlock pfd_rst locksrc drive 0 sg13g2_inv_1",
        "* The pumps deliver charge of the wrong sign for about 120 ns after cp_en rises and settle within 8",
        "* reference cycles, so they are enabled that long ahead of the release. The operating point stands for it.",
        "vensrc ensrc 0 0",
        "xenable cp_en ensrc drive 0 sg13g2_inv_1",
        "xcore ref ratio4 ratio3 ratio2 ratio1 ratio0 band1 band0 preset1 preset0 en cp_en out_en div_rst pfd_rst ir_fast",
        "+ mon_start mon_rst",
        "+ clk_out fb near c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done vdd 0 pll_core",
        "xload clk_out 0 cap_cmim w=25.8u l=25.8u",
        ".ic " + " ".join(f"v(xcore.{node})={volts:.4f}" for node, volts in start.items()),
        f".tran {step:.3g} {stop:.6g} 0 {step:.3g}",
        ".control", ONE_THREAD, "set wr_singlescale", "set wr_vecnames",
        f"save {' '.join(vectors)}",
        *control,
        "rusage everything",
        f"wrdata loop.dat {' '.join(vectors)}",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"



def settled_point(setting, band, vc, ring, expected):
    """One converter and ring at vc, loaded like the buffer's input and started from ring's node voltages, run until
    its frequency has settled: (vc, f, mean vbn, node voltages at its last rising output crossing).

    The whole buffer, with its wires and loads as in pll_core, costs more than the ring, so its bias, input pair
    and mirrors stand in for it."""
    vdd = setting.vdd
    b1, b0 = ("high" if bit else "low" for bit in bits(band, 2))
    step = 1 / (STEPS_PER_CYCLE * 1.1 * expected)
    start = [f"v(xvco.{node})={ring[node]:.4f}" for node in RING_NODES[:6]]
    start += [f"v({node})={ring[node]:.4f}" for node in RING_NODES[6:]]
    saves = ["v(outp)", "v(outn)", "v(vbn)"] + [f"v(xvco.{node})" for node in RING_NODES[:6]]
    lines = [f"* settled ring at vc = {vc:.4f} V in band {band} at {setting.corner}", setting.includes(),
             ".option method=trap", f"vdd vdd 0 {vdd}", f"ven en 0 {vdd}", f"vhigh high 0 {vdd}", "vlow low 0 0",
             f"vc vcs 0 {vc:.4f}", "xr vcs vc 0 rppd w=1u l=2u", "xvv vc vctrl en vdd 0 pll_vv",
             f"xvco vctrl {b1} {b0} en outp outn vbn vdd 0 pll_vco",
             *buffer_inputs("0", "outp", "outn"),
             "xwp outp 0 cparasitic c=3f", "xwn outn 0 cparasitic c=3f", "xwv vctrl 0 cparasitic c=9f",
             "xwb vbn 0 cparasitic c=12f",
             ".ic " + " ".join(start), f".tran {step:.3g} {FIT_RUN:.3g} 0 {step:.3g}", ".control", ONE_THREAD, "set wr_singlescale",
             "set wr_vecnames", f"save {' '.join(saves)}", "run", f"wrdata settled_point.dat {' '.join(saves)}",
             ".endc", ".end"]
    ngspice(setting, "settled_point", "\n".join(lines) + "\n")
    table = pllmeas.read_table(setting.folder / "settled_point.dat", ["time", *saves])
    edges = pllmeas.crossings(table["time"], table["v(outp)"] - table["v(outn)"], 0.0)
    edges = edges[edges >= FIT_RUN - FIT_MEASURE]
    if edges.size < 5:
        raise BenchError(f"the ring at vc = {vc:.4f} V gave {edges.size} edges in its last {FIT_MEASURE * 1e9:g} ns")
    tail = table["time"] >= edges[0]
    at = edges[-1]
    nodes = {node: float(np.interp(at, table["time"], table[f"v(xvco.{node})"])) for node in RING_NODES[:6]}
    nodes |= {node: float(np.interp(at, table["time"], table[f"v({node})"])) for node in RING_NODES[6:]}
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    return vc, frequency, float(np.mean(table["v(vbn)"][tail])), nodes


def start_point(setting, ratio):
    """The band with most margin for N, and its tuning around N x 25 MHz at this corner.

    The points near the target, (vc, f, vbn), come from one or two runs of three rings, the second centred on the
    first's estimate when the first did not bracket the target (the curve bends at both ends of the window), and one
    settled ring at the final estimate, which also gives the transistor run's starting ring.
    """
    target = ratio * REFERENCE_HZ
    low, high = window(setting.vdd)
    curves = band_curves(setting, candidates(setting, target), (low, high))
    edges = pllmeas.band_edges(frequencies(curves))
    band, margin = pllmeas.band_margin(edges, target)
    if margin <= 0:
        raise BenchError(f"no band holds {target / 1e6:.0f} MHz")
    # the band's ends keep their vbn, so that the stand-in's vbn spans the whole window
    ends = [(vc, f) for vc, f, _ in curves[band]]
    end_bias = [(vc, vbn) for vc, _, vbn in curves[band]]
    estimate = low + (high - low) * (target - edges[band][0]) / (edges[band][1] - edges[band][0])
    known = list(ends)
    for spread in (0.06, 0.02):
        levels = sorted({min(high, max(low, estimate + step)) for step in (-spread, 0.0, spread)})
        points = tuning(setting, band, levels, near=True, known=known)
        near = [(vc, f) for vc, f, _, _ in points]
        known += near
        estimate = pllmeas.control_for(sorted(dict(ends + near).items()), target)
        if near[0][1] <= target <= near[-1][1]:
            break
    # A chord over 60 mV missed the ring by 0.4 % at 600 MHz and tt, so one more ring runs at the estimate and the
    # settling run locks within a few mV of a measured point.
    # It replaces any short run within 10 mV, which reads up to 0.3 % slow and could make the table fall.
    estimate = round(pllmeas.control_for(near, target), 4)
    nearest = min(points, key=lambda point: abs(point[0] - estimate))
    settled = settled_point(setting, band, estimate, nearest[3], target)
    points = sorted([point for point in points if abs(point[0] - estimate) > 0.01] + [settled], key=lambda point: point[0])
    near = [(vc, f) for vc, f, _, _ in points]
    vc_start = pllmeas.control_for(near, target)
    ring = min(points, key=lambda point: abs(point[0] - vc_start))[3]
    fitted = dict((vc, (f, vbn)) for (vc, f), (_, vbn) in zip(ends, end_bias))
    fitted |= {vc: (f, vbn) for vc, f, vbn, _ in points}
    return band, margin, vc_start, sorted(fitted.items()), ring


def run_loop(setting, name, deck, ratio, counted=True):
    """Run a loop deck and read its reference cycles: edge times, fb - ref offsets and clock counts."""
    before = ngspice_cpu()
    log = ngspice(setting, name, deck.replace("loop.dat", f"{name}.dat"))
    cpu = ngspice_cpu() - before
    wave = pllmeas.read_table(setting.folder / f"{name}.dat", ["time", *LOOP_VECTORS])
    level = setting.vdd / 2
    reference = pllmeas.crossings(wave["time"], wave["v(ref)"], level)
    feedback = pllmeas.crossings(wave["time"], wave["v(fb)"], level)
    if counted:
        clock = pllmeas.crossings(wave["time"], wave["v(xcore.clk_loc)"], level)
        times, offsets, counts = pllmeas.loop_cycles(reference, feedback, clock)
    else:
        times, offsets, counts = pllmeas.loop_cycles(reference, feedback, [])
        counts = np.full(times.size, ratio)
    np.savetxt(setting.folder / f"{name}_cycles.dat", np.column_stack([times, offsets, counts]),
               header="reference edge (s), fb - ref (s), clock cycles in the fb period", fmt="%.6e")
    return wave, times, offsets, counts, cpu, log


# The counter clock's 10 to 90 % rise, read on pll_div clocked through a kit inverter at 600 MHz (tt, 5 ps steps),
# which the stand-in's y edge takes, because that rise paces lb's fall in the counter. In the same run the copy of
# the output stage gave fb the counter's own 93 ps edge when driven from the counter's clock and y nodes, and 91 ps
# from a 160 ps tanh edge.
COUNTER_CLOCK_RISE = 160e-12
# pll_vco's gates on vctrl: 408 loads of 1u x 0.26u (106 um2, about 1.9 pF at 17.5 fF/um2 whether their group is on
# or not) and the replica amplifier's input pair (144 um2, 1.5 pF in saturation, of which its tail follows half
# above the replica loop's bandwidth), so about 2.6 pF of cap_cmim beside Xc2's 0.3 pF. An AC run of pll_vco at tt
# read 3.0 pF in all at 25 MHz in bands 0 and 2, and 1.0 to 1.2 pF at 1 MHz, where the replica loop bootstraps the
# pair.
RING_VCTRL_AREA_UM2 = 1733


def stand_in_tables(setting, ratio, points):
    """The fitted ring's rate (fb's frequency error) and vbn against vctrl, each in rising vctrl, from the tuning
    points (vc, (f, vbn)) mapped through the converter's DC sweep at this corner."""
    vctrls = converter_levels(setting, [vc for vc, _ in points])
    rows = sorted(zip(vctrls, points))
    if any(second[0] - first[0] <= 0 for first, second in zip(rows, rows[1:])):
        raise BenchError("the converter gives no distinct vctrl for every tuning point")
    rate = [(vctrl, f / ratio - REFERENCE_HZ) for vctrl, (_, (f, _)) in rows]
    bias = [(vctrl, vbn) for vctrl, (_, (_, vbn)) in rows]
    return rate, bias


def fitted_stand_ins(setting, ratio, points, phase):
    """Oscillator and dividers in the phase domain, fitted to this corner's tuning, behind the transistor converter.
    outp carries the fb phase in cycles, and the counter's output stage is copied on transistors."""
    rate, bias = stand_in_tables(setting, ratio, points)
    table = ", ".join(f"{vctrl:.5f}, {hertz:.6g}" for vctrl, hertz in rate)
    vbn = ", ".join(f"{vctrl:.5f}, {volts:.4f}" for vctrl, volts in bias)
    side = math.sqrt(RING_VCTRL_AREA_UM2)
    gain = 2 * math.atanh(0.8) / (2 * math.pi * REFERENCE_HZ * COUNTER_CLOCK_RISE)
    text = f"""* Oscillator and dividers fitted to the tuning at {setting.corner}, N = {ratio}: generated by bench/pll_bench.py
.subckt pll_vco vctrl band1 band0 en outp outn vbn vdd vss
brate rate vss v=pwl(v(vctrl), {table})
aphase rate outp fitted_integrate
bzero outn vss v=0
bvbn vbn vss v=pwl(v(vctrl), {vbn})
.model fitted_integrate int(gain=1 out_ic=0 in_offset=0 out_lower_limit=-1e6 out_upper_limit=1e6 limit_range=1e-6)
* the ring's load on vctrl, its gates estimated and its Xc2 copied
xgates vctrl vdd cap_cmim w={side:.1f}u l={side:.1f}u
xc2 vctrl vdd cap_cmim w=10u l=20u
.ends pll_vco
.subckt pll_obuf inp inn out_en en clk_out clk_loc vdd vss
bphase clk_loc vss v=v(inp)-v(inn)
bout clk_out vss v=0
.ends pll_obuf
.subckt pll_prescaler clk mc out vdd vss
bphase out vss v=v(clk)
.ends pll_prescaler
.subckt pll_counter clk ratio4 ratio3 ratio2 ratio1 ratio0 rst mc fb vdd vss
* The load flop's y node rises where the fb phase is whole and falls half a period later, with the counter clock's
* edge. The clock device's gate is held high, as it is when lb falls: with a clock edge of its own, lb and sq float
* between edges and the run stopped with "Timestep too small" on them. The copy delays fb by about 150 ps, which
* the fitted phase does not absorb: the offsets are read on fb itself.
by y vss v=v(vdd)*(1+tanh({gain:.2f}*sin(6.283185307*({REFERENCE_HZ:.6g}*time+v(clk)+{phase:.6f}))))/2
* ngspice's step control ignores charges under chgtol (10 fC), and with only the gates on it the steps straddled
* the edge and fb's delay moved by up to 8 ps from cycle to cycle
xcy y vss cap_cmim w=8.2u l=8.2u
* load flop's output stage, as Xpq, Xnq and Xnqy of pll_counter_tspc with wpq=2u wnq=1u
xpq lb y vdd vdd sg13_lv_pmos w=2u l=0.13u
xnq lb vdd sq vss sg13_lv_nmos w=1u l=0.13u
xnqy sq y vss vss sg13_lv_nmos w=1u l=0.13u
* lb's inverter to l (Xil), l's wire and the gates on l, the count bits' and the mc NAND's summed by type
xilp l lb vdd vdd sg13_lv_pmos w=1u l=0.13u
xiln l lb vss vss sg13_lv_nmos w=0.5u l=0.13u
xcl l vss cparasitic c=4f
xgatesn vss l vss vss sg13_lv_nmos w=4u l=0.13u
xgatesp vdd l vdd vdd sg13_lv_pmos w=8.5u l=0.13u
* fb driver, as Xfb (wn=1.5u wp=3u)
xfbp fb lb vdd vdd sg13_lv_pmos w=3u l=0.13u
xfbn fb lb vss vss sg13_lv_nmos w=1.5u l=0.13u
bmc mc vss v=0
.ends pll_counter
.subckt pll_fmon clk ref start rst count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 done vdd vss
""" + "".join(f"b{port} {port} vss v=0\n" for port in ["count9", "count8", "count7", "count6", "count5", "count4", "count3",
                                                      "count2", "count1", "count0", "done"]) + ".ends pll_fmon\n"
    path = setting.folder / "fitted.spice"
    path.write_text(text)
    return f".include {path}"


def settling_run(setting, ratio, band, points, vc_start, cycles):
    """At least 100 reference cycles with the ring and dividers fitted in the phase domain, the rest transistors.

    The reference falls at 30 ns and the detector leaves reset just after, so the first comparison is the rising
    reference edge at 50 ns against an fb edge REFERENCE_LATE ahead of it.
    """
    period = 1 / REFERENCE_HZ
    first_reference = 50e-9
    # the load flop's clock rises where 25 MHz x time + phase is whole, so this puts that edge REFERENCE_LATE ahead of
    # the first reference edge, and fb the output stage's delay after it
    phase = -((first_reference - REFERENCE_LATE) * REFERENCE_HZ % 1.0)
    extra = [fitted_stand_ins(setting, ratio, points, phase)]
    stop = first_reference + (cycles + 0.5) * period
    fall = first_reference - 0.5 * period
    deck = loop_deck(setting, "settling run", ratio, band, {"vc": vc_start}, stop, SETTLING_MAX_STEP, 0.5e-9,
                     fall, fall + LOCKING_DELAY, extra)
    return run_loop(setting, "settling", deck, ratio, counted=False)


def divider_preset(vdd):
    """pll_div at a count of 2 just after the counter clock's rising edge, with fb low and the prescaler's output high.

    The counter holds its count inverted (d = not count) in TSPC flops, so every node is set, stacks included: a
    stack node left at 0 V rose to the supply at the first step and lifted the dynamic count nodes through the
    gates it shares with them. The prescaler's output stage starts high too, because from 0 V it rose at once and
    clocked the counter early. fb then first rises a counter clock or two in.
    """
    high, low, stacked = vdd, 0.0, vdd - 0.4
    count = {"d0": high, "d1": low, "d2": high, "d3": high, "d0b": low, "d1b": high, "d2b": low, "d3b": low,
             "lb": high, "l": low, "mcb": high, "xmcn.mid": low,
             "x0": low, "x1": low, "x2": high, "x3": high, "xl": low,
             "y0": low, "y1": high, "y2": low, "y3": low, "yl": low,
             "s0": high, "s1": high, "s2": high, "s3": high, "sl": high,
             "u0": high, "u1a": high, "u1b": high, "u2a": high, "u2b": high, "u2c": high, "u3a": high, "u3b": high,
             "u3c": high, "n0": low, "n1a": low, "n1c": low, "n1e": low, "n2a": low, "n2d": stacked, "n2e": low,
             "n2g": low, "n3a": low, "n3e": low, "nla": low, "nlb": low, "nlc": low,
             "xd0.sy": low, "xd1.sy": low, "xd2.sy": low, "xd3.sy": low, "xl.sy": low,
             "xd0.sq": stacked, "xd1.sq": low, "xd2.sq": stacked, "xd3.sq": stacked, "xl.sq": stacked}
    nodes = {f"xdiv.xcnt.{node}": volts for node, volts in count.items()}
    nodes |= {"xdiv.xpre.q1": low, "xdiv.xpre.q1b": high, "xdiv.xpre.q1d": high, "xdiv.xpre.o1": low,
              "xdiv.out": high}
    return nodes


def transistor_run(setting, ratio, band, start, ring, cycles, late, monitor=True):
    """Every loop block on transistors, the ring started oscillating and the slow nodes preset, for a few cycles.

    The counter starts preset and out of reset, so fb first rises a few clock cycles in. The run stops at that edge
    and places the reference then, so that the next fb edge comes late behind a rising reference edge by minus
    late. The detector and pumps are released just after the falling edge ahead of it, as the controller releases
    them on entering LOCKING, so no fb edge falls between the release and the first comparison.
    """
    vdd, target, period = setting.vdd, ratio * REFERENCE_HZ, 1 / REFERENCE_HZ
    step = 1 / (STEPS_PER_CYCLE * target)
    preset = dict(start) | {f"xvco.{node}": volts for node, volts in ring.items() if node not in ("outp", "outn")}
    preset |= {"outp": ring["outp"], "outn": ring["outn"]} | divider_preset(vdd)
    extra = [] if monitor else [f".include {ROOT / 'bench/behavioural/pll_fmon.spice'}"]

    search = (FIRST_FB_CLOCKS + 8) / target
    fall = period + late - 0.5 * period
    finish = fall + 0.5 * period + (cycles + 0.5) * period
    half = vdd / 2
    control = [
        f"stop when v(fb) < {half:.4g}", "run", "delete all",
        f"stop when v(fb) > {half:.4g}", "resume", "delete all",
        "let last = length(time) - 1",
        f"let first_fb = time[last-1] + ({half:.4g} - v(fb)[last-1]) * (time[last] - time[last-1]) / (v(fb)[last] - v(fb)[last-1])",
        "echo first_fb_s = $&first_fb",
        f"let fall = first_fb + {fall:.6g}",
        "let start = fall - 25e-12",
        f"alter @vrefsrc[pulse] = [ {vdd} 0 $&start 50p 50p {0.5 * period - 50e-12:.6g} {period:.6g} ]",
        f"let locking = fall + {LOCKING_DELAY:.3g}",
        f"alter @vlocksrc[pulse] = [ 0 {vdd} $&locking 50p 50p 1 2 ]",
        f"let finish = first_fb + {finish:.6g}",
        "stop when time > $&finish",
        "resume",
    ]
    deck = loop_deck(setting, "transistor run", ratio, band, preset, search + finish, step, None, 1.0, 1.0, extra,
                     control)
    wave, times, offsets, counts, cpu, log = run_loop(setting, "transistor", deck, ratio)

    # the first fb edge that placed the reference must be the run's first rising fb edge, within the search
    found = re.search(r"^first_fb_s = (\S+)", log, re.M)
    edges = pllmeas.crossings(wave["time"], wave["v(fb)"], setting.vdd / 2)
    try:
        first_fb = float(found.group(1)) if found else float("nan")
    except ValueError:
        first_fb = float("nan")
    if edges.size == 0 or not first_fb <= search or abs(first_fb - edges[0]) > step:
        raise BenchError(f"no fb edge within {search * 1e9:.0f} ns of the start to place the reference on")
    return wave, times, offsets, counts, cpu


# Self-test run
# The ring starts from the tuning's running snapshot, as it runs in lock when the product tests itself. The
# monitor's reset is released and its start raised ahead of the reference's first falling edge, which the monitor
# takes start on, so its gate opens at the rising edge after it.
# The row compares the count with the same run's clk_loc over the same gate, so the run's own frequency accuracy
# does not matter, only that every edge is counted. Over the first 100 ns at ff and N = 24 (with the monitor of 563
# MOS) the run took 17866 Newton iterations at 50 steps a cycle, 13835 at 20, and 8160 at 20 with reltol=3e-3 and
# trtol=20. Coarser steps saved nothing, because each point then needs more iterations (7901 at 15 steps, 8212 at
# 12 with reltol=1e-2 and trtol=40), and steps of 111 ps stopped with "Timestep too small" at ff at both ratios, as
# did 167 ps at N = 12 and tt. The step is therefore 83 ps at both ratios, since the monitor's edges, not the
# ring's period, set it. The whole window at ff counted 380 against 380.36 clk/2 cycles of its own clk_loc at
# N = 24 and 192 against 191.68 at N = 12, with clk_loc 0.9 % slower than at 50 steps a cycle.
SELFTEST_STEP = 1 / (20 * 600e6)
SELFTEST_OPTIONS = "reltol=3e-3 trtol=20"
SELFTEST_FALL = 10e-9
SELFTEST_RELEASE = 1e-9
SELFTEST_START = 5e-9
# the gate opens a reference period after the falling edge and done rises two periods after it closes; the run
# ends at done, or two periods after that
SELFTEST_PERIODS = 1 + selftest.GATE_CYCLES + 2 + 2
SELFTEST_VECTORS = ("v(ref)", "v(clk_loc)", "v(xmon.gate)", "v(done)", *(f"v(c{bit})" for bit in reversed(range(10))))


def selftest_deck(setting, ratio, band, vc, ring):
    """Converter, ring, buffer and monitor, with vc held through the filter's output resistance, the ring started
    from ring's node voltages and the monitor started as the controller starts it."""
    vdd, period, step = setting.vdd, 1 / REFERENCE_HZ, SELFTEST_STEP
    stop = SELFTEST_FALL + SELFTEST_PERIODS * period
    b1, b0 = ("high" if bit else "low" for bit in bits(band, 2))
    half = vdd / 2
    start = [f"v(xvco.{node})={ring[node]:.4f}" for node in RING_NODES[:6]]
    start += [f"v({node})={ring[node]:.4f}" for node in RING_NODES[6:]]
    lines = [
        f"* self-test run, N = {ratio}, {setting.corner}", setting.includes(),
        f".option method=trap rshunt=1e12 {SELFTEST_OPTIONS}", f"vdd vdd 0 {vdd}", f"vdrive drive 0 {vdd}",
        f"vhigh high 0 {vdd}", "vlow low 0 0", f"ven en 0 {vdd}", f"vout_en out_en 0 {vdd}",
        "* vc held through the filter's output resistance",
        f"vc vcs 0 {vc:.4f}", "xr vcs vc 0 rppd w=1u l=2u",
        "* reference through kit inverters",
        f"vrefsrc refsrc 0 pulse({reference_pulse(vdd, SELFTEST_FALL)})",
        "xref1 refb refsrc drive 0 sg13g2_inv_1",
        "xref2 ref refb drive 0 sg13g2_inv_4",
        "* monitor reset released, then started, through kit inverters as the controller's flops drive them",
        f"vrstsrc rstsrc 0 pwl(0 0 {SELFTEST_RELEASE:.4g} 0 {SELFTEST_RELEASE + 50e-12:.4g} {vdd})",
        "xrst mon_rst rstsrc drive 0 sg13g2_inv_1",
        f"vstartsrc startsrc 0 pwl(0 {vdd} {SELFTEST_START:.4g} {vdd} {SELFTEST_START + 50e-12:.4g} 0)",
        "xstart mon_start startsrc drive 0 sg13g2_inv_1",
        "xvv vc vctrl en vdd 0 pll_vv",
        f"xvco vctrl {b1} {b0} en outp outn vbn vdd 0 pll_vco",
        "xobuf outp outn out_en en clk_out clk_loc vdd 0 pll_obuf",
        "xmon clk_loc ref mon_start mon_rst c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done vdd 0 pll_fmon",
        "* loads: the fabric, the prescaler (divide-by-2, its output on the counter's wire) and the controller",
        "xload clk_out 0 cap_cmim w=25.8u l=25.8u",
        "xpre clk_loc mc pre_out vdd 0 pll_prescaler",
        "xmc mc high drive 0 sg13g2_inv_1",
        "xpre_w pre_out 0 cparasitic c=8f",
        "xpre_l pre_load pre_out drive 0 sg13g2_inv_1",
        *(f"xl{bit} n{bit} c{bit} drive 0 sg13g2_inv_1" for bit in range(10)),
        "xld nd done drive 0 sg13g2_inv_1",
        "* wire loads as in pll_core",
        "xw_vc vc 0 cparasitic c=15f", "xw_vbn vbn 0 cparasitic c=12f", "xw_vctrl vctrl 0 cparasitic c=9f",
        "xw_outp outp 0 cparasitic c=3f", "xw_outn outn 0 cparasitic c=3f", "xw_loc clk_loc 0 cparasitic c=15f",
        "xw_ref ref 0 cparasitic c=23f",
        ".ic " + " ".join(start),
        f".tran {step:.3g} {stop:.6g} 0 {step:.3g}",
        ".control", ONE_THREAD, "set wr_singlescale", "set wr_vecnames",
        f"save {' '.join(SELFTEST_VECTORS)}",
        f"stop when v(done) > {half:.4g}",
        "run",
        "rusage everything",
        f"wrdata selftest.dat {' '.join(SELFTEST_VECTORS)}",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def start_selftest(setting, ratio, band, vc, ring):
    """The self-test run, started in its own process."""
    return Background(setting, "selftest", selftest_deck(setting, ratio, band, vc, ring))


def finish_selftest(setting, run):
    """The monitor's reading against the ring's frequency over the same gate, once the self-test run has ended.
    Returns the CPU seconds of its process."""
    _, cpu = run.finish()
    wave = pllmeas.read_table(setting.folder / "selftest.dat", ["time", *SELFTEST_VECTORS])
    level = setting.vdd / 2
    if pllmeas.crossings(wave["time"], wave["v(done)"], level).size == 0:
        raise BenchError(f"the monitor's done never rose in the self-test run; see {setting.folder / 'selftest.log'}")
    opened, closed = selftest.gate_window(wave["time"], wave["v(xmon.gate)"], level)
    clock = pllmeas.crossings(wave["time"], wave["v(clk_loc)"], level)
    frequency = selftest.window_frequency(clock, opened, closed)
    count = selftest.count_from_levels([wave[f"v(c{bit})"][-1] for bit in reversed(range(10))], setting.vdd)
    reading = selftest.reading_hz(count)
    expected = selftest.expected_count(frequency, opened, closed)
    print("note: the selftest figures come from the self-test run: converter, ring, buffer and monitor on "
          "transistors, vc held at the tuning's vc for the ratio in the band it chose, the ring started from the "
          "tuning's running snapshot, in its own ngspice process beside the bench's other runs. "
          "selftest_frequency_mhz is clk_loc's mean frequency between the monitor's gate edges, "
          "selftest_expected_count the clk/2 cycles it gives over that gate, selftest_count_slip the count's "
          "distance from it, and selftest_reading_mhz the count x 2 x 25 MHz / 32")
    setting.figure("selftest_count", count)
    setting.figure("selftest_expected_count", expected)
    setting.figure("selftest_count_slip", abs(count - expected))
    setting.figure("selftest_frequency_mhz", frequency / 1e6, 6)
    setting.figure("selftest_reading_mhz", reading / 1e6, 6)
    setting.figure("selftest_error_pct", selftest.error_pct(reading, frequency))
    setting.figure("selftest_gate_ns", (closed - opened) * 1e9, 6)
    setting.figure("selftest_cpu_s", cpu)
    return cpu


STEP_CYCLES = 60


def cpu_used():
    """The bench's own CPU and that of its ngspice runs that have ended."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    return ngspice_cpu() + own.ru_utime + own.ru_stime


def step_comparison(setting, ratio, band, points, vc_start, times, offsets):
    """The loop model against the settling run on the same phase step, from the same vc and at the same corner, with
    its parameters from this bench's fitted table and its own block runs. Returns the CPU seconds it took."""
    sys.path.insert(0, str(ROOT))
    import model_bench
    import step_model
    from model import loop as model_loop, params as model_params
    start = cpu_used()
    try:
        temperature = float(setting.need("SIGNOFF_TEMP"))
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is not a number: {os.environ['SIGNOFF_TEMP']!r}") from None
    vbn = float(np.interp(vc_start, [vc for vc, _ in points], [value for _, (_, value) in points]))
    # the bias runs span the vbn of the points near lock, not the window's ends, which a step never reaches
    low, high = window(setting.vdd)
    near = [value for vc, (_, value) in points if low < vc < high]
    blocks = step_model.block_tables(setting, ngspice, ratio, band, vc_start, vbn, (min(near), max(near)))
    before = cpu_used()
    pfd = model_bench.detector(setting)
    detector_cpu = cpu_used() - before
    # the settling run's cycles against the model's, matched by reference edge
    index = np.rint((times - times[0]) * REFERENCE_HZ).astype(int)
    if index.size < STEP_CYCLES or np.any(index[:STEP_CYCLES] != np.arange(STEP_CYCLES)):
        raise BenchError(f"the settling run misses a feedback edge within its first {STEP_CYCLES} reference cycles")
    path = setting.folder / "step_parameters.json"
    try:
        model_params.save(step_model.parameters(setting, temperature, ratio, band, points, blocks, pfd), path)
        parameters = model_params.load(path)
        before = cpu_used()
        _, model = model_loop.step_response(parameters, ratio, band, vc_start, -offsets[0], index[-1] + 1, temperature)
        model_cpu = cpu_used() - before
    except (model_loop.ModelError, model_params.ParameterError) as error:
        raise BenchError(f"loop model: {error}") from None
    model = model[index]
    np.savetxt(setting.folder / "step_compare.dat", np.column_stack([index, times, offsets, model]),
               header="generated by bench/pll_bench.py: reference cycle, reference edge of the settling run (s), "
                      "fb - ref of the settling run (s), fb - ref of the loop model (s)", fmt=["%d", "%.6e", "%.6e", "%.6e"])
    error = pllmeas.step_error(offsets, model, STEP_CYCLES)
    locked, mean = pllmeas.locked_cycles(model, np.full(model.size, ratio), ratio, model[0])
    print("note: the model figures come from the loop model (model/loop.py) with parameters from this bench's fitted "
          "table and its own block runs at this corner (step_parameters.json), on the settling run's step from the "
          f"same vc. step_error_pct is the rms of model - settling run over the first {STEP_CYCLES} reference cycles, "
          "as a share of the settling run's rms over them")

    icp, ir, _ = parameters.bias_terms(vc_start, ratio, band, temperature)
    vx = parameters.mr_voltage(ir, temperature)
    setting.figure("step_icp_ua", icp * 1e6)
    setting.figure("step_ir_ua", ir * 1e6)
    setting.figure("step_r_kohm", 1e-3 / parameters.mr_conductance(vx, temperature))
    setting.figure("step_kvco_ghz_per_v", parameters.kvco(vc_start, band, temperature) / 1e9)
    setting.figure("step_ir_pole_khz", parameters.ir_pole(ratio) / 1e3)
    setting.figure("step_reset_up_ps", parameters.reset_up * 1e12)
    setting.figure("step_reset_dn_ps", parameters.reset_dn * 1e12)
    for name, seconds in blocks["cpu"].items():
        setting.figure(f"step_{name}_cpu_s", seconds)
    setting.figure("step_detector_cpu_s", detector_cpu)
    setting.figure("model_step_cpu_s", model_cpu)
    setting.figure("model_locked_cycles", locked)
    setting.figure("model_mean_offset_ps", mean * 1e12)
    setting.figure("step_error_pct", 100 * error)
    used = cpu_used() - start
    setting.figure("step_cpu_s", used)
    return used


# Pump mismatch and reference spur

# Fixed seeds of the pump mismatch draws. The largest magnitude of ten draws has its median at 1.83 sigma
# (the half-normal's 0.5^(1/10) quantile).
MISMATCH_SEEDS = (101, 102, 103, 104, 105, 106, 107, 108, 109, 110)
MISMATCH_SIGMA = 1.83
# 50 ps steps moved no term by more than 0.4 ps against 20 ps (ff, N = 24, seeds 104 and 105) at half the CPU
MISMATCH_STEP = 50e-12
# The first update settles the dump nodes, so the second, at 42 ns, is the one integrated
MISMATCH_UPDATES = (2e-9, 42e-9)
MISMATCH_WINDOW = (41e-9, 50e-9)
# the pump's input diode sits near this voltage, which sizes the kit resistor that feeds it Icp
PUMP_INPUT_V = 0.32
RHIGH_SHEET = 1360.0
# the transistor run's first cycles still carry most of its 0.75 ns start, so the spur is read over the last ones
SPUR_CYCLES = 5
CP2_GAIN = 4.0


def mismatch_header(setting, seed):
    """The corner's header with the kit's MOS mismatch section in place of its own, and the seed."""
    text = setting.header.read_text()
    section = re.compile(rf"^(\.lib\s+\S*cornerMOSlv\.lib\s+)mos_{setting.process}\s*$", re.M | re.I)
    if len(section.findall(text)) != 1:
        raise BenchError(f"{setting.header} has no single line for the kit's mos_{setting.process} section")
    text = section.sub(lambda found: f"{found.group(1)}mos_{setting.process}_mismatch", text)
    text = re.sub(r"^\.option\s+seed\s*=.*$", "", text, flags=re.M | re.I)
    path = setting.folder / f"mismatch_header_{seed}.spice"
    path.write_text(text.rstrip("\n") + f"\n.option seed={seed}\n")
    return path


def pump_charge_deck(setting, header, title, vc, vx, icp, width):
    """One pll_cp fed Icp through a kit resistor, with vc and vx held through kit resistors at the settled point
    and equal UP and DN pulses of the detector's reset width through kit inverters every 40 ns."""
    vdd = setting.vdd
    squares = (vdd - PUMP_INPUT_V) / icp / RHIGH_SHEET
    stand_ins = [f".include {ROOT / 'bench/behavioural' / cell}.spice" for cell in setting.stand_ins]
    period = 1 / REFERENCE_HZ
    first, second = MISMATCH_UPDATES
    start, stop = MISMATCH_WINDOW
    lines = [f"* {title}", *stand_ins, f".include {header}", f".include {setting.netlist}", f".include {setting.cells}",
             ".option method=trap gminsteps=0", f"vdd vdd 0 {vdd}", "xhi hi 0 vdd 0 sg13g2_inv_1",
             f"xri vdd icpr 0 rhigh w=1u l={squares:.3f}u", "vmi icpr icp 0", "xwi icp 0 cparasitic c=9f",
             f"vqc qcs 0 {vc:.4f}", "xrqc qcs qcr 0 rppd w=2u l=1.4u", "vmq1 qcr qc 0",
             f"vqx qxs 0 {vx:.4f}", "xrqx qxs qxr 0 rppd w=2u l=1.4u", "vmq2 qxr qx 0",
             f"vpa pa 0 pulse(0 {vdd} {first:.4g} 50p 50p {width:.4g} {period:.4g})",
             f"vpb pb 0 pulse({vdd} 0 {first:.4g} 50p 50p {width:.4g} {period:.4g})",
             "xiu1 upa pa vdd 0 sg13g2_inv_1", "xiu up upa vdd 0 sg13g2_inv_1",
             "xiub1 upba pb vdd 0 sg13g2_inv_1", "xiub upb upba vdd 0 sg13g2_inv_1",
             "xid1 dna pa vdd 0 sg13g2_inv_1", "xid dn dna vdd 0 sg13g2_inv_1",
             "xidb1 dnba pb vdd 0 sg13g2_inv_1", "xidb dnb dnba vdd 0 sg13g2_inv_1",
             "xq up upb dn dnb qc qx icp hi vdd 0 pll_cp",
             f".tran {MISMATCH_STEP:.3g} {second + 10e-9:.4g}",
             ".control", ONE_THREAD, "run",
             "let qvc = -i(vmq1) * 1e15", f"meas tran charge integ qvc from={start:.4g} to={stop:.4g}",
             "let input = i(vmi) * 1e6", f"meas tran current avg input from={second - 20e-9:.4g} to={start:.4g}",
             'echo "pump_charge_fc = $&charge"', 'echo "pump_icp_ua = $&current"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mismatch_terms(setting, vc, vx, icp, width):
    """The phase offset that cancels each seed's extra net charge per update of CP1 into vc, against the same
    deck without mismatch. Returns the terms (s), the nominal charge (C), the deck's own Icp (A) and its CPU."""
    import model_bench
    before = cpu_used()
    runs = {"mismatch_nominal": ("nominal", setting.header)}
    runs |= {f"mismatch_{seed}": (f"seed {seed}", mismatch_header(setting, seed)) for seed in MISMATCH_SEEDS}
    charges, currents = [], []
    for name, (title, header) in runs.items():
        deck = pump_charge_deck(setting, header, f"pump charge per update, {title}, {setting.corner}", vc, vx, icp,
                                width)
        log = ngspice(setting, name, deck)
        try:
            values = model_bench.echoed_values(log, ("pump_charge_fc", "pump_icp_ua"))
        except model_bench.CharacterisationError as error:
            raise BenchError(f"{name}.sp: {error}") from None
        charges.append(values["pump_charge_fc"] * 1e-15)
        currents.append(values["pump_icp_ua"] * 1e-6)
    nominal, deck_icp = charges[0], currents[0]
    try:
        terms = pllmeas.mismatch_terms(charges[1:], nominal, deck_icp)
    except pllmeas.MeasureError as error:
        raise BenchError(f"pump mismatch: {error}") from None
    return terms, nominal, deck_icp, cpu_used() - before


def step_parameters(setting):
    """The step model's parameters that step_comparison wrote, and the corner's temperature."""
    sys.path.insert(0, str(ROOT))
    from model import params as model_params
    try:
        temperature = float(setting.need("SIGNOFF_TEMP"))
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is not a number: {os.environ['SIGNOFF_TEMP']!r}") from None
    try:
        return model_params.load(setting.folder / "step_parameters.json"), temperature
    except model_params.ParameterError as error:
        raise BenchError(f"step model parameters: {error}") from None


def mismatch_figures(setting, ratio, band, start):
    """The pump mismatch terms at the settled point, with Icp and the reset width from this bench's step model."""
    from model import params as model_params
    parameters, temperature = step_parameters(setting)
    try:
        icp = parameters.bias_terms(start["vc"], ratio, band, temperature)[0]
    except model_params.ParameterError as error:
        raise BenchError(f"step model parameters: {error}") from None
    width = 0.5 * (parameters.reset_up + parameters.reset_dn)
    terms, nominal, deck_icp, cpu = mismatch_terms(setting, start["vc"], start["vx"], icp, width)
    print("note: static_phase_error_ps is |mean_offset_ps| from the settling run plus the largest magnitude of the "
          "pump mismatch terms. Each term comes from one pll_cp at this corner with the kit's MOS mismatch section and "
          f"a fixed seed ({', '.join(str(seed) for seed in MISMATCH_SEEDS)}), fed about Icp through a kit resistor, "
          "vc and vx held at the settled point through kit resistors, and equal UP and DN pulses of the detector's "
          "reset width through kit inverters (which draw mismatch too): CP1's net charge into vc over the second "
          "update, less that of the same deck without mismatch, divided by the deck's own Icp. A term is the fb - ref "
          "offset that cancels that charge, so a net positive charge gives a negative term (fb early). The largest of "
          f"{len(MISMATCH_SEEDS)} draws stands for about {MISMATCH_SIGMA:g} sigma")
    for seed, term in zip(MISMATCH_SEEDS, terms):
        setting.figure(f"mismatch_seed{seed}_ps", term * 1e12)
    setting.figure("mismatch_sigma_ps", float(np.std(terms, ddof=1)) * 1e12)
    setting.figure("mismatch_worst_ps", max(abs(term) for term in terms) * 1e12)
    setting.figure("mismatch_nominal_charge_fc", nominal * 1e15)
    setting.figure("mismatch_icp_ua", deck_icp * 1e6)
    setting.figure("mismatch_pulse_ps", width * 1e12)
    setting.figure("mismatch_cpu_s", cpu)
    return terms, cpu


def mismatch_kick(setting, ratio, band, vc, terms):
    """The kick on vc that the largest mismatch term gives through CP2 each reference cycle: (height, tau, offset,
    C2 with the converter), with Icp, R and the filter from this bench's step model at the settled vc."""
    from model import params as model_params
    parameters, temperature = step_parameters(setting)
    offset = max(terms, key=abs)
    try:
        icp, ir, _ = parameters.bias_terms(vc, ratio, band, temperature)
        resistance = 1 / parameters.mr_conductance(parameters.mr_voltage(ir, temperature), temperature)
        c2 = parameters.c2 + parameters.converter_capacitance(vc)
    except model_params.ParameterError as error:
        raise BenchError(f"step model parameters: {error}") from None
    height, tau = pllmeas.mismatch_kick(offset, icp, CP2_GAIN, parameters.c1, c2, resistance)
    return height, tau, offset, c2


def spur_figures(setting, points, vc, settling, settled_times, transistor, transistor_times, clock, kick):
    """Reference sidebands of the output: from the transistor run's clock edges and its vc ripple over its last
    cycles, and from the settling run's vc ripple once settled, each through Kvco at the settled vc, that ripple
    also with the mismatch kick (height, tau) added from each reference edge."""
    before = cpu_used()
    if transistor_times.size <= SPUR_CYCLES or settled_times.size <= SETTLED_CYCLES:
        raise BenchError("too few reference cycles to read the spur over")
    kvco = pllmeas.slope_at([(vc_point, f) for vc_point, (f, _) in points], vc)
    start, stop = transistor_times[-SPUR_CYCLES - 1], transistor_times[-1]
    edges = clock[(clock >= start) & (clock <= stop)]
    spur = pllmeas.edge_spur(edges, REFERENCE_HZ)
    ripple = pllmeas.ripple_spur(transistor["time"], transistor["v(xcore.vc)"], kvco, REFERENCE_HZ, start, stop)
    first, last = settled_times[-SETTLED_CYCLES - 1], settled_times[-1]
    settled = pllmeas.ripple_spur(settling["time"], settling["v(xcore.vc)"], kvco, REFERENCE_HZ, first, last)
    kicked = pllmeas.ripple_spur(settling["time"], settling["v(xcore.vc)"], kvco, REFERENCE_HZ, first, last,
                                 kick=(first, *kick))
    print(f"note: spur_transistor_dbc is the 25 MHz sideband of clk_loc in the transistor run, from its rising edges "
          f"over the last {SPUR_CYCLES} reference cycles, fitted as a quadratic (period and drift) plus sinusoids at "
          "25, 50 and 75 MHz, as narrowband phase modulation. The first cycles still correct the run's 0.75 ns start, "
          "with longer UP pulses than in lock, so the figure is above the locked spur. spur_vc_dbc is the same "
          "window's 25 MHz ripple on vc through Kvco at the settled vc (from the fitted table), and spur_settled_dbc "
          f"the settling run's over its last {SETTLED_CYCLES} cycles, which lock with the pumps, detector, bias, "
          "filter and converter on transistors. spur_kick_dbc adds to that ripple the kick that the largest pump "
          "mismatch term gives through CP2 at each reference edge: the loop settles where CP1's net charge is "
          f"cancelled, and CP2 then puts {CP2_GAIN:g} x Icp x the term into vx, which lifts vc by that charge over C2 "
          "(the filter's and the converter's, from the step model) and decays with R C1 C2 / (C1 + C2). spur_dbc is "
          "the larger of spur_transistor_dbc and spur_kick_dbc")
    setting.figure("spur_dbc", max(spur[0], kicked[0]))
    setting.figure("spur_transistor_dbc", spur[0])
    setting.figure("spur_h2_dbc", spur[1])
    setting.figure("spur_h3_dbc", spur[2])
    setting.figure("spur_vc_dbc", ripple[0])
    setting.figure("spur_settled_dbc", settled[0])
    setting.figure("spur_kick_dbc", kicked[0])
    setting.figure("spur_kvco_ghz_per_v", kvco / 1e9)
    used = cpu_used() - before
    setting.figure("spur_cpu_s", used)
    return used


def fb_rise(setting, wave, times):
    """fb's mean 10 to 90 % rise at the detector input over the fb edges near the given reference edges."""
    half = 0.5 / REFERENCE_HZ
    rise, _ = pllmeas.rise_time(wave["time"], wave["v(fb)"], 0.1 * setting.vdd, 0.9 * setting.vdd, times[0] - half,
                                times[-1] + half)
    return rise


def loop_bench(setting, ratio, cycles, whole):
    before = ngspice_cpu()
    band, margin, vc_start, points, ring = start_point(setting, ratio)
    tuning_cpu = ngspice_cpu() - before
    setting.figure("band", band)
    setting.figure("band_margin_pct", 100 * margin)
    setting.figure("vc_start_v", vc_start)
    setting.figure("tuning_cpu_s", tuning_cpu)
    monitor = None if whole else start_selftest(setting, ratio, band, vc_start, ring)
    try:
        loop_figures(setting, ratio, cycles, whole, band, vc_start, points, ring, tuning_cpu, monitor)
    finally:
        if monitor is not None:
            monitor.stop()


def loop_figures(setting, ratio, cycles, whole, band, vc_start, points, ring, tuning_cpu, monitor):
    if whole:
        print("note: one run, every block on transistors (the whole deck), the counter preset")
        wave, times, offsets, counts, cpu = transistor_run(setting, ratio, band, {"vc": vc_start}, ring, cycles, REFERENCE_LATE)
        settled, power_wave, power_times = (times, offsets, counts), wave, times
    else:
        print("note: two runs. locked_cycles and the offsets come from the settling run, with the ring, buffer and "
              "dividers fitted in the phase domain behind a transistor copy of the counter's output stage, and the "
              "rest, converter included, on transistors. Power, counts, the correction and the "
              "fit come from the transistor run, started at the settled vc, vx and I_R gate with fb "
              f"{TRANSISTOR_STEP * 1e9:g} ns late and the counter preset so that fb first rises a few clock cycles in, "
              "in which the monitor (held in reset, outside the loop) is left out. "
              "A late fb must raise vc and an early one lower it, so correction_sign_errors counts a vc_drift_mv, "
              "vc's change between 1 ns ahead of the first comparison and 1 ns ahead of the edge after the tenth, "
              "whose sign differs from that of the mean offset")
        wave, times, offsets, counts, cpu, _ = settling_run(setting, ratio, band, points, vc_start, cycles)
        settled = (times, offsets, counts)
        start = {node: float(wave[f"v(xcore.{node})"][-1]) for node in ("vc", "vx")}
        start["xbias.filtered_gate"] = float(wave["v(xcore.xbias.filtered_gate)"][-1])
        setting.figure("settling_cpu_s", cpu)
        setting.figure("settled_vc_v", start["vc"])
        step_cpu = step_comparison(setting, ratio, band, points, vc_start, times, offsets)
        power_wave, power_times, t_offsets, t_counts, t_cpu = transistor_run(setting, ratio, band, start, ring,
                                                                             IN_LOCK_CYCLES, -TRANSISTOR_STEP,
                                                                             monitor=False)
        setting.figure("transistor_cpu_s", t_cpu)
        setting.figure("transistor_cycles", power_times.size)
        setting.figure("count_errors", int(np.sum(t_counts != ratio)))
        # vc as the first reference edge arrives, against its mean over the half period after the last one
        time, vc = power_wave["time"], power_wave["v(xcore.vc)"]
        vc_change = pllmeas.mean_over(time, vc, power_times[-1], time[-1]) - float(np.interp(power_times[0], time, vc))
        setting.figure("transistor_first_offset_ps", t_offsets[0] * 1e12)
        setting.figure("transistor_mean_offset_ps", float(np.mean(t_offsets)) * 1e12)
        setting.figure("transistor_vc_change_mv", vc_change * 1e3)
        # The sign is judged on vc ahead of the first comparison and of the edge after the tenth, where the pumps'
        # ripple on vx has died, because the ripple after the last update can outweigh ten updates' net charge
        drift = pllmeas.vc_drift(time, vc, power_times[0], power_times[-1] + 1 / REFERENCE_HZ)
        setting.figure("vc_drift_mv", drift * 1e3)
        setting.figure("correction_sign_errors", int(pllmeas.correction_sign(t_offsets, drift) < 0))
        clock = pllmeas.crossings(time, power_wave["v(xcore.clk_loc)"], setting.vdd / 2)
        table = [(vc_point, f) for vc_point, (f, _) in points]
        error = pllmeas.fit_error(time, vc, clock, table, power_times[0], power_times[-1])
        setting.figure("fit_error_pct", abs(100 * error))
        setting.figure("fit_error_signed_pct", 100 * error)
        cpu += t_cpu
        settling_rise = fb_rise(setting, wave, times[-SETTLED_CYCLES:])
        transistor_rise = fb_rise(setting, power_wave, power_times)
        print("note: fb_rise_settling_ps and fb_rise_transistor_ps are fb's mean 10 to 90 % rise at the detector "
              f"input over the settling run's last {SETTLED_CYCLES} cycles (the counter's output stage copied behind "
              "the fitted phase) and over the transistor run (the counter), read on a monotone cubic through the "
              "simulator's points")
        setting.figure("fb_rise_settling_ps", settling_rise * 1e12)
        setting.figure("fb_rise_transistor_ps", transistor_rise * 1e12)
        setting.figure("fb_rise_ratio", settling_rise / transistor_rise)
        terms, mismatch_cpu = mismatch_figures(setting, ratio, band, start)
        height, tau, offset, c2 = mismatch_kick(setting, ratio, band, start["vc"], terms)
        setting.figure("spur_kick_offset_ps", offset * 1e12)
        setting.figure("spur_kick_c2_pf", c2 * 1e12)
        setting.figure("spur_kick_uv", height * 1e6)
        setting.figure("spur_kick_tau_ns", tau * 1e9)
        spur_cpu = spur_figures(setting, points, start["vc"], wave, times, power_wave, power_times, clock,
                                (height, tau))
        figure_cpu = mismatch_cpu + spur_cpu

    times, offsets, counts = settled
    if times.size < cycles // 2:
        raise BenchError(f"only {times.size} of {cycles} reference cycles have a feedback edge near them")
    locked, mean = pllmeas.locked_cycles(offsets, counts, ratio, offsets[0])
    last = min(SETTLED_CYCLES, power_times.size - 1)
    power = pllmeas.average_power(power_wave["time"], power_wave["i(vdd)"], setting.vdd, power_times[-last - 1],
                                  power_times[-1])
    setting.figure("locked_cycles", locked)
    setting.figure("power_mw", power * 1e3)
    setting.figure("initial_offset_ns", offsets[0] * 1e9)
    setting.figure("mean_offset_ps", mean * 1e12)
    if not whole:
        setting.figure("static_phase_error_ps", pllmeas.static_phase_error(mean, terms) * 1e12)
    setting.figure("settled_pp_ps", pllmeas.settled_span(offsets, SETTLED_CYCLES) * 1e12)
    setting.figure("reference_cycles", times.size)
    setting.figure("loop_cpu_s", cpu)
    if whole:
        setting.figure("bench_cpu_s", cpu + tuning_cpu)
        return
    selftest_cpu = finish_selftest(setting, monitor)
    setting.figure("bench_cpu_s", cpu + tuning_cpu + step_cpu + figure_cpu + selftest_cpu)


def selftest_bench(setting, ratio):
    """The self-test run alone, after the same tuning as the loop bench's, for measuring its cost by hand."""
    before = ngspice_cpu()
    band, margin, vc_start, _, ring = start_point(setting, ratio)
    tuning_cpu = ngspice_cpu() - before
    setting.figure("band", band)
    setting.figure("vc_start_v", vc_start)
    setting.figure("tuning_cpu_s", tuning_cpu)
    monitor = start_selftest(setting, ratio, band, vc_start, ring)
    try:
        cpu = finish_selftest(setting, monitor)
    finally:
        monitor.stop()
    setting.figure("bench_cpu_s", cpu + tuning_cpu)


# Start as the product starts

# CAL's settle state ahead of LOCKING, and the band and preset that its search ends on
SETTLE_CYCLES = 32
START_CYCLES = 300
SEARCH_BAND = 3
START_VECTORS = ("v(ref)", "v(fb)", "v(near)", "v(ir_fast)", "v(preset1)", "v(pfd_rst)", "v(xcore.vc)", "v(xcore.vx)",
                 "v(xcore.xbias.filtered_gate)")
# The I_R map spans the band's vbn over the window and this much more on each side, in this many points
MAP_MARGIN = 0.01
MAP_POINTS = 41
# runs of the ring and the bias cell at the high tap, and how near their vc must come
SEARCH_RUNS = 4
SEARCH_AGREEMENT = 2e-3
# At SETTLING_MAX_STEP the start run at N = 12 and ff stopped with "Timestep too small" 1.58 us after LOCKING, on
# the fitted counter's y edge, while the detector's idle nodes rang from step to step under trap. 300 ps passed
# that point, and so did gear at 400 ps, which took a fifth more CPU than 300 ps over the first 3.3 us.
START_MAX_STEP = 300e-12
# LOCKING times out after 1024 cycles, which the detector's emulation does not follow
MODEL_CYCLES = 1000


def preset_tap(setting):
    """vc as pll_lf's preset holds it at the high tap (11), from an operating point of the filter alone."""
    import model_bench
    lines = [f"* high preset tap at {setting.corner}", setting.includes(), ".option gminsteps=0 rshunt=1e12",
             f"vdd vdd 0 {setting.vdd}", *model_bench.logic_nets(), "xlf vc vx ir hi hi vdd 0 pll_lf",
             ".control", ONE_THREAD, "op", "let tap = v(vc)", 'echo "preset_tap_v = $&tap"', ".endc", ".end"]
    log, cpu = timed_ngspice(setting, "search_tap", "\n".join(lines) + "\n")
    return echoed(log, ["preset_tap_v"])["preset_tap_v"], cpu


def echoed(log, names):
    import model_bench
    try:
        return model_bench.echoed_values(log, names)
    except model_bench.CharacterisationError as error:
        raise BenchError(str(error)) from None


def search_bias_deck(setting, ratio, band, vbn, vc_lock, sweep):
    """Two copies of pll_bias, each feeding a pll_cp and a pll_lf as in pll_core. The first holds the search's end
    (band 3, preset 11, ir_fast high) at the ring's vbn there, the second the loop's band with the preset off and
    vc at the lock point, whose vbn is swept for I_R against the filtered gate and vx."""
    import model_bench
    import step_model
    vdd = setting.vdd
    low, high, count = sweep
    ratio_pins = " ".join(step_model.pins(ratio, 5))
    lines = [f"* search end and I_R map, N = {ratio}, {setting.corner}", setting.includes(),
             ".option gminsteps=0 rshunt=1e12", f"vdd vdd 0 {vdd}", *model_bench.logic_nets(),
             *step_model.state_lines(vdd, "idle")]
    copies = (("s", SEARCH_BAND, "hi", "hi hi", vbn), ("m", band, "lo", "lo lo", 0.5 * (low + high)))
    for name, copy_band, fast, preset, level in copies:
        lines += [f"* band {copy_band}, ir_fast {fast}, preset {preset}",
                  f"vvbn{name} vbns{name} 0 {level:.4f}", f"xrv{name} vbns{name} vbn{name} 0 rppd w=1u l=2u",
                  f"xb{name} vbn{name} {ratio_pins} {' '.join(step_model.pins(copy_band, 2))} {fast} icpb{name} "
                  f"irb{name} hi vdd 0 pll_bias",
                  f"vmi{name} icpb{name} icp{name} 0", f"vmr{name} irb{name} ir{name} 0",
                  f"xwi{name} icp{name} 0 cparasitic c=9f", f"xwr{name} ir{name} 0 cparasitic c=9f",
                  f"xcp{name} up upb dn dnb vc{name} vx{name} icp{name} hi vdd 0 pll_cp",
                  f"xlf{name} vc{name} vx{name} ir{name} {preset} vdd 0 pll_lf"]
    lines.append(f"vvcm vcm 0 {vc_lock:.4f}")
    step = (high - low) / (count - 1)
    runs = ["op", "let search_vc = v(vcs)", "let search_vx = v(vxs)", "let search_gate = v(xbs.filtered_gate)",
            "let search_ir = i(vmrs)",
            *(f'echo "{quantity} = $&{quantity}"' for quantity in ("search_vc", "search_vx", "search_gate", "search_ir")),
            f"dc vvbnm {low:.4f} {high + 0.5 * step:.4f} {step:.5f}",
            "wrdata search_map.dat v(xbm.filtered_gate) i(vmrm) v(vxm)"]
    return "\n".join([*lines, ".control", ONE_THREAD, "set wr_singlescale", "set wr_vecnames", *runs, ".endc",
                      ".end"]) + "\n"


def search_end(setting, ratio, band, points, vc_lock):
    """Where the band search leaves the loop at this corner: vc at band 3's high tap, the ring's vbn there, and the
    bias cell's filtered gate, I_R and vx with ir_fast high. Also the loop band's I_R against its filtered gate and
    vx, for reading I_R off a run. Returns the state, the map and the CPU seconds of each kind of run.

    While a preset is on, the clamp ties vx to the ladder, so I_R lifts the ladder and vc with it (from 0.866 to
    0.904 V at ff and N = 12). The ring runs at the vc that the bias cell's operating point gives, until the two
    agree within SEARCH_AGREEMENT."""
    tap, tap_cpu = preset_tap(setting)
    levels = [value for _, (_, value) in points]
    sweep = (min(levels) - MAP_MARGIN, max(levels) + MAP_MARGIN, MAP_POINTS)
    cpu = {"search_tap": tap_cpu, "search_ring": 0.0, "search_bias": 0.0}
    vc = tap
    for _ in range(SEARCH_RUNS):
        before = ngspice_cpu()
        (_, frequency, vbn), = tuning(setting, SEARCH_BAND, [round(vc, 4)])
        cpu["search_ring"] += ngspice_cpu() - before
        deck = search_bias_deck(setting, ratio, band, vbn, vc_lock, sweep)
        log, seconds = timed_ngspice(setting, "search_bias", deck)
        cpu["search_bias"] += seconds
        values = echoed(log, ["search_vc", "search_vx", "search_gate", "search_ir"])
        if abs(values["search_vc"] - round(vc, 4)) < SEARCH_AGREEMENT:
            break
        vc = values["search_vc"]
    else:
        raise BenchError(f"vc at the high tap and the ring's vbn there did not agree within {SEARCH_RUNS} runs")
    table = pllmeas.read_table(setting.folder / "search_map.dat", ["v-sweep", "v(xbm.filtered_gate)", "i(vmrm)",
                                                                    "v(vxm)"])
    state = {"vc": values["search_vc"], "vx": values["search_vx"], "gate": values["search_gate"],
             "ir": values["search_ir"], "vbn": vbn, "frequency": frequency, "tap": tap, "ring_vc": round(vc, 4)}
    ir_map = {"gate": table["v(xbm.filtered_gate)"], "ir": table["i(vmrm)"], "vx": table["v(vxm)"]}
    return state, ir_map, cpu


def detector_control(vdd, first, edges, source):
    """ngspice control lines that run to a quarter period ahead of the rising reference edge at first (edge -1,
    the one ahead of LOCKING's), then step from one rising reference edge to the next and emulate pll_lockdet's
    count and the sequencer's ir_fast rule on v(near) read at each crossing of v(ref), as the controller's first
    synchroniser flop samples it, for up to edges edges, counting only samples from compared cycles as pllmeas's
    LockDetector does. Where the rule drops ir_fast, the pulse of source (a kit
    inverter's input) is set to rise LOCKING_DELAY after that edge, and the run goes on to its end. Each sample and
    the edge at which ir_fast falls are echoed for the bench to check."""
    half = f"{vdd / 2:.4g}"
    period = 1 / REFERENCE_HZ
    return [
        f"stop when time > {first - 0.25 * period:.9g}", "run", "delete all",
        "let refedge = -1", "let nearmeta = 0", "let nearseen = 0", "let hitcount = 0",
        f"while refedge < {edges - 1}",
        f"stop when v(ref) > {half}", "resume", "delete all",
        "let last = length(time) - 1",
        *stopped_short(f"v(ref)[last-1] > {half}", f"v(ref)[last] < {half}"),
        f"let crossshare = ({half} - v(ref)[last-1]) / (v(ref)[last] - v(ref)[last-1])",
        "let crosstime = time[last-1] + crossshare * (time[last] - time[last-1])",
        "let nearlevel = v(near)[last-1] + crossshare * (v(near)[last] - v(near)[last-1])",
        "let settledcount = hitcount",
        "if refedge > 0", "if nearseen > 0.5", f"if refedge > {pllmeas.COMPARED_EDGE - 0.5}",
        "let hitcount = hitcount + 1", "else", "let hitcount = 0", "end", "else", "let hitcount = 0", "end", "end",
        "let nearseen = nearmeta",
        f"if nearlevel > {half}", "let nearmeta = 1", "else", "let nearmeta = 0", "end",
        'echo "near_sample $&refedge $&nearmeta"',
        f"if settledcount > {pllmeas.SETTLED_CYCLES - 0.5}",
        f"let irfall = crosstime + {LOCKING_DELAY:.3g}",
        f"alter @{source}[pulse] = [ 0 {vdd} $&irfall 50p 50p 1 2 ]",
        'echo "ir_fast_fall_edge = $&refedge"',
        "break", "end",
        f"stop when v(ref) < {half}", "resume", "delete all",
        "let last = length(time) - 1",
        *stopped_short(f"v(ref)[last-1] < {half}", f"v(ref)[last] > {half}"),
        "let refedge = refedge + 1",
        "end",
        "resume",
    ]


def stopped_short(*conditions):
    """Control lines that end ngspice with an error when any condition shows that the last resume stopped away from
    the reference edge it waited for. A transient that ngspice aborts ends there, and the next resume would start
    the run again from its beginning in a new plot."""
    lines = []
    for condition in conditions:
        lines += [f"if {condition}", 'echo "Error: the start run stopped short of reference edge $&refedge"', "quit",
                  "end"]
    return lines


def echoed_samples(log):
    """The (edge, level) pairs and the ir_fast edge that detector_control echoed."""
    samples = []
    for edge, level in re.findall(r"^near_sample (\S+) (\S+)\s*$", log, re.M):
        try:
            samples.append((int(float(edge)), int(float(level))))
        except ValueError:
            raise BenchError(f"the run echoed a near sample it could not give: {edge!r} {level!r}") from None
    found = re.findall(r"^ir_fast_fall_edge = (\S+)\s*$", log, re.M)
    if len(found) > 1:
        raise BenchError("the run dropped ir_fast more than once")
    try:
        fall = int(float(found[0])) if found else None
    except ValueError:
        raise BenchError(f"the run echoed an ir_fast edge it could not give: {found[0]!r}") from None
    return samples, fall


def start_run(setting, ratio, band, points, search, cycles):
    """The loop from CAL's settle state on: chosen band, preset 10, pumps on, detector in reset and ir_fast high for
    SETTLE_CYCLES reference cycles from the search's end, then LOCKING as the controller enters it, with ir_fast
    dropped where the emulated lock detector drops it. Oscillator and dividers are fitted as in the settling run."""
    vdd, period = setting.vdd, 1 / REFERENCE_HZ
    locking = SETTLE_CYCLES * period
    extra = [fitted_stand_ins(setting, ratio, points, 0.0)]
    pins = {"preset1": [f"vpresetsrc presetsrc 0 pulse(0 {vdd} {locking + LOCKING_DELAY - 25e-12:.9g} 50p 50p 1 2)",
                        "xpreset preset1 presetsrc drive 0 sg13g2_inv_1"],
            "ir_fast": [f"virsrc irsrc 0 pulse(0 {vdd} 1 50p 50p 1 2)", "xirfast ir_fast irsrc drive 0 sg13g2_inv_1"]}
    start = {"vc": search["vc"], "vx": search["vx"], "xbias.filtered_gate": search["gate"]}
    stop = locking + (cycles + 0.5) * period
    control = detector_control(vdd, locking - period, cycles - 2, "virsrc")
    deck = loop_deck(setting, "start run", ratio, band, start, stop, START_MAX_STEP, 0.5e-9, 0.5 * period,
                     locking + 0.5 * period + LOCKING_DELAY, extra, control, pins, START_VECTORS)
    log, cpu = timed_ngspice(setting, "start", deck.replace("loop.dat", "start.dat"))
    wave = pllmeas.read_table(setting.folder / "start.dat", ["time", *START_VECTORS])
    return wave, log, cpu


def start_edges(setting, wave, log):
    """The rising reference edges from the one ahead of LOCKING's, near sampled at each, and the lock detector run
    over them, checked against what the run's own emulation sampled and did."""
    vdd, period = setting.vdd, 1 / REFERENCE_HZ
    half = vdd / 2
    reference = pllmeas.crossings(wave["time"], wave["v(ref)"], half)
    first = reference[reference > (SETTLE_CYCLES - 1.25) * period]
    if first.size < 3 or abs(first[0] - (SETTLE_CYCLES - 1) * period) > 0.25 * period:
        raise BenchError("the start run has no rising reference edge where the one ahead of LOCKING's belongs")
    samples = pllmeas.levels_at(wave["time"], wave["v(near)"], first, half)
    detector = pllmeas.lock_detector(samples)

    echoes, fall = echoed_samples(log)
    if not echoes or [edge for edge, _ in echoes] != list(range(-1, len(echoes) - 1)):
        raise BenchError("the run's lock detector emulation echoed no samples or skipped an edge")
    differ = [edge for edge, level in echoes if edge + 1 >= len(samples) or samples[edge + 1] != level]
    if differ:
        raise BenchError(f"near as the run sampled it differs from the waveform's at edges {differ[:5]}")
    if fall != detector.ir_fast_edge:
        raise BenchError(f"the run dropped ir_fast at edge {fall}, the lock detector at {detector.ir_fast_edge}")

    # preset, detector reset and ir_fast must move where the controller moves them
    falls = {name: pllmeas.crossings(wave["time"], wave[f"v({name})"], half, rising=False)
             for name in ("preset1", "pfd_rst", "ir_fast")}
    locking = first[1]
    expected = {"preset1": locking, "pfd_rst": locking + 0.5 * period}
    if detector.ir_fast_edge is not None:
        expected["ir_fast"] = first[detector.ir_fast_edge + 1]
    for name, edges in falls.items():
        if name not in expected:
            if edges.size:
                raise BenchError(f"{name} fell although the controller holds it")
        elif edges.size != 1 or not 0 < edges[0] - expected[name] < 2e-9:
            raise BenchError(f"{name} did not fall once, within 2 ns of {expected[name] * 1e9:.2f} ns")
    return first, samples, detector


def start_model(setting, ratio, band, points, vc_lock, wave, edges, samples, ir_map):
    """The loop model for the same start, with the step model's parameters measured at this corner over the band's
    whole vbn window. It takes the start run's state where the detector leaves reset and its first fb edge after
    that, and runs the same lock detector emulation on its own near. Returns the detector, the model's starting
    state and the CPU seconds of each part."""
    import model_bench
    import step_model
    from model import loop as model_loop, params as model_params
    try:
        temperature = float(setting.need("SIGNOFF_TEMP"))
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is not a number: {os.environ['SIGNOFF_TEMP']!r}") from None
    cpu = {}

    def run(setting, name, deck):
        log, cpu[name] = timed_ngspice(setting, name, deck)
        return log

    levels = [value for _, (_, value) in points]
    vbn = float(np.interp(vc_lock, [vc for vc, _ in points], levels))
    try:
        blocks = step_model.block_tables(setting, run, ratio, band, vc_lock, vbn, (min(levels), max(levels)))
        pfd = model_bench.detector(setting)
    except (pllmeas.MeasureError, model_bench.CharacterisationError) as error:
        raise BenchError(f"step model blocks: {error}") from None
    cpu["step_detector"] = model_bench.DECK_CPU["model_pfd"]
    path = setting.folder / "start_parameters.json"

    time, half = wave["time"], setting.vdd / 2
    release = pllmeas.crossings(time, wave["v(pfd_rst)"], half, rising=False)[0]
    feedback = pllmeas.crossings(time, wave["v(fb)"], half)
    feedback = feedback[feedback > release]
    at = {name: float(np.interp(release, time, wave[f"v(xcore.{name})"])) for name in ("vc", "vx", "xbias.filtered_gate")}
    ir = ir_from_gate(ir_map, at["xbias.filtered_gate"])
    before = process_time()
    try:
        model_params.save(step_model.parameters(setting, temperature, ratio, band, points, blocks, pfd), path)
        parameters = model_params.load(path)
        controls = model_loop.Controls(ratio=ratio, band=band, preset=0, en=1, cp_en=1, out_en=0, div_rst=0,
                                       pfd_rst=0, ir_fast=1, mon_rst=1)
        loop = model_loop.Loop(parameters, controls, vc=at["vc"], vx=at["vx"], temperature=temperature, start=release)
        loop.state[2] = ir
        loop.target = loop.frequency() * (feedback[0] - release - parameters.divider_delay)
        loop.run_until(edges[2])
        detector = pllmeas.LockDetector()
        for near in samples[:2]:
            detector.step(near)
        for _ in range(MODEL_CYCLES):
            detector.step(loop.near)
            controls = replace(controls, ir_fast=int(detector.ir_fast))
            loop.cycle(controls)
            if detector.locked_edge is not None:
                break
    except (model_loop.ModelError, model_params.ParameterError) as error:
        raise BenchError(f"loop model: {error}") from None
    cpu["model"] = process_time() - before
    return detector, {"vc": at["vc"], "vx": at["vx"], "ir": ir, "release": release}, cpu


def ir_from_gate(ir_map, gate):
    try:
        return pllmeas.table_lookup(ir_map["gate"], ir_map["ir"], gate)
    except pllmeas.MeasureError as error:
        raise BenchError(f"I_R from the filtered gate: {error}") from None


def start_bench(setting, ratio, cycles):
    before = ngspice_cpu()
    band, margin, vc_lock, points, _ = start_point(setting, ratio)
    tuning_cpu = ngspice_cpu() - before
    setting.figure("band", band)
    setting.figure("band_margin_pct", 100 * margin)
    setting.figure("vc_lock_v", vc_lock)
    setting.figure("tuning_cpu_s", tuning_cpu)

    search, ir_map, search_cpu = search_end(setting, ratio, band, points, vc_lock)
    print(f"note: the search_ figures are the state that the band search leaves: pll_lf's preset at its high tap "
          f"(11) in band {SEARCH_BAND}, and pll_bias with ir_fast high feeding a pll_cp and that pll_lf, from an "
          "operating point at the ring's mean vbn (search_vbn_v, from a ring run at search_ring_vc_v). The preset's "
          "clamp ties vx to the ladder, so I_R lifts vc above the unloaded tap (search_tap_v), and the ring and the "
          f"operating point are run again at the new vc until they agree within {SEARCH_AGREEMENT * 1e3:g} mV. vx is "
          "the clamp against MR, as it stands while a preset is on")
    setting.figure("search_tap_v", search["tap"])
    setting.figure("search_vc_v", search["vc"])
    setting.figure("search_ring_vc_v", search["ring_vc"])
    setting.figure("search_ring_mhz", search["frequency"] / 1e6)
    setting.figure("search_vbn_v", search["vbn"])
    setting.figure("search_gate_v", search["gate"])
    setting.figure("search_vx_v", search["vx"])
    setting.figure("search_ir_ua", search["ir"] * 1e6)
    for name, seconds in search_cpu.items():
        setting.figure(f"{name}_cpu_s", seconds)

    wave, log, run_cpu = start_run(setting, ratio, band, points, search, cycles)
    edges, samples, detector = start_edges(setting, wave, log)
    time, period = wave["time"], 1 / REFERENCE_HZ
    locking = edges[1]
    feedback = pllmeas.crossings(time, wave["v(fb)"], setting.vdd / 2)
    times, offsets, _ = pllmeas.loop_cycles(edges[2:], feedback, [])
    counts = np.full(times.size, ratio)
    np.savetxt(setting.folder / "start_cycles.dat", np.column_stack([times, offsets]),
               header="reference edge (s), fb - ref (s), from LOCKING's next edge", fmt="%.6e")
    locked, _ = pllmeas.locked_cycles(offsets, counts, ratio, offsets[0])
    print(f"note: one settling run from the search's end, with the ring, buffer and dividers fitted in the phase "
          f"domain behind a transistor copy of the counter's output stage and the rest on transistors. It starts at "
          f"CAL's settle state in band {band} (preset 10, pumps on, detector in reset, ir_fast high) with vc, vx and "
          f"the filtered gate at the search_ figures, and LOCKING comes {SETTLE_CYCLES} reference cycles later: "
          "preset 00 just after that rising reference edge and pfd_rst low just after the next falling one, each "
          "through a kit inverter. ngspice stops at every rising reference edge, reads v(near) where v(ref) crosses "
          "half the supply, as the controller's first synchroniser flop samples it, and runs pll_lockdet's count and "
          "the sequencer's rule on it, so ir_fast falls through a kit inverter just after the edge at which the "
          "controller drops it. The bench samples near again from the waveform, checks the run's samples and "
          "ir_fast edge against its own emulation, and takes lock from it. Cycles count rising reference edges from "
          "LOCKING's: bypass_open_cycles is the edge at which ir_fast fell, and locking_to_lock_cycles the edge at "
          "which the controller enters LOCKED (the lock detector's lock rises one edge earlier), as the model "
          "bench's cold starts count it. The fb phase at the start is the fitted ring's phase 0 at t = 0. "
          "locked_cycles, initial_offset_ns and reference_cycles are read on fb - ref from LOCKING's next edge on, "
          f"mean_offset_ps and settled_pp_ps over the last {SETTLED_CYCLES} of them. I_R is read from the filtered "
          "gate through the loop band's DC map (pll_bias into pll_lf with vc at the lock point), ir_end_mr_ua from "
          "vx through the same map")
    ends = {"locking": locking, "end": time[-1]}
    for name, when in ends.items():
        vc = float(np.interp(when, time, wave["v(xcore.vc)"]))
        gate = float(np.interp(when, time, wave["v(xcore.xbias.filtered_gate)"]))
        setting.figure(f"vc_{name}_v", vc)
        setting.figure(f"gate_{name}_v", gate)
        setting.figure(f"ir_{name}_ua", ir_from_gate(ir_map, gate) * 1e6)
    try:
        vx_end = float(wave["v(xcore.vx)"][-1])
        setting.figure("ir_end_mr_ua", pllmeas.table_lookup(ir_map["vx"], ir_map["ir"], vx_end) * 1e6)
    except pllmeas.MeasureError as error:
        raise BenchError(f"I_R from vx: {error}") from None
    setting.figure("start_run_cpu_s", run_cpu)
    lock_figures(setting, detector, period)
    setting.figure("lock_losses", detector.losses)
    setting.figure("initial_offset_ns", offsets[0] * 1e9)
    setting.figure("locked_cycles", locked)
    setting.figure("mean_offset_ps", float(np.mean(offsets[-SETTLED_CYCLES:])) * 1e12)
    setting.figure("settled_pp_ps", pllmeas.settled_span(offsets, SETTLED_CYCLES) * 1e12)
    setting.figure("reference_cycles", times.size)

    model, model_start, model_cpu = start_model(setting, ratio, band, points, vc_lock, wave, edges, samples, ir_map)
    print("note: the model_ figures come from the loop model (model/loop.py) with the step model's parameters "
          "(start_parameters.json): this bench's fitted table, and bias, pumps, filter and converter runs at this "
          "corner with the bias swept over the band's whole vbn window. The model starts where pfd_rst falls in the "
          "start run, with that run's vc, vx and I_R there and its first fb edge after it, takes the run's near "
          "samples at the edge ahead of LOCKING's and at LOCKING's (the detector held in reset), and then drives the "
          "same lock detector emulation with its own near, ir_fast following it")
    setting.figure("model_start_vc_v", model_start["vc"])
    setting.figure("model_start_ir_ua", model_start["ir"] * 1e6)
    lock_figures(setting, model, period, "model_")
    for name, seconds in model_cpu.items():
        setting.figure(f"{name}_cpu_s", seconds)
    total = tuning_cpu + sum(search_cpu.values()) + run_cpu + sum(model_cpu.values())
    setting.figure("bench_cpu_s", total)

    missing = [where for where, found in (("start run", detector), ("model", model)) if found.locked_edge is None]
    if missing:
        raise BenchError(f"no lock in the {' or the '.join(missing)} after LOCKING")


def lock_figures(setting, detector, period, prefix=""):
    """The bypass and lock edges counted from LOCKING's, where the detector found them."""
    if detector.ir_fast_edge is not None:
        setting.figure(f"{prefix}bypass_open_cycles", detector.ir_fast_edge)
    if detector.locked_edge is not None:
        setting.figure(f"{prefix}locking_to_lock_cycles", detector.locked_edge)
        setting.figure(f"{prefix}locking_to_lock_us", detector.locked_edge * period * 1e6)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["vco", "loop", "lock", "model", "selftest", "start"])
    parser.add_argument("ratio", nargs="?", type=int)
    parser.add_argument("--cycles", type=int, help=f"reference cycles after the start: {LOOP_CYCLES} in the loop "
                        f"modes, {START_CYCLES} after LOCKING in start")
    args = parser.parse_args()
    try:
        setting = Setting()
        if args.mode == "model":
            import model_bench
            return model_bench.run(setting)
        if args.mode == "vco":
            vco_bench(setting)
        elif args.mode == "selftest":
            if args.ratio not in RATIOS:
                raise BenchError(f"selftest needs a ratio from 12 to 24, not {args.ratio}")
            selftest_bench(setting, args.ratio)
        elif args.mode == "start":
            if args.ratio not in RATIOS:
                raise BenchError(f"start needs a ratio from 12 to 24, not {args.ratio}")
            cycles = args.cycles or START_CYCLES
            if not SETTLED_CYCLES <= cycles <= MODEL_CYCLES:
                raise BenchError(f"start runs {SETTLED_CYCLES} to {MODEL_CYCLES} cycles after LOCKING, not {cycles}")
            start_bench(setting, args.ratio, cycles)
        else:
            if args.ratio not in RATIOS:
                raise BenchError(f"loop needs a ratio from 12 to 24, not {args.ratio}")
            loop_bench(setting, args.ratio, args.cycles or LOOP_CYCLES, whole=args.mode == "lock")
    except (BenchError, pllmeas.MeasureError) as error:
        print(f"pll_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
