"""Loop model bench: every block characterised at the corner, the parameter file, then the model's figures."""

import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import noise_sources  # noqa: E402
import pll_bench  # noqa: E402
import pllmeas  # noqa: E402
from model import jitter, linear, params as model_params  # noqa: E402
from model.params import BANDS, RATIOS  # noqa: E402

TEMPERATURES = (-40.0, 27.0, 125.0)
END_TEMPERATURES = {"cold": -40.0, "hot": 125.0}
PARAMETER_FILE = "model_parameters.json"
# The committed parameters at tt, which the benches that run without ngspice take (model/freeze_params.py)
FROZEN_FILE = Path(__file__).resolve().parent.parent / "tests/cases/model_parameters_tt.json"
FROZEN_CORNER = "tt"
VC_EDGE = 0.25                # tuning tables run from VC_EDGE to VDD - VC_EDGE, past the preset taps
VC_STEP = 0.02
RING_LEVELS = 5               # vctrl levels a band and temperature
MEASURED_PERIODS = 2
SPREAD = 1.2                  # largest frequency ratio within one tuning deck
RETRIES = 3
# The means of the last two periods and of the two before must agree this closely. At about 20 steps a cycle some
# rings alternate long and short periods by 1e-3 for good, which the mean of two, as measured, does not see.
CONVERGED = 1e-3
# Tuning runs take 20 steps a cycle. Trap reads a ring slow by k/steps^2 (k near 4.3, so 1.1 % here); one ring run
# again at 80 steps a cycle measures k at the corner, and every frequency is corrected by it.
TUNING_STEPS = 20
REFERENCE_STEPS = 80
COARSEST = 16                 # fewest steps a cycle a ring may run at before it is run again
STEP_COEFFICIENT = (0.5, 20.0)
# cycles a run: band 1 from rest, another band from its neighbour, another level from its neighbour, another
# temperature from the same ring at the corner's, and a ring that has not settled going on from where it stopped
SEED_CYCLES = 10
BAND_CYCLES = 6
LEVEL_CYCLES = 4.5
TEMPERATURE_CYCLES = 4.5
CONTINUE_CYCLES = 3.5
NEAR_WINDOW = 1e-9            # pll_pfd's pulse-width detector, by design (rppd and cap_cmim at about 14 ns x 0.07)
PUMP_LENGTHS = ("70u", "36u", "20u")
PUMP_STEP = 0.1
TAP_SHARES = (0.27, 0.5, 0.69)     # pll_lf's preset taps and its vx clamp, as shares of VDD
CLAMP_SHARE = 0.40  # rhigh setting Icp near 8, 15 and 25 uA, the range over ratio and corner
CONVERTER_LEVELS = 8          # vc points of the converter's input capacitance, over the tuning tables' span
CONVERTER_BAND = 3            # the ring's band on vctrl; another band moves the capacitance by under 0.01 %
CAPACITANCE_HZ = 1e6


class CharacterisationError(Exception):
    pass


def cpu_children():
    """CPU of the ngspice runs that have ended, each from its own process."""
    return pll_bench.ngspice_cpu()


def cpu_self():
    return resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_stime


def subckt_nodes(netlist, cell):
    """Ports and internal nets of a subcircuit in the netlist, read from its instance lines."""
    text = Path(netlist).read_text()
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text, re.S | re.M | re.I)
    if not found:
        raise CharacterisationError(f"{netlist} has no subcircuit {cell}")
    ports = found[1].split()
    internal = []
    for line in found[2].splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        end = next((index for index, word in enumerate(words) if "=" in word), len(words))
        for node in words[1:end - 1]:
            if node not in ports and node not in internal and node != "0":
                internal.append(node)
    return ports, internal


def logic_nets(vdd_net="vdd"):
    """Static logic levels hi and lo from kit inverters."""
    return [f"xhi hi 0 {vdd_net} 0 sg13g2_inv_1", f"xlo lo {vdd_net} {vdd_net} 0 sg13g2_inv_1"]


def level(bit):
    return "hi" if bit else "lo"


DECK_CPU = {}


def run_deck(setting, name, body, outputs, levels=()):
    """Run a deck and read the named wrdata files, {file: [columns]}."""
    deck = "\n".join([f"* {name} at {setting.corner}", setting.includes(*levels), *body, ".end"]) + "\n"
    before = cpu_children()
    pll_bench.ngspice(setting, name, deck)
    DECK_CPU[name] = cpu_children() - before
    return {file: pllmeas.read_table(setting.folder / file, columns) for file, columns in outputs.items()}


def control(lines):
    return [".control", pll_bench.ONE_THREAD, "set wr_singlescale", "set wr_vecnames", *lines, ".endc"]


# Converter and rings

def converter(setting):
    """vctrl against vc at each temperature, a DC sweep of pll_vv."""
    vdd = setting.vdd
    body = [*logic_nets(), f"vdd vdd 0 {vdd}", "vvc vc 0 0.5", "xvv vc vctrl hi vdd 0 pll_vv"]
    runs = []
    for index, temp in enumerate(TEMPERATURES):
        runs += [f"option temp={temp}", f"dc vvc 0 {vdd:.4f} {VC_STEP}", f"wrdata vv{index}.dat v(vctrl)"]
    tables = run_deck(setting, "model_vv", body + control(runs), {f"vv{i}.dat": ["v-sweep", "v(vctrl)"] for i in range(3)})
    vc = tables["vv0.dat"]["v-sweep"]
    return vc, [tables[f"vv{i}.dat"]["v(vctrl)"] for i in range(3)]


def converter_capacitance_lines(vdd, levels, band):
    """pll_vv's input capacitance at each vc level, from an AC run at one frequency with vctrl loaded by the ring, as
    in pll_core; the deck's body and control section, which echoes model_c_converter_K for level K."""
    body = [*logic_nets(), f"vdd vdd 0 {vdd}", f"vvc vc 0 dc {levels[0]:.4f} ac 1", "xvv vc vctrl hi vdd 0 pll_vv",
            f"x0 vctrl {level(band & 2)} {level(band & 1)} hi outp0 outn0 vbn0 vdd 0 pll_vco", *ring_load(0)]
    # With rshunt's 1 TOhm on every node, source stepping finds the still ring's balanced point in half the time
    body.append(".option gminsteps=0 rshunt=1e12")
    runs = []
    for index, vc in enumerate(levels):
        runs += [f"alter vvc dc = {vc:.4f}", f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}",
                 f"let c{index} = -imag(i(vvc)) / (2 * pi * {CAPACITANCE_HZ:g})",
                 f"echo \"model_c_converter_{index} = $&c{index}\""]
    return body, control(runs)


def converter_capacitances(log, levels):
    """The converter's table from the deck's log: {"vc_v": levels, "c_f": capacitances}."""
    names = [f"model_c_converter_{index}" for index in range(len(levels))]
    values = echoed_values(log, names)
    capacitances = [values[name] for name in names]
    for vc, capacitance in zip(levels, capacitances):
        if not 0 < capacitance < 10e-12:
            raise CharacterisationError(f"the converter's input capacitance at vc = {vc:.3f} V came out "
                                        f"{capacitance * 1e15:.4g} fF")
    return {"vc_v": [float(vc) for vc in levels], "c_f": capacitances}


def converter_table(setting):
    """The converter's input capacitance over the tuning tables' span of vc, at the corner's temperature."""
    levels = np.round(np.linspace(VC_EDGE, setting.vdd - VC_EDGE, CONVERTER_LEVELS), 4)
    body, runs = converter_capacitance_lines(setting.vdd, levels, CONVERTER_BAND)
    deck = "\n".join([f"* model_converter at {setting.corner}", setting.includes(), *body, *runs, ".end"]) + "\n"
    return converter_capacitances(pll_bench.ngspice(setting, "model_converter", deck), levels)


def ring_load(index):
    """Plain gates of the buffer's input devices and the wires to them in pll_core. They load the ring by the
    whole channel, so the model's rings run about 0.15 % slower than the loop benches' fitted ring, which carries
    a copy of the buffer's bias, pair and mirrors; with that copy here the band 0 rings at -40 C did not settle."""
    return [f"xinp{index} 0 outp{index} 0 0 sg13_lv_nmos w=4u l=0.26u ng=2",
            f"xinn{index} 0 outn{index} 0 0 sg13_lv_nmos w=4u l=0.26u ng=2",
            f"xwp{index} outp{index} 0 cparasitic c=3f", f"xwn{index} outn{index} 0 cparasitic c=3f"]


def ring_deck(setting, name, rings, temperature, step, stop, internal):
    """Rings with vctrl through a kit resistor, each started from a snapshot of running nodes where one is given."""
    body = [*logic_nets(), f"vdd vdd 0 {setting.vdd}", ".option method=trap", f".temp {temperature}"]
    saves, ics = [], []
    for index, ring in enumerate(rings):
        band = ring["band"]
        body += [f"vs{index} vs{index} 0 {ring['vctrl']:.5f}",
                 f"xr{index} vs{index} vctrl{index} 0 rppd w=1u l=2u",
                 f"x{index} vctrl{index} {level(band & 2)} {level(band & 1)} hi outp{index} outn{index} vbn{index} vdd 0 pll_vco",
                 *ring_load(index)]
        saves += [f"v(outp{index})", f"v(outn{index})", f"v(vbn{index})"]
        saves += [f"v(x{index}.{node})" for node in internal]
        snapshot = ring.get("snapshot")
        if snapshot:
            ics += [f"v(outp{index})={snapshot['outp']:.5f}", f"v(outn{index})={snapshot['outn']:.5f}",
                    f"v(vbn{index})={snapshot['vbn']:.5f}"]
            ics += [f"v(x{index}.{node})={snapshot[node]:.5f}" for node in internal]
    if ics:
        body.append(".ic " + " ".join(ics))
    body.append(f".tran {step:.4g} {stop:.4g} 0 {step:.4g}")
    table = run_deck(setting, name, body + control([f"save {' '.join(saves)}", "run", f"wrdata {name}.dat {' '.join(saves)}"]),
                     {f"{name}.dat": ["time", *saves]})[f"{name}.dat"]
    time = table["time"]
    results = []
    for index, ring in enumerate(rings):
        edges = pllmeas.crossings(time, table[f"v(outp{index})"] - table[f"v(outn{index})"], 0.0)
        periods = np.diff(edges)
        entry = {"band": ring["band"], "vctrl": ring["vctrl"], "periods": periods}
        if edges.size:
            at = edges[-1]
            snapshot = {node: float(np.interp(at, time, table[f"v(x{index}.{node})"])) for node in internal}
            for port in ("outp", "outn", "vbn"):
                snapshot[port] = float(np.interp(at, time, table[f"v({port}{index})"]))
            entry["snapshot"] = snapshot
        if periods.size >= MEASURED_PERIODS + 1:
            measured = edges[-MEASURED_PERIODS - 1:]
            entry["frequency"] = MEASURED_PERIODS / (measured[-1] - measured[0])
            entry["steps"] = 1 / (entry["frequency"] * step)
            entry["vbn"] = pllmeas.mean_over(time, table[f"v(vbn{index})"], measured[0], measured[-1])
            entry["converged"] = settled(periods)
        results.append(entry)
    return results


def settled(periods):
    """True once the mean of the last two periods has moved less than CONVERGED from the mean of the two before."""
    if len(periods) < 3:
        return False
    return abs((periods[-1] + periods[-2]) / (periods[-2] + periods[-3]) - 1) < CONVERGED


def frequency_groups(estimates):
    """Indices grouped so that no group spans more than SPREAD in estimated frequency, slowest first."""
    order = sorted(estimates, key=estimates.get)
    groups, group = [], []
    for index in order:
        if group and estimates[index] > SPREAD * estimates[group[0]]:
            groups.append(group)
            group = []
        group.append(index)
    return groups + [group] if group else groups


def measure_rings(setting, name, rings, temperature, internal, cycles):
    """Rings grouped into decks of like frequency, each run from its snapshot for the given cycles. A ring that has
    not settled, or ran coarser than COARSEST for its step, goes on from its last edge at the frequency it showed; one
    that gave no edge at all starts again at half its estimate."""
    pending = {index: dict(ring, cycles=cycles) for index, ring in enumerate(rings)}
    results = [None] * len(rings)
    decks = 0
    for attempt in range(RETRIES + 1):
        for members in frequency_groups({index: ring["estimate"] for index, ring in pending.items()}):
            fastest = max(pending[index]["estimate"] for index in members)
            slowest = min(pending[index]["estimate"] for index in members)
            longest = max(pending[index]["cycles"] for index in members)
            step = 1 / (TUNING_STEPS * fastest)
            stop = (longest + 0.5) / (0.93 * slowest)
            found = ring_deck(setting, f"{name}{decks}", [pending[index] for index in members], temperature, step, stop, internal)
            decks += 1
            for index, entry in zip(members, found):
                ring = pending[index]
                if "frequency" in entry:
                    if entry["converged"] and entry["steps"] >= COARSEST:
                        results[index] = entry
                        del pending[index]
                        continue
                    ring |= {"snapshot": entry["snapshot"], "estimate": entry["frequency"], "cycles": CONTINUE_CYCLES}
                elif entry["periods"].size:
                    ring |= {"snapshot": entry["snapshot"], "estimate": 1 / float(entry["periods"][-1]),
                             "cycles": max(ring["cycles"], CONTINUE_CYCLES)}
                else:
                    ring["estimate"] *= 0.5
        if not pending:
            return results
    worst = next(iter(pending.values()))
    raise CharacterisationError(f"band {worst['band']} at vctrl = {worst['vctrl']:.3f} V and {temperature:g} C "
                                f"did not settle to {CONVERGED:g} in its tuning runs")


def ring_still_points(setting, levels, internal):
    """The ring held still at its balanced DC point in every band, at every vctrl level and at each temperature: node
    voltages and supply current, {temperature: {(band, level): {node: volts, "supply": amperes}}}. The change between
    two such points moves a running ring's snapshot to another level, band or temperature, and the supply current
    scales its frequency estimate.

    One ring takes the bands in turn through kit inverters, because Newton needs far more iterations a point with
    several rings in one matrix, and source stepping goes first, because gmin stepping fails here at seconds a try.
    The three temperatures share one deck, which loads the models and the ring once."""
    vdd = setting.vdd
    body = [*logic_nets(), f"vdd vdd 0 {vdd}", ".option gminsteps=0", f"vs vs 0 {levels[0]:.5f}",
            "xr vs vctrl0 0 rppd w=1u l=2u", "vbit1 bit1 0 0", "vbit0 bit0 0 0",
            "xbit1 band1 bit1 vdd 0 sg13g2_inv_1", "xbit0 band0 bit0 vdd 0 sg13g2_inv_1", f"vring vring 0 {vdd}",
            "x0 vctrl0 band1 band0 hi outp0 outn0 vbn0 vring 0 pll_vco", *ring_load(0)]
    saves = ["v(outp0)", "v(outn0)", "v(vbn0)", "i(vring)"] + [f"v(x0.{node})" for node in internal]
    spacing = (levels[-1] - levels[0]) / (len(levels) - 1)
    runs, outputs = [], {}
    for tag, temperature in enumerate(TEMPERATURES):
        runs.append(f"option temp={temperature}")
        for band in BANDS:
            name = f"still{tag}_{band}.dat"
            runs += [f"alter vbit1 dc = {0 if band & 2 else vdd}", f"alter vbit0 dc = {0 if band & 1 else vdd}",
                     f"dc vs {levels[0]:.5f} {levels[-1] + 0.1 * spacing:.5f} {spacing:.5f}", f"wrdata {name} {' '.join(saves)}"]
            outputs[name] = ["v-sweep", *saves]
    tables = run_deck(setting, "model_still", body + control(runs), outputs)
    found = {}
    for tag, temperature in enumerate(TEMPERATURES):
        points = found[temperature] = {}
        for band in BANDS:
            table = tables[f"still{tag}_{band}.dat"]
            if table["v-sweep"].size != len(levels):
                raise CharacterisationError(f"the still ring gave {table['v-sweep'].size} points in band {band} at "
                                            f"{temperature:g} C, not {len(levels)}")
            for number in range(len(levels)):
                point = {node: float(table[f"v(x0.{node})"][number]) for node in internal}
                point |= {port: float(table[f"v({port}0)"][number]) for port in ("outp", "outn", "vbn")}
                point |= {"supply": -float(table["i(vring)"][number]), "vctrl": float(levels[number])}
                points[band, number] = point
    return found


def shifted(snapshot, source, target):
    """A running ring's node voltages moved by the change of its still point from one setting to another."""
    return {node: value + target[node] - source[node] for node, value in snapshot.items()}


def scaled_estimate(frequency, source, target, vdd):
    """Frequency expected at the target still point from one measured at the source: the stage current over the
    swing, which runs from VDD down to vctrl."""
    return frequency * (target["supply"] / source["supply"]) * (vdd - source["vctrl"]) / (vdd - target["vctrl"])


def step_coefficient(first, second):
    """k of frequency = true x (1 - k / steps^2) from two runs of one ring, (steps, frequency) each, in either order."""
    (steps_a, frequency_a), (steps_b, frequency_b) = first, second
    if steps_a == steps_b or min(steps_a, steps_b) <= 0:
        raise CharacterisationError(f"runs at {steps_a:.1f} and {steps_b:.1f} steps a cycle cannot give the step error")
    ratio = frequency_b / frequency_a
    return (ratio - 1) / (ratio / steps_a ** 2 - 1 / steps_b ** 2)


def step_corrected(frequency, steps, coefficient):
    return frequency / (1 - coefficient / steps ** 2)


def step_error(setting, ring, temperature, internal):
    """Trap's step coefficient from one settled ring run on from the same snapshot at TUNING_STEPS and at
    REFERENCE_STEPS a cycle."""
    found = []
    for steps in (TUNING_STEPS, REFERENCE_STEPS):
        stop = (CONTINUE_CYCLES + 1.5) / (0.95 * ring["estimate"])
        entry = ring_deck(setting, f"model_step{steps}", [ring], temperature, 1 / (steps * ring["estimate"]), stop, internal)[0]
        if "frequency" not in entry or not entry["converged"]:
            raise CharacterisationError(f"the step-error run at {steps} steps a cycle did not settle")
        found.append((entry["steps"], entry["frequency"]))
    coefficient = step_coefficient(*found)
    if not STEP_COEFFICIENT[0] <= coefficient <= STEP_COEFFICIENT[1]:
        raise CharacterisationError(f"trap's step coefficient came out {coefficient:.2f}, outside {STEP_COEFFICIENT}")
    return coefficient


def tuning_tables(setting, corner_temperature):
    """f(vc, band, T) and vbn(vc, band, T): rings against vctrl at each temperature, composed with the converter."""
    vdd = setting.vdd
    vc_dc, vctrl_dc = converter(setting)
    ports, internal = subckt_nodes(setting.netlist, "pll_vco")
    low, high = VC_EDGE, vdd - VC_EDGE
    grid = np.round(np.arange(low, high + 1e-9, VC_STEP), 4)
    ends = [float(np.interp(v, vc_dc, row)) for row in vctrl_dc for v in (low, high)]
    vctrl_levels = np.linspace(min(ends), max(ends), RING_LEVELS)
    still = ring_still_points(setting, vctrl_levels, internal)
    middle = RING_LEVELS // 2
    measured = {}

    def ring(temp, band, number, snapshot, estimate):
        return {"band": band, "vctrl": float(vctrl_levels[number]), "snapshot": snapshot, "estimate": estimate,
                "key": (temp, band, number)}

    def record(rings, found):
        for entry, asked in zip(found, rings):
            measured[asked["key"]] = entry

    def moved(temp, band, number, source_band, source_number):
        """A ring started from a measured one at the same temperature, its snapshot moved to its own still point."""
        points = still[temp]
        before, source, target = measured[temp, source_band, source_number], points[source_band, source_number], points[band, number]
        return ring(temp, band, number, shifted(before["snapshot"], source, target),
                    scaled_estimate(before["frequency"], source, target, vdd))

    def other_levels(temp, tag):
        """Every level of every band from its neighbour toward the middle."""
        for offset in range(1, middle + 1):
            rings = [moved(temp, band, number, band, number + toward)
                     for band in BANDS for number, toward in ((middle - offset, 1), (middle + offset, -1))]
            record(rings, measure_rings(setting, f"model_{tag}level{offset}_", rings, temp, internal, LEVEL_CYCLES))

    # band 1 in the middle of the range from rest, and trap's step error on it
    band_low, _ = pll_bench.guess(setting, 1)
    rings = [ring(corner_temperature, 1, middle, None, 1.4 * band_low)]
    record(rings, measure_rings(setting, "model_seed", rings, corner_temperature, internal, SEED_CYCLES))
    seed = measured[corner_temperature, 1, middle]
    coefficient = step_error(setting, {"band": 1, "vctrl": seed["vctrl"], "snapshot": seed["snapshot"],
                                       "estimate": seed["frequency"]}, corner_temperature, internal)

    # at the corner's temperature the other bands from their neighbour band, then the other levels
    for bands, name in (({0: 1, 2: 1}, "model_band_a"), ({3: 2}, "model_band_b")):
        rings = [moved(corner_temperature, band, middle, source, middle) for band, source in bands.items()]
        record(rings, measure_rings(setting, name, rings, corner_temperature, internal, BAND_CYCLES))
    other_levels(corner_temperature, "")

    # At the other temperatures each band's middle ring from its own at the corner's temperature, moved by the change
    # of its still point and its estimate scaled by the still supply current (within about 6 % of the frequency),
    # then the other levels as before.
    for temp in TEMPERATURES:
        if temp == corner_temperature:
            continue
        tag = f"t{TEMPERATURES.index(temp)}"
        rings = [ring(temp, band, middle,
                      shifted(measured[corner_temperature, band, middle]["snapshot"], still[corner_temperature][band, middle],
                              still[temp][band, middle]),
                      measured[corner_temperature, band, middle]["frequency"]
                      * still[temp][band, middle]["supply"] / still[corner_temperature][band, middle]["supply"])
                 for band in BANDS]
        record(rings, measure_rings(setting, f"model_{tag}_", rings, temp, internal, TEMPERATURE_CYCLES))
        other_levels(temp, tag)

    bands = {}
    for band in BANDS:
        frequency_rows, vbn_rows = [], []
        for temp_index, temp in enumerate(TEMPERATURES):
            points = [measured[temp, band, number] for number in range(RING_LEVELS)]
            ring_f = model_params.Curve(vctrl_levels, [step_corrected(point["frequency"], point["steps"], coefficient)
                                                       for point in points])
            ring_vbn = model_params.Curve(vctrl_levels, [point["vbn"] for point in points])
            vctrl = np.interp(grid, vc_dc, vctrl_dc[temp_index])
            frequency_rows.append([ring_f.value(v) for v in vctrl])
            vbn_rows.append([ring_vbn.value(v) for v in vctrl])
        bands[str(band)] = {"frequency_hz": frequency_rows, "vbn_v": vbn_rows}
    vbn_all = [point["vbn"] for point in measured.values()]
    steps = [point["steps"] for point in measured.values()]
    summary = {"rings": len(measured), "coefficient": coefficient, "steps": (min(steps), max(steps)),
               "correction_pct": 100 * coefficient / TUNING_STEPS ** 2}
    return {"vc_v": list(grid), "bands": bands}, (min(vbn_all), max(vbn_all)), summary


# Pumps, filter and bias

def pump_tables(setting, vx_hold):
    """CP1 against vc and CP2 against vx, UP and DN, as multiples of the Icp each was given, at three Icp levels;
    the idle pump's current into vc."""
    vdd = setting.vdd
    body = [*logic_nets(), f"vdd vdd 0 {vdd}", ".option gminsteps=0", f"vvc vc 0 {0.5 * vdd:.4f}", f"vvx vx 0 {vx_hold:.4f}"]
    states = {"up": ("hi", "lo", "lo", "hi"), "dn": ("lo", "hi", "hi", "lo"), "idle": ("lo", "hi", "lo", "hi")}
    for index, length in enumerate(PUMP_LENGTHS):
        body += [f"xrb{index} rb{index} 0 0 rhigh w=1u l={length}",
                 f"xpb{index} rb{index} rb{index} vdd vdd sg13_lv_pmos w=32u l=1u ng=8"]
        for state, (up, upb, dn, dnb) in states.items():
            name = f"{state}{index}"
            body += [f"xpo{name} icps{name} rb{index} vdd vdd sg13_lv_pmos w=32u l=1u ng=8",
                     f"vmi{name} icps{name} icp{name} 0",
                     f"vmc{name} vc c{name} 0", f"vmx{name} vx x{name} 0",
                     f"xcp{name} {up} {upb} {dn} {dnb} c{name} x{name} icp{name} hi vdd 0 pll_cp"]
    names = [f"{state}{index}" for index in range(len(PUMP_LENGTHS)) for state in states]
    currents = [f"i(vmi{name})" for name in names]
    into_vc = [f"i(vmc{name})" for name in names]
    into_vx = [f"i(vmx{name})" for name in names]
    # The sweeps take 50 mV steps and keep every other point. From 100 mV steps Newton failed at most points at ff
    # and fell back on source stepping, four times the CPU for the same currents.
    runs = [f"dc vvc 0.1 {vdd - 0.1:.4f} {PUMP_STEP / 2}", f"wrdata pump_vc.dat {' '.join(into_vc + currents)} v(icpup1)",
            f"dc vvx 0.1 {vdd - 0.1:.4f} {PUMP_STEP / 2}", f"wrdata pump_vx.dat {' '.join(into_vx)}"]
    tables = run_deck(setting, "model_pumps", body + control(runs),
                      {"pump_vc.dat": ["v-sweep", *into_vc, *currents, "v(icpup1)"], "pump_vx.dat": ["v-sweep", *into_vx]})
    vc_table, vx_table = (every_other(tables[file], PUMP_STEP) for file in ("pump_vc.dat", "pump_vx.dat"))
    middle = vc_table["v-sweep"].size // 2
    levels = []
    rows = {"cp1_up": [], "cp1_dn": [], "cp2_up": [], "cp2_dn": []}
    for index in range(len(PUMP_LENGTHS)):
        icp = float(vc_table[f"i(vmiup{index})"][middle])
        levels.append(icp)
        # UP pushes current into the pump's output, back through its ammeter
        rows["cp1_up"].append(list(-vc_table[f"i(vmcup{index})"] / icp))
        rows["cp1_dn"].append(list(vc_table[f"i(vmcdn{index})"] / icp))
        rows["cp2_up"].append(list(-vx_table[f"i(vmxup{index})"] / icp))
        rows["cp2_dn"].append(list(vx_table[f"i(vmxdn{index})"] / icp))
    if any(level <= 0 for level in levels) or any(b <= a for a, b in zip(levels, levels[1:])):
        raise CharacterisationError(f"pump bias levels do not rise: {levels}")
    leak = list(-vc_table["i(vmcidle1)"])
    return {"icp_a": levels, "vc_v": list(vc_table["v-sweep"]), "vx_v": list(vx_table["v-sweep"]),
            **{f"{name}_per_icp": value for name, value in rows.items()}, "leak_vc_a": leak}, float(vc_table["v(icpup1)"][middle])


def every_other(table, step):
    """Every other point of a DC sweep's table, which must then lie on the given step."""
    kept = {name: values[::2] for name, values in table.items()}
    sweep = kept["v-sweep"]
    if sweep.size < 2 or not np.allclose(np.diff(sweep), step, rtol=1e-3):
        raise CharacterisationError(f"a sweep kept at every other point does not lie on {step:g} V steps")
    return kept


def filter_tables(setting):
    """MR's I-V at each temperature, C1, C2 and vx's own capacitance, the preset's and the clamp's Thevenin sources,
    and the leakage into vc with the preset off."""
    vdd = setting.vdd
    body = [*logic_nets(), f"vdd vdd 0 {vdd}"]

    # MR and leakage: preset off, vc and vx each on a source
    body += [f"vca vca 0 {0.5 * vdd:.4f}", "vxa vxa 0 0.45", "xlfa vca vxa ira lo lo vdd 0 pll_lf"]
    # preset codes, vc swept about each tap with vx held, then vx swept with vc held
    codes = {1: ("lo", "hi"), 2: ("hi", "lo"), 3: ("hi", "hi")}
    for code, (b1, b0) in codes.items():
        body += [f"vcp{code} vcp{code} 0 {TAP_SHARES[code - 1] * vdd:.4f}", f"vxp{code} vxp{code} 0 {CLAMP_SHARE * vdd:.4f}",
                 f"xlfp{code} vcp{code} vxp{code} irp{code} {b1} {b0} vdd 0 pll_lf"]
    # capacitances: vc driven with vx held, and vx driven with vc held
    body += [f"vcc vcc 0 dc {0.5 * vdd:.4f} ac 1", "vxc vxc 0 dc 0.45", "xlfc vcc vxc irc lo lo vdd 0 pll_lf",
             f"vcd vcd 0 dc {0.5 * vdd:.4f}", "vxd vxd 0 dc 0.45 ac 1", "xlfd vcd vxd ird lo lo vdd 0 pll_lf"]
    runs = []
    for index, temp in enumerate(TEMPERATURES):
        runs += [f"option temp={temp}", "dc vxa 0 0.9 0.02", f"wrdata mr{index}.dat i(vxa)"]
    runs += [f"option temp={setting_temperature()}", "dc vca 0.1 1.1 0.05", "wrdata leak.dat i(vca)"]
    for code, share in zip(codes, TAP_SHARES):
        runs += [f"dc vcp{code} {share * vdd - 0.04:.4f} {share * vdd + 0.04:.4f} 0.08", f"wrdata preset{code}.dat i(vcp{code})"]
    runs += [f"dc vxp3 {CLAMP_SHARE * vdd - 0.04:.4f} {CLAMP_SHARE * vdd + 0.04:.4f} 0.08", "wrdata clamp.dat i(vxp3)"]
    runs += ["ac lin 1 1meg 1meg", "let c_vc = -imag(i(vcc)) / (2 * pi * 1e6)", "let c_vx_from_vc = imag(i(vxc)) / (2 * pi * 1e6)",
             "let c_vx = -imag(i(vxd)) / (2 * pi * 1e6)", "echo \"model_c_vc = $&c_vc\"", "echo \"model_c_vxvc = $&c_vx_from_vc\"",
             "echo \"model_c_vx = $&c_vx\""]
    outputs = {f"mr{i}.dat": ["v-sweep", "i(vxa)"] for i in range(3)}
    outputs |= {"leak.dat": ["v-sweep", "i(vca)"], "clamp.dat": ["v-sweep", "i(vxp3)"]}
    outputs |= {f"preset{code}.dat": ["v-sweep", f"i(vcp{code})"] for code in codes}
    deck = "\n".join([f"* model_filter at {setting.corner}", setting.includes(), *body, *control(runs), ".end"]) + "\n"
    log = pll_bench.ngspice(setting, "model_filter", deck)
    tables = {file: pllmeas.read_table(setting.folder / file, columns) for file, columns in outputs.items()}
    echoed = echoed_values(log, ["model_c_vc", "model_c_vxvc", "model_c_vx"])

    # A source's current i(v) runs through it from + to -, so it equals the current that the cell pushes into the
    # node they share.
    mr_vx = tables["mr0.dat"]["v-sweep"]
    mr = [list(np.maximum.accumulate(-tables[f"mr{i}.dat"]["i(vxa)"])) for i in range(3)]
    c1 = echoed["model_c_vxvc"]
    c2 = echoed["model_c_vc"] - c1
    cx = echoed["model_c_vx"] - c1
    preset = {}
    for code in codes:
        sweep, current = tables[f"preset{code}.dat"]["v-sweep"], tables[f"preset{code}.dat"][f"i(vcp{code})"]
        if sweep.size != 2 or current[1] >= current[0]:
            raise CharacterisationError(f"preset code {code} does not pull vc toward a tap")
        resistance = (sweep[0] - sweep[1]) / (current[1] - current[0])
        preset[str(code)] = {"v": float(sweep[0] + current[0] * resistance), "ohm": float(resistance)}
    clamp_table = tables["clamp.dat"]
    sweep = clamp_table["v-sweep"]
    # current into vx from the clamp is what reaches the source plus what MR takes at the same vx
    mr_at = np.interp(sweep, mr_vx, -tables["mr" + str(TEMPERATURES.index(setting_temperature())) + ".dat"]["i(vxa)"])
    clamp_current = clamp_table["i(vxp3)"] + mr_at
    if clamp_current[1] >= clamp_current[0]:
        raise CharacterisationError("the vx clamp does not pull vx toward its tap")
    clamp_resistance = (sweep[0] - sweep[1]) / (clamp_current[1] - clamp_current[0])
    clamp = {"v": float(sweep[0] + clamp_current[0] * clamp_resistance), "ohm": float(clamp_resistance)}
    leak = (tables["leak.dat"]["v-sweep"], tables["leak.dat"]["i(vca)"])
    return {"c1_f": float(c1), "c2_f": float(c2), "cx_f": float(cx), "mr_vx_v": list(mr_vx), "mr_a": mr,
            "preset": preset, "clamp": clamp}, leak


def echoed_values(log, names):
    values = {}
    for name in names:
        found = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
        if not found:
            raise CharacterisationError(f"the log gives no {name}")
        try:
            values[name] = float(found[1])
        except ValueError:
            raise CharacterisationError(f"{name} is not a number: {found[1]!r}") from None
        if not math.isfinite(values[name]):
            raise CharacterisationError(f"{name} is not finite")
    return values


def setting_temperature():
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise CharacterisationError("SIGNOFF_TEMP is not set to a number; run this bench through signoff") from None


def bias_tables(setting, combinations, vbn_range, icp_hold, ir_hold):
    """Icp and I_R of pll_bias against vbn at each temperature, for each (ratio, band) given, outputs held at the
    pump's input and at vx. One bias cell takes the combinations in turn, its ratio and band bits driven through kit
    inverters, because Newton needs ten times more iterations a point with several bias cells in one matrix."""
    vdd = setting.vdd
    low, high = vbn_range[0] - 0.03, vbn_range[1] + 0.03
    step = (high - low) / 6
    pins = ("ratio4", "ratio3", "ratio2", "ratio1", "ratio0", "band1", "band0")
    # rshunt puts 1 TOhm on each node (under 1.3 pA). Without it source stepping and the transient operating point
    # both failed at ss and -40 C in a bias cell with one band leg's switch miswired
    body = [*logic_nets(), f"vdd vdd 0 {vdd}", ".option gminsteps=0 rshunt=1e12", f"vbns vbns 0 {low:.4f}",
            "xrv vbns vbn 0 rppd w=1u l=2u", f"vi icp 0 {icp_hold:.4f}", f"vr ir 0 {ir_hold:.4f}"]
    for pin in pins:
        body += [f"v{pin} {pin}_in 0 0", f"x{pin} {pin} {pin}_in vdd 0 sg13g2_inv_1"]
    body.append(f"xb vbn {' '.join(pins)} lo icp ir hi vdd 0 pll_bias")
    runs, outputs = [], {}
    order = sorted(combinations)
    for index, temp in enumerate(TEMPERATURES):
        runs.append(f"option temp={temp}")
        for ratio, band in order:
            bits = [ratio & (1 << k) for k in (4, 3, 2, 1, 0)] + [band & 2, band & 1]
            name = f"bias{index}_{ratio}_{band}.dat"
            runs += [f"alter v{pin} dc = {0 if bit else vdd}" for pin, bit in zip(pins, bits)]
            runs += [f"dc vbns {low:.4f} {high + 0.1 * step:.4f} {step:.5f}", f"wrdata {name} i(vi) i(vr)"]
            outputs[name] = ["v-sweep", "i(vi)", "i(vr)"]
    tables = run_deck(setting, "model_bias", body + control(runs), outputs)
    ratios = {}
    for ratio, band in order:
        found = [tables[f"bias{index}_{ratio}_{band}.dat"] for index in range(len(TEMPERATURES))]
        ratios.setdefault(str(ratio), {})[str(band)] = {"icp_a": [list(table["i(vi)"]) for table in found],
                                                        "ir_a": [list(table["i(vr)"]) for table in found]}
    vbn = tables[f"bias0_{order[0][0]}_{order[0][1]}.dat"]["v-sweep"]
    return {"vbn_v": list(vbn), "ratios": ratios}


def ir_poles(setting, points, icp_hold, ir_hold):
    """Low-pass of the I_R mirror from vbn at each (ratio, band, vbn), through its filter and with the filter
    bypassed (ir_fast high), each in a bias cell of its own: ({ratio: Hz}, {ratio: Hz})."""
    body = [*logic_nets(), f"vdd vdd 0 {setting.vdd}"]
    runs = ["ac dec 20 100 100meg"]
    gains = []
    for index, (ratio, band, vbn) in enumerate(points):
        bits = [level(ratio & (1 << k)) for k in (4, 3, 2, 1, 0)]
        for tag, fast in (("", "lo"), ("f", "hi")):
            name = f"{tag}{index}"
            body += [f"vbns{name} vbns{name} 0 dc {vbn:.4f} ac 1", f"xrv{name} vbns{name} vbn{name} 0 rppd w=1u l=2u",
                     f"vi{name} icp{name} 0 {icp_hold:.4f}", f"vr{name} ir{name} 0 {ir_hold:.4f}",
                     f"xb{name} vbn{name} {' '.join(bits)} {level(band & 2)} {level(band & 1)} {fast} "
                     f"icp{name} ir{name} hi vdd 0 pll_bias"]
            runs += [f"let gain{name} = abs(i(vr{name}))"]
            gains.append(f"gain{name}")
    runs += [f"wrdata irpole.dat {' '.join(gains)}"]
    table = run_deck(setting, "model_irpole", body + control(runs), {"irpole.dat": ["frequency", *gains]})["irpole.dat"]
    poles, fast_poles = {}, {}
    for index, (ratio, _, _) in enumerate(points):
        for found, tag, path in ((poles, "", "through its filter"), (fast_poles, "f", "with its filter bypassed")):
            try:
                found[str(ratio)] = pllmeas.corner_frequency(table["frequency"], table[f"gain{tag}{index}"])
            except pllmeas.MeasureError as error:
                raise CharacterisationError(f"the I_R mirror at N = {ratio} {path}: {error}") from None
    return poles, fast_poles


# Detector and divider

# The detector is measured on the edges it sees in pll_core: fb from pll_div's own counter stage into the fb wire,
# clocked for N = 12 at 25 MHz, and ref through the loop benches' kit inverters into the ref wire and the monitor's
# gates on it
DETECTOR_RATIO = 12
# Against 5 ps steps, 10 ps moved UP less DN by 0.14 ps and 20 ps by 0.38 ps (tt, by hand, with cap_cmim loads
# on the outputs in place of the pump's gates)
DETECTOR_STEP = 10e-12
DETECTOR_CLOCK_START = 0.1e-9
# The first run puts a reference edge here, ahead of fb's first edge from the preset count, and stops at that fb
# edge. Each later run places the reference on fb and runs two comparisons.
DETECTOR_PROBE = 2e-9
DETECTOR_SEARCH = 30e-9
# Each ps of fb - ref at the detector's inputs widens one pulse by a ps, so the widths are taken only where both
# cross VDD/2 this close together
DETECTOR_LAG = 0.3e-12
DETECTOR_RUNS = 3
DETECTOR_COLUMNS = ("time", "v(ref)", "v(fb)", "v(up)", "v(dn)")
# reference placement that put fb on ref in the last detector() run, for detector_charge()
DETECTOR_PLACED = {}
GATE_RAILS = {"sg13_lv_nmos": "0", "sg13_lv_pmos": "vdd"}


def port_loads(netlist, cell, nets, prefix):
    """Deck lines that copy the load a cell puts on some of its ports, where they reach only MOS gates and
    capacitors: each gate with its drain, source and bulk on its own rail (its Miller part left out), each capacitor
    between two of the ports as it is, and each one to any other node as one to ground. Any other use of a port
    fails, because a copy of it would need its own stage."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text, re.S | re.M | re.I)
    if not found:
        raise CharacterisationError(f"{netlist} has no subcircuit {cell}")
    missing = [net for net in nets if net not in found[1].split()]
    if missing:
        raise CharacterisationError(f"{cell} has no port {', '.join(missing)}")
    lines = []
    for line in found[2].splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*") or not set(words[1:]) & set(nets):
            continue
        name = f"{prefix}{words[0]}"
        kind = words[0][0].lower()
        end = next((index for index, word in enumerate(words) if "=" in word), len(words))
        nodes, model = words[1:end - 1], words[end - 1]
        if kind == "c" and len(words) == 4:
            nodes, model, end = words[1:3], "cparasitic", len(words)
            words = words + [f"c={words[3]}"]
        sizes = " ".join(words[end:])
        if (kind == "x" and model in GATE_RAILS and len(nodes) == 4 and nodes[1] in nets
                and not set(nodes[:1] + nodes[2:]) & set(nets)):
            rail = GATE_RAILS[model]
            lines.append(f"{name} {rail} {nodes[1]} {rail} {rail} {model} {sizes}")
        elif model == "cparasitic" and len(nodes) == 2:
            lines.append(f"{name} {' '.join(node if node in nets else '0' for node in nodes)} cparasitic {sizes}")
        else:
            raise CharacterisationError(f"{words[0]} of {cell} takes {'/'.join(set(nodes) & set(nets))} other "
                                        "than at a MOS gate or a capacitor")
    if not lines:
        raise CharacterisationError(f"{cell} puts no load on {', '.join(nets)}")
    return lines


def detector_deck(setting, reference_rise, stop, hold=None):
    """pll_pfd between pll_div, preset at a count of 2, and the reference, whose rising edges leave their source at
    reference_rise and every 40 ns after it. Each output carries the pump's switch gates and wiring on it, copied
    from the netlist, and its wire in pll_core. With hold = (vc, vx, icp) the outputs drive one pll_cp instead, fed
    icp through a kit rhigh, its vc and vx held there through kit rppd."""
    vdd = setting.vdd
    clock = 1 / (DETECTOR_RATIO * pll_bench.REFERENCE_HZ)
    period = 1 / pll_bench.REFERENCE_HZ
    bits = [level(DETECTOR_RATIO & (1 << k)) for k in (4, 3, 2, 1, 0)]
    preset = pll_bench.divider_preset(vdd) | {"fb": 0.0}
    body = [f"vdd vdd 0 {vdd}", ".option method=trap", *logic_nets(),
            f"vclk clks 0 pulse(0 {vdd} {DETECTOR_CLOCK_START:.4g} 30p 30p {clock / 2 - 30e-12:.4g} {clock:.6g})",
            "xca clka clks vdd 0 sg13g2_inv_1", "xcb clk clka vdd 0 sg13g2_inv_4",
            f"xdiv clk {' '.join(bits)} lo fb vdd 0 pll_div", "xwfb fb 0 cparasitic c=23f",
            f"vref refs 0 pulse(0 {vdd} {reference_rise - 25e-12:.9g} 50p 50p {period / 2 - 50e-12:.6g} {period:.6g})",
            "xra refb refs vdd 0 sg13g2_inv_1", "xrb ref refb vdd 0 sg13g2_inv_4", "xwref ref 0 cparasitic c=23f",
            *port_loads(setting.netlist, "pll_fmon", ["ref"], "xmon_"),
            "xpfd ref fb lo up upb dn dnb near vdd 0 pll_pfd"]
    if hold is None:
        body += port_loads(setting.netlist, "pll_cp", ["up", "upb", "dn", "dnb"], "xcp_")
    else:
        vc, vx, icp = hold
        squares = (vdd - pll_bench.PUMP_INPUT_V) / icp / pll_bench.RHIGH_SHEET
        body += [f"xri vdd icpr 0 rhigh w=1u l={squares:.3f}u", "vmi icpr icp 0", "xwi icp 0 cparasitic c=9f",
                 f"vqc qcs 0 {vc:.4f}", "xrqc qcs qcr 0 rppd w=2u l=1.4u", "vmq1 qcr qc 0",
                 f"vqx qxs 0 {vx:.4f}", "xrqx qxs qxr 0 rppd w=2u l=1.4u", "vmq2 qxr qx 0",
                 "xcp up upb dn dnb qc qx icp hi vdd 0 pll_cp"]
    body += [f"xw{node} {node} 0 cparasitic c=3f" for node in ("up", "upb", "dn", "dnb")]
    body += [".ic " + " ".join(f"v({node})={volts:.4g}" for node, volts in preset.items()),
             f".tran {DETECTOR_STEP:.3g} {stop:.6g}"]
    return body


def detector_widths(time, ref, fb, up, dn, vdd):
    """UP and DN widths at the last reference edge, and there fb - ref at the detector's inputs and the skew (DN's
    delay from fb less UP's from ref), all at VDD/2. The first comparison follows the operating point, so there
    must be two, each with its fb edge."""
    level = vdd / 2
    try:
        references = pllmeas.crossings(time, ref, level)
        feedback = pllmeas.crossings(time, fb, level)
        pulses = {name: (pllmeas.crossings(time, wave, level), pllmeas.crossings(time, wave, level, rising=False))
                  for name, wave in (("up", up), ("dn", dn))}
    except pllmeas.MeasureError as error:
        raise CharacterisationError(f"the detector run: {error}") from None
    if references.size < 2:
        raise CharacterisationError(f"the detector run has {references.size} rising reference edges, not 2 or more")
    last = references[-1]
    half = 0.5 * (last - references[-2])
    if not all(np.sum(np.abs(feedback - edge) < half) == 1 for edge in references[-2:]):
        raise CharacterisationError("the detector run lacks an fb edge at one of its last two reference edges")
    edge = feedback[np.argmin(np.abs(feedback - last))]
    found = {}
    for name, (rises, falls) in pulses.items():
        rise = rises[np.abs(rises - last) < half]
        if rise.size != 1 or not np.any(falls > rise[0]):
            raise CharacterisationError(f"the detector gave no whole {name} pulse at its last reference edge")
        found[name] = (float(rise[0]), float(falls[falls > rise[0]][0] - rise[0]))
    return {"reset_up_s": found["up"][1], "reset_dn_s": found["dn"][1], "lag_s": float(edge - last),
            "skew_s": (found["dn"][0] - edge) - (found["up"][0] - last)}


def detector(setting):
    """Reset pulse of pll_pfd at zero offset, UP and DN widths, with fb and ref as the detector sees them in
    pll_core."""
    vdd = setting.vdd
    outputs = {"pfd.dat": list(DETECTOR_COLUMNS)}
    write = f"wrdata pfd.dat {' '.join(DETECTOR_COLUMNS[1:])}"

    # the reference path's delay and fb's first edge
    deck = detector_deck(setting, DETECTOR_PROBE, DETECTOR_SEARCH)
    deck += control([f"stop when v(fb) > {vdd / 2:.4g}", "run", write])
    table = run_deck(setting, "model_pfd_probe", deck, outputs, levels=("pll_div",))["pfd.dat"]
    cpu = DECK_CPU["model_pfd_probe"]
    references = pllmeas.crossings(table["time"], table["v(ref)"], vdd / 2)
    feedback = pllmeas.crossings(table["time"], table["v(fb)"], vdd / 2)
    if references.size != 1 or feedback.size != 1 or feedback[0] <= references[0]:
        raise CharacterisationError(f"the detector's first run found no fb edge after its reference edge within "
                                    f"{DETECTOR_SEARCH * 1e9:g} ns")
    rise = DETECTOR_PROBE + feedback[0] - references[0]

    for run in range(1, DETECTOR_RUNS + 1):
        name = f"model_pfd_{run}"
        stop = rise + 1 / pll_bench.REFERENCE_HZ + 2e-9
        deck = detector_deck(setting, rise, stop) + control(["run", write])
        table = run_deck(setting, name, deck, outputs, levels=("pll_div",))["pfd.dat"]
        cpu += DECK_CPU[name]
        found = detector_widths(*(table[column] for column in DETECTOR_COLUMNS), vdd)
        if abs(found["lag_s"]) <= DETECTOR_LAG:
            break
        rise += found["lag_s"]
    else:
        raise CharacterisationError(f"fb and ref still cross {found['lag_s'] * 1e12:.2f} ps apart at the detector "
                                    f"after {DETECTOR_RUNS} runs")
    DECK_CPU["model_pfd"] = cpu
    DETECTOR_PLACED["rise_s"] = rise
    edge, _ = pllmeas.rise_time(table["time"], table["v(fb)"], 0.1 * vdd, 0.9 * vdd, stop - 3e-9)
    setting.figure("detector_fb_rise_ps", edge * 1e12)
    setting.figure("detector_lag_ps", found["lag_s"] * 1e12)
    setting.figure("detector_skew_ps", found["skew_s"] * 1e12)
    setting.figure("detector_runs", run + 1)
    return {"reset_up_s": found["reset_up_s"], "reset_dn_s": found["reset_dn_s"], "near_window_s": NEAR_WINDOW}


# Pump charge under the detector's own edges

# Zero lag and a lag past the balance (9 to 15 ps at tt and ss). Over -10 to +10 ps the charge kept to a line
# within 3 % of its slope, and a third run costs 35 s.
CHARGE_LAGS = (0.0, 20e-12)
# About the last reference edge. At tt CP1's charge 4 ns after the edge was within 0.001 fC of its value at 8 ns.
CHARGE_WINDOW = (-1e-9, 4e-9)
CHARGE_QUIET = 9e-9                # span ahead of the window that gives the idle current
CHARGE_COLUMNS = (*DETECTOR_COLUMNS, "i(vmq1)", "i(vmi)")


def pump_charge(time, into_vc, edge):
    """Net charge into vc over CHARGE_WINDOW about edge, less the idle current ahead of it over the same span."""
    start, stop = edge + CHARGE_WINDOW[0], edge + CHARGE_WINDOW[1]
    if time.size < 2 or time[0] > start - CHARGE_QUIET or time[-1] < stop or not np.all(np.isfinite(into_vc)):
        raise CharacterisationError(f"the pump current does not cover {(start - CHARGE_QUIET) * 1e9:.3g} to "
                                    f"{stop * 1e9:.3g} ns")

    def area(low, high):
        inside = (time > low) & (time < high)
        points = np.concatenate([[low], time[inside], [high]])
        return float(np.trapezoid(np.interp(points, time, into_vc), points))

    idle = area(start - CHARGE_QUIET, start) / CHARGE_QUIET
    return area(start, stop) - idle * (stop - start)


def charge_skew(lags, charges, icp, reset_up, reset_dn, up_share, dn_share):
    """The extra pulse width (s) the model needs so that its net charge per comparison balances at the same fb - ref
    as the pumps' measured charge. Positive widens UP, negative widens DN.

    We match the balance point rather than the charge at zero lag, because the measured charge grows faster with
    lag than the DC tables' Icp (the figure detector_charge_gain), and the settled offset sits where the charge
    balances. With a gain of exactly 1 the two agree. The model's own charge at lag L is
    Icp (up_share (reset_up + L) - dn_share reset_dn) for L >= 0, with DN widened by -L below zero."""
    lags, charges = np.asarray(lags, float), np.asarray(charges, float)
    if lags.size < 2 or lags.size != charges.size or np.unique(lags).size != lags.size:
        raise CharacterisationError(f"the pump charge needs two or more distinct lags, not {lags.size}")
    if not (np.all(np.isfinite(lags)) and np.all(np.isfinite(charges)) and icp > 0 and up_share > 0 and dn_share > 0):
        raise CharacterisationError("the pump charge, Icp or a pump share is missing or not positive")
    slope, zero = np.polyfit(lags, charges, 1)
    if slope <= 0:
        raise CharacterisationError(f"the pump charge falls as fb lags ({slope * 1e3:.3g} fC/ps)")
    balance = -zero / slope
    own = up_share * reset_up - dn_share * reset_dn + (up_share if balance >= 0 else dn_share) * balance
    extra = -own
    return {"charge_zero_c": float(zero), "gain": float(slope / (icp * up_share)), "balance_s": float(balance),
            "charge_skew_s": float(extra / (up_share if extra >= 0 else dn_share))}


def detector_charge(setting, hold, reset_up, reset_dn, shares):
    """One extracted pll_cp driven by the detector with the product's edges at each of CHARGE_LAGS, held at
    hold = (vc, vx, icp). Returns pfd.charge_skew_s, from CP1's net charge into vc over the second comparison; shares
    are CP1's UP and DN currents over Icp from the DC tables at that vc."""
    if "rise_s" not in DETECTOR_PLACED:
        raise CharacterisationError("the pump charge runs need the detector's zero-lag placement first")
    vdd, rise = setting.vdd, DETECTOR_PLACED["rise_s"]
    outputs = {"charge.dat": list(CHARGE_COLUMNS)}
    write = f"wrdata charge.dat {' '.join(CHARGE_COLUMNS[1:])}"
    lags, charges, currents, cpu = [], [], [], 0.0
    for index, lag in enumerate(CHARGE_LAGS):
        name = f"model_pfd_charge_{index}"
        stop = rise - lag + 1 / pll_bench.REFERENCE_HZ + CHARGE_WINDOW[1] + 0.5e-9
        deck = detector_deck(setting, rise - lag, stop, hold) + control(["run", write])
        table = run_deck(setting, name, deck, outputs, levels=("pll_div",))["charge.dat"]
        cpu += DECK_CPU[name]
        found = detector_widths(*(table[column] for column in DETECTOR_COLUMNS), vdd)
        edge = pllmeas.crossings(table["time"], table["v(ref)"], vdd / 2)[-1]
        lags.append(found["lag_s"])
        charges.append(pump_charge(table["time"], -table["i(vmq1)"], edge))
        start = edge + CHARGE_WINDOW[0]
        quiet = (table["time"] > start - CHARGE_QUIET) & (table["time"] < start)
        currents.append(float(np.mean(table["i(vmi)"][quiet])))
    DECK_CPU["model_pfd_charge"] = cpu
    icp = float(np.mean(currents))
    result = charge_skew(lags, charges, icp, reset_up, reset_dn, *shares)
    for lag, charge in zip(lags, charges):
        setting.figure(f"detector_charge_{round(lag * 1e12):+d}ps_fc", charge * 1e15)
    setting.figure("detector_charge_icp_ua", icp * 1e6)
    setting.figure("detector_charge_gain", result["gain"])
    setting.figure("detector_balance_ps", result["balance_s"] * 1e12)
    setting.figure("charge_skew_ps", result["charge_skew_s"] * 1e12)
    setting.figure("detector_charge_cpu_s", cpu)
    return result["charge_skew_s"]


def divider(setting):
    """pll_div at N = 12 through kit inverters, fb loaded by its wire and a kit inverter for the detector's flop:
    clocks from the reset's release to the first fb edge, and the delay from a clock edge to the fb edge it launches.
    A gate delay and a count need no top-speed clock, so 400 MHz at 25 steps a cycle keeps the run short."""
    vdd, frequency, ratio = setting.vdd, 400e6, 12
    period = 1 / frequency
    bits = [level(ratio & (1 << k)) for k in (4, 3, 2, 1, 0)]
    release = 1.5e-9
    body = [f"vdd vdd 0 {vdd}", ".option method=trap", *logic_nets(),
            f"vclk clks 0 pulse(0 {vdd} 0.2n 30p 30p {period / 2 - 30e-12:.4g} {period:.4g})",
            "xca clka clks vdd 0 sg13g2_inv_1", "xcb clk clka vdd 0 sg13g2_inv_4",
            f"vrst rsts 0 pwl(0 0 {release:.4g} 0 {release + 50e-12:.4g} {vdd})", "xrst rst rsts vdd 0 sg13g2_inv_1",
            f"xdiv clk {' '.join(bits)} rst fb vdd 0 pll_div", "xwfb fb 0 cparasitic c=23f", "xload fbb fb vdd 0 sg13g2_inv_1"]
    stop = release + (36 + ratio) * period
    body += [f".tran {period / 25:.4g} {stop:.4g}"]
    table = run_deck(setting, "model_div", body + control(["run", "wrdata div.dat v(clk) v(fb) v(rst)"]),
                     {"div.dat": ["time", "v(clk)", "v(fb)", "v(rst)"]}, levels=("pll_div",))["div.dat"]
    clocks = pllmeas.crossings(table["time"], table["v(clk)"], vdd / 2)
    edges = pllmeas.crossings(table["time"], table["v(fb)"], vdd / 2)
    released = pllmeas.crossings(table["time"], table["v(rst)"], vdd / 2, rising=False)
    if released.size != 1 or edges.size < 2:
        raise CharacterisationError(f"the divider gave {edges.size} fb edges after its reset, too few")
    launching = clocks[clocks < edges[0]][-1]
    first = int(np.sum((clocks > released[0]) & (clocks <= launching)))
    between = int(np.sum((clocks > launching) & (clocks <= clocks[clocks < edges[1]][-1])))
    if between != ratio:
        raise CharacterisationError(f"the divider counted {between} clocks between fb edges at N = {ratio}")
    return {"delay_s": float(edges[0] - launching), "first_edge_clocks": first}


# Bench

def best_bands(setting, tuning, temperature):
    """Band with most margin over the control window for every ratio, from the tuning tables alone."""
    grid = tuning["vc_v"]
    row = TEMPERATURES.index(temperature)
    low, high = linear.WINDOW_LOW, setting.vdd - linear.WINDOW_TOP
    edges = {band: tuple(float(np.interp(v, grid, tuning["bands"][str(band)]["frequency_hz"][row])) for v in (low, high))
             for band in BANDS}
    return {ratio: pllmeas.band_margin(edges, ratio * pll_bench.REFERENCE_HZ)[0] for ratio in RATIOS}


class Costs:
    """CPU seconds of each characterisation step, ngspice's and our own."""

    def __init__(self):
        self.seconds = {}

    def measure(self, name, function, *arguments):
        children, own = cpu_children(), cpu_self()
        result = function(*arguments)
        self.seconds[name] = cpu_children() - children + cpu_self() - own
        return result


def characterise(setting, costs):
    corner_temperature = setting_temperature()
    tuning, vbn_range, summary = costs.measure("tuning", tuning_tables, setting, corner_temperature)
    lf, leak = costs.measure("filter", filter_tables, setting)
    lf["converter"] = costs.measure("converter", converter_table, setting)
    corner_index = TEMPERATURES.index(corner_temperature)
    mr_corner = model_params.Curve(lf["mr_vx_v"], lf["mr_a"][corner_index])
    vx_hold = next(v for v in np.arange(0.2, 0.9, 0.001) if mr_corner.value(v) >= 45e-6)
    pumps, icp_hold = costs.measure("pumps", pump_tables, setting, vx_hold)
    pumps["leak_vc_a"] = list(np.array(pumps["leak_vc_a"]) + np.interp(pumps["vc_v"], *leak))
    # Every ratio in its best band at each temperature, where a cold start's search ends there, and every band at
    # N = 12 and 24, which the searches of the ramps and the cold starts pass through. The model interpolates any
    # other pair between the measured ratios of its band.
    combinations = {pair for temperature in TEMPERATURES for pair in best_bands(setting, tuning, temperature).items()}
    combinations |= {(ratio, band) for ratio in (12, 24) for band in BANDS}
    bias = costs.measure("bias", bias_tables, setting, combinations, vbn_range, icp_hold, vx_hold)
    data = {
        "format": model_params.FORMAT,
        "about": (f"loop model parameters from the block schematics (the pumps from their extracted layout) at "
                  f"{setting.corner}, written by bench/model_bench.py; "
                  "tuning from rings against vctrl composed with the converter's DC curve; Icp and I_R of the ratios "
                  "not listed under bias are interpolated between the listed ratios of the band, Icp by the bias "
                  "cell's units over N and I_R as 1/N^2; pfd.charge_skew_s comes from one pll_cp driven by the "
                  "detector at N = 12's lock point; c2_f is the "
                  "filter's own, and filter.converter gives what the converter's input adds to it against vc at the "
                  "corner's temperature"),
        "corner": {"name": setting.corner, "process": setting.process, "vdd_v": setting.vdd, "temperature_c": corner_temperature},
        "reference_hz": pll_bench.REFERENCE_HZ,
        "temperatures_c": list(TEMPERATURES),
        "tuning": tuning,
        "bias": bias | {"ir_pole_hz": {"12": 1.0, "24": 1.0}, "ir_fast_pole_hz": {"12": 1.0, "24": 1.0}},
        "pumps": pumps,
        "filter": lf,
        "pfd": costs.measure("detector", detector, setting),
        "divider": costs.measure("divider", divider, setting),
        "monitor": {"open_edges": 3, "gate_cycles": 32, "done_edges": 2},
    }
    data["pfd"]["charge_skew_s"] = 0.0
    draft = model_params.Parameters(data)
    points = []
    for ratio in (12, 24):
        point = linear.operating_point(draft, ratio)
        points.append((ratio, point.band, draft.bias_vbn(point.vc, point.band, corner_temperature)))
        if ratio == DETECTOR_RATIO:
            data["pfd"]["charge_skew_s"] = costs.measure("detector_charge", lock_point_charge, setting, draft, ratio,
                                                         point, corner_temperature)
    data["bias"]["ir_pole_hz"], data["bias"]["ir_fast_pole_hz"] = costs.measure("ir_pole", ir_poles, setting, points,
                                                                                icp_hold, vx_hold)
    return data, summary


def lock_point_charge(setting, parameters, ratio, point, temperature):
    """detector_charge() at a ratio's lock point, with Icp, I_R and the pump shares from the draft parameters."""
    icp, ir, _ = parameters.bias_terms(point.vc, ratio, point.band, temperature)
    vx = parameters.mr_voltage(ir, temperature)
    shares = tuple(parameters.pump(name, point.vc, icp) / icp for name in ("cp1_up", "cp1_dn"))
    return detector_charge(setting, (point.vc, vx, icp), parameters.reset_up, parameters.reset_dn, shares)


def run(setting):
    """The model bench: characterise, write the parameter file, print the model's figures. Returns the exit code."""
    try:
        return bench(setting)
    except (pll_bench.BenchError, pllmeas.MeasureError, CharacterisationError, model_params.ParameterError,
            jitter.JitterError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1


def bench(setting):
    start_children, start_self = cpu_children(), cpu_self()
    costs = Costs()
    data, summary = characterise(setting, costs)
    path = setting.folder / PARAMETER_FILE
    model_params.save(data, path)
    parameters = model_params.load(path)
    characterise_cpu = cpu_children() - start_children + cpu_self() - start_self
    frozen_ok = setting.corner != FROZEN_CORNER or compare_frozen(setting, path)

    start_model = cpu_self()
    print("note: model figures from the loop model's linear form, with parameters from the block schematics at this "
          f"corner ({PARAMETER_FILE}). C2 carries the converter's input capacitance at each lock point "
          "(c_converter_pf at N = 24). Jitter is an estimate from simulated device noise and sensitivities "
          "(bench/noise_sources.py) through the linear form, integrated from 10 kHz to 12.5 MHz at N = 24")
    rows = linear.loop_figures(parameters)
    for ratio in (12, 24):
        row = rows[ratio]
        point = row["point"]
        setting.figure(f"peaking_n{ratio}_db", row["peaking_db"])
        setting.figure(f"band_n{ratio}", point.band)
        setting.figure(f"vc_n{ratio}_v", point.vc)
        setting.figure(f"kvco_n{ratio}_ghz_per_v", point.kvco / 1e9)
        setting.figure(f"icp_n{ratio}_ua", point.icp * 1e6)
        setting.figure(f"ir_n{ratio}_ua", point.ir * 1e6)
        setting.figure(f"r_n{ratio}_kohm", point.resistance / 1e3)
        setting.figure(f"g_n{ratio}", point.gain)
        setting.figure(f"fn_n{ratio}_mhz", point.natural / (2 * math.pi) / 1e6)
    bandwidths = [rows[ratio]["bandwidth_hz"] for ratio in RATIOS]
    dampings = [rows[ratio]["damping"] for ratio in RATIOS]
    setting.figure("bandwidth_max_mhz", max(bandwidths) / 1e6)
    setting.figure("bandwidth_min_mhz", min(bandwidths) / 1e6)
    setting.figure("bandwidth_spread_pct", linear.spread_pct(bandwidths))
    setting.figure("damping_max", max(dampings))
    setting.figure("damping_min", min(dampings))
    setting.figure("damping_spread_pct", linear.spread_pct(dampings))
    for ratio in RATIOS:
        setting.figure(f"bandwidth_n{ratio}_mhz", rows[ratio]["bandwidth_hz"] / 1e6)
        setting.figure(f"damping_n{ratio}", rows[ratio]["damping"])
    temperature_ends(setting, parameters)
    model_cpu = cpu_self() - start_model

    # jitter at N = 24 from the noise sources at the model's own lock point
    point = rows[24]["point"]
    start_noise = cpu_children() + cpu_self()
    sources = noise_sources.sources(setting, 24, point.band, point.vc)
    noise_cpu = cpu_children() + cpu_self() - start_noise
    start_model = cpu_self()
    total, shares = jitter.rms_jitter(point, sources)
    setting.figure("jitter_n24_ps", total * 1e12)
    for name, share in sorted(shares.items()):
        setting.figure(f"jitter_{re.sub(r'[^a-z0-9]+', '_', name.lower())}_ps", share * 1e12)
    ring = [source for source in sources if source["kind"] == "vco_phase"]
    if not ring:
        raise CharacterisationError("the noise sources hold no ring phase noise")
    setting.figure("vco_pn_1mhz_dbc", float(jitter.dbc(sum(jitter.on_grid(source, np.array([1e6])) for source in ring))[0]))
    jitter.plot(point, sources, setting.folder / "phase_noise.png",
                f"Phase noise at 600 MHz by source, model with noise from the schematics at {setting.corner}")
    model_cpu += cpu_self() - start_model

    setting.figure("ir_pole_khz", parameters.ir_pole(24) / 1e3)
    setting.figure("ir_fast_pole_khz", parameters.ir_pole(24, fast=True) / 1e3)
    setting.figure("ir_fast_pole_n12_khz", parameters.ir_pole(12, fast=True) / 1e3)
    setting.figure("c1_pf", parameters.c1 * 1e12)
    setting.figure("c2_pf", parameters.c2 * 1e12)
    setting.figure("c_converter_pf", parameters.converter_capacitance(rows[24]["point"].vc) * 1e12)
    setting.figure("c_converter_n12_pf", parameters.converter_capacitance(rows[12]["point"].vc) * 1e12)
    setting.figure("c_converter_min_pf", min(data["filter"]["converter"]["c_f"]) * 1e12)
    setting.figure("c_converter_max_pf", max(data["filter"]["converter"]["c_f"]) * 1e12)
    setting.figure("reset_up_ps", parameters.reset_up * 1e12)
    setting.figure("reset_dn_ps", parameters.reset_dn * 1e12)
    setting.figure("divider_delay_ps", parameters.divider_delay * 1e12)
    setting.figure("tuning_rings", summary["rings"])
    setting.figure("tuning_step_correction_pct", summary["correction_pct"])
    setting.figure("tuning_steps_min", summary["steps"][0])
    for name, seconds in costs.seconds.items():
        setting.figure(f"cpu_{name}_s", seconds)
    setting.figure("characterise_cpu_s", characterise_cpu)
    setting.figure("model_cpu_s", model_cpu)
    setting.figure("noise_cpu_s", noise_cpu)
    setting.figure("model_bench_cpu_s", characterise_cpu + noise_cpu + model_cpu)

    # temperature ramp, the controller's RTL in Icarus around the model
    import ramp
    code = ramp.report(setting, path)
    return code if frozen_ok else 1


def temperature_ends(setting, parameters):
    """The linear form at -40 and 125 C, from the tuning, bias and MR tables at that temperature."""
    print("note: *_cold_* and *_hot_* figures are the linear form at -40 and 125 C, with tuning, bias and MR "
          "tables at that temperature and the pumps and the converter's capacitance at the corner's. The spreads "
          "take every N in the band with most margin at that temperature. The max and min figures also take each "
          "band that a band search at -40, 27 or 125 C picks and a drift to that temperature keeps")
    for name, temperature in END_TEMPERATURES.items():
        rows = linear.loop_figures(parameters, temperature=temperature)
        held, outside = linear.held_band_figures(parameters, temperature, TEMPERATURES)
        for line in outside:
            print(f"note: at {temperature:g} C, {line}")
        every = list(rows.values()) + held
        for ratio in (12, 24):
            setting.figure(f"peaking_{name}_n{ratio}_db", rows[ratio]["peaking_db"])
            setting.figure(f"band_{name}_n{ratio}", rows[ratio]["point"].band)
        setting.figure(f"peaking_{name}_max_db", max(row["peaking_db"] for row in every))
        setting.figure(f"bandwidth_{name}_max_mhz", max(row["bandwidth_hz"] for row in every) / 1e6)
        setting.figure(f"damping_{name}_min", min(row["damping"] for row in every))
        setting.figure(f"damping_{name}_max", max(row["damping"] for row in every))
        setting.figure(f"bandwidth_{name}_spread_pct", linear.spread_pct([row["bandwidth_hz"] for row in rows.values()]))
        setting.figure(f"damping_{name}_spread_pct", linear.spread_pct([row["damping"] for row in rows.values()]))
        setting.figure(f"held_bands_{name}", len(held))


def compare_frozen(setting, path, frozen=FROZEN_FILE):
    """Print how far this run's parameters lie from the committed ones. A file that cannot be compared prints no
    figure, and the bench fails."""
    try:
        change, table, skipped = model_params.largest_change(model_params.read(frozen), model_params.read(path))
    except model_params.ParameterError as error:
        print(f"model_bench: the parameters cannot be compared with the committed {frozen.name}: {error}",
              file=sys.stderr)
        return False
    print(f"note: params_change_pct compares every numeric table of {path.name} with the committed "
          f"{frozen.name}, each as its largest difference over its own full scale; text fields are skipped "
          f"({', '.join(skipped)})")
    print(f"note: the largest change is in {table}" if table else "note: no table has changed")
    setting.figure("params_change_pct", change)
    return True
