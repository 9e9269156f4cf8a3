"""Device stress of the hold switches, the clamp and the clock generator in integrator_hold's frame at the five corners,
for the switch cell and clock generator of commit fb1b65c and for those of the tree, with the bench's own hold figures."""

import subprocess
import time
from pathlib import Path

from integrator_mismatch import StudyError
from sial_integrator import benches, decks, runner, stress

FOLDER = Path("build/studies/switch_stress")
COMMAND = ".venv/bin/python studies/switch_stress.py > studies/switch_stress.txt"
EARLIER = "fb1b65c"
CORNERS = ("typical", "slow_hot", "slow_cold", "fast_cold", "fast_hot")
CELLS = ("gm_cell", "gm_cell_10_20", "bias", "gm_net", "gm_trim", "boot_switch", "clocks", "integrator")
CHANGED = ("boot_switch", "clocks")
GROUPS = {"hold switches": ("xi.xhp", "xi.xhn"), "clamp": ("xi.xcl",), "clock generator": ("xi.xck",)}
WORKERS = 3
FIGURES = ("stress_v", "oxide_v", "channel_v", "forward_v", "clamp_recharge_ns", "clamp_open_ns", "clamp_recharge_share", "droop_pct", "pedestal_mv",
           "held_core_ratio", "held_ratio", "trim_code")


def netlists(label):
    """The cells of the tree, with the switch cell and clock generator of EARLIER for that label."""
    folder = FOLDER / label / "cells"
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for cell in CELLS:
        source = Path("cells") / f"{cell}.spice"
        if label == EARLIER and cell in CHANGED:
            done = subprocess.run(["git", "show", f"{EARLIER}:{source}"], capture_output=True, text=True)
            if done.returncode:
                raise StudyError(f"git show {EARLIER}:{source}: {done.stderr.strip()}")
            text = done.stdout
        else:
            text = source.read_text()
        path = folder / f"{cell}.spice"
        path.write_text(text)
        paths.append(path)
    return paths


def prepare(label):
    paths = netlists(label)
    texts = [path.read_text() for path in paths]
    devices = stress.fets(texts, [benches.instance_line()])
    bench = FOLDER / label / "integrator_hold.sp"
    bench.write_text(benches.recording(benches.text("integrator_hold", devices=devices), devices))
    runs = [runner.Run(f"{label}_{corner}", decks.bench(bench, decks.corner(corner), paths), FIGURES, ("waveforms.txt",))
            for corner in CORNERS]
    return devices, runs


def groups(devices, vectors):
    start, stop = benches.FRAME.stress_from * 1e-9, benches.FRAME.stop * 1e-9
    found = {}
    for group, prefixes in GROUPS.items():
        members = [device for device in devices if device.path.rsplit(".", 1)[0] in prefixes]
        if not members:
            raise StudyError(f"no transistor in {group}")
        found[group] = stress.evaluate(vectors, members, start, stop)
    return found


def table(heads, rows):
    widths = [max(len(str(row[n])) for row in [heads, *rows]) for n in range(len(heads))]
    return ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in [heads, *rows]]


def main():
    started = time.perf_counter()
    labels = (EARLIER, "built")
    prepared = {label: prepare(label) for label in labels}
    results = runner.require(runner.run([run for label in labels for run in prepared[label][1]], FOLDER / "runs", WORKERS))
    by_name = {result.name: result for result in results}

    bench_rows, group_rows = [], []
    for corner in CORNERS:
        for label in labels:
            devices = prepared[label][0]
            result = by_name[f"{label}_{corner}"]
            values, log = result.values, result.log.read_text()
            setters = {line.split()[0]: line.split()[-1] for line in log.splitlines() if " set by " in line}
            dead = runner.printed(log, "dead_time_ps")
            setter = setters["oxide" if values["oxide_v"] >= values["channel_v"] else "channel"]
            bench_rows.append([corner, label, f"{values['stress_v']:.3f} {setter}",
                               f"{values['forward_v']:.3f} {setters['forward']}", f"{values['clamp_recharge_ns']:.2f} / {values['clamp_open_ns']:.2f}",
                               " / ".join(f"{droop:.3f}" for droop in runner.printed(log, "droop_pct")),
                               f"{values['pedestal_mv']:+.3f}", f"{values['held_core_ratio']:.4f}",
                               f"{values['held_ratio']:.3f}", f"{min(dead[1:3]):.0f}", f"{values['trim_code']:.0f}"])
            found = groups(devices, stress.read_waveforms(result.folder / "waveforms.txt"))
            for group, figures in found.items():
                group_rows.append([corner, label, group, f"{figures.stress.volts:.3f} {figures.stress.device}",
                                   f"{figures.peak.volts:.3f} {figures.peak.device}",
                                   f"{figures.forward.volts:.3f} {figures.forward.device}"])

    lines = [f"# {COMMAND}  (integrator_hold as committed, with the waveforms of the calibrated frame written out; "
             f"one ngspice thread a run)",
             f"{EARLIER}: boot_switch and clocks of commit {EARLIER}; built: those of the tree; every other cell of the tree",
             "",
             "The bench's figures: stress_v and forward_v with the transistor that sets each, the clamp's recharge against its "
             "open time, droop in the calibrated frame and with the offset at mid-scale, pedestal, held over core and over "
             "the leaky integration, the least dead time between the clamp and the hold switches, and the calibrated trim "
             "code",
             *table(["corner", "cells", "stress (V)", "forward (V)", "recharge / open (ns)", "droop (%)", "pedestal (mV)",
                     "held/core", "held/leaky", "dead (ps)", "code"], bench_rows),
             "",
             "Each group read from the same run's waveforms in Python (stress.evaluate): the figure under the rule, the largest "
             "terminal voltage while on (or gate to body while off) without the edge allowance, and the largest forward bias",
             *table(["corner", "cells", "group", "stress (V)", "peak (V)", "forward (V)"], group_rows),
             "",
             f"{len(results)} ngspice runs in {time.perf_counter() - started:.0f} s wall clock on {WORKERS} workers"]
    print("\n".join(lines))


if __name__ == "__main__":
    main()
