import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "studies"))

import hold_series as hold  # noqa: E402
from sial_integrator import schematic  # noqa: E402

EDGE = 15e-9


def frame(held, change, step=0.0):
    """Times and differential output: integration up to the edge, a step at it, then a linear change over 20 ns."""
    return ([0.0, 5e-9, EDGE, EDGE + 1e-12, EDGE + 20e-9, 40e-9],
            [0.0, 0.0, held, held + step, held + step + change, held + step + change])


# droop against the 2 % limit

@pytest.mark.parametrize("held, change, within", [
    (0.2, -0.00402, False),
    (0.2, -0.00398, True),
    (0.2, 0.00402, False),
    (0.2, 0.00398, True),
    (-0.2, 0.00402, False),
    (-0.2, 0.00398, True),
    (-0.2, -0.00402, False),
    (-0.2, -0.00398, True),
])
def test_droop_either_way(held, change, within):
    figures = hold.hold_figures(*frame(held, change), EDGE)
    assert figures.droop_percent == pytest.approx(abs(change) / abs(held) * 100, rel=1e-6)
    assert figures.within() is within


def test_pedestal_counts_in_the_droop():
    figures = hold.hold_figures(*frame(0.2, -0.001, step=-0.0032), EDGE)
    assert figures.pedestal == pytest.approx(-0.0032 - 0.001 * 0.25 / 20, abs=1e-6)
    assert figures.droop_percent == pytest.approx(2.1)
    assert not figures.within()
    assert figures.late_droop_percent == pytest.approx(0.001 * 19 / 20 / 0.2 * 100, abs=1e-3)


def test_missing_edge_fails():
    times, values = frame(0.2, -0.001)
    with pytest.raises(hold.StudyError, match="no value at 15 ns"):
        hold.hold_figures(times[:2], values[:2], EDGE)


def test_run_that_stops_before_the_end_of_hold_fails():
    times, values = frame(0.2, -0.001)
    with pytest.raises(hold.StudyError, match="no value at 35 ns"):
        hold.hold_figures([*times[:4], 30e-9], [*values[:4], values[3]], EDGE)


def test_nothing_held_fails():
    with pytest.raises(hold.StudyError, match="too small to judge"):
        hold.hold_figures(*frame(0.0, 0.0), EDGE)


# ideal integration and the vectors

def test_ideal_of_a_constant_input():
    times = [0.0, 5e-9, 15e-9, 20e-9]
    drive = [0.006, 0.006, 0.006, 0.006]
    assert hold.ideal_held(hold.integral(times, drive, 10e-9), 500e6) == pytest.approx(-2 * math.pi * 500e6 * 0.006 * 10e-9)


def test_garbled_vector_fails(tmp_path):
    path = tmp_path / "vectors.txt"
    path.write_text(" time v(out_p)\n 0.0 0.65\n 1e-12 0.6x5\n")
    with pytest.raises(hold.StudyError, match="line 3 .* 0.6x5 is not a number"):
        hold.read_vectors(path)


# the edited netlist

def test_form_moves_the_core_and_keeps_the_capacitors():
    text, devices = hold.series_integrator(schematic.integrator(hold=False), hold.Sizes())
    lines = text.splitlines()
    assert lines[0].startswith(".subckt integrator_series in_p in_n out_p out_n ") and lines[0].endswith(" ".join(hold.CLOCKS))
    assert "X1P1 in_p core_p vgm vss gm_cell" in lines
    assert any(line.startswith("XCP out_p vss ") for line in lines)
    assert any(line.startswith("XMOP1 core_p ") for line in lines)
    assert [device.name for device in devices if device.name.startswith("MS")] == ["MSP1", "MSP2", "MSN1", "MSN2"]
    assert not any(" m=" in line.lower() for line in lines)
