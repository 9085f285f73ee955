import math
import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, os.path.join(ROOT, "scripts"))

from noise_plot import read  # noqa: E402
from runlog import RunLogError  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def test_known_contributors():
    run, units, nf_db = read(case("noise_plot_known"))
    assert run == "tt"
    assert units == pytest.approx({"100 ohm source": 1.0, "Gm stage": 26.0, "Splitter units": 32.5,
                                   "Current returns": 6.7, "Integrator reset": 1.6, "Readout": 16.5})
    assert nf_db == pytest.approx(10 * math.log10(84.3), abs=1e-3)


@pytest.mark.parametrize("name, message", [
    ("noise_plot_missing", "the run printed no noise_reset_units"),
    ("noise_plot_garbled", "noise_readout_units is not a number"),
    ("noise_plot_not_adding_up", "the contributors add up to 19.258"),
    ("noise_plot_two_runs", "2 runs of noise"),
    ("no_such_case", "no runs of noise"),
])
def test_bad_run_fails(name, message):
    with pytest.raises(RunLogError, match=message):
        read(case(name))


def test_script_fails_without_writing(tmp_path):
    out = tmp_path / "noise.png"
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "noise_plot.py"),
                             case("noise_plot_garbled"), "--out", str(out)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "noise_readout_units" in result.stderr
    assert not out.exists()
