import os

import pytest

from conftest import CASES, run_script, script_error


def run(case):
    return run_script("tone_sideband.py", os.path.join(CASES, case))


@pytest.mark.parametrize("case, offset", [("tone_pair_late.log", 7.2), ("tone_pair_early.log", -11.5), ("tone_pair_powerup.log", 7.2)])
def test_wanted_sideband(case, offset):
    code, figures = run(case)
    assert code == 0
    # a 30 deg tone phase at the window start puts I + jQ at -30 deg
    assert figures["expected_angle_deg"] == pytest.approx(-30.0, abs=1e-6)
    assert figures["pair_angle_deg"] == pytest.approx(-30.0 + offset, abs=1e-6)
    assert figures["pair_angle_offset_deg"] == pytest.approx(offset, abs=1e-6)


@pytest.mark.parametrize(
    "case, cause",
    [
        ("tone_pair_reversed.log", "Q leads I"),
        ("tone_pair_reversed_i_inverted.log", "one channel inverted"),
        ("tone_pair_inverted.log", "both channels are inverted"),
    ],
)
def test_wrong_pair_fails(case, cause):
    code, figures = run(case)
    assert code != 0
    assert "pair_angle_deg" not in figures
    assert cause in script_error("tone_sideband.py", os.path.join(CASES, case))


@pytest.mark.parametrize(
    "case",
    ["tone_pair_no_phase.log", "tone_pair_garbled.log", "tone_pair_zero.log", "tone_pair_phase_zero.log", "no_such_run.log"],
)
def test_bad_input_fails(case):
    code, figures = run(case)
    assert code != 0
    assert "pair_angle_deg" not in figures
