import os
import re
import shutil
import subprocess

import pytest

from conftest import CASES

DECK = os.path.join(CASES, "loop_probe_known.sp")
MARGIN_DECK = os.path.join(CASES, "loop_margin_known.sp")


def run_deck(deck, pattern):
    """Figures that an ngspice deck echoes as 'name = value', for names matching pattern."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, timeout=120)
    found = {}
    for line in result.stdout.splitlines():
        match = re.match(rf"^\s*({pattern})\s*=\s*(\S+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    assert found, result.stdout + result.stderr
    return found


@pytest.fixture(scope="module")
def probe():
    return run_deck(DECK, r"loop_probe_\w+")


@pytest.fixture(scope="module")
def margins():
    return run_deck(MARGIN_DECK, r"\w+_(?:deg|mhz)")


def test_probe_reads_a_known_loop(probe):
    # a 1 mS transconductor into 10 k || 100 k and 1.5 pF
    assert probe["loop_probe_dc_error_pct"] < 1
    assert probe["loop_probe_100m_error_pct"] < 1
    assert probe["loop_probe_100m_phase_error_deg"] < 1


def test_margin_of_a_two_pole_loop(margins):
    # DC gain 100, poles at 1 and 100 MHz: unity gain at 78.61 MHz, 52.56 degrees
    assert margins["two_pole_crossing_mhz"] == pytest.approx(78.61, abs=0.1)
    assert margins["two_pole_margin_deg"] == pytest.approx(52.56, abs=0.1)


def test_a_loop_without_a_falling_crossing_fails(margins):
    for case in ("low_gain", "high_gain", "rising"):
        assert margins[f"{case}_margin_deg"] == -1000, case
