#!/usr/bin/env python3
"""Datasheet plot of the noise contributors that scripts/noise_weight.py prints."""

import argparse
import math
import sys

from runlog import RunLogError, take
from signoff_run import bench_runs, caption, run_folder, save_with_caption

BENCH = "noise"
SOURCE = "100 ohm source"
CONTRIBUTORS = (
    ("noise_gm_units", "Gm stage"),
    ("noise_units_units", "Splitter units"),
    ("noise_returns_units", "Current returns"),
    ("noise_reset_units", "Integrator reset"),
    ("noise_readout_units", "Readout"),
)

# The figures are printed to 6 digits, so the sum matches nf_db to about
# 1e-4 dB. A larger gap means noise_weight.py counts a term that is not
# plotted here.
SUM_TOLERANCE_DB = 0.01


def contributors(figures):
    """Each contributor in units of the source's own noise, the source first."""
    units = {SOURCE: 1.0}
    for figure, label in CONTRIBUTORS:
        value = take(figures, figure)
        if value < 0:
            raise RunLogError(f"{figure} is negative ({value:g})")
        units[label] = value
    nf_db = take(figures, "nf_db")
    total_db = 10 * math.log10(sum(units.values()))
    if abs(total_db - nf_db) > SUM_TOLERANCE_DB:
        raise RunLogError(f"the contributors add up to {total_db:.4f} dB, but the run printed nf_db = {nf_db:g}")
    return units, nf_db


def read(folder):
    runs = bench_runs(folder, BENCH, "post.log")
    if len(runs) != 1:
        raise RunLogError(f"{len(runs)} runs of {BENCH} in {folder}, expected one")
    name, figures = next(iter(runs.items()))
    units, nf_db = contributors(figures)
    return name, units, nf_db


def draw(units, title, note, out):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    labels = list(units)[::-1]
    values = [units[label] for label in labels]
    figure, axes = pyplot.subplots(figsize=(6, 3.5), dpi=100)
    bars = axes.barh(labels, values, color=["0.6" if label == SOURCE else "C0" for label in labels])
    axes.bar_label(bars, fmt="%.2f", padding=3, fontsize=8)
    axes.set_xlabel("Output noise, in units of the source's own noise", fontsize=9)
    axes.set_xlim(0, 1.15 * max(values))
    axes.tick_params(labelsize=8)
    axes.grid(axis="x", linewidth=0.3)

    axes.set_title(title, fontsize=10)
    save_with_caption(figure, note, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="output folder of signoff sim for the noise bench")
    parser.add_argument("--out", default="doc/noise_contributors.png")
    args = parser.parse_args(argv)
    try:
        name, units, nf_db = read(args.folder)
        note = caption(BENCH, name, run_folder(args.folder, BENCH, name))
    except RunLogError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    draw(units, f"Noise contributors, noise figure {nf_db:.2f} dB (estimate)", note, args.out)
    print(f"{args.out}: {', '.join(note)}")
    for label, value in units.items():
        print(f"{label}: {value:.6g}")
    print(f"nf_db = {nf_db:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
