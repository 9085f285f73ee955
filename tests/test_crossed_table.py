import os
import subprocess
import sys

from conftest import CASES, ROOT

SCRIPT = os.path.join(ROOT, "scripts", "crossed_table.py")


def table(case, tmp_path, crossings="sf_cold fs_hot", benches="tone startup"):
    """Exit status and the results table rows of the script on a case folder."""
    out = tmp_path / "crossed.rst"
    result = subprocess.run([sys.executable, SCRIPT, "--config", "recorded/crossed.toml", "--root", ROOT,
                             "--runs", os.path.join(CASES, case), "--benches", benches,
                             "--crossings", crossings, "--out", str(out)],
                            capture_output=True, text=True, cwd=ROOT)
    rows = {}
    if out.exists():
        lines = out.read_text().split("Results")[1].splitlines()
        for line in lines:
            words = line.split()
            if len(words) >= 4 and "." in words[0]:
                rows[(words[0], words[1])] = (words[2], words[-1])
    return result.returncode, rows


def test_known_figures_against_the_locked_rows(tmp_path):
    status, rows = table("crossed_known", tmp_path)
    assert status == 0
    assert rows == {
        ("tone.pair_spread_pct", "sf_cold"): ("0.25", "met"),
        ("tone.gain_db", "sf_cold"): ("13.4", "missed"),
        ("tone.pair_spread_pct", "fs_hot"): ("1.4", "missed"),
        ("tone.gain_db", "fs_hot"): ("7.2", "met"),
        ("startup.settle_ns", "sf_cold"): ("612.5", "met"),
        ("startup.settle_ns", "fs_hot"): ("2200", "missed"),
    }


def test_crossing_table_names_the_corner(tmp_path):
    table("crossed_known", tmp_path, "fs_hot")
    text = (tmp_path / "crossed.rst").read_text()
    assert "fs_hot    fs       1.62     85" in text
    assert "sf_cold" not in text


def test_missing_figure_fails(tmp_path):
    status, rows = table("crossed_missing_figure", tmp_path)
    assert status != 0
    assert rows[("startup.settle_ns", "sf_cold")] == ("missing", "missed")
    assert rows[("startup.settle_ns", "fs_hot")] == ("2200", "missed")


def test_garbled_figure_fails(tmp_path):
    status, rows = table("crossed_garbled_figure", tmp_path)
    assert status != 0
    assert rows[("startup.settle_ns", "sf_cold")] == ("missing", "missed")


def test_missing_run_fails(tmp_path):
    status, rows = table("crossed_missing_run", tmp_path)
    assert status != 0
    assert rows[("tone.gain_db", "fs_hot")] == ("missing", "missed")
    assert rows[("tone.gain_db", "sf_cold")] == ("13.4", "missed")


def test_unknown_crossing_fails(tmp_path):
    status, _ = table("crossed_known", tmp_path, "nocorner")
    assert status != 0


def test_driver_lists_its_summary_figures_and_fails_on_a_missing_one(tmp_path):
    status, rows = table("crossed_driver", tmp_path, benches="driver")
    assert status != 0
    assert rows[("driver.overlap_ps", "sf_cold")] == ("40", "printed")
    assert rows[("driver.dip_mv", "fs_hot")] == ("58", "printed")
    assert rows[("driver.idle_gap_lag_ps", "fs_hot")] == ("missing", "missing")
    assert not any("overlap_on" in figure for figure, _ in rows)
