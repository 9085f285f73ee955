#!/usr/bin/env python3
"""Write the gemtap control sources as ngspice include files."""

import argparse
import functools
import pathlib
import shutil
import subprocess
import sys
import tempfile

PERIOD_PS = 10000
EDGE_PS = 100
Q_DELAY_PS = PERIOD_PS // 2
CLOCKS_PER_WINDOW = 16
SOURCE_OHMS = 50
POINTS_PER_LINE = 8

ROOT = pathlib.Path(__file__).resolve().parents[1]
SEQUENCER_RTL = "rtl/sequencer.sv"
WORDS_BENCH = "tb/sequencer_words.sv"

MODES = {
    "normal": "00",
    "walk": "10",
    "plus": "01",
}

STANDARD_SET = {
    "normal": 12,
    "plus": 4,
}

# Written as MODE_retime.inc, for the benches that run retime.
RETIMED_SET = {
    "normal": 12,
    "walk": 18,
}


class SimulationError(RuntimeError):
    """Icarus is missing, or the sequencer's simulation failed."""


@functools.lru_cache(maxsize=None)
def compiled_bench():
    """The word-dump bench compiled with the sequencer RTL, once a process."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} not found: the control levels come from simulating {SEQUENCER_RTL}")
    folder = tempfile.TemporaryDirectory(prefix="stimulus_")
    compiled = pathlib.Path(folder.name) / "sequencer_words.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(compiled),
                             str(ROOT / WORDS_BENCH), str(ROOT / SEQUENCER_RTL)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not compiled.exists():
        raise SimulationError(f"iverilog failed on {SEQUENCER_RTL}:\n{result.stdout}{result.stderr}")
    return folder, compiled


def parse_words(text, clocks):
    """(TAP, SEL, RD, RST) of each clock from the dump bench's 'word' lines."""
    words = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "word":
            continue
        try:
            values = [int(field) for field in fields[1:]]
        except ValueError:
            raise ValueError(f"unreadable sequencer word: {line!r}") from None
        if len(values) != 5 or values[0] != len(words):
            raise ValueError(f"sequencer word out of order or incomplete: {line!r}")
        tap, sel, rd, rst = values[1:]
        if not 0 <= tap <= 7 or any(level not in (0, 1) for level in (sel, rd, rst)):
            raise ValueError(f"sequencer word out of range: {line!r}")
        words.append((tap, sel, rd, rst))
    if len(words) != clocks:
        raise ValueError(f"the sequencer gave {len(words)} words for {clocks} clocks")
    return words


def sequencer_words(mode, clocks, release_clock=0):
    """I word of every clock from rtl/sequencer.sv, RST_N rising 1 ns after release_clock starts."""
    if mode not in MODES:
        raise ValueError(f"unknown mode {mode!r}, expected one of {', '.join(MODES)}")
    _, compiled = compiled_bench()
    result = subprocess.run(["vvp", "-N", str(compiled), f"+tm={MODES[mode]}", f"+clocks={clocks}",
                             f"+release_clock={release_clock}"], capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"the sequencer's simulation failed:\n{result.stdout}{result.stderr}")
    return parse_words(result.stdout, clocks)


def normal_codes():
    """Tap codes of one counted window in normal mode, from the RTL."""
    words = sequencer_words("normal", 2 * CLOCKS_PER_WINDOW)
    return [tap for tap, _, _, _ in words[CLOCKS_PER_WINDOW:]]


def control_levels(word):
    """Logic levels of TAP2, TAP1, TAP0, SEL, RD and RST from one I word."""
    tap, sel, rd, rst = word
    return [(tap >> 2) & 1, (tap >> 1) & 1, tap & 1, sel, rd, rst]


def pwl_points(levels, start_ps, step_ps):
    """Corner points of a PWL that takes levels[n] from start_ps + n step_ps."""
    return edge_points(levels, [start_ps + index * step_ps for index in range(len(levels))])


def edge_points(levels, edges_ps):
    """Corner points of a PWL that takes levels[n] from edges_ps[n]."""
    points = [(0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            edge = edges_ps[index]
            points.append((edge, levels[index - 1]))
            points.append((edge + EDGE_PS, levels[index]))
    return points


def clock_points(clocks, high_ps):
    """CLK high from 10 ns k for high_ps, one period past the last clock."""
    levels = [1 - (half % 2) for half in range(2 * clocks + 2)]
    edges = [(half // 2) * PERIOD_PS + (high_ps if half % 2 else 0) for half in range(2 * clocks + 2)]
    return edge_points(levels, edges)


def ramp_points(points, ramp_ps):
    """Corner points with a point added at the end of the supply ramp."""
    if ramp_ps <= 0 or any(time == ramp_ps for time, _ in points):
        return points
    for index in range(1, len(points)):
        (before, level), (after, next_level) = points[index - 1], points[index]
        if before < ramp_ps < after:
            if level != next_level:
                raise ValueError(f"the supply ramp ends at {ramp_ps} ps, inside an edge")
            return points[:index] + [(ramp_ps, level)] + points[index:]
    return points + [(ramp_ps, points[-1][1])]


def level_value(time, level, ramp_ps):
    if level == 0:
        return "0"
    if time >= ramp_ps:
        return "{vdd}"
    return f"{{vdd*{time / ramp_ps:.6g}}}"


def source_lines(name, node, points, ramp_ps=0):
    points = ramp_points(points, ramp_ps)
    values = [level_value(time, level, ramp_ps) for time, level in points]
    pairs = [f"{time}p {value}" for (time, _), value in zip(points, values)]
    lines = []
    for first in range(0, len(pairs), POINTS_PER_LINE):
        chunk = " ".join(pairs[first:first + POINTS_PER_LINE])
        lines.append(("V" + name + " " + node + "_drive 0 PWL(" if first == 0 else "+ ") + chunk)
    lines[-1] += ")"
    lines.append(f"R{name} {node}_drive {node} {SOURCE_OHMS}")
    return lines


def command_line(mode, windows, out, high_ps=Q_DELAY_PS, power_up=0, ramp_ps=0, retime=False):
    words = ["python3 scripts/stimulus.py", f"--mode {mode}", f"--windows {windows}"]
    if retime:
        words.append("--retime")
    if high_ps != Q_DELAY_PS:
        words.append(f"--clock-high-ps {high_ps}")
    if power_up:
        words.append(f"--power-up-windows {power_up}")
    if ramp_ps:
        words.append(f"--ramp-ps {ramp_ps}")
    return " ".join(words + [f"--out {out}"])


def generate(mode, windows, command=None, high_ps=Q_DELAY_PS, power_up=0, ramp_ps=0, retime=False):
    """Text of the include file for the reset window plus `windows` windows.

    high_ps is the clock's high time. The Q controls change on the falling
    edge, so they follow the I controls by high_ps. RST_N is held low for
    power_up windows ahead of the reset window, and every high level follows a
    supply that ramps from zero over ramp_ps. With retime the controls change
    where the sequencer launches them, half a clock earlier.
    """
    if mode not in MODES:
        raise ValueError(f"unknown mode {mode!r}, expected one of {', '.join(MODES)}")
    if windows < 1:
        raise ValueError(f"need at least one window after reset, got {windows}")
    if not 2 * EDGE_PS <= high_ps <= PERIOD_PS - 2 * EDGE_PS:
        raise ValueError(f"clock high time {high_ps} ps leaves no room for the 100 ps edges")
    if power_up < 0 or ramp_ps < 0:
        raise ValueError("power-up windows and ramp time must not be negative")
    if ramp_ps > power_up * CLOCKS_PER_WINDOW * PERIOD_PS:
        raise ValueError(f"the supply ramp of {ramp_ps} ps outlasts {power_up} power-up windows")

    clocks = (power_up + windows + 1) * CLOCKS_PER_WINDOW
    stop_ns = (clocks * PERIOD_PS + high_ps) / 1000
    command = command or command_line(mode, windows, "FILE", high_ps, power_up, ramp_ps, retime)
    if retime and (power_up or ramp_ps):
        raise ValueError("the retime sources have no power-up windows or supply ramp")

    lines = [
        "* Generated by scripts/stimulus.py, do not edit by hand.",
        f"* {command}",
        f"* Mode {mode} (TM = {MODES[mode]}), reset window plus {windows}, Q controls end at {stop_ns:g} ns.",
        f"* Levels of each clock from {SEQUENCER_RTL} simulated in Icarus.",
    ]
    if retime:
        lines += [
            "* The controls change where the sequencer launches them, for retime: the I",
            "* word of the clock at 10 ns k on the falling edge before it, and the Q word",
            "* on the rising edge at 10 ns k.",
        ]
    else:
        lines += [
            "* The RTL launches its I words on the falling edge for retime. There is no",
            "* retime here, so the I controls change at 10 ns k, where CLK rises, and the",
            f"* Q controls repeat them {high_ps / 1000:g} ns later.",
        ]
    lines.append("* CLK starts high at t = 0, and every edge is a 100 ps ramp that starts at its nominal time.")
    if high_ps != Q_DELAY_PS:
        lines.append(f"* CLK is high for {high_ps / 1000:g} ns of every {PERIOD_PS / 1000:g} ns period.")
    if power_up:
        start_ns = power_up * CLOCKS_PER_WINDOW * PERIOD_PS / 1000
        lines.append(f"* RST_N is held low for {power_up} power-up windows, so the reset window")
        lines.append(f"* starts at {start_ns:g} ns.")
    if ramp_ps:
        lines.append(f"* High levels follow a supply that ramps from zero over {ramp_ps / 1000:g} ns.")
    lines += ["", "* CLOCK"]

    # One extra period so that the last Q window sees its clock too.
    lines += source_lines("clk", "clk", clock_points(clocks, high_ps), ramp_ps)

    words = sequencer_words(mode, clocks, power_up * CLOCKS_PER_WINDOW)
    per_clock = [control_levels(word) for word in words]
    names = ["tap{}2", "tap{}1", "tap{}0", "sel{}", "rd{}", "rst{}"]
    starts = (high_ps - PERIOD_PS, 0) if retime else (0, high_ps)
    for channel, start in zip("iq", starts):
        lines += ["", f"* {channel.upper()} CONTROLS"]
        for column, pattern in enumerate(names):
            node = pattern.format(channel)
            levels = [row[column] for row in per_clock]
            lines += source_lines(node, node, pwl_points(levels, start, PERIOD_PS), ramp_ps)

    return "\n".join(lines) + "\n"


def write(mode, windows, out, high_ps=Q_DELAY_PS, power_up=0, ramp_ps=0, retime=False):
    command = command_line(mode, windows, out, high_ps, power_up, ramp_ps, retime)
    text = generate(mode, windows, command, high_ps, power_up, ramp_ps, retime)
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mode", choices=MODES, help="normal (TM 00), walk (TM 10) or plus (TM 01)")
    parser.add_argument("--windows", type=int, help="windows after the reset window")
    parser.add_argument("--out", help="include file to write")
    parser.add_argument("--clock-high-ps", type=int, default=Q_DELAY_PS,
                        help="CLK high time in ps, which also delays the Q controls (default 5000)")
    parser.add_argument("--power-up-windows", type=int, default=0,
                        help="windows with RST_N held low ahead of the reset window, for a run from power-up")
    parser.add_argument("--ramp-ps", type=int, default=0,
                        help="supply ramp from zero in ps, which every high level follows")
    parser.add_argument("--retime", action="store_true",
                        help="change the controls where the sequencer launches them, for a bench with retime")
    parser.add_argument("--standard", metavar="DIR",
                        help="write the standard set (" + ", ".join(f"{mode} {windows}" for mode, windows in STANDARD_SET.items())
                        + ", and with retime " + ", ".join(f"{mode} {windows}" for mode, windows in RETIMED_SET.items())
                        + ") into DIR")
    args = parser.parse_args(argv)

    if args.standard:
        if (args.mode or args.windows or args.out or args.clock_high_ps != Q_DELAY_PS
                or args.power_up_windows or args.ramp_ps or args.retime):
            parser.error("--standard takes no other option")
        try:
            for mode, windows in STANDARD_SET.items():
                write(mode, windows, pathlib.Path(args.standard) / f"{mode}.inc")
            for mode, windows in RETIMED_SET.items():
                write(mode, windows, pathlib.Path(args.standard) / f"{mode}_retime.inc", retime=True)
        except SimulationError as error:
            print(f"stimulus.py: {error}", file=sys.stderr)
            return 1
        return 0

    if not (args.mode and args.windows is not None and args.out):
        parser.error("give --mode, --windows and --out, or --standard DIR")
    if args.windows < 1:
        parser.error("--windows must be 1 or more")
    try:
        write(args.mode, args.windows, args.out, args.clock_high_ps, args.power_up_windows, args.ramp_ps,
              args.retime)
    except ValueError as error:
        parser.error(str(error))
    except SimulationError as error:
        print(f"stimulus.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
