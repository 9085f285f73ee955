import math
import os
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, os.path.join(ROOT, "scripts"))

from plot_fir_response import PlotError, read_response, read_values  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def test_response_in_db():
    rows = read_response(case("fir_response_known.csv"))
    assert rows[0] == pytest.approx((50.0, 20 * math.log10(3.1)))
    assert rows[1] == pytest.approx((65.625, 20 * math.log10(0.04)))


@pytest.mark.parametrize("name", ["fir_response_garbled.csv", "fir_response_zero.csv", "fir_response_absent.csv"])
def test_response_fails_on_bad_records(name):
    with pytest.raises(PlotError):
        read_response(case(name))


def test_values_give_gains_and_alias_levels():
    gains, alias = read_values(case("fir_values_known.csv"))
    assert gains == {"tt": 9.8, "ss_cold": 8.2, "ss_hot": 7.6, "ff_cold": 12.2}
    assert alias == pytest.approx({"ss_cold": 8.2 - 36.0, "ff_cold": 12.2 - 37.5})


@pytest.mark.parametrize("name, message", [
    ("fir_values_no_alias.csv", "no alias_rejection"),
    ("fir_values_no_gain.csv", "no conversion_gain at ss_hot"),
    ("fir_values_absent.csv", "no signoff values"),
])
def test_values_fail_when_a_figure_is_missing(name, message):
    with pytest.raises(PlotError, match=message):
        read_values(case(name))
