import re
from pathlib import Path

import pytest

from sial_integrator import decks, runner, schematic, sizes

ROOT = Path(__file__).parent.parent
BENCH = ROOT / "benches" / "clocks_frame.sp"
STAND_IN = ROOT / "tests" / "cases" / "clocks_pwl.spice"
DEAD_TIMES = 6


def lines():
    return [line for line in schematic.clocks().splitlines() if line and not line.startswith("*")]


def test_ports_and_devices():
    found = lines()
    assert found[0] == ".subckt clocks integrate reset on off rst vdd vss" and found[-1] == ".ends clocks"
    devices = found[1:-1]
    assert all(re.fullmatch(r"X\w+ \w+ \w+ \w+ (vdd|vss) sky130_fd_pr__[np]fet_01v8 L=[\d.]+ W=[\d.]+", line) for line in devices)
    delay, load = sizes.clocks()["delay_nfet"], sizes.clocks()["delay_cap_nfet"]
    assert sum(1 for line in devices if re.match(rf"XD\w+N1 .* L={delay.length:g} W={delay.finger_width:g}$", line)) == 6
    # a gate capacitor of each kind on each of the six delay nodes, its channel ends on the rail
    assert sum(1 for line in devices if re.match(rf"XC\w+N1 vss \w+ vss vss \S+ L={load.length:g} ", line)) == 6
    assert sum(1 for line in devices if re.match(r"XC\w+P1 vdd \w+ vdd vdd ", line)) == 6


def test_nor_stack_widened_by_its_height():
    found = lines()
    assert sum(1 for line in found if line.startswith("XGONP1_")) == 3
    assert sum(1 for line in found if line.startswith("XGOFP1_")) == 2
    assert "XGONP3_1 onx rstd gonm2 vdd" in "\n".join(found)


def stand_in(folder, name, **dead):
    params = {f"dead{index}": "150p" for index in range(1, DEAD_TIMES + 1)}
    params.update(dead)
    return runner.Run(name, decks.bench(BENCH, decks.corner("typical"), [STAND_IN], **params), ("window_ns",))


def printed(result):
    return [float(value) for value in re.findall(r"^dead_time_ps = (\S+)", result.log.read_text(), re.M)]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clocks")
    jobs = [stand_in(folder, "under", dead1="99p", dead5="99p"),
            stand_in(folder, "over", dead2="101p", dead3="101p", dead4="101p", dead6="101p"),
            stand_in(folder, "missing", second="0")]
    return {result.name: result for result in runner.run(jobs, folder / "runs", workers=2)}


def test_dead_time_just_under_the_limit(runs):
    found = printed(runs["under"])
    assert len(found) == DEAD_TIMES
    assert found[0] == pytest.approx(99, abs=0.5) and found[4] == pytest.approx(99, abs=0.5)
    assert min(found) < 100


def test_dead_time_just_over_the_limit(runs):
    found = printed(runs["over"])
    assert [found[index] for index in (1, 2, 3, 5)] == [pytest.approx(101, abs=0.5)] * 4
    assert min(found) > 100


def test_missing_edge_voids_the_run(runs):
    assert not runs["missing"].ok and "on_rise_second" in runs["missing"].error
