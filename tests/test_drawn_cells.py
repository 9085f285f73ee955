import os
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "scripts"))

from drawn_cells import swap  # noqa: E402

LIBRARY = """* cells of a run
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt steer A B
R1 A B 1
.ends steer
.subckt sky130_fd_sc_hd__nor2_1 A B VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


def write_cell(folder, name, body):
    (folder / f"{name}.spice").write_text(f".subckt {name} A VGND VNB VPB VPWR Y\n{body}\n.ends {name}\n")


def test_every_kit_cell_is_swapped_and_others_kept(tmp_path):
    write_cell(tmp_path, "sky130_fd_sc_hd__inv_1", "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 w=0.65 l=0.15\nCw0 A Y 4.76e-17")
    write_cell(tmp_path, "sky130_fd_sc_hd__nor2_1", "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 w=0.65 l=0.15")
    text, names = swap(LIBRARY, tmp_path)
    assert sorted(names) == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nor2_1"]
    assert "Cw0 A Y 4.76e-17" in text
    assert "w=650000u" not in text
    assert ".subckt steer A B\nR1 A B 1\n.ends steer" in text


def test_missing_extraction_fails(tmp_path):
    write_cell(tmp_path, "sky130_fd_sc_hd__inv_1", "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15")
    with pytest.raises(FileNotFoundError):
        swap(LIBRARY, tmp_path)


def test_garbled_extraction_fails(tmp_path):
    write_cell(tmp_path, "sky130_fd_sc_hd__nor2_1", "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15")
    (tmp_path / "sky130_fd_sc_hd__inv_1.spice").write_text("no subcircuit here\n")
    with pytest.raises(ValueError):
        swap(LIBRARY, tmp_path)


def test_run_without_kit_cells_fails(tmp_path):
    with pytest.raises(ValueError):
        swap(".subckt steer A B\nR1 A B 1\n.ends steer\n", tmp_path)
