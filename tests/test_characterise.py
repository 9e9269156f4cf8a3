import math
from pathlib import Path

import pytest

from sial_integrator import characterise as ch
from sial_integrator import decks, equations, runner, sizes, studies

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"


def sweep(net, corner, folder):
    result, = runner.require(runner.run([runner.Run("sweep", ch.sweep_deck(net, corner), ("points",), ("sweep.data",))], folder, workers=1))
    return ch.read_sweep(result.folder / "sweep.data")


def small_signal(net, corner, rail, folder):
    expect = tuple(f"point_{figure}" for figure in ch.FIGURES)
    result, = runner.require(runner.run([runner.Run("ac", ch.ac_deck(net, corner, {"point": rail}), expect)], folder, workers=1))
    return ch.measured(result.values, "point", rail)


def study_row(block, process, temp):
    blocks = studies.read_sweep((FIXTURES / "inverter_sweep.txt").read_text())
    return next(row for row in blocks[block].rows if row.process == process and row.temp == temp)


# second simulation: the study's one-finger 10/20 um inverter through the deck, the runner and the analysis,
# read at the study's own rail (it picks the first 10 mV step at or past the target, or vdd less 50 mV)

@pytest.mark.parametrize("corner_name, process, temp", [("typical", "tt", 27), ("slow_cold", "ss", -40)])
def test_one_finger_inverter_against_the_study(tmp_path, corner_name, process, temp):
    expected = study_row(0, process, temp)
    net = ch.netlist("inverter_10_20", "schematic", path=CASES / "inverter_10_20_one_finger.spice")
    rail, columns = sweep(net, decks.corner(corner_name), tmp_path)
    point = ch.at(rail, columns, expected.rail)
    assert point.gm * 1e6 == pytest.approx(expected.gm_us, abs=0.6)
    assert point.current * 1e6 == pytest.approx(expected.current_ua, abs=0.06)
    assert point.gm_gds == pytest.approx(expected.gm_gds, abs=0.06)
    assert point.trip == pytest.approx(expected.trip, abs=0.0006)
    assert point.ft / 1e9 == pytest.approx(expected.ft_ghz, abs=0.006)


# the drawn 10/20 um cell has 2 um nfet and 4 um pfet fingers, which fall in other model bins than the
# study's single 10 um and 20 um devices: about 12 % less gm at the study's rail, and a little more less
# at ss -40 C, where the kit's corner threshold shift grows as the finger narrows

@pytest.mark.parametrize("corner_name, process, temp", [("typical", "tt", 27), ("slow_cold", "ss", -40)])
def test_drawn_cell_against_the_study(tmp_path, corner_name, process, temp):
    expected = study_row(0, process, temp)
    rail, columns = sweep(ch.netlist("gm_cell_10_20", "schematic"), decks.corner(corner_name), tmp_path)
    ratio = ch.at(rail, columns, expected.rail).gm * 1e6 / expected.gm_us
    assert 0.8 < ratio < 0.95


# the extraction adds wiring at the input and the output and leaves the DC behaviour alone;
# at tt and 1.4 V the extracted input is about 8 fF (16 %) and the output about 21 fF above the schematic's

def test_extracted_against_schematic(tmp_path):
    corner = decks.corner("typical")
    figures = {view: small_signal(ch.netlist("gm_cell", view, ROOT), corner, 1.4, tmp_path / view) for view in ("schematic", "extracted")}
    schematic, extracted = figures["schematic"], figures["extracted"]
    assert extracted.gm == pytest.approx(schematic.gm, rel=0.01)
    assert extracted.current == pytest.approx(schematic.current, rel=0.01)
    assert 1.05 < extracted.cgg / schematic.cgg < 1.5
    assert 1.5 < extracted.cout / schematic.cout < 4


# the small-signal deck against the DC sweep: the same gm at the terminals as from the devices, and an input
# capacitance above the model's device cgg by the gate overlap, which that figure leaves out

def test_small_signal_against_the_sweep(tmp_path):
    net = ch.netlist("gm_cell", "schematic", ROOT)
    corner = decks.corner("typical")
    rail, columns = sweep(net, corner, tmp_path / "sweep")
    dc = ch.at(rail, columns, 1.4)
    ac = small_signal(net, corner, 1.4, tmp_path / "ac")
    assert ac.gm == pytest.approx(dc.gm, rel=0.01)
    assert ac.gm_gds == pytest.approx(dc.gm_gds, rel=0.02)
    assert ac.trip == pytest.approx(dc.trip, abs=1e-4)
    assert 1.1 < ac.cgg / dc.cgg < 1.6


# square law at the typical corner, rail 1.74 V, from the fit of the extracted sweep over 1.64 to 1.84 V:
#   beta_n = 20.01 mA/V2, V_TN = 0.6229 V, beta_p = 11.62 mA/V2, |V_TP| = 0.6780 V
#   gm = sqrt(20.01e-3 * 11.62e-3) * (1.74 - 0.6229 - 0.6780) = 15.249e-3 * 0.4391 = 6.696 mS
# the devices' gm there is about 6.36 mS

def test_square_law_against_simulation(tmp_path):
    hand = math.sqrt(20.01e-3 * 11.62e-3) * (1.74 - 0.6229 - 0.6780)
    assert equations.inverter(20.01e-3, 11.62e-3, 0.6229, 0.6780, 1.74).gm == pytest.approx(hand, rel=1e-6)
    rail, columns = sweep(ch.netlist("gm_cell", "extracted", ROOT), decks.corner("typical"), tmp_path)
    simulated = ch.at(rail, columns, 1.74).gm
    assert abs(hand / simulated - 1) < 0.15
    fitted = ch.fit(rail, columns, 1.74)
    assert (fitted.beta_n, fitted.vtn, fitted.beta_p, fitted.vtp) == pytest.approx((20.01e-3, 0.6229, 11.62e-3, 0.6780), rel=0.01)


# analysis on made-up sweeps

def write_sweep(path, rail, gm, gds=None, current=None, trip=None, cgg=None):
    n = len(rail)
    columns = [rail, gm, gds or [g / 10 for g in gm], current or [1e-6 * (k + 1) for k in range(n)],
               trip or [0.6] * n, cgg or [40e-15] * n]
    lines = ["v-sweep gm gds current trip cgg_model"] + [" ".join(f"{column[k]:.6e}" for column in columns) for k in range(n)]
    path.write_text("\n".join(lines) + "\n")
    return path


# 880 uS between 800 uS at 1.1 V and 960 uS at 1.2 V: 1.1 + 0.1 ln(1.1) / ln(1.2) = 1.15228 V

def test_target_rail_interpolates(tmp_path):
    rail, columns = ch.read_sweep(write_sweep(tmp_path / "s", [1.0, 1.1, 1.2, 1.3], [400e-6, 800e-6, 960e-6, 1200e-6]))
    assert ch.target_rail(rail, columns["gm"], 880e-6, 1.3) == pytest.approx(1.15228, abs=1e-5)


def test_target_past_the_pinned_rail_is_not_reached(tmp_path):
    rail, columns = ch.read_sweep(write_sweep(tmp_path / "s", [1.0, 1.1, 1.2, 1.3], [400e-6, 800e-6, 860e-6, 1200e-6]))
    assert ch.target_rail(rail, columns["gm"], 880e-6, 1.25) is None
    assert ch.target_rail(rail, columns["gm"], 880e-6, 1.3) is not None


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="no sweep data"):
        ch.read_sweep(tmp_path / "none")


def test_garbled_sweep_fails(tmp_path):
    path = write_sweep(tmp_path / "s", [1.0, 1.1, 1.2], [1e-4, 2e-4, 3e-4])
    path.write_text(path.read_text().replace("2.000000e-04", "2.0OOe-04"))
    with pytest.raises(ch.CharacteriseError, match="not a number"):
        ch.read_sweep(path)


def test_sweep_with_other_columns_fails(tmp_path):
    path = write_sweep(tmp_path / "s", [1.0, 1.1, 1.2], [1e-4, 2e-4, 3e-4])
    path.write_text(path.read_text().replace("trip cgg_model", "cgg_model trip"))
    with pytest.raises(ch.CharacteriseError, match="columns"):
        ch.read_sweep(path)


def test_rail_outside_the_sweep_fails(tmp_path):
    rail, columns = ch.read_sweep(write_sweep(tmp_path / "s", [1.0, 1.1, 1.2], [1e-4, 2e-4, 3e-4]))
    with pytest.raises(ch.CharacteriseError, match="outside the sweep"):
        ch.at(rail, columns, 1.21)


def test_table_round_trip():
    rows = ch.read_csv((ROOT / "doc" / "gm_cell_characterisation.csv").read_text())
    assert ch.read_csv(ch.to_csv(rows, ["note"])) == rows


def test_garbled_table_fails():
    text = (ROOT / "doc" / "gm_cell_characterisation.csv").read_text().replace(",True,", ",yes,", 1)
    with pytest.raises(ch.CharacteriseError, match="target_reached = 'yes'"):
        ch.read_csv(text)


def test_committed_table_names_its_run():
    head = (ROOT / "doc" / "gm_cell_characterisation.csv").read_text().splitlines()[:2]
    assert head[0] == "# generated by sial-integrator characterise gm_cell; do not edit"
    assert head[1].startswith("# run: commit ")


def test_netlist_devices():
    fets = sizes.gm_cell()
    for view in ("schematic", "extracted"):
        assert len(ch.netlist("gm_cell", view, ROOT).devices) == fets["nfet"].fingers + fets["pfet"].fingers


def rails_with(gm):
    square = ch.Fit(20e-3, 0.6, 12e-3, 0.65)
    return ch.Rails(1.74, None, {"pinned": gm}, square)


@pytest.mark.parametrize("share, fails", [(0.951, False), (0.949, True)])
def test_terminal_gm_just_past_the_agreement(share, fails):
    net = ch.netlist("gm_cell", "schematic", ROOT)
    values = {"pinned_trip": 0.8, "pinned_current": 3e-4, "pinned_gm": 6e-3 * share, "pinned_cin": 5e-14,
              "pinned_gds": 5e-4, "pinned_cout": 1e-14}
    if fails:
        with pytest.raises(ch.CharacteriseError, match="differ by more than 5%"):
            ch.make_row(net, decks.corner("typical"), rails_with(6e-3), values)
    else:
        assert ch.make_row(net, decks.corner("typical"), rails_with(6e-3), values).pinned_gm_us == pytest.approx(6000 * share)


def test_small_signal_run_without_a_figure_fails():
    values = {f"pinned_{figure}": 1e-3 for figure in ch.FIGURES if figure != "cout"}
    with pytest.raises(ch.CharacteriseError, match="printed no pinned_cout"):
        ch.measured(values, "pinned", 1.56)


def test_negative_capacitance_fails():
    values = {f"pinned_{figure}": 1e-3 for figure in ch.FIGURES} | {"pinned_cin": -1e-15}
    with pytest.raises(ch.CharacteriseError, match="not above zero"):
        ch.measured(values, "pinned", 1.56)


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="make extracted"):
        ch.netlist("gm_cell", "extracted", tmp_path)




# second way to the output figures: drive the output with an AC current instead of a voltage,
# so that Y = i / v(out) = gds + j w Cout

CURRENT_DRIVE = """
.include {netlist}
vrail vgm 0 1.4
xdut in out vgm 0 gm_cell
lfb out fb 1
vin in fb dc 0 ac 0
cfb fb 0 1
iout 0 out dc 0 ac 1
.control
ac lin 1 10meg 10meg
let gds_drive = real(1 / v(out))
let cout_drive = imag(1 / v(out)) / (2 * pi * 10e6)
print gds_drive cout_drive
.endc
.end
"""


def test_output_admittance_by_current_drive(tmp_path):
    net = ch.netlist("gm_cell", "extracted", ROOT)
    corner = decks.corner("typical")
    deck = "* current drive\n" + "\n".join(decks.models(corner)) + CURRENT_DRIVE.format(netlist=net.path)
    result, = runner.require(runner.run([runner.Run("drive", deck, ("gds_drive", "cout_drive"))], tmp_path / "drive", workers=1))
    voltage = small_signal(net, corner, 1.4, tmp_path / "voltage")
    assert result.values["cout_drive"] == pytest.approx(voltage.cout, rel=0.01)
    assert result.values["gds_drive"] == pytest.approx(voltage.gm / voltage.gm_gds, rel=0.01)
