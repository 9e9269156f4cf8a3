import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "studies"))

import hold_rail_switched as rail  # noqa: E402
from sial_integrator import schematic, sizes  # noqa: E402

HIGH = 1.8
EDGE = 15e-9


def frame(droop, held=0.2, rising=False, edge=True, stop=40e-9):
    """A held value that moves linearly by droop percent over the 20 ns after the core's drive falls at 15 ns."""
    time = np.linspace(0, stop, int(round(stop / 10e-12)) + 1)
    drive = np.interp(time, [0, EDGE, EDGE + 50e-12, 40e-9], [HIGH, HIGH, 0, 0]) if edge else np.full_like(time, HIGH)
    moved = np.clip((time - EDGE) / 20e-9, 0, 1)
    toward = 1 if rising else -1
    return time, held * (1 + toward * droop / 100 * moved), drive


def figures(time, difference, drive):
    return rail.hold(time, difference, drive, HIGH, 5e-9, 40e-9)


# droop over the window

@pytest.mark.parametrize("rising", [False, True])
@pytest.mark.parametrize("held", [0.2, -0.2])
def test_droop_just_past_the_limit_fails(rising, held):
    found = figures(*frame(2.01, held, rising))
    assert found.edge == pytest.approx(EDGE, abs=1e-15)
    assert found.droop == pytest.approx(2.01, rel=1e-6)
    assert not rail.within(found.droop)


@pytest.mark.parametrize("rising", [False, True])
@pytest.mark.parametrize("held", [0.2, -0.2])
def test_droop_just_under_the_limit_passes(rising, held):
    found = figures(*frame(1.99, held, rising))
    assert found.droop == pytest.approx(1.99, rel=1e-6)
    assert rail.within(found.droop)


def test_pedestal_counts_in_the_droop_from_the_edge():
    time, difference, drive = frame(0.0)
    difference = difference + np.where(time > EDGE + 0.1e-9, 0.003, 0.0)
    found = figures(time, difference, drive)
    assert found.pedestal == pytest.approx(0.003)
    assert found.droop == pytest.approx(1.5)
    assert found.settled_droop == pytest.approx(0.0, abs=1e-9)
    assert rail.within(found.droop) and rail.within(found.settled_droop)


def test_missing_edge_fails():
    with pytest.raises(rail.StudyError, match="no falling edge"):
        figures(*frame(1.0, edge=False))


def test_window_beyond_the_trace_fails():
    with pytest.raises(rail.StudyError, match="not to 35 ns"):
        figures(*frame(1.0, stop=30e-9))


def test_held_value_near_zero_fails():
    with pytest.raises(rail.StudyError, match="too small"):
        figures(*frame(1.0, held=0.001))


def test_undecided_droop_fails():
    with pytest.raises(rail.StudyError, match="not a figure"):
        rail.within(float("nan"))


# traces and drives

def test_reads_a_trace(tmp_path):
    path = tmp_path / "frame.txt"
    path.write_text(" time v(out_p) v(out_n)\n 0 0.6 0.6\n 1e-9 0.7 0.5\n")
    trace = rail.read_trace(path)
    assert list(trace.node("out_p") - trace.node("out_n")) == pytest.approx([0.0, 0.2])
    assert list(trace.node("0")) == [0.0, 0.0]


@pytest.mark.parametrize("text, message", [
    (" time v(out_p)\n 0 0.6\n 1e-9 0.7O\n", "not numbers"),
    (" time v(out_p)\n 0 0.6\n", "two or more points"),
    (" 0 0.6\n 1e-9 0.7\n", "header"),
])
def test_garbled_trace_fails(tmp_path, text, message):
    path = tmp_path / "frame.txt"
    path.write_text(text)
    with pytest.raises(rail.StudyError, match=message):
        rail.read_trace(path)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(rail.StudyError, match="no trace"):
        rail.read_trace(tmp_path / "frame.txt")


def test_tie_and_core_never_overlap():
    _, enable = rail.edges("enable")
    _, tie = rail.edges("tie")
    falls = [at for at, rising in enable if not rising]
    rises = [at for at, rising in tie if rising]
    assert [rise - fall for fall, rise in zip(falls, rises)] == pytest.approx([rail.EDGE + rail.DEAD] * rail.FRAMES)
    releases = [at for at, rising in tie if not rising]
    returns = [at for at, rising in enable if rising]
    gaps = [back - release for release, back in zip(releases, returns)]
    assert gaps == pytest.approx([rail.EDGE + rail.DEAD] * (rail.FRAMES - 1))


# netlist edits

def test_rail_switched_netlist():
    size = sizes.integrator()
    text = rail.rail_switched(schematic.integrator(hold=False), rail.TIED, size)
    lines = text.splitlines()
    network = 2 * (size.self_units + size.cross_units)
    assert sum(line.endswith(" vgc vsc vgm vss gm_cell_switched") for line in lines) == 2 * size.x1_units
    assert sum(line.endswith(" vgc vsc vgm vss gm_net_switched") for line in lines) == network
    assert sum(line.startswith("XMH") for line in lines) == rail.TIED.header.fingers
    assert sum(line.startswith("XD") and line.endswith("gm_cell_switched") for line in lines) == 2 * size.x1_units
    assert sum(line.startswith("XDN") and line.endswith("gm_net_switched") for line in lines) == network
    assert not any(re.search(r" vgm vss gm_(cell|net)$", line) for line in lines)
    open_footer = rail.rail_switched(schematic.integrator(hold=False), rail.OPEN_FOOTER, size)
    assert not any(line.startswith(("XMSN", "XMSP")) for line in open_footer.splitlines())


def test_netlist_that_misses_an_edit_fails():
    text = "\n".join(line for line in schematic.integrator(hold=False).splitlines() if not line.startswith("XMTH0_"))
    with pytest.raises(rail.StudyError, match="header 30 \\(not 31\\)"):
        rail.rail_switched(text, rail.TIED, sizes.integrator())
