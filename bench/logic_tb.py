"""Self-checking cocotb cases of pll_ctrl with the loop model in place of pll_core."""

import json
import math
import os
import random
import sys
import time
import traceback
from dataclasses import dataclass, replace
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
from model import loop, params  # noqa: E402
import logic_checks  # noqa: E402
import ramp_tb  # noqa: E402
from ramp_tb import PERIOD_PS, SAMPLE_PS  # noqa: E402

LOCK_LIMIT = 4000             # reference cycles from enable; a cold start takes 750 to 1150
LOCK_LIMIT_US = 10.0          # LOCKING to lock
LOCK_CYCLES = 64
SETTLED_CYCLES = 16
RELOCK_CYCLES = 256
BIST_LOCKING_CYCLES = 512
SETTLE_CYCLES = 32
STOP_PS = 30_000              # the reference stops this long after its last rising edge, with the clock low
DARK_CHUNK_PS = 4_000         # the model runs in steps this long while the reference is stopped
DARK_PS = 2_000_000
TRIP_PIPELINE = 3             # fb edges of the heartbeat's synchroniser and compare flop ahead of the watch's count
FAST_TOP_HZ = 1.37e9
REF_LOST_PHASES = 4

# register map
CTRL, RATIO, BAND, STATUS, COUNT, COUNT_HIGH, TEST = range(7)
ENABLE, CAL_START, BIST_START, BAND_OVERRIDE, OUT_EN = (1 << bit for bit in range(5))
LOCKED_BIT, CAL_DONE, CAL_FAIL, BIST_DONE, FREQ_FAULT, LOCK_FAULT, RATIO_ERROR, REF_LOST = (1 << bit for bit in range(8))
CAL_FAULT = 1


@dataclass
class Edge:
    """The pins as they stood at one rising reference edge: near as sampled there, the others just after it."""

    time_ps: int
    state: str
    pfd_rst: int
    near: int
    locked: int
    ir_fast: int
    out_en: int
    cp_en: int
    band: int
    preset: int
    ratio: int
    mon_start: int


class Case:
    """Checks and figures of one case."""

    def __init__(self, name):
        self.name = name
        self.checks = []
        self.figures = {}
        self.notes = []

    def check(self, what, passed, detail=""):
        self.checks.append({"what": what, "passed": bool(passed), "detail": detail})
        return bool(passed)

    def note(self, text):
        self.notes.append(text)

    def result(self):
        return {"name": self.name, "checks": self.checks, "figures": self.figures, "notes": self.notes}


class Reference:
    """The reference clock, which can stop and start again at any time."""

    def __init__(self, dut):
        self.clock = Clock(dut.ref_clk, PERIOD_PS, unit="ps", impl="gpi")
        self.clock.start()
        self.origin_ps = 0

    def stop(self):
        self.clock.stop()

    def start(self, now_ps):
        self.clock.start(start_high=True)
        self.origin_ps = now_ps

    async def realign(self):
        """Back on rising edges at whole periods from time zero, where ramp_tb's bench expects them."""
        if self.origin_ps % PERIOD_PS == 0:
            return
        now = int(get_sim_time(unit="ps"))
        wait = (3 * PERIOD_PS // 4 - (now - self.origin_ps)) % PERIOD_PS
        if wait:
            await Timer(wait, unit="ps")
        self.stop()
        now += wait
        aligned = (now // PERIOD_PS + 1) * PERIOD_PS
        await Timer(aligned - now, unit="ps")
        self.start(aligned)


class LogicBench(ramp_tb.Bench):
    """ramp_tb's bench with a record of every edge, faults driven onto the pins, and a reference that can stop."""

    def __init__(self, dut, parameters, reference):
        super().__init__(dut, parameters, lambda _time: parameters.temperature)
        self.reference = reference
        self.edges = []
        self.near_stuck = None           # a detector whose near is stuck at this level
        self.count_reading = None        # a monitor that always reads this count
        self.divider_error = 0           # a divider that divides by N plus this
        self.out_en_log = None
        self.fb_since_reference = 0

    async def start(self):
        await super().start()
        self.model = ramp_tb.RetimedLoop(self.parameters, self.read(), vc=0.0, temperature=self.temperature,
                                 start=(self.now_ps - SAMPLE_PS) * 1e-12)

    def read(self):
        controls = super().read()
        if self.divider_error:
            return replace(controls, ratio=controls.ratio + self.divider_error)
        return controls

    def drive(self, name, value):
        if name == "near" and self.near_stuck is not None:
            value = self.near_stuck
        elif name == "count" and self.count_reading is not None:
            value = self.count_reading
        super().drive(name, value)

    def register_state(self):
        return int(self.dut.ctrl.regs.status.value)

    def note_edge(self):
        controls = super().read()
        self.edges.append(Edge(time_ps=self.now_ps - SAMPLE_PS, state=self.state(), pfd_rst=int(self.dut.pfd_rst.value),
                               near=self.driven.get("near", 0), locked=self.locked, ir_fast=controls.ir_fast,
                               out_en=controls.out_en, cp_en=controls.cp_en, band=controls.band,
                               preset=controls.preset, ratio=controls.ratio, mon_start=controls.mon_start))
        if self.out_en_log is not None and (not self.out_en_log or self.out_en_log[-1][1] != controls.out_en):
            self.out_en_log.append(((self.now_ps - SAMPLE_PS) * 1e-12, controls.out_en))
        self.fb_since_reference = 0

    async def step(self, write=None):
        controls = await super().step(write)
        self.note_edge()
        return controls

    async def play(self, cycle, end_ps):
        """fb from one model run, up to end_ps, rising at the model's edges and falling halfway to the next."""
        self.drive("fb", 0)
        self.drive("near", cycle.near)
        self.drive("count", cycle.count)
        self.drive("done", cycle.done)
        edges = [min(max(round(when * 1e12), self.now_ps + 1), end_ps - 1) for when in cycle.fb_edges]
        for index, edge in enumerate(edges):
            if edge > self.now_ps:
                await Timer(edge - self.now_ps, unit="ps")
                self.now_ps = edge
            self.drive("fb", 1)
            self.fb_since_reference += 1
            if index + 1 < len(edges):
                fall = (edge + edges[index + 1]) // 2
                if fall > edge:
                    await Timer(fall - edge, unit="ps")
                    self.now_ps = fall
                self.drive("fb", 0)
        if end_ps > self.now_ps:
            await Timer(end_ps - self.now_ps, unit="ps")
            self.now_ps = end_ps

    async def dark(self, dark_ps, phase_ps=None, watch=None, pumps_off=False):
        """Stop the reference STOP_PS after the edge in hand and start it again dark_ps later plus phase_ps, running
        the model without reference edges in between. With phase_ps None the reference comes back on an fb edge.
        pumps_off keeps the model's pumps off from the stop, as a watch that trips at once would. watch(bench) is
        called after every model step."""
        edge_ps = self.now_ps - SAMPLE_PS
        self.drive("wr", 0)

        def controls():
            return replace(self.read(), cp_en=0) if pumps_off else self.read()

        self.cycle = self.model.cycle(controls(), reference=True, length=STOP_PS * 1e-12)
        await self.play(self.cycle, edge_ps + STOP_PS)
        self.reference.stop()
        restart_ps = edge_ps + STOP_PS + dark_ps + (phase_ps or 0)
        fb_last = None
        while self.now_ps < restart_ps:
            end_ps = min(self.now_ps + DARK_CHUNK_PS, restart_ps)
            self.cycle = self.model.cycle(controls(), reference=False, length=(end_ps - self.now_ps) * 1e-12)
            fb_last = self.cycle.fb_edges[-1] if self.cycle.fb_edges else fb_last
            await self.play(self.cycle, end_ps)
            if watch is not None:
                watch(self)
            if phase_ps is None and self.now_ps == restart_ps:
                # the ring runs steadily with the pumps off, so the next fb edges follow from the last one
                phase_ps = 0
                period = self.read().ratio / self.model.frequency()
                restart_ps = round(fb_last * 1e12)
                while restart_ps <= self.now_ps + 1000:
                    restart_ps += round(period * 1e12)
        self.drive("fb", 0)
        self.reference.start(restart_ps)
        await Timer(SAMPLE_PS, unit="ps")
        self.now_ps = restart_ps + SAMPLE_PS
        self.note_edge()


async def power_up(bench, writes):
    """Reset, then the register writes in turn, one a cycle."""
    dut = bench.dut
    await bench.reference.realign()
    dut.rst_n.value = 0
    await bench.start()
    for _ in range(ramp_tb.RESET_CYCLES):
        await bench.step()
    dut.rst_n.value = 1
    for _ in range(3):
        await bench.step()
    bench.edges.clear()
    for write in writes:
        await bench.step(write)


async def run_until(bench, done, limit):
    """Step until done(bench) holds, at most limit cycles. Returns the cycles taken, or None."""
    for count in range(1, limit + 1):
        await bench.step()
        if done(bench):
            return count
    return None


async def read_register(bench, address):
    """The register as it reads over one cycle, taken just after the next edge."""
    bench.drive("addr", address)
    await bench.step()
    return int(bench.dut.rdata.value)


def first_index(edges, test, start=0):
    return next((index for index in range(start, len(edges)) if test(edges[index])), None)


def compared(bench, until):
    return logic_checks.compared_run([(edge.pfd_rst, edge.near) for edge in bench.edges], until)


def lock_checks(case, bench, label, start=0, settled=True):
    """Lock after exactly 64 compared cycles with near high, and the I_R bypass opened after exactly 16 such cycles,
    both counted in the bench from the pins; returns the edge of lock or None."""
    edges = bench.edges
    lock = first_index(edges, lambda edge: edge.locked, start)
    if not case.check(f"{label}: lock asserted", lock is not None):
        return None
    run = compared(bench, lock)
    case.check(f"{label}: lock after {LOCK_CYCLES} compared cycles with near high", run == LOCK_CYCLES,
               f"{run} compared cycles")
    if settled:
        opened = first_index(edges, lambda edge: not edge.ir_fast and edge.state in ("LOCKING", "LOCKED"), start)
        run = compared(bench, opened) if opened is not None else None
        case.check(f"{label}: I_R bypass opened after {SETTLED_CYCLES} compared cycles with near high",
                   run == SETTLED_CYCLES, f"{run} compared cycles, opened at edge {opened}")
    return lock


class Plants:
    """The committed characterisation and the plants derived from it for single cases."""

    def __init__(self, path):
        self.data = json.loads(Path(path).read_text())
        self.healthy = params.Parameters(self.data)
        high_tap = self.healthy.preset[logic_checks.PRESET_HIGH][0]
        top = self.healthy.frequency(high_tap, 3, self.healthy.temperature)
        self.fast_scale = FAST_TOP_HZ / top
        self.slow_scale = 0.9 * 24 * self.healthy.reference_hz / top

    def fast_top(self):
        """Band 3 scaled to reach 1.37 GHz at the high tap, as the fast corner's top band does."""
        return params.Parameters(logic_checks.scaled_plant(self.data, {3: self.fast_scale}))

    def slow(self):
        """Every band scaled so that band 3's high tap gives 90 % of 600 MHz: no band holds 16 N at N = 24."""
        return params.Parameters(logic_checks.scaled_plant(self.data, {band: self.slow_scale for band in range(4)}))


def predicted_band(parameters, ratio):
    counts = logic_checks.tap_counts(parameters)
    return logic_checks.best_band(counts, ratio), counts


def describe_counts(counts):
    return ", ".join(f"band {band} {low:.1f} to {high:.1f}" for band, (low, high) in counts.items())


# Cases

async def cold_start(case, dut, plants, reference, ratio):
    bench = LogicBench(dut, plants.healthy, reference)
    expected, counts = predicted_band(plants.healthy, ratio)
    case.note(f"N = {ratio}: counts at the taps {describe_counts(counts)}; target {16 * ratio}, band {expected} "
              f"has the most margin")
    await power_up(bench, [(RATIO, ratio), (CTRL, ENABLE | OUT_EN)])
    taken = await run_until(bench, lambda b: b.locked or b.cal_fail, LOCK_LIMIT)
    if not case.check(f"N = {ratio}: locked within {LOCK_LIMIT} cycles of enable", taken and bench.locked,
                      f"state {bench.state()} after {taken or LOCK_LIMIT} cycles"):
        return
    edges = bench.edges
    locking = first_index(edges, lambda edge: edge.state == "LOCKING")
    lock = lock_checks(case, bench, f"N = {ratio}")
    band = edges[lock].band
    case.check(f"N = {ratio}: band of most margin picked", band == expected, f"band {band}, expected {expected}")
    case.check(f"N = {ratio}: ratio on the pins", edges[lock].ratio == ratio, f"ratio {edges[lock].ratio}")
    microseconds = (lock - locking) * PERIOD_PS * 1e-6
    case.figures[f"lock_time_n{ratio}_us"] = microseconds
    case.check(f"N = {ratio}: LOCKING to lock within {LOCK_LIMIT_US:g} us (DR-20)", microseconds <= LOCK_LIMIT_US,
               f"{microseconds:.2f} us, LOCKING at cycle {locking}, lock at {lock}")


async def case_cold_starts(case, dut, plants, reference, seed):
    for ratio in (12, 13, 23, 24):
        await cold_start(case, dut, plants, reference, ratio)


async def case_ratio_change(case, dut, plants, reference, seed):
    bench = LogicBench(dut, plants.healthy, reference)
    await power_up(bench, [(RATIO, 24), (CTRL, ENABLE | OUT_EN)])
    if not case.check("N = 24: locked", await run_until(bench, lambda b: b.locked, LOCK_LIMIT)):
        return
    for _ in range(20):
        await bench.step()

    # 24 to 13 while locked, with the ring's phase and out_en kept for the gate
    bench.model.phase_log = [(bench.model.time, bench.model.state[3])]
    bench.out_en_log = []
    start = len(bench.edges)
    await bench.step((RATIO, 13))
    taken = await run_until(bench, lambda b: b.locked, LOCK_LIMIT)
    for _ in range(20):
        await bench.step()
    edges = bench.edges
    case.check("24 to 13: CAL reran", any(edge.state == "CAL_SEARCH" for edge in edges[start:]))
    if not case.check("24 to 13: relocked", taken is not None, f"state {bench.state()}"):
        return
    expected, _ = predicted_band(plants.healthy, 13)
    lock = lock_checks(case, bench, "24 to 13", start=first_index(edges, lambda e: e.state == "CAL_SEARCH", start))
    if lock is None:
        return
    case.check("24 to 13: ratio and band of most margin on the pins", edges[lock].ratio == 13
               and edges[lock].band == expected, f"ratio {edges[lock].ratio}, band {edges[lock].band}, "
               f"expected band {expected}")

    pulses = logic_checks.gated_clock(bench.model.phase_log, bench.out_en_log)
    high, period = logic_checks.shortest(pulses)
    locked_period = 1 / (24 * plants.healthy.reference_hz)
    case.note(f"24 to 13: clk_out gave {len(pulses)} pulses, shortest high {high * 1e12:.1f} ps and period "
              f"{period * 1e12:.1f} ps; the VCO period at N = 24 is {locked_period * 1e12:.1f} ps")
    case.check("24 to 13: no clk_out period shorter than the VCO period at N = 24",
               period is not None and period >= 0.99 * locked_period, f"{period * 1e12:.1f} ps")
    case.check("24 to 13: no clk_out pulse shorter than half the VCO period at N = 24",
               high is not None and high >= 0.99 * locked_period / 2, f"{high * 1e12:.1f} ps")
    gaps = [later[0] - earlier[1] for earlier, later in zip(pulses, pulses[1:])]
    case.check("24 to 13: no clk_out low time shorter than half the VCO period at N = 24",
               gaps and min(gaps) >= 0.99 * locked_period / 2, f"{min(gaps) * 1e12:.1f} ps" if gaps else "")
    bench.model.phase_log = None
    bench.out_en_log = None

    # refused ratios keep 13 and the lock
    for refused in (11, 25, 0x2C):
        start = len(bench.edges)
        await bench.step((RATIO, refused))
        status = await read_register(bench, STATUS)
        ratio = await read_register(bench, RATIO)
        for _ in range(100):
            await bench.step()
        unlocked = sum(1 for edge in bench.edges[start:] if not edge.locked or edge.state != "LOCKED")
        case.check(f"ratio {refused} refused: ratio_error set, RATIO reads 13, locked throughout",
                   status & RATIO_ERROR and ratio == 13 and bench.read().ratio == 13 and unlocked == 0,
                   f"STATUS {status:#04x}, RATIO {ratio}, {unlocked} cycles out of LOCKED")
        await bench.step((STATUS, RATIO_ERROR))
        status = await read_register(bench, STATUS)
        case.check(f"ratio {refused} refused: ratio_error clears on a write of 1", not status & RATIO_ERROR,
                   f"STATUS {status:#04x}")


async def case_cal_fail(case, dut, plants, reference, seed):
    slow = plants.slow()
    _, counts = predicted_band(slow, 24)
    case.note(f"plant: every band's tuning scaled by {plants.slow_scale:.3f}, counts at the taps "
              f"{describe_counts(counts)}, target 384")
    bench = LogicBench(dut, slow, reference)
    await power_up(bench, [(RATIO, 24), (CTRL, ENABLE | OUT_EN)])
    taken = await run_until(bench, lambda b: b.cal_fail or b.locked, LOCK_LIMIT)
    start = len(bench.edges)
    for _ in range(300):
        await bench.step()
    edges = bench.edges
    case.check("cal_fail set", taken is not None and bench.cal_fail, f"after {taken} cycles")
    case.check("LOCKED never asserted", not any(edge.locked or edge.state == "LOCKED" for edge in edges))
    held = all(edge.state == "CAL_FAIL" and edge.preset == 2 and not edge.cp_en and not edge.out_en
               for edge in edges[start:])
    middle = plants.healthy.preset[2][0]
    case.check("the loop stays preset to the middle tap with the pumps off", held
               and abs(bench.cycle.vc - middle) < 0.01, f"vc {bench.cycle.vc:.3f} V against the tap's "
               f"{middle:.3f} V")


def held_charge(bench):
    """vc - r vx with r = C1 / (C1 + C2), C2 with the converter's load: what only CP1 and leakage move while the
    preset is off."""
    parameters, (vc, vx) = bench.parameters, bench.model.state[:2]
    c2 = parameters.c2 + parameters.converter_capacitance(vc)
    return vc - parameters.c1 / (parameters.c1 + c2) * vx


def watch_trip(record):
    """Notes the fb edge at which the reference watch trips, and what vc holds from then on."""
    def watch(b):
        if "trip" not in record and int(b.dut.ctrl.lost_fb.value):
            record["trip"] = b.fb_since_reference
            record["held_trip"] = held_charge(b)
            record["vc_trip"] = b.cycle.vc
        record["held_end"] = held_charge(b)
        record["vc_end"] = b.cycle.vc
        record["cp_en"] = b.read().cp_en
        record["locked"] = b.locked
    return watch


async def case_ref_lost_locked(case, dut, plants, reference, seed):
    chooser = random.Random(seed)
    bench = LogicBench(dut, plants.healthy, reference)
    await power_up(bench, [(RATIO, 24), (CTRL, ENABLE | OUT_EN)])
    if not case.check("N = 24: locked", await run_until(bench, lambda b: b.locked, LOCK_LIMIT)):
        return
    for attempt in range(REF_LOST_PHASES):
        for _ in range(50):
            await bench.step()
        phase_ps = chooser.randrange(PERIOD_PS)
        label = f"loss {attempt + 1}, restart {phase_ps / 1000:.3f} ns into a period"
        record = {}
        band = bench.read().band
        vc_before = bench.cycle.vc
        await bench.dark(DARK_PS, phase_ps, watch_trip(record))
        start = len(bench.edges) - 1
        case.check(f"{label}: watch tripped on fb edge {4 + TRIP_PIPELINE} after the last reference edge in LOCKED",
                   record.get("trip") == 4 + TRIP_PIPELINE, f"edge {record.get('trip')}")
        drift = abs(record.get("held_end", math.inf) - record.get("held_trip", -math.inf))
        case.check(f"{label}: lock cleared and pumps off in the dark, C1's charge held within 1 mV",
                   not record.get("locked", 1) and not record.get("cp_en", 1) and drift < 1e-3,
                   f"vc - r vx moved {drift * 1e3:.3f} mV; vc {vc_before:.3f} V before the loss, "
                   f"{record.get('vc_trip', math.nan):.3f} V at the trip, {record.get('vc_end', math.nan):.3f} V "
                   f"at the restart")
        taken = await run_until(bench, lambda b: b.locked, RELOCK_CYCLES + LOCK_CYCLES + 40)
        edges = bench.edges[start:]
        status = bench.register_state()
        case.check(f"{label}: ref_lost set and LOCKING re-entered", status & REF_LOST
                   and any(edge.state == "LOCKING" for edge in edges), f"STATUS {status:#04x}")
        pumps = first_index(edges, lambda edge: edge.cp_en)
        released = first_index(edges, lambda edge: not edge.pfd_rst, pumps or 0)
        case.check(f"{label}: pumps back on with the PFD held in reset over the first edge", pumps is not None
                   and edges[pumps].pfd_rst, f"pumps on at edge {pumps} after the restart, PFD released at "
                   f"edge {released}")
        if not case.check(f"{label}: relocked without CAL", taken is not None and bench.read().band == band
                          and not any(edge.state.startswith("CAL") for edge in edges), f"after {taken} cycles"):
            continue
        lock_checks(case, bench, label, start=start, settled=False)
        case.note(f"{label}: relocked {taken} cycles after the restart")
        await bench.step((STATUS, REF_LOST))


async def case_ref_lost_in_phase(case, dut, plants, reference, seed):
    """DR-22: the reference comes back on fb's phase with C1's charge untouched, so near is high from the first
    comparison on, and cycles counted from before it would bring lock early."""
    bench = LogicBench(dut, plants.healthy, reference)
    case.note("the model's pumps stay off while the reference is stopped, and the reference returns on an fb edge")
    await power_up(bench, [(RATIO, 24), (CTRL, ENABLE | OUT_EN)])
    if not case.check("N = 24: locked", await run_until(bench, lambda b: b.locked, LOCK_LIMIT)):
        return
    for _ in range(50):
        await bench.step()
    await bench.dark(DARK_PS, pumps_off=True)
    start = len(bench.edges) - 1
    taken = await run_until(bench, lambda b: b.locked, RELOCK_CYCLES)
    edges = bench.edges
    if not case.check("relocked", taken is not None):
        return
    hold = first_index(edges, lambda edge: edge.pfd_rst, start)
    released = first_index(edges, lambda edge: not edge.pfd_rst, hold or start)
    case.check("near high from the first comparison after the PFD's release", hold is not None
               and released is not None and all(edge.near for edge in edges[released + 1:]),
               f"PFD held from edge {hold - start} and released at edge {released - start} after the restart")
    held = sum(1 for edge in edges[hold:released] if edge.near)
    case.note(f"the PFD was held in reset with near high at {held} edges before its release")
    lock_checks(case, bench, "DR-22, in phase", start=start, settled=False)


async def case_ref_lost_cal(case, dut, plants, reference, seed):
    chooser = random.Random(seed + 1)
    fast = plants.fast_top()
    expected, counts = predicted_band(fast, 12)
    case.note(f"plant: band 3 scaled by {plants.fast_scale:.3f} to reach {FAST_TOP_HZ / 1e9:.2f} GHz at the high "
              f"tap (fb {FAST_TOP_HZ / 12 / 1e6:.0f} MHz at N = 12); counts {describe_counts(counts)}")
    bench = LogicBench(dut, fast, reference)
    await power_up(bench, [(RATIO, 12), (CTRL, ENABLE | OUT_EN)])
    fastest = await run_until(bench, lambda b: b.read().band == 3 and b.read().preset == 3
                              and b.state() == "CAL_SEARCH", LOCK_LIMIT)
    if not case.check("search reached band 3 at the high tap", fastest is not None):
        return
    for _ in range(20):
        await bench.step()
    status = bench.register_state()
    case.check("no trip with the reference running and fb at its fastest", not status & REF_LOST
               and not int(dut.ctrl.lost_fb.value), f"STATUS {status:#04x}")
    record = {}
    await bench.dark(DARK_PS, chooser.randrange(PERIOD_PS), watch_trip(record))
    case.check(f"watch tripped on fb edge {8 + TRIP_PIPELINE} after the last reference edge outside LOCKED",
               record.get("trip") == 8 + TRIP_PIPELINE, f"edge {record.get('trip')}")
    start = len(bench.edges) - 1
    taken = await run_until(bench, lambda b: b.locked, LOCK_LIMIT)
    edges = bench.edges[start:]
    restart = first_index(edges, lambda edge: edge.band == 0 and edge.preset == 1 and edge.state == "CAL_SEARCH")
    case.check("ref_lost set and CAL restarted from band 0", bench.register_state() & REF_LOST
               and restart is not None and restart < 10, f"search back at band 0 {restart} cycles after the restart")
    if case.check("locked after the restarted CAL", taken is not None):
        case.check("band of most margin picked", bench.read().band == expected,
                   f"band {bench.read().band}, expected {expected}")


async def case_lock_loss(case, dut, plants, reference, seed):
    bench = LogicBench(dut, plants.healthy, reference)
    await power_up(bench, [(RATIO, 24), (CTRL, ENABLE | OUT_EN)])
    if not case.check("N = 24: locked", await run_until(bench, lambda b: b.locked, LOCK_LIMIT)):
        return
    for _ in range(50):
        await bench.step()

    # vc kicked up by 80 mV: near drops for more than four cycles and the loop relocks without CAL
    band = bench.read().band
    bench.model.state[0] += 0.08
    start = len(bench.edges)
    lost = await run_until(bench, lambda b: not b.locked, 50)
    taken = await run_until(bench, lambda b: b.locked, RELOCK_CYCLES)
    edges = bench.edges[start:]
    case.check("vc kick: lock dropped", lost is not None, f"after {lost} cycles")
    if case.check("vc kick: relocked within 256 cycles without CAL", taken is not None and bench.read().band == band
                  and not any(edge.state.startswith("CAL") for edge in edges), f"after {taken} cycles"):
        lock_checks(case, bench, "vc kick", start=start + lost, settled=False)
        case.check("vc kick: I_R filter kept through the relock", not any(edge.ir_fast for edge in edges))
        case.note(f"vc kick: lock dropped after {lost} cycles and came back {taken} cycles later")

    # near stuck low: LOCKING waits 256 cycles and CAL runs again
    for _ in range(20):
        await bench.step()
    bench.near_stuck = 0
    start = len(bench.edges)
    await run_until(bench, lambda b: b.state() == "CAL_SEARCH", 400)
    edges = bench.edges[start:]
    locking = first_index(edges, lambda edge: edge.state == "LOCKING")
    search = first_index(edges, lambda edge: edge.state == "CAL_SEARCH")
    wait = None if locking is None or search is None else search - locking
    case.check("near stuck low: CAL reruns 256 cycles after LOCKING", wait == RELOCK_CYCLES, f"{wait} cycles")
    bench.near_stuck = None
    case.check("near restored: locked after CAL", await run_until(bench, lambda b: b.locked, LOCK_LIMIT))


async def clear_test_flags(bench):
    await bench.step((STATUS, BIST_DONE | FREQ_FAULT | LOCK_FAULT))
    await bench.step((TEST, CAL_FAULT))


async def bist_run(case, bench, label, write, limit=LOCK_LIMIT, clear=True):
    """bist_start by write, then wait for bist_done; returns STATUS, TEST, COUNT and the edges from the write, or
    None."""
    if clear:
        await clear_test_flags(bench)
    start = len(bench.edges)
    await bench.step(write)
    taken = await run_until(bench, lambda b: b.register_state() & BIST_DONE, limit)
    if not case.check(f"{label}: bist_done", taken is not None, f"state {bench.state()}"):
        return None
    edges = bench.edges[start:]
    status = await read_register(bench, STATUS)
    test = await read_register(bench, TEST)
    count = await read_register(bench, COUNT) | await read_register(bench, COUNT_HIGH) << 8
    return status, test, count, edges


async def case_bist(case, dut, plants, reference, seed):
    bench = LogicBench(dut, plants.healthy, reference)
    await power_up(bench, [(RATIO, 24), (CTRL, ENABLE | OUT_EN)])
    if not case.check("N = 24: locked", await run_until(bench, lambda b: b.locked, LOCK_LIMIT)):
        return
    healthy = await bist_run(case, bench, "healthy", (CTRL, ENABLE | OUT_EN | BIST_START))
    if healthy:
        status, test, count, _ = healthy
        case.check("healthy: no fault", not status & (FREQ_FAULT | LOCK_FAULT) and not test & CAL_FAULT
                   and abs(count - 384) <= 1, f"STATUS {status:#04x}, TEST {test:#04x}, COUNT {count}")

    # a monitor that reads 3 off (0.78 %) passes, 4 off (1.04 %) either way fails
    for offset, fault in ((3, False), (-3, False), (4, True), (-4, True)):
        bench.count_reading = 384 + offset
        run = await bist_run(case, bench, f"count off by {offset:+d}", (CTRL, ENABLE | OUT_EN | BIST_START))
        if run:
            status, _, count, _ = run
            case.check(f"count off by {offset:+d}: freq_fault {'set' if fault else 'clear'}",
                       bool(status & FREQ_FAULT) == fault and not status & LOCK_FAULT and count == 384 + offset,
                       f"STATUS {status:#04x}, COUNT {count}")
    bench.count_reading = None


async def case_bist_divider(case, dut, plants, reference, seed):
    bench = LogicBench(dut, plants.healthy, reference)
    bench.divider_error = -1
    case.note("fault: the model's divider runs at N - 1 while the controller sets N = 24")
    await power_up(bench, [(RATIO, 24), (CTRL, ENABLE | OUT_EN)])
    if not case.check("locked with the wrong divider", await run_until(bench, lambda b: b.locked, LOCK_LIMIT)):
        return
    run = await bist_run(case, bench, "wrong divider", (CTRL, ENABLE | OUT_EN | BIST_START))
    if run:
        status, _, count, _ = run
        case.check("wrong divider: freq_fault set", status & FREQ_FAULT and not status & LOCK_FAULT,
                   f"STATUS {status:#04x}, COUNT {count} against 384")


async def case_bist_no_lock(case, dut, plants, reference, seed):
    bench = LogicBench(dut, plants.healthy, reference)
    bench.near_stuck = 0
    case.note("fault: near stuck low, so the loop never shows lock")
    await power_up(bench, [(RATIO, 24), (CTRL, ENABLE | OUT_EN)])
    if not case.check("reached LOCKING", await run_until(bench, lambda b: b.state() == "LOCKING", LOCK_LIMIT)):
        return
    for _ in range(100):
        await bench.step()
    run = await bist_run(case, bench, "no lock", (CTRL, ENABLE | OUT_EN | BIST_START), 2 * LOCK_LIMIT)
    if run:
        status, _, _, edges = run
        # The write is taken at edges[0] and the test starts waiting one edge later. Each edge after that counts
        # if the state before it was LOCKING, and bist_done shows one edge after the last counted one.
        locking = sum(1 for edge in edges[1:-2] if edge.state == "LOCKING")
        case.check("no lock: lock_fault after 512 LOCKING cycles", status & LOCK_FAULT and not status & FREQ_FAULT
                   and locking == BIST_LOCKING_CYCLES,
                   f"STATUS {status:#04x}, {locking} LOCKING cycles from the start to bist_done")


async def case_bist_cold(case, dut, plants, reference, seed):
    bench = LogicBench(dut, plants.healthy, reference)
    await power_up(bench, [(RATIO, 24)])
    run = await bist_run(case, bench, "in the enabling write", (CTRL, ENABLE | OUT_EN | BIST_START), clear=False)
    if run:
        status, test, count, edges = run
        case.check("in the enabling write: passes (DR-23)", not status & (FREQ_FAULT | LOCK_FAULT)
                   and not test & CAL_FAULT and status & LOCKED_BIT, f"STATUS {status:#04x}, COUNT {count}, "
                   f"{len(edges)} cycles from the write")

    await clear_test_flags(bench)
    start = len(bench.edges)
    await bench.step((RATIO, 23))
    run = await bist_run(case, bench, "right after a ratio write", (CTRL, ENABLE | OUT_EN | BIST_START), clear=False)
    if run:
        status, test, count, _ = run
        case.check("right after a ratio write: passes (DR-23)", not status & (FREQ_FAULT | LOCK_FAULT)
                   and not test & CAL_FAULT and abs(count - 368) <= 1 and any(
                       edge.state == "CAL_SEARCH" for edge in bench.edges[start:]),
                   f"STATUS {status:#04x}, COUNT {count}")


async def case_bist_cal_fail(case, dut, plants, reference, seed):
    bench = LogicBench(dut, plants.slow(), reference)
    case.note(f"plant: every band's tuning scaled by {plants.slow_scale:.3f}, so CAL fails at N = 24")
    await power_up(bench, [(RATIO, 24)])
    run = await bist_run(case, bench, "CAL fails", (CTRL, ENABLE | OUT_EN | BIST_START), clear=False)
    if run:
        status, test, _, _ = run
        case.check("CAL fails: cal_fault set, no lock or frequency fault", test & CAL_FAULT and status & CAL_FAIL
                   and not status & (FREQ_FAULT | LOCK_FAULT), f"STATUS {status:#04x}, TEST {test:#04x}")
        await bench.step((TEST, CAL_FAULT))
        test = await read_register(bench, TEST)
        case.check("CAL fails: cal_fault clears on a write of 1", not test & CAL_FAULT, f"TEST {test:#04x}")


async def case_registers(case, dut, plants, reference, seed):
    bench = LogicBench(dut, plants.healthy, reference)
    await power_up(bench, [])
    resets = {CTRL: 0, RATIO: 24, BAND: 0, STATUS: 0, COUNT: 0, COUNT_HIGH: 0, TEST: 0, 7: 0}
    for address, value in resets.items():
        read = await read_register(bench, address)
        case.check(f"address {address} reads {value:#04x} after reset", read == value, f"{read:#04x}")

    await bench.step((RATIO, 17))
    case.check("RATIO takes 17", await read_register(bench, RATIO) == 17)
    await bench.step((RATIO, 12))
    await bench.step((RATIO, 24))
    read = await read_register(bench, RATIO)
    status = await read_register(bench, STATUS)
    case.check("RATIO takes 12 and 24 without ratio_error", read == 24 and not status & RATIO_ERROR,
               f"RATIO {read}, STATUS {status:#04x}")
    await bench.step((BAND, 3))
    case.check("BAND reads the band on the pins, not the override", await read_register(bench, BAND)
               == bench.read().band == 0)
    await bench.step((CTRL, 0xFF))
    read = await read_register(bench, CTRL)
    case.check("CTRL keeps enable, band_override and out_en; the strobes read 0", read == 0x19, f"{read:#04x}")
    await bench.step((CTRL, 0))
    await bench.step((RATIO, 30))
    await bench.step((STATUS, 0))
    status = await read_register(bench, STATUS)
    case.check("a write of 0 leaves ratio_error set", status & RATIO_ERROR, f"STATUS {status:#04x}")
    await bench.step((STATUS, 0xFF))
    status = await read_register(bench, STATUS)
    case.check("a write of 0xff clears STATUS", status == 0, f"STATUS {status:#04x}")
    for _ in range(8):
        await bench.step()
    case.check("the PLL is off after CTRL is cleared", bench.state() == "OFF" and not bench.read().en)


async def case_override(case, dut, plants, reference, seed):
    ratio = 24
    band, _ = predicted_band(plants.healthy, ratio)
    bench = LogicBench(dut, plants.healthy, reference)
    await power_up(bench, [(RATIO, ratio), (BAND, band), (CTRL, ENABLE | BAND_OVERRIDE | OUT_EN)])
    taken = await run_until(bench, lambda b: b.locked, LOCK_LIMIT)
    edges = bench.edges
    case.check("override: no band search and no monitor run", not any(edge.state == "CAL_SEARCH" or edge.mon_start
                                                                       for edge in edges))
    settle = sum(1 for edge in edges if edge.state == "CAL_SETTLE")
    case.check(f"override: the settle lasts {SETTLE_CYCLES} cycles", settle == SETTLE_CYCLES, f"{settle} cycles")
    used = {edge.band for edge in edges if edge.state in ("CAL_SETTLE", "LOCKING", "LOCKED")}
    case.check(f"override: band {band} used from CAL on", used == {band}, f"bands {sorted(used)}")
    if case.check("override: locked", taken is not None):
        lock_checks(case, bench, "override")
        read = await read_register(bench, BAND)
        case.check("override: BAND reads the band in use", read == band, f"{read}")
        locking = first_index(edges, lambda edge: edge.state == "LOCKING")
        lock = first_index(edges, lambda edge: edge.locked)
        case.note(f"override: LOCKING to lock {(lock - locking) * PERIOD_PS * 1e-6:.2f} us in band {band}")


CASES = {
    "cold_starts": case_cold_starts,
    "ratio_change": case_ratio_change,
    "cal_fail": case_cal_fail,
    "ref_lost_locked": case_ref_lost_locked,
    "ref_lost_in_phase": case_ref_lost_in_phase,
    "ref_lost_cal": case_ref_lost_cal,
    "lock_loss": case_lock_loss,
    "bist": case_bist,
    "bist_divider": case_bist_divider,
    "bist_no_lock": case_bist_no_lock,
    "bist_cold": case_bist_cold,
    "bist_cal_fail": case_bist_cal_fail,
    "registers": case_registers,
    "override": case_override,
}


@cocotb.test()
async def logic_cases(dut):
    """Every case of LOGIC_CASES in turn, results to LOGIC_RESULTS after each."""
    plants = Plants(os.environ["LOGIC_PARAMETERS"])
    names = json.loads(os.environ["LOGIC_CASES"])
    seed = int(os.environ["LOGIC_SEED"])
    reference = Reference(dut)
    results = []
    for name in names:
        case = Case(name)
        begin = time.process_time()
        try:
            await CASES[name](case, dut, plants, reference, seed)
        # A case that stops is one failed check, and the others still run.
        except Exception as error:  # noqa: BLE001
            case.check("the case ran to its end", False, f"{type(error).__name__}: {error}")
            case.note(traceback.format_exc(limit=3).replace("\n", " | "))
        result = case.result()
        result["cpu_s"] = time.process_time() - begin
        results.append(result)
        Path(os.environ["LOGIC_RESULTS"]).write_text(json.dumps(results, indent=1) + "\n")
