#!/usr/bin/env python3
"""Run times of each bench of a signoff run, from its run folders."""

import os
import sys


def run_seconds(folder):
    """Seconds from a run's deck (or a command's header) being written to its last log, one ngspice thread."""
    starts = [os.path.join(folder, name) for name in ("run.sp", "header.spice") if os.path.isfile(os.path.join(folder, name))]
    logs = [
        os.path.join(folder, name)
        for name in ("run.log", "post.log", "command.log")
        if os.path.isfile(os.path.join(folder, name))
    ]
    if not starts or not logs:
        return None
    return max(os.path.getmtime(log) for log in logs) - min(os.path.getmtime(start) for start in starts)


def bench_runs(spec_folder):
    """Run times of each bench under a spec folder, by bench name."""
    runs = {}
    for bench in sorted(os.listdir(spec_folder)):
        path = os.path.join(spec_folder, bench)
        if not os.path.isdir(path):
            continue
        times = [run_seconds(os.path.join(path, run)) for run in sorted(os.listdir(path))]
        times = [time for time in times if time is not None]
        if times:
            runs[bench] = times
    return runs


def folder_rows(spec_folder, label=""):
    """Rows of one signoff run: its benches, then its faults' reruns, which
    signoff keeps beside the spec folder in faults/NAME/run/spec."""
    if not os.path.isdir(spec_folder):
        raise FileNotFoundError(f"no run folder at {spec_folder}")
    rows = [(label + bench, times) for bench, times in bench_runs(spec_folder).items()]
    faults = os.path.join(os.path.dirname(os.path.normpath(spec_folder)), "faults")
    if os.path.isdir(faults):
        for fault in sorted(os.listdir(faults)):
            fault_spec = os.path.join(faults, fault, "run", "spec")
            if os.path.isdir(fault_spec):
                for bench, times in bench_runs(fault_spec).items():
                    rows.append((f"{label}{bench}, fault {fault}", times))
    return rows


def table(spec_folder, *more_folders):
    """Markdown table of the run times of each bench under signoff spec folders.

    Rows of the second and later folders are labelled with their
    configuration's name, the folder above spec."""
    rows = folder_rows(spec_folder)
    for folder in more_folders:
        name = os.path.basename(os.path.dirname(os.path.normpath(folder)))
        rows += folder_rows(folder, f"{name}: ")
    lines = ["| Bench | Runs | Minutes, all runs | Minutes, longest run |", "| --- | --- | --- | --- |"]
    every = []
    for name, times in rows:
        lines.append(f"| {name} | {len(times)} | {sum(times) / 60:.1f} | {max(times) / 60:.1f} |")
        every += times
    if not every:
        raise FileNotFoundError(f"no finished run under {spec_folder}")
    lines.append(f"| all runs | {len(every)} | {sum(every) / 60:.1f} | {max(every) / 60:.1f} |")
    return "\n".join(lines) + "\n"


def main(*spec_folders):
    try:
        print(table(*spec_folders), end="")
    except FileNotFoundError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 2:
        print("usage: bench_times.py SPEC_FOLDER [SPEC_FOLDER ...]", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
