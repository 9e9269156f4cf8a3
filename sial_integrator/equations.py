"""Design equations of the inverter transconductor, the Nauta integrator and shunt peaking.

Sources are sections of "Design of a correlator for UWB transceivers", cited by section and equation.
"""

import math
import re
from dataclasses import dataclass
from importlib import resources

import sympy as sp

REFERENCE = "design-of-a-correlator-for-uwb-transceivers.txt"


class EquationError(ValueError):
    pass


def number(name, value, positive=False, nonnegative=False):
    if isinstance(value, bool):
        raise EquationError(f"{name} = {value!r} is not a number")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise EquationError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(value):
        raise EquationError(f"{name} = {value} is not finite")
    if positive and value <= 0:
        raise EquationError(f"{name} = {value:g} must be above zero")
    if nonnegative and value < 0:
        raise EquationError(f"{name} = {value:g} must not be negative")
    return value


# inverter transconductance, section 3.3.1, equations 1.34 to 1.37

beta_n, beta_p = sp.symbols("beta_n beta_p", positive=True)
v_tn, v_tp = sp.symbols("V_TN |V_TP|", positive=True)
v_dd, v_ss, v_c, v_in = sp.symbols("V_dd V_ss V_C v_in", real=True)
beta = sp.Symbol("beta", positive=True)

nfet_current = beta_n / 2 * (v_c + v_in - v_ss - v_tn) ** 2
pfet_current = beta_p / 2 * (v_dd - v_c - v_in - v_tp) ** 2
balance = sp.Eq(sp.sqrt(beta_n) * (v_c - v_ss - v_tn), sp.sqrt(beta_p) * (v_dd - v_c - v_tp))
trip_voltage = sp.solve(balance, v_c)[0]

output_current = sp.expand(nfet_current - pfet_current)
constant_term = sp.simplify(output_current.coeff(v_in, 0).subs(v_c, trip_voltage))
quadratic_term = output_current.coeff(v_in, 2)
linear_term = sp.simplify(output_current.coeff(v_in, 1))
gm_balanced = sp.simplify(linear_term.subs(v_c, trip_voltage))
gm_balanced_form = sp.sqrt(beta_n * beta_p) * (v_dd - v_ss - v_tn - v_tp)
gm_equal_beta = sp.factor(linear_term.subs({beta_n: beta, beta_p: beta}))
quiescent_current = sp.simplify(nfet_current.subs({v_in: 0, v_c: trip_voltage}))

# section 3.3.2, equation 1.40: gm as a function of the input bias, with V_tp negative
v_bias = sp.Symbol("V_in", real=True)
gm_section_332 = (v_dd - v_bias - v_tp) * sp.sqrt(beta_n * beta_p)
gm_section_332_ratio = sp.simplify(gm_section_332.subs(v_bias, trip_voltage) / gm_balanced_form)


@dataclass(frozen=True)
class Inverter:
    gm: float
    trip: float
    current: float
    gm_section_332: float


def inverter(beta_n_value, beta_p_value, vtn, vtp, vdd, vss=0.0):
    """gm (S), trip voltage (V) and quiescent current (A) of a square-law inverter; vtp is |V_TP|."""
    values = {
        beta_n: number("beta_n", beta_n_value, positive=True),
        beta_p: number("beta_p", beta_p_value, positive=True),
        v_tn: number("V_TN", vtn, positive=True),
        v_tp: number("|V_TP|", vtp, positive=True),
        v_dd: number("V_dd", vdd),
        v_ss: number("V_ss", vss),
    }
    if values[v_dd] - values[v_ss] <= values[v_tn] + values[v_tp]:
        raise EquationError(f"V_dd - V_ss = {values[v_dd] - values[v_ss]:g} V is not above V_TN + |V_TP| = "
                            f"{values[v_tn] + values[v_tp]:g} V: both devices would be off at the trip point")
    trip = float(trip_voltage.subs(values))
    return Inverter(gm=float(gm_balanced.subs(values)), trip=trip, current=float(quiescent_current.subs(values)),
                    gm_section_332=float(gm_section_332.subs({**values, v_bias: trip})))


# negative-resistance network, section 3.3.2, equations 1.41 and 1.42

gm_a, gm_b = sp.symbols("g_ma g_mb", positive=True)
v_1, v_2 = sp.symbols("v_1 v_2", real=True)


def _network_current():
    """Current drawn from node 1: b is the inverter on node 1's own output, a the one driven from node 2."""
    return gm_b * v_1 + gm_a * v_2


network_differential = sp.simplify(_network_current().subs({v_1: 1, v_2: -1}))
network_common = sp.simplify(_network_current().subs({v_1: 1, v_2: 1}))


# node conductance of the Nauta integrator: X1 of unit size, the self-connected inverters of size r,
# the cross-coupled ones k times the self-connected

gm1, gds1, r_ratio, k_ratio, capacitance = sp.symbols("g_m1 g_ds1 r k C", positive=True)
gm_gds = sp.Symbol("g_m/g_ds", positive=True)
gain_limit = sp.Symbol("A", positive=True)


def _node_current(own, other):
    """Current drawn from a node by X1's output, its self-connected and its cross-coupled inverter."""
    self_connected = r_ratio * (gm1 + gds1) * own
    cross_coupled = k_ratio * r_ratio * (gm1 * other + gds1 * own)
    return gds1 * own + self_connected + cross_coupled


node_conductance = sp.expand(_node_current(1, -1))
common_conductance = sp.expand(_node_current(1, 1))
dc_gain = gm1 / node_conductance
unity_gain_frequency = gm1 / (2 * sp.pi * capacitance)
stable = node_conductance > 0

_relative = sp.expand(node_conductance / gm1).subs(gds1, gm1 / gm_gds)
k_latch = sp.simplify(sp.solve(sp.Eq(_relative, 0), k_ratio)[0])
k_gain = sp.simplify(sp.solve(sp.Eq(_relative, 1 / gain_limit), k_ratio)[0])


@dataclass(frozen=True)
class Integrator:
    conductance: float
    common_conductance: float
    gain_db: float
    ugf_hz: float
    stable: bool


def integrator(gm1_value, gds1_value, r, k, c):
    """Differential node conductance (S), common-mode conductance, DC gain, UGF and stability."""
    values = {
        gm1: number("g_m1", gm1_value, positive=True),
        gds1: number("g_ds1", gds1_value, positive=True),
        r_ratio: number("r", r, positive=True),
        k_ratio: number("k", k, nonnegative=True),
        capacitance: number("C", c, positive=True),
    }
    conductance = float(node_conductance.subs(values))
    gain = float(dc_gain.subs(values))
    return Integrator(conductance=conductance, common_conductance=float(common_conductance.subs(values)),
                      gain_db=20 * math.log10(abs(gain)) if conductance else math.inf,
                      ugf_hz=float(unity_gain_frequency.subs(values)), stable=conductance > 0)


@dataclass(frozen=True)
class Window:
    low: float
    high: float

    @property
    def empty(self):
        return not self.low < self.high

    def holds(self, k):
        return self.low <= k < self.high


def k_window(gm_gds_values, r=0.5, gain_db=26.0):
    """The fixed k that keeps G > 0 and the DC gain at or above gain_db at every gm/gds given.

    Returns the common window and each value's own, in the order given.
    """
    values = [number("gm/gds", value, positive=True) for value in gm_gds_values]
    if not values:
        raise EquationError("the k window needs at least one gm/gds value")
    if any(value <= 1 for value in values):
        raise EquationError("gm/gds must be above 1 for a negative conductance to exist")
    r = number("r", r, positive=True)
    limit = 10 ** (number("gain", gain_db, positive=True) / 20)
    windows = [Window(float(k_gain.subs({gm_gds: value, r_ratio: r, gain_limit: limit})),
                      float(k_latch.subs({gm_gds: value, r_ratio: r}))) for value in values]
    return Window(max(window.low for window in windows), min(window.high for window in windows)), windows


def k_step(gm_gds_value, r=0.5, fraction=40):
    """The change of k that moves G by gm1 / fraction."""
    value = number("gm/gds", gm_gds_value, positive=True)
    return float(1 / (fraction * r_ratio * (1 - 1 / gm_gds)).subs({gm_gds: value, r_ratio: number("r", r, positive=True)}))


# shunt peaking, section 2.3.1, equation 1.15 and Table 2-1

omega, resistance, inductance = sp.symbols("omega R L", positive=True)
m_factor, x = sp.symbols("m x", nonnegative=True)
gm_load = sp.Symbol("g_m", positive=True)

shunt_response = gm_load * (resistance + sp.I * omega * inductance) / (
    1 + sp.I * omega * resistance * capacitance - omega ** 2 * inductance * capacitance)

# with x = omega R C and L = m R^2 C, |H / (g_m R)|^2 = 1/2 is a quadratic in y = x^2 with one positive root
_normalised = (shunt_response / (gm_load * resistance)).subs(
    {inductance: m_factor * resistance ** 2 * capacitance, omega: x / (resistance * capacitance)})
_power = sp.simplify(sp.expand(_normalised * sp.conjugate(_normalised)))
_y = sp.Symbol("y", positive=True)
_edge = sp.numer(sp.together(_power.subs(x, sp.sqrt(_y)) - sp.Rational(1, 2)))


def normalised_bandwidth(m):
    """The -3 dB frequency over 1 / (R C) at L = m R^2 C."""
    m = number("m", m, nonnegative=True)
    roots = [root for root in sp.Poly(_edge.subs(m_factor, sp.nsimplify(m)), _y).nroots(n=30)
             if abs(sp.im(root)) < 1e-20 and sp.re(root) > 0]
    if len(roots) != 1:
        raise EquationError(f"m = {m:g} gives {len(roots)} positive -3 dB edges, not one")
    return float(sp.sqrt(sp.re(roots[0])))


@dataclass(frozen=True)
class PeakingRow:
    m: float
    documented: float
    decimals: int
    response: str
    computed: float

    @property
    def tolerance(self):
        return 10.0 ** -self.decimals

    @property
    def difference(self):
        return self.computed - self.documented

    @property
    def agrees(self):
        return abs(self.difference) <= self.tolerance + 1e-12


def reference_text():
    return resources.files(__package__).joinpath("references", REFERENCE).read_text()


def documented_table(text=None):
    """Table 2-1 as printed: (m, normalised bandwidth, its decimals, response)."""
    text = reference_text() if text is None else text
    lines = text.splitlines()
    starts = [n for n, line in enumerate(lines) if re.match(r"\|\s*Factor \(m\)\s*\|", line)]
    if len(starts) != 1:
        raise EquationError(f"found {len(starts)} headings of Table 2-1 in the reference text, not one")
    rows = []
    for line in lines[starts[0] + 2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 3 or not re.fullmatch(r"\d+(\.\d+)?", cells[0]) or not re.fullmatch(r"\d+\.(\d+)", cells[1]):
            raise EquationError(f"cannot read the Table 2-1 row {line.strip()!r}")
        rows.append((float(cells[0]), float(cells[1]), len(cells[1].split(".")[1]), cells[2]))
    if not rows:
        raise EquationError("Table 2-1 has no rows in the reference text")
    return rows


def shunt_peaking_table(text=None):
    return [PeakingRow(m, documented, decimals, response, normalised_bandwidth(m))
            for m, documented, decimals, response in documented_table(text)]
