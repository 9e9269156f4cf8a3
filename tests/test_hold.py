"""integrator_hold's measurement lines, driven by a stand-in integrator of known outputs and gate edges."""

import math
import re
from pathlib import Path

import pytest

from sial_integrator import benches, calibration, decks, runner, schematic, sizes, stress

ROOT = Path(__file__).parent.parent
CELLS = [ROOT / "cells" / f"{cell}.spice" for cell in ("gm_cell", "bias")]
STAND_IN = ROOT / "tests" / "cases" / "integrator_hold_pwl.spice"
CODES = calibration.Codes(13, 15, 0, 0)
LINEAR = benches.Linear(ugf_hz=5e8, gain_db=30.0)
VDD = 1.8
GATE_HIGH = 2.0
HELD = -0.2
PEDESTAL = 0.5e-3
FIGURES = ("droop_pct", "held_mv", "held_ratio", "mid_scale_held_mv", "clamp_recharge_share", "stress_v")
# the stand-in's clamp drive falls at 5.318 ns and rises at 15.523 ns with the default dead times (150 ps), and at
# 5.369 ns and 15.474 ns with 99 ps and 101 ps; its bootstrap comes within 1 % of vdd after 0.95 of its ramp
OPEN_NS = {"grow_over": 15.474 - 5.369, "grow_under": 15.523 - 5.318}
RECHARGE_NS = {"grow_over": 0.501 * OPEN_NS["grow_over"] / 0.95, "grow_under": 0.499 * OPEN_NS["grow_under"] / 0.95}


def stand_in(folder, name, **params):
    bench = Path(folder) / "integrator_hold.sp"
    devices = stress.fets([STAND_IN.read_text()], [benches.instance_line()], cells=("stand_fet",))
    bench.write_text(benches.text("integrator_hold", codes=CODES, linear=LINEAR, devices=devices))
    return runner.Run(name, decks.bench(bench, decks.corner("typical"), [*CELLS, STAND_IN], **params), FIGURES)


def printed(result, name):
    return [float(value) for value in re.findall(rf"^{name} = (\S+)", result.log.read_text(), re.M)]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hold")
    jobs = [stand_in(folder, "grow_over", droop=0.0201, dead2="99p", dead3="101p",
                     recharge=f"{RECHARGE_NS['grow_over']:.6f}n"),
            stand_in(folder, "grow_under", droop=0.0199, recharge=f"{RECHARGE_NS['grow_under']:.6f}n"),
            stand_in(folder, "decay_over", droop=-0.0201, dead2="101p", dead3="99p"),
            stand_in(folder, "decay_under", droop=-0.0199),
            stand_in(folder, "missing", fall=0),
            stand_in(folder, "tiny", held=-0.5e-3, pedestal=0, residue=0)]
    return {result.name: result for result in runner.run(jobs, folder / "runs", workers=2)}


@pytest.mark.parametrize("name, expected", [("grow_over", 2.01), ("grow_under", 1.99), ("decay_over", 2.01),
                                            ("decay_under", 1.99)])
def test_droop_just_past_and_under_the_limit_both_ways(runs, name, expected):
    result = runs[name]
    assert result.ok, result.error
    # the calibrated frame and the mid-scale frame, which the stand-in gives the same outputs
    assert printed(result, "droop_pct") == [pytest.approx(expected, abs=0.002)] * 2
    assert (printed(result, "droop_pct")[0] > 2.0) == (expected > 2.0)


def test_pedestal_held_value_and_late_droop(runs):
    result = runs["grow_over"]
    assert result.values["held_mv"] == pytest.approx(HELD * 1e3, abs=0.01)
    assert printed(result, "pedestal_mv") == [pytest.approx(PEDESTAL * 1e3, abs=0.005)]
    # from 1 ns after the edge (held + pedestal) to the end (held times 1.0201)
    late = abs(HELD * 1.0201 - (HELD + PEDESTAL)) / abs(HELD) * 100
    assert printed(result, "late_droop_pct") == [pytest.approx(late, abs=0.002)]
    assert printed(result, "residue_mv") == [pytest.approx(0.3, abs=0.005)]
    assert printed(result, "held_core_ratio") == [pytest.approx(0.96, abs=1e-4)]


def edge_ns():
    """The hold edge of the stand-in: its gate 2 V until 15.3 ns and falling in 100 ps, a tenth of vdd below 2 V."""
    return 15.3 + 0.1 * (0.1 * VDD / GATE_HIGH)


def test_held_value_against_hand_integrations(runs):
    result = runs["grow_over"]
    tau = 10 ** (LINEAR.gain_db / 20) / (2 * math.pi * LINEAR.ugf_hz)
    frame = benches.FRAME
    window = (frame.integrate[1] - frame.integrate[0]) * 1e-9
    amplitude = frame.leaky_target_v / (2 * math.pi * LINEAR.ugf_hz * tau * (1 - math.exp(-window / tau)))
    assert printed(result, "amplitude_mv") == [pytest.approx(amplitude * 1e3, rel=1e-4)]
    # the input window: 0 to 1 over 50 ps at 5 ns, 1 to 0 over 50 ps at 15 ns; integrated by the trapezoid rule
    # on a fine grid, with and without the leak to the edge
    edge, steps = edge_ns() * 1e-9, 200000
    area = leaky = 0.0
    for n in range(steps):
        moment = (n + 0.5) * edge / steps
        level = min(1.0, max(0.0, (moment - 5e-9) / 50e-12)) - min(1.0, max(0.0, (moment - 15e-9) / 50e-12))
        area += amplitude * level * edge / steps
        leaky += amplitude * level * math.exp(-(edge - moment) / tau) * edge / steps
    ideal, leaky_ideal = -2 * math.pi * LINEAR.ugf_hz * area, -2 * math.pi * LINEAR.ugf_hz * leaky
    assert printed(result, "held_ideal_ratio") == [pytest.approx(HELD / ideal, rel=2e-3)]
    assert result.values["held_ratio"] == pytest.approx(HELD / leaky_ideal, rel=2e-3)
    # the leaky reference of the input that the bench chose is its target, less the little of the window that the
    # edge's 50 ps ramps and the 0.3 ns from the window's end to the edge take away
    assert leaky_ideal == pytest.approx(-frame.leaky_target_v, rel=0.05)


def test_dead_times_just_under_and_over_in_both_orders(runs):
    over = printed(runs["grow_over"], "dead_time_ps")
    under = printed(runs["decay_over"], "dead_time_ps")
    assert len(over) == len(under) == 4
    assert over[1:3] == [pytest.approx(99, abs=0.5), pytest.approx(101, abs=0.5)]
    assert under[1:3] == [pytest.approx(101, abs=0.5), pytest.approx(99, abs=0.5)]
    # reset's drive falls through a fifth of vdd at 4.34 ns and the hold gate rises through it at 5.509 ns
    assert over[0] == pytest.approx(1169, abs=1)


@pytest.mark.parametrize("name", ["grow_over", "grow_under"])
def test_clamp_recharge_against_its_ramp(runs, name):
    result = runs[name]
    assert result.values["clamp_open_ns"] == pytest.approx(OPEN_NS[name], abs=1e-3)
    assert result.values["clamp_recharge_ns"] == pytest.approx(0.95 * RECHARGE_NS[name], abs=1e-3)
    share = result.values["clamp_recharge_share"]
    assert share == pytest.approx(0.501 if name == "grow_over" else 0.499, abs=2e-4)
    assert (share > 0.5) == (name == "grow_over")


def test_stress_of_the_stand_in_transistor(runs):
    # on from the clamp gate at 2.0 V over the bottom plate at 0 V, with the top plate at most 1.8 V
    result = runs["grow_under"]
    assert result.values["stress_devices"] == 1
    assert result.values["oxide_v"] == pytest.approx(2.0, abs=1e-3)
    assert result.values["channel_v"] == pytest.approx(1.8, abs=1e-3)
    assert result.values["stress_peak_v"] == pytest.approx(2.0, abs=1e-3)
    assert abs(result.values["forward_v"]) < 1e-3
    assert "oxide set by xi.xcl.xf.xm" in result.log.read_text()


def test_missing_hold_edge_voids_the_run(runs):
    assert not runs["missing"].ok and "hold_edge" in runs["missing"].error


def test_held_value_too_small_prints_no_droop(runs):
    result = runs["tiny"]
    assert not result.ok and "droop_pct" in result.error
    assert printed(result, "droop_pct") == []


def integrator_lines(**options):
    return [line for line in schematic.integrator(**options).splitlines() if line and not line.startswith("*")]


def test_hold_switches_clamp_and_clocks_are_wired():
    found = integrator_lines()
    for line in ("XHP core_p out_p hold vdd vss boot_switch", "XHN core_n out_n hold vdd vss boot_switch",
                 "XCL core_n core_p clamp vdd vss boot_switch", "XCK integrate reset hold clamp rst vdd vss clocks"):
        assert found.count(line) == 1, line
    # the capacitors and the reset on the held side, the offset trim's sign switches on the core side
    assert any(line.startswith("XCP out_p vss ") for line in found) and any(line.startswith("XCN out_n vss ") for line in found)
    assert all(" rst " in line for line in found if re.match(r"XMK[PN]?\d", line))
    assert any(line.startswith("XMOP1 core_p ") for line in found) and any(line.startswith("XMON1 core_n ") for line in found)
    assert not any(re.search(r"\bm\s*=", line, re.I) for line in found)


def test_core_view_has_no_switches():
    found = integrator_lines(hold=False)
    assert not any(re.match(r"X(HP|HN|CL|CK) ", line) for line in found)
    assert not any("core_" in line for line in found)
    assert all(" reset " in line for line in found if re.match(r"XMK[PN]?\d", line))


def test_boot_switch_bodies_and_ports():
    found = [line for line in schematic.boot_switch().splitlines() if line and not line.startswith("*")]
    assert found[0] == ".subckt boot_switch a b on vdd vss" and found[-1] == ".ends boot_switch"
    devices = [line.split() for line in found[1:-1]]
    # the pfets that the top plate lifts above vdd have their wells on the top plate; every other well is on vdd
    wells = {words[0]: words[4] for words in devices if words[5].endswith("pfet_01v8")}
    assert {name for name, well in wells.items() if well == "top"} == {"XMT1", "XMTP1", "XMP1", "XMPC1"}
    assert all(well in ("top", "vdd") for well in wells.values())
    assert all(words[4] == "vss" for words in devices if words[5].endswith("nfet_01v8"))
    size = sizes.boot_switch()
    assert sum(1 for words in devices if words[0].startswith("XMS")) == size.fets["switch"].fingers
    assert [words[1:3] for words in devices if words[0] == "XC"] == [["top", "bottom"]]


def test_committed_hold_bench_is_current():
    assert (ROOT / "benches" / "integrator_hold.sp").read_text() == benches.text("integrator_hold")


def test_small_signal_figures_only_for_the_hold_bench():
    with pytest.raises(benches.BenchError, match="takes no small-signal"):
        benches.text("integrator_ac", linear=LINEAR)
