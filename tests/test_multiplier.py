import math
import re
from importlib import resources
from pathlib import Path

import pytest

from sial_integrator import benches, schematic, sizes

ROOT = Path(__file__).parent.parent
TABLE = resources.files("sial_integrator").joinpath("cells.toml").read_text()
KIT = re.compile(r"sky130_fd_pr__(nfet_01v8|pfet_01v8|res_high_po_\w+|cap_mim_m3_1)")
# magnitude bits a trim, the sign bit follows them
BITS = {"offset": 6, "rf_feed": 5, "lo_feed": 4}
SIDES = {"offset": (("well1", "well4"), ("well2", "well3")),
         "rf_feed": (("well1", "well3"), ("well2", "well4")),
         "lo_feed": (("fold_p",), ("fold_n",))}
BAND_FIGURES = {"cm_error_mv", "supply_ma", "fold_headroom_mv", "corner_headroom_mv", "bw_rf_ghz", "bw_lo_ghz",
                "bw_ghz", "conversion_rf_per_v", "conversion_lo_per_v"}


def instances():
    return [line.split() for line in schematic.multiplier().splitlines() if line.startswith("X")]


def block(section):
    start = TABLE.index(f"[{section}]\n")
    end = TABLE.find("\n[", start + 1)
    return start, len(TABLE) if end < 0 else end + 1


def changed(section, key, value):
    start, end = block(section)
    lines = re.sub(rf"^{key} = .*$", f"{key} = {value}", TABLE[start:end], count=1, flags=re.M)
    return sizes.load(TABLE[:start] + lines + TABLE[end:])


# ports

def test_ports_and_subckt_line():
    trims = [f"{name}{bit}" for name, bits in BITS.items() for bit in range(bits + 1)]
    ports = ("rf_p", "rf_n", "lo_p", "lo_n", "out_p", "out_n", "vtrip", "calibrate", *trims, "vdd", "vss")
    assert schematic.multiplier_ports(sizes.multiplier()) == ports
    assert f".subckt multiplier {' '.join(ports)}" in schematic.multiplier().splitlines()
    assert benches.multiplier_line().split()[-3:] == ["vddm", "0", "multiplier"]


# devices

@pytest.mark.parametrize("prefix, entry", [("MT", "tail"), ("MFP", "fold_source"), ("MFN", "fold_source"),
                                           ("MQ1", "quad"), ("MQ4", "quad"), ("MSP", "sink"), ("MSN", "sink")])
def test_one_instance_a_finger(prefix, entry):
    device = sizes.multiplier().fets[entry]
    found = [tokens for tokens in instances() if re.fullmatch(rf"X{prefix}\d+", tokens[0])]
    assert len(found) == device.fingers
    assert all(tokens[5:] == [device.model, f"L={device.length:g}", f"W={device.finger_width:g}"]
               for tokens in found)


def test_no_multiplier_or_finger_parameter():
    assert not re.search(r"\b(m|nf)=", schematic.multiplier(), re.I)


def test_only_kit_devices():
    for tokens in instances():
        model = [token for token in tokens if "=" not in token][-1]
        assert KIT.fullmatch(model), tokens


def test_quad_devices_in_own_wells():
    for index in range(1, 5):
        well = f"well{index}"
        quad = [tokens for tokens in instances() if re.fullmatch(rf"XMQ{index}\d+", tokens[0])]
        assert quad and all(tokens[4] == well for tokens in quad)
        bodies = [tokens for tokens in instances() if len(tokens) > 5 and tokens[4] == well]
        assert bodies == quad
        resistors = [tokens for tokens in instances() if {"vdd", well} <= set(tokens[1:3])]
        assert len(resistors) == 1 and "res_high_po" in resistors[0][4]


# trims

def test_trim_targets():
    assert schematic.TRIMS == tuple(BITS)
    assert schematic.TRIM_TARGETS == SIDES


@pytest.mark.parametrize("name", BITS)
def test_trim_units_double_a_bit(name):
    size = sizes.multiplier()
    fingers = size.fets["dac_unit"].fingers
    units = size.counts[f"{name}_units"]
    for bit in range(BITS[name]):
        for side, targets in enumerate(SIDES[name]):
            node = schematic.trim_node(name, side)
            drawn = [tokens[1] for tokens in instances() if tokens[2:4] == ["dac_gate", f"{name}{bit}_{'pm'[side]}"]]
            assert drawn == [node] * (units * 2 ** bit * fingers)


@pytest.mark.parametrize("name", schematic.WELL_TRIMS)
def test_well_trims_split_to_two_wells(name):
    for side, targets in enumerate(SIDES[name]):
        node = schematic.trim_node(name, side)
        splits = [tokens for tokens in instances() if tokens[2] == node and "res_high_po" in tokens[4]]
        assert sorted(tokens[1] for tokens in splits) == sorted(targets)
        assert len({tokens[5] for tokens in splits}) == 1


@pytest.mark.parametrize("name", BITS)
def test_bit_switches_at_vss(name):
    for bit in range(BITS[name]):
        switches = [tokens for tokens in instances() if tokens[2] == f"{name}{bit}"]
        assert switches
        assert all(tokens[1] == f"{name}{bit}_s" and tokens[3:5] == ["vss", "vss"] for tokens in switches)


# size checks

@pytest.mark.parametrize("section, key, value", [("multiplier.fold_source", "length", 0.3),
                                                 ("multiplier.sink", "finger_width", 5.0),
                                                 ("multiplier.dac_unit", "length", 1.0)])
def test_mirror_needs_finger_of_copied_device(section, key, value):
    name = section.split(".")[1]
    with pytest.raises(sizes.SizeError, match=rf"multiplier\.{name} must have the finger of "
                                              rf"multiplier\.{sizes.MULTIPLIER_MATCHED[name]}"):
        sizes.multiplier(changed(section, key, value))


def test_resistor_width_off_the_kit_fails():
    with pytest.raises(sizes.SizeError, match=r"multiplier\.load\.width = 2\.0 um is not one of the kit's"):
        sizes.multiplier(changed("multiplier.load", "width", 2.0))


@pytest.mark.parametrize("section, key, value, words", [
    ("multiplier.quad", "fingers", -4, "must be above zero"),
    ("multiplier.well", "length", -6.7, "must be above zero"),
    ("multiplier.tail", "finger_width", "'ten'", "is not a number"),
    ("multiplier", "offset_bits", 0, "must be at least 1"),
    ("multiplier.quad", "length", "0.15 um", "not TOML"),
])
def test_bad_size_fails(section, key, value, words):
    with pytest.raises(sizes.SizeError, match=words):
        sizes.multiplier(changed(section, key, value))


def test_missing_load_fails():
    start, end = block("multiplier.load")
    with pytest.raises(sizes.SizeError, match=r"needs \[multiplier\.load\]"):
        sizes.multiplier(sizes.load(TABLE[:start] + TABLE[end:]))


# committed files

def test_committed_netlist_is_current():
    assert (ROOT / "cells" / "multiplier.spice").read_text() == schematic.multiplier()


@pytest.mark.parametrize("name", benches.MULTIPLIER_BENCHES)
def test_committed_deck_is_current(name):
    assert (ROOT / "benches" / f"{name}.sp").read_text() == benches.text(name)


# benches

SEARCH = re.compile(r"alter vrfset dc = (\S+)\nalter vloset dc = (\S+)\ndc vcode(\w+) (\S+) (\S+) (\S+)\n")


def test_grid_searches_each_trim_coarse_then_fine():
    text = benches.text("multiplier_grid")
    found = [(name, float(rf), float(lo), int(start), int(stop), int(step))
             for rf, lo, name, start, stop, step in SEARCH.findall(text)]
    assert found == [("offset", 0.0, 0.0, -63, 65, 8)]
    nested = re.findall(r"^dc vcode(\w+) -(\d+) (\d+) (\d+) v(rf|lo)set -(\S+) (\S+) (\S+)$", text, re.M)
    assert nested == [("rf_feed", "31", "31", "2", "rf", "0.1", "0.1", "0.2"),
                      ("lo_feed", "15", "15", "2", "lo", "0.1", "0.1", "0.2")]
    places = [text.index(line) for line in ("dc vcoderf_feed", "dc vcodelo_feed", "dc vcodeoffset -63",
                                            "dc vcodeoffset $low $high 1", "dc vgrid 0 80 1")]
    assert places == sorted(places)
    assert "vd[32, 63] - vd[0, 31]" in text and "vd[16, 31] - vd[0, 15]" in text


def test_coarse_sweep_reaches_top_code():
    for rf, lo, name, start, stop, step in SEARCH.findall(benches.text("multiplier_grid")):
        top = 2 ** BITS[name] - 1
        assert (int(stop) - int(start)) % int(step) == 0 and top <= int(stop) < top + int(step), name


def grid_input(expression, point):
    expression = re.sub(r"v\((rf|lo)_set\)", "0", expression).replace("v(grid)", f"({point})")
    return eval(expression.replace("floor", "math.floor"), {"math": math})


def test_grid_walks_every_point_once():
    text = benches.text("multiplier_grid")
    assert "dc vgrid 0 80 1" in text
    rf = re.search(r"^brf rf 0 v = (.+)$", text, re.M).group(1)
    lo = re.search(r"^blo lo 0 v = (.+)$", text, re.M).group(1)
    seen = []
    for point in range(81):
        lo_index, column = divmod(point, 9)
        rf_index = column + (lo_index % 2) * (8 - 2 * column)
        assert grid_input(rf, point) == pytest.approx((rf_index - 4) * 0.025)
        assert grid_input(lo, point) == pytest.approx((lo_index - 4) * 0.025)
        if point:
            assert abs(grid_input(rf, point) - grid_input(rf, point - 1)) <= 0.025 + 1e-12
        seen.append((rf_index, lo_index))
    assert sorted(seen) == [(i, j) for i in range(9) for j in range(9)]
    assert grid_input(rf, 40) == 0 and grid_input(lo, 40) == 0
    loop = text[text.index("while point < 81"):text.index("\nend\n", text.index("while point < 81"))]
    assert "let rf_index = column + (lo_index % 2) * (8 - 2 * column)" in loop
    assert "echo grid $&rf_index $&lo_index $&value" in loop


def test_band_prints_its_figures():
    printed = {word for line in benches.text("multiplier_band").splitlines() if line.startswith("print ")
               for word in line.split()[1:]}
    assert BAND_FIGURES <= printed


def decoded(expression, code):
    expression = expression.replace("{vdd}", "1").replace("floor", "math.floor")
    expression = re.sub(r"v\(code\w+\)", f"({code})", expression)
    expression = re.sub(r"^(.+) \? (.+) : (.+)$", r"(\2 if \1 else \3)", expression)
    return eval(expression, {"math": math, "abs": abs})


@pytest.mark.parametrize("code", [-5, 0, 37, 63, -63])
def test_code_decode(code):
    sources = dict(re.findall(r"^boffset(\d+) offset\d+ 0 v = (.+)$", benches.text("multiplier_grid"), re.M))
    bits = [decoded(sources[str(bit)], code) for bit in range(7)]
    assert bits[:6] == [(abs(code) >> bit) & 1 for bit in range(6)]
    assert bits[6] == (1 if code < 0 else 0)


def test_code_past_top_reads_as_top():
    sources = dict(re.findall(r"^boffset(\d+) offset\d+ 0 v = (.+)$", benches.text("multiplier_grid"), re.M))
    assert [decoded(sources[str(bit)], 65) for bit in range(7)] == [1, 1, 1, 1, 1, 1, 0]


def test_unknown_bench_fails():
    with pytest.raises(benches.BenchError, match="no bench writer for multiplier_noise"):
        benches.text("multiplier_noise")


@pytest.mark.parametrize("bits, top, coarse", [(4, 15, 4), (5, 31, 8), (6, 63, 8)])
def test_trim_steps(bits, top, coarse):
    trim = benches.Trim("offset", bits, 0.0, 0.0)
    assert (trim.top, trim.coarse) == (top, coarse)
