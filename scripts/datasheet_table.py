#!/usr/bin/env python3
"""Puts the results per corner of a sign-off run into the datasheet."""

import argparse
import csv
import os
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")

# Row, configuration, words for the table and where the figure comes from.
ROWS = [
    ("conversion_gain", "gemtap", "Conversion gain", "transistors, core extracted"),
    ("function", "gemtap", "Spread of four I/Q pairs", "transistors, core extracted"),
    ("image_rejection", "gemtap", "Image rejection, worst of 8 seeds at 1.62 V, -40 and 85 C", "transistors, core extracted"),
    ("alias_rejection", "gemtap", "Rejection of 65.625 MHz", "transistors, core extracted"),
    ("tap_error", "gemtap", "Tap error, walk, worst of 8 seeds at 1.62 V", "transistors, core extracted"),
    ("tap_error", "gemtap_core", "Tap error, core alone, worst of 8 seeds at 1.62 V", "extracted core"),
    ("settling", "gemtap", "Readout settling error at 40 ns", "transistors, core extracted"),
    ("noise_figure", "gemtap", "Noise figure", "estimate from .noise, core extracted"),
    ("power", "gemtap", "Power of the analog blocks", "transistors, core extracted"),
    ("gm_loop_stability", "gemtap", "Regulated loop phase margin", "transistors, core extracted"),
    ("integrator_stability", "gemtap", "OTA phase margin", "transistors, schematic"),
    ("cmfb_stability", "gemtap", "CMFB phase margin", "transistors, schematic"),
    ("startup", "gemtap", "Start-up from discharged CMFB, one integrator with its bias and driver", "transistors, schematic"),
    ("model_agreement", "gemtap", "Model gain against transistors", "model and transistors, core extracted"),
    ("model_gain_typical", "gemtap", "Model conversion gain", "model"),
]


class TableError(Exception):
    pass


LIMITS = {"gemtap": ["signoff/gemtap.limits.toml", "signoff/gemtap.toml"],
          "gemtap_core": ["signoff/gemtap_core.limits.toml"]}


def read_limits(files=LIMITS):
    """(min, max, unit) of every row, by configuration and row."""
    limits = {}
    for config, paths in files.items():
        for path in paths:
            with open(path, "rb") as handle:
                for row in tomllib.load(handle).get("spec", []):
                    limits[(config, row["name"])] = (row.get("min"), row.get("max"), row.get("unit", ""))
    return limits


def read_values(path):
    """Values of each row by corner, every sample and condition of a corner together."""
    if not os.path.isfile(path):
        raise TableError(f"no values at {path}")
    values = {}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            try:
                corner = line["where"].split()[0]
                value = float(line["value"])
            except (AttributeError, IndexError, KeyError, TypeError, ValueError):
                raise TableError(f"unreadable line in {path}: {line}") from None
            values.setdefault(line["row"], {}).setdefault(corner, []).append(value)
    return values


def limit_text(low, high, unit):
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}"
    if low is not None:
        return f"at least {low:g} {unit}"
    return f"at most {high:g} {unit}"


def worst(values, low, high):
    if low is not None and high is not None:
        return f"{min(values):.4g}" if len(values) == 1 else f"{min(values):.4g} to {max(values):.4g}"
    return f"{(min(values) if low is not None else max(values)):.4g}"


def table(values, limits):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Figure", "     - Limit"] + [f"     - {corner}" for corner in CORNERS] + ["     - Source"]
    for row, config, words, source in ROWS:
        if (config, row) not in limits:
            raise TableError(f"no limit for {row} in {config}")
        low, high, unit = limits[(config, row)]
        by_corner = values.get(config, {}).get(row)
        if not by_corner:
            raise TableError(f"the {config} run has no {row}")
        lines += [f"   * - {words}", f"     - {limit_text(low, high, unit)}"]
        lines += [f"     - {worst(by_corner[corner], low, high)}" if corner in by_corner else "     - not run"
                  for corner in CORNERS]
        lines.append(f"     - {source}")
    return "\n".join(lines) + "\n"


def replace_between(text, body):
    begin, end = ".. results-table:begin", ".. results-table:end"
    if begin not in text or end not in text:
        raise TableError("the datasheet has no results-table markers")
    head, rest = text.split(begin, 1)
    return head + begin + "\n\n" + body + "\n" + end + rest.split(end, 1)[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="build/signoff of a sign-off run, holding gemtap and gemtap_core")
    parser.add_argument("datasheet")
    parser.add_argument("--run", required=True, help="the run, as the table's first line names it")
    args = parser.parse_args(argv)
    try:
        limits = read_limits()
        values = {config: read_values(os.path.join(args.runs, config, "spec", "values.csv"))
                  for config in ("gemtap", "gemtap_core")}
        body = f"Worst figure of each corner, from the {args.run}.\n\n" + table(values, limits)
        with open(args.datasheet) as handle:
            text = replace_between(handle.read(), body)
    except (OSError, TableError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    with open(args.datasheet, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
