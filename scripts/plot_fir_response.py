#!/usr/bin/env python3
"""Plot of the FIR's response from the model's records, with the transistor benches' points."""

import argparse
import csv
import math
import os
import sys

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
ALIAS_TONE_MHZ = 65.625


class PlotError(Exception):
    pass


def read_response(path):
    """(MHz, I gain in dB) rows of a model_response.csv, the I gain the mean of its two integrators."""
    if not os.path.isfile(path):
        raise PlotError(f"no model response at {path}")
    rows = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"frequency_hz", "gain_ia", "gain_ib"} <= set(reader.fieldnames):
            raise PlotError(f"{path} has no frequency_hz, gain_ia and gain_ib columns")
        for line in reader:
            try:
                frequency = float(line["frequency_hz"])
                gain = (float(line["gain_ia"]) + float(line["gain_ib"])) / 2
            except (TypeError, ValueError):
                raise PlotError(f"unreadable row in {path}: {line}") from None
            if gain <= 0:
                raise PlotError(f"{path} has a gain of {gain} at {frequency} Hz")
            rows.append((frequency / 1e6, 20 * math.log10(gain)))
    if not rows:
        raise PlotError(f"{path} has no rows")
    return rows


def read_values(path, corners=CORNERS):
    """Conversion gain per corner and the alias tone's level per alias corner, from a signoff values.csv."""
    if not os.path.isfile(path):
        raise PlotError(f"no signoff values at {path}")
    found = {}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            if line.get("row") in ("conversion_gain", "alias_rejection") and line.get("where") in corners:
                try:
                    found[(line["row"], line["where"])] = float(line["value"])
                except (TypeError, ValueError):
                    raise PlotError(f"unreadable value in {path}: {line}") from None
    gains = {}
    for corner in corners:
        if ("conversion_gain", corner) not in found:
            raise PlotError(f"{path} has no conversion_gain at {corner}")
        gains[corner] = found[("conversion_gain", corner)]
    alias = {corner: gains[corner] - rejection
             for (row, corner), rejection in found.items() if row == "alias_rejection"}
    if not alias:
        raise PlotError(f"{path} has no alias_rejection")
    return gains, alias


def draw(curves, gains, alias, out, caption):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    colours = dict(zip(CORNERS, ("black", "tab:blue", "tab:red", "tab:green")))
    for corner, rows in curves.items():
        axes.plot([row[0] for row in rows], [row[1] for row in rows], color=colours.get(corner), linewidth=1,
                  label=f"model, {corner}")
    for corner, gain in gains.items():
        axes.plot(50.0, gain, "o", color=colours.get(corner), markersize=4)
    for corner, level in alias.items():
        axes.plot(ALIAS_TONE_MHZ, level, "s", color=colours.get(corner), markersize=4)
    axes.plot([], [], "ko", markersize=4, label="tone bench")
    axes.plot([], [], "ks", markersize=4, label="alias bench")
    axes.set_xlabel("IF tone (MHz)")
    axes.set_ylabel("I channel gain (dB)")
    axes.set_ylim(-40, 15)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    axes.set_title(caption, fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", help="folder holding model_records_CORNER run folders")
    parser.add_argument("values", help="values.csv of a signoff run of the whole circuit")
    parser.add_argument("out")
    parser.add_argument("--caption", required=True, help="the runs that made the plot")
    args = parser.parse_args(argv)
    try:
        curves = {corner: read_response(os.path.join(args.records, f"model_records_{corner}", "spec",
                                                     "model_records", corner, "model_response.csv"))
                  for corner in CORNERS}
        gains, alias = read_values(args.values)
    except PlotError as error:
        print(f"plot_fir_response: {error}", file=sys.stderr)
        return 1
    draw(curves, gains, alias, args.out, args.caption)
    return 0


if __name__ == "__main__":
    sys.exit(main())
