"""The product error of a multiplier, from the 9 x 9 DC grid of its two inputs that the bench prints into its log."""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

POINTS = 9
CENTRE = POINTS // 2
STEP_MV = 25.0
FULL_SCALE_MV = 100.0
INPUTS_MV = tuple((index - CENTRE) * STEP_MV for index in range(POINTS))
GRID = re.compile(r"grid\s+([-+]?\d+)\s+([-+]?\d+)\s+(\S+)")


class ProductError(ValueError):
    pass


def read(text):
    """The grid lines (grid I J VALUE) of a bench log as a 9 x 9 array of out_p - out_n in V, indexed [I, J] by the
    rf and lo steps from -100 mV. Any other line that starts with grid (leading blanks aside) fails, and the rest of
    the log is skipped."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("grid"):
            continue
        match = GRID.fullmatch(line)
        if not match:
            raise ProductError(f"line {number} starts with grid but is not grid I J VALUE: {line[:80]!r}")
        rf, lo, word = int(match[1]), int(match[2]), match[3]
        if not (0 <= rf < POINTS and 0 <= lo < POINTS):
            raise ProductError(f"line {number} gives the point I = {rf}, J = {lo}, outside 0 to {POINTS - 1}")
        try:
            value = float(word)
        except ValueError:
            raise ProductError(f"line {number} holds {word[:40]!r}, which is not a number") from None
        if not math.isfinite(value):
            raise ProductError(f"line {number} holds {word}, which is not finite")
        if (rf, lo) in found:
            raise ProductError(f"line {number} gives the point I = {rf}, J = {lo} a second time")
        found[rf, lo] = value

    if not found:
        raise ProductError("the log has no grid lines")
    missing = [(rf, lo) for rf in range(POINTS) for lo in range(POINTS) if (rf, lo) not in found]
    if missing:
        rf, lo = missing[0]
        raise ProductError(f"the log lacks {len(missing)} of the {POINTS * POINTS} grid points, the first at I = {rf}, J = {lo}")

    values = numpy.empty((POINTS, POINTS))
    for (rf, lo), value in found.items():
        values[rf, lo] = value
    return values


@dataclass(frozen=True)
class Product:
    gain_v: float
    error_pct: float
    worst_rf_mv: float
    worst_lo_mv: float
    offset_v: float
    rf_feedthrough_pct: float
    lo_feedthrough_pct: float


def fit(values):
    """The gain g of the least-squares fit through the origin of the grid against x y, the inputs in units of the
    100 mV full scale, and the largest |v - g x y| in percent of |g| with its rf and lo in mV. The first point in the
    order I then J is taken when the largest deviation is shared. Also the value with both inputs at zero and, for
    each input, half the change of the output across its sweep with the other input at zero, in percent of g."""
    try:
        values = numpy.array(values, dtype=float)
    except (TypeError, ValueError):
        raise ProductError("the grid holds a value that is not a number") from None
    if values.shape != (POINTS, POINTS):
        raise ProductError(f"the grid has the shape {values.shape}, not ({POINTS}, {POINTS})")
    if not numpy.all(numpy.isfinite(values)):
        raise ProductError("the grid holds a value that is not finite")

    scale = numpy.array(INPUTS_MV) / FULL_SCALE_MV
    ideal = numpy.outer(scale, scale)
    with numpy.errstate(over="ignore", invalid="ignore"):
        gain = float(numpy.sum(values * ideal) / numpy.sum(ideal * ideal))
        if gain == 0 or not math.isfinite(gain):
            raise ProductError(f"the fitted gain is {gain!r}, so the grid has no product to compare against")
        deviation = numpy.abs(values - gain * ideal)
    if not numpy.all(numpy.isfinite(deviation)):
        raise ProductError("the deviation from the fitted product is not finite")

    # argmax takes the first of equal deviations in row-major order (I, then J)
    rf, lo = numpy.unravel_index(numpy.argmax(deviation), deviation.shape)
    error = 100 * float(deviation[rf, lo]) / abs(gain)
    if not math.isfinite(error):
        raise ProductError(f"the error is not finite with a fitted gain of {gain!r} V")

    return Product(
        gain_v=gain,
        error_pct=error,
        worst_rf_mv=INPUTS_MV[rf],
        worst_lo_mv=INPUTS_MV[lo],
        offset_v=float(values[CENTRE, CENTRE]),
        rf_feedthrough_pct=100 * float(values[-1, CENTRE] - values[0, CENTRE]) / 2 / gain,
        lo_feedthrough_pct=100 * float(values[CENTRE, -1] - values[CENTRE, 0]) / 2 / gain)


def figures(result):
    """{name: value} of the figures that main prints, in order."""
    return {"error_pct": result.error_pct, "gain_mv": result.gain_v * 1e3, "offset_mv": result.offset_v * 1e3,
            "rf_feedthrough_pct": result.rf_feedthrough_pct, "lo_feedthrough_pct": result.lo_feedthrough_pct,
            "worst_rf_mv": result.worst_rf_mv, "worst_lo_mv": result.worst_lo_mv}


# the sign-off tool's own set-up less ngbehavior=hsa, under which every point of this circuit's DC sweeps fell
# back to gmin or source stepping: a multiplier_grid run took about 5.5 min there against 36 s here
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10")
CODES = re.compile(r"^(\w+_code) = (-?\d+)$", re.M)


# the rest of the test cell, which the tool's netlist of the multiplier leaves out
TEST_CELL = (Path("cells/gm_cell.spice"), Path("cells/bias.spice"))


def simulate(bench, folder, header, netlist, others=TEST_CELL, seconds=1800):
    """Runs a bench deck (title line, body, .end) after the header and netlist that the sign-off tool writes for
    the corner and sample and the other cells' netlists, in folder, and returns its log; a failed or unfinished
    run is a ProductError."""
    lines = Path(bench).read_text().splitlines()
    ends = [number for number, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not lines or not lines[0].startswith("*") or not ends:
        raise ProductError(f"{bench} is not a deck with a title line and .end")
    folder = Path(folder)
    (folder / "spiceinit").mkdir(parents=True, exist_ok=True)
    (folder / "spiceinit" / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    for other in others:
        if not Path(other).is_file():
            raise ProductError(f"no netlist at {other}")
    deck = [lines[0], f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
            *(f".include {Path(other).resolve()}" for other in others), *lines[1:ends[-1]], ".end", ""]
    (folder / "grid.sp").write_text("\n".join(deck))
    environment = {**os.environ, "SPICE_USERINIT_DIR": str((folder / "spiceinit").resolve()), "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", "grid.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=seconds)
    except FileNotFoundError:
        raise ProductError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ProductError(f"ngspice did not finish {bench} within {seconds} s") from None
    log = done.stdout + done.stderr
    (folder / "grid.log").write_text(log)
    if done.returncode:
        raise ProductError(f"ngspice failed on {bench} (exit {done.returncode}), see {folder / 'grid.log'}")
    return log


def run(bench):
    """The figures of a bench run in the sign-off tool's folder, for its corner and sample."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise ProductError(f"{', '.join(missing)} not set: --run is for the sign-off tool's command benches")
    log = simulate(bench, os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    codes = {name: float(value) for name, value in CODES.findall(log)}
    return {**codes, **figures(fit(read(log)))}


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    try:
        if arguments[:1] == ["--run"]:
            if len(arguments) != 2:
                raise ProductError("usage: python -m sial_integrator.product --run BENCH")
            found = run(arguments[1])
            for name, value in found.items():
                print(f"{name} = {float(value)!r}")
            return 0
        if len(arguments) > 1:
            raise ProductError("usage: python -m sial_integrator.product [LOG | --run BENCH]")
        if arguments:
            path = Path(arguments[0])
        elif os.environ.get("SIGNOFF_DIR"):
            path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        else:
            raise ProductError("no log given and SIGNOFF_DIR is not set")
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise ProductError(f"cannot read {path}: {error.strerror or error}") from None
        found = figures(fit(read(text)))
    except (ProductError, OSError) as error:
        print(f"product: {error}", file=sys.stderr)
        return 1

    # printed in full because a rounded figure could cross its limit
    for name, value in found.items():
        print(f"{name} = {float(value)!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
