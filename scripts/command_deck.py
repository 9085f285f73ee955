"""Decks of the command benches: signoff's header and netlist ahead of a project deck, run in ngspice."""

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The start-up lines of signoff's own runs, so these decks simulate alike.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class DeckError(Exception):
    pass


def signoff_files():
    """Run folder, header and netlist that signoff gives a command bench."""
    try:
        return os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise DeckError(f"{missing} is not set, so this runs only under signoff") from None


def project_lines(path, seen=()):
    """Lines of a project file with its includes written out in place, because
    ngspice looks for a nested include from the run folder."""
    if path in seen:
        raise DeckError(f"{path} includes itself")
    with open(path) as handle:
        lines = handle.read().splitlines()
    text = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".include":
            for base in (ROOT, os.path.dirname(path)):
                included = os.path.join(base, words[1])
                if os.path.isfile(included):
                    break
            else:
                raise DeckError(f"missing include {words[1]} of {path}")
            text += project_lines(os.path.abspath(included), (*seen, path))
        else:
            text.append(line)
    return text


def deck_text(deck, header, netlist, extra=()):
    """The deck with signoff's header and netlist first, extra includes next, and its own includes written out."""
    lines = project_lines(deck)
    includes = [f".include {path}" for path in (header, netlist, *extra)]
    return "\n".join([lines[0]] + includes + lines[1:]) + "\n"


def run_deck(folder, name, text):
    """Runs NAME.sp in folder and returns its log, or raises when ngspice fails."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error|interrupted", result.stdout + result.stderr, re.M):
        raise DeckError(f"ngspice failed on {name}, see {log}")
    return log
