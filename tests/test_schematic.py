import copy
import re
from pathlib import Path

import pytest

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
    assert "bias" in schematic.cells()
    for cell in schematic.cells():
        assert (ROOT / "cells" / f"{cell}.spice").read_text() == schematic.text(cell)


def bias_lines(table=None):
    return [line for line in schematic.bias(table).splitlines() if line and not line.startswith("*")]


def test_bias_ports_and_replicas():
    lines = bias_lines()
    assert lines[0] == ".subckt bias vdd vss vgm vtrip ioffset imult"
    assert lines[-1] == ".ends bias"
    replicas = [line for line in lines if line.endswith(" gm_cell")]
    wide = [f"XREFC{n} tc tc rc vss gm_cell" for n in range(1, sizes.bias().wide_units + 1)]
    assert replicas == ["XREFA ta ta ra vss gm_cell", *wide, "XTRIP vtrip vtrip vgm vss gm_cell"]


def test_bias_groups_one_instance_a_finger():
    size = sizes.bias()
    lines = bias_lines()
    count = lambda prefix: sum(1 for line in lines if re.match(rf"X{prefix}\d+ ", line))
    assert count("MPR") == size.rail_units * size.fets["source"].fingers
    assert count("MPA") == count("MPB") == count("MPD") == size.fets["source"].fingers
    assert count("MND") == count("MNF") == count("MNU") == size.fets["mirror"].fingers
    assert count("MNX") == size.fets["driver"].fingers
    assert count("REFC") == size.wide_units
    assert count("MNT") == size.fets["tail"].fingers
    assert count("MNP") == size.fets["fold_sink"].fingers
    assert count("MFA") == count("MFB") == count("MFD") == size.fets["fold"].fingers
    assert count("MCA") == count("MCB") == size.fets["cascode"].fingers
    assert count("MNM") == count("MNO") == size.fets["amplifier_mirror"].fingers
    assert count("MDC") == size.fets["decoupling"].fingers
    assert not any(re.search(r"\bm=", line, re.I) for line in lines)


def test_bias_uses_only_the_kit_devices():
    models = {next(word for word in line.split() if word.startswith(("sky130", "gm_cell"))) for line in bias_lines()[1:-1]}
    assert models == {"gm_cell", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__res_high_po_1p41"}


def test_bias_resistor_from_the_table():
    table = copy.deepcopy(sizes.load())
    table["bias"]["resistor"] = {"width": 0.69, "length": 22.5}
    assert "XR1 rb rc vss sky130_fd_pr__res_high_po_0p69 L=22.5" in bias_lines(table)


def test_bias_negative_size_fails():
    table = copy.deepcopy(sizes.load())
    table["bias"]["source"]["finger_width"] = -8.0
    with pytest.raises(sizes.SizeError, match=r"bias\.source\.pfet\.finger_width = -8.0 must be above zero"):
        schematic.bias(table)


def test_bias_garbled_size_fails():
    table = copy.deepcopy(sizes.load())
    table["bias"]["mirror"]["fingers"] = "sixteen"
    with pytest.raises(sizes.SizeError, match=r"bias\.mirror\.nfet\.fingers = 'sixteen' is not a number"):
        schematic.bias(table)


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(sizes.SizeError, match="no schematic writer for nocell"):
        schematic.write("nocell", tmp_path)
