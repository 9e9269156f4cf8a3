from pathlib import Path

import numpy
import pytest

from sial_integrator import product

CASES = Path(__file__).parent / "cases"
GOOD = "product_grid.txt"
STEPS = [k / 4 for k in range(-4, 5)]
FIGURES = ("error_pct", "gain_mv", "offset_mv", "rf_feedthrough_pct", "lo_feedthrough_pct", "worst_rf_mv", "worst_lo_mv")


def grid(shape):
    """shape(x, y) at every point, x and y in units of the 100 mV full scale."""
    return numpy.array([[shape(x, y) for y in STEPS] for x in STEPS])


def log(values):
    return "".join(f"grid {rf} {lo} {values[rf, lo]:.9e}\n" for rf in range(9) for lo in range(9))


def exact(x, y):
    return 0.025 * x * y


# fitted product

def test_exact_product():
    found = product.fit(grid(exact))
    assert found.gain_v == pytest.approx(0.025)
    assert found.error_pct == pytest.approx(0, abs=1e-12)
    assert found.offset_v == found.rf_feedthrough_pct == found.lo_feedthrough_pct == 0


# 25 mV of product, 4 mV of rf compression (x^3 y), 1 mV of offset, 0.5 mV and -0.2 mV of feedthrough
GAIN, COMPRESSION, OFFSET, RF, LO = 0.025, 0.004, 0.001, 0.0005, -0.0002


def distorted(x, y):
    return OFFSET + GAIN * x * y - COMPRESSION * x ** 3 * y + RF * x + LO * y


def test_distorted_product_against_hand_sums():
    # the offset and feedthrough sum to nothing against x y, and x^3 y adds sum(x^4) sum(y^2) to sum(v x y)
    second = sum(k ** 2 for k in range(-4, 5)) / 4 ** 2
    fourth = sum(k ** 4 for k in range(-4, 5)) / 4 ** 4
    assert (second, fourth) == (3.75, 2.765625)
    gain = GAIN - COMPRESSION * fourth / second

    # v - g x y = offset + compression (fourth / second - x^2) x y + rf x + lo y peaks at x = 1, y = -1
    worst = OFFSET + COMPRESSION * (1 - fourth / second) + RF - LO
    assert (gain, worst) == pytest.approx((0.02205, 0.00275))

    found = product.fit(grid(distorted))
    assert found.gain_v == pytest.approx(gain)
    assert found.error_pct == pytest.approx(100 * worst / gain)
    assert (found.worst_rf_mv, found.worst_lo_mv) == (100, -100)
    assert found.offset_v == pytest.approx(OFFSET)
    assert found.rf_feedthrough_pct == pytest.approx(100 * RF / gain)
    assert found.lo_feedthrough_pct == pytest.approx(100 * LO / gain)


def test_pure_offset_ties_at_the_first_point():
    # powers of two keep every sum exact, so all 81 deviations equal the offset
    gain, offset = 2 ** -5, 2 ** -11
    found = product.fit(grid(lambda x, y: gain * x * y + offset))
    assert found.gain_v == gain
    assert found.error_pct == 100 * offset / gain == 1.5625
    assert (found.worst_rf_mv, found.worst_lo_mv) == (-100, -100)
    assert found.offset_v == offset
    assert found.rf_feedthrough_pct == found.lo_feedthrough_pct == 0


@pytest.mark.parametrize("percent", [5.01, 4.99])
def test_deviation_either_side_of_five_percent(percent):
    # a step at lo = 0 lies where x y is zero, so the gain stays 25 mV
    values = grid(exact)
    values[2, 4] += percent / 100 * 0.025
    found = product.fit(values)
    assert found.gain_v == pytest.approx(0.025)
    assert found.error_pct == pytest.approx(percent)
    assert (found.error_pct > 5) == (percent > 5)
    assert (found.worst_rf_mv, found.worst_lo_mv) == (-50, 0)


def test_larger_deviation_first_and_last():
    # 3 mV where x y = 0.375 and 2 mV where x y = -0.5625 add nothing to sum(v x y)
    first = grid(exact)
    first[1, 2] += 0.003
    first[7, 1] += 0.002
    last = first[::-1, ::-1]
    for values, place in ((first, (-75, -50)), (last, (75, 50))):
        found = product.fit(values)
        assert found.gain_v == pytest.approx(0.025)
        assert found.error_pct == pytest.approx(12)
        assert (found.worst_rf_mv, found.worst_lo_mv) == place


@pytest.mark.parametrize("values, message", [
    (numpy.zeros((9, 8)), "shape"),
    (numpy.zeros((9, 9)), "fitted gain is 0"),
    (numpy.where(numpy.eye(9, dtype=bool), numpy.inf, grid(exact)), "not finite"),
])
def test_unfit_grids_fail(values, message):
    with pytest.raises(product.ProductError, match=message):
        product.fit(values)


# log reader

def test_reads_the_grid_among_other_lines(case):
    values = product.read(case(GOOD))
    assert values.shape == (9, 9)
    assert values[0, 0] == pytest.approx(distorted(-1, -1))
    assert values[8, 3] == pytest.approx(distorted(1, -0.25))


@pytest.mark.parametrize("old, new, message", [
    ("grid 3 5 ", "* grid 3 5 ", "lacks 1 of the 81 grid points, the first at I = 3, J = 5"),
    ("grid 3 5 ", "grid 3 6 ", "point I = 3, J = 6 a second time"),
    ("grid 3 5 ", "grid 3, 5 ", "is not grid I J VALUE"),
    ("grid 3 5 ", "grid 3 9 ", "I = 3, J = 9, outside 0 to 8"),
    ("grid 3 5 ", "grid -1 5 ", "I = -1, J = 5, outside 0 to 8"),
    ("grid 3 5 -7.218750e-04", "grid 3 5 nan", "nan, which is not finite"),
    ("grid 3 5 -7.218750e-04", "grid 3 5 -inf", "-inf, which is not finite"),
    ("grid 3 5 -7.218750e-04", "grid 3 5 -7.21.50e-04", "not a number"),
])
def test_garbled_logs_fail(case, old, new, message):
    text = case(GOOD)
    assert old in text
    with pytest.raises(product.ProductError, match=message):
        product.read(text.replace(old, new, 1))


def test_log_without_grid_fails(case):
    text = "".join(line for line in case(GOOD).splitlines(True) if not line.startswith("grid"))
    with pytest.raises(product.ProductError, match="no grid lines"):
        product.read(text)


def test_logged_grid_reads_back():
    values = grid(distorted)
    assert product.read(log(values)) == pytest.approx(values, rel=1e-9)


# command

def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_main_prints_the_figures(capsys):
    assert product.main([str(CASES / GOOD)]) == 0
    found = printed(capsys.readouterr().out)
    assert tuple(found) == FIGURES
    assert found["gain_mv"] == pytest.approx(22.05, rel=1e-6)
    assert found["error_pct"] == pytest.approx(100 * 0.00275 / 0.02205, rel=1e-6)
    assert found["offset_mv"] == pytest.approx(1)
    assert (found["worst_rf_mv"], found["worst_lo_mv"]) == (100, -100)


def test_main_reads_the_signoff_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log(grid(exact)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert product.main([]) == 0
    assert printed(capsys.readouterr().out)["gain_mv"] == pytest.approx(25)


def test_main_fails_without_a_log(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert product.main([]) == 1
    assert product.main([str(tmp_path / "none.log")]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "SIGNOFF_DIR is not set" in output.err and "cannot read" in output.err


def test_main_fails_on_a_garbled_log(tmp_path, case, capsys):
    path = tmp_path / "run.log"
    path.write_text(case(GOOD).replace("grid 4 4 ", "grid 4 4 1.0e-03 ", 1))
    assert product.main([str(path)]) == 1
    output = capsys.readouterr()
    assert "error_pct" not in output.out
    assert "is not grid I J VALUE" in output.err


def test_run_needs_the_signoff_folders(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert product.main(["--run", "benches/multiplier_grid.sp"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_simulate_refuses_a_deck_without_end(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("* no end\nv1 a 0 1\n")
    with pytest.raises(product.ProductError, match="title line and .end"):
        product.simulate(bench, tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice")


def test_simulate_refuses_a_missing_netlist(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("* bench\nv1 a 0 1\n.end\n")
    with pytest.raises(product.ProductError, match="no netlist at"):
        product.simulate(bench, tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice",
                         others=[tmp_path / "absent.spice"])


def test_simulate_fails_when_ngspice_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("* bench\nx1 a b nosuchcell\n.end\n")
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    with pytest.raises(product.ProductError, match="ngspice failed"):
        product.simulate(bench, tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice", others=[])
