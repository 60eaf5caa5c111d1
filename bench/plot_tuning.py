#!/usr/bin/env python3
"""Tuning curves of the four bands at tt, ss and ff, from the model bench's parameter files."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
from model import params  # noqa: E402
from pll_bench import window  # noqa: E402

CORNERS = ("tt", "ss", "ff")
TARGETS_MHZ = (300, 600)


class TuningError(Exception):
    pass


def corner_curves(path):
    """(corner, vdd, temperature, vc, {band: frequency in Hz}) at the corner's own temperature."""
    try:
        loaded = params.load(path)
    except params.ParameterError as error:
        raise TuningError(f"{path}: {error}") from None
    vc = np.asarray(loaded.tuning[0].grid, float)
    bands = {band: np.array([loaded.frequency(level, band, loaded.temperature) for level in vc])
             for band in params.BANDS}
    return loaded.corner, loaded.vdd, loaded.temperature, vc, bands


def three_corners(paths):
    """The three files' curves keyed by corner, refused unless they are exactly tt, ss and ff."""
    if len(paths) != len(CORNERS):
        raise TuningError(f"give one parameter file for each of {', '.join(CORNERS)}, not {len(paths)} files")
    found = {}
    for path in paths:
        curves = corner_curves(path)
        if curves[0] in found:
            raise TuningError(f"{path} is of corner {curves[0]}, which another file gives too")
        found[curves[0]] = curves
    if sorted(found) != sorted(CORNERS):
        raise TuningError(f"the files are of corners {', '.join(sorted(found))}, not {', '.join(CORNERS)}")
    return {corner: found[corner] for corner in CORNERS}


def plot(curves, output, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(9, 3.4), sharey=True)
    for axis, (corner, (_, vdd, temperature, vc, bands)) in zip(axes, curves.items()):
        bottom, top = window(vdd)
        axis.axvspan(bottom, top, color="0.92", zorder=0)
        for target in TARGETS_MHZ:
            axis.axhline(target, color="0.4", linewidth=0.8, linestyle="--")
        for band, frequency in bands.items():
            axis.plot(vc, frequency / 1e6, label=f"band {band}")
        axis.set_title(f"{corner}, {vdd:g} V, {temperature:g} °C", fontsize=9)
        axis.set_xlabel("vc (V)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("frequency (MHz)")
    axes[0].legend(fontsize=7, loc="upper left")
    figure.suptitle(f"Ring tuning from the model bench's tuning tables (schematics), {run}\n"
                    "shaded: control window 0.30 V to VDD - 0.35 V, dashed: 300 and 600 MHz", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="+", help="model_parameters.json of tt, ss and ff")
    parser.add_argument("--run", required=True, help="the run that wrote the files, for the title")
    parser.add_argument("--out", default=str(ROOT / "doc/tuning_curves.png"))
    args = parser.parse_args(argv)
    try:
        plot(three_corners(args.files), args.out, args.run)
    except (OSError, TuningError) as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
