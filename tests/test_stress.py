import re
from pathlib import Path

import pytest

from sial_integrator import benches, calibration, decks, runner, schematic, stress
from sial_integrator.sizes import MODELS

ROOT = Path(__file__).parent.parent
STAND_IN = ROOT / "tests" / "cases" / "stress_stand_in.spice"
TOP = "xs da ga sa db gb sb dp gp sp bp 0 stress_stand_in"
BASE = {"da": 0.0, "ga": 1.9, "sa": 0.0, "db": 0.0, "gb": 1.5, "sb": 0.0, "dp": 1.0, "gp": 1.0, "sp": 1.0, "bp": 1.0}
START, STOP = 0.5e-9, 2.9e-9
FIGURES = ("oxide_v", "channel_v", "stress_v", "forward_v", "stress_peak_v")


def pulse(base, peak, plateau_ps, at_ps=1000.0):
    """base, then peak from at_ps + 1 ps to at_ps + 1 ps + plateau_ps, with 1 ps ramps."""
    points = [(0.0, base), (at_ps, base), (at_ps + 1, peak), (at_ps + 1 + plateau_ps, peak), (at_ps + 2 + plateau_ps, base)]
    return "pwl(" + " ".join(f"{moment:.3f}p {level:g}" for moment, level in points) + ")"


def stand_in_devices():
    return stress.fets([STAND_IN.read_text()], [TOP], cells=("stress_stand_in",))


def stand_in(folder, name, devices=None, **waves):
    devices = stand_in_devices() if devices is None else devices
    sources = [f"v{net} {net} 0 {waves.get(net, f'dc {level:g}')}" for net, level in BASE.items()]
    text = "\n".join([f"* stress stand-in: {name}", TOP, *sources, ".control", *stress.saved(devices), "tran 1p 3n 0 5p",
                      "set wr_singlescale", "set wr_vecnames", f"wrdata waveforms.txt {' '.join(stress.recorded(devices))}",
                      *stress.lines(devices, START, STOP), ".endc", ".end", ""])
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    return runner.Run(name, decks.bench(path, decks.corner("typical"), [STAND_IN]), FIGURES)


# above 1.98 V for the plateau and 0.77 ps of the ramps when the pulse is 1.9 V to 2.03 V
CASES = {
    "overshoot_101mv": {"ga": pulse(1.9, 2.081, 48)},
    "overshoot_99mv": {"ga": pulse(1.9, 2.079, 48)},
    "above_101ps": {"ga": pulse(1.9, 2.03, 100.23)},
    "above_99ps": {"ga": pulse(1.9, 2.03, 98.23)},
    "channel_101mv": {"da": pulse(1.9, 2.081, 48)},
    "channel_99mv": {"da": pulse(1.9, 2.079, 48)},
    "off_101mv": {"db": "dc 1.9", "sb": "dc 1.9", "gb": pulse(1.9, 2.081, 48)},
    "off_99mv": {"db": "dc 1.9", "sb": "dc 1.9", "gb": pulse(1.9, 2.079, 48)},
    "junction_301mv": {"ga": "dc 0", "gb": "dc 0", "sa": pulse(0, -0.301, 200)},
    "junction_299mv": {"ga": "dc 0", "gb": "dc 0", "sa": pulse(0, -0.299, 200)},
    "well_301mv": {"ga": "dc 0", "gb": "dc 0", "dp": pulse(1.0, 1.301, 200)},
    "a_worse": {"ga": "dc 1.97", "gb": "dc 1.95", "sa": "dc -0.25", "sb": "dc -0.2"},
    "b_worse": {"ga": "dc 1.95", "gb": "dc 1.97", "sa": "dc -0.2", "sb": "dc -0.25"},
}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stress")
    jobs = [stand_in(folder, name, **waves) for name, waves in CASES.items()]
    ghost = stress.Fet("xs.xghost", "nfet", MODELS["nfet"], "nowhere", "ga", "0", "0")
    jobs.append(stand_in(folder, "missing_waveform", [*stand_in_devices(), ghost]))
    return {result.name: result for result in runner.run(jobs, folder / "runs", workers=2)}


def log_value(result, name):
    return [float(value) for value in re.findall(rf"^{name} = (\S+)", result.log.read_text(), re.M)]


def set_by(result, figure):
    return re.findall(rf"^{figure} set by (\S+)", result.log.read_text(), re.M)


@pytest.mark.parametrize("name, figure, expected", [
    ("overshoot_101mv", "oxide_v", 1.981), ("overshoot_99mv", "oxide_v", 1.979),
    ("channel_101mv", "channel_v", 1.981), ("channel_99mv", "channel_v", 1.979),
    ("off_101mv", "oxide_v", 1.981), ("off_99mv", "oxide_v", 1.979),
    ("junction_301mv", "forward_v", 0.301), ("junction_299mv", "forward_v", 0.299),
    ("well_301mv", "forward_v", 0.301)])
def test_figures_just_past_and_under_each_limit(runs, name, figure, expected):
    result = runs[name]
    assert result.ok, result.error
    assert result.values[figure] == pytest.approx(expected, abs=3e-4)
    limit = 0.3 if figure == "forward_v" else 1.98
    assert (result.values[figure] > limit) == (expected > limit)


def test_stress_is_the_larger_of_oxide_and_channel(runs):
    values = runs["channel_101mv"].values
    assert values["oxide_v"] == pytest.approx(1.9, abs=1e-3)
    assert values["stress_v"] == values["channel_v"]
    assert set_by(runs["channel_101mv"], "channel") == ["xs.xa"]


def test_overshoot_held_past_the_allowance_counts_whole(runs):
    # 101 ps above 1.98 V counts at the plateau, 99 ps only as the peak less 100 mV
    assert runs["above_101ps"].values["oxide_v"] == pytest.approx(2.03, abs=1e-3)
    assert runs["above_99ps"].values["oxide_v"] == pytest.approx(1.93, abs=1e-3)
    assert runs["above_101ps"].values["stress_peak_v"] == pytest.approx(2.03, abs=1e-3)


@pytest.mark.parametrize("name, worse", [("a_worse", "xs.xa"), ("b_worse", "xs.xb")])
def test_worst_device_in_both_orders(runs, name, worse):
    result = runs[name]
    # the gate over a source below vss: 1.97 V + 0.25 V against 1.95 V + 0.2 V, and a junction of 0.25 V
    assert result.values["oxide_v"] == pytest.approx(2.22, abs=1e-3)
    assert result.values["forward_v"] == pytest.approx(0.25, abs=1e-3)
    assert set_by(result, "oxide") == [worse] and set_by(result, "forward") == [worse]


def test_missing_waveform_fails_the_run_and_the_figure(runs):
    result = runs["missing_waveform"]
    assert not result.ok
    assert log_value(result, "stress_v") == [pytest.approx(stress.SENTINEL)]
    assert set_by(result, "oxide") == ["xs.xghost"]


@pytest.mark.parametrize("name", [name for name in CASES])
def test_python_reading_of_the_same_waveforms(runs, name):
    result = runs[name]
    found = stress.evaluate(stress.read_waveforms(result.folder / "waveforms.txt"), stand_in_devices(), START, STOP)
    assert found.oxide.volts == pytest.approx(result.values["oxide_v"], abs=1e-3)
    assert found.channel.volts == pytest.approx(result.values["channel_v"], abs=1e-3)
    assert found.forward.volts == pytest.approx(result.values["forward_v"], abs=1e-3)
    assert found.peak.volts == pytest.approx(result.values["stress_peak_v"], abs=1e-3)


def test_garbled_short_and_missing_waveform_files(runs, tmp_path):
    text = (runs["a_worse"].folder / "waveforms.txt").read_text().splitlines()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join([text[0], text[1].replace(text[1].split()[2], "1.0x", 1), *text[2:]]))
    with pytest.raises(stress.StressError, match="not a number"):
        stress.read_waveforms(garbled)
    short = tmp_path / "short.txt"
    short.write_text("\n".join([text[0], " ".join(text[1].split()[:-1]), *text[2:]]))
    with pytest.raises(stress.StressError, match="values, not"):
        stress.read_waveforms(short)
    with pytest.raises(stress.StressError, match="no waveforms"):
        stress.read_waveforms(tmp_path / "none.txt")
    vectors = stress.read_waveforms(runs["a_worse"].folder / "waveforms.txt")
    vth = stand_in_devices()[0].vth
    with pytest.raises(stress.StressError, match="no waveform"):
        stress.evaluate({name: values for name, values in vectors.items() if name != vth}, stand_in_devices(), START, STOP)
    vectors["v(ga)"][3] = float("nan")
    with pytest.raises(stress.StressError, match="not finite"):
        stress.evaluate(vectors, stand_in_devices(), START, STOP)


def test_device_missing_from_the_bench_list():
    devices = benches.stressed()
    text = benches.text("integrator_hold")
    assert stress.check(text, devices) == [device.path for device in devices]
    dropped = devices[7].path
    shortened = re.sub(rf" {re.escape(dropped)} ", " ", text, count=1)
    with pytest.raises(stress.StressError, match=f"no stress on {re.escape(dropped)}"):
        stress.check(shortened, devices)
    with pytest.raises(stress.StressError, match="not one"):
        stress.check(text.replace("set stressdevices", "set otherdevices"), devices)


def test_committed_bench_measures_every_transistor_of_the_cells():
    devices = benches.stressed()
    cells = {"boot_switch": 3, "clocks": 1}
    count = sum(copies * sum(1 for line in schematic.text(cell).splitlines() if re.match(r"X\S+ .* sky130_fd_pr__[np]fet_01v8 ", line))
                for cell, copies in cells.items())
    assert len(devices) == count
    stress.check((ROOT / "benches" / "integrator_hold.sp").read_text(), devices)
    assert {device.path.rsplit(".", 1)[0] for device in devices} == {"xi.xhp", "xi.xhn", "xi.xcl", "xi.xck"}


def test_terminals_follow_the_ports():
    devices = {device.path: device for device in benches.stressed()}
    switch = devices["xi.xhp.xms1"]
    assert (switch.drain, switch.gate, switch.source, switch.body) == ("xi.core_p", "xi.xhp.gate", "out_p", "0")
    assert devices["xi.xcl.xms1"].drain == "xi.core_n" and devices["xi.xck.xgrbp1"].body == "vdd"


def test_unknown_element_or_cell_is_an_error():
    text = STAND_IN.read_text().replace("xp dp", "rp dp gp 1k\nxp dp")
    with pytest.raises(stress.StressError, match="not a transistor"):
        stress.fets([text], [TOP], cells=("stress_stand_in",))
    with pytest.raises(stress.StressError, match="no netlist of nokit_cell"):
        stress.fets([STAND_IN.read_text()], [TOP], cells=("nokit_cell",))
    with pytest.raises(stress.StressError, match="ports"):
        stress.fets([STAND_IN.read_text()], [TOP.replace(" bp ", " ")], cells=("stress_stand_in",))
    with pytest.raises(stress.StressError, match="shorter than the edge allowance"):
        stress.lines(stand_in_devices(), START, START + 50e-12)


def test_bench_figures_against_its_waveforms_searched_in_python(tmp_path):
    # integrator_hold at typical with the codes and small-signal figures of its calibration there, the frame's
    # waveforms written beside the bench's own figures
    devices = benches.stressed()
    text = benches.text("integrator_hold", codes=calibration.Codes(10, 12, 1, 0), linear=benches.Linear(7.065e8, 44.25))
    path = tmp_path / "integrator_hold.sp"
    path.write_text(benches.recording(text, devices))
    cells = [ROOT / "cells" / f"{cell}.spice" for cell in ("gm_cell", "gm_cell_10_20", "bias", "gm_net", "gm_trim", "boot_switch",
                                                            "clocks", "integrator")]
    run = runner.Run("typical", decks.bench(path, decks.corner("typical"), cells), FIGURES, ("waveforms.txt",))
    result = runner.require(runner.run([run], tmp_path / "runs", workers=1))[0]
    found = stress.evaluate(stress.read_waveforms(result.folder / "waveforms.txt"), devices, benches.FRAME.stress_from * 1e-9,
                            benches.FRAME.stop * 1e-9)
    assert found.peak.volts == pytest.approx(result.values["stress_peak_v"], abs=5e-3)
    assert found.stress.volts == pytest.approx(result.values["stress_v"], abs=5e-3)
    assert found.forward.volts == pytest.approx(result.values["forward_v"], abs=5e-3)


def test_recording_needs_the_frame_transient():
    with pytest.raises(benches.BenchError, match="no frame transient"):
        benches.recording("* no frame\n.end\n", stand_in_devices())
