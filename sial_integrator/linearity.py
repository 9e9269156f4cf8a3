"""Large-signal against small-signal conductance of swept curves, read from ngspice wrdata files."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy

FIT_POINTS = 5


class LinearityError(ValueError):
    pass


def read(path, names):
    """The rows (swing, y of each name) of a DC sweep's wrdata file written with wr_vecnames, each vector as an x
    column and a y column; every x column must hold the same swing, in V."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise LinearityError(f"no sweep data at {path}") from None
    if not lines:
        raise LinearityError(f"{path} is empty")
    header = lines[0].split()
    wanted = [name.lower() for name in names]
    if len(header) != 2 * len(wanted) or [word.lower() for word in header[1::2]] != wanted:
        raise LinearityError(f"{path} has the columns {' '.join(header)}, not an x column and each of {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise LinearityError(f"line {number} of {path} has {len(words)} values, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise LinearityError(f"line {number} of {path} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise LinearityError(f"line {number} of {path} holds a value that is not finite")
        scale = values[0::2]
        if any(abs(x - scale[0]) > 1e-9 * max(1.0, abs(scale[0])) for x in scale):
            raise LinearityError(f"the x columns of line {number} of {path} disagree")
        # ngspice adds up the sweep step, so its zero comes out near 1e-17; the swing is rounded to 1 nV
        rows.append((round(scale[0], 9) + 0.0, *values[1::2]))
    if not rows:
        raise LinearityError(f"{path} has no rows")
    return rows


def curve(v, i, points=FIT_POINTS):
    """v and i as float arrays, checked: equal lengths, finite, distinct v, and enough points for the fit."""
    v, i = numpy.asarray(v, dtype=float), numpy.asarray(i, dtype=float)
    if v.ndim != 1 or v.shape != i.shape:
        raise LinearityError(f"the curve has {v.size} swings and {i.size} currents")
    if len(v) < points:
        raise LinearityError(f"the curve has {len(v)} points, fewer than the {points} of the fit at zero")
    if not (numpy.all(numpy.isfinite(v)) and numpy.all(numpy.isfinite(i))):
        raise LinearityError("the curve holds a value that is not finite")
    if len(numpy.unique(v)) != len(v):
        raise LinearityError("the curve has a swing twice")
    return v, i


def small_signal(v, i, points=FIT_POINTS):
    """The slope at zero swing of the polynomial through the points nearest zero."""
    v, i = curve(v, i, points)
    nearest = numpy.argsort(numpy.abs(v), kind="stable")[:points]
    if numpy.max(numpy.abs(v[nearest])) == 0:
        raise LinearityError("the curve has no swing")
    # scaled swing keeps the fit well conditioned at millivolt steps
    scale = numpy.max(numpy.abs(v[nearest]))
    fit = numpy.polyfit(v[nearest] / scale, i[nearest], points - 1)
    slope = fit[-2] / scale
    if slope == 0 or not math.isfinite(slope):
        raise LinearityError("the curve has no slope at zero")
    return float(slope)


def secant(v, i):
    """(swing, I / swing) of every point but the one at zero swing."""
    v, i = curve(v, i, points=1)
    return [(float(x), float(y / x)) for x, y in zip(v, i) if x != 0]


def secant_at(v, i, at):
    """I / v at a swing of the sweep, interpolated between its neighbours on the same side of zero."""
    if at == 0:
        raise LinearityError("the secant has no value at zero swing")
    side = sorted((x, g) for x, g in secant(v, i) if (x > 0) == (at > 0))
    if not side or not side[0][0] <= at <= side[-1][0]:
        raise LinearityError(f"the sweep does not reach {at * 1e3:g} mV")
    return float(numpy.interp(at, [x for x, _ in side], [g for _, g in side]))


def odd_part(v, i):
    """The odd part (I(v) - I(-v)) / 2 of a curve swept on both sides of zero, as swings and currents on both sides;
    the part of a curve that a differential pair keeps."""
    v, i = curve(v, i, points=1)
    found = dict(zip(v.tolist(), i.tolist()))
    swings = sorted(x for x in found if x > 0)
    if not swings:
        raise LinearityError("the curve has no positive swing")
    if missing := [x for x in swings if -x not in found]:
        raise LinearityError(f"the curve has no point at {-missing[0] * 1e3:g} mV")
    currents = [(found[x] - found[-x]) / 2 for x in swings]
    return ([-x for x in reversed(swings)] + [0.0] + swings,
            [-c for c in reversed(currents)] + [0.0] + currents)


def departure(v, i, fraction, sign=1, points=FIT_POINTS):
    """The least swing on the side of sign at which I / v differs from the small-signal conductance by fraction
    of it, interpolated between points; None when the curve stays inside to the end of its sweep."""
    if not 0 < fraction < 1:
        raise LinearityError(f"fraction {fraction!r} is not between 0 and 1")
    if sign not in (1, -1):
        raise LinearityError(f"sign {sign!r} is not 1 or -1")
    slope = small_signal(v, i, points)
    side = sorted((abs(x), g) for x, g in secant(v, i) if x * sign > 0)
    if not side:
        raise LinearityError(f"the curve has no point of sign {sign:+d}")
    before, inside = 0.0, 0.0
    for swing, conductance in side:
        off = abs(conductance / slope - 1)
        if off >= fraction:
            return before + (fraction - inside) * (swing - before) / (off - inside)
        before, inside = swing, off
    return None


def _checked(values):
    if not values:
        raise LinearityError("there is nothing to pick from")
    for name, value in values.items():
        if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)):
            raise LinearityError(f"{name}: {value!r} is not a number")
    return values


def least(values):
    """(name, value) of the least of {name: value}; None stands for a departure beyond the sweep, which is above
    every number, and the first name wins a tie."""
    values = _checked(values)
    numbers = {name: value for name, value in values.items() if value is not None}
    if not numbers:
        return next(iter(values)), None
    name = min(numbers, key=numbers.get)
    return name, numbers[name]


def greatest(values):
    """(name, value) of the greatest of {name: value}, every value a number; the first name wins a tie."""
    values = _checked(values)
    if missing := [name for name, value in values.items() if value is None]:
        raise LinearityError(f"{missing[0]} has no value")
    name = max(values, key=values.get)
    return name, values[name]


@dataclass(frozen=True)
class WeakInversion:
    """The exponential model of a self-connected inverter: n UT = 2 I / gm, eta = gds / gm, and the ratio of
    large-signal to small-signal conductance sinh(u) / u at u = (1 + eta) v / (n UT)."""
    n_ut: float
    eta: float
    u: float
    ratio: float


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise LinearityError(f"{name} = {value!r} is not a number above zero")
    return float(value)


def weak_inversion(current, gm, gds, swing):
    """The model's ratio at a node swing, from the unit's current, gm (nfet and pfet) and gds at its trip point."""
    for name, value in (("current", current), ("gm", gm), ("gds", gds), ("swing", swing)):
        _positive(name, value)
    n_ut = 2 * current / gm
    eta = gds / gm
    u = (1 + eta) * swing / n_ut
    return WeakInversion(n_ut, eta, u, math.sinh(u) / u)


def fitted_n_ut(ratio, eta, swing):
    """The n UT at which the model gives ratio at swing."""
    _positive("swing", swing)
    if isinstance(eta, bool) or not isinstance(eta, (int, float)) or not math.isfinite(eta) or eta < 0:
        raise LinearityError(f"eta = {eta!r} is not a number of zero or more")
    if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or not math.isfinite(ratio) or ratio <= 1:
        raise LinearityError(f"ratio = {ratio!r} is no expansion, so the model has no n UT for it")
    # sinh(u) / u rises from 1 at u = 0, so u is bisected
    low, high = 0.0, 1.0
    while math.sinh(high) / high < ratio:
        high *= 2
        if high > 700:
            raise LinearityError(f"ratio = {ratio!r} is beyond the model")
    for _ in range(100):
        middle = (low + high) / 2
        if math.sinh(middle) / middle < ratio:
            low = middle
        else:
            high = middle
    return (1 + eta) * swing / ((low + high) / 2)


@dataclass(frozen=True)
class Expansion:
    """A swept self-connected unit against the model at one node swing, both on the odd part of its current."""
    model: WeakInversion
    swing: float
    slope: float
    ratio: float

    @property
    def agreement(self):
        """The sweep's expansion (ratio less one) over the model's."""
        return (self.ratio - 1) / (self.model.ratio - 1)

    @property
    def fitted_n_ut(self):
        return fitted_n_ut(self.ratio, self.model.eta, self.swing)

    def agrees(self, tolerance):
        return abs(self.agreement - 1) <= tolerance


def expansion(v, i, current, gm, gds, swing):
    """The unit's swept current i (drawn from its node) over node swings v about its trip point, against the model
    of its op figures at swing."""
    swings, odd = odd_part(v, i)
    slope = small_signal(swings, odd)
    ratio = secant_at(swings, odd, swing) / slope
    return Expansion(weak_inversion(current, gm, gds, swing), float(swing), slope, ratio)
