import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def run_script(name, log):
    """Exit status and the 'name = value' figures of a measurement script on a run log."""
    script = os.path.join(ROOT, "scripts", name)
    result = subprocess.run([sys.executable, script, log], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        figure, value = line.split("=")
        figures[figure.strip()] = float(value)
    return result.returncode, figures


def script_error(name, log):
    """What a measurement script printed on stderr for a run log."""
    script = os.path.join(ROOT, "scripts", name)
    return subprocess.run([sys.executable, script, log], capture_output=True, text=True).stderr
