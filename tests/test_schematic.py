from pathlib import Path

from sial_integrator import schematic, sizes

ROOT = Path(__file__).parent.parent


def test_gm_cell_devices(case):
    text = schematic.gm_cell(sizes.load(case("sizes_small.toml")))
    assert ".subckt gm_cell in out vgm vss" in text
    assert "XMN out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=4" in text
    assert "XMP out in vgm vgm sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=6" in text


def test_pfet_body_on_own_rail():
    line = next(line for line in schematic.gm_cell().splitlines() if line.startswith("XMP"))
    assert line.split()[3:5] == ["vgm", "vgm"]
    assert "vdd" not in schematic.gm_cell()


def test_committed_schematic_is_current():
    assert (ROOT / "cells" / "gm_cell.spice").read_text() == schematic.gm_cell()
