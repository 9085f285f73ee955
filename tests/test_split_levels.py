import os

import pytest

from conftest import CASES, run_script


def run(case):
    return run_script("split_levels.py", os.path.join(CASES, case))


@pytest.mark.parametrize("case", ["split_bowed.log", "split_bowed_late.log"])
def test_worst_code_against_the_end_line(case):
    # the 1.2 % code comes before the 0.4 % code in one case and after it in the other
    code, figures = run(case)
    assert code == 0
    assert figures["tap_error_pct"] == pytest.approx(1.2, abs=1e-3)


def test_levels_in_eighths():
    code, figures = run("split_bowed.log")
    assert code == 0
    assert figures["level_0"] == pytest.approx(-7.0)
    assert figures["level_7"] == pytest.approx(7.0)
    assert figures["level_2"] == pytest.approx(-3 + 7 * 0.012, abs=1e-3)
    assert figures["level_5"] == pytest.approx(3 - 7 * 0.004, abs=1e-3)


@pytest.mark.parametrize("case", ["walk_ideal_with_offset.log", "image_garbled.log", "no_such_run.log"])
def test_bad_input_fails(case):
    code, figures = run(case)
    assert code != 0
    assert "tap_error_pct" not in figures
