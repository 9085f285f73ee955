import math
import os

import pytest

from conftest import CASES, run_script, script_error

NORMAL_CODES = [4, 3, 4, 2, 6, 1, 7, 0, 7, 0, 6, 1, 5, 3, 4, 3]
WINDOW = 320 / 49


def unit_weight(bit):
    """Sum over the window of (part sign - tap level) squared."""
    total = 0.0
    for code in NORMAL_CODES:
        part = 1 if (code >> bit) & 1 else -1
        total += (part - (2 * code - 7) / 7) ** 2
    return total


def run(case):
    return run_script("noise_weight.py", os.path.join(CASES, case, "run.log"))


def test_known_terms():
    code, figures = run("noise_known")
    assert code == 0
    # the 100 ohm source alone, one channel, 54.6 ns Gm/Cs at Cs = 16 pF
    assert figures["noise_source_v2"] == pytest.approx(1.75e-10, rel=0.03)
    assert figures["noise_gm_units"] == pytest.approx(1.0, abs=0.01)
    # a unit of the 2-unit part carries its part's sign less the tap level
    assert figures["noise_units_units"] == pytest.approx(unit_weight(1) / WINDOW, abs=0.01)
    # a chopped source counts 16 taps against the window's 320/49
    assert figures["noise_returns_units"] == pytest.approx(16 / WINDOW, abs=0.01)
    # the white tail above 1 GHz, about 2 %, is left out of the source
    assert figures["noise_reset_units"] == pytest.approx(1.0, rel=0.03)
    assert figures["noise_readout_units"] == pytest.approx(2.0, rel=0.03)
    factor = 1 + 1 + unit_weight(1) / WINDOW + 16 / WINDOW + 1 + 2
    assert figures["nf_db"] == pytest.approx(10 * math.log10(factor), abs=0.05)


@pytest.mark.parametrize("case", ["noise_missing_spectrum", "noise_garbled_spectrum", "noise_missing_readout", "noise_missing_gm", "no_such_case"])
def test_bad_input_fails(case):
    code, figures = run(case)
    assert code != 0
    assert "nf_db" not in figures


def test_same_state_fails():
    code, figures = run("noise_state_not_set")
    assert code != 0
    assert "nf_db" not in figures
    message = script_error("noise_weight.py", os.path.join(CASES, "noise_state_not_set", "run.log"))
    assert "code 4 and code 5 spectra" in message
