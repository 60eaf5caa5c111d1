#!/usr/bin/env python3
"""Lock transient plot from a loop run: vc, vx and the reference-to-fb offset of each cycle."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pllmeas  # noqa: E402


TITLES = {
    "transistor": "every block on transistors",
    "settling": "ring and dividers fitted, the rest on transistors",
}


def main(folder, run, output):
    folder = Path(folder)
    if run not in TITLES:
        raise pllmeas.MeasureError(f"no run named {run}; choose one of {', '.join(TITLES)}")
    wave = pllmeas.read_table(folder / f"{run}.dat", ["time", "v(xcore.vc)", "v(xcore.vx)", "v(pfd_rst)"])
    cycles = np.loadtxt(folder / f"{run}_cycles.dat", ndmin=2)
    if cycles.shape[1] != 3:
        raise pllmeas.MeasureError(f"{folder / (run + '_cycles.dat')} does not have three columns")
    keep = slice(None, None, max(1, wave["time"].size // 4000))

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(wave["time"][keep] * 1e6, wave["v(xcore.vc)"][keep], label="vc")
    top.plot(wave["time"][keep] * 1e6, wave["v(xcore.vx)"][keep], label="vx")
    release = pllmeas.crossings(wave["time"], wave["v(pfd_rst)"], 0.5 * float(np.max(wave["v(pfd_rst)"])), rising=False)
    for axis in (top, bottom):
        for edge in release[:1]:
            axis.axvline(edge * 1e6, color="grey", linewidth=0.8, linestyle=":")
    top.set_ylabel("V")
    top.legend(loc="right")
    top.grid(True, alpha=0.3)
    bottom.plot(cycles[:, 0] * 1e6, cycles[:, 1] * 1e12, ".-", markersize=3)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (us)")
    bottom.set_yscale("symlog", linthresh=10)
    bottom.grid(True, alpha=0.3)
    figure.suptitle(f"N = 24 at {folder.name}, {TITLES[run]}, pumps extracted, other cells schematic\ndotted: detector leaves reset", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_lock.py RUN_FOLDER transistor|settling OUTPUT.png")
    try:
        main(*sys.argv[1:])
    except (OSError, pllmeas.MeasureError) as error:
        sys.exit(f"plot_lock: {error}")
