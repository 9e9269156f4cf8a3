import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "studies"))

import core_parasitics as parasitics  # noqa: E402
from sial_integrator import sizes, variants  # noqa: E402

CASES = Path(__file__).parent / "cases"
FF = 1e-15
JUNCTIONS = parasitics.Junctions({"nfet": 1.0 * FF, "pfet": 0.5 * FF}, {"nfet": 0.1 * FF, "pfet": 0.2 * FF})
UNIT = dict(zip(parasitics.PAIRS, (1 * FF, 2 * FF, 3 * FF, 4 * FF, 5 * FF, 6 * FF)))
FIGURES = {"gm_cell": UNIT, "gm_net": parasitics.scaled(UNIT, 0.5), "gm_trim": parasitics.scaled(UNIT, 0.1)}
ONE_FINGER = {"gm_net": {"nfet": {"finger_width": 3.2, "fingers": 1}, "pfet": {"finger_width": 6.4, "fingers": 1}},
              "gm_trim": {"nfet": {"finger_width": 0.42, "fingers": 1}, "pfet": {"finger_width": 0.84, "fingers": 1}}}


def cell(name):
    return parasitics.read(CASES / name, "gm_cell")


def femto(figures):
    return {key: round(value / FF, 9) for key, value in figures.items()}


# netlist reading

def test_numbers_take_spice_suffixes():
    assert parasitics.value("1.5f", "here") == pytest.approx(1.5e-15)
    assert parasitics.value("2meg", "here") == pytest.approx(2e6)
    assert parasitics.value("3e-15", "here") == pytest.approx(3e-15)


def test_number_with_a_stray_suffix_fails():
    with pytest.raises(parasitics.ParasiticsError, match="not a number"):
        parasitics.value("1x", "here")


def test_extracted_case_reads_with_continuation_and_swapped_pfet():
    extracted = cell("parasitics_extracted.spice")
    assert [device.kind for device in extracted.fets] == ["nfet", "pfet"]
    assert extracted.fets[1].source_perimeter == 5.0
    assert len(extracted.capacitors) == 7


def test_missing_netlist_fails():
    with pytest.raises(parasitics.ParasiticsError, match="no netlist"):
        parasitics.read(CASES / "parasitics_absent.spice", "gm_cell")


def test_garbled_line_fails():
    with pytest.raises(parasitics.ParasiticsError, match="not a fet, capacitor or subcircuit line"):
        cell("parasitics_garbled.spice")


def test_other_subcircuit_name_fails():
    with pytest.raises(parasitics.ParasiticsError, match="not the one .subckt gm_net"):
        parasitics.read(CASES / "parasitics_drawn.spice", "gm_net")


@pytest.mark.parametrize("text, message", [
    (".subckt gm_cell in out vgm vss\nXMN1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2\n", "no whole .subckt"),
    (".subckt gm_cell in out vss vgm\nXMN1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2\n.ends\n", "has ports"),
    (".subckt gm_cell in out vgm vss\nXMN1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2\n.ends\n", "nf = 2"),
    (".subckt gm_cell in out vgm vss\nXMN1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 m=2\n.ends\n", "not read here"),
    ("+ w=2\n.subckt gm_cell in out vgm vss\n.ends\n", "continues nothing"),
    ("C0 in out 1f\n.subckt gm_cell in out vgm vss\n.ends\n", "outside"),
    (".subckt gm_cell in out vgm vss\nC0 in out 1f\n.ends\n", "no fets"),
])
def test_malformed_cell_fails(text, message):
    with pytest.raises(parasitics.ParasiticsError, match=message):
        parasitics.cell(text, "gm_cell")


def test_drawn_and_extracted_unit_of_the_tree_have_the_same_fets():
    extracted = parasitics.read(parasitics.EXTRACTED, "gm_cell")
    drawn = parasitics.read(parasitics.DRAWN, "gm_cell")
    figures = parasitics.added(extracted, drawn, JUNCTIONS)
    assert all(value > 0 for value in parasitics.port_totals(figures).values())


# port sums

def test_port_sums_of_hand_made_cell():
    figures = parasitics.added(cell("parasitics_extracted.spice"), cell("parasitics_drawn.spice"), JUNCTIONS)
    # nfet drain: 1 um2 and 1 um of sidewall on out to vss; pfet source: 3 um2 and 1 um on out to vgm
    assert femto(figures) == {("in", "out"): 1.0, ("in", "vgm"): 2.0, ("in", "vss"): 3.0, ("out", "vgm"): 5.7,
                              ("out", "vss"): 6.1, ("vgm", "vss"): 6.0}
    assert femto(parasitics.port_totals(figures)) == {"in": 5.0, "out": 11.8, "in-out": 1.0}


def test_drawn_geometry_is_taken_off():
    drawn = parasitics.cell((CASES / "parasitics_drawn.spice").read_text().replace("W=2\n", "W=2 ad=1 pd=2\n"), "gm_cell")
    figures = parasitics.added(cell("parasitics_extracted.spice"), drawn, JUNCTIONS)
    assert femto(figures)["out", "vss"] == pytest.approx(5.1)


def test_port_without_capacitance_fails():
    with pytest.raises(parasitics.ParasiticsError, match="no capacitance on port in"):
        parasitics.added(cell("parasitics_bare_input.spice"), cell("parasitics_drawn.spice"), JUNCTIONS)


def test_other_fets_fail():
    with pytest.raises(parasitics.ParasiticsError, match="does not have the drawn cell's fets"):
        parasitics.added(cell("parasitics_wider.spice"), cell("parasitics_drawn.spice"), JUNCTIONS)


def test_width_ratios_of_the_scaled_cells():
    table, _ = variants.tables(ONE_FINGER)
    assert parasitics.width_ratio(table, "gm_net") == pytest.approx(0.2)
    assert parasitics.width_ratio(table, "gm_trim") == pytest.approx(0.02625)


def test_unequal_width_ratios_fail():
    table, _ = variants.tables(variants.merged(ONE_FINGER, {"gm_net": {"pfet": {"finger_width": 8.0}}}))
    with pytest.raises(parasitics.ParasiticsError, match="scales the unit's nfet by 0.2000 and its pfet by 0.2500"):
        parasitics.width_ratio(table, "gm_net")


# units on the nodes

def test_node_sums_of_hand_made_core():
    nodes = parasitics.node_sums((CASES / "parasitics_integrator.spice").read_text(), FIGURES)
    assert nodes.pins["core_p", "gm_cell", "out"] == 1
    assert nodes.pins["core_p", "gm_net", "in"] == 2
    assert nodes.pins["core_p", "gm_net", "out"] == 2
    assert nodes.pins["core_p", "gm_trim", "out"] == 1
    assert ("core_p", "core_p") not in nodes.pairs
    assert femto(nodes.pairs)["core_n", "core_p"] == pytest.approx(1.1)
    sums = {one.node: one for one in parasitics.core_sums(nodes)}
    assert sums["core_p"].grounded / FF == pytest.approx(24.9)
    assert sums["core_p"].differential / FF == pytest.approx(27.1)
    assert sums["core_n"].grounded / FF == pytest.approx(17.5)
    assert sums["core_n"].differential / FF == pytest.approx(19.7)


@pytest.mark.parametrize("core", [("core_p", "core_n"), ("core_n", "core_p")])
def test_worst_core_node_in_either_order(core):
    nodes = parasitics.node_sums((CASES / "parasitics_integrator.spice").read_text(), FIGURES)
    assert parasitics.worst(parasitics.core_sums(nodes, core)).node == "core_p"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_differential_figure_in_either_order(order):
    # the first has more to ground, the second more across
    sums = [parasitics.NodeSum("core_p", 10 * FF, 1 * FF), parasitics.NodeSum("core_n", 9 * FF, 1.6 * FF)][::order]
    assert parasitics.worst(sums).node == "core_n"


def test_worst_of_nothing_fails():
    with pytest.raises(parasitics.ParasiticsError, match="no core nodes"):
        parasitics.worst([])


def test_garbled_core_instance_fails():
    with pytest.raises(parasitics.ParasiticsError, match="X1P1 has 3 nodes"):
        parasitics.node_sums((CASES / "parasitics_integrator_garbled.spice").read_text(), FIGURES)


def test_core_without_units_fails():
    with pytest.raises(parasitics.ParasiticsError, match="no instances"):
        parasitics.node_sums((CASES / "parasitics_integrator.spice").read_text(), {"gm_other": UNIT})


def test_capacitors_go_ahead_of_ends():
    text = parasitics.with_capacitors((CASES / "parasitics_integrator.spice").read_text(), {("core_p", "vss"): 12.5 * FF})
    lines = text.splitlines()
    assert lines[-2:] == ["CPX1 core_p vss 12.5000f", ".ends integrator"]


def test_capacitors_without_ends_fail():
    with pytest.raises(parasitics.ParasiticsError, match="exactly one .ends integrator"):
        parasitics.with_capacitors("X1P1 in_p core_p vgm vss gm_cell\n", {("core_p", "vss"): FF})


def test_capacitor_of_zero_fails():
    with pytest.raises(parasitics.ParasiticsError, match="above zero"):
        parasitics.with_capacitors((CASES / "parasitics_integrator.spice").read_text(), {("core_p", "vss"): 0.0})


def test_end_drains_of_one_finger_cells():
    table, _ = variants.tables(ONE_FINGER)
    pins = {("core_p", "gm_net", "out"): 2, ("core_p", "gm_trim", "out"): 1}
    extra, ratios = parasitics.end_drain_extra(cell("parasitics_extracted.spice"), JUNCTIONS, table, pins, "core_p")
    # a um of end diffusion: nfet 1.2 fF against 0.55 fF shared, pfet 0.75 fF against 0.425 fF
    assert extra / FF == pytest.approx(2 * (3.2 * 0.65 + 6.4 * 0.325) + 0.42 * 0.65 + 0.84 * 0.325)
    assert ratios["nfet"] == pytest.approx(1.2 / 0.55)


def test_end_drains_skip_cells_of_two_fingers():
    two = variants.merged(ONE_FINGER, {"gm_net": {"nfet": {"finger_width": 1.6, "fingers": 2},
                                                  "pfet": {"finger_width": 3.2, "fingers": 2}}})
    table, _ = variants.tables(two)
    extra, _ = parasitics.end_drain_extra(cell("parasitics_extracted.spice"), JUNCTIONS, table,
                                          {("core_p", "gm_net", "out"): 2}, "core_p")
    assert extra == 0.0


# readers of the runs

def test_ugfs_of_a_log():
    assert parasitics.ugfs((CASES / "parasitics_ac_log.txt").read_text()) == (464.5, 440.1)


@pytest.mark.parametrize("name, message", [("parasitics_ac_log_short.txt", "1 times, not twice"),
                                           ("parasitics_ac_log_garbled.txt", "is not a number"),
                                           ("parasitics_ac_log_zero.txt", "UGFs of 0 MHz and 0 MHz")])
def test_short_garbled_or_zero_log_fails(name, message):
    with pytest.raises(parasitics.ParasiticsError, match=message):
        parasitics.ugfs((CASES / name).read_text())


def test_junctions_of_printed_values():
    values = {"nfet_area_af_um2": 1110.0, "nfet_sidewall_af_um": 42.0, "pfet_area_af_um2": 555.0, "pfet_sidewall_af_um": 83.0}
    found = parasitics.junction_figures(values)
    assert found.area["pfet"] == pytest.approx(0.555e-15)
    assert found.sidewall["nfet"] == pytest.approx(0.042e-15)


@pytest.mark.parametrize("values, message", [
    ({"nfet_area_af_um2": 1110.0, "nfet_sidewall_af_um": 42.0, "pfet_area_af_um2": 555.0}, "printed no pfet_sidewall_af_um"),
    ({"nfet_area_af_um2": 1110.0, "nfet_sidewall_af_um": 42.0, "pfet_area_af_um2": -1.0, "pfet_sidewall_af_um": 83.0},
     "pfet_area_af_um2 = -1 is not above zero"),
])
def test_missing_or_negative_junction_fails(values, message):
    with pytest.raises(parasitics.ParasiticsError, match=message):
        parasitics.junction_figures(values)


def test_unit_check_takes_the_drawn_unit_off():
    values = {"extracted_in_ff": 50.0, "extracted_out_ff": 34.0, "extracted_in_from_out_ff": 6.0,
              "drawn_in_ff": 44.0, "drawn_out_ff": 14.0, "drawn_in_from_out_ff": 5.0}
    assert femto(parasitics.unit_check(values)) == {"in": 5.0, "out": 19.0, "in-out": 1.0}


def test_unit_check_without_a_figure_fails():
    with pytest.raises(parasitics.ParasiticsError, match="printed no drawn_out_ff"):
        parasitics.unit_check({"extracted_in_ff": 50.0, "extracted_out_ff": 34.0, "extracted_in_from_out_ff": 6.0,
                               "drawn_in_ff": 44.0, "drawn_in_from_out_ff": 5.0})


# estimate and limits

def test_estimate_scales_by_the_node():
    assert parasitics.estimated_ugf(440.0, 900 * FF, 50 * FF, 95 * FF) == pytest.approx(400.0)


def test_estimate_of_no_node_fails():
    with pytest.raises(parasitics.ParasiticsError, match="no estimate"):
        parasitics.estimated_ugf(440.0, 0.0, 50 * FF, 95 * FF)


def test_floor_just_either_side():
    assert parasitics.kept(parasitics.AIM_MHZ + 0.01)
    assert parasitics.kept(parasitics.AIM_MHZ)
    assert not parasitics.kept(parasitics.AIM_MHZ - 0.01)


@pytest.mark.parametrize("ratio, agreed", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_agreement_just_either_side(ratio, agreed):
    assert parasitics.agrees(400.0 * ratio, 400.0) is agreed


def test_room_to_the_floor():
    assert parasitics.room(900 * FF, 50 * FF, 100 * FF, 385.0) / FF == pytest.approx(105.0)


def test_measured_node_of_a_first_cut():
    cut = sizes.first_cut((CASES / "parasitics_sizes.toml").read_text())
    assert parasitics.measured_node(cut)["mim_ff"] == 716.3
    assert parasitics.first_cut_run((CASES / "parasitics_sizes.toml").read_text()) == "commit 0000000, 2026-01-01 00:00 UTC"


def test_measured_node_without_the_corner_fails():
    cut = sizes.first_cut((CASES / "parasitics_sizes.toml").read_text())
    with pytest.raises(parasitics.ParasiticsError, match="no usable fast_cold figures"):
        parasitics.measured_node(cut, "fast_cold")


def test_sizes_without_a_run_fail():
    with pytest.raises(parasitics.ParasiticsError, match="names no first-cut run"):
        parasitics.first_cut_run("[integrator]\n")
