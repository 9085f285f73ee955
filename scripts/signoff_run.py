"""The runs of one bench in a signoff sim folder, and the lines that name them under a plot."""

import os
import re
import subprocess

from runlog import RunLogError, read_figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# signoff heads each cell in a run's cells.spice with its name, and an
# extracted cell with the extractor too
CELL_HEADER = re.compile(r"^\* (\w+)(, extracted by .+)?$")


def bench_runs(folder, bench, log):
    """Figures in one log of every run of a bench, by the run's folder name (corner, supply, sample).

    The deck's own figures are in run.log and those of the bench's post script in post.log."""
    spec = os.path.join(folder, "spec", bench)
    if not os.path.isdir(spec):
        raise RunLogError(f"no runs of {bench} in {folder}")
    names = sorted(name for name in os.listdir(spec) if os.path.isdir(os.path.join(spec, name)))
    if not names:
        raise RunLogError(f"no runs of {bench} in {folder}")
    runs = {}
    for name in names:
        try:
            runs[name] = read_figures(os.path.join(spec, name, log))
        except RunLogError as error:
            raise RunLogError(f"{bench} at {name}: {error}")
    return runs


def run_folder(folder, bench, name):
    return os.path.join(folder, "spec", bench, name)


def netlist_text(run):
    """Which cells the run simulated as extracted, from its cells.spice."""
    path = os.path.join(run, "cells.spice")
    if not os.path.isfile(path):
        raise RunLogError(f"no cells.spice in {run}, so the netlists of the run are unknown")
    extracted, schematic = [], []
    with open(path, errors="replace") as cells:
        for line in cells:
            match = CELL_HEADER.match(line.rstrip())
            if match:
                (extracted if match.group(2) else schematic).append(match.group(1))
    if not extracted and not schematic:
        raise RunLogError(f"{path} names no cell")
    if not extracted:
        return "every block schematic"
    if not schematic:
        return "every block extracted"
    return f"{', '.join(extracted)} extracted, other blocks schematic"


def commit_text(root=ROOT):
    """HEAD of the clone, and whether anything outside doc/ differs from it."""
    try:
        head = subprocess.run(["git", "-C", root, "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", root, "status", "--porcelain", "--", ".", ":(exclude)doc"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RunLogError(f"no commit to name, git failed in {root} ({error})")
    return f"commit {head}" + (" with uncommitted changes" if changed else "")


def caption(bench, where, run):
    """Two lines that name the run under a plot."""
    return [f"signoff sim {bench} at {where}, {commit_text()}", netlist_text(run)]


def save_with_caption(figure, note, out):
    """Writes a plot with the lines that name its run under it."""
    from matplotlib import pyplot

    figure.text(0.5, 0.01, "\n".join(note), ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(out, dpi=100, metadata={"Software": None})
    pyplot.close(figure)
