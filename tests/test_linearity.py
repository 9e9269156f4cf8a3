import math
from pathlib import Path

import numpy
import pytest

from sial_integrator import linearity, runner

CASES = Path(__file__).parent / "cases"
NAMES = ("i(vswing)", "cm")


def root(function, low, high):
    for _ in range(200):
        middle = (low + high) / 2
        if (function(low) > 0) == (function(middle) > 0):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def written(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    return path


# reader

def test_reads_rows():
    rows = linearity.read(CASES / "linearity_sweep.txt", NAMES)
    assert len(rows) == 5
    assert rows[2] == pytest.approx((0.02, -4.008e-6, 0.62004))


def test_missing_file_fails(tmp_path):
    with pytest.raises(linearity.LinearityError, match="no sweep data"):
        linearity.read(tmp_path / "none.txt", NAMES)


def test_empty_file_fails(tmp_path):
    with pytest.raises(linearity.LinearityError, match="is empty"):
        linearity.read(written(tmp_path, ""), NAMES)


def test_header_alone_fails(tmp_path, case):
    header = case("linearity_sweep.txt").splitlines()[0]
    with pytest.raises(linearity.LinearityError, match="no rows"):
        linearity.read(written(tmp_path, header + "\n"), NAMES)


def test_missing_column_fails(tmp_path, case):
    lines = case("linearity_sweep.txt").splitlines()
    text = "\n".join(" ".join(line.split()[:2]) for line in lines) + "\n"
    with pytest.raises(linearity.LinearityError, match="not an x column and each of i\\(vswing\\) cm"):
        linearity.read(written(tmp_path, text), NAMES)


def test_other_column_fails(case):
    with pytest.raises(linearity.LinearityError, match="not an x column"):
        linearity.read(CASES / "linearity_sweep.txt", ("i(vswing)", "v(out_p)"))


@pytest.mark.parametrize("old, new, message", [
    ("-4.00800000e-06", "-4.0O800000e-06", "line 4 .* not a number"),
    ("-4.00800000e-06", "", "line 4 .* 3 values, not 4"),
    ("-4.00800000e-06", "nan", "line 4 .* not finite"),
    ("-4.00800000e-06", "inf", "line 4 .* not finite"),
    ("2.00000000e-02  6.20040000e-01", "2.10000000e-02  6.20040000e-01", "x columns of line 4 .* disagree"),
])
def test_garbled_line_fails(tmp_path, case, old, new, message):
    text = case("linearity_sweep.txt")
    assert old in text
    with pytest.raises(linearity.LinearityError, match=message):
        linearity.read(written(tmp_path, text.replace(old, new, 1)), NAMES)


def test_too_few_rows_fail(tmp_path, case):
    lines = case("linearity_sweep.txt").splitlines()
    rows = linearity.read(written(tmp_path, "\n".join(lines[:4]) + "\n"), NAMES)
    with pytest.raises(linearity.LinearityError, match="3 points, fewer than the 5"):
        linearity.small_signal([row[0] for row in rows], [row[1] for row in rows])


def test_swing_near_zero_reads_as_zero(tmp_path, case):
    text = case("linearity_sweep.txt").replace(" 0.00000000e+00 -0.00000000e+00  0.00000000e+00",
                                               " 6.93889390e-17 -0.00000000e+00  6.93889390e-17", 1)
    assert "6.93889390e-17" in text
    assert linearity.read(written(tmp_path, text), NAMES)[0][0] == 0.0


def test_empty_line_fails(tmp_path, case):
    lines = case("linearity_sweep.txt").splitlines()
    text = "\n".join([*lines[:3], "", *lines[3:]]) + "\n"
    with pytest.raises(linearity.LinearityError, match="line 4 .* 0 values"):
        linearity.read(written(tmp_path, text), NAMES)


# known curves: a tanh, a cubic and a sinh, each with the closed form of every reading

TANH_SCALE, TANH_GAIN = 0.1, 1e-4
CUBIC_GAIN, CUBIC = 1e-3, 10.0
SWINGS = numpy.round(numpy.arange(-0.4, 0.4005, 0.002), 9)


def tanh_curve(v):
    return TANH_GAIN * numpy.tanh(numpy.asarray(v) / TANH_SCALE)


def cubic_curve(v):
    v = numpy.asarray(v)
    return CUBIC_GAIN * (v - CUBIC * v ** 3)


@pytest.mark.parametrize("shape, slope", [(tanh_curve, TANH_GAIN / TANH_SCALE), (cubic_curve, CUBIC_GAIN)])
def test_small_signal_of_known_curves(shape, slope):
    assert linearity.small_signal(SWINGS, shape(SWINGS)) == pytest.approx(slope, rel=0.01)


@pytest.mark.parametrize("at", [0.051, -0.051, 0.183, -0.183])
def test_secant_of_tanh(at):
    expected = TANH_GAIN * math.tanh(at / TANH_SCALE) / at
    assert linearity.secant_at(SWINGS, tanh_curve(SWINGS), at) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("at", [0.051, -0.051, 0.183, -0.183])
def test_secant_of_a_cubic(at):
    expected = CUBIC_GAIN * (1 - CUBIC * at ** 2)
    assert linearity.secant_at(SWINGS, cubic_curve(SWINGS), at) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("shape", [tanh_curve, cubic_curve])
def test_secant_lists_every_swing_but_zero(shape):
    found = linearity.secant(SWINGS, shape(SWINGS))
    assert len(found) == len(SWINGS) - 1
    for swing, value in found:
        assert value == pytest.approx(float(shape(swing)) / swing, rel=0.01)


@pytest.mark.parametrize("shape", [tanh_curve, cubic_curve])
def test_odd_part_of_known_curves_with_an_even_part(shape):
    swings, currents = linearity.odd_part(SWINGS, shape(SWINGS) + 3e-6 + 2e-4 * SWINGS ** 2)
    assert swings == pytest.approx(list(SWINGS), abs=1e-12)
    assert currents == pytest.approx(list(shape(SWINGS)), rel=0.01, abs=1e-12)


@pytest.mark.parametrize("fraction", [0.02, 0.05])
@pytest.mark.parametrize("sign", [1, -1])
def test_departure_of_a_two_sided_cubic(fraction, sign):
    found = linearity.departure(SWINGS, cubic_curve(SWINGS), fraction, sign)
    assert found == pytest.approx(math.sqrt(fraction / CUBIC), rel=0.01)


def sinh_curve(v, current=15e-6, n_ut=0.047, eta=0.064):
    return 2 * current * numpy.sinh((1 + eta) * numpy.asarray(v) / n_ut)


@pytest.mark.parametrize("swing", [0.02, 0.05, 0.08])
def test_expansion_of_a_sinh_curve_meets_the_model(swing):
    v = numpy.round(numpy.arange(-0.1, 0.1005, 0.002), 9)
    current, n_ut, eta = 15e-6, 0.047, 0.064
    gm = 2 * current / n_ut
    found = linearity.expansion(v, sinh_curve(v), current, gm, eta * gm, swing)
    assert found.model.ratio == pytest.approx(math.sinh((1 + eta) * swing / n_ut) / ((1 + eta) * swing / n_ut))
    assert found.slope == pytest.approx(gm * (1 + eta), rel=0.01)
    assert found.ratio == pytest.approx(found.model.ratio, rel=0.01)
    assert found.agreement == pytest.approx(1, abs=0.01)
    assert found.fitted_n_ut == pytest.approx(n_ut, rel=0.01)


def test_expansion_of_a_one_sided_sweep_fails():
    v = numpy.round(numpy.arange(0, 0.1005, 0.002), 9)
    with pytest.raises(linearity.LinearityError, match="no point at"):
        linearity.expansion(v, sinh_curve(v), 15e-6, 6.4e-4, 4e-5, 0.05)


@pytest.mark.parametrize("agreement, agrees", [(0.701, True), (0.699, False), (1.299, True), (1.301, False)])
def test_agreement_just_inside_and_past_the_tolerance(agreement, agrees):
    model = linearity.weak_inversion(10e-6, 400e-6, 40e-6, 0.05)
    found = linearity.Expansion(model, 0.05, 4.4e-4, 1 + agreement * (model.ratio - 1))
    assert found.agreement == pytest.approx(agreement)
    assert found.agrees(0.3) is agrees


@pytest.mark.parametrize("u", [0.4, 2.5])
def test_fitted_n_ut_inverts_the_model(u):
    assert linearity.fitted_n_ut(math.sinh(u) / u, 0.1, 0.05) == pytest.approx(1.1 * 0.05 / u, rel=1e-6)


@pytest.mark.parametrize("ratio, eta, swing", [(1.0, 0.1, 0.05), (0.9, 0.1, 0.05), (math.nan, 0.1, 0.05),
                                               (1.2, -0.1, 0.05), (1.2, 0.1, 0.0), (1e308, 0.1, 0.05)])
def test_fitted_n_ut_of_garbled_figures_fails(ratio, eta, swing):
    with pytest.raises(linearity.LinearityError):
        linearity.fitted_n_ut(ratio, eta, swing)


# small-signal and secant conductance

def test_small_signal_of_a_curve_with_offset_and_curvature():
    v = numpy.arange(0, 0.041, 0.01)
    assert linearity.small_signal(v, 1e-6 + 2e-4 * v + 3e-3 * v ** 2 - 5e-3 * v ** 3) == pytest.approx(2e-4, rel=1e-9)


def test_small_signal_takes_the_points_nearest_zero():
    v = numpy.arange(-0.2, 0.2005, 0.001)
    current = numpy.where(numpy.abs(v) < 0.0025, 3e-3 * v, 1.0)
    assert linearity.small_signal(v, current) == pytest.approx(3e-3, rel=1e-6)


def test_secant_at_interpolates_on_its_side():
    v = [-0.02, -0.01, 0.0, 0.01, 0.02]
    current = [-6e-6, -2e-6, 0.0, 1e-6, 4e-6]
    assert linearity.secant_at(v, current, 0.015) == pytest.approx(1.5e-4)
    assert linearity.secant_at(v, current, -0.015) == pytest.approx(2.5e-4)


@pytest.mark.parametrize("at", [0.021, -0.021, 0.0])
def test_secant_outside_the_sweep_fails(at):
    with pytest.raises(linearity.LinearityError):
        linearity.secant_at([-0.02, -0.01, 0.0, 0.01, 0.02], [-2e-6, -1e-6, 0.0, 1e-6, 2e-6], at)


def test_odd_part_drops_the_even_part():
    v = numpy.round(numpy.arange(-0.05, 0.0501, 0.01), 6)
    swings, currents = linearity.odd_part(v, 1e-4 * v + 2e-3 * v ** 2 + 1e-3 * v ** 3)
    assert swings == pytest.approx(list(v), abs=1e-12)
    assert currents == pytest.approx(list(1e-4 * v + 1e-3 * v ** 3), abs=1e-15)


def test_odd_part_of_a_one_sided_curve_fails():
    with pytest.raises(linearity.LinearityError, match="no point at -30 mV"):
        linearity.odd_part([-0.02, -0.01, 0.0, 0.01, 0.02, 0.03], [0.0] * 6)


# departure

@pytest.mark.parametrize("fraction", [0.02, 0.05])
@pytest.mark.parametrize("sign", [1, -1])
def test_departure_of_tanh(fraction, sign):
    scale = 0.1
    v = numpy.arange(-0.4, 0.4005, 0.002)
    expected = scale * root(lambda u: math.tanh(u) / u - (1 - fraction), 1e-3, 3.0)
    found = linearity.departure(v, scale * numpy.tanh(v / scale), fraction, sign)
    assert found == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("fraction", [0.02, 0.05])
def test_departure_of_a_cubic(fraction):
    gain, cubic = 1e-3, 10.0
    v = numpy.arange(0, 0.4005, 0.01)
    found = linearity.departure(v, gain * (v - cubic * v ** 3), fraction)
    assert found == pytest.approx(math.sqrt(fraction / cubic), rel=0.01)


def test_expansion_departs_as_compression_does():
    v = numpy.arange(0, 0.4005, 0.01)
    assert linearity.departure(v, 1e-3 * (v + 10 * v ** 3), 0.05) == pytest.approx(math.sqrt(0.005), rel=0.01)


def test_curve_that_never_departs_gives_none():
    v = numpy.arange(-0.2, 0.2005, 0.001)
    assert linearity.departure(v, 3e-3 * v, 0.02) is None
    assert linearity.departure(v, 3e-3 * v, 0.02, sign=-1) is None


@pytest.mark.parametrize("last, departs", [(0.0201, True), (0.0199, False)])
def test_departure_just_past_and_inside_the_fraction(last, departs):
    # a cubic whose last point of the sweep sits at the deviation given
    v = numpy.arange(0, 0.2005, 0.01)
    cubic = last / 0.2 ** 2
    found = linearity.departure(v, 1e-3 * (v - cubic * v ** 3), 0.02)
    if departs:
        assert 0.19 < found < 0.2
    else:
        assert found is None


def test_departure_on_one_side_only():
    v = numpy.arange(-0.2, 0.2005, 0.01)
    current = numpy.where(v > 0, 1e-3 * (v - 10 * v ** 3), 1e-3 * v)
    assert linearity.departure(v, current, 0.02, sign=1) == pytest.approx(math.sqrt(0.002), rel=0.01)
    assert linearity.departure(v, current, 0.02, sign=-1) is None


@pytest.mark.parametrize("v, current, message", [
    ([0, 0.01, 0.02, 0.03, 0.04], [0, 1, 2, math.nan, 4], "not finite"),
    ([0, 0.01, 0.02, 0.03, 0.04], [0, 1, 2, 3], "5 swings and 4 currents"),
    ([0, 0.01, 0.02, 0.03], [0, 1, 2, 3], "fewer than the 5"),
    ([0, 0.01, 0.01, 0.03, 0.04], [0, 1, 2, 3, 4], "a swing twice"),
    ([0, 0.01, 0.02, 0.03, 0.04], [0, 0, 0, 0, 0], "no slope"),
    ([-0.04, -0.03, -0.02, -0.01, 0], [-4, -3, -2, -1, 0], "no point of sign"),
])
def test_garbled_curve_fails(v, current, message):
    with pytest.raises(linearity.LinearityError, match=message):
        linearity.departure(v, current, 0.02)


@pytest.mark.parametrize("fraction, sign", [(0.0, 1), (1.0, 1), (0.02, 0)])
def test_wrong_fraction_or_sign_fails(fraction, sign):
    with pytest.raises(linearity.LinearityError):
        linearity.departure([0, 0.01, 0.02, 0.03, 0.04], [0, 1, 2, 3, 4], fraction, sign)


# picks

@pytest.mark.parametrize("values, expected", [
    ({"plus": 0.031, "minus": 0.029}, ("minus", 0.029)),
    ({"minus": 0.029, "plus": 0.031}, ("minus", 0.029)),
    ({"plus": 0.029, "minus": 0.031}, ("plus", 0.029)),
    ({"minus": 0.031, "plus": 0.029}, ("plus", 0.029)),
    ({"plus": None, "minus": 0.031}, ("minus", 0.031)),
    ({"minus": 0.031, "plus": None}, ("minus", 0.031)),
    ({"plus": None, "minus": None}, ("plus", None)),
])
def test_least(values, expected):
    assert linearity.least(values) == expected


@pytest.mark.parametrize("values, expected", [
    ({"self": 562.0, "cross": 317.0}, ("self", 562.0)),
    ({"cross": 317.0, "self": 562.0}, ("self", 562.0)),
    ({"self": -562.0, "cross": 317.0}, ("cross", 317.0)),
    ({"cross": 317.0, "self": -562.0}, ("cross", 317.0)),
])
def test_greatest(values, expected):
    assert linearity.greatest(values) == expected


@pytest.mark.parametrize("pick", [linearity.least, linearity.greatest])
@pytest.mark.parametrize("values", [{}, {"typical": math.nan}, {"typical": "0.03"}, {"typical": True}])
def test_pick_of_garbled_values_fails(pick, values):
    with pytest.raises(linearity.LinearityError):
        pick(values)


def test_greatest_of_a_missing_value_fails():
    with pytest.raises(linearity.LinearityError, match="cross has no value"):
        linearity.greatest({"self": 1.0, "cross": None})


# weak-inversion model

def test_weak_inversion_of_known_figures():
    model = linearity.weak_inversion(current=10e-6, gm=400e-6, gds=40e-6, swing=0.05)
    assert (model.n_ut, model.eta, model.u) == pytest.approx((0.05, 0.1, 1.1))
    assert model.ratio == pytest.approx(math.sinh(1.1) / 1.1)


@pytest.mark.parametrize("figures", [dict(current=0.0), dict(gm=-1e-4), dict(gds=math.nan), dict(swing=0.0)])
def test_weak_inversion_of_garbled_figures_fails(figures):
    with pytest.raises(linearity.LinearityError, match="not a number above zero"):
        linearity.weak_inversion(**{**dict(current=10e-6, gm=400e-6, gds=40e-6, swing=0.05), **figures})


# one self-connected gm_cell at slow_cold, swept by studies/core_linearity.py

UNIT_FIGURES = ("unit_gm_us", "unit_gds_us", "unit_current_ua")


def unit_expansion(case, op="linearity_unit_slow_cold_op.txt"):
    values = runner.read_log(case(op), UNIT_FIGURES)
    rows = linearity.read(CASES / "linearity_unit_slow_cold.txt", ("i(vunit)",))
    return linearity.expansion([row[0] for row in rows], [-row[1] for row in rows], values["unit_current_ua"] * 1e-6,
                               values["unit_gm_us"] * 1e-6, values["unit_gds_us"] * 1e-6, 0.05)


def test_unit_sweep_gives_the_study_figures(case):
    found = unit_expansion(case)
    assert (found.model.n_ut, found.model.eta) == pytest.approx((0.04720, 0.06405), abs=1e-5)
    assert found.model.ratio == pytest.approx(1.2257, abs=1e-4)
    assert found.slope == pytest.approx(707.7e-6, rel=1e-3)
    assert found.ratio == pytest.approx(1.1417, abs=1e-4)


@pytest.mark.xfail(strict=True, reason="the unit sits in moderate inversion at slow_cold (gm / I about 21 per volt a "
                                       "device), and its swept expansion is 0.63 of the exponential model's")
def test_unit_sweep_meets_the_weak_inversion_model(case):
    assert unit_expansion(case).agrees(0.3)


def test_unit_op_without_gds_fails(tmp_path, case):
    text = "\n".join(line for line in case("linearity_unit_slow_cold_op.txt").splitlines() if "gds" not in line)
    (tmp_path / "op.txt").write_text(text)
    with pytest.raises(runner.RunError, match="unit_gds_us"):
        unit_expansion(lambda name: (tmp_path / name).read_text(), "op.txt")
