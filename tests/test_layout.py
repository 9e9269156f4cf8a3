import re

import pytest

from sial_integrator import kit, layout, sizes


@pytest.fixture
def small(case):
    return layout.script(layout.gm_cell(sizes.load(case("sizes_small.toml"))))


def parameters(text, cell):
    block = text.split(f"load {cell} -silent")[1].split(f"save {cell}")[0]
    return dict(re.findall(r"dict set parameters (\w+) (\S+)", block)), block


def test_device_calls(small):
    nfet, block = parameters(small, "gm_cell_nfet")
    assert "sky130::sky130_fd_pr__nfet_01v8_draw $parameters" in block
    assert (nfet["w"], nfet["l"], nfet["nf"]) == ("1", "0.15", "4")
    pfet, block = parameters(small, "gm_cell_pfet")
    assert "sky130::sky130_fd_pr__pfet_01v8_draw $parameters" in block
    assert (pfet["w"], pfet["l"], pfet["nf"]) == ("2", "0.15", "6")
    assert small.count("getcell gm_cell_") == 2


def test_port_labels_on_metal(small):
    labels = dict(re.findall(r"label (\w+) FreeSans \S+ 0 0 0 c (metal\d)", small))
    assert labels == {"in": "metal1", "out": "metal2", "vgm": "metal1", "vss": "metal1"}
    assert [int(n) for n in re.findall(r"port make (\d+)", small)] == [1, 2, 3, 4]


def test_coordinates_on_grid(small):
    for number in re.findall(r"(-?[\d.]+)um", small):
        assert abs(float(number) / layout.GRID - round(float(number) / layout.GRID)) < 1e-6


def test_script_stops_magic_on_error(tmp_path):
    text = layout.write("gm_cell", tmp_path / "gm_cell.tcl").read_text()
    assert text.startswith("if {[catch {")
    assert "exit 1" in text and text.rstrip().endswith("quit -noprompt")


def test_negative_size_fails(case):
    with pytest.raises(sizes.SizeError, match="must be above zero"):
        layout.gm_cell(sizes.load(case("sizes_negative.toml")))


def test_garbled_size_fails(case):
    with pytest.raises(sizes.SizeError, match="is not a number"):
        layout.gm_cell(sizes.load(case("sizes_text.toml")))


def test_long_gate_refused():
    table = {"gm_cell": {"nfet": {"finger_width": 2.0, "fingers": 8, "length": 0.26},
                         "pfet": {"finger_width": 4.0, "fingers": 8, "length": 0.15}}}
    with pytest.raises(layout.LayoutError, match="only L below 0.26 um"):
        layout.gm_cell(table)


def test_wrong_kit_fails():
    with pytest.raises(layout.LayoutError, match="unknown kit 'nokit'"):
        layout.gm_cell(kit="nokit")
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.kit_path("nokit")


def test_missing_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        layout.build("gm_cell", tmp_path)
    assert not (tmp_path / "gm_cell.gds").exists()


def test_pdk_root_without_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not installed"):
        layout.build("gm_cell", tmp_path)


def test_magic_builds_gds(tmp_path):
    gds = layout.build("gm_cell", tmp_path)
    assert gds.stat().st_size > 1000


def drawn(path):
    return [line for line in path.read_text().splitlines() if not line.startswith("timestamp")]


def test_rebuild_ignores_an_earlier_build(tmp_path):
    layout.build("gm_cell", tmp_path)
    cell = tmp_path / "gm_cell_nfet.mag"
    first = drawn(cell)
    cell.write_text(cell.read_text().replace("<< end >>", "<< metal1 >>\nrect 0 0 100 100\n<< end >>"))
    layout.build("gm_cell", tmp_path)
    assert drawn(cell) == first
