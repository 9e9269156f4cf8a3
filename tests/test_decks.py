import pytest

from sial_integrator import decks, kit

LIMITS = """
[[corner]]
name = "typical"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.98
temp = 125
res = "low"
cap = "low"
"""


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return path


def test_corners_come_from_the_specification():
    spec = decks.corners()
    assert list(spec) == ["typical", "slow_hot", "slow_cold", "fast_cold", "fast_hot"]
    assert spec["slow_cold"] == decks.Corner("slow_cold", "ss", 1.62, -40.0, "high", "high")


def test_crossings(limits):
    found = decks.crossings(decks.corners(limits))
    assert found["ff_hot_low_supply"] == decks.Corner("ff_hot_low_supply", "ff", 1.62, 125.0, "low", "low")
    assert found["sf_cold"] == decks.Corner("sf_cold", "sf", 1.62, -40.0)
    assert found["fs_hot"] == decks.Corner("fs_hot", "fs", 1.98, 125.0)


def test_unknown_corner_fails():
    with pytest.raises(decks.DeckError, match="unknown corner 'slow_warm'"):
        decks.corner("slow_warm")


def test_garbled_corner_fails(limits):
    limits.write_text(LIMITS.replace('process = "ss"', 'process = "slow"'))
    with pytest.raises(decks.DeckError, match="process 'slow' is not one of"):
        decks.corners(limits)
    limits.write_text(LIMITS.replace("vdd = 1.8", 'vdd = "1.8 V"'))
    with pytest.raises(decks.DeckError, match="vdd = '1.8 V' is not a number"):
        decks.corners(limits)


def test_missing_specification_fails(tmp_path):
    with pytest.raises(decks.DeckError, match="no specification"):
        decks.corners(tmp_path / "none.toml")


def test_typical_loads_the_combined_section(limits):
    lines = decks.models(decks.corners(limits)["typical"])
    assert lines == [f"{'.lib'} {kit.kit_path()}/libs.tech/combined/sky130.lib.spice tt"]


def test_passive_corner_is_swapped_in(limits):
    lines = decks.models(decks.corners(limits)["slow_cold"])
    text = "\n".join(lines)
    assert "continuous/parameters_fet_ss.spice" in text
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert "rescap/res_high__cap_high.spice" in text
    assert "_nom" not in text and "typical" not in text


def test_mismatch_section(limits):
    assert decks.models(decks.corners(limits)["typical"], mismatch=True)[0].endswith(" tt_mm")


def test_render_header(limits):
    corner = decks.corners(limits)["fast_hot"]
    text = decks.render("gm_cell_sweep.j2", corner, seed=7, title="t", netlist="n.spice", cell="c",
                        devices=["@m.a[gm]"], wiring=0, rail_start=0.8, rail_stop=1.98, rail_step=0.005)
    assert text.startswith("* t at fast_hot (ff, 1.98 V, 125 C, res low, cap low)\n")
    assert ".option seed=7\n.temp 125.0\n.param vdd=1.98\n" in text
    assert text.rstrip().endswith(".end")


def test_render_with_a_missing_value_fails(limits):
    with pytest.raises(decks.DeckError, match="undefined"):
        decks.render("gm_cell_sweep.j2", decks.corners(limits)["typical"], title="t")


@pytest.mark.parametrize("seed", [0, -1, 1.5, "1", True])
def test_bad_seed_fails(limits, seed):
    with pytest.raises(decks.DeckError, match="seed"):
        decks.render("deck.j2", decks.corners(limits)["typical"], seed=seed, title="t")


def test_nokit_fails(limits):
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        decks.models(decks.corners(limits)["typical"], kit="nokit")


def test_missing_pdk_root_fails(limits, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        decks.render("deck.j2", decks.corners(limits)["typical"], title="t")
