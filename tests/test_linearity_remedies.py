import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "studies"))

import linearity_remedies as remedies  # noqa: E402
from sial_integrator import benches, calibration, first_cut, runner, schematic, sizes, variants  # noqa: E402

LENGTHS = {"nfet": 2.8, "pfet": 4.31}
LOW, HIGH = remedies.LATCH_WINDOW
CASES = Path(__file__).parent / "cases"


def cell_texts(table, cut):
    return {**{name: schematic.inverter(name, table) for name in ("gm_cell", "gm_net", "gm_trim")},
            "bias": schematic.bias(table), "boot_switch": schematic.boot_switch(table), "clocks": schematic.clocks(table),
            "integrator": schematic.integrator(table, cut)}


# longer channel

def test_long_channel_touches_only_network_and_trim_lengths():
    before = cell_texts(*variants.earlier())
    after = cell_texts(*variants.tables(remedies.long_channel(variants.EARLIER_CELLS), variants.EARLIER_CUT))
    changed = [name for name in before if before[name] != after[name]]
    assert changed == ["gm_net", "gm_trim"]
    for name in changed:
        old, new = before[name].splitlines(), after[name].splitlines()
        assert len(old) == len(new)
        for line, edited in zip(old, new):
            if line != edited:
                assert re.fullmatch(r"XM[NP]\d+ .* L=0\.15 W=\S+", line)
                assert edited == line.replace("L=0.15 ", "L=0.3 ")


def test_long_channel_of_the_network_alone():
    before = cell_texts(*variants.earlier())
    after = cell_texts(*variants.tables(remedies.long_channel(variants.EARLIER_CELLS, names=("gm_net",)), variants.EARLIER_CUT))
    assert [name for name in before if before[name] != after[name]] == ["gm_net"]
    assert after["gm_net"] == before["gm_net"].replace("L=0.15 ", "L=0.3 ")


def test_long_channel_without_network_fails():
    with pytest.raises(variants.VariantError, match="no gm_net"):
        remedies.long_channel({"gm_trim": {"nfet": {}, "pfet": {}}})


def test_long_channel_below_the_kit_fails():
    with pytest.raises(sizes.SizeError, match="below the kit's 0.15 um"):
        variants.tables(remedies.long_channel(variants.EARLIER_CELLS, 0.149), variants.EARLIER_CUT)


# source degeneration

def strip(text):
    """The cell without its resistors and with each source back on the rail that its resistor goes to."""
    lines = text.splitlines()
    rails = {}
    for line in lines:
        if line.startswith("XR"):
            rail, node, sub, model, length = line.split()[1:]
            assert (sub, model) == ("vss", remedies.RESISTOR_MODEL)
            assert node not in rails
            rails[node] = rail
    kept = []
    for line in lines:
        if line.startswith("XR"):
            continue
        words = line.split()
        if line.startswith("XM"):
            words[3] = rails.pop(words[3])
        kept.append(" ".join(words))
    assert not rails
    return "\n".join(kept) + "\n"


def test_every_source_has_its_own_resistor(case):
    text = case("remedies_inverter.spice")
    found = remedies.degenerated(text, LENGTHS)
    fets = [line.split() for line in found.splitlines() if line.startswith("XM")]
    resistors = [line.split() for line in found.splitlines() if line.startswith("XR")]
    assert len(fets) == len(resistors) == 4
    for fet in fets:
        ends = [resistor for resistor in resistors if resistor[2] == fet[3]]
        assert len(ends) == 1
        rail = "vss" if fet[0].startswith("XMN") else "vgm"
        assert ends[0][1] == rail
        assert fet[4] == rail
        length = LENGTHS["nfet" if fet[0].startswith("XMN") else "pfet"]
        assert ends[0][5] == f"L={length:g}"
    assert strip(found) == text


def test_lengths_follow_their_devices_either_way(case):
    text = case("remedies_inverter.spice")
    swapped = remedies.degenerated(text, {"nfet": LENGTHS["pfet"], "pfet": LENGTHS["nfet"]})
    assert [line.split()[-1] for line in swapped.splitlines() if line.startswith("XRN")] == ["L=4.31", "L=4.31"]
    assert [line.split()[-1] for line in swapped.splitlines() if line.startswith("XRP")] == ["L=2.8", "L=2.8"]


def test_cell_written_by_the_schematic_degenerates():
    table, _ = variants.earlier()
    text = schematic.inverter("gm_net", table)
    assert strip(remedies.degenerated(text, LENGTHS)) == "\n".join(" ".join(line.split()) for line in text.splitlines()) + "\n"


def test_stray_line_fails(case):
    with pytest.raises(remedies.StudyError, match="not a fet line"):
        remedies.degenerated(case("remedies_garbled_inverter.spice"), LENGTHS)


def test_missing_subckt_fails(case):
    text = case("remedies_inverter.spice").replace(".ends gm_net\n", "")
    with pytest.raises(remedies.StudyError, match="exactly one .subckt"):
        remedies.degenerated(text, LENGTHS)


def test_cell_without_pfet_fails(case):
    text = "\n".join(line for line in case("remedies_inverter.spice").splitlines() if not line.startswith("XMP"))
    with pytest.raises(remedies.StudyError, match="0 pfet"):
        remedies.degenerated(text, LENGTHS)


def test_missing_length_fails(case):
    with pytest.raises(remedies.StudyError, match="no resistor length for the pfet"):
        remedies.degenerated(case("remedies_inverter.spice"), {"nfet": 2.8})


@pytest.mark.parametrize("length, fails", [(0.49, True), (0.5, False)])
def test_resistor_below_the_kit_fails(case, length, fails):
    lengths = {"nfet": 2.8, "pfet": length}
    if fails:
        with pytest.raises(remedies.StudyError, match="below the kit's 0.5 um"):
            remedies.degenerated(case("remedies_inverter.spice"), lengths)
    else:
        assert "L=0.5" in remedies.degenerated(case("remedies_inverter.spice"), lengths)


def test_resistor_length_returns_its_resistance():
    length = remedies.resistor_length(3753)
    assert remedies.resistance(length) == pytest.approx(3753, abs=remedies.SHEET_OHMS / 0.33 * remedies.LENGTH_GRID)


def test_resistor_shorter_than_the_kit_allows_fails():
    least = remedies.resistance(remedies.RESISTOR_LEAST_LENGTH)
    assert remedies.resistor_length(least + 1) == 0.5
    with pytest.raises(remedies.StudyError, match="below the kit's"):
        remedies.resistor_length(least - 10)


# one-finger X1

def test_x1_on_the_network_cell_changes_only_x1():
    table, cut = variants.earlier()
    text = schematic.integrator(table, cut)
    found = remedies.x1_of(text, "gm_net", 4)
    changed = [(old, new) for old, new in zip(text.splitlines(), found.splitlines()) if old != new]
    assert len(changed) == 8
    assert all(old.startswith("X1") and new == old.replace(" gm_cell", " gm_net") for old, new in changed)
    assert len(found.splitlines()) == len(text.splitlines())


def test_x1_count_that_differs_fails():
    table, cut = variants.earlier()
    with pytest.raises(remedies.StudyError, match="8 X1 instances of gm_cell, not 6"):
        remedies.x1_of(schematic.integrator(table, cut), "gm_net", 3)


def test_half_trim_halves_only_the_trim_widths():
    cells = remedies.half_trim(variants.EARLIER_CELLS)
    assert cells["gm_trim"] == {"nfet": {"finger_width": 0.55, "fingers": 1, "length": 0.15},
                                "pfet": {"finger_width": 1.1, "fingers": 1, "length": 0.15}}
    assert {name: entry for name, entry in cells.items() if name != "gm_trim"} == \
        {name: entry for name, entry in variants.EARLIER_CELLS.items() if name != "gm_trim"}


@pytest.mark.parametrize("cells", [{"gm_net": {}}, {"gm_trim": {"nfet": {"finger_width": 1.1}, "pfet": {}}}])
def test_half_trim_without_widths_fails(cells):
    with pytest.raises(remedies.StudyError, match="no gm_trim finger widths"):
        remedies.half_trim(cells)


def test_narrower_core_puts_x1_and_the_network_on_one_finger():
    variant = remedies.narrower(9.5)
    assert variant.table["gm_net"]["nfet"]["fingers"] == variant.table["gm_net"]["pfet"]["fingers"] == 1
    assert variant.table["gm_trim"]["nfet"]["finger_width"] == 0.55
    assert variant.size.mim_side == 9.5
    lines = variant.integrator.splitlines()
    assert sum(line.startswith("X1") and line.endswith(" gm_net") for line in lines) == 8
    assert not any(line.endswith(" gm_cell") and not line.startswith("*") for line in lines)


# bench edits

def ac_text():
    table, cut = variants.earlier()
    return benches.text("integrator_ac", size=sizes.integrator(table, cut))


def test_meters_go_in_the_ports_and_print_after_the_op():
    text = ac_text()
    found = remedies.metered(text)
    lines = found.splitlines()
    instance = next(line for line in lines if line.startswith("xi "))
    assert instance.endswith(" ioffset vgm_core vdd_core 0 integrator")
    assert "vrail vgm vgm_core dc 0" in lines and "vsupply vdd vdd_core dc 0" in lines
    assert lines[lines.index("op") + 1].startswith("* rail current")
    assert f"print {' '.join(remedies.METERS)}" in lines
    added = {"vrail vgm vgm_core dc 0", "vsupply vdd vdd_core dc 0", "* 0 V meters of the integrator's rail and supply"}
    rest = [line for line in lines if line not in added and line != instance and not line.startswith("let ")
            and not line.startswith("* rail current") and line != f"print {' '.join(remedies.METERS)}"]
    assert rest == [line for line in text.splitlines() if not line.startswith("xi ") and not line.startswith("let ")]


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("\nop\n", "\n"),
    lambda text: text.replace("\nop\n", "\nop\nop\n"),
    lambda text: text.replace(" ioffset vgm vdd 0 integrator", " ioffset vgm vddx 0 integrator"),
])
def test_deck_without_its_anchors_fails(edit):
    with pytest.raises(remedies.StudyError, match="one integrator instance"):
        remedies.metered(edit(ac_text()))


def test_screen_prints_every_code():
    found = remedies.screened(ac_text(), 5)
    assert [int(code) for code in re.findall(r"^print gout_code(\d+)_us$", found, re.M)] == list(range(32))
    block = found[found.index("let gout_code5_us") - 400:found.index("let gout_code5_us")]
    assert re.findall(r"alter vtrim(\d) dc = (\S+)", block)[-5:] == [("0", "hi"), ("1", "0"), ("2", "hi"), ("3", "0"), ("4", "0")]
    assert found.rstrip().endswith(".endc\n.end")


def test_screen_without_endc_fails():
    with pytest.raises(remedies.StudyError, match="one .endc"):
        remedies.screened(ac_text().replace(".endc", ""), 5)


# readers

LOG = "ugf_mhz = 7.239239e+02\ngout_us = 7.78e+01\nugf_mhz = 6.805102e+02\n"


def test_both_ugfs_in_order():
    assert remedies.ugfs(LOG) == (723.9239, 680.5102)


@pytest.mark.parametrize("text, message", [
    ("ugf_mhz = 7.239239e+02\n", "1 times"),
    (LOG + "ugf_mhz = 1.0\n", "3 times"),
    ("", "0 times"),
    (LOG.replace("6.805102e+02", "6.8o5e+02"), "not a number"),
])
def test_ugfs_missing_or_garbled_fail(text, message):
    with pytest.raises(remedies.StudyError, match=message):
        remedies.ugfs(text)


def test_read_back_without_a_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(remedies, "FOLDER", tmp_path)
    with pytest.raises(remedies.StudyError, match="no log of earlier.ac.typical"):
        remedies.kept(remedies.runner.Run("earlier.ac.typical", "", ("ugf_mhz",)))


def test_read_back_of_a_log_without_its_figures_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(remedies, "FOLDER", tmp_path)
    (tmp_path / "runs" / "earlier.ac.typical").mkdir(parents=True)
    (tmp_path / "runs" / "earlier.ac.typical" / "ngspice.log").write_text("gout_us = 1.0\n")
    with pytest.raises(remedies.runner.RunError, match="no value of ugf_mhz"):
        remedies.kept(remedies.runner.Run("earlier.ac.typical", "", ("ugf_mhz",)))


def test_read_back_without_a_record_of_the_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(remedies, "FOLDER", tmp_path)
    with pytest.raises(remedies.StudyError, match="no record"):
        remedies.stamp("longer", {"built"}, "commit 0000000")
    assert remedies.stamp("built", {"built"}, "commit 0000000") == "commit 0000000"
    assert remedies.stamp("built", set(), "commit 1111111") == "commit 0000000"


# picks

def gouts(first, top=32, step=10.0):
    """Output conductances that fall through zero at code first."""
    return [step * (first - code) - 1 if code >= first else step * (first - code) for code in range(top)]


@pytest.mark.parametrize("values, first", [([5.0, 1.0, 0.0, -1.0], 2), ([5.0, 1.0, -0.1], 2), ([5.0, 1.0], 2), ([0.0, 1.0], 0)])
def test_first_code_not_positive(values, first):
    assert remedies.first_negative(values) == first


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_choice_takes_the_count_furthest_inside(order):
    screens = {1: {"typical": gouts(26), "slow_cold": gouts(24)}, 2: {"typical": gouts(16), "slow_cold": gouts(10)}}
    assert remedies.cross_choice({count: screens[count] for count in order}) == 2


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_equal_margins_take_the_fewer_units(order):
    screens = {1: {"typical": gouts(LOW + 6)}, 2: {"typical": gouts(HIGH - 6)}}
    assert remedies.cross_choice({count: screens[count] for count in order}) == 1


def test_window_keeps_two_codes_after_the_mismatch_steps():
    assert remedies.LATCH_WINDOW == (5, 28)


@pytest.mark.parametrize("first, taken", [(LOW - 1, False), (LOW, True), (HIGH, True), (HIGH + 1, False)])
def test_latch_just_past_the_window_is_refused(first, taken):
    screens = {1: {"typical": gouts(first), "slow_cold": gouts(16)}, 3: {"typical": gouts(0), "slow_cold": gouts(8)}}
    if taken:
        assert remedies.cross_choice(screens) == 1
    else:
        with pytest.raises(remedies.StudyError, match="no cross-coupled count"):
            remedies.cross_choice(screens)


def test_latched_at_code_zero_is_refused():
    screens = {1: {"typical": gouts(0)}, 2: {"typical": gouts(12)}}
    assert remedies.cross_choice(screens) == 2


def test_no_count_that_fits_fails():
    with pytest.raises(remedies.StudyError, match="no cross-coupled count"):
        remedies.cross_choice({1: {"typical": gouts(2)}, 2: {"typical": gouts(0)}, 3: {"typical": [1.0] * 32}})


def test_count_without_screens_fails():
    with pytest.raises(remedies.StudyError, match="no screen of 2"):
        remedies.cross_choice({1: {"typical": gouts(12)}, 2: {}})


@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1)])
def test_fallback_takes_the_count_inside_at_most_corners(order):
    screens = {1: {"typical": gouts(32), "slow_cold": gouts(32), "slow_hot": gouts(24)},
               2: {"typical": gouts(32), "slow_cold": gouts(LOW), "slow_hot": gouts(HIGH)},
               3: {"typical": gouts(20), "slow_cold": gouts(1), "slow_hot": gouts(0)}}
    assert remedies.cross_fallback({count: screens[count] for count in order}) == 2


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_fallback_breaks_a_tie_by_the_margin(order):
    screens = {1: {"typical": gouts(32), "slow_cold": gouts(LOW + 1)}, 2: {"typical": gouts(0), "slow_cold": gouts(LOW + 4)}}
    assert remedies.cross_fallback({count: screens[count] for count in order}) == 2


def test_fallback_without_screens_fails():
    with pytest.raises(remedies.StudyError, match="no screen of 3"):
        remedies.cross_fallback({1: {"typical": gouts(12)}, 3: {}})
    with pytest.raises(remedies.StudyError, match="no screens"):
        remedies.cross_fallback({})


def test_choice_says_when_it_falls_back():
    assert remedies.choice({1: {"typical": gouts(12)}, 2: {"typical": gouts(0)}}) == (1, True)
    assert remedies.choice({1: {"typical": gouts(32)}, 2: {"typical": gouts(0)}}) == (1, False)


@pytest.mark.parametrize("order", [("typical", "slow_cold", "fast_cold"), ("fast_cold", "slow_cold", "typical")])
def test_least_passes_over_a_corner_that_is_not_calibrated(order):
    rows = {"typical": {"held_ratio": 0.69}, "slow_cold": {"held_ratio": 0.54}, "fast_cold": {"failure": "latched at code 0"}}
    assert remedies.least({corner: rows[corner] for corner in order}, "held_ratio") == ("slow_cold", 0.54)


def test_least_of_no_calibrated_corner_is_none():
    assert remedies.least({"typical": {"failure": "latched at code 0"}}, "held_ratio") is None


@pytest.mark.parametrize("order", [("typical", "slow_cold"), ("slow_cold", "typical")])
def test_least_either_way(order):
    rows = {"typical": {"held_ratio": 0.69}, "slow_cold": {"held_ratio": 0.54}}
    assert remedies.least({corner: rows[corner] for corner in order}, "held_ratio") == ("slow_cold", 0.54)


def test_least_of_a_missing_figure_fails():
    with pytest.raises(remedies.StudyError, match="slow_cold has no held_ratio"):
        remedies.least({"typical": {"held_ratio": 0.69}, "slow_cold": {}}, "held_ratio")


def test_least_of_nothing_fails():
    with pytest.raises(remedies.StudyError, match="no rows"):
        remedies.least({}, "held_ratio")


# MIM estimate

def ugf(gm1, devices, mim):
    return gm1 / (6.283185307179586 * (devices + mim))


@pytest.mark.parametrize("flip", [False, True])
def test_mim_estimate_recovers_the_node(flip):
    gm1, devices = 4.2e-3, 300e-15
    points = [(280e-15, ugf(gm1, devices, 280e-15)), (420e-15, ugf(gm1, devices, 420e-15))]
    need, found_gm1, found_devices = remedies.mim_need(points[::-1] if flip else points)
    assert found_gm1 == pytest.approx(gm1)
    assert found_devices == pytest.approx(devices)
    assert ugf(gm1, devices, need) == pytest.approx(first_cut.UGF_FAST)


def test_mim_estimate_of_one_mim_fails():
    with pytest.raises(remedies.StudyError, match="two different MIMs"):
        remedies.mim_need([(280e-15, 1e9), (280e-15, 0.9e9)])


def test_mim_estimate_whose_ugf_rises_with_the_mim_fails():
    with pytest.raises(remedies.StudyError, match="not a node that grows"):
        remedies.mim_need([(280e-15, 0.9e9), (420e-15, 1e9)])


def test_unknown_core_is_refused():
    with pytest.raises(SystemExit):
        remedies.arguments(["--only", "nokit"])


# calibration and corner rows

def codes(first):
    return calibration.Codes(max(first - 2, 0), first, 0, 0)


@pytest.mark.parametrize("first, reason", [(0, "latched at code 0"), (1, None), (2, None), (31, None),
                                           (32, "no code up to 31 latches")])
def test_calibration_at_the_ends_of_the_trim(first, reason):
    assert remedies.uncalibrated(codes(first), 40.0) == reason


@pytest.mark.parametrize("gout, reason", [(0.0, "gout 0.0 uS at code 13"), (-3.0, "gout -3.0 uS at code 13"), (0.01, None)])
def test_calibration_with_gout_just_past_zero(gout, reason):
    assert remedies.uncalibrated(codes(15), gout) == reason


def logged(tmp_path, monkeypatch, name, case, expect):
    monkeypatch.setattr(remedies, "FOLDER", tmp_path)
    folder = tmp_path / "runs" / name
    folder.mkdir(parents=True)
    (folder / "ngspice.log").write_text((CASES / case).read_text())
    return remedies.kept(runner.Run(name, "", expect))


def pair(tmp_path, monkeypatch, ac="remedies_ac_log.txt", hold="remedies_hold_log.txt"):
    return (logged(tmp_path, monkeypatch, "earlier.ac.typical", ac, remedies.AC_FIGURES),
            logged(tmp_path, monkeypatch, "earlier.hold.typical", hold, remedies.HOLD_FIGURES))


def test_corner_row_from_the_logs(tmp_path, monkeypatch):
    row = remedies.corner_row(*pair(tmp_path, monkeypatch))
    assert row["held_ratio"] == pytest.approx(0.6857207)
    assert (row["ugf_0ff_mhz"], row["ugf_50ff_mhz"]) == (723.9229, 680.5105)
    assert row["dc_gain_db"] == pytest.approx(33.2343)
    assert row["codes"] == row["hold_codes"] == calibration.Codes(13, 15, 1, 0)
    assert row["integrator_ma"] == pytest.approx(0.4758257 + 0.075426)
    assert "failure" not in row


def test_garbled_log_fails(tmp_path, monkeypatch):
    with pytest.raises(runner.RunError, match="gout_us = 7.782794e\\+0l is not a number"):
        pair(tmp_path, monkeypatch, ac="remedies_ac_garbled_log.txt")


def test_log_without_its_second_ugf_fails(tmp_path, monkeypatch):
    ac, hold = pair(tmp_path, monkeypatch)
    text = ac.log.read_text()
    ac.log.write_text(text.replace("ugf_mhz = 6.805105e+02\n", ""))
    with pytest.raises(remedies.StudyError, match="1 times"):
        remedies.corner_row(ac, hold)


def test_hold_log_without_held_ratio_fails_its_run(tmp_path, monkeypatch):
    monkeypatch.setattr(remedies, "FOLDER", tmp_path)
    folder = tmp_path / "runs" / "earlier.hold.typical"
    folder.mkdir(parents=True)
    (folder / "ngspice.log").write_text((CASES / "remedies_hold_log.txt").read_text().replace("held_ratio = ", "held_rate = "))
    run = runner.Run("earlier.hold.typical", "", remedies.HOLD_FIGURES)
    results = remedies.Batch(set())([("earlier", run)])
    assert "no value of held_ratio" in results[run.name].error
    ac = logged(tmp_path, monkeypatch, "earlier.ac.typical", "remedies_ac_log.txt", remedies.AC_FIGURES)
    row = remedies.corner_row(ac, results[run.name])
    assert row["run_failed"] and row["failure"].startswith("integrator_hold failed")
    assert "held_ratio" not in row


@pytest.mark.parametrize("bench, replace, reason", [
    ("ac", ("first_latched = 1.500000e+01", "first_latched = 3.200000e+01"), "integrator_ac: no code up to 31 latches"),
    ("hold", ("first_latched = 1.500000e+01", "first_latched = 0.000000e+00"), "integrator_hold: latched at code 0"),
    ("ac", ("gout_us = 7.782794e+01", "gout_us = -1.000000e+00"), "integrator_ac: gout -1.0 uS at code 13"),
])
def test_corner_that_is_not_calibrated_has_no_figures(tmp_path, monkeypatch, bench, replace, reason):
    ac, hold = pair(tmp_path, monkeypatch)
    result = ac if bench == "ac" else hold
    result.values = runner.read_log(result.log.read_text().replace(*replace), remedies.AC_FIGURES if bench == "ac" else
                                    remedies.HOLD_FIGURES)
    if "first_latched" in replace[0]:
        result.values["trim_code"] = max(result.values["first_latched"] - 2, 0)
    row = remedies.corner_row(ac, hold)
    assert row["failure"] == f"not calibrated, {reason}"
    assert not {"held_ratio", "ugf_0ff_mhz", "dc_gain_db", "integrator_ma"} & set(row)


def test_codes_that_disagree_fail(tmp_path, monkeypatch):
    ac, hold = pair(tmp_path, monkeypatch)
    ac.values["trim_code"] = 12.0
    with pytest.raises(calibration.CalibrationError, match="not two codes below"):
        remedies.corner_row(ac, hold)


# supply

SUPPLY = {"core_rail_ma": 0.5, "integrator_vdd_ma": 0.1, "supply_ma": 0.75, "ugf_0ff_mhz": 900.0, "ugf_50ff_mhz": 720.0}


def test_supply_with_and_without_the_bias():
    found = remedies.supplies(SUPPLY, 1.8)
    assert found["integrator_ma"] == pytest.approx(0.6)
    assert found["bias_ma"] == pytest.approx(0.15)
    assert found["power_mw"] == pytest.approx(1.08)
    assert found["whole_power_mw"] == pytest.approx(1.35)
    assert found["ugf_0ff_per_mw"] == pytest.approx(900 / 1.08)
    assert found["ugf_50ff_per_whole_mw"] == pytest.approx(720 / 1.35)


@pytest.mark.parametrize("whole, fails", [(0.6 - 1e-6, True), (0.6, True), (0.6 + 1e-6, False)])
def test_bias_current_just_past_zero(whole, fails):
    values = {**SUPPLY, "supply_ma": whole}
    if fails:
        with pytest.raises(remedies.StudyError, match="must each be above zero"):
            remedies.supplies(values, 1.8)
    else:
        assert remedies.supplies(values, 1.8)["bias_ma"] == pytest.approx(1e-6)


def test_supply_without_a_meter_fails():
    with pytest.raises(remedies.StudyError, match="no integrator_vdd_ma"):
        remedies.supplies({name: value for name, value in SUPPLY.items() if name != "integrator_vdd_ma"}, 1.8)


# held band

def test_band_of_the_signoff_row():
    assert remedies.held_band(CASES / "remedies_band.toml") == (0.90, 1.05)


def test_band_of_the_committed_signoff_table():
    assert remedies.held_band() == (0.90, 1.05)


@pytest.mark.parametrize("path, message", [("remedies_band_garbled.toml", "is not TOML"), ("remedies_none.toml", "no sign-off table")])
def test_garbled_or_missing_band_fails(path, message):
    with pytest.raises(remedies.StudyError, match=message):
        remedies.held_band(CASES / path)


@pytest.mark.parametrize("text, message", [
    ("", "0 rows named design_held_band"),
    ('[[spec]]\nname = "design_held_band"\nmin = 0.9\n', "not a band"),
    ('[[spec]]\nname = "design_held_band"\nmin = 1.05\nmax = 0.9\n', "not a band"),
    ('[[spec]]\nname = "design_held_band"\nmin = 0.9\nmax = 1.05\n' * 2, "2 rows named"),
])
def test_band_that_is_not_one_row_fails(tmp_path, text, message):
    path = tmp_path / "signoff.toml"
    path.write_text(text)
    with pytest.raises(remedies.StudyError, match=message):
        remedies.held_band(path)


@pytest.mark.parametrize("value, found", [(0.8999, False), (0.90, True), (1.05, True), (1.0501, False)])
def test_held_ratio_just_past_the_band(value, found):
    assert remedies.inside(value, (0.90, 1.05)) is found


@pytest.mark.parametrize("order", [("typical", "slow_cold", "fast_cold"), ("fast_cold", "slow_cold", "typical")])
def test_greatest_either_way_past_a_corner_that_is_not_calibrated(order):
    rows = {"typical": {"held_ratio": 1.37}, "slow_cold": {"held_ratio": 1.27}, "fast_cold": {"failure": "latched at code 0"}}
    assert remedies.greatest({corner: rows[corner] for corner in order}, "held_ratio") == ("typical", 1.37)


def test_greatest_of_a_missing_figure_fails():
    with pytest.raises(remedies.StudyError, match="slow_cold has no held_ratio"):
        remedies.greatest({"typical": {"held_ratio": 0.69}, "slow_cold": {}}, "held_ratio")


# command line

def test_command_names_what_ran():
    assert remedies.command(remedies.REMEDIES) == ".venv/bin/python studies/linearity_remedies.py"
    assert remedies.command({"narrower", "built"}) == ".venv/bin/python studies/linearity_remedies.py --only built narrower"
    assert remedies.command(()) == ".venv/bin/python studies/linearity_remedies.py --logs"


def test_logs_and_only_together_are_refused():
    with pytest.raises(SystemExit):
        remedies.arguments(["--logs", "--only", "built"])


def test_cross_count_in_words():
    assert remedies.crossed((1, True)) == "1 cross-coupled unit a side"
    assert remedies.crossed((3, False)) == "3 cross-coupled units a side (no count fits the latch window at every corner)"
