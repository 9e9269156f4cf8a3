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
