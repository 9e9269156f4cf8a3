import sympy as sp

from . import equations as eq


def table(header, rows):
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[n]) for row in cells) for n in range(len(header))]
    lines = ["| " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |" for row in cells]
    lines.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return "\n".join(lines)


def show(expression):
    return sp.sstr(expression).replace("**", "^")


def inverter(numbers=None):
    rows = [
        ("I0 = I1 - I2, quadratic term (1.36)", show(eq.quadratic_term * eq.v_in ** 2) + ", zero at beta_n = beta_p"),
        ("I0, linear term (1.36)", show(sp.collect(eq.linear_term, [eq.beta_n, eq.beta_p]) * eq.v_in)),
        ("I0 at v_in = 0 and V_C at the trip point (1.35)", show(eq.constant_term)),
        ("gm at beta_n = beta_p = beta (1.37)", show(eq.gm_equal_beta)),
        ("gm at the trip point, any betas", show(eq.gm_balanced_form)),
        ("trip voltage V_C (1.35)", show(eq.trip_voltage)),
        ("quiescent current", show(sp.factor(eq.quiescent_current))),
        ("gm of section 3.3.2 (1.40)", show(eq.gm_section_332)),
        ("(1.40) at the trip point over gm", show(eq.gm_section_332_ratio) + ", 1/2 at equal betas"),
    ]
    text = "Inverter transconductance, section 3.3.1 (equations 1.34 to 1.37) and section 3.3.2 (1.40)\n\n"
    text += table(["quantity", "expression"], rows)
    if numbers:
        result = eq.inverter(**numbers)
        given = ", ".join(f"{key} = {value:g}" for key, value in zip(("beta_n", "beta_p", "V_TN", "|V_TP|", "V_dd"), numbers.values()))
        text += f"\n\nAt {given}:\n\n" + table(["gm (uS)", "trip (V)", "current (uA)", "gm of (1.40) (uS)"], [[
            f"{result.gm * 1e6:.1f}", f"{result.trip:.4f}", f"{result.current * 1e6:.2f}", f"{result.gm_section_332 * 1e6:.1f}"]])
    return text


def integrator(points, source, r=0.5, gain_db=26.0):
    """points: (where, gm/gds) pairs."""
    rows = [
        ("network, differential (1.41)", show(eq.network_differential)),
        ("network, common mode (1.42)", show(eq.network_common)),
        ("node conductance G, differential", show(sp.collect(eq.node_conductance, [eq.gm1, eq.gds1]))),
        ("node conductance, common mode", show(sp.factor(eq.common_conductance))),
        ("DC gain", "g_m1 / G"),
        ("unity-gain frequency", show(eq.unity_gain_frequency)),
        ("stable", "G > 0, so k < " + show(eq.k_latch)),
        ("gain of A or more", "G <= g_m1 / A, so k >= " + show(eq.k_gain)),
    ]
    text = "Nauta integrator with the negative-resistance network, section 3.3.2\n\n"
    text += table(["quantity", "expression"], rows)
    if points:
        common, windows = eq.k_window([value for _, value in points], r, gain_db)
        lines = [[where, f"{value:g}", f"{window.low:.4f}", f"{window.high:.4f}", f"{eq.k_step(value, r):.4f}"]
                 for (where, value), window in zip(points, windows)]
        text += f"\n\nWindow of a fixed k for {gain_db:g} dB and G > 0 at r = {r:g}, gm/gds from {source}:\n\n"
        text += table(["where", "gm/gds", "k at least", "k below", "k step for gm1/40"], lines)
        verdict = ("empty: no fixed k serves every gm/gds" if common.empty else
                   f"{common.low:.4f} <= k < {common.high:.4f}")
        text += f"\n\ncommon window: {verdict}"
    return text


def shunt_peaking():
    rows = []
    for row in eq.shunt_peaking_table():
        rows.append([f"{row.m:g}", row.response, f"{row.documented:.{row.decimals}f}", f"{row.computed:.4f}",
                     f"{row.difference:+.4f}", "agrees" if row.agrees else f"discrepancy (tolerance {row.tolerance:g})"])
    text = "Shunt peaking, section 2.3.1 (1.15): normalised -3 dB bandwidth against Table 2-1\n\n"
    return text + table(["m", "response", "Table 2-1", "computed", "difference", "verdict"], rows)
