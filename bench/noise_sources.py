#!/usr/bin/env python3
"""Noise sources of the loop's jitter estimate, from the transistor cells at one corner.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an
estimate from simulated device noise (.noise at frozen bias points) and simulated sensitivities (charge kicks).
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pll_bench  # noqa: E402
import pllmeas  # noqa: E402
from pll_bench import ONE_THREAD, REFERENCE_HZ, RING_NODES, BenchError, ngspice, ngspice_cpu  # noqa: E402

GRID = np.logspace(3, 8, 201)
KINDS = ("vco_phase", "vc_voltage", "vc_current", "vx_current", "input_phase")
STAGES = 4
# 100 steps a cycle move the ISF's rms by 1 % and its mean by 5 % from a run at 200 (tt, band 2, N = 24)
STEPS_PER_CYCLE = 100
LEAD_CYCLES = 5
KICKS = 24
# Kick phases step by 5/24 of a cycle, so a ring a few tenths of a percent off its nominal period still leaves
# no gap: phase neighbours are five kicks apart, not one.
KICK_SPACING = 2 + 5 / KICKS
KICK_CHARGE = 1.5e-15
KICK_SETTLE = 0.75
HARMONICS = 8
SNAPSHOTS = 12
SIGN_FLOOR = 0.1
ISF_RESIDUAL = 0.15
OUTLIERS = 2
# Gate transitions between the last edge retimed on the ring and the pump switches, both inputs together:
# buffer 3, prescaler 4, counter flop and fb buffer 5, detector flop and output inverters 6 on each side.
EDGE_TRANSITIONS = 24
# Bias-cell legs on vbn in each band, the load the ring's replica sees besides its own tails
BIAS_UNITS = {0: 9, 1: 14, 2: 21, 3: 34}


# Reading ngspice output

def read_raw(path):
    """Vectors of an ASCII raw file as {name: array}; names that repeat get their columns in a list."""
    try:
        head, separator, body = Path(path).read_text().partition("\nValues:\n")
    except OSError as error:
        raise pllmeas.MeasureError(f"cannot read {path}: {error.strerror}") from None
    lines = head.splitlines()
    try:
        if not separator:
            raise ValueError
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:")
        names = [lines[start + 1 + index].split()[1] for index in range(count)]
    except (StopIteration, ValueError, IndexError):
        raise pllmeas.MeasureError(f"{path} is not an ngspice ASCII raw file") from None

    # each point is its index followed by one value a variable
    words = body.split()
    if points < 1 or len(words) != (count + 1) * points:
        raise pllmeas.MeasureError(f"{path} holds {len(words) - max(points, 0)} values, not {count} x {points}")
    rows = [words[row * (count + 1):(row + 1) * (count + 1)] for row in range(points)]
    if [row[0] for row in rows] != [str(index) for index in range(points)]:
        raise pllmeas.MeasureError(f"{path} does not number its points 0 to {points - 1}")
    values = [value for row in rows for value in row[1:]]
    try:
        if any("," in value for value in values):
            data = np.array([complex(*map(float, value.split(","))) if "," in value else float(value) for value in values])
        else:
            data = np.array(values, dtype=float)
    except ValueError:
        raise pllmeas.MeasureError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise pllmeas.MeasureError(f"{path} holds a value that is not finite")
    data = data.reshape(points, count)
    if not np.iscomplexobj(data) or not np.any(data.imag):
        data = data.real
    table = {}
    for index, name in enumerate(names):
        table.setdefault(name, []).append(data[:, index])
    return table


def column(table, name, path):
    if name not in table:
        raise pllmeas.MeasureError(f"{path} has no vector {name}")
    return table[name][0]


def device_noise(table, path):
    """Each device's white and flicker PSD (squared output units a hertz) from a noise run with a summary at every
    point. ngspice stores each contribution as a density, and a device's total beside its parts."""
    names = {name[len("onoise_"):] for name in table if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals, flicker = {}, {}
    for name in names:
        columns = table["onoise_" + name]
        owner, _, part = name.rpartition("_")
        if owner in names:
            if part in ("flicker", "1overf"):
                flicker[owner] = flicker.get(owner, 0.0) + sum(np.asarray(value) ** 2 for value in columns)
        else:
            totals[name] = np.asarray(columns[0]) ** 2
    if not totals:
        raise pllmeas.MeasureError(f"{path} holds no device contributions")
    white = {name: np.maximum(power - flicker.get(name, 0.0), 0.0) for name, power in totals.items()}
    return white, {name: np.minimum(flicker.get(name, np.zeros_like(power)), power) for name, power in totals.items()}


# ISF from kicks

def kick_shifts(rising, falling, kick_starts, kick_width, period):
    """Phase step of each kick (seconds, positive when later edges come later), the oscillator's phase at the middle
    of each kick (rad, zero at a rising crossing), the free-running period and the scatter of the lead-in (s).

    Each rising crossing and the falling one after it give a centre, which a change of duty does not move. The
    period comes from the centres before the first kick, and each step from the last centre before the next kick,
    the most settled one.
    """
    rising, falling = np.sort(np.asarray(rising, float)), np.sort(np.asarray(falling, float))
    kick_starts = np.asarray(kick_starts, float)
    centres, ends = [], []
    for time in rising:
        later = falling[falling > time]
        if later.size and later[0] - time < 0.75 * period:
            centres.append((time + later[0]) / 2)
            ends.append(later[0])
    centres, ends = np.array(centres), np.array(ends)
    if centres.size < 8 or np.any(np.abs(np.diff(centres) / period - 1) > 0.1):
        raise pllmeas.MeasureError("the ring's crossings do not come once a period")
    index = np.arange(centres.size)
    lead = (centres > centres[0] + period / 2) & (ends < kick_starts[0])
    if lead.sum() < 3:
        raise pllmeas.MeasureError("fewer than three settled periods before the first kick")
    line = np.polyfit(index[lead], centres[lead], 1)
    fitted_period = line[0]
    offsets = centres - np.polyval(line, index)
    scatter = float(np.std(offsets[lead]))
    levels = [offsets[ends < edge][-1] for edge in np.append(kick_starts, np.inf)]
    if centres[-1] - kick_starts[-1] < 1.5 * fitted_period:
        raise pllmeas.MeasureError("the record ends before the last kick settled")
    steps = np.diff(levels)
    origin = np.polyval(line, 0) - fitted_period / 4
    phases = np.array([2 * np.pi * (((start + kick_width / 2 - origin - steps[:number].sum()) / fitted_period) % 1.0)
                       for number, start in enumerate(kick_starts)])
    return steps, phases, fitted_period, scatter


def widest_gap(phases):
    ordered = np.sort(np.asarray(phases, float) % (2 * np.pi))
    return float(np.max(np.diff(np.append(ordered, ordered[0] + 2 * np.pi))))


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Least-squares Fourier coefficients (dc, cos 1, sin 1, ...) of samples over one cycle."""
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    if phases.size < 2 * harmonics + 2:
        raise pllmeas.MeasureError(f"{phases.size} samples cannot fit {harmonics} harmonics")
    return np.linalg.lstsq(fourier_basis(phases, harmonics), values, rcond=None)[0]


def fourier_basis(phases, harmonics):
    phases = np.atleast_1d(np.asarray(phases, float))
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    return np.column_stack(columns)


def fourier_value(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return fourier_basis(phases, harmonics) @ coefficients


# Phase noise arithmetic

def phase_rates(weights, white, flicker, signs, cross_white, cross_flicker):
    """Phase-velocity PSDs, (rad/s)^2/Hz, of independent devices sampled at equally spaced phases.

    weights: (nodes, phases) ISF of each sensed node in rad/C; white, flicker: (devices, nodes, phases, freq)
    PSD of each device's current into each node; signs: (devices, nodes) sign of that current against the device's
    own source; cross_white, cross_flicker: (devices, phases, freq) PSD of the sum over nodes less the sum of
    the parts, which gives the relative sign where a device reaches two nodes. White noise is weighted by the
    square of the effective ISF and flicker by its mean.
    """
    weights = np.asarray(weights, float)
    white, flicker = np.asarray(white, float), np.asarray(flicker, float)
    rates = []
    for power, cross in ((white, cross_white), (flicker, cross_flicker)):
        amplitude = np.sqrt(np.maximum(power, 0.0))
        relative = np.ones_like(amplitude)
        if amplitude.shape[1] == 2:
            product = amplitude[:, 0] * amplitude[:, 1]
            significant = product > SIGN_FLOOR * np.maximum(amplitude[:, 0], amplitude[:, 1]) ** 2
            agree = np.sign(np.asarray(cross, float)) == np.sign(signs[:, 0] * signs[:, 1])[:, None, None]
            relative[:, 1] = np.where(significant & ~agree, -1.0, 1.0)
        signed = amplitude * relative * np.asarray(signs, float)[:, :, None, None] * weights[None, :, :, None]
        gamma = signed.sum(axis=1)
        rates.append(gamma)
    gamma_white, gamma_flicker = rates
    white_rate = np.sum(np.mean(gamma_white ** 2, axis=1), axis=0)
    flicker_rate = np.sum(np.mean(gamma_flicker, axis=1) ** 2, axis=0)
    return white_rate, flicker_rate


def phase_psd(freq, rate):
    """Excess phase, rad^2/Hz, from a phase-velocity PSD."""
    return np.asarray(rate, float) / (2 * np.pi * np.asarray(freq, float)) ** 2


def switched_psd(white, flicker, duty):
    """Average PSD of a source that conducts for a fraction duty of each reference period: white noise by the duty,
    noise far slower than the reference by its square."""
    if not 0 < duty <= 1:
        raise pllmeas.MeasureError(f"a duty of {duty} is outside (0, 1]")
    return duty * np.asarray(white, float) + duty ** 2 * np.asarray(flicker, float)


def edge_psd(freq, jitter_s, reference_hz=REFERENCE_HZ):
    """Input phase PSD, reference rad^2/Hz, of white edge jitter sampled once a reference period."""
    return np.full(np.shape(freq), 2 * (2 * np.pi * reference_hz * jitter_s) ** 2 / reference_hz)


def gate_jitter(current_psd, on_current, transition):
    """rms time error of one gate transition: the noise charge over the transition against the drive current."""
    return math.sqrt(current_psd * transition / 2) / on_current


def onto_grid(freq, values, grid=GRID):
    """Log-log interpolation of a positive spectrum onto the grid, flat past its ends."""
    freq, values = np.asarray(freq, float), np.maximum(np.asarray(values, float), 1e-300)
    return np.exp(np.interp(np.log(grid), np.log(freq), np.log(values)))


def at(source, offset_hz):
    return float(np.exp(np.interp(np.log(offset_hz), np.log(source["freq"]), np.log(np.maximum(source["psd"], 1e-300)))))


def vco_phase_noise_dbc(sources_list, offset_hz):
    """L(f) of the free-running ring in dBc/Hz, from its vco_phase sources."""
    ring = [source for source in sources_list if source["kind"] == "vco_phase"]
    if not ring:
        raise pllmeas.MeasureError("no vco_phase source")
    return 10 * math.log10(sum(at(source, offset_hz) for source in ring) / 2)


# Decks

def ring_loads(band):
    """Buffer inputs, the bias cell's tail copies on vbn and the wires of pll_core."""
    return [
        "xinp 0 outp 0 0 sg13_lv_nmos w=4u l=0.26u ng=2",
        "xinn 0 outn 0 0 sg13_lv_nmos w=4u l=0.26u ng=2",
        "xwp outp 0 cparasitic c=3f",
        "xwn outn 0 cparasitic c=3f",
        "xwctrl vctrl 0 cparasitic c=9f",
        "xwvbn vbn 0 cparasitic c=12f",
        f"xcopy copy vbn 0 0 sg13_lv_nmos w=1u l=0.26u m={BIAS_UNITS[band]}",
        "vcopy copy 0 0.45",
    ]


def band_pins(band):
    return " ".join("vdd" if bit else "0" for bit in pll_bench.bits(band, 2))


def converter_deck(setting, band, vc):
    """Converter and ring at vc, with vc held: operating point, gains to vctrl and vbn, and their noise."""
    lines = [f"* converter and replica noise at vc = {vc:.4f} V", setting.includes(),
             f"vdd vdd 0 {setting.vdd}", f"ven en 0 {setting.vdd}", f"vvc vc 0 {vc:.5f} ac 1",
             "xvv vc vctrl en vdd 0 pll_vv", f"xvco vctrl {band_pins(band)} en outp outn vbn vdd 0 pll_vco",
             *ring_loads(band), "ediff sdiff 0 vctrl vbn 1",
             "* gmin stepping fails here before source stepping succeeds, at a few seconds an analysis",
             ".option gminsteps=0",
             ".control", ONE_THREAD, "set filetype=ascii", "op", "write converter_op.raw all",
             "ac dec 40 1k 100meg", "write converter_gain.raw v(vctrl) v(vbn)"]
    for index, output in enumerate(("v(vctrl)", "v(vbn)", "v(sdiff)")):
        lines += [f"noise {output} vvc dec 40 1k 100meg", f"setplot noise{2 * index + 1}",
                  f"write converter_noise{index}.raw onoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def kick_deck(setting, band, vc, vctrl, vbn, period, kicks=KICKS):
    """The ring started near its cycle, with a charge kick into outp every KICK_SPACING cycles.

    vctrl and vbn are held at the converter's operating point. With the converter on vctrl, a kick moves vctrl by
    about a microvolt and the ring's phase keeps creeping for ten cycles, so kicks two cycles apart would not
    settle; the converter's own share of the noise comes from its own deck. The kicks alternate in sign, so an
    error in the period lands on the highest harmonic of the kick phases, far above the ISF's fit.
    """
    vdd, step = setting.vdd, period / STEPS_PER_CYCLE
    high, low = vdd - 0.02, vctrl
    middle, swing = (high + low) / 2, (high - low) / 2
    start = []
    for stage, (positive, negative) in enumerate(zip(RING_NODES[0::2], RING_NODES[1::2])):
        level = swing * math.sin(-stage * math.pi / 4)
        for node, value in ((positive, middle + level), (negative, middle - level)):
            start.append(f"v({node if node.startswith('out') else 'xvco.' + node})={value:.4f}")
    width = period / 40
    current = KICK_CHARGE / (width + step)
    stop = (LEAD_CYCLES + kicks * KICK_SPACING + 1.5) * period
    saves = ["v(outp)", "v(outn)"] + [f"v(xvco.{node})" for node in RING_NODES[:6]]
    lines = [f"* ring impulse sensitivity at vc = {vc:.4f} V", setting.includes(), ".option method=trap",
             f"vdd vdd 0 {vdd}", f"ven en 0 {vdd}", f"vctl vctrl 0 {vctrl:.5f}", f"vbnh vbn 0 {vbn:.5f}",
             f"xvco vctrl {band_pins(band)} en outp outn vbn vdd 0 pll_vco", *ring_loads(band),
             *[f"ikick{sign} 0 outp pulse(0 {sign}{current:.5g} {(LEAD_CYCLES + number * KICK_SPACING) * period:.6g} "
               f"{step:.4g} {step:.4g} {width:.4g} {2 * KICK_SPACING * period:.6g})"
               for number, sign in enumerate("+-"[:kicks])],
             ".ic " + " ".join(start),
             f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
             ".control", ONE_THREAD, "set wr_singlescale", "set wr_vecnames", f"save {' '.join(saves)}", "run",
             f"wrdata kicks.dat {' '.join(saves)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", (width + step) * current, width + step, saves


def frozen_deck(setting, band, vctrl, vbn, snapshots, still):
    """The ring with its eight nodes held at each snapshot, and vctrl and vbn held, so the noise currents into outp
    and outn come from the ring's own devices; a summary at every point names each device's share.

    still holds the ring's other nodes at its DC operating point. Given as a nodeset, it brings each of the sixty
    operating points here to about fifteen Newton iterations instead of two hundred in gmin stepping.
    """
    held = {node if node.startswith("out") else f"xvco.{node}" for node in RING_NODES}
    lines = [f"* ring at {len(snapshots)} points of its cycle", setting.includes(),
             ".nodeset " + " ".join(f"v({node})={volts:.5f}" for node, volts in sorted(still.items()) if node not in held),
             f"vdd vdd 0 {setting.vdd}", f"ven en 0 {setting.vdd}",
             f"vctl vctrl 0 {vctrl:.5f} ac 1", f"vbnh vbn 0 {vbn:.5f} ac 0",
             f"xvco vctrl {band_pins(band)} en outp outn vbn vdd 0 pll_vco", *ring_loads(band)]
    for node in RING_NODES:
        lines.append(f"vh{node} {node if node.startswith('out') else 'xvco.' + node} 0 {snapshots[0][node]:.5f}")
    lines += ["hp sp 0 vhoutp 1", "hn sn 0 vhoutn 1", "hc sc sp vhoutn 1",
              ".control", ONE_THREAD, "set filetype=ascii"]
    plot = 0
    for index, snapshot in enumerate(snapshots):
        lines += [f"alter vh{node} dc={snapshot[node]:.5f}" for node in RING_NODES]
        for output in ("sp", "sn", "sc"):
            plot += 1
            lines += [f"noise v({output}) vctl dec 2 1k 100meg 1", f"setplot noise{2 * plot - 1}",
                      f"write ring_{index}_{output}.raw all"]
        for number, (on, off) in enumerate((("vctl", "vbnh"), ("vbnh", "vctl"))):
            lines += [f"alter {on} acmag=1", f"alter {off} acmag=0", "ac lin 1 1k 1k",
                      f"write ring_{index}_g{number}.raw i(vhoutp) i(vhoutn)"]
        lines += ["alter vctl acmag=1", "alter vbnh acmag=0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_deck(setting, ratio, band, vc, vbn):
    """Bias cell, both pumps and the filter with vc held and vx held at its own operating point; the pumps switched
    on (both, as during the detector's reset pulse) and then off."""
    vdd = setting.vdd
    levels = {f"ratio{4 - index}": bit for index, bit in enumerate(pll_bench.bits(ratio, 5))}
    levels |= {"band1": band >> 1, "band0": band & 1, "en": 1, "preset1": 0, "preset0": 0, "ir_fast": 0}
    lines = [f"* bias, pumps and filter at vc = {vc:.4f} V", setting.includes(), ".option gminsteps=0", f"vdd vdd 0 {vdd}",
             *[f"v{name} {name} 0 {pll_bench.logic(level, vdd)}" for name, level in levels.items()],
             f"vbnh vbn 0 {vbn:.5f}", f"vch vc 0 {vc:.5f} ac 1",
             "* vx free for the operating point, then held there through a noiseless link",
             "vxh vxs 0 0", "rlink vxs vx 1e12 noisy=0",
             "vupsrc upsrc 0 0", "vdnsrc dnsrc 0 0",
             "xiup up upsrc vdd 0 sg13g2_inv_1", "xiupb upb up vdd 0 sg13g2_inv_1",
             "xidn dn dnsrc vdd 0 sg13g2_inv_1", "xidnb dnb dn vdd 0 sg13g2_inv_1",
             "xbias vbn ratio4 ratio3 ratio2 ratio1 ratio0 band1 band0 ir_fast icp ir en vdd 0 pll_bias",
             "xcp up upb dn dnb vc vx icp en vdd 0 pll_cp",
             "xlf vc vx ir preset1 preset0 vdd 0 pll_lf",
             "xwvc vc 0 cparasitic c=15f", "xwvx vx 0 cparasitic c=12f",
             "xwicp icp 0 cparasitic c=9f", "xwir ir 0 cparasitic c=9f",
             "hsc sc 0 vch 1", "hsx sx 0 vxh 1",
             ".control", ONE_THREAD, "set filetype=ascii", "op", "let vx_op = v(vx)", "write pump_op.raw v(vx)",
             "alter vxh dc = $&vx_op", "alter rlink resistance = 1e-3"]
    plot = 0
    for state, source in (("on", 0), ("off", vdd)):
        lines += [f"alter vupsrc dc = {source}", f"alter vdnsrc dc = {source}"]
        for output in ("sc", "sx"):
            plot += 1
            lines += [f"noise v({output}) vch dec 5 1k 100meg 1", f"setplot noise{2 * plot - 1}",
                      f"write pump_{state}_{output}.raw all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def edge_deck(setting):
    """The detector's reset pulse with the pumps as its load, and a kit inverter driving a fanout of four for its
    edge. The detector's and divider's own gates sit inside their cells, so the kit's minimum inverter stands for
    them. The detector is held in reset until 400 ps before both edges, so its flops start cleared whatever state
    the operating point would find for them and have armed before the edges (they arm in about 200 ps at tt)."""
    vdd, period = setting.vdd, 1 / REFERENCE_HZ
    lines = [f"* detector reset pulse and gate edge", setting.includes(), ".option method=trap", f"vdd vdd 0 {vdd}",
             f"vrst rst 0 pwl(0 {vdd} 50p {vdd} 100p 0)", "vcpen cpen 0 0",
             f"vedge edge 0 pulse(0 {vdd} 0.5n 50p 50p {0.5 * period:.6g} {period:.6g})",
             "xd1 edgeb edge vdd 0 sg13g2_inv_1", "xd2 ref edgeb vdd 0 sg13g2_inv_4",
             "xd3 fbb edge vdd 0 sg13g2_inv_1", "xd4 fb fbb vdd 0 sg13g2_inv_4",
             "xpfd ref fb rst up upb dn dnb near vdd 0 pll_pfd",
             "xcp up upb dn dnb vc vx icp cpen vdd 0 pll_cp", "vvc vc 0 0.6", "vvx vx 0 0.5", "vicp icp 0 0.3",
             *[f"xw{node} {node} 0 cparasitic c=3f" for node in ("up", "upb", "dn", "dnb")],
             f"vgate gsrc 0 pulse(0 {vdd} 0.2n 50p 50p 0.5n 1n)", "xg0 gin gsrc vdd 0 sg13g2_inv_1",
             "xg1 gmid gin vdd 0 sg13g2_inv_1", "xg2 gout gmid vdd 0 sg13g2_inv_1",
             *[f"xl{index} gl{index} gout vdd 0 sg13g2_inv_1" for index in range(4)],
             "xwg gout 0 cparasitic c=3f",
             ".tran 2p 2n 0 2p",
             ".control", ONE_THREAD, "set wr_singlescale", "set wr_vecnames", "run", "wrdata edges.dat v(up) v(dn) v(gout)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def gate_deck(setting):
    """The gate of the edge deck held at mid-swing with its input at either rail, for its noise and drive. It has a
    deck of its own, because each operating point of the detector and pumps beside it took a second of gmin stepping."""
    vdd = setting.vdd
    lines = [f"* gate noise and drive", setting.includes(), f"vdd vdd 0 {vdd}",
             f"vqin qin 0 {vdd} ac 1", "xq qout qin vdd 0 sg13g2_inv_1", f"vqout qout 0 {vdd / 2:.4f}",
             "hq sq 0 vqout 1", ".control", ONE_THREAD, "set filetype=ascii"]
    for index, level in enumerate((vdd, 0)):
        lines += [f"alter vqin dc = {level}", "op", f"write gate_op{index}.raw i(vqout)",
                  "noise v(sq) vqin lin 2 5g 10g", f"setplot noise{2 * index + 1}",
                  f"write gate_noise{index}.raw onoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Ring topology

def ring_devices(netlist):
    """MOS devices of pll_vco as {name: (type, drain, source)}, names lowered as ngspice reports them."""
    text = Path(netlist).read_text(errors="replace")
    text = re.sub(r"\n\+", " ", text)
    body = re.search(r"^\.subckt\s+pll_vco\b.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise BenchError(f"{netlist} holds no pll_vco")
    devices = {}
    for line in body.group(0).splitlines():
        words = line.split("$")[0].split()
        if len(words) >= 6 and words[0][0] in "xX" and words[5].lower() in ("sg13_lv_nmos", "sg13_lv_pmos"):
            devices[words[0].lower()] = (words[5].lower()[-4], words[1].lower(), words[3].lower())
    if not devices:
        raise BenchError("pll_vco has no MOS devices")
    return devices


def device_signs(key, devices, nodes=("outp", "outn")):
    """Sign of a device's noise current into each held node, against the current through its own channel.

    An NMOS draws its noise from its drain and pushes it into its source, a PMOS the other way. A node the device
    does not touch gets the sign of the device's terminal on an inner node (a tail or a load supply), which passes
    the current on to the pair above it.
    """
    match = re.search(r"\.xvco\.(x[^.]+)\.", key)
    if not match or match.group(1) not in devices:
        return [1.0 for _ in nodes]
    kind, drain, source = devices[match.group(1)]
    into_drain = -1.0 if kind == "n" else 1.0
    held = set(RING_NODES) | {"vctrl", "vbn", "vdd", "vss", "0"}
    signs = []
    for node in nodes:
        if node == drain:
            signs.append(into_drain)
        elif node == source:
            signs.append(-into_drain)
        elif drain not in held:
            signs.append(into_drain)
        elif source not in held:
            signs.append(-into_drain)
        else:
            signs.append(1.0)
    return signs


# Runs

def converter_noise(setting, band, vc, ratio_vbn):
    """PSD at vc of the converter and replica, V^2/Hz, with the ring weighting vctrl and vbn by ratio_vbn."""
    folder = setting.folder
    gains = read_raw(folder / "converter_gain.raw")
    freq = column(gains, "frequency", "converter_gain.raw").real
    gain = column(gains, "v(vctrl)", "converter_gain.raw") + ratio_vbn * column(gains, "v(vbn)", "converter_gain.raw")
    spectra = []
    for index in range(3):
        path = folder / f"converter_noise{index}.raw"
        table = read_raw(path)
        spectra.append(onto_grid(column(table, "frequency", path), column(table, "onoise_spectrum", path) ** 2))
    control, bias, difference = spectra
    correlation = (control + bias - difference) / 2
    sensed = np.maximum(control + ratio_vbn ** 2 * bias + 2 * ratio_vbn * correlation, 0.0)
    return sensed / np.abs(np.interp(GRID, freq, gain.real) + 1j * np.interp(GRID, freq, gain.imag)) ** 2


def measure_kicks(setting, band, vc, vctrl, vbn, period):
    """ISF of outp in rad/C at the kick phases.

    The tuning runs at 50 steps a cycle read the ring a few tenths of a percent fast, enough to leave a gap in the
    kick phases, so a short run without kicks measures the period first. Should a gap remain, one more run spaces
    the kicks by the period the last one measured.
    """
    deck, _, _, saves = kick_deck(setting, band, vc, vctrl, vbn, period, kicks=0)
    ngspice(setting, "kicks", deck)
    waves = pllmeas.read_table(setting.folder / "kicks.dat", ["time"] + saves)
    difference = waves["v(outp)"] - waves["v(outn)"]
    rising = pllmeas.crossings(waves["time"], difference, 0.0)
    if rising.size < LEAD_CYCLES - 1:
        raise BenchError(f"the ring gave {rising.size} rising edges in {LEAD_CYCLES + 1.5} nominal cycles")
    period = float(np.mean(np.diff(rising[1:])))
    for attempt in range(2):
        deck, charge, width, saves = kick_deck(setting, band, vc, vctrl, vbn, period)
        ngspice(setting, "kicks", deck)
        waves = pllmeas.read_table(setting.folder / "kicks.dat", ["time"] + saves)
        difference = waves["v(outp)"] - waves["v(outn)"]
        rising = pllmeas.crossings(waves["time"], difference, 0.0)
        falling = pllmeas.crossings(waves["time"], difference, 0.0, rising=False)
        starts = LEAD_CYCLES * period + np.arange(KICKS) * KICK_SPACING * period
        steps, phases, fitted, scatter = kick_shifts(rising, falling, starts, width, period)
        if widest_gap(phases) <= 2.5 * 2 * np.pi / KICKS:
            break
        period = fitted
    else:
        raise BenchError(f"the kicks left a gap of {widest_gap(phases) / (2 * np.pi):.2f} of a cycle twice")
    charges = charge * np.where(np.arange(KICKS) % 2, -1.0, 1.0)
    return waves, rising, starts, fitted, scatter, phases, -2 * np.pi * steps / fitted / charges


def ring_phase(setting, band, waves, rising, starts, fitted, phases, isf, vctrl, vbn, still):
    """Kicks and frozen noise into the ring's phase PSD, with each device's share and the slopes to vctrl and vbn."""
    time = waves["time"]
    # A kick now and then reads off by several times the rest; one or two such samples are dropped.
    kept = np.ones(isf.size, bool)
    for attempt in range(OUTLIERS):
        coefficients = fourier_fit(phases[kept], isf[kept])
        misfit = np.abs(isf - fourier_value(coefficients, phases))
        worst = int(np.argmax(np.where(kept, misfit, -1)))
        if misfit[worst] < 4 * np.median(misfit[kept]):
            break
        kept[worst] = False
    coefficients = fourier_fit(phases[kept], isf[kept])
    residual = float(np.sqrt(np.mean((isf[kept] - fourier_value(coefficients, phases[kept])) ** 2) / np.mean(isf[kept] ** 2)))
    if residual > ISF_RESIDUAL:
        raise BenchError(f"the ISF's Fourier fit leaves {100 * residual:.0f} % of its rms; the kicks did not settle")

    # snapshots over the last lead cycle, outn's ISF from its delay behind outp
    lead = (rising > starts[0] - 3 * fitted) & (rising < starts[0])
    reference = rising[lead][-1] - fitted
    positive = pllmeas.crossings(time, waves["v(outp)"], np.mean(waves["v(outp)"][time > reference - fitted]))
    negative = pllmeas.crossings(time, waves["v(outn)"], np.mean(waves["v(outn)"][time > reference - fitted]))
    delay = (negative[negative > positive[positive > reference][0]][0] - positive[positive > reference][0]) % fitted
    moments = reference + np.arange(SNAPSHOTS) * fitted / SNAPSHOTS
    snapshots = []
    for moment in moments:
        snapshot = {}
        for node in RING_NODES:
            name = f"v({node})" if node.startswith("out") else f"v(xvco.{node})"
            snapshot[node] = float(np.interp(moment, time, waves[name]))
        snapshots.append(snapshot)
    theta = 2 * np.pi * ((moments - rising[lead][-1]) / fitted % 1.0)
    weights = np.array([fourier_value(coefficients, theta), fourier_value(coefficients, theta - 2 * np.pi * delay / fitted)])

    ngspice(setting, "frozen", frozen_deck(setting, band, vctrl, vbn, snapshots, still))
    devices = ring_devices(setting.netlist)
    keys, freq = None, None
    white = flicker = cross_white = cross_flicker = None
    slopes = np.zeros((2, 2, SNAPSHOTS))
    for index in range(SNAPSHOTS):
        parts = {}
        for output in ("sp", "sn", "sc"):
            path = setting.folder / f"ring_{index}_{output}.raw"
            table = read_raw(path)
            parts[output] = device_noise(table, path)
            if freq is None:
                freq = column(table, "frequency", path)
        if keys is None:
            keys = sorted(parts["sp"][0])
            shape = (len(keys), 2, SNAPSHOTS, freq.size)
            white, flicker = np.zeros(shape), np.zeros(shape)
            cross_white, cross_flicker = np.zeros((len(keys), SNAPSHOTS, freq.size)), np.zeros((len(keys), SNAPSHOTS, freq.size))
        for number, key in enumerate(keys):
            for node, output in enumerate(("sp", "sn")):
                white[number, node, index] = parts[output][0].get(key, 0.0)
                flicker[number, node, index] = parts[output][1].get(key, 0.0)
            cross_white[number, index] = parts["sc"][0].get(key, 0.0) - white[number, 0, index] - white[number, 1, index]
            cross_flicker[number, index] = parts["sc"][1].get(key, 0.0) - flicker[number, 0, index] - flicker[number, 1, index]
        for number in range(2):
            path = setting.folder / f"ring_{index}_g{number}.raw"
            table = read_raw(path)
            slopes[number, 0, index] = np.real(column(table, "i(vhoutp)", path)[0])
            slopes[number, 1, index] = np.real(column(table, "i(vhoutn)", path)[0])
    signs = np.array([device_signs(key, devices) for key in keys])
    white_rate, flicker_rate = phase_rates(weights, white, flicker, signs, cross_white, cross_flicker)
    shares = {}
    for number, key in enumerate(keys):
        one_white, one_flicker = phase_rates(weights, white[number:number + 1], flicker[number:number + 1],
                                             signs[number:number + 1], cross_white[number:number + 1],
                                             cross_flicker[number:number + 1])
        shares[key] = STAGES * (one_white + one_flicker)
    rate = STAGES * (white_rate + flicker_rate)
    omega_slopes = STAGES * np.mean(np.sum(weights[None] * slopes, axis=1), axis=1)
    detail = {"isf_rms": float(np.sqrt(np.mean(fourier_value(coefficients, np.linspace(0, 2 * np.pi, 256, endpoint=False)) ** 2))),
              "isf_dc": float(coefficients[0]), "fit_residual": residual, "dropped": int(np.sum(~kept)), "isf_samples": (phases, isf), "period_s": fitted,
              "white_rate": STAGES * float(np.mean(white_rate)), "flicker_rate_1m": STAGES * float(onto_grid(freq, flicker_rate, np.array([1e6]))[0]),
              "shares": {key: onto_grid(freq, value, np.array([1e6]))[0] for key, value in shares.items()},
              "domega_dvctrl": float(omega_slopes[0]), "domega_dvbn": float(omega_slopes[1])}
    return onto_grid(freq, phase_psd(freq, rate)), detail


def pump_noise(setting):
    """On and off current PSDs into vc and vx, each as (white, flicker) on the grid."""
    spectra = {}
    for state in ("on", "off"):
        for output in ("sc", "sx"):
            path = setting.folder / f"pump_{state}_{output}.raw"
            table = read_raw(path)
            freq = column(table, "frequency", path)
            white, flicker = device_noise(table, path)
            spectra[state, output] = (onto_grid(freq, sum(white.values())), onto_grid(freq, sum(flicker.values())))
    return spectra


def edges(setting):
    """The detector's reset pulse (s) and the rms jitter of one gate transition (s)."""
    table = pllmeas.read_table(setting.folder / "edges.dat", ["time", "v(up)", "v(dn)", "v(gout)"])
    half = setting.vdd / 2
    up_rise = pllmeas.crossings(table["time"], table["v(up)"], half)
    up_fall = pllmeas.crossings(table["time"], table["v(up)"], half, rising=False)
    if up_rise.size < 1 or up_fall[up_fall > up_rise[0]].size < 1:
        raise pllmeas.MeasureError("the detector gave no UP pulse when both inputs rose together")
    pulse = up_fall[up_fall > up_rise[0]][0] - up_rise[0]
    low, high = 0.2 * setting.vdd, 0.8 * setting.vdd
    transitions = []
    for rising in (True, False):
        first = pllmeas.crossings(table["time"], table["v(gout)"], low if rising else high, rising)
        second = pllmeas.crossings(table["time"], table["v(gout)"], high if rising else low, rising)
        if first.size < 1 or second[second > first[0]].size < 1:
            raise pllmeas.MeasureError("the gate under test gave no full edge")
        transitions.append(second[second > first[0]][0] - first[0])
    jitter = []
    for index, transition in enumerate(transitions):
        drive = abs(float(np.real(column(read_raw(setting.folder / f"gate_op{index}.raw"), "i(vqout)", "gate_op"))[0]))
        noise = column(read_raw(setting.folder / f"gate_noise{index}.raw"), "onoise_spectrum", "gate_noise")[0] ** 2
        jitter.append(gate_jitter(noise, drive, transition / 0.6))
    return pulse, float(np.sqrt(np.mean(np.square(jitter))))


def sources(setting, ratio, band, vc):
    """Noise sources of the loop at the lock point (ratio, band, vc), each one-sided on GRID."""
    before = ngspice_cpu()
    period = 1 / (ratio * REFERENCE_HZ)

    ngspice(setting, "converter", converter_deck(setting, band, vc))
    operating = read_raw(setting.folder / "converter_op.raw")
    vctrl = float(column(operating, "v(vctrl)", "converter_op.raw")[0])
    vbn = float(column(operating, "v(vbn)", "converter_op.raw")[0])
    still = {name[2:-1]: float(np.real(values[0][0])) for name, values in operating.items() if name.startswith("v(xvco.")}
    if not still:
        raise BenchError("converter_op.raw holds no node of the ring")

    waves, rising, starts, fitted, scatter, phases, isf = measure_kicks(setting, band, vc, vctrl, vbn, period)
    ring, detail = ring_phase(setting, band, waves, rising, starts, fitted, phases, isf, vctrl, vbn, still)
    detail["lead_scatter_s"] = scatter

    ratio_vbn = detail["domega_dvbn"] / detail["domega_dvctrl"]
    converter = converter_noise(setting, band, vc, ratio_vbn)
    gains = read_raw(setting.folder / "converter_gain.raw")
    low_gain = [float(np.real(column(gains, name, "converter_gain.raw")[0])) for name in ("v(vctrl)", "v(vbn)")]
    detail["isf_kvco_hz_per_v"] = (detail["domega_dvctrl"] * low_gain[0] + detail["domega_dvbn"] * low_gain[1]) / (2 * np.pi)
    detail["kvv"] = -low_gain[0]

    ngspice(setting, "edges", edge_deck(setting))
    ngspice(setting, "gate", gate_deck(setting))
    pulse, gate = edges(setting)
    duty = pulse / (1 / REFERENCE_HZ)
    ngspice(setting, "pumps", pump_deck(setting, ratio, band, vc, vbn))
    pumps = pump_noise(setting)
    on_vc, off_vc, on_vx, off_vx = pumps["on", "sc"], pumps["off", "sc"], pumps["on", "sx"], pumps["off", "sx"]
    vc_current = sum(off_vc) + switched_psd(np.maximum(on_vc[0] - off_vc[0], 0), np.maximum(on_vc[1] - off_vc[1], 0), duty)
    vx_current = sum(off_vx) + switched_psd(np.maximum(on_vx[0] - off_vx[0], 0), np.maximum(on_vx[1] - off_vx[1], 0), duty)
    jitter = gate * math.sqrt(EDGE_TRANSITIONS)

    detail |= {"duty": duty, "reset_pulse_s": pulse, "gate_jitter_s": gate, "edge_jitter_s": jitter,
               "cpu_s": ngspice_cpu() - before}
    sources.detail = detail
    return [
        {"name": "ring", "kind": "vco_phase", "freq": GRID.copy(), "psd": ring},
        {"name": "converter_replica", "kind": "vc_voltage", "freq": GRID.copy(), "psd": converter},
        {"name": "cp1_bias", "kind": "vc_current", "freq": GRID.copy(), "psd": vc_current},
        {"name": "cp2_mr_ir", "kind": "vx_current", "freq": GRID.copy(), "psd": vx_current},
        {"name": "divider_detector", "kind": "input_phase", "freq": GRID.copy(), "psd": edge_psd(GRID, jitter)},
    ]


UNITS = {"vco_phase": ("dbc", None), "vc_voltage": ("nv", 1e9), "vc_current": ("pa", 1e12),
         "vx_current": ("pa", 1e12), "input_phase": ("urad", 1e6)}


def report(setting, found, detail):
    print("# estimates from simulated device noise (.noise at frozen bias points) and simulated sensitivities "
          "(charge kicks), not a periodic noise analysis")
    for source in found:
        unit, scale = UNITS[source["kind"]]
        for label, offset in (("100k", 1e5), ("1m", 1e6)):
            value = at(source, offset)
            if scale is None:
                setting.figure(f"{source['name']}_{label}_{unit}", 10 * math.log10(value / 2))
            else:
                setting.figure(f"{source['name']}_{label}_{unit}_rthz", math.sqrt(value) * scale)
    setting.figure("vco_pn_1mhz_dbc", vco_phase_noise_dbc(found, 1e6))
    setting.figure("noise_vc_100k_nv", math.sqrt(at(found[1], 1e5)) * 1e9)
    setting.figure("ring_isf_rms_per_fc", detail["isf_rms"] * 1e-15)
    setting.figure("ring_isf_dc_per_fc", detail["isf_dc"] * 1e-15)
    setting.figure("ring_flicker_share_1m_pct", 100 * detail["flicker_rate_1m"] / (detail["flicker_rate_1m"] + detail["white_rate"]))
    setting.figure("isf_fit_residual_pct", 100 * detail["fit_residual"])
    setting.figure("kick_lead_scatter_fs", detail["lead_scatter_s"] * 1e15)
    setting.figure("kicks_dropped", detail["dropped"])
    setting.figure("isf_kvco_mhz_per_v", detail["isf_kvco_hz_per_v"] / 1e6)
    setting.figure("kvv", detail["kvv"])
    setting.figure("reset_pulse_ps", detail["reset_pulse_s"] * 1e12)
    setting.figure("edge_jitter_fs", detail["edge_jitter_s"] * 1e15)
    total = sum(detail["shares"].values())
    ranked = sorted(detail["shares"].items(), key=lambda item: -item[1])[:6]
    print("# ring phase noise at 1 MHz by device (four stages): " +
          ", ".join(f"{re.sub(r'^[a-z]+[.](xvco[.])?|[.]n?sg13_lv_[np]mos$', '', key)} {100 * value / total:.0f} %" for key, value in ranked))
    setting.figure("noise_cpu_s", detail["cpu_s"])


def main():
    try:
        setting = pll_bench.Setting()
        ratio = max(pll_bench.RATIOS)
        band, margin, vc, points, ring = pll_bench.start_point(setting, ratio)
        setting.figure("band", band)
        setting.figure("vc_lock", vc)
        found = sources(setting, ratio, band, vc)
        report(setting, found, sources.detail)
        near = sorted((abs(point[0] - vc), point[0], point[1][0]) for point in points)[:2]
        if len(near) == 2 and near[0][1] != near[1][1]:
            tuning_slope = (near[1][2] - near[0][2]) / (near[1][1] - near[0][1])
            setting.figure("tuning_kvco_mhz_per_v", tuning_slope / 1e6)
    except (BenchError, pllmeas.MeasureError) as error:
        print(f"noise_sources: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
