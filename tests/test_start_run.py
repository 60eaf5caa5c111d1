"""The start run's lock detector emulation, in Python, in ngspice's control language and against the controller's
RTL, and the checks that the bench makes on the run."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import pll_bench  # noqa: E402
import pllmeas  # noqa: E402

PERIOD = 40e-9


# lock detector in Python

def test_near_high_throughout():
    detector = pllmeas.lock_detector([1] * 100)
    assert (detector.ir_fast_edge, detector.lock_edge, detector.locked_edge, detector.losses) == (20, 67, 68, 0)


@pytest.mark.parametrize("low, bypass, lock", [(-1, 20, 67), (2, 21, 68), (5, 24, 71), (20, 20, 86)])
def test_a_low_sample_restarts_the_count_two_edges_later(low, bypass, lock):
    samples = [1] * 120
    samples[low + 1] = 0
    detector = pllmeas.lock_detector(samples)
    assert (detector.ir_fast_edge, detector.lock_edge, detector.locked_edge) == (bypass, lock, lock + 1)


def test_a_low_sample_ahead_of_locking_and_at_it_in_either_order():
    # the samples of edges -1 to 1 reach the count ahead of the first compared cycle, so neither moves the bypass
    assert pllmeas.lock_detector([0, 1] + [1] * 100).ir_fast_edge == 20
    assert pllmeas.lock_detector([1, 0] + [1] * 100).ir_fast_edge == 20
    assert pllmeas.lock_detector([1, 1, 1, 0] + [1] * 100).ir_fast_edge == 21
    assert pllmeas.lock_detector([1, 1, 1, 1, 0] + [1] * 100).ir_fast_edge == 22


def test_four_misses_drop_lock_and_three_do_not():
    dropped, kept = [1] * 120, [1] * 120
    dropped[70:74] = [0] * 4
    kept[70:73] = [0] * 3
    assert pllmeas.lock_detector(dropped).losses == 1 and not pllmeas.lock_detector(dropped).locked
    assert pllmeas.lock_detector(kept).losses == 0 and pllmeas.lock_detector(kept).locked


def test_never_settled():
    samples = ([1] * 15 + [0]) * 8
    detector = pllmeas.lock_detector(samples)
    assert detector.ir_fast_edge is None and detector.lock_edge is None and detector.locked_edge is None


def test_a_run_too_short_for_lock():
    detector = pllmeas.lock_detector([1] * 40)
    assert detector.ir_fast_edge == 20 and detector.locked_edge is None


@pytest.mark.parametrize("samples", [[], [1, 0.5, 1], [1, float("nan")], [1, 2], ["1"]])
def test_garbled_samples_fail(samples):
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.lock_detector(samples)


def test_levels_at_known_instants():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.2, 1.2, 0.0])
    assert pllmeas.levels_at(time, signal, [0.25, 0.75, 2.0, 2.75], 0.6) == [0, 1, 1, 0]


@pytest.mark.parametrize("instants", [[-0.1], [3.1], [float("nan")]])
def test_levels_outside_the_run_fail(instants):
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.levels_at([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 0.0], instants, 0.5)


def test_table_lookup_in_either_direction():
    assert pllmeas.table_lookup([0.1, 0.2, 0.4], [10.0, 20.0, 60.0], 0.3) == pytest.approx(40.0)
    assert pllmeas.table_lookup([0.4, 0.2, 0.1], [60.0, 20.0, 10.0], 0.3) == pytest.approx(40.0)


@pytest.mark.parametrize("xs, x", [([0.1, 0.2, 0.4], 0.5), ([0.1, 0.3, 0.2], 0.15), ([0.1, 0.1, 0.2], 0.15),
                                   ([0.1, 0.2, 0.4], float("nan"))])
def test_table_lookup_refuses_outside_or_unordered(xs, x):
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.table_lookup(xs, [1.0, 2.0, 3.0], x)


# the controller's RTL on the same samples

def rtl_edges(tmp_path, samples):
    """First edges, from LOCKING's, at which pll_ctrl drops ir_fast, raises the lock detector's lock and the locked
    pin, its locked pin's falls, and its state at edges -1 and 0."""
    binary, path = tmp_path / "start.vvp", tmp_path / "samples.txt"
    path.write_text("".join(f"{sample}\n" for sample in samples))
    sources = sorted(str(source) for source in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *sources, str(ROOT / "tests/logic/pll_ctrl_start_tb.sv")],
                   check=True, capture_output=True, text=True, timeout=120)
    done = subprocess.run(["vvp", "-n", str(binary), f"+samples={path}", f"+count={len(samples)}"], capture_output=True,
                          text=True, timeout=120)
    rows = [tuple(int(value) for value in row) for row in
            re.findall(r"^edge (-?\d+) state (\d+) ir_fast (\d) lock (\d) locked (\d)$", done.stdout, re.M)]
    assert [row[0] for row in rows] == list(range(-1, len(samples) - 1)), done.stdout[-2000:]

    def first(column):
        return next((row[0] for row in rows if row[column]), None)
    bypass = next((row[0] for row in rows if not row[2]), None)
    falls = sum(1 for before, after in zip(rows, rows[1:]) if before[4] and not after[4])
    return bypass, first(3), first(4), falls, (rows[0][1], rows[1][1])


SEQUENCES = {
    "near throughout": [1] * 100,
    "low ahead of LOCKING": [0] + [1] * 99,
    "low at edge 5": [1] * 6 + [0] + [1] * 100,
    "runs of 15": ([1] * 15 + [0]) * 4 + [1] * 90,
    "lock lost and found": [1] * 70 + [0] * 4 + [1] * 80,
    "three misses": [1] * 70 + [0] * 3 + [1] * 20,
}


@pytest.mark.parametrize("name", SEQUENCES)
def test_emulation_matches_the_rtl(tmp_path, name):
    samples = SEQUENCES[name]
    detector = pllmeas.lock_detector(samples)
    bypass, lock, locked, falls, states = rtl_edges(tmp_path, samples)
    assert states == (3, 5)
    assert (detector.ir_fast_edge, detector.lock_edge, detector.locked_edge, detector.losses) == \
        (bypass, lock, locked, falls)


# the same rule in ngspice's control language

class Folder:
    def __init__(self, folder):
        self.folder = folder


def emulation_deck(samples, first_edge=3, vdd=1.2, stop=None):
    """A reference and a near that takes each sample's level half a period ahead of its edge, the first sample's
    edge being first_edge, and the control lines that the start run uses."""
    points = ["0 0"]
    for index, level in enumerate(samples):
        when = (first_edge + index - 0.5) * PERIOD
        points += [f"{when:.6g} {points[-1].split()[1]}", f"{when + 1e-10:.6g} {vdd * level}"]
    stop = stop or (first_edge + len(samples) + 1.5) * PERIOD
    control = pll_bench.detector_control(vdd, first_edge * PERIOD, len(samples), "virsrc")
    lines = ["* detector emulation", f"vref ref 0 pulse(0 {vdd} {PERIOD - 25e-12:.6g} 50p 50p {PERIOD / 2 - 50e-12:.6g} "
             f"{PERIOD:.6g})", f"vnear near 0 pwl({' '.join(points[1:])})", f"virsrc irsrc 0 pulse(0 {vdd} 1 50p 50p 1 2)",
             "rir irsrc 0 1k", "rnear near 0 1k", "rref ref 0 1k", f".tran 0.4n {stop:.6g} 0 0.4n", ".control",
             "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save v(ref) v(near) v(irsrc)", *control,
             "wrdata emulation.dat v(ref) v(near) v(irsrc)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("name", ["near throughout", "low at edge 5", "runs of 15"])
def test_control_language_emulation_matches(tmp_path, name):
    samples = SEQUENCES[name][:60]
    log = pll_bench.ngspice(Folder(tmp_path), "emulation", emulation_deck(samples))
    echoes, fall = pll_bench.echoed_samples(log)
    detector = pllmeas.lock_detector(samples)
    assert fall == detector.ir_fast_edge
    stop = len(samples) if fall is None else fall + 2
    assert echoes == [(edge, samples[edge + 1]) for edge in range(-1, stop - 1)]

    wave = pllmeas.read_table(tmp_path / "emulation.dat", ["time", "v(ref)", "v(near)", "v(irsrc)"])
    rises = pllmeas.crossings(wave["time"], wave["v(irsrc)"], 0.6)
    if fall is None:
        assert rises.size == 0
    else:
        # ngspice sets no breakpoint at an altered pulse's corner, so the edge may come up to one step late
        late = rises[0] - (3 + fall + 1) * PERIOD - pll_bench.LOCKING_DELAY
        assert rises.size == 1 and 0 < late < 0.45e-9


@pytest.mark.parametrize("share", [0.25, 0.75])
def test_a_run_that_ends_before_an_edge_fails(tmp_path, share):
    # ending with the reference high or low, so neither wait can meet its edge
    deck = emulation_deck([0] * 40, stop=(3 + 20 + share) * PERIOD)
    with pytest.raises(pll_bench.BenchError):
        pll_bench.ngspice(Folder(tmp_path), "emulation", deck)
    assert "Error: the start run stopped short of reference edge" in (tmp_path / "emulation.log").read_text()


@pytest.mark.parametrize("log", ["near_sample -1 x\n", "near_sample 0 1\nir_fast_fall_edge = 17\nir_fast_fall_edge = 18\n",
                                 "ir_fast_fall_edge = soon\n"])
def test_garbled_echoes_fail(log):
    with pytest.raises(pll_bench.BenchError):
        pll_bench.echoed_samples(log)


# the bench's checks on the run

class Setting:
    vdd = 1.2


def start_wave(samples, preset_delay=0.3e-9, ir_fast_edge=20):
    """A start run's logic waveforms at 10 ps: the reference rising at each multiple of the period, near as sampled,
    preset1 and ir_fast falling after LOCKING's and the given edge, pfd_rst after LOCKING's falling edge."""
    vdd, settle = 1.2, pll_bench.SETTLE_CYCLES
    stop = (settle + len(samples) - 1.5) * PERIOD
    time = np.arange(0.0, stop, 10e-12)
    reference = np.where((time % PERIOD) < PERIOD / 2, vdd, 0.0) * (time >= PERIOD)
    index = np.clip(np.floor((time + PERIOD / 2) / PERIOD).astype(int) - (settle - 1), 0, len(samples) - 1)
    near = vdd * np.array(samples)[index]

    def falls_at(when):
        return np.where(time < when, vdd, 0.0)
    locking = settle * PERIOD
    fall = (locking + ir_fast_edge * PERIOD + 0.3e-9) if ir_fast_edge is not None else 1.0
    return {"time": time, "v(ref)": reference, "v(near)": near, "v(preset1)": falls_at(locking + preset_delay),
            "v(pfd_rst)": falls_at(locking + PERIOD / 2 + 0.3e-9), "v(ir_fast)": falls_at(fall)}


def emulation_log(samples, upto, fall):
    lines = [f"near_sample {edge} {samples[edge + 1]}" for edge in range(-1, upto)]
    return "\n".join(lines + ([f"ir_fast_fall_edge = {fall}"] if fall is not None else [])) + "\n"


def test_a_start_run_as_the_controller_drives_it_passes():
    samples = [1] * 30
    edges, sampled, detector = pll_bench.start_edges(Setting(), start_wave(samples), emulation_log(samples, 21, 20))
    assert sampled == samples and detector.ir_fast_edge == 20
    assert edges[1] == pytest.approx(pll_bench.SETTLE_CYCLES * PERIOD, abs=20e-12)


@pytest.mark.parametrize("change", ["late preset", "sample differs", "edge differs", "no ir_fast fall"])
def test_a_start_run_that_departs_from_the_controller_fails(change):
    samples = [1] * 30
    wave = start_wave(samples, preset_delay=3e-9 if change == "late preset" else 0.3e-9,
                      ir_fast_edge=None if change == "no ir_fast fall" else 20)
    echoed = list(samples)
    if change == "sample differs":
        echoed[4] = 0
    log = emulation_log(echoed, 21, 21 if change == "edge differs" else 20)
    with pytest.raises(pll_bench.BenchError):
        pll_bench.start_edges(Setting(), wave, log)
