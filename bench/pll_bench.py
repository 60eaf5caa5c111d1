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

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = 25e6
RATIOS = range(12, 25)
BANDS = range(4)
STEPS_PER_CYCLE = 50
LOOP_CYCLES = 120
SETTLED_CYCLES = 16
REFERENCE_LATE = 2e-9
LEAF_CELLS = ("pll_pfd", "pll_cp", "pll_bias", "pll_lf", "pll_vv", "pll_vco", "pll_obuf", "pll_prescaler", "pll_counter", "pll_fmon")
NGSPICE_ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|Unable to open|"
                            r"Too (few|many) parameters|could not find a valid modelname|no such vector|unknown subckt", re.M)


class BenchError(Exception):
    pass


class Setting:
    """What signoff hands the bench: models, cells, folder and corner."""

    def __init__(self):
        self.header = Path(self.need("SIGNOFF_HEADER"))
        self.netlist = Path(self.need("SIGNOFF_NETLIST"))
        self.folder = Path(self.need("SIGNOFF_DIR"))
        self.corner = self.need("SIGNOFF_CORNER")
        try:
            self.vdd = float(self.need("SIGNOFF_VDD"))
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
        for path in (self.header, self.netlist):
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
        lines += [f".include {self.header}", f".include {self.netlist}"]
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

def tuning_deck(setting, points, stop):
    """One converter, ring and buffer for each (band, vc) point, each with its own supply-free control."""
    vdd = setting.vdd
    lines = [f"* tuning at {setting.corner}", setting.includes(), ".option method=trap",
             f"vdd vdd 0 {vdd}", f"ven en 0 {vdd}", f"vhigh high 0 {vdd}", "vlow low 0 0"]
    saves = []
    for index, (band, vc) in enumerate(points):
        b1, b0 = ("high" if bit else "low" for bit in bits(band, 2))
        lines += [
            f"vc{index} vcs{index} 0 {vc:.4f}",
            f"xr{index} vcs{index} vc{index} 0 rppd w=1u l=2u",
            f"xcf{index} vc{index} 0 cap_cmim w=20u l=20u",
            f"xvv{index} vc{index} vctrl{index} en vdd 0 pll_vv",
            f"xvco{index} vctrl{index} {b1} {b0} en outp{index} outn{index} vbn{index} vdd 0 pll_vco",
            f"xbuf{index} outp{index} outn{index} high out{index} loc{index} vdd 0 pll_obuf",
            f"xload{index} out{index} 0 cap_cmim w=25.8u l=25.8u",
            f"xpre{index} loc{index} low pre{index} vdd 0 pll_prescaler",
        ]
        saves.append(f"v(loc{index})")
    step = 1 / (STEPS_PER_CYCLE * 1.5e9)
    lines += [f".tran {step:.3g} {stop:.3g} 0 {step:.3g}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"save {' '.join(saves)}", "run", f"wrdata tuning.dat {' '.join(saves)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tuning(setting, points, stop=90e-9, settle=40e-9):
    """Frequency at each (band, vc) point, from the buffer's local clock."""
    ngspice(setting, "tuning", tuning_deck(setting, points, stop))
    names = ["time"] + [f"v(loc{index})" for index in range(len(points))]
    table = pllmeas.read_table(setting.folder / "tuning.dat", names)
    result = {}
    for index, point in enumerate(points):
        edges = pllmeas.crossings(table["time"], table[f"v(loc{index})"], setting.vdd / 2)
        try:
            result[point] = pllmeas.frequency(edges, settle)
        except pllmeas.MeasureError as error:
            raise BenchError(f"band {point[0]} at vc = {point[1]:.3f} V: {error}") from None
    return result


def window(vdd):
    return 0.30, vdd - 0.35


def band_edges(setting):
    low, high = window(setting.vdd)
    points = [(band, vc) for band in BANDS for vc in (low, high)]
    measured = tuning(setting, points)
    curves = {band: [(vc, measured[(band, vc)]) for vc in (low, high)] for band in BANDS}
    return pllmeas.band_edges(curves)


def vco_bench(setting):
    edges = band_edges(setting)
    for band, (low, high) in sorted(edges.items()):
        setting.figure(f"band{band}_low_mhz", low / 1e6)
        setting.figure(f"band{band}_high_mhz", high / 1e6)
    for name, value in pllmeas.range_figures(edges, RATIOS, REFERENCE_HZ).items():
        setting.figure(name, value)


# Closed loop

def loop_deck(setting, ratio, band, vc_start, cycles):
    vdd, target = setting.vdd, ratio * REFERENCE_HZ
    step = 1 / (STEPS_PER_CYCLE * target)
    period = 1 / REFERENCE_HZ
    release = 1e-9
    first_reference = release + ratio / target + REFERENCE_LATE
    stop = first_reference + cycles * period
    controls = {f"ratio{4 - index}": bit for index, bit in enumerate(bits(ratio, 5))}
    controls |= {"band1": band >> 1, "band0": band & 1, "preset1": 0, "preset0": 0, "en": 1, "cp_en": 1, "out_en": 1,
                 "mon_start": 0, "mon_rst": 1}
    lines = [f"* closed loop, N = {ratio}, {setting.corner}", setting.includes("pll_div", "pll_core"),
             f".param stand_in_half={ratio // 2}", ".option method=trap",
             f"vdd vdd 0 {vdd}", f"vdrive drive 0 {vdd}"]
    lines += [f"v{name} {name} 0 {logic(level, vdd)}" for name, level in controls.items()]
    lines += [
        "* reference through kit inverters",
        f"vrefsrc refsrc 0 pulse(0 {vdd} {first_reference:.6g} 50p 50p {0.5 * period - 50e-12:.6g} {period:.6g})",
        "xref1 refb refsrc drive 0 sg13g2_inv_1",
        "xref2 ref refb drive 0 sg13g2_inv_4",
        "* divider reset, released before the first edge",
        f"vrstsrc rstsrc 0 pwl(0 0 {release:.3g} 0 {release + 50e-12:.3g} {vdd})",
        "xrst div_rst rstsrc drive 0 sg13g2_inv_1",
        "xcore ref ratio4 ratio3 ratio2 ratio1 ratio0 band1 band0 preset1 preset0 en cp_en out_en div_rst mon_start mon_rst",
        "+ clk_out fb near c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done vdd 0 pll_core",
        "xload clk_out 0 cap_cmim w=25.8u l=25.8u",
        f".ic v(xcore.vc)={vc_start:.4f}",
        f".tran {step:.3g} {stop:.6g} 0 {step:.3g}",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "save v(ref) v(fb) v(xcore.clk_loc) v(xcore.vc) v(xcore.vx) i(vdd)",
        "run",
        "wrdata loop.dat v(ref) v(fb) v(xcore.clk_loc) v(xcore.vc) v(xcore.vx) i(vdd)",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n", stop


def start_point(setting, ratio):
    """The band with most margin for N and the vc that gives N x 25 MHz in it, at this corner."""
    target = ratio * REFERENCE_HZ
    band, margin = pllmeas.band_margin(band_edges(setting), target)
    if margin <= 0:
        raise BenchError(f"no band holds {target / 1e6:.0f} MHz")
    low, high = window(setting.vdd)
    levels = np.linspace(low, high, 6)
    measured = tuning(setting, [(band, float(vc)) for vc in levels])
    curve = [(vc, f) for (_, vc), f in measured.items()]
    return band, margin, pllmeas.control_for(curve, target)


def loop_bench(setting, ratio, cycles):
    band, margin, vc_start = start_point(setting, ratio)
    deck, stop = loop_deck(setting, ratio, band, vc_start, cycles)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    ngspice(setting, "loop", deck)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    names = ["time", "v(ref)", "v(fb)", "v(xcore.clk_loc)", "v(xcore.vc)", "v(xcore.vx)", "i(vdd)"]
    wave = pllmeas.read_table(setting.folder / "loop.dat", names)
    level = setting.vdd / 2
    reference = pllmeas.crossings(wave["time"], wave["v(ref)"], level)
    feedback = pllmeas.crossings(wave["time"], wave["v(fb)"], level)
    clock = pllmeas.crossings(wave["time"], wave["v(xcore.clk_loc)"], level)
    times, offsets, counts = pllmeas.loop_cycles(reference, feedback, clock)
    if times.size < cycles // 2:
        raise BenchError(f"only {times.size} of {cycles} reference cycles have a feedback edge near them")
    locked, mean = pllmeas.locked_cycles(offsets, counts, ratio)
    settled_from = times[-SETTLED_CYCLES]
    power = pllmeas.average_power(wave["time"], wave["i(vdd)"], setting.vdd, settled_from, times[-1])
    frequency = pllmeas.frequency(clock, settled_from)
    np.savetxt(setting.folder / "cycles.dat", np.column_stack([times, offsets, counts]),
               header="reference edge (s), fb - ref (s), clock cycles in the fb period", fmt="%.6e")

    setting.figure("locked_cycles", locked)
    setting.figure("power_mw", power * 1e3)
    setting.figure("band", band)
    setting.figure("band_margin_pct", 100 * margin)
    setting.figure("vc_start_v", vc_start)
    setting.figure("vc_end_v", float(wave["v(xcore.vc)"][-1]))
    setting.figure("vx_end_v", float(wave["v(xcore.vx)"][-1]))
    setting.figure("initial_offset_ns", offsets[0] * 1e9)
    setting.figure("mean_offset_ps", mean * 1e12)
    setting.figure("settled_pp_ps", pllmeas.settled_span(offsets, SETTLED_CYCLES) * 1e12)
    setting.figure("frequency_mhz", frequency / 1e6, 6)
    setting.figure("reference_cycles", times.size)
    setting.figure("loop_cpu_s", cpu)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["vco", "loop"])
    parser.add_argument("ratio", nargs="?", type=int)
    parser.add_argument("--cycles", type=int, default=LOOP_CYCLES)
    args = parser.parse_args()
    try:
        setting = Setting()
        if args.mode == "vco":
            vco_bench(setting)
        else:
            if args.ratio not in RATIOS:
                raise BenchError(f"loop needs a ratio from 12 to 24, not {args.ratio}")
            loop_bench(setting, args.ratio, args.cycles)
    except (BenchError, pllmeas.MeasureError) as error:
        print(f"pll_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
