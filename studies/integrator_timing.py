"""Wall-clock time of one calibration transient and of one whole integrator_ac run, schematic at typical, one ngspice thread."""

import os
import re
import statistics
import sys
import time
from pathlib import Path

from sial_integrator import benches, calibration, decks, runner, sizes
from sial_integrator.variants import CELLS

NETLISTS = (*(f"cells/{cell}.spice" for cell in CELLS), "cells/integrator.spice")
REPEATS = 5
CI_TRANSIENT_S = 2.0
ANALYSIS = re.compile(r"^(op|tran|ac)\b")
MARK = re.compile(r"^analysis (op|tran|ac)\s*$")
TOTAL = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$")


class StudyError(ValueError):
    pass


def split(text):
    """The bench's netlist part and its control lines."""
    lines = text.splitlines()
    if lines.count(".control") != 1 or lines.count(".endc") != 1:
        raise StudyError("the bench has not exactly one .control section")
    start, end = lines.index(".control"), lines.index(".endc")
    return lines[:start], lines[start + 1:end]


def tran_line(control):
    found = {line.strip() for line in control if line.strip().startswith("tran ")}
    if len(found) != 1:
        raise StudyError(f"the bench's calibration has {len(found)} kinds of tran line, not one")
    return found.pop()


def timed_analyses(control):
    """The control lines with each analysis followed by its kind and ngspice's running total of analysis time."""
    lines = []
    for line in control:
        lines.append(line)
        if match := ANALYSIS.match(line.strip()):
            indent = line[:len(line) - len(line.lstrip())]
            lines += [f"{indent}echo analysis {match[1]}", f"{indent}rusage time"]
    return lines


def variants(text):
    """The decks timed: the netlist alone, then an op, then the op and one calibration transient at code zero, and the bench."""
    netlist, control = split(text)
    op = ["option noinit", "op", "let vgm_v = v(vgm)", "print vgm_v"]
    tran = [*op, "alter vstart dc = 1", tran_line(control), "let vd = v(out_p) - v(out_n)",
            f"meas tran run_end find vd at={benches.TIMING.stop}"]
    # batch ngspice calls a deck without an analysis an error once its control section ends, so that deck quits first
    parts = {"load": ["echo loaded", "quit 0"], "op": timed_analyses(op), "tran": timed_analyses(tran), "bench": control,
             "bench_analyses": timed_analyses(control)}
    return {name: "\n".join([*netlist, ".control", *lines, ".endc", ".end", ""]) for name, lines in parts.items()}


EXPECT = {"load": (), "op": ("vgm_v",), "tran": ("vgm_v", "run_end"), "bench": calibration.CODES + ("gout_us", "dc_gain_db"),
          "bench_analyses": calibration.CODES + ("gout_us", "dc_gain_db")}


def analyses(log):
    """(kind, seconds) of each analysis, from the marks and running totals that timed_analyses adds."""
    found, kind, total = [], None, 0.0
    for line in log.splitlines():
        if match := MARK.match(line.strip()):
            if kind is not None:
                raise StudyError(f"analysis {kind} has no total of analysis time after it")
            kind = match[1]
        elif match := TOTAL.match(line.strip()):
            if kind is None:
                raise StudyError("a total of analysis time follows no marked analysis")
            if not runner.NUMBER.fullmatch(match[1]):
                raise StudyError(f"analysis time {match[1]} is not a number")
            found.append((kind, float(match[1]) - total))
            kind, total = None, float(match[1])
    if kind is not None:
        raise StudyError(f"analysis {kind} has no total of analysis time after it")
    return found


def transients(log, trim_bits, offset_bits):
    """Transients that the bench's calibration ran, from the run_start and run_end pairs of its log."""
    found = calibration.search(log, trim_bits, offset_bits)
    return 2 * len(found.probes) + len(found.offset_drifts)


def timed(name, deck, expect, folder):
    started = time.perf_counter()
    result = runner.run([runner.Run(name, deck, expect)], folder, workers=1)[0]
    elapsed = time.perf_counter() - started
    runner.require([result])
    return elapsed, result.log.read_text()


def main(folder="build/studies/integrator_timing"):
    size = sizes.integrator()
    load = os.getloadavg()[0]
    try:
        corner = decks.corner("typical")
        texts = variants(benches.text("integrator_ac"))
        paths = {}
        for name, text in texts.items():
            paths[name] = Path(folder) / "benches" / f"{name}.sp"
            paths[name].parent.mkdir(parents=True, exist_ok=True)
            paths[name].write_text(text)
        times, logs = {name: [] for name in texts}, {}
        for repeat in range(1, REPEATS + 1):
            for name in texts if repeat == 1 else ("load", "op", "tran", "bench"):
                elapsed, logs[name] = timed(f"{name}_{repeat}", decks.bench(paths[name], corner, NETLISTS), EXPECT[name],
                                            Path(folder) / "runs")
                times[name].append(elapsed)
        count = transients(logs["bench"], size.trim_bits, size.offset_bits)
        single = dict(analyses(logs["tran"]))
        steps = analyses(logs["bench_analyses"])
    except (StudyError, runner.RunError, decks.DeckError, calibration.CalibrationError) as error:
        sys.exit(f"integrator_timing: {error}")

    calibrating = [seconds for kind, seconds in steps if kind == "tran"]
    if len(calibrating) != count:
        sys.exit(f"integrator_timing: the timed copy of the bench ran {len(calibrating)} transients, the bench {count}")
    median = {name: statistics.median(values) for name, values in times.items()}
    measuring = sum(seconds for kind, seconds in steps if kind != "tran")
    full = 2 + 2 * (size.offset_bits + 1) + 2 * size.trim_bits

    print(f"# python3 studies/integrator_timing.py  (integrator_ac on the schematic at typical, one ngspice thread, wall clock, "
          f"median of {REPEATS} runs of each deck, run one at a time, load average {load:.1f} on {os.cpu_count()} cores at the start)")
    print("deck                                         median (s)  runs (s)")
    labels = {"load": "netlist and models, no analysis", "op": "the same with an op", "tran": "the same with one calibration transient",
              "bench": "whole integrator_ac"}
    for name, label in labels.items():
        print(f"{label:44s} {median[name]:10.2f}  {' '.join(f'{value:.2f}' for value in times[name])}")
    print(f"op deck less netlist deck {difference('op', 'load', times)}")
    print(f"transient deck less op deck {difference('tran', 'op', times)}")
    print(f"ngspice's CPU time of its analyses: op {single['op']:.2f} s and one calibration transient {single['tran']:.2f} s "
          f"in the transient deck; in a copy of the bench timed after each analysis, {count} calibration transients "
          f"{sum(calibrating):.2f} s ({min(calibrating):.2f} s to {max(calibrating):.2f} s, mean {statistics.mean(calibrating):.2f} s) "
          f"and the op and ac sweeps at the chosen code {measuring:.2f} s")
    each = (median["bench"] - median["load"] - measuring) / count
    print(f"whole run {median['bench']:.2f} s wall clock: model loading {median['load']:.2f} s, {count} calibration transients "
          f"about {each * count:.2f} s ({each:.2f} s each, the whole run less the netlist deck and the op and ac sweeps), "
          f"op and ac sweeps {measuring:.2f} s")
    print(f"the calibration ran {count} transients; a search runs {full} where code 0 does not latch (a pair at code 0, "
          f"{size.offset_bits + 1} offset runs twice, {size.trim_bits} bisection pairs) and 2 where it does")
    print(f"one calibration transient of the schematic takes about {each:.2f} s, against about {CI_TRANSIENT_S:g} core-seconds "
          f"allowed for a transient of the extracted integrator in CI")


def difference(name, base, times):
    """Words for the median of deck name less that of deck base, unless the runs of either spread wider."""
    value = statistics.median(times[name]) - statistics.median(times[base])
    spread = max(max(times[name]) - min(times[name]), max(times[base]) - min(times[base]))
    if abs(value) <= spread:
        return f"{value:.2f} s, within the runs' spread of {spread:.2f} s, so not resolved"
    return f"{value:.2f} s, runs spread by {spread:.2f} s"

if __name__ == "__main__":
    main(*sys.argv[1:])
