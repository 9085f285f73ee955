#!/usr/bin/env python3
"""Tap levels and the worst tap-coefficient error of the Gm/splitter core at two DC inputs."""

import sys

from runlog import main, take
from walk_levels import CODES, tap_errors_pct


def levels(figures):
    """Half the difference of the part currents at +30 mV and -30 mV, per code."""
    return [(take(figures, f"split_pos_{code}") - take(figures, f"split_neg_{code}")) / 2 for code in CODES]


def measure(figures, folder):
    level = levels(figures)
    errors = tap_errors_pct(level)

    # Normalised by the signed code-7 level, so the codes read -7 to +7 in
    # order whichever way the bench counts current.
    results = {"tap_error_pct": max(errors)}
    for code in CODES:
        results[f"level_{code}"] = 7 * level[code] / level[7]
    return results


if __name__ == "__main__":
    sys.exit(main(measure))
