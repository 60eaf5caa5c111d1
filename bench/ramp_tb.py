"""cocotb testbench of pll_ctrl with the loop model in place of pll_core: cold start then a temperature ramp, and
cold starts held at one temperature, timed from LOCKING to lock."""

import json
import os
import sys
import time
from dataclasses import replace
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Timer
from cocotb.simtime import get_sim_time

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
from model import linear, loop, params  # noqa: E402
import ramp  # noqa: E402

PERIOD_PS = 40_000
SAMPLE_PS = 1                 # outputs are read and inputs driven this long after each reference edge
RESET_CYCLES = 4
EVENTS_KEPT = 200
TRACE_EVERY = 500             # reference cycles between trace points of the ramp
LOCKING_TRACE_EVERY = 5       # and of a cold start held still, from CAL's settle to 100 cycles after lock
LOCKING_TRACE_AFTER = 100
STATES = ("OFF", "BIAS", "CAL_SEARCH", "CAL_SETTLE", "CAL_FAIL", "LOCKING", "LOCKED")


class Temperature:
    """Held at the start until the ramp begins, then linear to the stop over the ramp's length."""

    def __init__(self, start, stop, seconds):
        self.start, self.stop, self.seconds = start, stop, seconds
        self.begin = None

    def __call__(self, time):
        if self.begin is None:
            return self.start
        share = min(max((time - self.begin) / self.seconds, 0.0), 1.0)
        return self.start + (self.stop - self.start) * share


class RetimedLoop(loop.Loop):
    """The loop model with pfd_rst moved at the falling reference edge, where the controller retimes it, so an fb
    edge in the first half of the cycle that releases the detector finds it still held."""

    def cycle(self, controls, reference=True, length=None):
        whole = self.period if length is None else length
        half = self.period / 2
        held = self.controls.pfd_rst
        if controls.pfd_rst == held:
            return super().cycle(controls, reference, length)
        if whole <= half:
            return super().cycle(replace(controls, pfd_rst=held), reference, length)
        first = super().cycle(replace(controls, pfd_rst=held), reference, half)
        second = super().cycle(controls, False, whole - half)
        return replace(second, start=first.start, fb_edges=first.fb_edges + second.fb_edges)


class Bench:
    """The reference period by period: read the controller's pins, run the model over the period, drive its pins."""

    def __init__(self, dut, parameters, temperature):
        self.dut = dut
        self.parameters = parameters
        self.temperature = temperature
        self.model = None
        self.now_ps = None
        self.cycle = None
        self.model_cpu = 0.0

        self.pins = dut.pins
        self.levels = self.last_controls = self.read_at = None
        self.handles = {name: getattr(dut, name) for name in ("fb", "wr", "addr", "wdata", "near", "count", "done")}
        self.driven = {}

    def read(self):
        """The controller's outputs just after the reference edge, decoded from ramp_top's bus."""
        if self.read_at == self.now_ps:
            return self.last_controls
        self.read_at = self.now_ps
        levels = int(self.pins.value)
        if levels != self.levels:
            self.levels = levels

            # pfd_rst is retimed on the falling edge; RetimedLoop applies it there
            self.last_controls = loop.Controls(
                ratio=levels & 31, band=levels >> 5 & 3, preset=levels >> 7 & 3, en=levels >> 9 & 1,
                cp_en=levels >> 10 & 1, out_en=levels >> 11 & 1, div_rst=levels >> 12 & 1, pfd_rst=levels >> 13 & 1,
                mon_start=levels >> 14 & 1, mon_rst=levels >> 15 & 1, ir_fast=levels >> 18 & 1)
        return self.last_controls

    @property
    def locked(self):
        self.read()
        return self.levels >> 16 & 1

    @property
    def cal_fail(self):
        self.read()
        return self.levels >> 17 & 1

    def drive(self, name, value):
        """Write a pin only when it changes, because every write costs a simulator call."""
        if self.driven.get(name) != value:
            self.driven[name] = value
            self.handles[name].value = value

    async def start(self):
        """Align on a reference edge and start the model there from a discharged filter."""
        self.driven = {}
        for name in self.handles:
            self.drive(name, 0)
        now = int(get_sim_time(unit="ps"))
        edge = (now // PERIOD_PS + 1) * PERIOD_PS
        await Timer(edge + SAMPLE_PS - now, unit="ps")
        self.now_ps = edge + SAMPLE_PS
        controls = self.read()
        self.model = RetimedLoop(self.parameters, controls, vc=0.0, temperature=self.temperature, start=edge * 1e-12)

    async def step(self, write=None):
        """One reference period from just after its edge. write = (addr, data) is presented for the next edge."""
        edge_ps = self.now_ps - SAMPLE_PS
        self.drive("fb", 0)
        if write is None:
            self.drive("wr", 0)
        else:
            self.drive("addr", write[0])
            self.drive("wdata", write[1])
            self.drive("wr", 1)
        controls = self.read()
        begin = time.process_time()
        self.cycle = self.model.cycle(controls)
        self.model_cpu += time.process_time() - begin
        self.drive("near", self.cycle.near)
        self.drive("count", self.cycle.count)
        self.drive("done", self.cycle.done)

        # fb rises at the model's edges and falls halfway to the next; an edge never lands on a reference edge,
        # so the period's end stays where the clock puts it
        edges = [min(max(round((when - self.cycle.start) * 1e12), SAMPLE_PS + 1), PERIOD_PS - 1)
                 for when in self.cycle.fb_edges]
        for index, offset in enumerate(edges):
            if offset > self.now_ps - edge_ps:
                await Timer(edge_ps + offset - self.now_ps, unit="ps")
                self.now_ps = edge_ps + offset
            self.drive("fb", 1)
            if index + 1 < len(edges):
                fall = (offset + edges[index + 1]) // 2
                if fall > offset:
                    await Timer(fall - offset, unit="ps")
                    self.now_ps = edge_ps + fall
                self.drive("fb", 0)
        await Timer(edge_ps + PERIOD_PS + SAMPLE_PS - self.now_ps, unit="ps")
        self.now_ps = edge_ps + PERIOD_PS + SAMPLE_PS
        return controls

    def state(self):
        return STATES[int(self.dut.ctrl.seq.state.value)]


async def power_up(dut, bench, ratio):
    """Reset, then RATIO and CTRL (enable, out_en) as firmware writes them."""
    dut.rst_n.value = 0
    await bench.start()
    for _ in range(RESET_CYCLES):
        await bench.step()
    dut.rst_n.value = 1
    for _ in range(3):
        await bench.step()
    await bench.step((1, ratio))
    await bench.step((0, 0x11))


async def run_case(dut, parameters, ratio, direction, seconds, lock_limit):
    start_c, stop_c = ramp.DIRECTIONS[direction]
    temperature = Temperature(start_c, stop_c, seconds)
    bench = Bench(dut, parameters, temperature)
    result = {"ratio": ratio, "direction": direction, "start_c": start_c, "stop_c": stop_c, "locked": False,
              "reason": None, "window_v": [linear.WINDOW_LOW, parameters.vdd - linear.WINDOW_TOP]}
    await power_up(dut, bench, ratio)

    # cold start, given up as firmware would on cal_fail
    for count in range(lock_limit):
        await bench.step()
        if bench.locked or bench.cal_fail:
            break
    # A loop that never locks still goes through the ramp, so every cycle it spends out of lock is counted.
    if not bench.locked:
        status = int(dut.ctrl.regs.status.value)
        flags = [name for name, bit in (("cal_done", 1), ("cal_fail", 2), ("ref_lost", 7)) if status >> bit & 1]
        result["reason"] = (f"no lock within {count + 1} reference cycles of enable at {start_c:g} C, N = {ratio} "
                            f"(state {bench.state()}, vc {bench.cycle.vc:.3f} V, band {bench.read().band}"
                            + (f", {' '.join(flags)}" if flags else "") + ")")
    result.update(locked=bench.locked, lock_cycles=count + 1, band_at_lock=bench.read().band, vc_at_lock=bench.cycle.vc)

    # the ramp, from this reference edge on
    start_cpu, start_model = time.process_time(), bench.model_cpu
    temperature.begin = (bench.now_ps - SAMPLE_PS) * 1e-12
    cycles = round(seconds * parameters.reference_hz)
    locked, bands, events, trace = [], [], [], []
    vc_low = vc_high = bench.cycle.vc
    for index in range(cycles):
        now = (bench.now_ps - SAMPLE_PS) * 1e-12
        band = bench.read().band
        is_locked = bench.locked
        if (not is_locked or (bands and band != bands[-1])) and len(events) < EVENTS_KEPT:
            events.append({"cycle": index, "temperature_c": temperature(now), "vc_v": bench.cycle.vc,
                           "vx_v": bench.cycle.vx, "band": band, "locked": is_locked, "near": bench.cycle.near,
                           "state": bench.state()})
        locked.append(is_locked)
        bands.append(band)
        if index % TRACE_EVERY == 0:
            trace.append({"cycle": index, "temperature_c": temperature(now), "vc_v": bench.cycle.vc, "band": band,
                          "locked": is_locked})
        await bench.step()
        vc_low, vc_high = min(vc_low, bench.cycle.vc), max(vc_high, bench.cycle.vc)
    unlocked, changes = ramp.tally(locked, bands)
    result.update(cycles=len(locked), unlocked=unlocked, band_changes=changes, vc_low=vc_low, vc_high=vc_high,
                  vc_end=bench.cycle.vc, band_end=bands[-1], events=events, trace=trace,
                  ramp_cpu_s=time.process_time() - start_cpu, ramp_model_cpu_s=bench.model_cpu - start_model)
    return result


async def run_locking(dut, parameters, ratio, hold_cycles, lock_limit):
    """A cold start at the corner's temperature, held still: the cycles from the enabling write to LOCKING, to the
    bypass of I_R's filter opening and to lock, then hold_cycles in lock counted as the ramp counts them."""
    temperature = parameters.temperature
    bench = Bench(dut, parameters, lambda time: temperature)
    result = {"kind": "locking", "ratio": ratio, "temperature_c": temperature, "locked": False, "reason": None,
              "period_s": 1 / parameters.reference_hz}
    trace = result["trace"] = []
    begin = time.process_time()
    await power_up(dut, bench, ratio)

    def note(count, state):
        if state in ("CAL_SETTLE", "LOCKING", "LOCKED") and count % LOCKING_TRACE_EVERY == 0:
            trace.append({"cycle": count, "state": state, "ir_fast": bench.read().ir_fast, "near": bench.cycle.near,
                          "vc_v": bench.cycle.vc, "vx_v": bench.cycle.vx, "ir_a": bench.model.state[2]})

    locking = bypass_open = None
    for count in range(1, lock_limit + 1):
        await bench.step()
        state = bench.state()
        note(count, state)
        if locking is None and state == "LOCKING":
            locking = count
        if locking is not None and bypass_open is None and not bench.read().ir_fast:
            bypass_open = count
        if bench.locked or bench.cal_fail:
            break
    result.update(locking_cycle=locking, bypass_open_cycle=bypass_open, band_at_lock=bench.read().band,
                  vc_at_lock=bench.cycle.vc, vx_at_lock=bench.cycle.vx, ir_at_lock=bench.model.state[2])
    if not bench.locked:
        result["reason"] = (f"no lock within {count} reference cycles of enable at {temperature:g} C, N = {ratio} "
                            f"(state {bench.state()}, vc {bench.cycle.vc:.3f} V, band {bench.read().band})")
        result["cpu_s"] = time.process_time() - begin
        return result
    result.update(locked=True, lock_cycle=count)

    locked, bands, fast = [], [], 0
    for index in range(hold_cycles):
        await bench.step()
        if index < LOCKING_TRACE_AFTER:
            note(count + index + 1, bench.state())
        locked.append(bench.locked)
        bands.append(bench.read().band)
        fast += bench.read().ir_fast
    unlocked, changes = ramp.tally([True, *locked], [result["band_at_lock"], *bands])
    result.update(hold_cycles=len(locked), unlocked=unlocked, band_changes=changes, bypass_cycles=fast,
                  vc_end=bench.cycle.vc, ir_end=bench.model.state[2], cpu_s=time.process_time() - begin)
    return result


@cocotb.test()
async def temperature_ramp(dut):
    """Every case of RAMP_CASES in turn, results to RAMP_RESULTS."""
    parameters = params.load(os.environ["RAMP_PARAMETERS"])
    cases = json.loads(os.environ["RAMP_CASES"])
    seconds = float(os.environ["RAMP_SECONDS"])
    lock_limit = int(os.environ["RAMP_LOCK_LIMIT"])
    Clock(dut.ref_clk, PERIOD_PS, unit="ps", impl="gpi").start()
    results = []
    for case in cases:
        try:
            if case.get("kind") == "locking":
                results.append(await run_locking(dut, parameters, case["ratio"], case["hold_cycles"], lock_limit))
            else:
                results.append(await run_case(dut, parameters, case["ratio"], case["direction"], seconds, lock_limit))
        except loop.ModelError as error:
            results.append({**case, "locked": False, "reason": f"the loop model stopped: {error}"})
        Path(os.environ["RAMP_RESULTS"]).write_text(json.dumps(results, indent=1) + "\n")
