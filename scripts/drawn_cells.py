#!/usr/bin/env python3
"""Rerun a signoff run folder with its kit cells swapped for netlists extracted from their layout."""

import argparse
import pathlib
import re
import shutil
import subprocess
import sys

KIT_CELL = re.compile(r"^\.subckt (sky130_fd_sc_hd__\w+)\b.*?^\.ends\b[^\n]*\n", re.S | re.M | re.I)


def swap(text, extracted):
    """Cell library text with every sky130_fd_sc_hd subcircuit replaced, and the names of those cells."""
    names = []

    def replace(match):
        path = pathlib.Path(extracted) / f"{match.group(1)}.spice"
        if not path.is_file():
            raise FileNotFoundError(f"no extracted netlist of {match.group(1)} at {path}")
        names.append(match.group(1))
        body = path.read_text()
        if not KIT_CELL.search(body):
            raise ValueError(f"{path} holds no subcircuit of {match.group(1)}")
        return body if body.endswith("\n") else body + "\n"

    swapped = KIT_CELL.sub(replace, text)
    if not names:
        raise ValueError("the run has no sky130_fd_sc_hd cell to swap")
    return swapped, names


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="a run folder of signoff sim, with run.sp and cells.spice")
    parser.add_argument("extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("out", help="new run folder")
    args = parser.parse_args()

    run, out = pathlib.Path(args.run), pathlib.Path(args.out)
    try:
        cells, names = swap((run / "cells.spice").read_text(), args.extracted)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    shutil.copy(run / "run.sp", out / "run.sp")
    (out / "cells.spice").write_text(cells)
    print(f"swapped {len(names)} cells: {' '.join(sorted(names))}")

    with open(out / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, stdout=log, stderr=subprocess.STDOUT)
    text = (out / "run.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*(Error|Fatal)\b", text, re.M):
        print(f"error: ngspice failed in {out}, see run.log", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
