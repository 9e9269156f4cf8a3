"""First-cut sizes of the integrator from the equation layer and the characterised gm_cell."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import decks, equations, runner, sizes
from .report import table

CHARACTERISATION = Path("doc/gm_cell_characterisation.csv")
SIZES = Path("sial_integrator/sizes.toml")

# budgets of the plan
NETWORK_RATIO = 0.5
NODE_CGG = 3.2  # X1 drain, network, trims, Miller part of X3 and X6, switches, over Cgg of X1
NODE_WIRING = 10e-15
LOAD = 50e-15
UGF_TYPICAL = 700e6
UGF_COLD = 350e6
UGF_FAST = 900e6
TRIM_BITS = 4
STEP_FRACTION = 40
MISMATCH_STEPS = 3
COLD_MARGIN = 1.05  # over the specification's least UGF, where the budget is out of reach
MIM_SIDE_MIN = 2.0
MIM_SIDES = ((10.0, 10.0), (5.0, 5.0))


class FirstCutError(RuntimeError):
    pass


@dataclass(frozen=True)
class Mim:
    area: float  # F/um2
    perimeter: float  # F/um

    def capacitance(self, side):
        return self.area * side ** 2 + self.perimeter * 4 * side

    def side(self, farads):
        a, b, c = self.area, 4 * self.perimeter, -farads
        return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


MIM_DECK = """* mim capacitance
{models}
xc top 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
vt top 0 dc 0 ac 1
.control
ac lin 1 1meg 1meg
let mim_ff = imag(-i(vt)) / (2 * pi * 1e6) * 1e15
print mim_ff
.endc
.end
"""


def mim_runs(corners):
    return [runner.Run(f"mim.{corner.name}.{w:g}", MIM_DECK.format(models="\n".join(decks.models(corner)), w=w, l=l), ("mim_ff",))
            for corner in corners for w, l in MIM_SIDES]


def mim_fit(values):
    """Area and perimeter terms from the two square sizes, {side: farads}."""
    (big, c_big), (small, c_small) = sorted(values.items(), reverse=True)
    perimeter = (c_big / big ** 2 - c_small / small ** 2) / (4 / big - 4 / small)
    area = (c_big - 4 * big * perimeter) / big ** 2
    if area <= 0 or perimeter < 0:
        raise FirstCutError(f"the MIM runs give area {area:g} and perimeter {perimeter:g}")
    return Mim(area, perimeter)


def mims(corners, folder, workers=None):
    results = runner.require(runner.run(mim_runs(corners), folder, workers=workers))
    found = {}
    for corner in corners:
        values = {w: result.values["mim_ff"] * 1e-15 for result in results for w, _ in MIM_SIDES
                  if result.name == f"mim.{corner.name}.{w:g}"}
        found[corner.name] = mim_fit(values)
    return found


@dataclass(frozen=True)
class Operating:
    """The unit gm_cell at a corner, on the rail the bias gives it."""

    corner: str
    regulated: bool
    gm: float
    cgg: float
    gm_gds: float


def operating_points(rows, corners):
    found = {}
    for corner in corners:
        picked = [row for row in rows if row.cell == "gm_cell" and row.view == "extracted" and row.corner == corner.name]
        if len(picked) != 1:
            raise FirstCutError(f"the characterisation has {len(picked)} extracted gm_cell rows at {corner.name}, not one")
        row = picked[0]
        where = "target" if row.target_reached else "pinned"
        found[corner.name] = Operating(corner.name, row.target_reached, getattr(row, f"{where}_gm_us") * 1e-6,
                                       getattr(row, f"{where}_cgg_ff") * 1e-15, getattr(row, f"{where}_gm_gds"))
    return found


def ugf(point, scale, mim, load):
    capacitance = NODE_CGG * scale * point.cgg + NODE_WIRING + load + mim
    return point.gm * scale / (2 * math.pi * capacitance)


@dataclass(frozen=True)
class Cut:
    unit_fingers: int
    x1_fingers: int
    mim_typical: float
    mim_side: float
    ugf: dict  # (corner, load): Hz
    self_fingers: int
    cross_fingers: int
    k_fixed: float
    k_step: float
    k_top: float
    windows: dict  # corner: equations.Window
    margin: float
    trim_nfet: tuple
    trim_pfet: tuple
    gm1_regulated: float
    cold_aim: float
    cold_ceiling: float


def ceiling(point):
    """The UGF that an X1 of any size approaches when its own node capacitance swamps the rest."""
    return point.gm / (2 * math.pi * NODE_CGG * point.cgg)


def size_x1(points, mim_per_corner, aims, cold="slow_cold", most=64):
    """The fewest X1 fingers, with a network of whole fingers, for which a MIM of at least the least side puts
    the cold corner on the first aim that any X1 up to most fingers reaches.

    Returns the fingers, the MIM's side and the aim met.
    """
    unit = sizes.gm_cell()["nfet"].fingers
    point = points[cold]
    for aim in aims:
        for fingers in range(unit, most + 1):
            if not (fingers * NETWORK_RATIO).is_integer():
                continue
            scale = fingers / unit
            mim = point.gm * scale / (2 * math.pi * aim) - NODE_CGG * scale * point.cgg - NODE_WIRING - LOAD
            if mim > 0 and (side := mim_per_corner[cold].side(mim)) >= MIM_SIDE_MIN:
                return fingers, side, aim
    raise FirstCutError(f"no X1 up to {most} fingers puts {cold} at {', '.join(f'{aim / 1e6:g}' for aim in aims)} MHz "
                        f"with a MIM; its ceiling is {ceiling(point) / 1e6:.0f} MHz")


def cut(rows, corners, mim_per_corner, gain_db, least_ugf):
    points = operating_points(rows, corners)
    fingers, side, aim = size_x1(points, mim_per_corner, (UGF_COLD, least_ugf * COLD_MARGIN))
    scale = fingers / sizes.gm_cell()["nfet"].fingers
    mim_typical = mim_per_corner["typical"].capacitance(side)
    factors = {name: mim_per_corner[name].capacitance(side) for name in points}
    table = {(name, load): ugf(point, scale, factors[name], load) for name, point in points.items() for load in (0.0, LOAD)}

    unit = sizes.gm_cell()
    self_fingers = round(fingers * NETWORK_RATIO)
    if self_fingers != fingers * NETWORK_RATIO:
        raise FirstCutError(f"X1 of {fingers} fingers has no network of ratio {NETWORK_RATIO}")
    windows = {name: equations.k_window([point.gm_gds], NETWORK_RATIO, gain_db)[0] for name, point in points.items()}
    step_most = min(equations.k_step(point.gm_gds, NETWORK_RATIO, STEP_FRACTION) for point in points.values())
    self_width = self_fingers * unit["nfet"].finger_width
    step = math.floor(step_most * self_width / 0.01) * 0.01 / self_width
    margin = MISMATCH_STEPS * step
    lowest = min(window.high for window in windows.values()) - margin
    cross_fingers = math.floor(lowest * self_fingers + 1e-9)
    k_fixed = cross_fingers / self_fingers
    k_top = k_fixed + (2 ** TRIM_BITS - 1) * step
    needed = max(window.high for window in windows.values()) + margin
    if k_top < needed:
        raise FirstCutError(f"the trim reaches k = {k_top:.3f}, short of the {needed:.3f} that latches every corner with margin")
    trim_nfet = tuple(round(2 ** bit * step * self_width, 3) for bit in range(TRIM_BITS))
    trim_pfet = tuple(round(2 ** bit * step * self_fingers * unit["pfet"].finger_width, 3) for bit in range(TRIM_BITS))
    if trim_nfet[0] < sizes.MIN_FINGER_WIDTH:
        raise FirstCutError(f"the trim's least nfet of {trim_nfet[0]} um is below the kit's {sizes.MIN_FINGER_WIDTH} um")
    gm1 = sizes.rail().gm_target * fingers / unit["nfet"].fingers
    return Cut(unit["nfet"].fingers, fingers, mim_typical, side, table, self_fingers, cross_fingers, k_fixed, step, k_top,
               windows, margin, trim_nfet, trim_pfet, gm1, aim, ceiling(points["slow_cold"]))


def sizes_text(result, note):
    lines = [f"# {line}" for line in note]
    lines += [
        "",
        "[integrator]",
        f"unit_fingers = {result.unit_fingers}",
        f"x1_fingers = {result.x1_fingers}",
        f"network_ratio = {NETWORK_RATIO:g}",
        f"self_fingers = {result.self_fingers}",
        f"cross_fingers = {result.cross_fingers}",
        f"k_fixed = {result.k_fixed:.4f}",
        f"trim_bits = {TRIM_BITS}",
        f"trim_step = {result.k_step:.4f}",
        f"trim_nfet_widths = [{', '.join(f'{w:g}' for w in result.trim_nfet)}]",
        f"trim_pfet_widths = [{', '.join(f'{w:g}' for w in result.trim_pfet)}]",
        f"mim_side = {result.mim_side:.2f}",
        "",
        "# figures the first cut expects, for the record",
        "[integrator.expected]",
        f"gm1_regulated_us = {result.gm1_regulated * 1e6:.0f}",
        f"slow_cold_aim_mhz = {result.cold_aim / 1e6:.0f}",
        f"slow_cold_ceiling_mhz = {result.cold_ceiling / 1e6:.0f}",
        f"mim_typical_ff = {result.mim_typical * 1e15:.1f}",
        f"k_top = {result.k_top:.4f}",
        f"mismatch_margin_k = {result.margin:.4f}",
    ]
    for (name, load), value in result.ugf.items():
        lines.append(f"ugf_{name}_{load * 1e15:.0f}ff_mhz = {value / 1e6:.0f}")
    for name, window in result.windows.items():
        lines.append(f"k_window_{name} = [{window.low:.4f}, {window.high:.4f}]")
    return "\n".join(lines) + "\n"


def summary(result):
    rows = [[name, f"{load * 1e15:.0f}", f"{value / 1e6:.0f}"] for (name, load), value in result.ugf.items()]
    text = table(["corner", "load (fF)", "UGF (MHz)"], rows)
    text += (f"\n\nX1 {result.x1_fingers} fingers ({result.x1_fingers / result.unit_fingers:g} gm_cell), regulated gm1 "
             f"{result.gm1_regulated * 1e6:.0f} uS; MIM {result.mim_typical * 1e15:.1f} fF typical, {result.mim_side:.2f} um square\n"
             f"network: self {result.self_fingers} fingers, cross {result.cross_fingers} fingers (k = {result.k_fixed:.3f}), "
             f"trim step {result.k_step:.4f} in k, {TRIM_BITS} bits to k = {result.k_top:.3f}\n"
             f"slow_cold aimed at {result.cold_aim / 1e6:.0f} MHz (budget {UGF_COLD / 1e6:.0f} MHz; "
             f"no X1 takes it past {result.cold_ceiling / 1e6:.0f} MHz)\n")
    rows = [[name, f"{window.low:.4f}", f"{window.high:.4f}"] for name, window in result.windows.items()]
    return text + "\n" + table(["corner", "k at least", "k below"], rows)


def spec_limits(path=decks.LIMITS):
    table = tomllib.loads(Path(path).read_text())
    rows = {row["name"]: row for row in table.get("spec", [])}
    try:
        return rows["integrator_unity_gain"]["min"] * 1e6, rows["integrator_unity_gain"]["max"] * 1e6, rows["integrator_dc_gain"]["min"]
    except KeyError:
        raise FirstCutError(f"{path} lacks the limits of integrator_unity_gain or integrator_dc_gain") from None


def outside(result, low, high):
    """The (corner, load) points whose UGF falls outside the specification's limits."""
    return [key for key, value in result.ugf.items() if not low <= value <= high]
