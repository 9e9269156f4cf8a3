"""Input range of X1: the differential input at which its large-signal transconductance leaves gm1."""

import sys
import time
from dataclasses import dataclass
from pathlib import Path

import core_linearity
from sial_integrator import benches, calibration, cli, decks, linearity, runner, schematic, sizes, variants

SWEEP_V = (-0.2, 0.2, 0.001)
FRACTIONS = (0.02, 0.05)
SIGNS = {1: "+", -1: "-"}
VECTORS = ("i(ex1p)", "i(ex1n)")
CALIBRATION_FIGURES = ("vgm_v", "vtrip_v", *calibration.CODES)
WORKERS = 3
FOLDER = Path("build/studies/x1_range")


class StudyError(ValueError):
    pass


def x1_lines(text):
    """X1's units as the integrator writer gives them, with the gates on gp and gn, the drains on the held
    outputs x1_p and x1_n and the rail on the follower of vgm."""
    mapping = {"in_p": "gp", "in_n": "gn", "out_p": "x1_p", "out_n": "x1_n", "vgm": "cvgm", "vss": "0"}
    lines = []
    for name, kind, gate, drain, rail, ground, cell in core_linearity.core_lines(text):
        if kind != "x1":
            continue
        try:
            nodes = [mapping[node] for node in (gate, drain, rail, ground)]
        except KeyError as error:
            raise StudyError(f"{name} is on node {error.args[0]}, not on an input, an output or the rail") from None
        lines.append(f"xcopy_{name.lower()} {' '.join(nodes)} {cell}")
    sides = {line.split()[2] for line in lines}
    if sides != {"x1_p", "x1_n"}:
        raise StudyError("X1 does not drive both outputs")
    return lines


def calibration_run(folder, corner):
    """integrator_ac on the built core, for its code and its vgm and vtrip at that code."""
    table, cut = variants.tables()
    netlists = variants.write(Path(folder) / "cells" / "calibration", table, cut)
    bench = Path(folder) / "benches" / "integrator_ac.sp"
    bench.parent.mkdir(parents=True, exist_ok=True)
    bench.write_text(benches.text("integrator_ac", size=sizes.integrator(table, cut)))
    return runner.Run(f"{corner}_calibration", decks.bench(bench, decks.corner(corner), netlists), CALIBRATION_FIGURES)


def sweep_run(folder, corner, codes):
    table, cut = variants.tables()
    size = sizes.integrator(table, cut)
    core = schematic.integrator(table, cut, hold=False)
    netlists = variants.write(Path(folder) / "cells" / "sweep", table, cut, integrator=core)
    start, stop, step = SWEEP_V
    text = "\n".join([
        "* x1_range: X1 alone on the rail of the bias with the built core at its code, outputs held at vtrip",
        core_linearity.HELD_BIAS,
        core_linearity.instance(size),
        *core_linearity.code_sources(size, codes),
        "* the core's outputs shorted for op, as integrator_ac linearises it",
        "rsymmetric out_p out_n 1e-3",
        "* inputs about vtrip, and the outputs held at vtrip by followers that carry X1's current",
        "vin vin 0 dc 0",
        "bgp gp 0 v = v(cvtrip) + 0.5 * v(vin)",
        "bgn gn 0 v = v(cvtrip) - 0.5 * v(vin)",
        "ex1p x1_p 0 cvtrip 0 1",
        "ex1n x1_n 0 cvtrip 0 1",
        *x1_lines(core),
        core_linearity.BIAS_NODESET,
        ".control",
        core_linearity.HOLD_COMMANDS,
        f"dc vin {start:g} {stop:g} {step:g}",
        "set wr_vecnames",
        f"wrdata x1.txt {' '.join(VECTORS)}",
        ".endc",
        ".end",
        "",
    ])
    return core_linearity.written_run(folder, f"{corner}_sweep", text, corner, netlists, ("vgm_op", "vtrip_op"), ("x1.txt",))


@dataclass(frozen=True)
class Range:
    gm1_us: float
    # (fraction, sign): the input in V at which I / v leaves gm1 by fraction, None beyond the sweep
    departures: dict
    # I / v over gm1 at the ends of the sweep, + then -
    ends: tuple
    reach: float

    def lesser(self, fraction):
        return linearity.least({SIGNS[sign]: self.departures[fraction, sign] for sign in SIGNS})


def x1_range(path):
    """gm1 and the departures of the differential output current, drawn from x1_p less that from x1_n, over v;
    each follower carries into its output what X1 draws from it."""
    rows = linearity.read(path, VECTORS)
    v = [row[0] for row in rows]
    current = [row[2] - row[1] for row in rows]
    gm1 = linearity.small_signal(v, current)
    departures = {(fraction, sign): linearity.departure(v, current, fraction, sign) for fraction in FRACTIONS for sign in SIGNS}
    ends = (linearity.secant_at(v, current, max(v)) / gm1, linearity.secant_at(v, current, min(v)) / gm1)
    return Range(gm1 * 1e6, departures, ends, min(max(v), -min(v)))


def shown(value, reach):
    return f"beyond {reach * 1e3:g}" if value is None else f"{value * 1e3:.1f}"


def main(folder=FOLDER):
    started = time.perf_counter()
    folder = Path(folder)
    stamp = f"run at {cli.made()}"
    try:
        corners = tuple(decks.corners())
        first = runner.require(runner.run([calibration_run(folder, corner) for corner in corners], folder / "runs",
                                          workers=WORKERS))
        codes = {corner: calibration.codes(result.values) for corner, result in zip(corners, first)}
        sweeps = runner.require(runner.run([sweep_run(folder, corner, codes[corner]) for corner in corners],
                                           folder / "runs", workers=WORKERS))
        found = {corner: x1_range(result.folder / "x1.txt") for corner, result in zip(corners, sweeps)}
        least = {fraction: linearity.least({corner: found[corner].lesser(fraction)[1] for corner in corners})
                 for fraction in FRACTIONS}
    except (runner.RunError, decks.DeckError, calibration.CalibrationError, linearity.LinearityError, sizes.SizeError,
            variants.VariantError, core_linearity.StudyError, StudyError) as error:
        sys.exit(f"x1_range: {error}")
    seconds = time.perf_counter() - started

    print("# .venv/bin/python studies/x1_range.py")
    print(f"# {stamp}; schematic, X1's units as the integrator writer gives them today, on a follower of vgm held at the "
          "op of the bias with the built core at the code that integrator_ac calibrates (outputs shorted for op)")
    print("# inputs vtrip + v/2 and vtrip - v/2, outputs held at vtrip by voltage-controlled followers, v from "
          f"{SWEEP_V[0] * 1e3:g} mV to {SWEEP_V[1] * 1e3:g} mV in {SWEEP_V[2] * 1e3:g} mV steps; I is the current "
          "drawn from the p output less that from the n output, gm1 the slope of I at v = 0")
    print()
    print(f"{'corner':<10} {'code':>5} {'vgm (V)':>8} {'vtrip (V)':>9} {'gm1 (uS)':>9} "
          + " ".join(f"{f'{fraction * 100:g} % {label} (mV)':>15}" for fraction in FRACTIONS for label in ("+", "-", "lesser"))
          + f" {'I/v/gm1 +end':>12} {'I/v/gm1 -end':>12}")
    for corner, result in zip(corners, sweeps):
        figures = found[corner]
        cells = []
        for fraction in FRACTIONS:
            cells += [shown(figures.departures[fraction, sign], figures.reach) for sign in SIGNS]
            cells.append(shown(figures.lesser(fraction)[1], figures.reach))
        print(f"{corner:<10} {codes[corner].trim:>5} {result.values['vgm_op']:>8.4f} {result.values['vtrip_op']:>9.4f} "
              f"{figures.gm1_us:>9.0f} " + " ".join(f"{cell:>15}" for cell in cells)
              + f" {figures.ends[0]:>12.4f} {figures.ends[1]:>12.4f}")
    print()
    print("the calibration runs' vgm and vtrip at the same code, for the rail that the sweep holds")
    print(f"{'corner':<10} {'vgm (V)':>8} {'vtrip (V)':>9}")
    for corner, result in zip(corners, first):
        print(f"{corner:<10} {result.values['vgm_v']:>8.4f} {result.values['vtrip_v']:>9.4f}")
    print()
    for fraction in FRACTIONS:
        corner, value = least[fraction]
        print(f"least input at which I / v leaves gm1 by {fraction * 100:g} %: {shown(value, found[corner].reach)} mV "
              f"differential ({corner})")
    print(f"{len(first) + len(sweeps)} ngspice runs in {seconds:.0f} s wall clock, {WORKERS} workers")


if __name__ == "__main__":
    main(*sys.argv[1:])
