#!/usr/bin/env python3
"""Divider count on transistors, the divider clocked through the output buffer as in pll_core (bench div)."""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pllmeas  # noqa: E402
from pll_bench import ONE_THREAD, RING_NODES, BenchError, divider_preset, ngspice, ring_snapshot  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = 25e6
RATIOS = (12, 13, 23, 24)
OVERDRIVE = 1.1
# One fb period is counted. It starts where the counter reloads N and passes every count and the divide-by-3
# cycle, and the sources repeat every clock, so later periods start from the same state. In the CI run of c894c21,
# which counted three periods, all 72 held N clocks and fb's delay from its clock moved by 3 ps at most at the top
# frequency (52 ps, under half a step, at N x 25 MHz). The prescaler from before its hold fix, with f2 fed from
# Xq1b, still counted 11.99 clocks at N = 13, ff and 325 MHz.
PERIODS = 1
TOLERANCE = 0.25
STEPS_PER_CLOCK = 25
RING_STEPS = 50
# A ring started from its snapshot is measured over the last 4 of about 7 cycles. With 9 cycles its top frequency
# at tt came within 0.1 % of a 16-cycle run started from the balanced operating point, and 7 cycles gave both
# rings' frequencies within 0.02 % of 9 at tt, ss and ff.
RING_CYCLES = 7
# clocks before the first fb edge (1.7 to 2.5 from the preset count) and after the last counted one
LEAD_CLOCKS = 3.5
SOURCE_POINTS = 32
# f2 of the prescaler, whose x must stay high until its y has fallen at every clock edge that drops q1 with mc high
RACE_NODES = ("xdiv.xpre.xf2.x", "xdiv.xpre.xf2.y")
# The TSPC nodes hold a few fC, under ngspice's default charge tolerance of 10 fC, so at 325 MHz and ff the step
# control crossed f2's race in one 123 ps step and read a margin of 32 ps, where 200 steps a clock read 82 ps. With
# 1 fC the same 25 steps a clock read 81 to 83 ps, at 75 % more time points. Only runs with a divide-by-3 cycle
# (odd N) and a longest step over half that margin use it; at the ring's top the 24 to 36 ps steps already do.
RACE_CHARGE_TOLERANCE = 1e-15
DEFAULT_CHARGE_TOLERANCE = 1e-14
RACE_STEP_LIMIT = 40e-12
HARMONICS = 5
RPPD_OHM_PER_SQUARE = 260.0


class Setting:
    """Models, cells, folder and supply handed over by signoff."""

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
        self.cpu = 0.0

    @staticmethod
    def need(name):
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set; run this bench through signoff")
        return value

    def includes(self, *levels):
        lines = [f".include {self.header}", f".include {self.netlist}", f".include {self.cells}"]
        lines += [f".include {ROOT / 'spice' / level}.spice" for level in levels]
        return "\n".join(lines)

    def run(self, name, deck):
        """Run one deck in the bench's folder and add its CPU time."""
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        try:
            ngspice(self, name, deck)
        finally:
            self.cpu += resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before


def figure(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}")


# Measurements

def ring_drive(time, outp, outn, supply, periods=4):
    """Frequency, swing, common mode, supply current and one cycle of outp and outn from a running ring.

    The cycle runs between the last two rising crossings of outp - outn, and the swing and common mode are taken
    over the last periods.
    """
    time, outp, outn, supply = (np.asarray(wave, float) for wave in (time, outp, outn, supply))
    edges = pllmeas.crossings(time, outp - outn, 0.0)
    frequency = pllmeas.steady_frequency(edges, periods)
    span = (time >= edges[-periods - 1]) & (time <= edges[-1])
    high = 0.5 * (outp[span].max() + outn[span].max())
    low = 0.5 * (outp[span].min() + outn[span].min())
    phase = np.linspace(edges[-2], edges[-1], SOURCE_POINTS, endpoint=False)
    return {
        "frequency": frequency,
        "swing": high - low,
        "common_mode": 0.5 * (high + low),
        "current": float(pllmeas.mean_over(time, supply, edges[-periods - 1], edges[-1])),
        "outp": np.interp(phase, time, outp),
        "outn": np.interp(phase, time, outn),
    }


def source_resistance(swing, current, stages=8):
    """The ring's output resistance, estimated as its swing over one stage's tail current.

    The supply carries four stage tails and the replica's four half-stages, each the whole tail current I_T.
    """
    if not swing > 0 or not current > 0:
        raise pllmeas.MeasureError(f"no usable swing ({swing!r} V) or ring current ({current!r} A)")
    return swing * stages / current


def harmonics(values, count=HARMONICS):
    """Mean and the first harmonics (amplitude, phase in degrees of a sine) of one cycle sampled evenly, end excluded."""
    values = np.asarray(values, float)
    if values.size < 2 * count + 2 or not np.all(np.isfinite(values)):
        raise pllmeas.MeasureError(f"a cycle needs {2 * count + 2} or more finite samples for {count} harmonics")
    spectrum = np.fft.rfft(values) / values.size
    terms = [(2 * abs(spectrum[k]), float(np.degrees(np.angle(spectrum[k]))) + 90.0) for k in range(1, count + 1)]
    return float(spectrum[0].real), terms


def sine_terms(values, frequency):
    """Offset, amplitude, frequency and phase of each series sine that repeats the sampled cycle at the frequency."""
    if not frequency > 0:
        raise pllmeas.MeasureError(f"the source frequency must be positive, not {frequency!r}")
    mean, terms = harmonics(values)
    return [(mean if k == 1 else 0.0, amplitude, k * frequency, phase)
            for k, (amplitude, phase) in enumerate(terms, start=1)]


def sine_vector(term):
    offset, amplitude, frequency, phase = term
    return f"{offset:.5f} {amplitude:.5f} {frequency:.6e} 0 0 {phase:.3f}"


def sine_stack(name, node, values, frequency):
    """Series sine sources from node to ground that repeat the sampled cycle at the given frequency.

    Sines put no breakpoints in the run, where a PWL of the same cycle doubled its time points.
    """
    terms = sine_terms(values, frequency)
    nodes = [node] + [f"{name}_{k}" for k in range(1, len(terms))] + ["0"]
    return [f"v{name}{k} {nodes[k - 1]} {nodes[k]} sin({sine_vector(term)})" for k, term in enumerate(terms, start=1)]


def sine_alters(name, values, frequency):
    """Control lines that set the stack's sources to the cycle at another frequency."""
    terms = sine_terms(values, frequency)
    return [f"alter @v{name}{k}[sin] = [ {sine_vector(term)} ]" for k, term in enumerate(terms, start=1)]


def fb_periods(fb_edges, clock_hz, ratio, periods=PERIODS, tolerance=TOLERANCE):
    """Clock cycles in each fb period after the first fb edge, and how many of the expected periods are wrong.

    A period is right when it lasts ratio clock periods within the tolerance. A period that never ended counts as
    wrong, so a divider that stops can't pass.
    """
    fb_edges = np.asarray(fb_edges, float)
    if fb_edges.ndim != 1 or not np.all(np.isfinite(fb_edges)) or np.any(np.diff(fb_edges) <= 0):
        raise pllmeas.MeasureError("fb edges must be finite times in rising order")
    if not clock_hz > 0:
        raise pllmeas.MeasureError(f"the clock frequency must be positive, not {clock_hz!r}")
    counts = np.diff(fb_edges)[:periods] * clock_hz
    wrong = int(np.sum(np.abs(counts - ratio) > tolerance)) + periods - counts.size
    return counts, wrong


def hold_races(time, x, y, vdd, clock_hz):
    """Hold margin of each race in the prescaler's f2, and the largest solver step across it.

    A race is a falling edge of y with a falling edge of x within half a clock of it, and its margin is x's
    crossing less y's. The step is the longest interval between time points that overlaps the span from the
    earlier crossing to the later, so a race the run did not resolve shows a step as long as its margin or longer.
    """
    time, x, y = (np.asarray(wave, float) for wave in (time, x, y))
    if not clock_hz > 0:
        raise pllmeas.MeasureError(f"the clock frequency must be positive, not {clock_hz!r}")
    y_falls = pllmeas.crossings(time, y, vdd / 2, rising=False)
    x_falls = pllmeas.crossings(time, x, vdd / 2, rising=False)
    margins, steps = [], []
    for y_fall in y_falls:
        near = x_falls[np.abs(x_falls - y_fall) < 0.5 / clock_hz]
        if near.size == 0:
            continue
        x_fall = near[np.argmin(np.abs(near - y_fall))]
        low, high = min(x_fall, y_fall), max(x_fall, y_fall)
        spans = (time[1:] > low) & (time[:-1] < high)
        margins.append(x_fall - y_fall)
        steps.append(float(np.max(np.diff(time)[spans])) if np.any(spans) else 0.0)
    return np.array(margins), np.array(steps)


def unresolved_races(margins, steps):
    """Races whose solver step was not under half the size of their margin."""
    margins, steps = np.asarray(margins, float), np.asarray(steps, float)
    if margins.shape != steps.shape or not np.all(np.isfinite(margins)) or not np.all(np.isfinite(steps)):
        raise pllmeas.MeasureError("each race needs one finite margin and one finite step")
    return int(np.sum(~(steps < np.abs(margins) / 2)))


# fb load

MOS_MODEL = re.compile(r"^sg13_\w+_[np]mos$")


def subcircuits(text):
    """Pins, default parameters and instance lines of every subcircuit in a netlist, nested ones included."""
    lines = []
    for line in text.lower().splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found, open_cells = {}, []
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            pins = [word for word in words[2:] if "=" not in word]
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            found[words[1]] = (pins, defaults, [])
            open_cells.append(words[1])
        elif words[0] == ".ends":
            if not open_cells:
                raise BenchError(".ends without .subckt in the netlist")
            open_cells.pop()
        elif open_cells and words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            found[open_cells[-1]][2].append((words[0], nodes[:-1], nodes[-1], params))
    if open_cells:
        raise BenchError(f"subcircuit {open_cells[-1]} has no .ends")
    return found


def parameter(value, scope):
    """A parameter value, either as written or the name of one in the scope, in braces or not."""
    name = value[1:-1].strip() if value.startswith("{") and value.endswith("}") else value
    if name in scope:
        return scope[name]
    if re.fullmatch(r"[-+]?[\d.]+(e[-+]?\d+)?[a-z]*", name):
        return name
    raise BenchError(f"parameter {value} is neither a number nor a parameter in scope")


def gate_load(text, cell, pin, supplies):
    """Copies of the transistors whose gates sit on one pin of a cell, found through its hierarchy.

    supplies maps the cell's supply pins to the bench's nets. Each copy keeps its model and size and takes its
    gate from the pin. In a complementary stage its drain goes to a node of its own, shared with the copies whose
    drains shared a node in the cell. A gate in a stack, or one whose drain no copy of the other type pulls back,
    is copied with its drain and source on its bulk's supply, so it loads the pin with its gate capacitance alone
    (the Miller part of its drain overlap is left out). A pin that reaches a drain, a source, a bulk off the
    supplies or anything but a transistor gate can't be copied this way, so it fails.
    """
    cells = subcircuits(text)
    if cell not in cells:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    pins, defaults, _ = cells[cell]
    if pin not in pins:
        raise BenchError(f"{cell} has no pin {pin}")
    rails = set(supplies.values())
    copies = []

    def visit(name, nets, scope, path, depth):
        if depth > 20:
            raise BenchError(f"{cell} nests its subcircuits deeper than 20 levels")
        for instance, nodes, model, params in cells[name][2]:
            here = [nets.get(node, "fbl_" + f"{path}.{node}".strip(".").replace(".", "_")) for node in nodes]
            if pin not in here:
                continue
            values = {key: parameter(value, scope) for key, value in params.items()}
            where = f"{path}.{instance}".strip(".")
            if MOS_MODEL.match(model):
                if len(here) != 4 or here.count(pin) != 1 or here[1] != pin:
                    raise BenchError(f"{pin} reaches {cell}.{where} other than at its gate")
                drain, _, source, bulk = here
                if bulk not in rails:
                    raise BenchError(f"{cell}.{where} has its bulk off the supplies")
                if source not in rails:
                    drain = source = bulk
                copies.append((where, drain, source, bulk, model, values))
            elif model in cells:
                inner_pins, inner_defaults, _ = cells[model]
                if len(inner_pins) != len(here):
                    raise BenchError(f"{cell}.{where} has {len(here)} nodes for the {len(inner_pins)} pins of {model}")
                visit(model, dict(zip(inner_pins, here)), inner_defaults | values, where, depth + 1)
            else:
                raise BenchError(f"{pin} reaches {cell}.{where}, a {model}, which is not a transistor")

    top = {name: supplies.get(name, f"fbl_{name}") for name in pins}
    visit(cell, top | {pin: pin}, dict(defaults), "", 0)
    if not copies:
        raise BenchError(f"{pin} of {cell} reaches no transistor gate")
    # A copy's drain needs a copy of the other type on it, or it would float whenever its own copy is off
    unpaired = {index for index, copy in enumerate(copies)
                if copy[1] not in rails and {other[4][-4:] for other in copies if other[1] == copy[1]} != {"nmos", "pmos"}}
    return [(where, bulk, bulk, bulk, model, values) if index in unpaired else (where, drain, source, bulk, model, values)
            for index, (where, drain, source, bulk, model, values) in enumerate(copies)]


def gate_load_lines(copies, pin, cell):
    return [f"xfbl_{where.replace('.', '_')} {drain} {pin} {source} {bulk} {model} "
            + " ".join(f"{key}={value}" for key, value in values.items()) + f" $ as {where} in {cell}"
            for where, drain, source, bulk, model, values in copies]


# Decks

def converter_deck(setting, levels, name):
    """The V-V converter swept over the vc levels, for the rings' starting snapshots."""
    lines = [f"* converter levels at {setting.corner}", setting.includes(), ".option itl1=400",
             f"vdd vdd 0 {setting.vdd}", "vc vc 0 0.5", "xvv vc vctrl vdd vdd 0 pll_vv",
             ".control", ONE_THREAD, "set wr_singlescale", "set wr_vecnames",
             f"dc vc {min(levels) - 0.01:.4f} {max(levels) + 0.01:.4f} 0.005",
             f"wrdata {name}.dat v(vctrl)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def converter_levels(setting, levels, name="converter"):
    setting.run(name, converter_deck(setting, levels, name))
    return vctrl_at(setting.folder / f"{name}.dat", levels)


def vctrl_at(path, levels):
    """vctrl at each vc level, interpolated in the converter's sweep, which must span every level."""
    table = pllmeas.read_table(path, ["v-sweep", "v(vctrl)"])
    sweep = table["v-sweep"]
    if sweep.size < 2 or np.any(np.diff(sweep) <= 0):
        raise pllmeas.MeasureError(f"{path}: the converter sweep needs two or more rising vc points")
    if min(levels) < sweep[0] or max(levels) > sweep[-1]:
        raise pllmeas.MeasureError(f"{path}: the sweep from {sweep[0]:.3f} to {sweep[-1]:.3f} V misses a vc level")
    return [float(np.interp(level, sweep, table["v(vctrl)"])) for level in levels]


def ring_deck(setting, band, vc, vctrl, frequency_guess, cycles, name):
    """Converter and ring at one vc, each output loaded like the buffer's input and its wire in pll_core.

    The ring starts from a snapshot of its running nodes estimated from vctrl, so it needs no start-up.
    """
    vdd = setting.vdd
    b1, b0 = ("vdd" if band >> bit & 1 else "0" for bit in (1, 0))
    step = 1 / (RING_STEPS * frequency_guess)
    stop = cycles / frequency_guess
    start = [f"v(xvco.{node})={volts:.4f}" if node in RING_NODES[:6] else f"v({node})={volts:.4f}"
             for node, volts in ring_snapshot(vdd, vctrl).items()]
    # The operating point with the snapshot held needs source stepping, and gmin stepping, tried first by default,
    # failed at tt after several seconds
    lines = [f"* ring in band {band} at vc = {vc:.3f} V, {setting.corner}", setting.includes(),
             ".option method=trap gminsteps=0",
             f"vdd vdd 0 {vdd}", f"vring vdd_ring 0 {vdd}",
             f"vc vcs 0 {vc:.4f}", "xrc vcs vc 0 rppd w=1u l=2u",
             "xvv vc vctrl vdd vdd 0 pll_vv",
             f"xvco vctrl {b1} {b0} vdd outp outn vbn vdd_ring 0 pll_vco",
             "xinp 0 outp 0 0 sg13_lv_nmos w=4u l=0.26u ng=2", "xinn 0 outn 0 0 sg13_lv_nmos w=4u l=0.26u ng=2",
             "xw_outp outp 0 cparasitic c=3f", "xw_outn outn 0 cparasitic c=3f",
             ".ic " + " ".join(start),
             f".tran {step:.3g} {stop:.4g} 0 {step:.3g}",
             ".control", ONE_THREAD, "set wr_singlescale", "set wr_vecnames", "save v(outp) v(outn) i(vring)", "run",
             f"wrdata {name}.dat v(outp) v(outn) i(vring)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_ring(setting, band, vc, vctrl, frequency_guess, name):
    setting.run(name, ring_deck(setting, band, vc, vctrl, frequency_guess, RING_CYCLES, name))
    table = pllmeas.read_table(setting.folder / f"{name}.dat", ["time", "v(outp)", "v(outn)", "i(vring)"])
    return ring_drive(table["time"], table["v(outp)"], table["v(outn)"], -table["i(vring)"])


def ratio_pins(ratio, vdd):
    """Each ratio pin of pll_div, ratio4 first, with its level for N."""
    if not 0 <= ratio < 32:
        raise BenchError(f"N = {ratio} does not fit the five ratio pins")
    return [(f"ratio{bit}", vdd if ratio >> bit & 1 else 0.0) for bit in range(4, -1, -1)]


def case_deck(setting, cases, drive, fb_load, name):
    """Ring-shaped sources into pll_obuf, which clocks pll_div as in pll_core; fb drives the PFD's gates and its wire.

    cases lists (name, N, clock) for one drive. The circuit is read once and each case is a run of its own with
    the sources and ratio pins altered, because reading the models and the devices cost about 2 s a deck at tt.
    """
    vdd = setting.vdd
    resistor = source_resistance(drive["swing"], drive["current"])
    length = min(40.0, max(0.5, resistor / RPPD_OHM_PER_SQUARE))
    first = cases[0][2]
    # The divider starts at a count of 2 (divider_preset), so the first fb edge follows the first counter clock,
    # not the 14 or so that follow a reset. The period up to the first fb edge is not counted. Each run starts
    # from an operating point with these nodes held, because with uic the dynamic nodes moved by up to 0.7 V at
    # the first step and the first fb edge came 14 clocks late.
    start = divider_preset(vdd) | {"fb": 0}
    race_vectors = " ".join(f"v({node})" for node in RACE_NODES)
    lines = [
        f"* divider at N = {', '.join(str(ratio) for _, ratio, _ in cases)} clocked at "
        f"{', '.join(f'{clock_hz / 1e6:.1f}' for clock_hz in sorted({clock_hz for _, _, clock_hz in cases}))} MHz, "
        f"{setting.corner}",
        setting.includes("pll_div"), ".option method=trap rshunt=1e12", f"vdd vdd 0 {vdd}",
        "* ring-shaped outputs through the ring's output resistance",
        *sine_stack("p", "sp", drive["outp"], first),
        *sine_stack("n", "sn", drive["outn"], first),
        f"xrp sp outp 0 rppd w=1u l={length:.2f}u",
        f"xrn sn outn 0 rppd w=1u l={length:.2f}u",
        "xw_outp outp 0 cparasitic c=3f", "xw_outn outn 0 cparasitic c=3f",
        "* buffer with the fabric's 1 pF. Its gate is held closed, as during calibration and the first lock, so the",
        "* driver does not switch. clk_loc's load is unchanged, and a case ran in about 28 % less CPU.",
        "xobuf outp outn 0 vdd clk_out clk_loc vdd 0 pll_obuf",
        "xload clk_out 0 cap_cmim w=25.8u l=25.8u",
        "xw_loc clk_loc 0 cparasitic c=15f",
        "* clock gate of pll_fmon (its Xm63 to Xm66), closed as while the monitor is held in reset",
        "xmon_p1 mon_ckn clk_loc vdd vdd sg13_lv_pmos w=1.5u l=0.13u",
        "xmon_p2 mon_ckn 0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u",
        "xmon_n1 mon_ckn clk_loc mon_g 0 sg13_lv_nmos w=1u l=0.13u",
        "xmon_n2 mon_g 0 0 0 sg13_lv_nmos w=1u l=0.13u",
        "* divider, its reset held low by a kit inverter and its ratio pins on sources at either rail",
        "xrst div_rst vdd vdd 0 sg13g2_inv_1",
        *(f"v{pin} {pin} 0 {level:g}" for pin, level in ratio_pins(cases[0][1], vdd)),
        "xdiv clk_loc ratio4 ratio3 ratio2 ratio1 ratio0 div_rst fb vdd 0 pll_div",
        "xw_fb fb 0 cparasitic c=23f",
        "* fb's load in pll_pfd, copied from the netlist. In pll_core fb reaches only these gates, and the whole",
        "* flop detector used before (148 transistors), with ref held low, took 45 % of a case's CPU (N = 12, tt).",
        *fb_load,
        ".ic " + " ".join(f"v({node})={volts}" for node, volts in start.items()),
        ".control", ONE_THREAD, "set wr_singlescale", "set wr_vecnames", f"save v(clk_loc) v(fb) {race_vectors}",
    ]
    for case, ratio, clock_hz in cases:
        period = 1 / clock_hz
        step = period / STEPS_PER_CLOCK
        stop = (PERIODS * ratio + LEAD_CLOCKS) * period
        tight = ratio % 2 and step > RACE_STEP_LIMIT
        tolerance = RACE_CHARGE_TOLERANCE if tight else DEFAULT_CHARGE_TOLERANCE
        lines += [f"* N = {ratio} at {clock_hz / 1e6:.1f} MHz",
                  *sine_alters("p", drive["outp"], clock_hz), *sine_alters("n", drive["outn"], clock_hz),
                  *(f"alter v{pin} dc = {level:g}" for pin, level in ratio_pins(ratio, vdd)),
                  f"option chgtol={tolerance:g}",
                  f"tran {step:.3g} {stop:.4g} 0 {step:.3g}", f"wrdata {case}.dat v(clk_loc) v(fb) {race_vectors}",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def count_case(path, vdd, ratio, clock_hz):
    """Clock cycles in each fb period of one case's clk_loc and fb, the wrong periods and clk_loc's frequency.

    The frequency is taken over the counted periods, because clk_loc's first edges come while the buffer's
    bias settles from the operating point.
    """
    table = pllmeas.read_table(path, ["time", "v(clk_loc)", "v(fb)"])
    clock = pllmeas.crossings(table["time"], table["v(clk_loc)"], vdd / 2)
    if clock.size < PERIODS * ratio + 1:
        raise pllmeas.MeasureError(f"{path}: clk_loc rose only {clock.size} times, so the buffer did not follow its input")
    fb = pllmeas.crossings(table["time"], table["v(fb)"], vdd / 2)
    if fb.size == 0:
        raise pllmeas.MeasureError(f"{path}: fb never rose")
    counts, wrong = fb_periods(fb, clock_hz, ratio)
    last = fb[counts.size] if counts.size else np.inf
    counted = clock[(clock >= fb[0]) & (clock <= last)]
    if counted.size < 2:
        raise pllmeas.MeasureError(f"{path}: clk_loc rose {counted.size} times after the first fb edge")
    return counts, wrong, (counted.size - 1) / (counted[-1] - counted[0])


def race_case(path, vdd, clock_hz):
    """Hold margins and solver steps of the races in one case's run."""
    table = pllmeas.read_table(path, ["time", *(f"v({node})" for node in RACE_NODES)])
    return hold_races(table["time"], *(table[f"v({node})"] for node in RACE_NODES), vdd, clock_hz)


def run_cases(setting, cases, drive, fb_load, name):
    """Counts, wrong periods and clk_loc's frequency of each case, and its races, from one deck."""
    setting.run(name, case_deck(setting, cases, drive, fb_load, name))
    return [count_case(setting.folder / f"{case}.dat", setting.vdd, ratio, clock_hz)
            + race_case(setting.folder / f"{case}.dat", setting.vdd, clock_hz) for case, ratio, clock_hz in cases]


def main():
    try:
        setting = Setting()
        vdd = setting.vdd

        # the ring's top, and its smallest swing in the control window
        speed = {"tt": 1.0, "ss": 0.8, "ff": 1.4}.get(setting.process, 1.4)
        top_vc, bottom_vc = vdd - 0.35, 0.30
        top_vctrl, bottom_vctrl = converter_levels(setting, [top_vc, bottom_vc])
        top = measure_ring(setting, 3, top_vc, top_vctrl, 1.0e9 * speed, "ring_top")
        bottom = measure_ring(setting, 0, bottom_vc, bottom_vctrl, 0.17e9 * speed, "ring_bottom")
        for label, drive in (("top", top), ("bottom", bottom)):
            figure(f"ring_{label}_mhz", drive["frequency"] / 1e6)
            figure(f"ring_{label}_swing_v", drive["swing"], 4)
            figure(f"ring_{label}_common_mode_v", drive["common_mode"], 4)
            figure(f"ring_{label}_source_kohm", source_resistance(drive["swing"], drive["current"]) / 1e3, 3)
        fast = OVERDRIVE * top["frequency"]
        figure("fclk_top_mhz", fast / 1e6)

        copies = gate_load(setting.netlist.read_text(), "pll_pfd", "fb", {"vdd": "vdd", "vss": "0"})
        fb_load = gate_load_lines(copies, "fb", "pll_pfd")
        figure("fb_load_transistors", len(copies))

        # Each N at its own frequency with the smallest swing, then at the top frequency with the top's swing.
        errors = 0
        margins, steps = [], []
        for group, label, drive in (("own", "", bottom), ("top", "_top", top)):
            cases = [(f"n{ratio}_{group}", ratio, fast if label else ratio * REFERENCE_HZ) for ratio in RATIOS]
            results = run_cases(setting, cases, drive, fb_load, f"cases_{group}")
            for (case, ratio, _), (counts, wrong, loc_hz, case_margins, case_steps) in zip(cases, results):
                errors += wrong
                figure(f"count_n{ratio}{label}", float(np.mean(counts)) if counts.size else 0.0)
                figure(f"periods_n{ratio}{label}", counts.size)
                figure(f"fclk_n{ratio}{label}_mhz", loc_hz / 1e6)
                # an odd N has a divide-by-3 cycle in its counted period, so its run must show a race
                if ratio % 2:
                    if case_margins.size == 0:
                        raise pllmeas.MeasureError(f"{case}: no race in the prescaler's f2, so the probe is wrong")
                    figure(f"hold_margin_n{ratio}{label}_ps", case_margins.min() * 1e12, 4)
                    figure(f"race_step_n{ratio}{label}_ps", case_steps.max() * 1e12, 4)
                margins += list(case_margins)
                steps += list(case_steps)
        figure("races", len(margins))
        figure("hold_margin_min_ps", min(margins) * 1e12, 4)
        figure("race_step_max_ps", max(steps) * 1e12, 4)
        unresolved = unresolved_races(margins, steps)
        figure("races_unresolved", unresolved)
        figure("div_errors", errors)
        figure("cpu_s", setting.cpu, 4)
        if unresolved:
            raise BenchError(f"{unresolved} races in the prescaler's f2 were crossed in solver steps of half their "
                             "margin or more, so the count is not trusted")
    except (BenchError, pllmeas.MeasureError) as error:
        print(f"div_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
