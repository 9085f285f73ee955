import os
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, os.path.join(ROOT, "scripts"))

from loops_probed import ProbeError, probed_core  # noqa: E402


def elements(core):
    return {line.split()[0]: line.split() for line in core.splitlines() if line and not line.startswith(".")}


def test_extracted_regulator_and_load_move_to_the_probe_net():
    with open(os.path.join(CASES, "core_extracted_small.spice")) as handle:
        core, moved = probed_core(handle.read())
    assert moved == {"gp": 2, "gn": 2}
    parts = elements(core)
    assert parts["X0"][3] == "REGP"
    assert parts["X1"][1] == "REGP"
    assert parts["X4"][1] == "REGN"
    assert parts["X5"][3] == "REGN"


def test_extracted_gates_and_wiring_stay_on_the_gate_net():
    with open(os.path.join(CASES, "core_extracted_small.spice")) as handle:
        core, _ = probed_core(handle.read())
    parts = elements(core)
    assert parts["X2"][2] == "gp"
    assert parts["X3"][1] == "gp"
    assert parts["X6"][2] == "gn"
    assert parts["X6"][-2:] == ["w=8", "l=1.5"]
    assert parts["C1"][1:3] == ["gn", "gp"]
    assert core.splitlines()[0].split()[-4:] == ["GP", "GN", "REGP", "REGN"]


def test_schematic_sides_cut_at_their_regulator_port():
    with open(os.path.join(ROOT, "spice", "gm_splitter.spice")) as handle:
        core, moved = probed_core(handle.read())
    assert moved == {"gp": 1, "gn": 1}
    parts = elements(core)
    assert parts["xp"][5:7] == ["REGP", "GP"]
    assert parts["xn"][5:7] == ["REGN", "GN"]


def test_a_core_without_a_regulator_output_fails():
    with open(os.path.join(CASES, "core_extracted_small.spice")) as handle:
        netlist = handle.read().replace("gn", "gx")
    with pytest.raises(ProbeError):
        probed_core(netlist)


def test_a_netlist_without_the_core_fails():
    with pytest.raises(ProbeError):
        probed_core(".subckt steer A B\n.ends\n")
