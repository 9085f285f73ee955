import cmath
import math
import os
import shutil
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, os.path.join(ROOT, "scripts"))

from model_sweeps import (ModelError, alias_figures, compile_model, image_of, irr_db,  # noqa: E402
                          pair_gain_db, parameter_file, parse_samples, responses, run_model, sidebands)

# The plan's gain: (2 T / pi) sum|h| Gm A / Cs, with sum|h| = 60/7 of the Gm
# current for the Hann taps, T = 10 ns, Gm = 1.6 mS, Cs = 27.5 pF.
IDEAL_PAIR_V = 2 * 10e-9 / math.pi * 60 / 7 * 1.6e-3 * 0.1 / 27.5e-12


# SIDEBANDS

def test_ideal_quadrature_has_no_image():
    wanted, image = sidebands(1.0 + 0j, 1j, 50e6)
    assert abs(wanted) == pytest.approx(1.0)
    assert abs(image) < 1e-12
    assert math.isinf(irr_db(wanted, image))


def test_imbalance_matches_the_closed_form():
    gain, phase = 1.03, math.radians(1.5)
    wanted, image = sidebands(1.0 + 0j, gain * cmath.exp(1j * (math.pi / 2 + phase)), 50e6)
    closed = 10 * math.log10((1 + 2 * gain * math.cos(phase) + gain ** 2) / (1 - 2 * gain * math.cos(phase) + gain ** 2))
    assert irr_db(wanted, image) == pytest.approx(closed, rel=1e-9)


def test_fixed_delay_is_removed_off_centre():
    frequency = 50.78125e6
    h_q = cmath.exp(1j * 2 * math.pi * frequency * 5e-9)
    wanted, image = sidebands(1.0 + 0j, h_q, frequency)
    assert abs(image) < 1e-12
    kept, leaked = sidebands(1.0 + 0j, h_q, frequency, q_delay_s=0.0)
    assert irr_db(kept, leaked) < 40


def test_q_ahead_of_i_is_the_image():
    wanted, image = sidebands(1.0 + 0j, -1j, 50e6)
    assert abs(wanted) < 1e-12
    with pytest.raises(ModelError):
        irr_db(wanted, image)


def test_image_averages_the_two_integrators():
    # Q's gain is 2 % high on A and 2 % low on B, which cancel in the average.
    pair = ((1.0 + 0j, 1.02j), (1.0 + 0j, 0.98j))
    assert image_of(pair, 50e6) > 80
    assert image_of(((1.0 + 0j, 1.02j), (1.0 + 0j, 1.02j)), 50e6) < 41


# ALIAS RECORD

def rows(alias_gain, low_gain, high_gain):
    """Frequency, gains of I on A and B and of Q on A and B, image rejection."""
    return [(30e6, low_gain, low_gain, low_gain, low_gain, 60.0), (50e6, 3.0, 3.0, 3.1, 3.0, 60.0),
            (60e6, 1.0, 1.0, 1.0, 1.0, 60.0),
            (65.625e6, alias_gain, alias_gain, alias_gain * 1.1, alias_gain, 60.0),
            (69e6, high_gain, high_gain, high_gain, high_gain, 60.0)]


def test_alias_worst_channel_and_integrator_and_stop_band():
    figures = alias_figures(rows(0.03, 0.02, 0.06))
    assert figures["alias_db"] == pytest.approx(20 * math.log10(3.1 / 0.033))
    assert figures["alias_stop_worst_mhz"] == pytest.approx(69.0)
    figures = alias_figures(rows(0.03, 0.06, 0.02))
    assert figures["alias_stop_worst_mhz"] == pytest.approx(30.0)
    assert figures["alias_stop_worst_db"] == pytest.approx(20 * math.log10(3.0 / 0.06))


def test_alias_needs_the_alias_tone():
    with pytest.raises(ModelError, match="misses"):
        alias_figures([row for row in rows(0.03, 0.02, 0.06) if row[0] != 65.625e6])


# SAMPLES AND PARAMETERS

def test_parse_samples():
    text = "sample_i 1 0.25\nsample_q 1 -0.125\nsample_i 2 0.5\nsample_q 2 -0.25\n"
    assert parse_samples(text, 2) == ([0.25, 0.5], [-0.125, -0.25])


@pytest.mark.parametrize("text", ["sample_i 1 0.25\n", "sample_i 1 0.25\nsample_q 1 x\n", ""])
def test_parse_samples_fails_on_missing_or_garbled(text):
    with pytest.raises(ModelError):
        parse_samples(text, 1)


def test_parameter_file_ends_its_macro():
    text = parameter_file({"GM_I_S": 1.5e-3, "GM_Q_S": 1.6e-3}, "tt")
    lines = text.splitlines()
    assert lines[1] == "`define MODEL_PARAMETERS \\"
    assert lines[2].endswith(", \\") and not lines[3].endswith("\\")
    assert ".GM_Q_S(1.600000000e-03)" in lines[3]


# MODEL IN ICARUS

@pytest.fixture(scope="module")
def ideal_model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    shutil.copy(os.path.join(CASES, "model_ideal", "model_parameters.svh"), folder)
    return compile_model(str(folder))


def test_ideal_model_gives_the_plan_gain(ideal_model):
    for phase in (0.0, 30.0, 77.0):
        i, q = run_model(ideal_model, 50e6, 0.1, phase)
        assert math.hypot(i[0], q[0]) == pytest.approx(IDEAL_PAIR_V, rel=1e-3)
        assert pair_gain_db(i[0], q[0], 0.1) == pytest.approx(20 * math.log10(IDEAL_PAIR_V / 0.1), abs=0.01)


def test_ideal_model_q_lags_i(ideal_model):
    offsets = run_model(ideal_model, 50e6, 0.0, 0.0, windows=2)
    pair = responses(ideal_model, 50e6, offsets)
    (ia, qa), (ib, qb) = pair
    assert abs(ia) == pytest.approx(IDEAL_PAIR_V / 0.1, rel=1e-3)
    assert ib == pytest.approx(ia, rel=1e-6)
    assert image_of(pair, 50e6) > 60
    wanted, image = sidebands(ia, qa, 50e6)
    assert abs(wanted) > 100 * abs(image)


def test_model_holds_its_samples_window_by_window(ideal_model):
    i, q = run_model(ideal_model, 50e6, 0.1, 30.0, windows=3)
    assert i == pytest.approx([i[0]] * 3, rel=1e-6)
    assert q == pytest.approx([q[0]] * 3, rel=1e-6)
