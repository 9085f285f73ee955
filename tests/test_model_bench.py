import math
import os
import sys

import numpy
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, os.path.join(ROOT, "scripts"))

from model_bench import gm_block, gm_fit, integrator_block  # noqa: E402
from model_sweeps import ModelError  # noqa: E402

# As written by tests/cases/make_cases.py.
GM = {"i": (1.5e-3, 200e6, (0.571, 0.286, 0.143)), "q": (1.52e-3, 190e6, (0.573, 0.284, 0.143))}
CS = {"ia": 29.0e-12, "ib": 29.1e-12, "qa": 28.9e-12, "qb": 29.2e-12}
OFFSETS = {"ia": 1e-4, "ib": 7e-4, "qa": -2e-4, "qb": 5e-4}
DRIFT = 2e4
LEAK = -1.2e5


def case(name):
    return os.path.join(CASES, name)


# GM BLOCK

def test_gm_fit_recovers_pole_and_gain():
    frequency = numpy.array([30e6, 50e6, 70e6])
    gm = 1.5e-3 / (1 + 1j * frequency / 200e6)
    gm0, pole = gm_fit(frequency, gm)
    assert gm0 == pytest.approx(1.5e-3, rel=1e-9)
    assert pole == pytest.approx(200e6, rel=1e-9)


def test_gm_fit_without_lag_has_no_pole():
    frequency = numpy.array([30e6, 50e6, 70e6])
    gm0, pole = gm_fit(frequency, numpy.array([1e-3 + 1e-6j] * 3))
    assert math.isinf(pole)
    assert gm0 == pytest.approx(abs(1e-3 + 1e-6j))


def test_gm_block_known():
    parameters, figures = gm_block(case("model_gm_known.txt"))
    for channel in "iq":
        gm0, pole, shares = GM[channel]
        upper = channel.upper()
        assert parameters[f"GM_{upper}_S"] == pytest.approx(gm0, rel=1e-6)
        assert parameters[f"GM_{upper}_POLE_HZ"] == pytest.approx(pole, rel=1e-6)
        for part, share in zip((4, 2, 1), shares):
            assert parameters[f"SHARE_{upper}_{part}"] == pytest.approx(share)
        assert figures[f"gm_{channel}_ms"] == pytest.approx(1e3 * gm0 / math.hypot(1, 50e6 / pole), rel=1e-6)
        assert figures[f"gm_{channel}_fit_error_db"] < 1e-6


def test_gm_block_keeps_an_inverted_sign():
    parameters, _ = gm_block(case("model_gm_inverted.txt"))
    assert parameters["GM_I_S"] == pytest.approx(-1.5e-3, rel=1e-6)
    assert parameters["GM_Q_POLE_HZ"] == pytest.approx(190e6, rel=1e-6)


@pytest.mark.parametrize("name, message", [
    ("model_gm_off_grid.txt", "no point at"),
    ("model_gm_missing_share.txt", "no column w1_q"),
    ("model_gm_garbled.txt", "unreadable number"),
    ("model_gm_absent.txt", "no table"),
])
def test_gm_block_fails_on_bad_tables(name, message):
    with pytest.raises(ModelError, match=message):
        gm_block(case(name))


# INTEGRATOR BLOCK

def test_integrator_block_known():
    parameters, figures = integrator_block(case("model_integrator_known.txt"))
    for side in ("ia", "ib", "qa", "qb"):
        upper = side.upper()
        assert parameters[f"GAIN_{upper}_V_PER_C"] == pytest.approx(1 / CS[side], rel=2e-3)
        drifted = OFFSETS[side] + DRIFT * 159.5e-9 * math.exp(-LEAK * 75.5e-9)
        assert parameters[f"OFFSET_{upper}_V"] == pytest.approx(drifted, abs=2e-6)
        assert parameters[f"LEAK_{upper}_PER_S"] == pytest.approx(LEAK, rel=0.02)
        assert parameters[f"READ_{upper}_GAIN"] == pytest.approx(0.9999, abs=2e-5)
        assert parameters[f"READ_{upper}_TAU_S"] == pytest.approx(2e-9, abs=0.3e-9)
        assert figures[f"cs_effective_{side}_pf"] == pytest.approx(1e12 * CS[side], rel=2e-3)


@pytest.mark.parametrize("name, message", [
    ("model_integrator_short.txt", "does not reach"),
    ("model_integrator_dead.txt", "not a positive charge gain"),
    ("model_integrator_absent.txt", "no table"),
])
def test_integrator_block_fails_on_bad_runs(name, message):
    with pytest.raises(ModelError, match=message):
        integrator_block(case(name))
