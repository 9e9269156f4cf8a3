"""Which regulation of the vgm rail holds the unit gm across the corners.

Each candidate feeds one unit gm_cell (self-biased, its rail decoupled, clamped at vdd less 60 mV as the pinned
rail is) with the current it makes, and the unit's gm is measured at its terminals at 10 MHz. The reference
candidates use the kit's res_high_po at the corner's resistor corner; their ideal parts (mirrors, amplifier) are
behavioural, because the study compares principles. The last row is the drawn bias cell, at transistor level.
"""

import statistics
import sys
from pathlib import Path

from sial_integrator import decks, runner, sizes

TARGET_US = 880.0
FIXED_UA = 26.38
RESISTOR = "sky130_fd_pr__res_high_po_1p41"
WIDTH = 1.41
SHEET = 325.0
CORNERS = ("typical", "slow_hot", "slow_cold", "fast_cold", "fast_hot")

UNIT = """bunit 0 u i = {{ max(v(ctl), 0) }}
cu u 0 1
bclamp u 0 i = {{ 0.1 * max(v(u) - (vdd - 0.06), 0) }}
xu uin uout u 0 gm_cell
lfb uout fb 1
vin uin fb dc 0 ac 1
cfb fb 0 1
vout uout ob dc 0 ac 0
cob ob 0 1
"""

CANDIDATES = {
    "fixed current": "vctl ctl 0 {current}\n",
    # beta multiplier of the unit's nfet fingers: m1 a diode, m2 four times m1 with its source on the resistor;
    # the mirror that forces equal currents is ideal and holds the drain of m2 at the common gate
    "nfet constant-gm": """bm1 0 g i = {{ i(vd2) + 1e-6 * (v(g) < 0.4) }}
xm1a g g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8
xm1b g g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8
{wide_nfets}ed2 d2 0 g 0 1
vd2 d2 dx 0
xr s 0 0 {resistor} l={length}
bctl ctl 0 v = {{ i(vd2) }}
.nodeset v(g)=0.7 v(s)=0.05 v(u)=1.3
""",
}

# one gm_cell self-biased at ra, K at rc below the resistor; an ideal amplifier sets the equal currents so
# that v(ra) = v(rb)
REPLICAS = """bia 0 ra i = {{ max(v(ctl), 0) }}
bib 0 rb i = {{ max(v(ctl), 0) }}
xa ta ta ra 0 gm_cell
xr rb rc 0 {resistor} l={length}
{wide_cells}bamp ctl 0 v = {{ 0.1 * (v(ra) - v(rb)) + 2e-6 * (v(ra) < 0.6) }}
.nodeset v(ctl)=30e-6 v(ra)=1.3 v(rb)=1.3 v(rc)=1.2
"""
for wide in (2, 4):
    CANDIDATES[f"gm_cell constant-gm K={wide}"] = REPLICAS.replace(
        "{wide_cells}", "".join(f"xc{n} tc tc rc 0 gm_cell\n" for n in range(1, wide + 1)))

DECK = """* {title} at {corner}
{models}
.temp {temp}
.param vdd={vdd}
.include {gm_cell}
{body}
{unit}
.control
op
let current_ua = v(ctl) * 1e6
let rail_v = v(u)
print current_ua rail_v
ac lin 1 10meg 10meg
let gm_us = -real(i(vout)) * 1e6
print gm_us
.endc
.end
"""


def length(ohms):
    return round(ohms * WIDTH / SHEET, 3)


def deck(name, corner, ohms=None):
    wide = "".join(f"xm2{n} dx g s 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8\n" for n in range(1, 9))
    body = CANDIDATES[name].format(current=FIXED_UA * 1e-6, wide_nfets=wide, resistor=RESISTOR,
                                   length=length(ohms) if ohms else 1)
    return DECK.format(title=name, corner=corner, models="\n".join(decks.models(corner)), temp=corner.temp, vdd=corner.vdd,
                       gm_cell=Path("cells/gm_cell.spice").resolve(), body=body, unit=UNIT.format())


def run(name, corners, folder, ohms=None):
    runs = [runner.Run(f"{name.replace(' ', '_').replace('=', '')}.{corner.name}", deck(name, corner, ohms), ("current_ua", "rail_v", "gm_us"))
            for corner in corners]
    return [result.values for result in runner.require(runner.run(runs, folder, progress=lambda line: None))]


def tuned(name, folder):
    """The resistor that puts the unit on the target gm at the typical corner, by bisection on gm, which falls with R."""
    typical = decks.corner("typical")
    low, high = 500.0, 20000.0
    for _ in range(30):
        middle = (low * high) ** 0.5
        gm = run(name, [typical], f"{folder}/tune", middle)[0]["gm_us"]
        if abs(gm - TARGET_US) < 2:
            return middle
        low, high = (middle, high) if gm > TARGET_US else (low, middle)
    raise runner.RunError(f"{name}: no resistor puts the typical unit within 2 uS of {TARGET_US} uS")


def resistor(corners, folder):
    """A perfect servo that sets the unit to gm = 1 / R moves with R alone; R of a 2.5 kOhm res_high_po."""
    runs = [runner.Run(f"resistor.{corner.name}", f"""* res_high_po at {corner.name}
{chr(10).join(decks.models(corner))}
.temp {corner.temp}
vr r 0 1
xr r 0 0 {RESISTOR} l={length(2500)}
.control
op
let ohms = -1 / i(vr)
print ohms
.endc
.end
""", ("ohms",)) for corner in corners]
    return [result.values["ohms"] for result in runner.require(runner.run(runs, folder, progress=lambda line: None))]


def bias_cell(corners, folder):
    netlists = ["cells/gm_cell.spice", "cells/bias.spice"]
    runs = [runner.Run(f"bias.{corner.name}", decks.bench("benches/bias_op.sp", corner, netlists), ("unit_gm_us", "vgm_v", "supply_ua"))
            for corner in corners]
    return [result.values for result in runner.require(runner.run(runs, folder, progress=lambda line: None))]


def spread(folder, samples=30):
    """The drawn cell over mismatch samples at typical: the unit gm and the error of the reference amplifier."""
    corner = decks.corner("typical")
    netlists = ["cells/gm_cell.spice", "cells/bias.spice"]
    runs = [runner.Run(f"sample{seed}", decks.bench("benches/bias_op.sp", corner, netlists, seed=seed, mismatch=True),
                       ("unit_gm_us", "reference_error_mv")) for seed in range(1, samples + 1)]
    return [result.values for result in runner.require(runner.run(runs, folder, progress=lambda line: None))]


def main(folder="build/studies/bias_regulation"):
    corners = [decks.corner(name) for name in CORNERS]
    rows = {"fixed current": (run("fixed current", corners, folder), f"{FIXED_UA} uA")}
    for name in ("nfet constant-gm", "gm_cell constant-gm K=2", "gm_cell constant-gm K=4"):
        ohms = tuned(name, folder)
        rows[name] = (run(name, corners, folder, ohms), f"R {ohms / 1e3:.2f} kOhm")
    ohms = resistor(corners, folder)
    rows["servo to gm = 1 / R"] = ([{"gm_us": TARGET_US * ohms[0] / value if corner.name != "slow_cold" else float("nan")}
                                    for corner, value in zip(corners, ohms)], "ideal")
    cell = bias_cell(corners, folder)

    print("# .venv/bin/python studies/bias_regulation.py  (schematic gm_cell, unit gm at 10 MHz, slow_cold pinned at vdd less 60 mV)")
    print(f"{'candidate':24s} {'setting':14s} " + " ".join(f"{name:>10s}" for name in CORNERS) + "   max/min (regulated)")
    for name, (values, setting) in rows.items():
        gms = [value["gm_us"] for value in values]
        regulated = [gm for gm, corner in zip(gms, CORNERS) if corner != "slow_cold"]
        print(f"{name:24s} {setting:14s} " + " ".join(f"{gm:10.0f}" if gm == gm else f"{'-':>10s}" for gm in gms)
              + f"   {max(regulated) / min(regulated):.3f}")
    gms = [value["unit_gm_us"] for value in cell]
    regulated = [gm for gm, corner in zip(gms, CORNERS) if corner != "slow_cold"]
    print(f"{'bias cell (drawn)':24s} {'cells.toml':14s} " + " ".join(f"{gm:10.0f}" for gm in gms) + f"   {max(regulated) / min(regulated):.3f}")
    samples = spread(f"{folder}/samples")
    gms = [value["unit_gm_us"] for value in samples]
    errors = [value["reference_error_mv"] for value in samples]
    print(f"bias cell (drawn), typical, tt_mm seeds 1 to {len(samples)}: unit gm mean {statistics.mean(gms):.0f} uS, "
          f"sigma {statistics.stdev(gms):.1f} uS ({100 * statistics.stdev(gms) / statistics.mean(gms):.1f} %), "
          f"from {min(gms):.0f} to {max(gms):.0f} uS; v(ra) - v(rb) sigma {statistics.stdev(errors):.2f} mV")
    print("unit gm in uS; the fixed current is the unit's typical current at 880 uS; the resistor of each reference is set "
          "for 880 uS at typical; the servo row scales 880 uS by the resistor alone (no slow_cold: the rail pins there); "
          f"the bias cell row is benches/bias_op.sp on the schematic with its {sizes.bias().rail_units - 1} loads")


if __name__ == "__main__":
    main(*sys.argv[1:])
