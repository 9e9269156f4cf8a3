from pathlib import Path

from sial_integrator import schematic, sizes

ROOT = Path(__file__).parent.parent


def test_gm_cell_devices(case):
    text = schematic.gm_cell(sizes.load(case("sizes_small.toml")))
    assert ".subckt gm_cell in out vgm vss" in text
    assert [line for line in text.splitlines() if line.startswith("XMN")] == [
        f"XMN{n} out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1" for n in range(1, 5)]
    assert [line for line in text.splitlines() if line.startswith("XMP")] == [
        f"XMP{n} out in vgm vgm sky130_fd_pr__pfet_01v8 L=0.15 W=2" for n in range(1, 7)]


def test_pfet_body_on_own_rail():
    lines = [line for line in schematic.gm_cell().splitlines() if line.startswith("XMP")]
    assert lines and all(line.split()[3:5] == ["vgm", "vgm"] for line in lines)
    assert "vdd" not in schematic.gm_cell()


def test_committed_schematics_are_current():
    for cell in schematic.cells():
        assert (ROOT / "cells" / f"{cell}.spice").read_text() == schematic.inverter(cell)
