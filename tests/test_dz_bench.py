# ============================================================================
# test_dz_bench.py  the dz bench takes every kit cell of its blocks as drawn
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import dz_bench  # noqa: E402

NETLIST = """\
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt pfd_dz REFP DIV VDD VSS
.ends
.SUBCKT sky130_fd_sc_hd__dfrbp_2 CLK D RESET_B VGND VNB VPB VPWR Q Q_N
.ends
"""


def test_every_kit_cell_of_the_netlist_is_taken_as_drawn(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    extracted = tmp_path / "build/extracted"
    extracted.mkdir(parents=True)
    for cell in ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfrbp_2"):
        (extracted / f"{cell}.spice").write_text("* extracted\n")
    monkeypatch.chdir(tmp_path)
    files = dz_bench.drawn_cells(netlist)
    assert [path.name for path in files] == ["sky130_fd_sc_hd__dfrbp_2.spice", "sky130_fd_sc_hd__inv_1.spice"]


def test_a_missing_extraction_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    (tmp_path / "build/extracted").mkdir(parents=True)
    (tmp_path / "build/extracted/sky130_fd_sc_hd__inv_1.spice").write_text("* extracted\n")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(dz_bench.BenchError, match="dfrbp_2"):
        dz_bench.drawn_cells(netlist)


def test_a_netlist_without_kit_cells_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pfd_dz REFP DIV VDD VSS\n.ends\n")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(dz_bench.BenchError, match="no kit cell"):
        dz_bench.drawn_cells(netlist)
