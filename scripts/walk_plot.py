#!/usr/bin/env python3
"""Datasheet plot of the walk's tap levels against the ideal ones, and of their errors."""

import argparse
import sys

from runlog import RunLogError, take
from signoff_run import bench_runs, caption, run_folder, save_with_caption
from walk_levels import CHANNELS, CODES, tap_errors_pct

BENCH = "walk"
IDEAL = [2 * code - 7 for code in CODES]  # (2c - 7)/8 in eighths


def channel_levels(figures):
    """Each channel's eight levels in eighths, and their errors in % of full scale."""
    channels = {}
    for channel in CHANNELS:
        level = [take(figures, f"level_{channel}_{code}") for code in CODES]
        channels[channel] = (level, tap_errors_pct(level))
    return channels


def read(folder):
    """The name of the run with the largest tap error, which the tap_error row
    reports, the number of runs and that run's levels.

    Every run must hold all its levels, not only the worst one."""
    runs = bench_runs(folder, BENCH, "post.log")
    levels, errors = {}, {}
    for name, figures in runs.items():
        try:
            levels[name] = channel_levels(figures)
            errors[name] = take(figures, "tap_error_pct")
        except RunLogError as error:
            raise RunLogError(f"{BENCH} at {name}: {error}")
    worst = max(errors, key=errors.get)
    return worst, len(runs), levels[worst]


def draw(channels, title, note, out):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (left, right) = pyplot.subplots(1, 2, figsize=(6, 3.5), dpi=100)

    # LEVELS
    left.plot(CODES, IDEAL, color="0.6", linewidth=1, label="ideal")
    for channel, marker in zip(CHANNELS, ("o", "x")):
        left.plot(CODES, channels[channel][0], marker, markersize=5, fillstyle="none", label=channel.upper())
    left.set_xlabel("Tap code")
    left.set_ylabel("Level (eighths)")
    left.set_xticks(list(CODES))
    left.set_yticks(IDEAL)
    left.grid(linewidth=0.3)
    left.legend(fontsize=8)

    # ERRORS
    width = 0.38
    for shift, channel in zip((-width / 2, width / 2), CHANNELS):
        right.bar([code + shift for code in CODES], channels[channel][1], width, label=channel.upper())
    right.set_xlabel("Tap code")
    right.set_ylabel("Error (% of full scale)")
    right.set_xticks(list(CODES))
    right.grid(axis="y", linewidth=0.3)
    right.legend(fontsize=8)

    figure.suptitle(title, fontsize=10)
    save_with_caption(figure, note, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="output folder of signoff sim for the walk bench")
    parser.add_argument("--out", default="doc/walk_levels.png")
    args = parser.parse_args(argv)
    try:
        name, count, channels = read(args.folder)
        where = name if count == 1 else f"{name} (worst of {count} runs)"
        note = caption(BENCH, where, run_folder(args.folder, BENCH, name))
    except RunLogError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    worst = max(max(errors) for _, errors in channels.values())
    draw(channels, f"Walk-mode tap levels, worst error {worst:.2f} % of full scale", note, args.out)
    print(f"{args.out}: {', '.join(note)}")
    for channel, (level, errors) in channels.items():
        for code in CODES:
            print(f"level_{channel}_{code} = {level[code]:.6g}   error {errors[code]:.4g} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
