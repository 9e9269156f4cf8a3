"""Loop gain of the bias reference and the capacitance of the rail decoupling, at each corner, and the bias at the crossings.

The loop is broken at the gate of the pg driver: the driver's gates are fed from an AC source through a large
capacitor and held at og for DC through a large inductor, and a copy of the driver, its drain on vss, keeps
the gate load on og. The loop gain is -v(og) / v(gate).
"""

import re
import sys
from pathlib import Path

from sial_integrator import decks, runner, schematic, sizes

CORNERS = ("typical", "slow_hot", "slow_cold", "fast_cold", "fast_hot")
# one load for every rail source unit but the vtrip replica's, as in the bias benches
LOADS = sizes.bias().rail_units - 1


def broken(text):
    drivers = [line for line in text.splitlines() if line.startswith("XMNX")]
    copies = [line.replace("XMNX", "XMNY").replace(" pg og ", " vss og ") for line in drivers]
    text = re.sub(r"^(XMNX\d+ pg) og ", r"\1 gate ", text, flags=re.M)
    return text.replace(".ends bias", "\n".join([*copies, "lbreak og gate 1g", "cinject gate inject 1",
                                                 "vinject inject 0 dc 0 ac 1", ".ends bias"]))


def loop_deck(corner, crossing=True):
    loads = "\n".join(f"xl{n} l{n} l{n} vgm 0 gm_cell" for n in range(1, LOADS + 1))
    return f"""* bias loop gain at {corner.name}
{chr(10).join(decks.models(corner))}
.temp {corner.temp}
.param vdd={corner.vdd}
.include {Path("cells/gm_cell.spice").resolve()}
{broken(schematic.bias())}
vdd vdd 0 {{vdd}}
xb vdd 0 vgm vtrip ioffset imult bias
voffset ioffset 0 {{vdd/2}}
vmult imult 0 {{vdd/2}}
{loads}
.nodeset v(xb.og)=0.75 v(xb.pg)=0.8 v(xb.ra)=1.2 v(xb.rb)=1.2 v(vgm)=1.2
.control
op
let rail_v = v(vgm)
print rail_v
ac dec 40 1k 1g
let loop = -v(xb.og) / v(xb.gate)
let loop_db = db(loop)
let phase = 180 / pi * cph(loop)
meas ac gain_db find loop_db at=1k
{CROSSING if crossing else ""}.endc
.end
"""


CROSSING = """meas ac crossing_hz when loop_db=0
meas ac crossing_phase find phase when loop_db=0
let margin_deg = 180 + crossing_phase
let crossing_mhz = crossing_hz / 1e6
print crossing_mhz margin_deg
"""


def decoupling_deck(corner, rail):
    lines = "\n".join(schematic.group("MDC", "0", "rail", "0", "0", sizes.bias().fets["decoupling"]))
    return f"""* rail decoupling at {corner.name}
{chr(10).join(decks.models(corner))}
.temp {corner.temp}
vrail rail 0 dc {rail} ac 1
{lines}
.control
ac lin 1 1meg 1meg
let decoupling_pf = abs(imag(i(vrail))) / (2 * pi * 1e6) * 1e12
print decoupling_pf
.endc
.end
"""


def main(folder="build/studies/bias_loop"):
    corners = [decks.corner(name) for name in CORNERS]
    regulated = [corner for corner in corners if corner.name != "slow_cold"]
    loops = runner.require(runner.run([runner.Run(f"loop.{corner.name}", loop_deck(corner, corner in regulated), ("rail_v", "gain_db"))
                                       for corner in corners], folder, progress=lambda line: None))
    rails = {corner.name: result.values["rail_v"] for corner, result in zip(corners, loops)}
    caps = runner.require(runner.run([runner.Run(f"decoupling.{corner.name}", decoupling_deck(corner, rails[corner.name]),
                                                 ("decoupling_pf",)) for corner in corners], folder, progress=lambda line: None))
    print(f"# .venv/bin/python studies/bias_loop.py  (schematic bias with {LOADS} gm_cell loads)")
    print(f"{'corner':10s} {'vgm (V)':>8s} {'loop gain (dB)':>15s} {'crossing (MHz)':>15s} {'margin (deg)':>13s} {'decoupling (pF)':>16s}")
    for corner, loop, cap in zip(corners, loops, caps):
        values = loop.values
        if corner in regulated:
            figures = f"{values['gain_db']:15.1f} {values['crossing_mhz']:15.2f} {values['margin_deg']:13.1f}"
        else:
            figures = f"{values['gain_db']:15.1f} {'-':>15s} {'-':>13s}"
        print(f"{corner.name:10s} {values['rail_v']:8.3f} {figures} {cap.values['decoupling_pf']:16.2f}")
    print("loop gain at 1 kHz with every loop through og open; at slow_cold the rail pins: og is high, the driver holds pg")
    print("near vss and the sources are in triode, so the loop has no gain there (no crossing)")

    # the crossings outside the specification's corners, once, with benches/bias_op.sp
    crossings = list(decks.crossings(decks.corners()).values())
    netlists = ["cells/gm_cell.spice", "cells/bias.spice"]
    ops = runner.require(runner.run([runner.Run(f"crossing.{corner.name}", decks.bench("benches/bias_op.sp", corner, netlists),
                                                ("unit_gm_us", "vgm_v", "rail_headroom_mv", "reference_error_mv"))
                                     for corner in crossings], folder, progress=lambda line: None))
    print()
    print(f"{'crossing':18s} {'vgm (V)':>8s} {'vdd - vgm (mV)':>15s} {'unit gm (uS)':>13s} {'v(ra) - v(rb) (mV)':>19s}")
    for corner, result in zip(crossings, ops):
        values = result.values
        print(f"{corner.name:18s} {values['vgm_v']:8.3f} {values['rail_headroom_mv']:15.1f} {values['unit_gm_us']:13.0f} "
              f"{values['reference_error_mv']:19.2f}")


if __name__ == "__main__":
    main(*sys.argv[1:])
