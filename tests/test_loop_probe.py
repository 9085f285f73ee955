import os
import re
import shutil
import subprocess

import pytest

from conftest import CASES

DECK = os.path.join(CASES, "loop_probe_known.sp")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(loop_probe_\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


@pytest.fixture(scope="module")
def probe():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    result = subprocess.run(["ngspice", "-b", DECK], capture_output=True, text=True, timeout=120)
    found = figures(result.stdout)
    assert found, result.stdout + result.stderr
    return found


def test_probe_reads_a_known_loop(probe):
    # a 1 mS transconductor into 10 k || 100 k and 1.5 pF
    assert probe["loop_probe_dc_error_pct"] < 1
    assert probe["loop_probe_100m_error_pct"] < 1
    assert probe["loop_probe_100m_phase_error_deg"] < 1


MARGIN_DECK = os.path.join(CASES, "loop_margin_known.sp")


def margin_figures(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+_(?:deg|mhz))\s*=\s*(\S+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


@pytest.fixture(scope="module")
def margins():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    result = subprocess.run(["ngspice", "-b", MARGIN_DECK], capture_output=True, text=True, timeout=120)
    found = margin_figures(result.stdout)
    assert found, result.stdout + result.stderr
    return found


def test_margin_of_a_two_pole_loop(margins):
    # DC gain 100, poles at 1 and 100 MHz: unity gain at 78.61 MHz, 52.56 degrees
    assert margins["two_pole_crossing_mhz"] == pytest.approx(78.61, abs=0.1)
    assert margins["two_pole_margin_deg"] == pytest.approx(52.56, abs=0.1)


def test_a_loop_without_a_falling_crossing_fails(margins):
    for case in ("low_gain", "high_gain", "rising"):
        assert margins[f"{case}_margin_deg"] == -1000, case
