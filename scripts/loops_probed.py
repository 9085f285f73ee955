#!/usr/bin/env python3
"""Loop margins of benches/loops.sp, with the regulated loops cut open inside gm_splitter.

signoff runs this as the loops bench's command, at each corner. The drawn core
comes as one flat netlist, in which the regulator output and the units' gates
are a single net (GP, GN), so a Middlebrook probe can't be placed from a deck.
This script copies gm_splitter as gm_splitter_probed, moves the regulator and
load drains of each side onto their own net (REGP, REGN) and brings both ends
out as ports. A 0 V probe between them leaves the circuit as it was. The
schematic's gm_splitter, built of gm_side instances, is cut the same way at
their REG port.
"""

import os
import sys

from command_deck import ROOT, DeckError, deck_text, run_deck, signoff_files
from runlog import RunLogError, read_figures, take

DECK = os.path.join(ROOT, "benches", "loops.sp")

SIDES = {"gp": "REGP", "gn": "REGN"}


class ProbeError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(lines, name):
    """The lines of one subcircuit, .subckt to .ends."""
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if start is None and len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            return lines[start : index + 1]
    raise ProbeError(f"no subcircuit {name} in the netlist")


def cut_line(words, moved):
    """One element of gm_splitter with its regulator output moved off the gate net."""
    if words[0][0].lower() != "x":
        return words
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 3:
        return words
    nodes, cell = positional[:-1], positional[-1].lower()

    # schematic: gm_side IN D4 D2 D1 REG GATE NBIAS PBIAS VDD VSS
    if cell == "gm_side":
        if len(nodes) != 10:
            raise ProbeError(f"gm_side instance with {len(nodes)} nodes: {' '.join(words)}")
        gate = nodes[5].lower()
        if nodes[4].lower() == gate and gate in SIDES:
            words = list(words)
            words[5] = SIDES[gate]
            moved[gate] += 1
        return words

    # extracted: a MOSFET whose gate is not the gate net and whose drain or
    # source is, so a regulator or load finger
    if "fet" in cell and len(nodes) == 4:
        drain, gate, source = (node.lower() for node in nodes[:3])
        if gate in SIDES:
            return words
        words = list(words)
        for position, node in ((1, drain), (3, source)):
            if node in SIDES:
                words[position] = SIDES[node]
                moved[node] += 1
    return words


def probed_core(netlist):
    """gm_splitter_probed, with the ports of gm_splitter and then GP GN REGP REGN."""
    lines = subckt(logical_lines(netlist), "gm_splitter")
    moved = {side: 0 for side in SIDES}
    body = []
    for line in lines[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        body.append(" ".join(cut_line(words, moved)))
    for side, count in moved.items():
        if count == 0:
            raise ProbeError(f"no regulator output found on net {side} of gm_splitter")
    header = lines[0].split()
    ports = header[2:]
    if any(port.lower() in SIDES for port in ports):
        raise ProbeError("gm_splitter already has GP or GN as a port")
    text = [".subckt gm_splitter_probed " + " ".join(ports + ["GP", "GN", "REGP", "REGN"])]
    text += body
    text.append(".ends gm_splitter_probed")
    return "\n".join(text) + "\n", moved


def main():
    try:
        folder, header, netlist = signoff_files()
        with open(netlist) as handle:
            core, moved = probed_core(handle.read())
        probed = os.path.join(folder, "gm_splitter_probed.spice")
        with open(probed, "w") as handle:
            handle.write(core)
        log = run_deck(folder, "loops", deck_text(DECK, header, netlist, [probed]))
        figures = read_figures(log)
        for needed in ("gm_pm_deg", "ota_pm_deg", "cmfb_pm_deg"):
            take(figures, needed)
    except (OSError, ProbeError, DeckError, RunLogError) as error:
        print(f"loops_probed: {error}", file=sys.stderr)
        return 1
    print(f"probe_fingers_gp = {moved['gp']}")
    print(f"probe_fingers_gn = {moved['gn']}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
