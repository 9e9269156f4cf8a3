import math
import re
import sys
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from sial_integrator import benches, calibration, cli, decks, runner, schematic, sizes, variants

CORNER = "slow_cold"
FOLDER = Path("build/studies/core_parasitics")
EXTRACTED = Path("build/extracted/gm_cell.spice")
DRAWN = Path("cells/gm_cell.spice")
COMMAND = ".venv/bin/python studies/core_parasitics.py > studies/core_parasitics.txt"
WORKERS = 2
UNIT = "gm_cell"
SCALED = ("gm_net", "gm_trim")
PORTS = schematic.INVERTER_PORTS
PAIRS = (("in", "out"), ("in", "vgm"), ("in", "vss"), ("out", "vgm"), ("out", "vss"), ("vgm", "vss"))
CORE_NODES = ("core_p", "core_n")
AIM_MHZ = 350.0
AGREEMENT = 0.2

# junction probes: one off fet of each kind with a drain on its own source
PROBE_HZ = 100e6
PROBE_AREA_UM2 = 4.0
PROBE_SIDEWALL_UM = 4.0
PROBE_WIDTHS = {"nfet": 8.0, "pfet": 16.0}
PROBE_LENGTH = 0.15

AC_FIGURES = ("ugf_mhz", "dc_gain_db", "gout_us", "trim_step_us", "vgm_v", "vtrip_v", "out_common_v", *calibration.CODES)
JUNCTION_FIGURES = tuple(f"{kind}_{part}" for kind in ("nfet", "pfet") for part in ("area_af_um2", "sidewall_af_um"))
UNIT_FIGURES = tuple(f"{cell}_{figure}" for cell in ("extracted", "drawn")
                     for figure in ("in_ff", "out_ff", "in_from_out_ff"))

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", re.I)
SCALES = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
FET_LINE = re.compile(r"(X\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__([np]fet)_01v8((?: \w+=\S+)*)", re.I)
CAPACITOR_LINE = re.compile(r"(C\S*) (\S+) (\S+) (\S+)", re.I)
INSTANCE = re.compile(r"(X\S+)((?: \S+)+) (\S+)")
FET_KEYS = {"w", "l", "ad", "as", "pd", "ps", "nf"}


class ParasiticsError(ValueError):
    pass


def value(word, where):
    match = NUMBER.fullmatch(word)
    if not match:
        raise ParasiticsError(f"{where}: {word!r} is not a number")
    number = float(match[1]) * SCALES[match[2] and match[2].lower()]
    if not math.isfinite(number):
        raise ParasiticsError(f"{where}: {word!r} is not finite")
    return number


# netlist reading

@dataclass(frozen=True)
class Fet:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float
    drain_area: float = 0.0
    drain_perimeter: float = 0.0
    source_area: float = 0.0
    source_perimeter: float = 0.0

    @property
    def signature(self):
        return self.kind, self.gate, frozenset((self.drain, self.source)), self.body, round(self.width, 6), round(self.length, 6)

    def diffusions(self):
        """(node, area um2, sidewall um) of drain and source; the sidewall leaves out the gate edge, which the
        kit's models charge on the width whether the geometry is given or not."""
        return [(self.drain, self.drain_area, max(self.drain_perimeter - self.width, 0.0)),
                (self.source, self.source_area, max(self.source_perimeter - self.width, 0.0))]


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    fets: tuple
    capacitors: tuple


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ParasiticsError(f"line {number} continues nothing")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:].strip()}")
        else:
            lines.append((number, " ".join(line.split())))
    return lines


def cell(text, name, where="netlist"):
    """The one subcircuit of a cell's netlist; any line that is not a fet of the kit, a capacitor or the subcircuit's
    own .subckt and .ends is refused."""
    ports, fets, capacitors, closed = None, [], [], False
    for number, line in logical_lines(text):
        words = line.split()
        place = f"{where} line {number}"
        if words[0].lower() == ".subckt":
            if ports is not None or words[1:2] != [name]:
                raise ParasiticsError(f"{place}: not the one .subckt {name}: {line!r}")
            ports = tuple(words[2:])
        elif words[0].lower() == ".ends":
            if ports is None or closed or words[1:] not in ([], [name]):
                raise ParasiticsError(f"{place}: {line!r} does not close .subckt {name}")
            closed = True
        elif ports is None or closed:
            raise ParasiticsError(f"{place}: {line!r} lies outside .subckt {name}")
        elif match := FET_LINE.fullmatch(line):
            fets.append(fet(match, place))
        elif match := CAPACITOR_LINE.fullmatch(line):
            capacitors.append((match[2], match[3], value(match[4], place)))
        else:
            raise ParasiticsError(f"{place}: not a fet, capacitor or subcircuit line: {line!r}")
    if ports is None or not closed:
        raise ParasiticsError(f"{where} has no whole .subckt {name}")
    if ports != PORTS:
        raise ParasiticsError(f"{where}: {name} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    if not fets:
        raise ParasiticsError(f"{where}: {name} has no fets")
    return Cell(name, ports, tuple(fets), tuple(capacitors))


def fet(match, place):
    name, drain, gate, source, body, kind, rest = match.groups()
    keys = {}
    for word in rest.split():
        key, _, number = word.partition("=")
        key = key.lower()
        if key not in FET_KEYS or key in keys:
            raise ParasiticsError(f"{place}: {name} has a parameter {word!r} that is not read here")
        keys[key] = value(number, place)
    if "w" not in keys or "l" not in keys:
        raise ParasiticsError(f"{place}: {name} has no w or l")
    # one finger an instance, so that its perimeters lose one gate edge
    if keys.get("nf", 1.0) != 1.0:
        raise ParasiticsError(f"{place}: {name} has nf = {keys['nf']:g}")
    return Fet(name, kind.lower(), drain, gate, source, body, keys["w"], keys["l"], keys.get("ad", 0.0), keys.get("pd", 0.0),
               keys.get("as", 0.0), keys.get("ps", 0.0))


def read(path, name):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ParasiticsError(f"no netlist at {path}") from None
    return cell(text, name, str(path))


# added capacitance of one unit

@dataclass(frozen=True)
class Junctions:
    """Junction capacitance of each kind at the corner and its bias, in F/um2 of area and F/um of sidewall."""
    area: dict
    sidewall: dict


def pair_key(first, second):
    for pair in PAIRS:
        if {first, second} == set(pair):
            return pair
    raise ParasiticsError(f"no port pair {first} and {second}")


def added(extracted, drawn, figures_of_kind):
    """{port pair: farads} that the extracted cell adds to the drawn one: its capacitors and the junctions of its
    drain and source geometry, each less the drawn cell's own."""
    if Counter(device.signature for device in extracted.fets) != Counter(device.signature for device in drawn.fets):
        raise ParasiticsError(f"the extracted {extracted.name} does not have the drawn cell's fets")
    figures = {pair: 0.0 for pair in PAIRS}
    for one, sign in ((extracted, 1.0), (drawn, -1.0)):
        for first, second, farads in one.capacitors:
            if first == second:
                continue
            figures[pair_key(first, second)] += sign * farads
        for device in one.fets:
            for node, area, sidewall in device.diffusions():
                if node == device.body:
                    continue
                figures[pair_key(node, device.body)] += sign * (figures_of_kind.area[device.kind] * area
                                                                 + figures_of_kind.sidewall[device.kind] * sidewall)
    for port in PORTS:
        if sum(farads for pair, farads in figures.items() if port in pair) <= 0:
            raise ParasiticsError(f"extraction adds no capacitance on port {port} of {extracted.name}")
    if figures["in", "out"] <= 0:
        raise ParasiticsError(f"extraction adds no capacitance between in and out of {extracted.name}")
    return figures


def port_totals(figures):
    """in and out to the rails, and between them."""
    return {"in": figures["in", "vgm"] + figures["in", "vss"], "out": figures["out", "vgm"] + figures["out", "vss"],
            "in-out": figures["in", "out"]}


def width_ratio(table, name, unit=UNIT):
    cells = {cell_name: sizes.inverter(cell_name, table) for cell_name in (name, unit)}
    ratios = {kind: cells[name][kind].width / cells[unit][kind].width for kind in ("nfet", "pfet")}
    if not math.isclose(ratios["nfet"], ratios["pfet"], rel_tol=1e-6):
        raise ParasiticsError(f"{name} scales the unit's nfet by {ratios['nfet']:.4f} and its pfet by {ratios['pfet']:.4f}")
    return ratios["nfet"]


def scaled(figures, ratio):
    return {pair: farads * ratio for pair, farads in figures.items()}


# units on the integrator's nodes

@dataclass(frozen=True)
class Nodes:
    pairs: dict
    pins: dict


def node_sums(text, figures):
    """The capacitance that the units of figures ({cell: {port pair: farads}}) add between the integrator's nodes, by
    node pair, and each node's pins by (cell, port). A pair of ports on one node adds nothing."""
    pairs, pins, units = Counter(), Counter(), 0
    for line in text.splitlines():
        match = INSTANCE.fullmatch(line.strip())
        if not match or match[3] not in figures:
            continue
        nodes = match[2].split()
        if len(nodes) != len(PORTS):
            raise ParasiticsError(f"{match[1]} has {len(nodes)} nodes, not the {len(PORTS)} of {match[3]}")
        on = dict(zip(PORTS, nodes))
        units += 1
        for port, node in on.items():
            pins[node, match[3], port] += 1
        for (first, second), farads in figures[match[3]].items():
            if on[first] != on[second]:
                pairs[tuple(sorted((on[first], on[second])))] += farads
    if not units:
        raise ParasiticsError(f"the integrator has no instances of {', '.join(figures)}")
    return Nodes(dict(pairs), dict(pins))


@dataclass(frozen=True)
class NodeSum:
    node: str
    grounded: float
    across: float

    @property
    def differential(self):
        """The added capacitance of one side in the differential mode, where the other core node moves against it."""
        return self.grounded + 2 * self.across


def core_sums(nodes, core=CORE_NODES):
    """Each core node's added capacitance to the other core node and to every other node, all of which are still in
    the differential mode (the rails, the driven inputs and the trim rails that both sides share)."""
    found = []
    for node in core:
        other = next(name for name in core if name != node)
        touching = {pair: farads for pair, farads in nodes.pairs.items() if node in pair}
        if not touching:
            raise ParasiticsError(f"no unit adds capacitance on {node}")
        across = sum(farads for pair, farads in touching.items() if other in pair)
        found.append(NodeSum(node, sum(touching.values()) - across, across))
    return found


def worst(sums):
    """The core node with the most added capacitance in the differential mode."""
    if not sums:
        raise ParasiticsError("no core nodes to compare")
    return max(sums, key=lambda one: one.differential)


def with_capacitors(text, pairs):
    """The integrator with one capacitor a node pair ahead of its .ends."""
    lines = text.splitlines()
    ends = [n for n, line in enumerate(lines) if line.strip() == ".ends integrator"]
    if len(ends) != 1:
        raise ParasiticsError("the integrator text has not exactly one .ends integrator")
    if not pairs or any(farads <= 0 for farads in pairs.values()):
        raise ParasiticsError("the added capacitors must be above zero")
    added_lines = ["* study copy: the units' extracted capacitance, estimated from gm_cell"]
    added_lines += [f"CPX{n} {first} {second} {farads * 1e15:.4f}f" for n, ((first, second), farads) in enumerate(sorted(pairs.items()), 1)]
    return "\n".join([*lines[:ends[0]], *added_lines, *lines[ends[0]:]]) + "\n"


# readers of the runs

def ugfs(text):
    """The two UGFs of an integrator_ac log in MHz, with no load and with the load."""
    try:
        found = tuple(runner.printed(text, "ugf_mhz"))
    except runner.RunError as error:
        raise ParasiticsError(str(error)) from None
    if len(found) != 2:
        raise ParasiticsError(f"the log prints ugf_mhz {len(found)} times, not twice")
    if not all(math.isfinite(one) and one > 0 for one in found):
        raise ParasiticsError(f"the log gives UGFs of {found[0]:g} MHz and {found[1]:g} MHz")
    return found


def junction_figures(values):
    missing = [name for name in JUNCTION_FIGURES if name not in values]
    if missing:
        raise ParasiticsError(f"the junction run printed no {', '.join(missing)}")
    if bad := [name for name in JUNCTION_FIGURES if not values[name] > 0]:
        raise ParasiticsError(f"{bad[0]} = {values[bad[0]]:g} is not above zero")
    return Junctions({kind: values[f"{kind}_area_af_um2"] * 1e-18 for kind in ("nfet", "pfet")},
                     {kind: values[f"{kind}_sidewall_af_um"] * 1e-18 for kind in ("nfet", "pfet")})


def unit_check(values):
    """The capacitance that extraction adds on in, out and between them, from the admittances of the drawn and
    extracted unit side by side."""
    if missing := [name for name in UNIT_FIGURES if name not in values]:
        raise ParasiticsError(f"the unit run printed no {', '.join(missing)}")
    found = {}
    for cell_name in ("extracted", "drawn"):
        between = values[f"{cell_name}_in_from_out_ff"]
        found[cell_name] = {"in": values[f"{cell_name}_in_ff"] - between, "out": values[f"{cell_name}_out_ff"] - between,
                            "in-out": between}
    return {port: (found["extracted"][port] - found["drawn"][port]) * 1e-15 for port in found["drawn"]}


# estimate

def estimated_ugf(ugf, node, load, extra):
    """The UGF of a node of node + load farads once extra farads are added, at the same gm1."""
    if min(node, ugf) <= 0 or min(load, extra) < 0:
        raise ParasiticsError(f"no estimate from a UGF of {ugf:g} and a node of {node:g} F")
    return ugf * (node + load) / (node + load + extra)


def agrees(estimate, simulated, tolerance=AGREEMENT):
    if simulated <= 0:
        raise ParasiticsError(f"a simulated UGF of {simulated:g} cannot be compared")
    return abs(estimate / simulated - 1) <= tolerance


def kept(ugf_mhz, aim=AIM_MHZ):
    """Whether a slow_cold UGF with the load keeps the core in the running."""
    return ugf_mhz >= aim


def room(node, load, extra, ugf, aim=AIM_MHZ):
    """The further capacitance a side could take before the UGF falls to aim."""
    return (node + load + extra) * (ugf / aim - 1)


def measured_node(cut, corner=CORNER):
    try:
        entry = cut["integrator"]["measured"][corner]
        figures = {name: float(entry[name]) for name in ("node_ff", "mim_ff", "ugf_0ff_mhz", "ugf_50ff_mhz")}
    except (KeyError, TypeError, ValueError) as error:
        raise ParasiticsError(f"the first cut's measured section has no usable {corner} figures: {error}") from None
    if min(figures.values()) <= 0:
        raise ParasiticsError(f"the first cut's measured {corner} figures are not all above zero")
    return figures


# decks

def unit_deck(corner, vgm, out, paths):
    """Junction probes and the drawn and extracted unit side by side, all at the core's operating point."""
    lines = [f"vgm vgm 0 dc {vgm:.6g}"]
    probes = {"ref": (0.0, 0.0), "area": (PROBE_AREA_UM2, 0.0), "side1": (0.0, 1.0), "side2": (0.0, 2.0)}
    for kind, rail in (("nfet", "0"), ("pfet", "vgm")):
        width = PROBE_WIDTHS[kind]
        for probe, (area, sides) in probes.items():
            node = f"d{kind[0]}{probe}"
            perimeter = width + sides * PROBE_SIDEWALL_UM if sides else 0.0
            lines += [f"v{node} {node} 0 dc {out:.6g} ac 1",
                      f"x{node} {node} {rail} {rail} {rail} sky130_fd_pr__{kind}_01v8 L={PROBE_LENGTH:g} W={width:g} "
                      f"ad={area:g} pd={perimeter:g} as=0 ps=0"]
    for cell_name, subckt in (("extracted", "gm_cell_extracted"), ("drawn", UNIT)):
        tag = cell_name[0]
        lines += [f"v{tag}in {tag}in 0 dc {out:.6g} ac 1", f"v{tag}out {tag}out 0 dc {out:.6g} ac 0",
                  f"x{tag} {tag}in {tag}out vgm 0 {subckt}"]
    omega = f"(2 * pi * {PROBE_HZ:g})"
    measures = [".control", f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}"]
    for kind in ("nfet", "pfet"):
        tag = kind[0]
        capacitance = {probe: f"(-imag(i(vd{tag}{probe})) / {omega})" for probe in probes}
        measures += [f"let {kind}_area_af_um2 = ({capacitance['area']} - {capacitance['ref']}) / {PROBE_AREA_UM2:g} * 1e18",
                     f"let {kind}_sidewall_af_um = ({capacitance['side2']} - {capacitance['side1']}) / {PROBE_SIDEWALL_UM:g} * 1e18",
                     f"print {kind}_area_af_um2 {kind}_sidewall_af_um"]
    for cell_name in ("extracted", "drawn"):
        tag = cell_name[0]
        measures += [f"let {cell_name}_in_ff = -imag(i(v{tag}in)) / {omega} * 1e15", f"print {cell_name}_in_ff"]
    measures += [f"alter v{cell_name[0]}in acmag = 0" for cell_name in ("extracted", "drawn")]
    measures += [f"alter v{cell_name[0]}out acmag = 1" for cell_name in ("extracted", "drawn")]
    measures.append(f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}")
    for cell_name in ("extracted", "drawn"):
        tag = cell_name[0]
        measures += [f"let {cell_name}_out_ff = -imag(i(v{tag}out)) / {omega} * 1e15",
                     f"let {cell_name}_in_from_out_ff = imag(i(v{tag}in)) / {omega} * 1e15",
                     f"print {cell_name}_out_ff {cell_name}_in_from_out_ff"]
    body = "\n".join([*lines, *measures, ".endc", ""])
    return decks.render("bench.j2", corner, title="core_parasitics: junction probes and the drawn and extracted unit",
                        params={}, netlists=[path.resolve() for path in paths], bench=body)


def renamed(text, old, new):
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", old]:
            line = " ".join([".subckt", new, *words[2:]])
        elif words == [".ends", old]:
            line = f".ends {new}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def ac_run(name, size, paths, codes=None):
    bench = FOLDER / "benches" / f"{name}.sp"
    bench.parent.mkdir(parents=True, exist_ok=True)
    bench.write_text(benches.text("integrator_ac", size=size, codes=codes))
    return runner.Run(name, decks.bench(bench, decks.corner(CORNER), paths), AC_FIGURES)


def ac_row(result):
    row = dict(result.values)
    row["ugf_0ff_mhz"], row["ugf_50ff_mhz"] = ugfs(result.log.read_text())
    row["codes"] = calibration.codes(result.values)
    return row


def batch(runs, counter):
    counter.append(len(runs))
    return {result.name: result for result in runner.require(runner.run(runs, FOLDER / "runs", workers=WORKERS))}


# one-finger drains

def junction_per_width(unit, figures, rail_side):
    """Junction farads a um of terminal width, by kind, of the cell's diffusions on the rails (rail_side, the end
    diffusions of a unit of two fingers) or on its other nodes (the shared drains)."""
    found = {}
    for kind in ("nfet", "pfet"):
        terminals = [(device.width, area, sidewall) for device in unit.fets if device.kind == kind
                     for node, area, sidewall in device.diffusions() if (node == device.body) == rail_side]
        width = sum(terminal[0] for terminal in terminals)
        farads = sum(figures.area[kind] * area + figures.sidewall[kind] * sidewall for _, area, sidewall in terminals)
        if width <= 0 or farads <= 0:
            raise ParasiticsError(f"{unit.name} has no {kind} diffusion {'on' if rail_side else 'off'} its rails")
        found[kind] = farads / width
    return found


def end_drain_extra(extracted, figures, table, pins, node):
    """The junction that node gains if each one-finger cell's drain is an end diffusion, as on the unit's rails,
    where width scaling gives it the unit's shared drain."""
    end, shared = junction_per_width(extracted, figures, True), junction_per_width(extracted, figures, False)
    extra = 0.0
    for name in SCALED:
        fets = sizes.inverter(name, table)
        if any(fets[kind].fingers != 1 for kind in fets):
            continue
        each = sum(fets[kind].width * (end[kind] - shared[kind]) for kind in fets)
        extra += pins.get((node, name, "out"), 0) * each
    return extra, {kind: end[kind] / shared[kind] for kind in end}


# study

@dataclass
class Findings:
    table: dict
    cut: dict
    extracted: Cell
    junctions: Junctions
    unit: dict
    checked: dict
    ratios: dict
    figures: dict
    nodes: Nodes
    sums: list
    chosen: NodeSum
    rows: dict
    measured: dict
    end_extra: float
    end_ratios: dict
    earlier: tuple
    first_cut: str
    counts: list
    seconds: float = 0.0


def core_figures(table, unit_figures):
    ratios = {name: width_ratio(table, name) for name in SCALED}
    return ratios, {UNIT: unit_figures, **{name: scaled(unit_figures, ratio) for name, ratio in ratios.items()}}


def first_cut_run(text=None):
    """The first cut's own record of the run that wrote sizes.toml."""
    text = text if text is not None else (Path(sizes.__file__).parent / "sizes.toml").read_text()
    found = re.search(r"first-cut run: (.+)$", text, re.M)
    if not found:
        raise ParasiticsError("sizes.toml names no first-cut run")
    return found[1].strip()


def main():
    started = time.perf_counter()
    counts = []
    corner = decks.corner(CORNER)
    table, cut = variants.tables()
    made = first_cut_run()
    size = sizes.integrator(table, cut)
    extracted, drawn = read(EXTRACTED, UNIT), read(DRAWN, UNIT)
    core = schematic.integrator(table, cut)
    base_paths = variants.write(FOLDER / "cells" / "base", table, cut)

    # core without the added capacitance, for its operating point
    base = ac_row(batch([ac_run("ac_base", size, base_paths)], counts)["ac_base"])

    # junctions and the unit at that point
    unit_folder = FOLDER / "cells" / "unit"
    unit_folder.mkdir(parents=True, exist_ok=True)
    unit_paths = [unit_folder / "gm_cell_extracted.spice", unit_folder / "gm_cell.spice"]
    unit_paths[0].write_text(renamed(EXTRACTED.read_text(), UNIT, "gm_cell_extracted"))
    unit_paths[1].write_text(DRAWN.read_text())
    deck = unit_deck(corner, base["vgm_v"], base["out_common_v"], unit_paths)
    unit = batch([runner.Run("unit", deck, JUNCTION_FIGURES + UNIT_FIGURES)], counts)["unit"]
    found = junction_figures(unit.values)
    unit_figures = added(extracted, drawn, found)

    # units on the core nodes, and the same count on the core of eb5881e
    ratios, figures = core_figures(table, unit_figures)
    nodes = node_sums(core, figures)
    sums = core_sums(nodes)
    chosen = worst(sums)
    end_extra, end_ratios = end_drain_extra(extracted, found, table, nodes.pins, chosen.node)
    earlier_table, earlier_cut = variants.earlier()
    earlier_core, earlier_figures = schematic.integrator(earlier_table, earlier_cut), core_figures(earlier_table, unit_figures)[1]
    untrimmed = {name: figure for name, figure in earlier_figures.items() if name != "gm_trim"}
    earlier = tuple(worst(core_sums(node_sums(earlier_core, one))) for one in (earlier_figures, untrimmed))

    # core with the added capacitance, calibrated, and at the codes of the core without it
    added_paths = variants.write(FOLDER / "cells" / "added", table, cut, integrator=with_capacitors(core, nodes.pairs))
    results = batch([ac_run("ac_added", size, added_paths), ac_run("ac_added_base_codes", size, added_paths, base["codes"])], counts)
    rows = {"as drawn": base, "added C": ac_row(results["ac_added"]), "added C, codes given": ac_row(results["ac_added_base_codes"])}

    findings = Findings(table, cut, extracted, found, unit_figures, unit_check(unit.values), ratios, figures, nodes, sums, chosen,
                        rows, measured_node(cut), end_extra, end_ratios, earlier, made, counts)
    findings.seconds = time.perf_counter() - started
    report(corner, findings)


def report(corner, found):
    base, size = found.rows["as drawn"], sizes.integrator(found.table, found.cut)
    load_f = value(benches.LOAD, "the bench's load")
    print(f"# {COMMAND}  (integrator_ac at {corner} on the schematic with the bias cell, with and without the extracted "
          "unit's capacitance on the core's units, each calibrating as in sign-off, one ngspice thread a run)")
    print(f"revision: {cli.made()}")
    net, trim = (sizes.inverter(name, found.table) for name in SCALED)
    print(f"core: X1 of {size.x1_units} gm_cell units a side, {size.self_units} self-connected and {size.cross_units} cross-coupled "
          f"gm_net units ({net['nfet'].width:g}/{net['pfet'].width:g} um) a side, {size.trim_bits} trim bits of gm_trim units "
          f"({trim['nfet'].width:g}/{trim['pfet'].width:g} um), {size.mim_side:g} um MIMs, {found.table['bias']['rail_units']} rail "
          f"units; sizes.toml from the first-cut run of {found.first_cut}")
    print()

    print(f"junction capacitance of the kit's fets at {CORNER}, from off probes at {PROBE_HZ / 1e6:g} MHz with the drain at the "
          f"core's operating point of the run as drawn ({base['out_common_v']:.3f} V common mode, vgm {base['vgm_v']:.3f} V)")
    print(f"{'fet':<5} {'reverse bias (V)':>16} {'area (fF/um2)':>13} {'sidewall (fF/um)':>16}")
    bias = {"nfet": base["out_common_v"], "pfet": base["vgm_v"] - base["out_common_v"]}
    for kind in ("nfet", "pfet"):
        print(f"{kind:<5} {bias[kind]:>16.3f} {found.junctions.area[kind] * 1e15:>13.3f} {found.junctions.sidewall[kind] * 1e15:>16.4f}")
    print()

    wires = {pair: 0.0 for pair in PAIRS}
    for first, second, farads in found.extracted.capacitors:
        if first != second:
            wires[pair_key(first, second)] += farads
    print(f"added capacitance of one gm_cell (fF): {EXTRACTED} against {DRAWN}; wiring is the extracted capacitors, junction "
          "is the drain and source geometry that the schematic lacks, at the probes' figures")
    print(f"{'ports':<8} {'wiring':>7} {'junction':>8} {'added':>7}")
    for pair in PAIRS:
        print(f"{'-'.join(pair):<8} {wires[pair] * 1e15:>7.2f} {(found.unit[pair] - wires[pair]) * 1e15:>8.2f} "
              f"{found.unit[pair] * 1e15:>7.2f}")
    print()

    totals = port_totals(found.unit)
    print("the same by port, against the admittances of the drawn and extracted unit side by side in one run (fF)")
    print(f"{'port':<14} {'from netlists':>13} {'from admittance':>15}")
    for port, label in (("in", "in to rails"), ("out", "out to rails"), ("in-out", "in to out")):
        print(f"{label:<14} {totals[port] * 1e15:>13.2f} {found.checked[port] * 1e15:>15.2f}")
    print()

    print("gm_net and gm_trim have no layout yet; their figures are the unit's scaled by device width, an estimate (fF)")
    print(f"{'cell':<8} {'nfet/pfet (um)':>14} {'ratio':>7} {'in':>7} {'out':>7} {'in-out':>7}")
    for name in (UNIT, *SCALED):
        fets = sizes.inverter(name, found.table)
        port = port_totals(found.figures[name])
        widths = f"{fets['nfet'].width:g}/{fets['pfet'].width:g}"
        print(f"{name:<8} {widths:>14} {found.ratios.get(name, 1.0):>7.4f} {port['in'] * 1e15:>7.3f} "
              f"{port['out'] * 1e15:>7.3f} {port['in-out'] * 1e15:>7.3f}")
    print()

    print("units on the core nodes (pins by cell and port) and the capacitance they add (fF); every other node is an ac "
          "ground of the differential mode: the rails, the driven inputs and the trim rails, which both sides share")
    print(f"{'node':<7} {'gm_cell out':>11} {'gm_net in':>9} {'gm_net out':>10} {'gm_trim in':>10} {'gm_trim out':>11} "
          f"{'to ground':>9} {'to other':>8} {'per side':>8}")
    for one in found.sums:
        pins = [found.nodes.pins.get((one.node, name, port), 0) for name, port in
                ((UNIT, "out"), ("gm_net", "in"), ("gm_net", "out"), ("gm_trim", "in"), ("gm_trim", "out"))]
        print(f"{one.node:<7} {pins[0]:>11} {pins[1]:>9} {pins[2]:>10} {pins[3]:>10} {pins[4]:>11} {one.grounded * 1e15:>9.1f} "
              f"{one.across * 1e15:>8.2f} {one.differential * 1e15:>8.1f}")
    print(f"Per side is to ground plus twice to the other core node. The study copy adds {len(found.nodes.pairs)} capacitors, "
          f"one a node pair, inside the integrator, and the larger side ({found.chosen.node}) is used below.")
    inputs = {node: sum(farads for pair, farads in found.nodes.pairs.items() if node in pair) for node in ("in_p", "in_n")}
    print(f"X1 also adds {inputs['in_p'] * 1e15:.1f} fF on in_p and {inputs['in_n'] * 1e15:.1f} fF on in_n, which the multiplier drives.")
    print(f"The same count on the core of commit eb5881e (gm_cell-sized network units, the 1.10 um trim unit; no run) gives "
          f"{found.earlier[0].differential * 1e15:.1f} fF a side, {found.earlier[1].differential * 1e15:.1f} fF of it without "
          "the trim bank.")
    print()

    print(f"integrator_ac at {CORNER}, calibrated but where the codes are given (those of the run as drawn); UGF in MHz with "
          f"no load and with {load_f * 1e15:g} fF on out_p and out_n")
    print(f"{'core':<24} {'code':>4} {'latch':>5} {'offset':>6} {'UGF 0fF':>7} {'UGF 50fF':>8} {'gain (dB)':>9} {'gout (uS)':>9} "
          f"{'vgm (V)':>7} {'vtrip (V)':>9}")
    for label, row in found.rows.items():
        codes = row["codes"]
        print(f"{label:<24} {codes.trim:>4} {codes.first_latched:>5} {codes.offset:>+6} {row['ugf_0ff_mhz']:>7.0f} "
              f"{row['ugf_50ff_mhz']:>8.0f} {row['dc_gain_db']:>9.2f} {row['gout_us']:>9.2f} {row['vgm_v']:>7.3f} {row['vtrip_v']:>9.3f}")
    print()

    measured = found.measured
    node = (measured["node_ff"] + measured["mim_ff"]) * 1e-15
    extra = found.chosen.differential
    print(f"hand estimate: UGF times C / (C + {extra * 1e15:.1f} fF), with C the first cut's measured {CORNER} node "
          f"({measured['node_ff']:.1f} fF of devices and {measured['mim_ff']:.1f} fF of MIM) plus the load")
    print(f"{'from':<26} {'load (fF)':>9} {'UGF (MHz)':>9} {'estimate':>8} {'simulated':>9} {'estimate/sim':>12} {'within 20 %':>11}")
    simulated = found.rows["added C"]
    for label, load, ugf in (("run as drawn", 0.0, base["ugf_0ff_mhz"]), ("run as drawn", load_f, base["ugf_50ff_mhz"]),
                             ("first cut's measured pass", 0.0, measured["ugf_0ff_mhz"]),
                             ("first cut's measured pass", load_f, measured["ugf_50ff_mhz"])):
        estimate = estimated_ugf(ugf, node, load, extra)
        sim = simulated["ugf_50ff_mhz" if load else "ugf_0ff_mhz"]
        print(f"{label:<26} {load * 1e15:>9.0f} {ugf:>9.0f} {estimate:>8.0f} {sim:>9.0f} {estimate / sim:>12.3f} "
              f"{'yes' if agrees(estimate, sim) else 'no':>11}")
    print()

    loaded = simulated["ugf_50ff_mhz"]
    estimate = estimated_ugf(base["ugf_50ff_mhz"], node, load_f, extra)
    verdict = "is kept" if kept(loaded) and kept(estimate) else "is not chosen"
    bound = estimated_ugf(base["ugf_50ff_mhz"], node, load_f, extra + found.end_extra)
    ratios = " and ".join(f"{value:.2f} ({kind})" for kind, value in found.end_ratios.items())
    print(f"With the unit's extracted capacitance on every unit, {CORNER} gives {loaded:.0f} MHz with {load_f * 1e15:g} fF "
          f"(hand estimate {estimate:.0f} MHz) against the {AIM_MHZ:.0f} MHz floor, so this core {verdict} by that test. "
          f"A side could take about {room(node, load_f, extra, loaded) * 1e15:.0f} fF more before the simulated figure "
          f"falls to {AIM_MHZ:.0f} MHz.")
    print(f"Width scaling gives the one-finger gm_net and gm_trim the unit's shared drain. Drawn as end diffusions like the "
          f"unit's rail-side ones ({ratios} times the junction a um of width), their drains add {found.end_extra * 1e15:.1f} fF "
          f"more a side, and the hand estimate with {load_f * 1e15:g} fF becomes {bound:.0f} MHz (not simulated).")
    print("No layout of gm_net or gm_trim exists, so their wiring is the unit's scaled by width too. Routing between the "
          "units, the hold switches and the MIMs is not counted, and the junctions are linear capacitors at one operating point.")
    print(f"{sum(found.counts)} ngspice runs in {found.seconds:.0f} s wall clock, {WORKERS} at a time at most "
          f"(batches of {', '.join(map(str, found.counts))})")


if __name__ == "__main__":
    try:
        main()
    except (ParasiticsError, runner.RunError, calibration.CalibrationError, sizes.SizeError, decks.DeckError,
            variants.VariantError, benches.BenchError) as error:
        sys.exit(f"core_parasitics: {error}")
