import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sial_integrator import characterise as ch
from sial_integrator import decks, runner, schematic, sizes

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SCHEMATICS = [ROOT / "cells" / "gm_cell.spice", ROOT / "cells" / "bias.spice"]
EXTRACTED = [ROOT / "build" / "extracted" / "gm_cell.spice", ROOT / "build" / "extracted" / "bias.spice"]
OXIDE_F_PER_UM2 = 3.9 * 8.854e-12 / 4.148e-9 * 1e-12
THRESHOLD_V = 0.5


def simulate(folder, deck, expect):
    result, = runner.require(runner.run([runner.Run("run", deck, expect)], folder, workers=1))
    return result.values


def study(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "studies" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bias_op(folder, corner, netlists):
    expect = ("unit_gm_us", "vgm_v", "vtrip_v", "unit_trip_v", "supply_ua")
    return simulate(folder, decks.bench(ROOT / "benches" / "bias_op.sp", corner, netlists), expect)


def test_bench_deck_keeps_its_body():
    text = decks.bench(ROOT / "benches" / "bias_op.sp", decks.corner("typical"), SCHEMATICS)
    assert text.startswith("* bias operating point")
    assert text.count(".include") == 2 and text.rstrip().endswith(".end")
    assert [line.strip() for line in text.splitlines()].count(".end") == 1
    assert "xb vdd 0 vgm vtrip ioffset imult bias" in text


# one load on vgm for every rail source unit but the vtrip replica's

@pytest.mark.parametrize("bench", ["bias_op.sp", "bias_startup.sp"])
def test_benches_load_every_source_unit_but_the_replica(bench):
    loads = re.findall(r"^x\w+ \w+ \w+ vgm 0 gm_cell$", (ROOT / "benches" / bench).read_text(), flags=re.M)
    assert len(loads) == sizes.bias().rail_units - 1


def test_bench_deck_without_end_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* title\nv1 a 0 1\n")
    with pytest.raises(decks.DeckError, match="has no .end"):
        decks.bench(tmp_path / "deck.sp", decks.corner("typical"), [])


def test_bench_deck_without_title_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("v1 a 0 1\n.end\n")
    with pytest.raises(decks.DeckError, match="title line"):
        decks.bench(tmp_path / "deck.sp", decks.corner("typical"), [])


def test_missing_bench_deck_fails(tmp_path):
    with pytest.raises(decks.DeckError, match="no bench deck"):
        decks.bench(tmp_path / "none.sp", decks.corner("typical"), [])


# second simulation: the unit gm that bias_op measures on a loaded instance, against the characterisation deck
# of the same extracted gm_cell on an ideal rail at the voltage the bias made

def test_unit_gm_against_the_characterisation(tmp_path):
    corner = decks.corner("typical")
    values = bias_op(tmp_path / "bias", corner, EXTRACTED)
    net = ch.netlist("gm_cell", "extracted", ROOT)
    expect = tuple(f"point_{figure}" for figure in ch.FIGURES)
    ac = simulate(tmp_path / "ac", ch.ac_deck(net, corner, {"point": values["vgm_v"]}), expect)
    point = ch.measured(ac, "point", values["vgm_v"])
    assert values["unit_gm_us"] == pytest.approx(point.gm * 1e6, rel=0.02)
    assert values["unit_trip_v"] == pytest.approx(point.trip, abs=0.002)


# hand estimate: the rail source charges the decoupling, which holds charge only above its threshold, so
# the rise from 10 % to 90 % of vgm takes Cox A (0.9 vgm - VT) / (I_source - I_loads)

def test_rise_against_the_charge_of_the_decoupling(tmp_path):
    size = sizes.bias()
    values = simulate(tmp_path, decks.bench(CASES / "bias_charge.sp", decks.corner("typical"), SCHEMATICS),
                      ("vgm_final_v", "rise_start_s", "rise_end_s", "finger_a", "load_a"))
    decoupling = size.fets["decoupling"]
    capacitance = OXIDE_F_PER_UM2 * decoupling.finger_width * decoupling.length * decoupling.fingers
    source = values["finger_a"] * size.rail_units * size.fets["source"].fingers
    estimate = capacitance * (0.9 * values["vgm_final_v"] - THRESHOLD_V) / (source - values["load_a"])
    assert values["rise_end_s"] - values["rise_start_s"] == pytest.approx(estimate, rel=0.25)


# the decoupling alone at each corner's rail, against at least 10 pF, and against Cox A at typical

@pytest.mark.parametrize("corner_name", ["typical", "slow_hot", "slow_cold", "fast_cold", "fast_hot"])
def test_decoupling_at_least_10_pf(tmp_path, corner_name):
    corner = decks.corner(corner_name)
    rail = bias_op(tmp_path / "op", corner, SCHEMATICS)["vgm_v"]
    decoupling = sizes.bias().fets["decoupling"]
    deck = study("bias_loop").decoupling_deck(corner, rail)
    farads = simulate(tmp_path / "cap", deck, ("decoupling_pf",))["decoupling_pf"] * 1e-12
    assert farads >= 10e-12
    if corner_name == "typical":
        area = decoupling.finger_width * decoupling.length * decoupling.fingers
        assert farads == pytest.approx(OXIDE_F_PER_UM2 * area, rel=0.15)


# second simulation: the loop broken at og (studies/bias_loop.py) against a series source between pg and
# the gates of the reference's two sources and of the current copy MPN (Middlebrook's voltage injection, a
# high-impedance load there); MPN is in it because nd biases the amplifier's tail and fold, a second path from
# pg to og that the break at og opens too

def test_crossing_against_voltage_injection(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    loop = study("bias_loop")
    corner = decks.corner("typical")
    injected = re.sub(r"^(XMP[AB]\d+ r[ab]|XMPN\d+ nd) pg ", r"\1 pgl ", schematic.bias(), flags=re.M)
    injected = injected.replace(".ends bias", "vinject pgl pg dc 0 ac 1\n.ends bias")
    deck = loop.loop_deck(corner).replace(loop.broken(schematic.bias()), injected)
    deck = deck.replace("-v(xb.og) / v(xb.gate)", "-v(xb.pg) / v(xb.pgl)")
    expect = ("crossing_mhz", "margin_deg")
    broken = simulate(tmp_path / "broken", loop.loop_deck(corner), expect)
    series = simulate(tmp_path / "series", deck, expect)
    assert series["crossing_mhz"] == pytest.approx(broken["crossing_mhz"], rel=0.15)
    assert series["margin_deg"] == pytest.approx(broken["margin_deg"], abs=5)


def settle(tmp_path, points):
    """The settling measurement of bias_startup on a made-up vgm."""
    text = (ROOT / "benches" / "bias_startup.sp").read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    pwl = " ".join(f"{time} {value}" for time, value in points)
    deck = f"* settling measurement\nvgm vgm 0 pwl {pwl}\nrgm vgm 0 1k\n{control}\n.end\n"
    return simulate(tmp_path, deck, ("settle_us",))["settle_us"]


# a ramp that enters the 1 % band about the final 1.0 V at 1.54 us, from above and from below

@pytest.mark.parametrize("start", [1.05, 0.95])
def test_settling_time_of_a_known_ramp(tmp_path, start):
    assert settle(tmp_path, [(0, 0), ("0.1u", start), ("1.9u", 1.0), ("5u", 1.0)]) == pytest.approx(1.54, abs=0.005)


def test_settling_after_an_excursion_counts_the_excursion(tmp_path):
    points = [(0, 0), ("0.1u", 1.0), ("2u", 1.0), ("2.1u", 1.03), ("2.2u", 1.0), ("5u", 1.0)]
    assert settle(tmp_path, points) > 2.1


def test_settling_never_outside_the_band_fails(tmp_path):
    with pytest.raises(runner.RunError):
        settle(tmp_path, [(0, 1.0), ("5u", 1.0)])


# the planted fault of the bias: applied to a copy of the package and the committed schematic, it puts the
# symmetrical OTA with pfet diode loads back, and the copy's own writers draw that cell, as the fault's build does

BIAS_FAULT = ROOT / "tests" / "faults" / "bias_diode_loads.patch"


def test_fault_patch_puts_back_the_diode_loads(tmp_path):
    assert BIAS_FAULT.read_text().lower().startswith("deliberate test bug")
    shutil.copytree(ROOT / "sial_integrator", tmp_path / "sial_integrator")
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "bias.spice", tmp_path / "cells" / "bias.spice")
    subprocess.run(["patch", "-s", "-p1", "-i", str(BIAS_FAULT)], cwd=tmp_path, check=True)
    patched = (tmp_path / "cells" / "bias.spice").read_text()
    assert re.search(r"^XMLA1 xa xa vdd vdd sky130_fd_pr__pfet_01v8 ", patched, re.M)
    assert not re.search(r"^XM(FA|FB|FD|CA|CB|NP|SF|NS|SK)\d", patched, re.M)
    script = ("from sial_integrator import layout, schematic; "
              "print(schematic.bias(), end=''); "
              "names = {instance.name.rstrip('0123456789') for instance in layout.bias().instances}; "
              "assert 'MLA' in names and 'MFA' not in names, names")
    drawn = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True, check=True)
    assert drawn.stdout == patched
