import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, os.path.join(ROOT, "scripts"))

from runlog import RunLogError  # noqa: E402
from signoff_run import netlist_text, run_folder  # noqa: E402
from walk_plot import read  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


@pytest.mark.parametrize("name, worst", [("walk_plot_worst_first", "tt_vdd_1.62_sample_1"),
                                         ("walk_plot_worst_last", "tt_vdd_1.62_sample_2")])
def test_worst_run_in_either_order(name, worst):
    run, count, channels = read(case(name))
    assert (run, count) == (worst, 2)
    assert channels["i"][1] == pytest.approx([0, 0, 0, 1.5, 0, 0, 0, 0], abs=1e-4)
    assert channels["q"][1] == pytest.approx([0, 0, 0, 0, 0, 0.7, 0, 0], abs=1e-4)


def test_levels_in_eighths():
    _, _, channels = read(case("walk_plot_worst_first"))
    assert channels["i"][0] == pytest.approx([-7, -5, -3, -1 + 0.105, 1, 3, 5, 7], abs=1e-6)
    assert channels["q"][0][5] == pytest.approx(3 - 0.049, abs=1e-6)


@pytest.mark.parametrize("name, message", [
    ("walk_plot_missing", "walk at tt_vdd_1.62_sample_1: the run printed no level_q_6"),
    ("walk_plot_garbled", "level_i_2 is not a number"),
    ("walk_plot_no_post", "tt_vdd_1.62_sample_2: no run log"),
    ("no_such_case", "no runs of walk"),
])
def test_bad_run_fails(name, message):
    with pytest.raises(RunLogError, match=message):
        read(case(name))


def test_script_fails_without_writing(tmp_path):
    out = tmp_path / "walk.png"
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "walk_plot.py"),
                             case("walk_plot_missing"), "--out", str(out)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "level_q_6" in result.stderr
    assert not out.exists()


def test_netlists_of_the_run():
    assert netlist_text(run_folder(case("walk_plot_worst_first"), "walk", "tt_vdd_1.62_sample_1")) == \
        "gm_splitter extracted, other blocks schematic"
    assert netlist_text(run_folder(case("walk_plot_schematic"), "walk", "tt")) == "every block schematic"
    with pytest.raises(RunLogError, match="no cells.spice"):
        netlist_text(run_folder(case("walk_plot_no_cells"), "walk", "tt"))
