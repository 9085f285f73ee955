import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "bench_times.py")


def make_run(folder, seconds, post=None):
    os.makedirs(folder)
    for name in ("run.sp", "run.log"):
        open(os.path.join(folder, name), "w").close()
    os.utime(os.path.join(folder, "run.sp"), (1000, 1000))
    os.utime(os.path.join(folder, "run.log"), (1000 + seconds, 1000 + seconds))
    if post is not None:
        open(os.path.join(folder, "post.log"), "w").close()
        os.utime(os.path.join(folder, "post.log"), (1000 + post, 1000 + post))


def test_sums_and_longest_run(tmp_path):
    make_run(tmp_path / "tone" / "tt", 120)
    make_run(tmp_path / "tone" / "ss_cold", 240)
    make_run(tmp_path / "image" / "sample_1", 60, post=90)
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0
    assert "| tone | 2 | 6.0 | 4.0 |" in result.stdout
    assert "| image | 1 | 1.5 | 1.5 |" in result.stdout
    assert "| all runs | 3 | 7.5 | 4.0 |" in result.stdout


def test_fault_reruns_are_rows_of_their_own(tmp_path):
    make_run(tmp_path / "spec" / "tone" / "tt", 120)
    make_run(tmp_path / "faults" / "keepers_missing" / "run" / "spec" / "startup" / "ff_cold", 300)
    make_run(tmp_path / "faults" / "keepers_missing" / "run" / "spec" / "startup" / "tt", 60)
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "spec")], capture_output=True, text=True)
    assert result.returncode == 0
    assert "| startup, fault keepers_missing | 2 | 6.0 | 5.0 |" in result.stdout
    assert "| all runs | 3 | 8.0 | 5.0 |" in result.stdout


def test_folder_without_runs_fails(tmp_path):
    os.makedirs(tmp_path / "tone" / "tt")
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0


def test_missing_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none")], capture_output=True, text=True)
    assert result.returncode != 0


def test_command_runs_count_from_their_header(tmp_path):
    folder = tmp_path / "loops" / "tt"
    os.makedirs(folder)
    for name, stamp in (("header.spice", 1000), ("cells.spice", 1001), ("command.log", 1090)):
        open(folder / name, "w").close()
        os.utime(folder / name, (stamp, stamp))
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0
    assert "| loops | 1 | 1.5 | 1.5 |" in result.stdout


def test_a_second_configuration_is_labelled_and_summed(tmp_path):
    make_run(tmp_path / "gemtap" / "spec" / "tone" / "tt", 120)
    make_run(tmp_path / "gemtap_core" / "spec" / "split" / "tt", 30)
    make_run(tmp_path / "gemtap_core" / "faults" / "unit_part_mistyped" / "run" / "spec" / "split" / "tt", 30)
    result = subprocess.run(
        [sys.executable, SCRIPT, str(tmp_path / "gemtap" / "spec"), str(tmp_path / "gemtap_core" / "spec")],
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0
    assert "| gemtap_core: split | 1 | 0.5 | 0.5 |" in result.stdout
    assert "| gemtap_core: split, fault unit_part_mistyped | 1 | 0.5 | 0.5 |" in result.stdout
    assert "| all runs | 3 | 3.0 | 2.0 |" in result.stdout
