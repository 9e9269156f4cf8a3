import copy

import pytest

from sial_integrator import sizes


def test_committed_table_reads():
    fets = sizes.gm_cell()
    assert fets["nfet"].model == "sky130_fd_pr__nfet_01v8"
    assert fets["pfet"].model == "sky130_fd_pr__pfet_01v8"
    assert fets["nfet"].length == fets["pfet"].length == 0.15


def test_width_is_fingers_times_finger_width(case):
    fets = sizes.gm_cell(sizes.load(case("sizes_small.toml")))
    assert fets["nfet"].width == 4.0
    assert fets["pfet"].width == 12.0


def test_negative_width_fails(case):
    with pytest.raises(sizes.SizeError, match=r"gm_cell\.nfet\.finger_width = -2.0 must be above zero"):
        sizes.gm_cell(sizes.load(case("sizes_negative.toml")))


def test_garbled_table_fails(case):
    with pytest.raises(sizes.SizeError, match="not TOML"):
        sizes.load(case("sizes_garbled.toml"))


def test_text_width_fails(case):
    with pytest.raises(sizes.SizeError, match=r"finger_width = 'two' is not a number"):
        sizes.gm_cell(sizes.load(case("sizes_text.toml")))


@pytest.mark.parametrize("key, value, words", [
    ("fingers", 2.5, "not a whole number"),
    ("length", 0.149, "below the kit's 0.15 um"),
    ("finger_width", 0.41, "below the kit's 0.42 um"),
    ("fingers", 0, "must be above zero"),
    ("length", float("nan"), "must be above zero"),
])
def test_just_past_each_bound_fails(key, value, words):
    entry = {"finger_width": 2.0, "fingers": 8, "length": 0.15, key: value}
    with pytest.raises(sizes.SizeError, match=words):
        sizes.fet("gm_cell", "nfet", entry)


def test_bounds_themselves_pass():
    device = sizes.fet("gm_cell", "nfet", {"finger_width": 0.42, "fingers": 1, "length": 0.15})
    assert device.width == 0.42


def test_missing_device_fails():
    with pytest.raises(sizes.SizeError, match=r"no \[gm_cell.pfet\]"):
        sizes.gm_cell({"gm_cell": {"nfet": {"finger_width": 2.0, "fingers": 8, "length": 0.15}}})


def test_unknown_key_fails():
    with pytest.raises(sizes.SizeError, match="unknown keys multiplier"):
        sizes.fet("gm_cell", "pfet", {"finger_width": 2.0, "fingers": 8, "length": 0.15, "multiplier": 2})


def bias_table(group, key, value):
    table = copy.deepcopy(sizes.load())
    if group is None:
        table["bias"][key] = value
    else:
        table["bias"][group][key] = value
    return table


def test_committed_bias_reads():
    size = sizes.bias()
    assert size.resistor.model == "sky130_fd_pr__res_high_po_1p41"
    assert size.fets["source"].model == "sky130_fd_pr__pfet_01v8"
    assert size.fets["decoupling"].model == "sky130_fd_pr__nfet_01v8"
    assert size.wide_units >= 2 and size.rail_units >= 1


@pytest.mark.parametrize("group, key, value, words", [
    ("decoupling", "length", -5.0, r"bias\.decoupling\.nfet\.length = -5.0 must be above zero"),
    ("source", "finger_width", "eight", r"bias\.source\.pfet\.finger_width = 'eight' is not a number"),
    ("resistor", "length", -1.0, r"bias\.resistor\.length = -1.0 must be above zero"),
    ("resistor", "length", 0.49, r"below the kit's 0.5 um"),
    ("resistor", "width", 1.4, r"not one of the kit's"),
    (None, "rail_units", 0, r"bias\.rail_units = 0 must be at least 1"),
    (None, "wide_units", 1, r"bias\.wide_units = 1 must be at least 2"),
    (None, "wide_units", 2.5, r"bias\.wide_units = 2.5 is not a whole number"),
    (None, "spare", 1, r"bias has unknown keys spare"),
    ("tail", "length", 1.0, r"bias\.tail must have the finger of bias\.mirror"),
    ("driver", "finger_width", 2.0, r"bias\.driver must have the finger of bias\.mirror"),
    ("fold_sink", "length", 2.5, r"bias\.fold_sink must have the finger of bias\.mirror"),
])
def test_bias_size_past_each_bound_fails(group, key, value, words):
    with pytest.raises(sizes.SizeError, match=words):
        sizes.bias(bias_table(group, key, value))


def test_bias_bounds_themselves_pass():
    size = sizes.bias(bias_table(None, "wide_units", 2))
    assert size.wide_units == 2
    assert sizes.bias(bias_table("resistor", "length", 0.5)).resistor.length == 0.5


def test_missing_bias_group_fails():
    table = copy.deepcopy(sizes.load())
    del table["bias"]["pair"]
    with pytest.raises(sizes.SizeError, match=r"no \[bias\.pair\]"):
        sizes.bias(table)


def test_garbled_bias_table_fails():
    with pytest.raises(sizes.SizeError, match="not TOML"):
        sizes.bias(sizes.load("[bias]\nrail_units = = 13\n"))


def test_boot_switch_reads_its_section():
    size = sizes.boot_switch()
    assert size.capacitor_side > 0 and size.fets["switch"].model == "sky130_fd_pr__nfet_01v8"
    assert size.fets["charge_pfet"].model == "sky130_fd_pr__pfet_01v8"


@pytest.mark.parametrize("edit, message", [
    (lambda table: table.pop("boot_switch"), r"no \[boot_switch\]"),
    (lambda table: table["boot_switch"].update(spare=1), "boot_switch has unknown keys spare"),
    (lambda table: table["boot_switch"].pop("capacitor_side"), "capacitor_side = None is not a number"),
    (lambda table: table["boot_switch"].pop("cascode_nfet"), r"no \[boot_switch.cascode_nfet\]"),
    (lambda table: table["clocks"].update(spare=1), "clocks has unknown keys spare"),
])
def test_boot_switch_and_clocks_sections_fail_when_garbled(edit, message):
    table = copy.deepcopy(sizes.load())
    edit(table)
    read = sizes.clocks if message.startswith("clocks") else sizes.boot_switch
    with pytest.raises(sizes.SizeError, match=message):
        read(table)
