#!/usr/bin/env python3
"""Lock plot of a loop bench's two runs: vc and fb - ref of the settling run, and of the ten transistor cycles."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pllmeas  # noqa: E402

VC = "v(xcore.vc)"


def read_cycles(path):
    """Reference edge times and fb - ref offsets (s) from a run's cycles file of three columns."""
    try:
        with open(path) as stream:
            lines = [line for line in stream if line.strip() and not line.lstrip().startswith("#")]
    except OSError as error:
        raise pllmeas.MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise pllmeas.MeasureError(f"{path} holds no cycles")
    rows = [line.split() for line in lines]
    if any(len(row) != 3 for row in rows):
        raise pllmeas.MeasureError(f"{path} has a row of other than three columns")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise pllmeas.MeasureError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise pllmeas.MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise pllmeas.MeasureError(f"{path}: the reference edges do not rise")
    return table[:, 0], table[:, 1]


def read_run(folder, name):
    """vc against time and the run's cycles, for the run written as NAME.dat and NAME_cycles.dat."""
    folder = Path(folder)
    wave = pllmeas.read_table(folder / f"{name}.dat", ["time", VC])
    times, offsets = read_cycles(folder / f"{name}_cycles.dat")
    return wave["time"], wave[VC], times, offsets


def run_name(folder):
    """(bench, N, corner) of a loop bench's run folder, which signoff names .../BENCH/CORNER."""
    folder = Path(folder).resolve()
    found = re.fullmatch(r"loop_n(\d+)", folder.parent.name)
    if not found:
        raise pllmeas.MeasureError(f"{folder} is not the run folder of a loop bench (.../loop_nN/CORNER)")
    return folder.parent.name, int(found.group(1)), folder.name


def plot(folder, output, commit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    bench, ratio, corner = run_name(folder)
    settling = read_run(folder, "settling")
    transistor = read_run(folder, "transistor")

    figure, axes = plt.subplots(2, 2, figsize=(7.2, 4.6), sharey="row", gridspec_kw={"width_ratios": [4, 1]})
    for column, (time, vc, times, offsets), style, unit in (
            (0, settling, ".-", 1e6), (1, transistor, "s-", 1e9)):
        keep = slice(None, None, max(1, time.size // 4000))
        axes[0, column].plot(time[keep] * unit, vc[keep], linewidth=0.8)
        axes[1, column].plot(times * unit, offsets * 1e12, style, markersize=3,
                             color="C0" if column == 0 else "C3")
        for axis in axes[:, column]:
            axis.grid(True, alpha=0.3)
    axes[0, 0].set_ylabel("vc (V)")
    axes[1, 0].set_ylabel("fb - ref (ps)")
    axes[1, 0].set_yscale("symlog", linthresh=10)
    axes[1, 0].set_xlabel("settling run (µs)")
    axes[1, 1].set_xlabel("transistor run (ns)")
    axes[0, 0].set_title("settling run: ring, buffer and dividers fitted to the bench's tuning", fontsize=8)
    axes[0, 1].set_title(f"{transistor[2].size} cycles, all transistors", fontsize=8)
    figure.suptitle(f"Lock at N = {ratio}, {corner}, two-run form, bench {bench}, commit {commit}\n"
                    "pumps extracted, other cells schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the loop bench's run folder, e.g. build/signoff/pll.sim.loop_n24/spec/loop_n24/tt")
    parser.add_argument("output")
    parser.add_argument("--commit", required=True, help="the commit that the run simulated")
    args = parser.parse_args(argv)
    if not args.commit.strip():
        print("plot_lock: no commit given for the title", file=sys.stderr)
        return 1
    try:
        plot(args.folder, args.output, args.commit)
    except (OSError, pllmeas.MeasureError) as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
