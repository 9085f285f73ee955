import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT


def run(case, tmp_path, scope="sequencer_tb.dut"):
    table = tmp_path / "activity.txt"
    script = os.path.join(ROOT, "scripts", "vcd_activity.py")
    result = subprocess.run([sys.executable, script, os.path.join(CASES, case), scope, str(table)], capture_output=True, text=True)
    bits = {}
    if result.returncode == 0:
        for line in table.read_text().splitlines():
            if not line.startswith("#"):
                name, rate, duty = line.split()
                bits[name] = (float(rate), float(duty))
    return result, bits


def test_known_rates(tmp_path):
    result, bits = run("flow_activity.vcd", tmp_path)
    assert result.returncode == 0
    assert set(bits) == {"CLK", "run", "TAPI[0]", "TAPI[1]", "TAPI[2]"}
    # 39 clock edges after the first value, in 200 ns
    assert bits["CLK"] == pytest.approx((39 / 200, 0.5))
    assert bits["run"] == pytest.approx((2 / 200, 0.5))
    # TAPI counts every 20 ns, so bit 0 toggles most and bit 2 least
    assert bits["TAPI[0]"] == pytest.approx((9 / 200, 0.5))
    assert bits["TAPI[1]"] == pytest.approx((4 / 200, 0.4))
    assert bits["TAPI[2]"] == pytest.approx((2 / 200, 0.4))


def test_dump_off_left_out(tmp_path):
    result, bits = run("flow_activity_dump_off.vcd", tmp_path)
    assert result.returncode == 0
    # off from 100 to 140 ns, and the values dumped at 140 ns are not toggles
    assert bits["CLK"] == pytest.approx((31 / 160, 0.5))
    assert bits["run"] == pytest.approx((2 / 160, 60 / 160))


@pytest.mark.parametrize("case, scope", [
    ("flow_activity_garbled.vcd", "sequencer_tb.dut"),
    ("flow_activity_other_scope.vcd", "sequencer_tb.dut"),
    ("flow_activity.vcd", "sequencer_tb"),
    ("no_such_run.vcd", "sequencer_tb.dut"),
])
def test_bad_input_fails(case, scope, tmp_path):
    result, bits = run(case, tmp_path, scope)
    assert result.returncode != 0
    assert result.stderr.startswith("vcd_activity: ")
    assert not (tmp_path / "activity.txt").exists()
