#!/usr/bin/env python3
"""Lock transient plot from a loop run's folder: vc and the reference-to-fb offset per cycle."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pllmeas  # noqa: E402


def main(folder, output):
    folder = Path(folder)
    wave = pllmeas.read_table(folder / "loop.dat", ["time", "v(xcore.vc)", "v(xcore.vx)"])
    cycles = np.loadtxt(folder / "cycles.dat", ndmin=2)
    if cycles.shape[1] != 3:
        raise pllmeas.MeasureError(f"{folder / 'cycles.dat'} does not have three columns")
    keep = slice(None, None, max(1, wave["time"].size // 4000))

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(wave["time"][keep] * 1e6, wave["v(xcore.vc)"][keep], label="vc")
    top.plot(wave["time"][keep] * 1e6, wave["v(xcore.vx)"][keep], label="vx")
    top.set_ylabel("V")
    top.legend(loc="right")
    top.grid(True, alpha=0.3)
    bottom.plot(cycles[:, 0] * 1e6, cycles[:, 1] * 1e12, ".-", markersize=3)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (us)")
    bottom.set_yscale("symlog", linthresh=10)
    bottom.grid(True, alpha=0.3)
    figure.suptitle(f"Closed loop on transistors, {folder.name}, schematic")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER OUTPUT.png")
    try:
        main(*sys.argv[1:])
    except (OSError, pllmeas.MeasureError) as error:
        sys.exit(f"plot_lock: {error}")
