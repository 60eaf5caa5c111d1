"""The loop model for one ratio and band, from the loop bench's own block runs at its corner."""

import re

import numpy as np

import pllmeas
from model_bench import (CharacterisationError, converter_capacitance_lines, converter_capacitances, cpu_children,
                         detector_charge, logic_nets)
from pll_bench import ONE_THREAD
from model import params as model_params

TUNING_GRID = 1e-3
VBN_SPAN = 0.02             # least span of the bias table each side of the lock point's vbn
VBN_MARGIN = 0.005
BIAS_POINTS = 7
PUMP_LEVELS = (0.85, 1.15)  # pump input currents as shares of Icp at lock
PUMP_STEP = 0.1
RHIGH_SHEET, RHIGH_WIDTH = 1360.0, 1e-6
MR_STOP, MR_STEP = 0.9, 0.02
CAPACITANCE_HZ = 1e6
CONVERTER_SPAN = 0.05       # the converter's capacitance at the lock point and this far each side of it
FIRST_EDGE_CLOCKS = 32
STATES = {"up": (1, 0, 0, 1), "dn": (0, 1, 1, 0), "idle": (0, 1, 0, 1)}


def pins(value, width):
    return ["hi" if (value >> index) & 1 else "lo" for index in reversed(range(width))]


def state_lines(vdd, state, alter=False):
    """up, upb, dn and dnb through kit inverters from sources, or alter lines that set those sources."""
    lines = []
    for pin, bit in zip(("up", "upb", "dn", "dnb"), STATES[state]):
        level = 0 if bit else vdd
        lines += [f"alter vs{pin} dc = {level}"] if alter else [f"vs{pin} s{pin} 0 {level}", f"x{pin} {pin} s{pin} vdd 0 sg13g2_inv_1"]
    return lines


def control(runs):
    return [".control", ONE_THREAD, "set wr_singlescale", "set wr_vecnames", *runs, ".endc", ".end"]


def cpu_marks(log):
    """CPU seconds between 'rusage cputime' lines, which print nothing the first time."""
    return [float(value) for value in re.findall(r"^elapsed time since last call \(seconds\) = (\S+)", log, re.M)]


def bias_deck(setting, ratio, band, vc, vbn_range):
    """pll_bias at one ratio and band, feeding the pump's input through an ammeter and its I_R into a pll_lf whose vc
    is held at the lock point, as in pll_core: a DC sweep of vbn, then AC runs for the I_R pole through the filter
    and with it bypassed (ir_fast high)."""
    vdd = setting.vdd
    low, high = vbn_range
    middle = 0.5 * (low + high)
    lines = [f"* step model bias, N = {ratio}, band {band}, {setting.corner}", setting.includes(),
             ".option gminsteps=0 rshunt=1e12", f"vdd vdd 0 {vdd}", *logic_nets(), *state_lines(vdd, "idle"),
             f"vsfast sfast 0 {vdd}", "xfast fast sfast vdd 0 sg13g2_inv_1",
             f"vvbn vbns 0 dc {middle:.4f} ac 1", "xrv vbns vbn 0 rppd w=1u l=2u",
             f"xb vbn {' '.join(pins(ratio, 5))} {' '.join(pins(band, 2))} fast icpb irb hi vdd 0 pll_bias",
             "vmi icpb icp 0", "vmr irb irf 0", "xwi icp 0 cparasitic c=9f", "xwr irf 0 cparasitic c=9f",
             "xcp up upb dn dnb vc vx icp hi vdd 0 pll_cp", f"vvc vc 0 {vc:.4f}", "xlf vc vx irf lo lo vdd 0 pll_lf"]
    runs = [f"dc vvbn {low:.4f} {high + 1e-4:.4f} {(high - low) / (BIAS_POINTS - 1):.5f}",
            "wrdata step_bias.dat i(vmi) i(vmr) v(vx) v(icp)", "ac dec 20 100 100meg", "let ir_gain = abs(i(vmr))",
            "wrdata step_irpole.dat ir_gain", "alter vsfast dc = 0", "ac dec 20 100 100meg",
            "let ir_fast_gain = abs(i(vmr))", "wrdata step_irfast.dat ir_fast_gain"]
    return "\n".join([*lines, *control(runs)]) + "\n"


def converter_deck(setting, band, levels):
    """pll_vv's input capacitance at the given vc levels, vctrl loaded by the ring in the bench's band."""
    body, runs = converter_capacitance_lines(setting.vdd, levels, band)
    return "\n".join([f"* step model converter, band {band}, {setting.corner}", setting.includes(), *body, *runs,
                      ".end"]) + "\n"


def pump_deck(setting, vc, vx, levels):
    """CP1 and CP2 at two input currents, each from a kit resistor, their outputs swept in each state; the idle pumps'
    and the filter's leakage into vc; MR's I-V, and the capacitances from an AC run at one frequency."""
    vdd = setting.vdd
    lines = [f"* step model pumps and filter, {setting.corner}", setting.includes(), ".option gminsteps=0",
             f"vdd vdd 0 {vdd}", *logic_nets(), *state_lines(vdd, "up"),
             f"vvc vcp 0 {vc:.4f}", f"vvx vxp 0 {vx:.4f}"]
    for index, (current, volts) in enumerate(levels):
        length = RHIGH_WIDTH * (vdd - volts) / current / RHIGH_SHEET
        lines += [f"xrh{index} vdd icps{index} 0 rhigh w={RHIGH_WIDTH * 1e6:.1f}u l={length * 1e6:.1f}u",
                  f"vmi{index} icps{index} icp{index} 0", f"vmc{index} vcp pc{index} 0", f"vmx{index} vxp px{index} 0",
                  f"xcp{index} up upb dn dnb pc{index} px{index} icp{index} hi vdd 0 pll_cp"]
    lines += [f"vca vca 0 dc {vc:.4f} ac 1", f"vxa vxa 0 dc {vx:.4f} ac 0", "xlf vca vxa ira lo lo vdd 0 pll_lf"]
    top = vdd - 0.1 + 0.1 * PUMP_STEP
    currents = " ".join(f"i(vmi{index})" for index in range(len(levels)))
    runs = ["rusage cputime"]
    for state in ("up", "dn"):
        runs += state_lines(vdd, state, alter=True)
        for node in ("c", "x"):
            outputs = " ".join(f"i(vm{node}{index})" for index in range(len(levels)))
            runs += [f"dc vv{node} 0.1 {top:.4f} {PUMP_STEP}", f"wrdata step_{state}_v{node}.dat {outputs} {currents}"]
    runs += state_lines(vdd, "idle", alter=True)
    runs += [f"dc vvc 0.1 {top:.4f} {PUMP_STEP}", "wrdata step_idle_vc.dat i(vmc0)",
             f"dc vca 0.1 {top:.4f} {PUMP_STEP}", "wrdata step_leak.dat i(vca)", "rusage cputime",
             f"dc vxa 0 {MR_STOP + 0.1 * MR_STEP:.4f} {MR_STEP}", "wrdata step_mr.dat i(vxa)",
             f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}", "let c_vc = -imag(i(vca)) / (2 * pi * real(frequency))",
             "let c_vxvc = imag(i(vxa)) / (2 * pi * real(frequency))", "wrdata step_cvc.dat c_vc c_vxvc",
             "alter vca acmag = 0", "alter vxa acmag = 1", f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}",
             "let c_vx = -imag(i(vxa)) / (2 * pi * real(frequency))", "wrdata step_cvx.dat c_vx", "rusage cputime"]
    return "\n".join([*lines, *control(runs)]) + "\n"


def block_tables(setting, run, ratio, band, vc, vbn, vbn_range):
    """Icp, I_R and the I_R poles (filter and bypass) at the lock point's vbn; pumps, filter and the converter's input
    capacitance about vc. Returns the model's tables, vx at lock, and the CPU seconds of each part."""
    folder = setting.folder
    low, high = min(vbn_range[0], vbn - VBN_SPAN), max(vbn_range[1], vbn + VBN_SPAN)
    before = cpu_children()
    run(setting, "step_bias", bias_deck(setting, ratio, band, vc, (low - VBN_MARGIN, high + VBN_MARGIN)))
    bias_cpu = cpu_children() - before
    bias = pllmeas.read_table(folder / "step_bias.dat", ["v-sweep", "i(vmi)", "i(vmr)", "v(vx)", "v(icp)"])
    icp, ir = bias["i(vmi)"], bias["i(vmr)"]
    if np.any(icp <= 0) or np.any(ir <= 0):
        raise pllmeas.MeasureError(f"pll_bias at N = {ratio}, band {band} gave no Icp or I_R somewhere on its vbn sweep")
    gain = pllmeas.read_table(folder / "step_irpole.dat", ["frequency", "ir_gain"])
    fast_gain = pllmeas.read_table(folder / "step_irfast.dat", ["frequency", "ir_fast_gain"])
    at = {name: float(np.interp(vbn, bias["v-sweep"], bias[name])) for name in ("i(vmi)", "v(vx)", "v(icp)")}

    levels = [(share * at["i(vmi)"], at["v(icp)"]) for share in PUMP_LEVELS]
    before = cpu_children()
    log = run(setting, "step_pumps", pump_deck(setting, vc, at["v(vx)"], levels))
    pump_deck_cpu = cpu_children() - before
    count = len(levels)
    fed = [f"i(vmi{index})" for index in range(count)]
    rows = {}
    # UP pushes current out of the pump, back through its ammeter
    for state, sign in (("up", -1.0), ("dn", 1.0)):
        for node, pump in (("c", "cp1"), ("x", "cp2")):
            out = [f"i(vm{node}{index})" for index in range(count)]
            table = pllmeas.read_table(folder / f"step_{state}_v{node}.dat", ["v-sweep", *out, *fed])
            if any(np.any(table[name] <= 0) for name in fed):
                raise pllmeas.MeasureError(f"a pump's input carried no current in its {state} sweep of v{node}")
            rows[f"{pump}_{state}_per_icp"] = [list(sign * table[o] / table[f]) for o, f in zip(out, fed)]
            rows[f"v{node}_v"] = list(table["v-sweep"])
            if state == "up" and node == "c":
                currents = [float(np.median(table[f])) for f in fed]
    if any(b <= a for a, b in zip(currents, currents[1:])):
        raise pllmeas.MeasureError(f"the pump input currents do not rise: {currents}")
    idle = pllmeas.read_table(folder / "step_idle_vc.dat", ["v-sweep", "i(vmc0)"])
    leak = pllmeas.read_table(folder / "step_leak.dat", ["v-sweep", "i(vca)"])
    pumps = {"icp_a": currents, **rows,
             "leak_vc_a": list(-idle["i(vmc0)"] - np.interp(idle["v-sweep"], leak["v-sweep"], leak["i(vca)"]))}

    mr = pllmeas.read_table(folder / "step_mr.dat", ["v-sweep", "i(vxa)"])
    c = pllmeas.read_table(folder / "step_cvc.dat", ["frequency", "c_vc", "c_vxvc"])
    c |= pllmeas.read_table(folder / "step_cvx.dat", ["frequency", "c_vx"])
    c1 = float(c["c_vxvc"][0])
    lf = {"c1_f": c1, "c2_f": float(c["c_vc"][0]) - c1, "cx_f": float(c["c_vx"][0]) - c1,
          "mr_vx_v": list(mr["v-sweep"]), "mr_a": list(np.maximum.accumulate(-mr["i(vxa)"]))}
    if min(lf["c1_f"], lf["c2_f"], lf["cx_f"]) <= 0:
        raise pllmeas.MeasureError(f"the filter's capacitances came out {c1:.3g}, {lf['c2_f']:.3g} and {lf['cx_f']:.3g} F")

    # the deck's own start goes to the pumps
    marks = cpu_marks(log)
    if len(marks) != 2:
        raise pllmeas.MeasureError(f"the pump deck's log gives {len(marks)} CPU marks, not 2")

    levels = [round(vc + offset, 4) for offset in (-CONVERTER_SPAN, 0.0, CONVERTER_SPAN)]
    before = cpu_children()
    converter = converter_capacitances(run(setting, "step_converter", converter_deck(setting, band, levels)), levels)
    cpu = {"bias": bias_cpu, "pumps": pump_deck_cpu - marks[1], "filter": marks[1],
           "converter": cpu_children() - before}
    setting.figure("step_c_converter_pf", converter["c_f"][1] * 1e12)
    return {"bias": {"vbn_v": list(bias["v-sweep"]), "icp_a": list(icp), "ir_a": list(ir)}, "pumps": pumps,
            "filter": lf, "converter": converter,
            "ir_pole_hz": pllmeas.corner_frequency(gain["frequency"], gain["ir_gain"]),
            "ir_fast_pole_hz": pllmeas.corner_frequency(fast_gain["frequency"], fast_gain["ir_fast_gain"]),
            "vx_v": at["v(vx)"], "hold": (vc, at["v(vx)"], at["i(vmi)"]), "cpu": cpu}


def parameters(setting, temperature, ratio, band, points, blocks, pfd):
    """The model's parameter set for this ratio and band at this corner.

    The tuning is the settling run's fitted table, sampled finely so that the model's monotone cubic follows its
    straight segments, with vbn held at its end values beyond the points that have one. Everything is measured at
    the corner's temperature alone, and every band repeats this band's tables, because the format asks for two
    temperatures and four bands and a step response uses one of each. The divider gets no delay. The settling run's fb
    reaches the detector through a transistor copy of the counter's output stage, about 140 to 150 ps after the
    fitted phase is whole, but that lag is constant. The step is read on fb itself and the model's first fb edge is
    placed on the settling run's, so the lag drops out, and what it adds to the loop's delay (about 0.1 degree at
    the loop's bandwidth) is too small to show.
    """
    vcs = np.array([vc for vc, _ in points])
    frequencies = np.array([f for _, (f, _) in points])
    near = [(vc, vbn) for vc, (_, vbn) in points if vbn is not None]
    if len(near) < 2 or np.any(np.diff(frequencies) <= 0):
        raise pllmeas.MeasureError("the fitted table needs a rising frequency and two or more vbn points")
    grid = np.round(np.arange(vcs[0], vcs[-1] + 0.5 * TUNING_GRID, TUNING_GRID), 4)
    frequency = list(np.interp(grid, vcs, frequencies))
    vbn = list(np.interp(grid, [vc for vc, _ in near], [value for _, value in near]))

    ideal = model_params.ideal(vdd=setting.vdd)
    bias, pumps, lf = blocks["bias"], blocks["pumps"], blocks["filter"]
    data = {
        "format": model_params.FORMAT,
        "about": (f"loop model parameters for N = {ratio} in band {band} at {setting.corner}, from the loop bench's own "
                  "runs: tuning from its fitted table, bias, pumps and filter from one DC and AC deck, the converter's "
                  "input capacitance about the lock point from an AC deck with the ring on vctrl, the reset pulse "
                  "from the model bench's detector run and charge_skew_s from one pll_cp under that detector at the "
                  "lock point; one temperature and one band measured, repeated where the format asks for "
                  "more; preset and clamp are params.ideal()'s and unused with the preset off"),
        "corner": {"name": setting.corner, "process": setting.process, "vdd_v": setting.vdd, "temperature_c": temperature},
        "reference_hz": 25e6,
        "temperatures_c": [temperature, temperature + 1.0],
        "tuning": {"vc_v": list(grid), "bands": {str(b): {"frequency_hz": twice(frequency), "vbn_v": twice(vbn)}
                                                 for b in model_params.BANDS}},
        "bias": {"vbn_v": bias["vbn_v"],
                 "ratios": {str(ratio): {str(b): {"icp_a": twice(bias["icp_a"]), "ir_a": twice(bias["ir_a"])}
                                         for b in model_params.BANDS}},
                 "ir_pole_hz": {str(ratio): blocks["ir_pole_hz"]},
                 "ir_fast_pole_hz": {str(ratio): blocks["ir_fast_pole_hz"]}},
        "pumps": pumps,
        "filter": lf | {"mr_a": twice(lf["mr_a"]), "preset": ideal["filter"]["preset"],
                        "clamp": ideal["filter"]["clamp"], "converter": blocks["converter"]},
        "pfd": pfd | {"charge_skew_s": 0.0},
        "divider": {"delay_s": 0.0, "first_edge_clocks": FIRST_EDGE_CLOCKS},
        "monitor": ideal["monitor"],
    }

    # pump charge under the detector's edges at the lock point
    draft = model_params.Parameters(data)
    vc, _, icp = blocks["hold"]
    shares = tuple(draft.pump(name, vc, icp) / icp for name in ("cp1_up", "cp1_dn"))
    try:
        data["pfd"]["charge_skew_s"] = detector_charge(setting, blocks["hold"], draft.reset_up, draft.reset_dn, shares)
    except CharacterisationError as error:
        raise pllmeas.MeasureError(f"the pump charge under the detector: {error}") from None
    return data


def twice(row):
    return [list(row), list(row)]
