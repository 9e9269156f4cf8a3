"""First-cut sizes of the integrator from the equation layer and the characterised gm_cell."""

import copy
import math
import re
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import decks, equations, runner, schematic, sizes
from .report import table

CHARACTERISATION = Path("doc/gm_cell_characterisation.csv")
PAIR_OFFSET = Path("studies/pair_offset.txt")
BIAS_BENCH = Path("benches/bias_op.sp")
BIAS_NETLISTS = ("cells/gm_cell.spice", "cells/bias.spice")
UNIT_NETLIST = "cells/gm_cell.spice"
SIZES = Path("sial_integrator/sizes.toml")
CELLS = Path("sial_integrator/cells.toml")

# budgets of the plan
# X1 keeps the four units a side that the multiplier's node and the offset trim are planned on
X1_UNITS = 4
# the self-connected inverters are a tenth of X1, where the cross-coupled inverters and trim pairs that cancel X1's
# drain conductance outweigh them and their compression balances the self-connected expansion over the full-scale
# swing (integrator.rst, linear range); two gm_net units a side
NETWORK_RATIO = 0.1
SELF_UNITS = 2
NODE_CGG = 3.2  # X1 drain, network, trims, Miller part of X3 and X6, switches, over Cgg of X1
NODE_WIRING = 10e-15
LOAD = 50e-15
UGF_TYPICAL = 700e6
UGF_COLD = 350e6
UGF_FAST = 900e6
TRIM_BITS = 5
# top of the trim in k, past the highest latch point of the k windows at r = 0.1 (2.8 at a gm/gds of 7.7)
TRIM_REACH = 3.2
STEP_FRACTION = 60
MISMATCH_STEPS = 3
WIDTH_GRID = 0.01
OFFSET_BITS = 6
OFFSET_FRACTION = 20
REFERENCE_ERROR_MV = 1.0  # v(ra) - v(rb) of a bias op that regulates
COLD_MARGIN = 1.05  # over the specification's least UGF, where the budget is out of reach
MIM_SIDE_MIN = 2.0
MIM_SIDES = ((10.0, 10.0), (5.0, 5.0))
MIM_GRID = 0.01

# measured pass
MID_CODE = 2 ** (TRIM_BITS - 1)
# the step shrinks above the mid code, as the trim pairs that are on take their share of the rail, so the
# calibrated benches latch about two codes later than G(0) over the step from codes 0 and 16 says
LATE_CODES = 2
LATCH_CODE_MOST = 2 ** TRIM_BITS - 1 - MISMATCH_STEPS - LATE_CODES
NODESET_V = 0.65
GAIN_FREQUENCY = 10e3
NODE_FREQUENCY = 100e6
SYMMETRIC_INDUCTOR = 1e9
PASSES = 6
COLD = "slow_cold"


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
    x1_units: int
    mim_typical: float
    mim_side: float
    ugf: dict  # (corner, load): Hz
    network_nfet: float  # um, the gm_net unit
    network_pfet: float
    ratio: float  # self-connected nfet width over X1's
    self_units: int
    cross_units: int
    k_fixed: float
    k_step: float
    k_top: float
    windows: dict  # corner: equations.Window
    margin: float
    trim_nfet: float  # um, the gm_trim unit
    trim_pfet: float
    step_fractions: dict  # corner: the step is gm1 over this
    gm1_regulated: float
    cold_aim: float
    cold_ceiling: float

    @property
    def x1_fingers(self):
        return self.x1_units * self.unit_fingers


def ceiling(point):
    """The UGF that an X1 of any size approaches when its own node capacitance swamps the rest."""
    return point.gm / (2 * math.pi * NODE_CGG * point.cgg)


def x1_mim(points, mim_per_corner, aims, units=X1_UNITS, cold="slow_cold"):
    """The least MIM side that puts the cold corner on the first aim that an X1 of units reaches with at least the
    generator's least side; returns the side and the aim met."""
    point = points[cold]
    for aim in aims:
        mim = point.gm * units / (2 * math.pi * aim) - NODE_CGG * units * point.cgg - NODE_WIRING - LOAD
        if mim > 0 and (side := mim_per_corner[cold].side(mim)) >= MIM_SIDE_MIN:
            return side, aim
    raise FirstCutError(f"an X1 of {units} gm_cell units does not put {cold} at {', '.join(f'{aim / 1e6:g}' for aim in aims)} MHz "
                        f"with a MIM; its ceiling is {ceiling(point) / 1e6:.0f} MHz")


def on_grid(width, grid=WIDTH_GRID):
    """width rounded down to the grid; rounded first, so that a whole number of grid steps is not lost to the floor."""
    return round(max(math.floor(round(width / grid, 6)), 0) * grid, 3)


def trim_step(gm_gds_values, k_fixed, self_width, ratio=NETWORK_RATIO):
    """The trim step in k and the gm_trim nfet width (um) that gives it.

    The step moves G by at most gm1 / STEP_FRACTION at every gm/gds given, keeps TRIM_BITS bits from k_fixed
    within TRIM_REACH, and is rounded down to a whole number of WIDTH_GRID in the nfet width. A width under the
    kit's least finger is raised to it, which is refused where that step would move G by more than gm1 / STEP_FRACTION.
    """
    fine = min(equations.k_step(value, ratio, STEP_FRACTION) for value in gm_gds_values)
    width = on_grid(min(fine, (TRIM_REACH - k_fixed) / (2 ** TRIM_BITS - 1)) * self_width)
    if width < sizes.MIN_FINGER_WIDTH - 1e-9:
        width = sizes.MIN_FINGER_WIDTH
        if width / self_width > fine + 1e-12:
            raise FirstCutError(f"the kit's least trim unit of {width:g} um steps k by {width / self_width:.4f}, more than the "
                                f"{fine:.4f} that moves G by gm1 / {STEP_FRACTION}")
    return width / self_width, width


def pfet_width(width, unit=None):
    unit = sizes.gm_cell() if unit is None else unit
    return round(width * unit["pfet"].finger_width / unit["nfet"].finger_width, 3)


def step_fraction(gm_gds_value, step, ratio=NETWORK_RATIO):
    """The step in k as a fraction of gm1: it moves G by gm1 over the value returned."""
    return equations.k_step(gm_gds_value, ratio, 1) / step


def cut(rows, corners, mim_per_corner, gain_db, least_ugf):
    points = operating_points(rows, corners)
    units = X1_UNITS
    side, aim = x1_mim(points, mim_per_corner, (UGF_COLD, least_ugf * COLD_MARGIN), units)
    mim_typical = mim_per_corner["typical"].capacitance(side)
    factors = {name: mim_per_corner[name].capacitance(side) for name in points}
    ugfs = {(name, load): ugf(point, units, factors[name], load) for name, point in points.items() for load in (0.0, LOAD)}

    # network of gm_net units, the self-connected ones a tenth of X1
    unit = sizes.gm_cell()
    x1_width = units * unit["nfet"].width
    network_nfet = on_grid(NETWORK_RATIO * x1_width / SELF_UNITS)
    if network_nfet < sizes.MIN_FINGER_WIDTH - 1e-9:
        raise FirstCutError(f"the network unit's nfet of {network_nfet:g} um is below the kit's {sizes.MIN_FINGER_WIDTH} um")
    self_width = SELF_UNITS * network_nfet
    ratio = self_width / x1_width
    windows = {name: equations.k_window([point.gm_gds], ratio, gain_db)[0] for name, point in points.items()}
    values = [point.gm_gds for point in points.values()]
    lowest = min(window.high for window in windows.values())
    highest = max(window.high for window in windows.values())

    # fixed pair and trim step
    for cross_units in range(math.floor(lowest * SELF_UNITS + 1e-9), 0, -1):
        k_fixed = cross_units / SELF_UNITS
        step, trim_nfet = trim_step(values, k_fixed, self_width, ratio)
        if k_fixed <= lowest - MISMATCH_STEPS * step + 1e-12:
            break
    else:
        raise FirstCutError(f"no whole number of cross-coupled units stays {MISMATCH_STEPS} steps below the lowest latch point, "
                            f"k = {lowest:.3f}")
    margin = MISMATCH_STEPS * step
    k_top = k_fixed + (2 ** TRIM_BITS - 1) * step
    if k_top < highest + margin - 1e-12:
        raise FirstCutError(f"the trim reaches k = {k_top:.3f}, short of the {highest + margin:.3f} that latches every corner "
                            f"with margin")

    fractions = {name: step_fraction(point.gm_gds, step, ratio) for name, point in points.items()}
    gm1 = sizes.rail().gm_target * units
    return Cut(unit["nfet"].fingers, units, mim_typical, side, ugfs, network_nfet, pfet_width(network_nfet, unit), ratio,
               SELF_UNITS, cross_units, k_fixed, step, k_top, windows, margin, trim_nfet, pfet_width(trim_nfet, unit),
               fractions, gm1, aim, ceiling(points["slow_cold"]))


SIGMA = re.compile(r"\bsigma\s+(\S+)\s+mV at the input of the pair\b")


def pair_sigma(text, where=PAIR_OFFSET):
    """The input offset sigma (V) of a pair of single gm_cell units, from the pair offset study's output."""
    found = [match[1] for match in map(SIGMA.search, text.splitlines()) if match]
    if len(found) != 1:
        raise FirstCutError(f"{where} has {len(found)} lines giving 'sigma X mV at the input of the pair', not one")
    try:
        sigma = float(found[0])
    except ValueError:
        raise FirstCutError(f"{where} gives the pair's sigma as {found[0]!r}, not a number") from None
    if not math.isfinite(sigma) or sigma <= 0:
        raise FirstCutError(f"{where} gives the pair's sigma as {found[0]} mV, which must be above zero")
    return sigma * 1e-3


def read_pair_sigma(path=PAIR_OFFSET):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FirstCutError(f"cannot read {path}: {error.strerror}") from None
    return pair_sigma(text, path)


def bias_runs(corner):
    return [runner.Run(f"bias_op.{corner.name}", decks.bench(BIAS_BENCH, corner, BIAS_NETLISTS),
                       ("ioffset_ua", "reference_error_mv"))]


def ioffset(folder, workers=None):
    """The current (A) that the bias cell sinks on ioffset at the typical corner."""
    result, = runner.require(runner.run(bias_runs(decks.corner("typical")), folder, workers=workers))
    current = result.values["ioffset_ua"] * 1e-6

    # Newton can settle on a state that the start-up would leave, so a reference that does not regulate is refused
    if abs(result.values["reference_error_mv"]) > REFERENCE_ERROR_MV:
        raise FirstCutError(f"the bias reference is {result.values['reference_error_mv']:.2f} mV from regulation at typical; "
                            f"see {result.log}")
    if current <= 0:
        raise FirstCutError(f"the bias sinks {current * 1e6:g} uA on ioffset at typical; see {result.log}")
    return current


@dataclass(frozen=True)
class Offset:
    sigma_pair: float  # V
    three_sigma: float  # A
    step_most: float
    ioffset: float
    pfet_fingers: int
    nfet_fingers: int

    @property
    def step(self):
        return self.ioffset / (self.pfet_fingers * self.nfet_fingers)


def offset_trim(x1_units, sigma_pair, current, gm_unit=None):
    """The offset trim of an X1 of x1_units a side, mirrored from current through a pfet and an nfet diode."""
    gm_unit = sizes.rail().gm_target if gm_unit is None else gm_unit
    if current <= 0:
        raise FirstCutError(f"an offset trim cannot be mirrored from {current * 1e6:g} uA")
    three_sigma = 3 * gm_unit * sigma_pair * math.sqrt(x1_units)
    step_most = three_sigma / OFFSET_FRACTION
    ratio = current / step_most
    pfet_fingers = max(math.ceil(math.sqrt(ratio) - 1e-9), 1)
    nfet_fingers = max(math.ceil(ratio / pfet_fingers - 1e-9), 1)
    result = Offset(sigma_pair, three_sigma, step_most, current, pfet_fingers, nfet_fingers)
    if (2 ** OFFSET_BITS - 1) * result.step < three_sigma:
        raise FirstCutError(f"{OFFSET_BITS} bits of {result.step * 1e6:.3f} uA reach {(2 ** OFFSET_BITS - 1) * result.step * 1e6:.2f} uA, "
                            f"short of the 3-sigma offset of {three_sigma * 1e6:.2f} uA")
    return result


def bias_nodesets(path=BIAS_BENCH):
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.lower().startswith(".nodeset")]
    except OSError as error:
        raise FirstCutError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise FirstCutError(f"{path} has no .nodeset for the bias")
    return lines


def rail_units(result, trim_width, unit=None):
    """The bias's rail source in gm_cell units: X1 and the network of both sides, the trim pairs at the mid code and
    the vtrip replica, each counted by its nfet width."""
    unit = sizes.gm_cell() if unit is None else unit
    side = (result.x1_units * unit["nfet"].width + (result.self_units + result.cross_units) * result.network_nfet
            + MID_CODE * trim_width) / unit["nfet"].width
    return round(2 * side) + 1


def core_tables(result, offset, width, side, table=None):
    """The drawn table and the first cut's sizes of the core with a gm_trim nfet of width (um) and a MIM of side, and
    the network unit and rail source of the cut."""
    table = copy.deepcopy(sizes.load() if table is None else table)
    unit = sizes.gm_cell(table)
    table["gm_trim"]["nfet"]["finger_width"] = width
    table["gm_trim"]["pfet"]["finger_width"] = pfet_width(width, unit)
    table["gm_net"]["nfet"]["finger_width"] = result.network_nfet
    table["gm_net"]["pfet"]["finger_width"] = result.network_pfet
    table["bias"]["rail_units"] = rail_units(result, width, unit)
    cut = {"integrator": {"x1_units": result.x1_units, "self_units": result.self_units, "cross_units": result.cross_units,
                          "trim_bits": TRIM_BITS, "mim_side": side,
                          "offset": {"bits": OFFSET_BITS, "pfet_reference_fingers": offset.pfet_fingers,
                                     "nfet_reference_fingers": offset.nfet_fingers}}}
    return table, cut


CORE_BENCH = """{cells}
xb vdd 0 vgm vtrip ioffset imult bias
xi {ports} integrator
vdd vdd 0 {{vdd}}
vmult imult 0 {{vdd/2}}
vreset reset 0 dc 0
{sources}
vinp in_p vtrip dc 0 ac 0
vinn in_n vtrip dc 0 ac 0 180
iout out_n out_p dc 0 ac 0

* near its latch point the core has latched states a few mV from the symmetric one, where the operating point
* can settle, so the outputs are shorted at DC by an inductor that carries nothing at the test frequencies
lsymmetric out_p out_n {inductor:g}

{nodesets}
.nodeset v(out_p)={nodeset:g} v(out_n)={nodeset:g}

.control
{measures}
.endc
"""

CORE_CODE = """* code {code}
{alters}
alter iout acmag = 0
alter vinp acmag = 0.5
alter vinn acmag = 0.5
ac lin 1 {gain:g} {gain:g}
let gain = (v(out_p) - v(out_n)) / (v(in_p) - v(in_n))
let gain_re_{code} = real(gain)
let gain_im_{code} = imag(gain)
print gain_re_{code} gain_im_{code}
alter vinp acmag = 0
alter vinn acmag = 0
alter iout acmag = 1
ac lin 1 {gain:g} {gain:g}
let y = 2 / (v(out_p) - v(out_n))
let g_us_{code} = real(y) * 1e6
let b_us_{code} = imag(y) * 1e6
print g_us_{code} b_us_{code}
ac lin 1 {node:g} {node:g}
let node_ff_{code} = imag(2 / (v(out_p) - v(out_n))) / (2 * pi * {node:g}) * 1e15
print node_ff_{code}
"""

CODES = (0, MID_CODE)
FIGURES = ("gain_re", "gain_im", "g_us", "b_us", "node_ff")


def core_deck(corner, table, cut, nodesets):
    size = sizes.integrator(table, cut)
    ports = " ".join("0" if port == "vss" else port for port in schematic.integrator_ports(size))
    sources = [f"vtrim{bit} trim{bit} 0 dc 0" for bit in range(size.trim_bits)]
    sources += [f"voffset{bit} offset{bit} 0 dc 0" for bit in range(size.offset_bits + 1)]
    measures = []
    for code in CODES:
        alters = [f"alter vtrim{bit} dc = {corner.vdd if code >> bit & 1 else 0:g}" for bit in range(size.trim_bits)]
        measures.append(CORE_CODE.format(code=code, alters="\n".join(alters), gain=GAIN_FREQUENCY, node=NODE_FREQUENCY))
    cells = (schematic.inverter("gm_trim", table) + schematic.inverter("gm_net", table) + schematic.bias(table)
             + schematic.integrator(table, cut, hold=False))
    body = CORE_BENCH.format(cells=cells, ports=ports, sources="\n".join(sources), nodesets="\n".join(nodesets),
                             nodeset=NODESET_V, inductor=SYMMETRIC_INDUCTOR, measures="\n".join(measures))
    return decks.render("bench.j2", corner, title="integrator core, output conductance, gm1 and node", params={},
                        netlists=[Path(UNIT_NETLIST).resolve()], bench=body)


@dataclass(frozen=True)
class Core:
    """The core at one corner, simulated with a MIM of mim farads there; G and C are one side's."""

    corner: str
    process: str
    g_zero: float
    g_mid: float
    gm1: float  # at the mid code, like the node
    gm1_zero: float
    node: float
    node_zero: float
    mim: float

    @property
    def step(self):
        return (self.g_zero - self.g_mid) / MID_CODE

    @property
    def latch_code(self):
        return self.g_zero / self.step

    @property
    def step_fraction(self):
        return self.gm1 / self.step

    @property
    def devices(self):
        return self.node - self.mim

    @property
    def devices_zero(self):
        return self.node_zero - self.mim

    def ugf(self, mim, load):
        return self.gm1 / (2 * math.pi * (self.devices + mim + load))


def core_figures(corner, values, mim):
    """A Core from the printed figures of a core run at corner, {name: value}."""
    figures = {}
    for code in CODES:
        for name in FIGURES:
            value = values.get(f"{name}_{code}")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise FirstCutError(f"the core run at {corner.name} gives {name} at code {code} as {value!r}, not a number")
            figures[name, code] = float(value)
    # gain = -gm1 / Y, with Y = G + jB, and near the latch B is not small against G
    gm1 = {code: -(complex(figures["gain_re", code], figures["gain_im", code])
                   * complex(figures["g_us", code], figures["b_us", code])).real * 1e-6 for code in CODES}
    core = Core(corner.name, corner.process, figures["g_us", 0] * 1e-6, figures["g_us", MID_CODE] * 1e-6, gm1[MID_CODE], gm1[0],
                figures["node_ff", MID_CODE] * 1e-15, figures["node_ff", 0] * 1e-15, mim)
    if core.g_zero <= 0:
        raise FirstCutError(f"the core latches at code 0 at {corner.name}: G = {core.g_zero * 1e6:.1f} uS")
    if min(core.gm1, core.gm1_zero) <= 0:
        raise FirstCutError(f"the core at {corner.name} gives gm1 of {core.gm1_zero * 1e6:.0f} uS and {core.gm1 * 1e6:.0f} uS")
    if core.step <= 0:
        raise FirstCutError(f"the trim at {corner.name} does not lower G: {core.g_zero * 1e6:.1f} uS at code 0, "
                            f"{core.g_mid * 1e6:.1f} uS at code {MID_CODE}")
    if min(core.devices, core.devices_zero) <= 0:
        raise FirstCutError(f"the core at {corner.name} gives a node of {core.node * 1e15:.1f} fF with a MIM of {mim * 1e15:.1f} fF")
    return core


def core_runs(result, offset, corners, width, side, number, table=None):
    table, cut = core_tables(result, offset, width, side, table)
    nodesets = bias_nodesets()
    expect = tuple(f"{name}_{code}" for code in CODES for name in FIGURES)
    return [runner.Run(f"core{number}.{corner.name}", core_deck(corner, table, cut, nodesets), expect) for corner in corners]


def trim_width(cores, width, most=LATCH_CODE_MOST):
    """The least gm_trim nfet width on the grid at which every corner latches by code most, with each corner's step
    scaled linearly from its run at width. A width whose step moves G by more than gm1 / STEP_FRACTION is refused."""
    least = max(width * core.latch_code / most for core in cores)
    found = round(max(math.ceil(round(least / WIDTH_GRID, 6)) * WIDTH_GRID, sizes.MIN_FINGER_WIDTH), 3)
    for core in cores:
        step = core.step * found / width
        if core.gm1 / step < STEP_FRACTION:
            raise FirstCutError(f"a gm_trim of {found:g} um steps G by gm1 / {core.gm1 / step:.2f} at {core.corner}, more than "
                                f"gm1 / {STEP_FRACTION}")
    return found


def mim_side(cores, mim_per_corner, cold=COLD):
    """The least MIM side on the grid that keeps every ff corner at or below UGF_FAST with no load. A side that puts
    the cold corner below UGF_COLD with the load is refused."""
    fast = [core for core in cores if core.process == "ff"]
    if not fast or cold not in {core.corner for core in cores}:
        raise FirstCutError(f"the core runs need an ff corner and {cold}")
    side = MIM_SIDE_MIN
    for core in fast:
        need = core.gm1 / (2 * math.pi * UGF_FAST) - core.devices
        if need > 0:
            side = max(side, mim_per_corner[core.corner].side(need))
    side = round(math.ceil(round(side / MIM_GRID, 6)) * MIM_GRID, 2)
    core = next(core for core in cores if core.corner == cold)
    if (value := core.ugf(mim_per_corner[cold].capacitance(side), LOAD)) < UGF_COLD:
        raise FirstCutError(f"a MIM of {side:.2f} um puts {cold} at {value / 1e6:.0f} MHz with {LOAD * 1e15:.0f} fF, "
                            f"below {UGF_COLD / 1e6:.0f} MHz")
    return side


@dataclass(frozen=True)
class Pass:
    width: float
    side: float
    cores: tuple
    seconds: float


@dataclass(frozen=True)
class Measured:
    passes: tuple
    mim_per_corner: dict

    @property
    def final(self):
        return self.passes[-1]

    @property
    def runs(self):
        return sum(len(one.cores) for one in self.passes)

    @property
    def seconds(self):
        return sum(one.seconds for one in self.passes)

    def ugf(self, core, load):
        return core.ugf(self.mim_per_corner[core.corner].capacitance(self.final.side), load)


def core_pass(result, offset, corners, mim_per_corner, width, side, folder, number, workers=None):
    start = time.monotonic()
    results = runner.require(runner.run(core_runs(result, offset, corners, width, side, number), folder, workers=workers))
    cores = tuple(core_figures(corner, run.values, mim_per_corner[corner.name].capacitance(side))
                  for corner, run in zip(corners, results))
    return Pass(width, side, cores, time.monotonic() - start)


def measure(result, offset, corners, mim_per_corner, folder, workers=None, passes=PASSES):
    """Runs the core's schematic at every corner from the budget's sizes and resizes the trim unit and the MIM from
    its figures, until a run gives back the sizes it was made with."""
    width, side = result.trim_nfet, result.mim_side
    done = []
    for number in range(1, passes + 1):
        done.append(core_pass(result, offset, corners, mim_per_corner, width, side, folder, number, workers))
        found = trim_width(done[-1].cores, width), mim_side(done[-1].cores, mim_per_corner)
        if found == (width, side):
            return Measured(tuple(done), mim_per_corner)
        width, side = found
    raise FirstCutError(f"the trim unit and MIM do not settle in {passes} core runs: "
                        + ", ".join(f"{one.width:g} um and {one.side:.2f} um" for one in done) + f", then {width:g} um and {side:.2f} um")


FINGER_WIDTH = r"^(\[{cell}\.{device}\]\n(?:[^\[\n].*\n|\n)*?finger_width\s*=\s*)[^\s#]+"
RAIL_UNITS = re.compile(r"^(\[bias\]\n(?:[^\[\n].*\n|\n)*?rail_units\s*=\s*)[^\s#]+", re.M)


def cells_text(text, widths, rail):
    """The drawn table's text with new finger widths, {(cell, device): um}, and bias rail units, and nothing else changed."""
    found = text
    for (cell, device), width in widths.items():
        pattern = re.compile(FINGER_WIDTH.format(cell=re.escape(cell), device=re.escape(device)), re.M)
        found, count = pattern.subn(lambda match: f"{match[1]}{float(width)!r}", found)
        if count != 1:
            raise FirstCutError(f"the drawn table has {count} finger widths of {cell}.{device}, not one")
    found, count = RAIL_UNITS.subn(lambda match: f"{match[1]}{rail}", found)
    if count != 1:
        raise FirstCutError(f"the drawn table has {count} rail_units of the bias, not one")
    expected = copy.deepcopy(sizes.load(text))
    for (cell, device), width in widths.items():
        expected[cell][device]["finger_width"] = width
    expected["bias"]["rail_units"] = rail
    if sizes.load(found) != expected:
        raise FirstCutError("rewriting the widths and rail units would change more of the drawn table")
    return found


def drawn_changes(result, measured=None):
    """The finger widths and rail units that the cut sets in the drawn table."""
    width = measured.final.width if measured else result.trim_nfet
    widths = {("gm_trim", "nfet"): width, ("gm_trim", "pfet"): pfet_width(width),
              ("gm_net", "nfet"): result.network_nfet, ("gm_net", "pfet"): result.network_pfet}
    return widths, rail_units(result, width)


def sizes_text(result, offset, note, measured=None):
    width, side = (measured.final.width, measured.final.side) if measured else (result.trim_nfet, result.mim_side)
    lines = [f"# {line}" for line in note]
    lines += [
        "",
        "[integrator]",
        f"unit_fingers = {result.unit_fingers}",
        f"x1_fingers = {result.x1_fingers}",
        f"x1_units = {result.x1_units}",
        f"network_ratio = {result.ratio:g}",
        f"network_unit_nfet_width = {result.network_nfet:g}",
        f"network_unit_pfet_width = {result.network_pfet:g}",
        f"self_units = {result.self_units}",
        f"cross_units = {result.cross_units}",
        f"k_fixed = {result.k_fixed:.4f}",
        f"trim_bits = {TRIM_BITS}",
        f"trim_step = {result.k_step * width / result.trim_nfet:.4f}",
        f"trim_unit_nfet_width = {width:g}",
        f"trim_unit_pfet_width = {pfet_width(width):g}",
        f"mim_side = {side:.2f}",
        f"rail_units = {rail_units(result, width)}",
        "",
        "[integrator.offset]",
        f"bits = {OFFSET_BITS}",
        f"sigma_pair_mv = {offset.sigma_pair * 1e3:.3f}",
        f"three_sigma_ua = {offset.three_sigma * 1e6:.3f}",
        f"step_most_ua = {offset.step_most * 1e6:.3f}",
        f"ioffset_ua = {offset.ioffset * 1e6:.2f}",
        f"pfet_reference_fingers = {offset.pfet_fingers}",
        f"nfet_reference_fingers = {offset.nfet_fingers}",
        f"step_ua = {offset.step * 1e6:.3f}",
        "",
        "# the budget pass's figures at its own trim unit and MIM, for the record",
        "[integrator.expected]",
        f"trim_unit_nfet_width = {result.trim_nfet:g}",
        f"mim_side = {result.mim_side:.2f}",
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
    for name, fraction in result.step_fractions.items():
        lines.append(f"step_fraction_{name} = {fraction:.1f}")
    if measured:
        lines += measured_lines(measured)
    return "\n".join(lines) + "\n"


def measured_lines(measured):
    final = measured.final
    lines = [
        "",
        f"# the measured pass's last run, at the sizes above: G at codes 0 and {MID_CODE}, gm1 and the node (less the MIM)",
        f"# at code {MID_CODE}, the UGFs from them with the MIM at each corner",
        "[integrator.measured]",
        f"codes = [{', '.join(map(str, CODES))}]",
        f"latch_code_most = {LATCH_CODE_MOST}",
        f"passes = {len(measured.passes)}",
        f"pass_trim_unit_nfet_widths = [{', '.join(f'{one.width:g}' for one in measured.passes)}]",
        f"pass_mim_sides = [{', '.join(f'{one.side:.2f}' for one in measured.passes)}]",
        f"pass_latch_codes = [{', '.join(f'{max(core.latch_code for core in one.cores):.2f}' for one in measured.passes)}]",
    ]
    for core in final.cores:
        lines += [
            "",
            f"[integrator.measured.{core.corner}]",
            f"g_code0_us = {core.g_zero * 1e6:.1f}",
            f"g_code{MID_CODE}_us = {core.g_mid * 1e6:.1f}",
            f"gm1_us = {core.gm1 * 1e6:.0f}",
            f"gm1_code0_us = {core.gm1_zero * 1e6:.0f}",
            f"node_ff = {core.devices * 1e15:.1f}",
            f"node_code0_ff = {core.devices_zero * 1e15:.1f}",
            f"mim_ff = {core.mim * 1e15:.1f}",
            f"step_us = {core.step * 1e6:.2f}",
            f"step_fraction = {core.step_fraction:.1f}",
            f"latch_code = {core.latch_code:.2f}",
            f"ugf_0ff_mhz = {measured.ugf(core, 0.0) / 1e6:.0f}",
            f"ugf_{LOAD * 1e15:.0f}ff_mhz = {measured.ugf(core, LOAD) / 1e6:.0f}",
        ]
    return lines


def summary(result, offset):
    rows = [[name, f"{load * 1e15:.0f}", f"{value / 1e6:.0f}"] for (name, load), value in result.ugf.items()]
    text = table(["corner", "load (fF)", "UGF (MHz)"], rows)
    text += (f"\n\nX1 {result.x1_units} gm_cell units ({result.x1_fingers} fingers) a side, regulated gm1 "
             f"{result.gm1_regulated * 1e6:.0f} uS; MIM {result.mim_typical * 1e15:.1f} fF typical, {result.mim_side:.2f} um square\n"
             f"network: gm_net {result.network_nfet:g}/{result.network_pfet:g} um, self {result.self_units} units "
             f"(r = {result.ratio:.3f}), cross {result.cross_units} units (k = {result.k_fixed:.3f}), "
             f"trim step {result.k_step:.4f} in k, {TRIM_BITS} bits to k = {result.k_top:.3f}, "
             f"gm_trim {result.trim_nfet:g}/{result.trim_pfet:g} um\n"
             f"slow_cold aimed at {result.cold_aim / 1e6:.0f} MHz (budget {UGF_COLD / 1e6:.0f} MHz; "
             f"no X1 takes it past {result.cold_ceiling / 1e6:.0f} MHz)\n"
             f"offset trim: 3 sigma {offset.three_sigma * 1e6:.2f} uA from {offset.sigma_pair * 1e3:.3f} mV a pair, "
             f"ioffset {offset.ioffset * 1e6:.2f} uA over {offset.pfet_fingers} x {offset.nfet_fingers} fingers, "
             f"step {offset.step * 1e6:.3f} uA (at most {offset.step_most * 1e6:.3f} uA)\n")
    rows = [[name, f"{window.low:.4f}", f"{window.high:.4f}", f"{result.step_fractions[name]:.1f}"]
            for name, window in result.windows.items()]
    return text + "\n" + table(["corner", "k at least", "k below", "step, gm1 over"], rows)


def measured_summary(measured):
    final = measured.final
    rows = [[core.corner, f"{core.gm1 * 1e6:.0f}", f"{core.devices * 1e15:.1f}", f"{core.step * 1e6:.2f}",
             f"{core.step_fraction:.1f}", f"{core.latch_code:.2f}", f"{measured.ugf(core, 0.0) / 1e6:.0f}",
             f"{measured.ugf(core, LOAD) / 1e6:.0f}"] for core in final.cores]
    text = table(["corner", "gm1 (uS)", "node (fF)", "step (uS)", "gm1 over step", "latch code", "UGF, 0 fF (MHz)",
                  f"UGF, {LOAD * 1e15:.0f} fF (MHz)"], rows)
    passes = "; ".join(f"{one.width:g} um and {one.side:.2f} um, {len(one.cores)} runs, {one.seconds:.0f} s"
                       for one in measured.passes)
    return (text + f"\n\nmeasured pass: gm_trim {final.width:g}/{pfet_width(final.width):g} um, MIM {final.side:.2f} um square, "
            f"latch code at most {LATCH_CODE_MOST}, ff at most {UGF_FAST / 1e6:.0f} MHz with no load\n"
            f"core runs: {passes}")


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


def measured_outside(measured, low, high):
    return [(core.corner, load) for core in measured.final.cores for load in (0.0, LOAD)
            if not low <= measured.ugf(core, load) <= high]
