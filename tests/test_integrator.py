import re
import subprocess
from pathlib import Path

import pytest

from sial_integrator import benches, calibration, decks, runner, schematic, sizes

ROOT = Path(__file__).parent.parent
CELLS = [ROOT / "cells" / f"{cell}.spice" for cell in ("gm_cell", "gm_net", "gm_trim", "bias", "boot_switch", "clocks")]
FAULT = ROOT / "tests" / "faults" / "double_negative_resistance.patch"
FORCED = ROOT / "tests" / "cases" / "integrator_forced_offset.spice"


def lines():
    return [line for line in schematic.integrator().splitlines() if line and not line.startswith("*")]


def test_core_is_unit_instances():
    size = sizes.integrator()
    found = lines()
    count = lambda pattern: sum(1 for line in found if re.match(pattern, line))
    assert count(r"X1P\d+ in_p core_p vgm vss gm_cell$") == count(r"X1N\d+ in_n core_n vgm vss gm_cell$") == size.x1_units
    assert count(r"X5_\d+ core_p core_p vgm vss gm_net$") == count(r"X4_\d+ core_n core_n vgm vss gm_net$") == size.self_units
    assert count(r"X6_\d+ core_n core_p vgm vss gm_net$") == count(r"X3_\d+ core_p core_n vgm vss gm_net$") == size.cross_units
    for bit in range(size.trim_bits):
        assert count(rf"XT{bit}P\d+ core_n core_p tv{bit} tg{bit} gm_trim$") == 2 ** bit
        assert count(rf"XT{bit}N\d+ core_p core_n tv{bit} tg{bit} gm_trim$") == 2 ** bit
    assert not any(re.search(r"\bm\s*=", line, re.I) for line in found)


def test_offset_bits_weigh_in_fingers():
    size = sizes.integrator()
    found = lines()
    for bit in range(size.offset_bits):
        assert sum(1 for line in found if line.startswith(f"XMOU{bit}_")) == 2 ** bit
    assert sum(1 for line in found if line.startswith("XMOR")) == size.pfet_reference_fingers
    assert sum(1 for line in found if line.startswith("XMOD")) == size.nfet_reference_fingers


def test_committed_bench_is_current():
    assert (ROOT / "benches" / "integrator_ac.sp").read_text() == benches.text("integrator_ac")


def test_fault_patch_doubles_the_fixed_pair(tmp_path):
    copy = tmp_path / "cells"
    copy.mkdir()
    (copy / "integrator.spice").write_text((ROOT / "cells" / "integrator.spice").read_text())
    text = FAULT.read_text()
    assert text.lower().startswith("deliberate test bug")
    subprocess.run(["patch", "-s", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True)
    patched = (copy / "integrator.spice").read_text()
    cross = sizes.integrator().cross_units
    assert len(re.findall(r"^X6_\d+ core_n core_p vgm vss gm_net$", patched, re.M)) == 2 * cross
    assert len(re.findall(r"^X3_\d+ core_p core_n vgm vss gm_net$", patched, re.M)) == 2 * cross


# design review runs on the schematic at the typical corner: the clean core, the core with a forced offset
# current, and the fault copy

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("integrator")
    subprocess.run(["patch", "-s", "-o", str(folder / "fault.spice"), str(ROOT / "cells" / "integrator.spice"), str(FAULT)],
                   check=True)
    corner = decks.corner("typical")
    bench = ROOT / "benches" / "integrator_ac.sp"
    core = ROOT / "cells" / "integrator.spice"
    jobs = [runner.Run("clean", decks.bench(bench, corner, [*CELLS, core]), calibration.CODES),
            runner.Run("forced", decks.bench(bench, corner, [*CELLS, core, FORCED]), calibration.CODES),
            runner.Run("fault", decks.bench(bench, corner, [*CELLS, folder / "fault.spice"]), calibration.CODES)]
    return {result.name: result for result in runner.run(jobs, folder / "runs", workers=2)}


def test_gain_rule_on_a_stable_core(runs):
    values = runs["clean"].values
    assert runs["clean"].ok and values["gout_us"] > 0
    assert values["dc_gain_db"] == pytest.approx(values["gain_10k_db"], abs=1e-3) and values["dc_gain_db"] > 26


def test_gain_rule_on_the_fault(runs):
    values = runs["fault"].values
    assert runs["fault"].ok and values["gout_us"] < 0 and values["dc_gain_db"] == -100
    assert calibration.codes(values).first_latched == 0


def test_spread_test_holds_against_a_forced_offset(runs):
    clean = calibration.codes(runs["clean"].values)
    forced = calibration.codes(runs["forced"].values)
    assert abs(forced.trim - clean.trim) <= 1 and runs["forced"].values["gout_us"] > 0

    # at the first latched code both runs end on the side that the offset pushes them to, so a test of the
    # two signs would call the core stable there
    found = calibration.search(runs["forced"].log.read_text())
    latched = next(probe for probe in found.probes if probe.code == forced.first_latched)
    assert latched.latched and not calibration.signs_differ(latched.rise_end, latched.fall_end)
