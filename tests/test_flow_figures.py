import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT


def run(case):
    folder = os.path.join(CASES, case)
    script = os.path.join(ROOT, "scripts", "flow_figures.py")
    arguments = []
    for option, name in (("--timing", "timing.log"), ("--route", "route.log"), ("--power", "power.log"), ("--metrics", "metrics.json")):
        arguments += [option, os.path.join(folder, name)]
    result = subprocess.run([sys.executable, script] + arguments, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            figure, value = line.split(" = ")
            figures[figure] = float(value)
    return result, figures


def test_known_figures():
    result, figures = run("flow_known")
    assert result.returncode == 0
    assert figures["setup_slack_ns"] == pytest.approx(1.25)
    assert figures["hold_slack_ns"] == pytest.approx(0.18)
    assert figures["setup_slack_slow_ns"] == pytest.approx(1.25)
    assert figures["setup_slack_fast_ns"] == pytest.approx(3.5)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.61)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.18)
    assert figures["violations"] == 0
    # report_power gives watts
    assert figures["power_mw"] == pytest.approx(0.2000006, rel=1e-5)
    assert figures["cells"] == 120
    assert figures["area_um2"] == pytest.approx(1172.37)
    assert "hold at fast: every path 0.1800 ns at worst/D, I controls 0.4800 ns at worst/D" in result.stdout


def test_worst_corner_either_way():
    result, figures = run("flow_corners_swapped")
    assert result.returncode == 0
    assert figures["setup_slack_ns"] == pytest.approx(1.25)
    assert figures["setup_slack_fast_ns"] == pytest.approx(1.25)
    assert figures["hold_slack_ns"] == pytest.approx(0.18)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.18)


def test_router_last_count():
    result, figures = run("flow_router_left_two")
    assert result.returncode == 0
    assert figures["violations"] == 2


@pytest.mark.parametrize("case, cause", [
    ("flow_missing_corner", "no hold path to every path at the fast corner"),
    ("flow_missing_outputs", "no setup path to Q controls at the slow corner"),
    ("flow_garbled_slack", "is not a number"),
    ("flow_route_unfinished", "detailed routing did not complete"),
    ("flow_no_activity", "no bit of the VCD matched the netlist"),
    ("flow_garbled_power", "is not a number"),
    ("flow_missing_area", "no finish__design__instance__area__stdcell"),
    ("no_such_run", "cannot read"),
])
def test_bad_input_fails(case, cause):
    result, figures = run(case)
    assert result.returncode != 0
    assert not figures
    assert cause in result.stderr
