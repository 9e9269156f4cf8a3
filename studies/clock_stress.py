"""Device stress and dead time of the clock generator alone in clocks_frame's two frames, for the cell of commit fb1b65c
and for delay stages of other channel lengths and gate-capacitor loads, at the five corners."""

import copy
import subprocess
import time
from pathlib import Path

from integrator_mismatch import StudyError
from sial_integrator import decks, runner, schematic, sizes, stress

FOLDER = Path("build/studies/clock_stress")
COMMAND = ".venv/bin/python studies/clock_stress.py > studies/clock_stress.txt"
EARLIER = "fb1b65c"
BENCH = Path("benches/clocks_frame.sp")
TOP = "xc integrate reset on off rst vdd 0 clocks"
CORNERS = ("typical", "slow_hot", "slow_cold", "fast_cold", "fast_hot")
STOP_NS = 80.0
WINDOW_NS = (1.0, 77.0)
WORKERS = 3

# delay inverter length (um) and the gate capacitors (width, length in um, one of each kind) on the first and the
# second delay node, or None for none
CANDIDATES = {
    "L 0.5, no load": (0.5, None, None),
    "L 0.3, no load": (0.3, None, None),
    "L 0.15, no load": (0.15, None, None),
    "L 0.15, 1/1 load": (0.15, (1.0, 1.0), (1.0, 1.0)),
    "L 0.15, 1.5/1 load": (0.15, (1.5, 1.0), (1.5, 1.0)),
    "L 0.15, 2/1 first": (0.15, (2.0, 1.0), None),
    "L 0.15, 2/1 second": (0.15, None, (2.0, 1.0)),
    "L 0.15, 1/1 and 2/1": (0.15, (1.0, 1.0), (2.0, 1.0)),
    "L 0.15, 3/1 and 1/1": (0.15, (3.0, 1.0), (1.0, 1.0)),
}


def earlier_text():
    done = subprocess.run(["git", "show", f"{EARLIER}:cells/clocks.spice"], capture_output=True, text=True)
    if done.returncode:
        raise StudyError(f"git show {EARLIER}:cells/clocks.spice: {done.stderr.strip()}")
    return done.stdout


def candidate_text(length, first, second):
    table = copy.deepcopy(sizes.load())
    for kind in ("nfet", "pfet"):
        table["clocks"][f"delay_{kind}"]["length"] = length
    lines = []
    for line in schematic.clocks(table).splitlines():
        words = line.split()
        if words and words[0].startswith("XC"):
            load = first if words[0][4] == "E" else second
            if load is None:
                continue
            words[6:8] = [f"L={load[1]:g}", f"W={load[0]:g}"]
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_for(name, text, corner):
    folder = FOLDER / "cells" / "_".join("".join(c for c in name if c.isalnum() or c == " ").split())
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "clocks.spice"
    cell.write_text(text)
    devices = stress.fets([text], [TOP], ("clocks",))
    lines = BENCH.read_text().splitlines()
    transients = [n for n, line in enumerate(lines) if line.startswith("tran ")]
    if len(transients) != 1:
        raise StudyError(f"{BENCH} has {len(transients)} transients, not one")
    at = transients[0]
    lines[at:at + 1] = [*stress.saved(devices), lines[at], "set wr_singlescale", "set wr_vecnames",
                        f"wrdata waveforms.txt {' '.join(stress.recorded(devices))}"]
    bench = folder / "clocks_frame.sp"
    bench.write_text("\n".join(lines) + "\n")
    label = f"{folder.name}_{corner}"
    return runner.Run(label, decks.bench(bench, decks.corner(corner), [cell]), ("window_ns",), ("waveforms.txt",)), devices


def table(heads, rows):
    widths = [max(len(str(row[n])) for row in [heads, *rows]) for n in range(len(heads))]
    return ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in [heads, *rows]]


def main():
    started = time.perf_counter()
    texts = {f"{EARLIER}": earlier_text(), **{name: candidate_text(*entry) for name, entry in CANDIDATES.items()}}
    jobs, devices, keys = [], {}, {}
    for name, text in texts.items():
        for corner in CORNERS:
            run, found = run_for(name, text, corner)
            jobs.append(run)
            devices[run.name], keys[run.name] = found, (name, corner)
    results = runner.require(runner.run(jobs, FOLDER / "runs", WORKERS))
    rows = []
    for result in results:
        name, corner = keys[result.name]
        dead = runner.printed(result.log.read_text(), "dead_time_ps")
        found = stress.evaluate(stress.read_waveforms(result.folder / "waveforms.txt"), devices[result.name],
                                WINDOW_NS[0] * 1e-9, WINDOW_NS[1] * 1e-9)
        rows.append([name, corner, f"{min(dead):.0f}", f"{found.stress.volts:.3f} {found.stress.device}",
                     f"{found.peak.volts:.3f} {found.peak.device}", f"{found.forward.volts:.3f} {found.forward.device}"])
    lines = [f"# {COMMAND}  (clocks alone in benches/clocks_frame.sp, its drives on 50 fF; {EARLIER} is that commit's cell "
             f"and the others are today's writer with the delay stages changed; stress from {WINDOW_NS[0]:g} ns to "
             f"{WINDOW_NS[1]:g} ns read in Python by stress.evaluate; one ngspice thread a run)",
             *table(["clocks", "corner", "least dead time (ps)", "stress (V)", "peak (V)", "forward (V)"], rows),
             "",
             f"{len(results)} ngspice runs in {time.perf_counter() - started:.0f} s wall clock on {WORKERS} workers"]
    print("\n".join(lines))


if __name__ == "__main__":
    main()
