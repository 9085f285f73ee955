#!/usr/bin/env python3
"""Write the crossed-corner figures of `make crossed` into doc/crossed_corners.rst."""

import argparse
import datetime
import os
import pathlib
import subprocess
import sys
import tomllib

from runlog import RunLogError, read_figures, take

TITLE = "Crossed corners"

# Benches with no locked row, and the summary figures of each that the table
# lists (the driver bench also prints every gate's own overlap)
SUMMARY_FIGURES = {
    "driver": ("overlap_ps", "return_overlap_ps", "dip_mv", "glitch_lead_mv", "glitch_lag_mv",
               "idle_gap_lead_ps", "idle_gap_lag_ps"),
}


def load_config(path, root):
    """Corners, rows and cells of a configuration with its included files."""
    path = pathlib.Path(path)
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    merged = {"corner": [], "spec": [], "cell": []}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, entries in load_config(root / name, root).items():
            merged[key] += entries
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def every_corner_rows(config, bench):
    """Rows that read a figure of this bench at every corner, stretch rows left out."""
    return [row for row in config["spec"]
            if row["figure"].split(".")[0] == bench and "corners" not in row and not row.get("stretch")]


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def meets(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def run_log(runs, bench, crossing):
    logs = sorted((runs / f"{bench}_{crossing}" / "spec" / bench).glob("*/run.log"))
    if len(logs) != 1:
        raise RunLogError(f"{len(logs)} run logs of {bench} at {crossing}, expected one")
    return logs[0]


def results(config, runs, benches, crossings):
    """Table rows (figure, crossing, value, limit, status) and whether every one could be read."""
    table, complete = [], True
    for bench in benches:
        rows = every_corner_rows(config, bench)
        for crossing in crossings:
            try:
                figures = read_figures(str(run_log(runs, bench, crossing)))
            except RunLogError as error:
                print(f"error: {error}", file=sys.stderr)
                figures, complete = None, False
            if not rows:
                if figures is None:
                    table.append((f"{bench} (no locked row)", crossing, "no run", "", "missing"))
                if figures is not None and bench in SUMMARY_FIGURES:
                    for name in SUMMARY_FIGURES[bench]:
                        try:
                            value, status = f"{take(figures, name):.5g}", "printed"
                        except RunLogError:
                            value, status, complete = "missing", "missing", False
                        table.append((f"{bench}.{name}", crossing, value, "no locked row", status))
                    continue
                for name, value in sorted((figures or {}).items()):
                    table.append((f"{bench}.{name}", crossing, f"{value:.5g}", "no locked row", "printed"))
                continue
            for row in rows:
                name = row["figure"].split(".", 1)[1]
                try:
                    if figures is None:
                        raise RunLogError("no run")
                    value = take(figures, name)
                except RunLogError as error:
                    if figures is not None:
                        print(f"error: {bench} at {crossing}: {error}", file=sys.stderr)
                    complete = False
                    table.append((row["figure"], crossing, "missing", limit_text(row), "missed"))
                    continue
                status = "met" if meets(row, value) else "missed"
                table.append((row["figure"], crossing, f"{value:.5g}", limit_text(row), status))
    return table, complete


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def netlist_text(config):
    drawn = sorted({cell["name"] for cell in config["cell"] if "layout" in cell})
    if not drawn:
        return "Every figure comes from the schematic."
    return f"Every figure comes from the extracted layout of {', '.join(drawn)} and the schematic of the rest."


def commit_text(root):
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "spice", "benches"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head}" + (" (with uncommitted changes to spice or benches)" if changed else "")


def run_date(runs):
    times = [path.stat().st_mtime for path in runs.glob("*/spec/*/*/run.log")]
    if not times:
        return "no date"
    return datetime.datetime.fromtimestamp(max(times), datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def document(config, corners, table, command, runs, root):
    lines = [TITLE, "=" * len(TITLE), "",
             "The locked corners cover the extremes of headroom and conversion gain, but not",
             "every crossing of process, supply, temperature and the res and cap models that",
             "the specification's ranges allow. We run the shortest bench of each block once",
             "at the crossings below, outside CI, and hold each figure to the locked row that",
             "reads it at every corner.", "",
             "Crossings", "---------", ""]
    by_name = {corner["name"]: corner for corner in config["corner"]}
    lines += rst_table(("Crossing", "Process", "VDD (V)", "Temperature (C)", "res and cap"),
                       [(name, by_name[name]["process"], f"{by_name[name]['vdd']:g}", f"{by_name[name]['temp']:g}",
                         by_name[name].get("res", "nominal")) for name in corners])
    lines += ["", "Results", "-------", "",
              f"Generated by scripts/crossed_table.py from the runs of ``{command}``,",
              f"made on {run_date(runs)} at {commit_text(root)}. {netlist_text(config)}",
              "A figure that a run did not print is missing and counts as missed.", ""]
    lines += rst_table(("Figure", "Crossing", "Value", "Limit", "Status"), table)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True, help="configuration that defines the crossings")
    parser.add_argument("--runs", required=True, help="folder of the runs, one BENCH_CROSSING folder each")
    parser.add_argument("--benches", required=True, help="benches, separated by spaces")
    parser.add_argument("--crossings", help="crossings, separated by spaces (default every corner of --config)")
    parser.add_argument("--command", default="make crossed", help="command named in the document")
    parser.add_argument("--out", required=True, help="document to write")
    parser.add_argument("--root", default=".", help="project root, which included paths are relative to")
    args = parser.parse_args(argv)

    root = pathlib.Path(args.root)
    config = load_config(args.config, root)
    with open(args.config, "rb") as handle:
        own = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    crossings = args.crossings.split() if args.crossings else own
    unknown = [name for name in crossings if name not in own]
    if unknown or not crossings:
        parser.error(f"not a crossing of {args.config}: {' '.join(unknown) or '(none given)'}")

    table, complete = results(config, pathlib.Path(args.runs), args.benches.split(), crossings)
    pathlib.Path(args.out).write_text(document(config, crossings, table, args.command, pathlib.Path(args.runs), root))
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
