#!/usr/bin/env python3
"""PLL benches on transistors: the tuning range (vco) and the closed loop (loop N)."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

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


def ngspice(setting, name, deck):
    """Run one deck in the bench's folder and return its log."""
    path, log = setting.folder / f"{name}.sp", setting.folder / f"{name}.log"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name, "-o", log.name], cwd=setting.folder,
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"ngspice did not start: {error}") from None
    text = log.read_text(errors="replace") if log.exists() else ""
    found = NGSPICE_ERRORS.search(text + done.stdout)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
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
            f"xinp{index} 0 outp{index} 0 0 sg13_lv_nmos w=1u l=0.13u",
            f"xinn{index} 0 outn{index} 0 0 sg13_lv_nmos w=1u l=0.13u",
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


def tuning(setting, band, levels, near=False, known=(), scale=None):
    """Frequency at each vc level of one band, from the ring's differential output.

    With near, each point also gives its mean vbn and the ring's node voltages at its last rising output crossing,
    so a loop run can start the ring already oscillating. Points of the band already measured (known), or another
    band's measured share of the plan (scale), set the first level's run as narrowly as the later ones.
    """
    vctrls = converter_levels(setting, levels)
    curve, measured = [], list(known)
    for index, (vc, vctrl) in enumerate(zip(levels, vctrls)):
        name = f"tuning{band}_{index}" + ("_near" if near else "")
        expected = expected_frequency(setting, band, vc, measured, scale)
        try:
            span = FIRST_SPAN if not measured and scale is None else EXPECTED_SPAN
            frequency, edges, table = ring_point(setting, band, vc, vctrl, name, near, expected, span)
        except pllmeas.MeasureError as error:
            raise BenchError(f"band {band} at vc = {vc:.3f} V: {error}") from None
        measured.append((vc, frequency))
        if near:
            tail = table["time"] >= edges[-5]
            at = edges[-1]
            ring = {node: float(np.interp(at, table["time"], table[f"v(xvco0.{node})"])) for node in RING_NODES[:6]}
            ring |= {node: float(np.interp(at, table["time"], table[f"v({node}0)"])) for node in RING_NODES[6:]}
            curve.append((vc, frequency, float(np.mean(table["v(vbn0)"][tail])), ring))
        else:
            curve.append((vc, frequency))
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


def band_edges(setting, bands=BANDS):
    return pllmeas.band_edges(band_curves(setting, bands, window(setting.vdd)))


def candidates(setting, target):
    """The two bands whose planned range holds the target nearest its middle, the only ones a loop run measures."""
    def distance(band):
        low, high = guess(setting, band)
        return abs(np.log(target / np.sqrt(low * high)))
    return sorted(sorted(BANDS, key=distance)[:2])


def vco_bench(setting):
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    bottom, top = window(setting.vdd)
    levels = [float(level) for level in np.linspace(bottom, top, TUNING_LEVELS)]
    curves = band_curves(setting, BANDS, levels)
    edges = pllmeas.band_edges(curves)
    for band, (low, high) in sorted(edges.items()):
        setting.figure(f"band{band}_low_mhz", low / 1e6)
        setting.figure(f"band{band}_high_mhz", high / 1e6)
        largest, smallest = pllmeas.tuning_slopes(curves[band])
        setting.figure(f"band{band}_slope_max_ghz_per_v", largest / 1e9)
        setting.figure(f"band{band}_slope_min_ghz_per_v", smallest / 1e9)
    for name, value in pllmeas.range_figures(edges, RATIOS, REFERENCE_HZ).items():
        setting.figure(name, value)
    setting.figure("vco_cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before)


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


def controls(setting, ratio, band):
    levels = {f"ratio{4 - index}": bit for index, bit in enumerate(bits(ratio, 5))}
    levels |= {"band1": band >> 1, "band0": band & 1, "preset1": 0, "preset0": 0, "ir_fast": 0, "en": 1, "out_en": 1,
               "mon_start": 0, "mon_rst": 1}
    return [f"v{name} {name} 0 {logic(level, setting.vdd)}" for name, level in levels.items()]


def reference_pulse(vdd, fall):
    """The reference held high until a falling edge at fall, its rising edges half a period later."""
    period = 1 / REFERENCE_HZ
    return f"{vdd} 0 {fall - 25e-12:.9g} 50p 50p {0.5 * period - 50e-12:.6g} {period:.6g}"


def loop_deck(setting, title, ratio, band, start, stop, step, release, fall, locking, extra=(), control=("run",)):
    """pll_core with the reference through kit inverters, vc and vx preset, and pfd_rst released at locking as the
    controller releases it on entering LOCKING. The divider is released from reset at release, or with release None
    is never reset, so that its preset state stands."""
    vdd = setting.vdd
    # The operating point with vc held by .ic fails at ff and -40 C without a path from every node to ground, so
    # rshunt adds 1 TOhm on each node: under 1.3 pA, a millionth of the pump current.
    lines = [f"* {title}, N = {ratio}, {setting.corner}", *extra, setting.includes("pll_div", "pll_core"),
             ".option method=trap rshunt=1e12", f"vdd vdd 0 {vdd}", f"vdrive drive 0 {vdd}", *controls(setting, ratio, band)]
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
        f"save {' '.join(LOOP_VECTORS)}",
        *control,
        "rusage everything",
        f"wrdata loop.dat {' '.join(LOOP_VECTORS)}",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"



def settled_point(setting, band, vc, ring, expected):
    """One converter and ring at vc, loaded like the buffer's input and started from ring's node voltages, run until
    its frequency has settled: (vc, f, mean vbn, node voltages at its last rising output crossing).

    The buffer itself, with its wires and loads as in pll_core, moved the ring by 0.01 % at 600 MHz and tt, and
    costs more than the ring, so two gates stand in for it."""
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
             "xinp 0 outp 0 0 sg13_lv_nmos w=1u l=0.13u", "xinn 0 outn 0 0 sg13_lv_nmos w=1u l=0.13u",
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
    edges = band_edges(setting, candidates(setting, target))
    band, margin = pllmeas.band_margin(edges, target)
    if margin <= 0:
        raise BenchError(f"no band holds {target / 1e6:.0f} MHz")
    low, high = window(setting.vdd)
    ends = [(low, edges[band][0]), (high, edges[band][1])]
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
    fitted = sorted(dict([(vc, (f, None)) for vc, f in ends] + [(vc, (f, vbn)) for vc, f, vbn, _ in points]).items())
    return band, margin, vc_start, fitted, ring


def run_loop(setting, name, deck, ratio, counted=True):
    """Run a loop deck and read its reference cycles: edge times, fb - ref offsets and clock counts."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = ngspice(setting, name, deck.replace("loop.dat", f"{name}.dat"))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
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


def fitted_stand_ins(setting, ratio, points, phase):
    """Oscillator and dividers in the phase domain, fitted to this corner's tuning: outp carries the fb phase error."""
    table = ", ".join(f"{vc:.4f}, {f / ratio - REFERENCE_HZ:.6g}" for vc, (f, _) in points)
    # vbn is known only near the target; the table holds its end values beyond them
    bias = ", ".join(f"{vc:.4f}, {vbn:.4f}" for vc, (_, vbn) in points if vbn is not None)
    text = f"""* Oscillator and dividers fitted to the tuning at {setting.corner}, N = {ratio}: generated by bench/pll_bench.py
.subckt pll_vv vc vctrl en vdd vss
bpass vctrl vss v=v(vc)
.ends pll_vv
.subckt pll_vco vctrl band1 band0 en outp outn vbn vdd vss
brate rate vss v=pwl(v(vctrl), {table})
aphase rate outp fitted_integrate
bzero outn vss v=0
bvbn vbn vss v=pwl(v(vctrl), {bias})
.model fitted_integrate int(gain=1 out_ic=0 in_offset=0 out_lower_limit=-1e6 out_upper_limit=1e6 limit_range=1e-6)
.ends pll_vco
.subckt pll_obuf inp inn out_en clk_out clk_loc vdd vss
bphase clk_loc vss v=v(inp)-v(inn)
bout clk_out vss v=0
.ends pll_obuf
.subckt pll_prescaler clk mc out vdd vss
bphase out vss v=v(clk)
.ends pll_prescaler
.subckt pll_counter clk ratio4 ratio3 ratio2 ratio1 ratio0 rst mc fb vdd vss
bfb fb vss v=v(vdd)*(1+tanh(60*sin(6.283185307*({REFERENCE_HZ:.6g}*time+v(clk)+{phase:.6f}))))/2
bmc mc vss v=0
.ends pll_counter
.subckt pll_fmon clk ref start rst count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 done vdd vss
""" + "".join(f"b{port} {port} vss v=0\n" for port in ["count9", "count8", "count7", "count6", "count5", "count4", "count3",
                                                      "count2", "count1", "count0", "done"]) + ".ends pll_fmon\n"
    path = setting.folder / "fitted.spice"
    path.write_text(text)
    return f".include {path}"


def settling_run(setting, ratio, band, points, vc_start, cycles):
    """At least 100 reference cycles with the oscillator and dividers fitted in the phase domain, the rest transistors.

    The reference falls at 30 ns and the detector leaves reset just after, so the first comparison is the rising
    reference edge at 50 ns against an fb edge REFERENCE_LATE ahead of it.
    """
    period = 1 / REFERENCE_HZ
    first_reference = 50e-9
    # fb rises where 25 MHz x time + phase is whole, so this puts fb REFERENCE_LATE ahead of the first reference edge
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
# The monitor's start is sampled on the falling reference edge at SELFTEST_FALL, so its gate opens two rising
# edges later, 80 ns in, once the ring has left its balanced state.
# At 25 steps a cycle the ring ran 0.36 % slower over the gate than at 50 (N = 12, tt, vc within 0.1 mV), and the
# run took 1609 CPU s against about 1770 at 50 over the same length, because the step control rejects more points.
# The run keeps 50.
SELFTEST_STEPS = 50
SELFTEST_FALL = 20e-9
SELFTEST_RELEASE = 1e-9
SELFTEST_START = 5e-9
SELFTEST_VECTORS = ("v(ref)", "v(clk_loc)", "v(xmon.gate)", "v(done)", *(f"v(c{bit})" for bit in reversed(range(10))))


def selftest_deck(setting, ratio, band, vc, steps):
    """Converter, ring, buffer and monitor, with vc held through the filter's output resistance. The ring is enabled
    and starts from its operating point at rest, and the monitor is started as the controller starts it."""
    vdd, period = setting.vdd, 1 / REFERENCE_HZ
    step = 1 / (steps * ratio * REFERENCE_HZ)
    stop = SELFTEST_FALL + (selftest.GATE_CYCLES + 6.5) * period
    b1, b0 = ("high" if bit else "low" for bit in bits(band, 2))
    half = vdd / 2
    lines = [
        f"* self-test run, N = {ratio}, {setting.corner}", setting.includes(),
        ".option method=trap rshunt=1e12", f"vdd vdd 0 {vdd}", f"vdrive drive 0 {vdd}", f"vhigh high 0 {vdd}",
        "vlow low 0 0", f"ven en 0 {vdd}", f"vout_en out_en 0 {vdd}",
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
        "xobuf outp outn out_en clk_out clk_loc vdd 0 pll_obuf",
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


def selftest_run(setting, ratio, band, vc, steps=SELFTEST_STEPS):
    """The monitor's whole window on transistors at vc, its reading against the ring's frequency over the same
    gate. Returns the CPU seconds it took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    ngspice(setting, "selftest", selftest_deck(setting, ratio, band, vc, steps))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    wave = pllmeas.read_table(setting.folder / "selftest.dat", ["time", *SELFTEST_VECTORS])
    level = setting.vdd / 2
    if pllmeas.crossings(wave["time"], wave["v(done)"], level).size == 0:
        raise BenchError(f"the monitor's done never rose in the self-test run; see {setting.folder / 'selftest.log'}")
    opened, closed = selftest.gate_window(wave["time"], wave["v(xmon.gate)"], level)
    clock = pllmeas.crossings(wave["time"], wave["v(clk_loc)"], level)
    frequency = selftest.window_frequency(clock, opened, closed)
    count = selftest.count_from_levels([wave[f"v(c{bit})"][-1] for bit in reversed(range(10))], setting.vdd)
    reading = selftest.reading_hz(count)
    print("note: the selftest figures come from the self-test run: converter, ring, buffer and monitor on "
          "transistors, vc held at the tuning runs' vc for the ratio in the band they chose, the ring started from "
          "rest. selftest_frequency_mhz "
          "is clk_loc's mean frequency between the monitor's gate edges, selftest_expected_count the clk/2 cycles it "
          "gives over that gate, and selftest_reading_mhz the count x 2 x 25 MHz / 32")
    setting.figure("selftest_count", count)
    setting.figure("selftest_expected_count", selftest.expected_count(frequency, opened, closed))
    setting.figure("selftest_frequency_mhz", frequency / 1e6, 6)
    setting.figure("selftest_reading_mhz", reading / 1e6, 6)
    setting.figure("selftest_error_pct", selftest.error_pct(reading, frequency))
    setting.figure("selftest_gate_ns", (closed - opened) * 1e9, 6)
    setting.figure("selftest_cpu_s", cpu)
    return cpu


STEP_CYCLES = 60


def cpu_used():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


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
    near = sorted((vc, vbn) for vc, (_, vbn) in points if vbn is not None)
    vbn = float(np.interp(vc_start, [vc for vc, _ in near], [value for _, value in near]))
    blocks = step_model.block_tables(setting, ngspice, ratio, band, vc_start, vbn,
                                     (min(value for _, value in near), max(value for _, value in near)))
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


def mismatch_figures(setting, ratio, band, start):
    """The pump mismatch terms at the settled point, with Icp and the reset width from this bench's step model."""
    sys.path.insert(0, str(ROOT))
    from model import params as model_params
    try:
        temperature = float(setting.need("SIGNOFF_TEMP"))
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is not a number: {os.environ['SIGNOFF_TEMP']!r}") from None
    try:
        parameters = model_params.load(setting.folder / "step_parameters.json")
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


def spur_figures(setting, points, vc, settling, settled_times, transistor, transistor_times, clock):
    """Reference sidebands of the output: from the transistor run's clock edges and its vc ripple over its last
    cycles, and from the settling run's vc ripple once settled, each through Kvco at the settled vc."""
    before = cpu_used()
    if transistor_times.size <= SPUR_CYCLES or settled_times.size <= SETTLED_CYCLES:
        raise BenchError("too few reference cycles to read the spur over")
    kvco = pllmeas.slope_at([(vc_point, f) for vc_point, (f, _) in points], vc)
    start, stop = transistor_times[-SPUR_CYCLES - 1], transistor_times[-1]
    edges = clock[(clock >= start) & (clock <= stop)]
    spur = pllmeas.edge_spur(edges, REFERENCE_HZ)
    ripple = pllmeas.ripple_spur(transistor["time"], transistor["v(xcore.vc)"], kvco, REFERENCE_HZ, start, stop)
    settled = pllmeas.ripple_spur(settling["time"], settling["v(xcore.vc)"], kvco, REFERENCE_HZ,
                                  settled_times[-SETTLED_CYCLES - 1], settled_times[-1])
    print(f"note: spur_dbc is the 25 MHz sideband of clk_loc in the transistor run, from its rising edges over the "
          f"last {SPUR_CYCLES} reference cycles, fitted as a quadratic (period and drift) plus sinusoids at 25, 50 "
          "and 75 MHz, as narrowband phase modulation. The first cycles still correct the run's 0.75 ns start, with "
          "longer UP pulses than in lock, so the figure is above the locked spur. spur_vc_dbc is the same window's "
          "25 MHz ripple on vc through Kvco at the settled vc (from the fitted table), and spur_settled_dbc the "
          f"settling run's over its last {SETTLED_CYCLES} cycles, which lock with the pumps, detector, bias and "
          "filter on transistors")
    setting.figure("spur_dbc", spur[0])
    setting.figure("spur_h2_dbc", spur[1])
    setting.figure("spur_h3_dbc", spur[2])
    setting.figure("spur_vc_dbc", ripple[0])
    setting.figure("spur_settled_dbc", settled[0])
    setting.figure("spur_kvco_ghz_per_v", kvco / 1e9)
    used = cpu_used() - before
    setting.figure("spur_cpu_s", used)
    return used


def loop_bench(setting, ratio, cycles, whole):
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    band, margin, vc_start, points, ring = start_point(setting, ratio)
    tuning_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    setting.figure("band", band)
    setting.figure("band_margin_pct", 100 * margin)
    setting.figure("vc_start_v", vc_start)
    setting.figure("tuning_cpu_s", tuning_cpu)
    if whole:
        print("note: one run, every block on transistors (the whole deck), the counter preset")
        wave, times, offsets, counts, cpu = transistor_run(setting, ratio, band, {"vc": vc_start}, ring, cycles, REFERENCE_LATE)
        settled, power_wave, power_times = (times, offsets, counts), wave, times
    else:
        print("note: two runs. locked_cycles and the offsets come from the settling run, with the oscillator and "
              "dividers fitted in the phase domain and the rest on transistors. Power, counts, the correction and the "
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
        terms, mismatch_cpu = mismatch_figures(setting, ratio, band, start)
        spur_cpu = spur_figures(setting, points, start["vc"], wave, times, power_wave, power_times, clock)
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
    setting.figure("bench_cpu_s", cpu + tuning_cpu + (0 if whole else step_cpu + figure_cpu))


def selftest_bench(setting, ratio):
    """The self-test run alone, at the vc and band that the tuning runs give for the ratio. It costs 1600 to 2200 CPU
    seconds a corner, more than the loop benches can hold within the run budget, so make selftest runs it."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    band, margin, vc_start, _, _ = start_point(setting, ratio)
    tuning_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    setting.figure("band", band)
    setting.figure("vc_start_v", vc_start)
    setting.figure("tuning_cpu_s", tuning_cpu)
    cpu = selftest_run(setting, ratio, band, vc_start)
    setting.figure("bench_cpu_s", cpu + tuning_cpu)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["vco", "loop", "lock", "model", "selftest"])
    parser.add_argument("ratio", nargs="?", type=int)
    parser.add_argument("--cycles", type=int, default=LOOP_CYCLES)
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
        else:
            if args.ratio not in RATIOS:
                raise BenchError(f"loop needs a ratio from 12 to 24, not {args.ratio}")
            loop_bench(setting, args.ratio, args.cycles, whole=args.mode == "lock")
    except (BenchError, pllmeas.MeasureError) as error:
        print(f"pll_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
