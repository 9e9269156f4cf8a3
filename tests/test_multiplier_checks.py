import math
from pathlib import Path

import pytest

from sial_integrator import benches, decks, runner

ROOT = Path(__file__).parent.parent
CELLS = [ROOT / "cells" / f"{cell}.spice" for cell in ("gm_cell", "gm_net", "bias", "multiplier")]
NFET, PFET = "msky130_fd_pr__nfet_01v8", "msky130_fd_pr__pfet_01v8"
FIGURES = ("out_c_ff", "out_r_ohm", "rf_gm_ms", "quad_fraction", "quad_r_ohm", "bw_lo_ghz", "conversion_rf_per_v")

# devices on out_p
QUAD = [(f"xm.xmq{pair}{finger}", PFET) for pair in (1, 4) for finger in range(1, 5)]
SINKS = [(f"xm.xmsp{finger}", NFET) for finger in range(1, 8)]
SWITCH = [(f"xm.xmk{finger}", NFET) for finger in (1, 2)]
X1 = [(f"x1p{unit}.xm{kind}{finger}", NFET if kind == "n" else PFET)
      for unit in range(1, 5) for kind in "np" for finger in (1, 2)]


def total(devices, *parameters):
    return " + ".join(f"@m.{path}.{model}[{parameter}]" for path, model in devices for parameter in parameters)


def source_conductance(path):
    return f"({total([(path, PFET)], 'gm', 'gmbs', 'gds')})"


# the drains' own capacitance (intrinsic cdd, overlap and junction), the gates' own capacitance of X1's units and
# the load's parasitic at its out_p end. X1's drains are left on the core, which integrates at the pole, so their
# Miller current is in phase with out_p and adds a conductance of cgd gm1 / C (a few percent of the load) and no
# capacitance.
CHARGE = (f"{total(QUAD + SINKS + SWITCH, 'cdd', 'cgdo', 'capbd')} + {total(X1, 'cgg', 'cgso', 'cgdo', 'cgbo')}"
          " + @c.xm.xlp.x0.xc0.c0[capacitance]")
LOAD = f"1 / (1 / (@r.xm.xlp.x0.rhead[resistance] + @r.xm.xlp.x0.rbody[resistance]) + {total(QUAD + SINKS, 'gds')})"

# the rf current enters the fold node and divides between the pair's two quad devices by their source conductances
# g = gm + gmbs + gds, not by their currents, so per rf volt
#     v(out_p, out_n) = gm_rf R (g1 - g2) / (g1 + g2)
# with gm_rf of one side's rf pair and g1, g2 of MQ1 and MQ2 at lo = +100 mV. The quad is near square law, where
# the fraction of current (0.55 here) is about twice the fraction of conductance at small lo, and would overstate
# the gain by a third. The fold sources' and rf pair's own conductance at the fold node are left out.
CHECKS = f"""\
alter vrfset dc = 0.1
op
let out_c_ff = ({CHARGE}) * 1e15
let out_r_ohm = {LOAD}
print out_c_ff out_r_ohm
destroy all

alter vrfset dc = 0
alter vloset dc = 0.1
op
let rf_gm_ms = 2 * @m.xm.xmip1.{NFET}[gm] * 1e3
let quad_steered = {source_conductance("xm.xmq11")} - {source_conductance("xm.xmq21")}
let quad_fraction = quad_steered / ({source_conductance("xm.xmq11")} + {source_conductance("xm.xmq21")})
let quad_r_ohm = {LOAD}
print rf_gm_ms quad_fraction quad_r_ohm
destroy all
alter vloset dc = 0

"""


@pytest.fixture(scope="module")
def band(tmp_path_factory):
    # both operating points run ahead of the bench's own, which needs the inputs back at zero
    folder = tmp_path_factory.mktemp("multiplier_checks")
    path = folder / "multiplier_band.sp"
    path.write_text(benches.text("multiplier_band").replace(".control\n", ".control\n" + CHECKS, 1))
    run = runner.Run("typical", decks.bench(path, decks.corner("typical"), CELLS), FIGURES)
    return runner.require(runner.run([run], folder / "runs", workers=1))[0].values


def test_lo_bandwidth_is_the_output_pole(band):
    pole_ghz = 1e-9 / (2 * math.pi * band["out_r_ohm"] * band["out_c_ff"] * 1e-15)
    assert band["bw_lo_ghz"] == pytest.approx(pole_ghz, rel=0.25)


def test_conversion_gain_by_hand(band):
    hand = band["rf_gm_ms"] * 1e-3 * band["quad_r_ohm"] * abs(band["quad_fraction"]) / 0.1
    assert band["conversion_rf_per_v"] == pytest.approx(hand, rel=0.15)
