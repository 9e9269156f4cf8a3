"""How far the integrator's codes, calibrated at 27 C, hold from -40 C to 125 C at three processes and in the worst mismatch samples."""

import dataclasses
import math
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from integrator_mismatch import FOLDER, StudyError, read_sample, read_samples, summary
from sial_integrator import benches, calibration, decks, runner, sizes
from sial_integrator.variants import CELLS

PROCESSES = (decks.Corner("tt", "tt", 1.8, 27), decks.Corner("ss", "ss", 1.62, 27, "high", "high"),
             decks.Corner("ff", "ff", 1.98, 27, "low", "low"))
CALIBRATED = 27
TEMPERATURES = (-40, -20, 0, 27, 50, 75, 100, 125)
NETLISTS = (*(f"cells/{cell}.spice" for cell in CELLS), "cells/integrator.spice")
GAIN_DB = 26
MARGIN = 2


@dataclass(frozen=True)
class Case:
    name: str
    corner: decks.Corner
    seed: int = 1
    mismatch: bool = False


@dataclass(frozen=True)
class Point:
    case: str
    temp: float
    found: object  # Sample calibrated at temp
    held: object  # Sample at temp with the codes of CALIBRATED
    latched: bool  # the spread test at the codes of CALIBRATED

    @property
    def margin(self):
        """Steps between the 27 C code and the first code that latches at this temperature."""
        return self.found.codes.first_latched - self.held.codes.trim

    @property
    def holds(self):
        return not self.latched and self.held.gout_us > 0 and self.held.dc_gain_db >= GAIN_DB

    @property
    def off_symmetric(self):
        """Latched by the spread test, while the bench printed a positive gout about an op off the symmetric state."""
        return self.latched and self.held.gout_us > 0

    def failure(self):
        if self.latched:
            return f"{self.case} at {self.temp:g} C (latched by the spread test)"
        if self.held.gout_us <= 0:
            return f"{self.case} at {self.temp:g} C (gout {self.held.gout_us:.2f} uS)"
        return f"{self.case} at {self.temp:g} C (gain {self.held.dc_gain_db:.2f} dB)"


def worst_seeds(samples, count=3):
    """The sample with the least gain at 27 C and the least stable ones after it, {seed: how it was chosen}."""
    chosen = {summary(samples).least_gain.number: "least dc gain"}
    for sample in sorted(samples, key=lambda sample: sample.gout_us):
        if len(chosen) == count:
            break
        chosen.setdefault(sample.number, "least gout")
    return chosen


def held_sample(text, codes, where="the run", trim_bits=5, offset_bits=6):
    """A run with the codes given, (Sample, latched): it must print them back, or the deck did not set them."""
    sample = read_sample(text, where, 0, trim_bits, offset_bits)
    if sample.codes != codes:
        raise StudyError(f"{where}: the run printed {sample.codes} for the codes given, {codes}")
    try:
        latched = runner.read_log(text, ("held_latched",))["held_latched"]
    except runner.RunError as error:
        raise StudyError(f"{where}: {error}") from None
    if latched not in (0, 1):
        raise StudyError(f"{where}: held_latched = {latched:g} is neither 0 nor 1")
    return sample, bool(latched)


def with_spread(held, search):
    """The deck of held codes with the calibration's first pair of spread runs copied in after the codes are set."""
    lines, control = held.splitlines(), search.splitlines()
    try:
        first = control.index("alter vstart dc = 1")
        last = next(n for n in range(first, len(control)) if control[n].startswith("set latched =")) + 1
        at = next(n for n, line in enumerate(lines) if line.startswith("let delvto_after_mv"))
    except (ValueError, StopIteration):
        raise StudyError("the bench has no pair of spread runs, or no delvto_after_mv, to place them before") from None
    if control[last] != "destroy all":
        raise StudyError("the bench's pair of spread runs does not end with destroy all")
    pair = control[first:last + 1] + ["alter vstart dc = 0", "let held_latched = $latched", "print held_latched"]
    return "\n".join(lines[:at] + pair + lines[at:]) + "\n"


def same_sample(seed, sample, runs):
    """The runs of a seed ({temperature: Sample}) carry the mismatch of that sample of the signoff run."""
    # the runner's logs print 7 digits and signoff's 11, so delvto is matched to 1e-5
    if moved := [temp for temp, run in runs.items() if not math.isclose(run.delvto_mv, sample.delvto_mv, rel_tol=1e-5)]:
        raise StudyError(f"seed {seed} does not give sample {sample.number} of the mismatch runs at "
                         f"{', '.join(f'{temp:g} C' for temp in moved)} (delvto is not {sample.delvto_mv:g} mV)")


def code_rate(points):
    """Least-squares slope of the first latched code against temperature, in steps a degree."""
    temps = [point.temp for point in points]
    codes = [point.found.codes.first_latched for point in points]
    if len(points) < 2 or len(set(temps)) < 2:
        raise StudyError("a slope needs two temperatures")
    return statistics.linear_regression(temps, codes).slope


def window(points):
    """The temperatures about CALIBRATED over which the points of one case hold, (lowest, highest), or None."""
    ordered = sorted(points, key=lambda point: point.temp)
    temps = [point.temp for point in ordered]
    if CALIBRATED not in temps:
        raise StudyError(f"case {ordered[0].case} has no point at {CALIBRATED} C")
    low = high = temps.index(CALIBRATED)
    if not ordered[low].holds:
        return None
    while low > 0 and ordered[low - 1].holds:
        low -= 1
    while high < len(ordered) - 1 and ordered[high + 1].holds:
        high += 1
    return temps[low], temps[high]


def extent(held, failed, change):
    """Words for a change of temperature that held, and the next one run, which failed (None where none failed)."""
    if failed is None:
        return f"all {held:g} C of {change} that was run"
    failed = abs(failed - CALIBRATED)
    return f"less than {failed:g} C of {change}" if held == 0 else f"at least {held:g} C and less than {failed:g} C of {change}"


def conclusion(points):
    lines = []
    cases = list(dict.fromkeys(point.case for point in points))
    temps = sorted({point.temp for point in points})
    span = f"{temps[0]:g} C to {temps[-1]:g} C"
    if failed := [point for point in points if not point.holds]:
        lines.append(f"The {CALIBRATED} C code does not keep the core stable with gout above 0 uS and the gain at or above "
                     f"{GAIN_DB} dB from {span}. It fails at {', '.join(point.failure() for point in failed)}.")
    else:
        lines.append(f"The {CALIBRATED} C code keeps the core stable with gout above 0 uS and the gain at or above {GAIN_DB} dB "
                     f"from {span} in every case ({', '.join(cases)}).")
    if off := [point for point in points if point.off_symmetric]:
        where = ", ".join(f"{point.case} at {point.temp:g} C ({point.held.out_difference_mv:+.1f} mV)" for point in off)
        lines.append(f"Where the spread test calls the {CALIBRATED} C code latched, integrator_ac still printed a positive gout, "
                     f"about an op off the symmetric state (out_p - out_n in parentheses): {where}. The nodeset does not hold "
                     f"such a core at its symmetric state, so gout alone does not show the latch there.")
    if differ := [point for point in points if point.latched != (point.margin < 1)]:
        where = ", ".join(f"{point.case} at {point.temp:g} C" for point in differ)
        lines.append(f"The spread test at the {CALIBRATED} C codes and the search at the same temperature, which sets its own "
                     f"offset code, disagree about the latch at {where}.")

    windows = {case: window([point for point in points if point.case == case]) for case in cases}
    if broken := [case for case, found in windows.items() if found is None]:
        lines.append(f"The code does not hold at {CALIBRATED} C itself in {', '.join(broken)}.")
        windows = {case: found for case, found in windows.items() if found is not None}
    if windows:
        low, high = max(found[0] for found in windows.values()), min(found[1] for found in windows.values())
        colder = max((temp for temp in temps if temp < low), default=None)
        hotter = min((temp for temp in temps if temp > high), default=None)
        limits = []
        if colder is not None:
            limits.append(f"{', '.join(case for case, found in windows.items() if found[0] == low)} at {colder:g} C")
        if hotter is not None:
            limits.append(f"{', '.join(case for case, found in windows.items() if found[1] == high)} at {hotter:g} C")
        every = "Every case" if not broken else f"Every other case ({', '.join(windows)})"
        failing = f" (the first failures beyond it are {' and '.join(limits)})" if limits else ""
        lines.append(f"{every} holds with the {CALIBRATED} C code from {low:g} C to {high:g} C of the temperatures run{failing}, "
                     f"which is {extent(CALIBRATED - low, colder, 'cooling')} and {extent(high - CALIBRATED, hotter, 'heating')}.")

    rates = {case: code_rate([point for point in points if point.case == case]) for case in cases}
    case, rate = max(rates.items(), key=lambda item: abs(item[1]))
    if rate == 0:
        lines.append(f"The calibrated code does not move from {span} in any case.")
        return lines
    per_step = 1 / abs(rate)
    least = min(1 / abs(value) for value in rates.values() if value) if len(rates) > 1 else per_step
    most = max(1 / abs(value) for value in rates.values() if value)
    lines.append(f"On average over {span} the calibrated code moves by one step per {least:.0f} C to {most:.0f} C "
                 f"(least-squares slope of the first latched code of each case), the fastest in {case}, where a core "
                 f"calibrated {MARGIN} steps below the latch reaches it after about {MARGIN * per_step:.0f} C of "
                 f"{'heating' if rate < 0 else 'cooling'}.")
    return lines


def bench_deck(folder, case, temp, codes=None):
    name = "search" if codes is None else f"held_{codes.trim}_{codes.first_latched}_{codes.offset_sign}_{codes.offset_magnitude}"
    path = Path(folder) / "benches" / f"{name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    search = benches.text("integrator_ac")
    path.write_text(search if codes is None else with_spread(benches.text("integrator_ac", codes=codes), search))
    corner = dataclasses.replace(case.corner, name=f"{case.name}_{temp:g}", temp=float(temp))
    return decks.bench(path, corner, NETLISTS, seed=case.seed, mismatch=case.mismatch)


def run_name(case, temp, kind):
    return f"{case.name}_{kind}_{temp:g}"


def table(points):
    lines = ["case     temp (C)  found: trim  first latched  offset  |  27 C code: margin  spread   out diff (mV)  "
             "gout (uS)  dc gain (dB)  ugf no load (MHz)  ugf 50 fF (MHz)"]
    for point in points:
        found, held = point.found.codes, point.held
        lines.append(f"{point.case:8s} {point.temp:8g}  {found.trim:11d}  {found.first_latched:13d}  {found.offset:+6d}  |  "
                     f"{point.margin:16d}  {'latched' if point.latched else 'stable':7s}  {held.out_difference_mv:13.2f}  "
                     f"{held.gout_us:9.2f}  {held.dc_gain_db:12.2f}  {held.ugf_mhz[0]:17.1f}  {held.ugf_mhz[1]:15.1f}")
    return lines


def study(cases, folder, trim_bits, offset_bits, samples=None):
    """Calibrate each case at every temperature, then hold the 27 C codes at all of them."""
    searches = [runner.Run(run_name(case, temp, "search"), bench_deck(folder, case, temp), calibration.CODES)
                for case in cases for temp in TEMPERATURES]
    found = {}
    for search, result in zip(searches, runner.require(runner.run(searches, Path(folder) / "runs"))):
        found[search.name] = read_sample(result.log.read_text(), search.name, 0, trim_bits, offset_bits)

    for case in cases:
        if case.mismatch and samples is not None:
            same_sample(case.seed, samples[case.seed], {temp: found[run_name(case, temp, "search")] for temp in TEMPERATURES})

    holds = [(case, temp, found[run_name(case, CALIBRATED, "search")].codes) for case in cases for temp in TEMPERATURES]
    runs = [runner.Run(run_name(case, temp, "held"), bench_deck(folder, case, temp, codes), calibration.CODES + ("held_latched",))
            for case, temp, codes in holds]
    held = {}
    for one, (case, temp, codes), result in zip(runs, holds, runner.require(runner.run(runs, Path(folder) / "runs"))):
        held[one.name] = held_sample(result.log.read_text(), codes, one.name, trim_bits, offset_bits)

    return [Point(case.name, temp, found[run_name(case, temp, "search")], *held[run_name(case, temp, "held")])
            for case in cases for temp in TEMPERATURES]


def main(mismatch=FOLDER, folder="build/studies/integrator_temperature"):
    size = sizes.integrator()
    try:
        samples = {sample.number: sample for sample in read_samples(mismatch, trim_bits=size.trim_bits, offset_bits=size.offset_bits)}
        chosen = worst_seeds(list(samples.values()))
        typical = PROCESSES[0]
        cases = [Case(corner.name, corner) for corner in PROCESSES]
        cases += [Case(f"seed{seed}", typical, seed, True) for seed in chosen]
        points = study(cases, folder, size.trim_bits, size.offset_bits, samples)
    except (StudyError, runner.RunError, decks.DeckError) as error:
        sys.exit(f"integrator_temperature: {error}")

    seeds = ", ".join(f"seed {seed} ({why} at 27 C)" for seed, why in chosen.items())
    print(f"# python3 studies/integrator_temperature.py {mismatch}  (integrator_ac on the schematic; tt 1.8 V, ss 1.62 V with "
          f"high passives, ff 1.98 V with low passives; tt_mm {seeds})")
    print("\n".join(table(points)))
    print()
    print("\n".join(conclusion(points)))


if __name__ == "__main__":
    main(*sys.argv[1:])
