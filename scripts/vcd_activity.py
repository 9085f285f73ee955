#!/usr/bin/env python3
"""Toggle rate and duty of every bit that a VCD holds in one scope."""

import argparse
import re
import sys

UNITS_NS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}


class VcdError(Exception):
    pass


class Bit:
    def __init__(self, name):
        self.name = name
        self.value = None
        self.since = None
        self.toggles = 0
        self.high_time = 0
        self.known_time = 0

    def close(self, time):
        if time is None:
            return
        if self.value is not None and self.since is not None:
            self.known_time += time - self.since
            if self.value == "1":
                self.high_time += time - self.since
        self.since = time

    def set(self, value, time, counted):
        self.close(time)
        if value not in "01":
            value = None
        if counted and value is not None and self.value is not None and value != self.value:
            self.toggles += 1
        self.value = value


def timescale_ns(text):
    match = re.fullmatch(r"\s*(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*", text)
    if not match:
        raise VcdError(f"timescale '{text.strip()}' not understood")
    return int(match.group(1)) * UNITS_NS[match.group(2)]


def bit_names(reference, width):
    """Names of a variable's bits, most significant first as the VCD writes them."""
    match = re.fullmatch(r"(\S+?)\s*(?:\[(\d+)(?::(\d+))?\])?", reference)
    if not match:
        raise VcdError(f"variable '{reference}' not understood")
    name, high, low = match.group(1), match.group(2), match.group(3)
    if width == 1:
        return [name if high is None else f"{name}[{high}]"]
    if high is None or low is None:
        high, low = width - 1, 0
    high, low = int(high), int(low)
    if abs(high - low) + 1 != width:
        raise VcdError(f"variable '{reference}' is {width} bits wide")
    step = -1 if high > low else 1
    return [f"{name}[{index}]" for index in range(high, low + step, step)]


def read_vcd(path, scope):
    """Bits of the scope's own variables, with their toggles and time high."""
    try:
        text = open(path).read()
    except OSError as error:
        raise VcdError(f"cannot read {path}: {error.strerror}")

    header, separator, body = text.partition("$enddefinitions")
    if not separator:
        raise VcdError(f"{path} has no $enddefinitions")
    scale = re.search(r"\$timescale(.*?)\$end", header, re.S)
    if not scale:
        raise VcdError(f"{path} has no $timescale")
    unit_ns = timescale_ns(scale.group(1))

    # DECLARATIONS
    wanted = scope.split(".")
    path_now = []
    codes = {}
    for token in re.finditer(r"\$(scope|upscope|var)\b(.*?)\$end", header, re.S):
        kind, fields = token.group(1), token.group(2).split()
        if kind == "scope":
            path_now.append(fields[1])
        elif kind == "upscope":
            path_now.pop()
        elif path_now == wanted and fields[0] not in ("parameter", "real", "realtime", "event"):
            width, code, reference = int(fields[1]), fields[2], " ".join(fields[3:])
            codes.setdefault(code, []).append([Bit(name) for name in bit_names(reference, width)])
    if not codes:
        raise VcdError(f"{path} has no variables in scope {scope}")
    all_bits = [bit for variables in codes.values() for group in variables for bit in group]

    # VALUE CHANGES
    time = None
    start = None
    dumping = True
    on_time = 0
    dump_block = None
    for line_number, line in enumerate(body.splitlines()[1:], 2):
        line = line.strip()
        if not line or line.startswith("$comment"):
            continue
        if line.startswith("#"):
            try:
                now = int(line[1:])
            except ValueError:
                raise VcdError(f"line {line_number} of the value changes: '{line}' is not a time")
            if time is not None and now < time:
                raise VcdError(f"time goes back to {now} at line {line_number} of the value changes")
            if start is None:
                start = now
                for bit in all_bits:
                    bit.since = now
            elif dumping:
                on_time += now - time
            time = now
            continue
        if line.startswith("$"):
            keyword = line.split()[0]
            if keyword in ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff"):
                dump_block = keyword
                if keyword == "$dumpoff":
                    for bit in all_bits:
                        bit.set("x", time, False)
                    dumping = False
                elif keyword == "$dumpon":
                    dumping = True
                continue
            if keyword == "$end":
                dump_block = None
                continue
            raise VcdError(f"line {line_number} of the value changes: '{line}' not understood")
        if line[0] in "bBrR":
            parts = line.split()
            if len(parts) != 2:
                raise VcdError(f"line {line_number} of the value changes: '{line}' not understood")
            value, code = parts[0][1:].lower(), parts[1]
            if line[0] in "rR":
                continue
        else:
            value, code = line[0].lower(), line[1:].strip()
        if not value or any(digit not in "01xz" for digit in value) or not code:
            raise VcdError(f"line {line_number} of the value changes: '{line}' not understood")
        counted = dumping and dump_block not in ("$dumpvars", "$dumpall", "$dumpon")
        for bits in codes.get(code, []):
            padding = "0" if value[0] == "1" else value[0]
            value_bits = value.rjust(len(bits), padding)[-len(bits):]
            for bit, digit in zip(bits, value_bits):
                bit.set(digit, time, counted)
    if time is None or on_time <= 0:
        raise VcdError(f"{path} spans no time with the dump on")

    for bit in all_bits:
        bit.close(time)
    return all_bits, on_time * unit_ns


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("vcd")
    parser.add_argument("scope", help="dotted path, such as sequencer_tb.dut")
    parser.add_argument("out", help="table of name, toggles per ns and duty")
    args = parser.parse_args()
    try:
        bits, span_ns = read_vcd(args.vcd, args.scope)
    except VcdError as error:
        print(f"vcd_activity: {error}", file=sys.stderr)
        return 1

    known = sorted((bit for bit in bits if bit.known_time > 0), key=lambda bit: bit.name)
    with open(args.out, "w") as table:
        table.write(f"# {args.vcd}, scope {args.scope}, {span_ns:g} ns with the dump on\n")
        for bit in known:
            table.write(f"{bit.name} {bit.toggles / span_ns:.6g} {bit.high_time / bit.known_time:.6g}\n")
    print(f"vcd_activity: {len(known)} bits over {span_ns:g} ns, {len(bits) - len(known)} never 0 or 1")
    return 0


if __name__ == "__main__":
    sys.exit(main())
