import math
from pathlib import Path

import pytest
import sympy as sp

from sial_integrator import equations as eq
from sial_integrator import studies

FIXTURES = Path(__file__).parent / "fixtures"


# inverter: beta = 1 mA/V2 on both, V_TN = 0.5 V, |V_TP| = 0.45 V, V_dd = 1.4 V, V_ss = 0
#   gm = 1e-3 * (1.4 - 0.45 - 0 - 0.5) = 450 uS
#   trip = (0.5 + 1.4 - 0.45) / 2 = 0.725 V
#   I = 0.5e-3 * (0.725 - 0.5)^2 = 25.3125 uA
#   (1.40) at the trip point: 1e-3 * (1.4 - 0.725 - 0.45) = 225 uS, half of gm

def test_inverter_equal_betas():
    result = eq.inverter(1e-3, 1e-3, 0.5, 0.45, 1.4)
    assert result.gm == pytest.approx(450e-6, rel=1e-9)
    assert result.trip == pytest.approx(0.725, rel=1e-9)
    assert result.current == pytest.approx(25.3125e-6, rel=1e-9)
    assert result.gm_section_332 == pytest.approx(225e-6, rel=1e-9)


# beta_n = 2 mA/V2, beta_p = 0.5 mA/V2, so sqrt(beta_n / beta_p) = 2:
#   trip = (2 * 0.5 + 0.95) / 3 = 0.65 V, overdrives 0.15 V and 0.30 V
#   gm = 2e-3 * 0.15 + 0.5e-3 * 0.30 = 450 uS, I = 1e-3 * 0.15^2 = 22.5 uA

def test_inverter_unequal_betas():
    result = eq.inverter(2e-3, 0.5e-3, 0.5, 0.45, 1.4)
    assert result.trip == pytest.approx(0.65, rel=1e-9)
    assert result.gm == pytest.approx(450e-6, rel=1e-9)
    assert result.current == pytest.approx(22.5e-6, rel=1e-9)


def test_inverter_with_negative_rail():
    shifted = eq.inverter(1e-3, 1e-3, 0.5, 0.45, 1.0, vss=-0.4)
    assert shifted.gm == pytest.approx(450e-6, rel=1e-9)
    assert shifted.trip == pytest.approx(0.325, rel=1e-9)


def test_quadratic_term_vanishes_at_equal_betas():
    assert eq.quadratic_term.subs({eq.beta_n: 2e-3, eq.beta_p: 0.5e-3}) == pytest.approx(0.75e-3)
    assert eq.quadratic_term.subs({eq.beta_n: eq.beta, eq.beta_p: eq.beta}) == 0


def test_gm_forms_agree():
    assert sp.simplify(eq.gm_equal_beta - eq.beta * (eq.v_dd - eq.v_tp - eq.v_ss - eq.v_tn)) == 0
    assert sp.simplify(eq.gm_balanced - eq.gm_balanced_form) == 0
    assert eq.constant_term == 0
    assert eq.gm_section_332_ratio.subs({eq.beta_n: eq.beta, eq.beta_p: eq.beta}) == sp.Rational(1, 2)


def test_supply_just_below_both_thresholds_fails():
    with pytest.raises(eq.EquationError, match="both devices would be off"):
        eq.inverter(1e-3, 1e-3, 0.5, 0.45, 0.95)
    assert eq.inverter(1e-3, 1e-3, 0.5, 0.45, 0.951).gm == pytest.approx(1e-6, rel=1e-6)


@pytest.mark.parametrize("arguments, words", [
    ((-1e-3, 1e-3, 0.5, 0.45, 1.4), "beta_n = -0.001 must be above zero"),
    ((1e-3, "1 mA/V2", 0.5, 0.45, 1.4), "beta_p = '1 mA/V2' is not a number"),
    ((1e-3, 1e-3, None, 0.45, 1.4), "V_TN = None is not a number"),
    ((1e-3, 1e-3, 0.5, float("inf"), 1.4), "is not finite"),
    ((1e-3, 1e-3, 0.5, 0.45, True), "is not a number"),
])
def test_garbled_inverter_input_fails(arguments, words):
    with pytest.raises(eq.EquationError, match=words):
        eq.inverter(*arguments)


# network: g_mb = 100 uS self-connected, g_ma = 80 uS cross-coupled: 20 uS differential, 180 uS common mode

def test_network_conductances():
    values = {eq.gm_b: 100e-6, eq.gm_a: 80e-6}
    assert float(eq.network_differential.subs(values)) == pytest.approx(20e-6)
    assert float(eq.network_common.subs(values)) == pytest.approx(180e-6)


# Nauta node: gm1 = 1 mS, gds1 = 0.1 mS, r = 0.5, k = 1.2, C = 200 fF
#   G = 0.1 + 0.5 * 0.1 * 2.2 + 0.5 * 1 * (1 - 1.2) = 0.11 mS, gain 1 / 0.11 = 9.09, 19.17 dB
#   G common = 0.1 + 0.5 * 2.2 * 1.1 = 1.31 mS, UGF = 1e-3 / (2 pi 200e-15) = 795.8 MHz

def test_integrator_point():
    result = eq.integrator(1e-3, 1e-4, 0.5, 1.2, 200e-15)
    assert result.conductance == pytest.approx(0.11e-3)
    assert result.common_conductance == pytest.approx(1.31e-3)
    assert result.gain_db == pytest.approx(20 * math.log10(1 / 0.11))
    assert result.ugf_hz == pytest.approx(795.77e6, rel=1e-5)
    assert result.stable


def test_integrator_latches_past_k_limit():
    assert not eq.integrator(1e-3, 1e-4, 0.5, 1.45, 200e-15).stable


# k window at gm/gds = 10, r = 0.5, 26 dB (A = 10^1.3 = 19.953):
#   k below (0.1 * 1.5 + 0.5) / (0.5 * 0.9) = 1.44444
#   k at least (0.65 - 1 / 19.953) / 0.45 = 1.33307

def test_k_window_hand_values():
    common, (window,) = eq.k_window([10.0])
    assert window.high == pytest.approx(0.65 / 0.45, rel=1e-9)
    assert window.low == pytest.approx((0.65 - 10 ** -1.3) / 0.45, rel=1e-9)
    assert common == window


@pytest.mark.parametrize("step", [-1e-6, 1e-6])
def test_k_just_past_gain_limit(step):
    _, (window,) = eq.k_window([10.0])
    k = window.low + step
    gain = eq.integrator(1e-3, 1e-4, 0.5, k, 200e-15).gain_db
    assert (gain >= 26.0) == (step > 0)
    assert window.holds(k) == (step > 0)


@pytest.mark.parametrize("step", [-1e-6, 1e-6])
def test_k_just_past_stability_limit(step):
    _, (window,) = eq.k_window([10.0])
    k = window.high + step
    assert eq.integrator(1e-3, 1e-4, 0.5, k, 200e-15).stable == (step < 0)
    assert window.holds(k) == (step < 0)


def test_k_window_takes_the_worst_in_either_order():
    forward, _ = eq.k_window([10.0, 12.0])
    backward, _ = eq.k_window([12.0, 10.0])
    assert forward == backward
    assert forward.low == pytest.approx(eq.k_window([10.0])[0].low)
    assert forward.high == pytest.approx(eq.k_window([12.0])[0].high)


def test_k_window_empty_over_the_sweep_range():
    block = studies.read_sweep((FIXTURES / "inverter_sweep.txt").read_text())[0]
    common, _ = eq.k_window([row.gm_gds for row in block.rows])
    assert common.empty
    assert common.low == pytest.approx(eq.k_window([7.6])[0].low)
    assert common.high == pytest.approx(eq.k_window([15.8])[0].high)


@pytest.mark.parametrize("values, words", [
    ([], "at least one"),
    ([10.0, "eleven"], "is not a number"),
    ([-3.0], "must be above zero"),
    ([0.9], "must be above 1"),
])
def test_garbled_k_window_input_fails(values, words):
    with pytest.raises(eq.EquationError, match=words):
        eq.k_window(values)


def test_negative_k_fails():
    with pytest.raises(eq.EquationError, match="k = -0.1 must not be negative"):
        eq.integrator(1e-3, 1e-4, 0.5, -0.1, 200e-15)


# shunt peaking at m = 0: |H| = 1 / |1 + jx|, so the edge is at x = 1;
# at m = 0.41 the edge solves m^2 y^2 + (1 - 2m - 2m^2) y - 1 = 0 with y = x^2,
# that is 0.1681 y^2 - 0.1562 y - 1 = 0, y = 2.9475, x = 1.7168

def test_shunt_peaking_hand_values():
    assert eq.normalised_bandwidth(0) == pytest.approx(1.0, abs=1e-12)
    y = (0.1562 + math.sqrt(0.1562 ** 2 + 4 * 0.1681)) / (2 * 0.1681)
    assert eq.normalised_bandwidth(0.41) == pytest.approx(math.sqrt(y), rel=1e-9)


def test_shunt_peaking_response_matches_at_the_edge():
    m = 0.71
    edge = eq.normalised_bandwidth(m)
    value = eq.shunt_response.subs({eq.gm_load: 1, eq.resistance: 1, eq.capacitance: 1, eq.inductance: m, eq.omega: edge})
    assert abs(complex(value)) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


ROWS = {row[0]: row for row in eq.documented_table()}
DISCREPANT = {0.32: "equation 1.15 puts the m = 0.32 edge further from Table 2-1's entry than the table's printed precision"}


@pytest.mark.parametrize("m", [pytest.param(m, marks=pytest.mark.xfail(strict=True, reason=DISCREPANT[m])) if m in DISCREPANT else m
                               for m in sorted(ROWS)])
def test_shunt_peaking_against_table(m):
    row = next(row for row in eq.shunt_peaking_table() if row.m == m)
    assert abs(row.computed - row.documented) <= 10 ** -row.decimals


def test_table_has_the_four_documented_rows():
    assert sorted(ROWS) == [0.0, 0.32, 0.41, 0.71]
    assert all(row[2] == 2 for row in ROWS.values())


def test_garbled_table_fails():
    text = "| Factor (m) | Normalized w_{3dB} | Response |\n|---|---|---|\n| 0.32 | 1.6O | Optimum group delay |\n"
    with pytest.raises(eq.EquationError, match="cannot read the Table 2-1 row"):
        eq.documented_table(text)


def test_missing_table_fails():
    with pytest.raises(eq.EquationError, match="found 0 headings"):
        eq.documented_table("no table here\n")


def test_negative_m_fails():
    with pytest.raises(eq.EquationError, match="must not be negative"):
        eq.normalised_bandwidth(-0.1)
