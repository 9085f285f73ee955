import cmath
import math
import os

import pytest

from conftest import CASES, run_script, script_error


def run(case):
    return run_script("image_fit.py", os.path.join(CASES, case))


def expected_irr_db(gain_ratio, phase_error_deg):
    error = cmath.exp(1j * math.radians(phase_error_deg))
    return 20 * math.log10(abs(1 + gain_ratio * error) / abs(1 - gain_ratio * error))


def test_ideal_pair_with_offset_removed():
    code, figures = run("image_ideal.log")
    assert code == 0
    # the 5 ns offset alone is 1.41 deg, or 38 dB, if taken with the wrong sign
    assert figures["irr_db"] > 80
    assert abs(figures["phase_error_deg"]) < 0.01


def test_known_imbalance():
    code, figures = run("image_imbalanced.log")
    assert code == 0
    assert figures["gain_imbalance_pct"] == pytest.approx(3.0, abs=0.01)
    assert figures["phase_error_deg"] == pytest.approx(1.5, abs=0.01)
    assert figures["irr_db"] == pytest.approx(expected_irr_db(1.03, 1.5), abs=0.05)


def test_other_sideband_fails():
    code, figures = run("image_other_sideband.log")
    assert code != 0
    assert "irr_db" not in figures
    assert "image sideband" in script_error("image_fit.py", os.path.join(CASES, "image_other_sideband.log"))


def test_integrator_offsets_eight_samples():
    code, figures = run("image_ab_offsets.log")
    assert code == 0
    assert figures["gain_imbalance_pct"] == pytest.approx(3.0, abs=0.01)
    assert figures["phase_error_deg"] == pytest.approx(1.5, abs=0.01)
    assert figures["irr_db"] == pytest.approx(expected_irr_db(1.03, 1.5), abs=0.05)
    assert figures["fit_residual_pct"] < 1e-3


def test_integrator_offsets_low_side():
    code, figures = run("image_ab_offsets_low.log")
    assert code == 0
    assert figures["gain_imbalance_pct"] == pytest.approx(-3.0, abs=0.01)
    assert figures["phase_error_deg"] == pytest.approx(-2.0, abs=0.01)
    assert figures["irr_db"] == pytest.approx(expected_irr_db(0.97, -2.0), abs=0.05)
    assert figures["fit_residual_pct"] < 1e-3


@pytest.mark.parametrize(
    "case", ["image_missing_sample.log", "image_garbled.log", "image_no_tone.log", "image_five_samples.log",
     "image_ab_offsets_six.log", "no_such_run.log"]
)
def test_bad_input_fails(case):
    code, figures = run(case)
    assert code != 0
    assert "irr_db" not in figures
