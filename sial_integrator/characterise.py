import csv
import io
import math
import re
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy

from . import decks, equations, runner, sizes

RAIL_START = 0.8
RAIL_STEP = 0.005
FIT_SPAN = 0.1
AC_FREQUENCY = 10e6
COLUMNS = ("gm", "gds", "current", "trip", "cgg_model")
FIGURES = ("trip", "current", "gm", "cin", "gds", "cout")
DEVICE = re.compile(r"^(x\S+)\s+(?:\S+\s+){4}(sky130_fd_pr__[np]fet_01v8)\b", re.I)


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Netlist:
    cell: str
    view: str
    path: Path
    devices: tuple


def netlist(cell, view, root=".", path=None):
    """The cell's schematic or its extraction by signoff, with the paths of its devices in a deck."""
    if view not in ("schematic", "extracted"):
        raise CharacteriseError(f"a view is schematic or extracted, not {view}")
    path = Path(path) if path else Path(root) / ("cells" if view == "schematic" else "build/extracted") / f"{cell}.spice"
    if not path.is_file():
        hint = " (run make extracted)" if view == "extracted" else ""
        raise CharacteriseError(f"no {view} netlist of {cell} at {path}{hint}")
    text = path.read_text()
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise CharacteriseError(f"{path} has no .subckt {cell}")
    devices, models = [], set()
    for line in body[1].splitlines():
        if match := DEVICE.match(line):
            devices.append(f"@m.xdut.{match[1].lower()}.m{match[2].lower()}")
            models.add(match[2].lower())
    if models != {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}:
        raise CharacteriseError(f"{path}: an inverter cell needs nfet_01v8 and pfet_01v8 devices")
    return Netlist(cell, view, path.resolve(), tuple(devices))


def sweep_deck(net, corner):
    return decks.render("gm_cell_sweep.j2", corner, title=f"{net.cell} {net.view} rail sweep", netlist=net.path,
                        cell=net.cell, devices=net.devices, rail_start=RAIL_START, rail_stop=corner.vdd, rail_step=RAIL_STEP)


def ac_deck(net, corner, rails):
    """Small-signal figures at the terminals, at each of rails {name: volts}."""
    return decks.render("gm_cell_ac.j2", corner, title=f"{net.cell} {net.view} small signal", netlist=net.path,
                        cell=net.cell, points=rails, frequency=AC_FREQUENCY)


def run_name(net, corner):
    return f"{net.cell}.{net.view}.{corner.name}"


def read_sweep(path):
    """(rail, {column: values}) from the deck's wrdata file."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise CharacteriseError(f"no sweep data at {path}") from None
    if not lines:
        raise CharacteriseError(f"{path} is empty")
    header = lines[0].split()
    if header[1:] != list(COLUMNS):
        raise CharacteriseError(f"{path} has the columns {' '.join(header)}, not the scale and {' '.join(COLUMNS)}")
    try:
        data = numpy.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise CharacteriseError(f"{path} holds a value that is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 3:
        raise CharacteriseError(f"{path} has too few rows or a short row")
    if not numpy.all(numpy.isfinite(data)) or not numpy.all(numpy.diff(data[:, 0]) > 0):
        raise CharacteriseError(f"{path} has a value that is not finite, or a rail that does not rise")
    return data[:, 0], {name: data[:, n + 1] for n, name in enumerate(COLUMNS)}


@dataclass(frozen=True)
class Point:
    """The cell at one rail: gm and gds in S, current in A, trip in V, cgg (gate, output shorted) and cout in F."""

    rail: float
    gm: float
    current: float
    gm_gds: float
    trip: float
    cgg: float
    cout: float = math.nan

    @property
    def ft(self):
        return self.gm / (2 * math.pi * self.cgg)


def at(rail, columns, value):
    """The point of the DC sweep at a rail, with the model's device cgg."""
    if not rail[0] <= value <= rail[-1]:
        raise CharacteriseError(f"rail {value:g} V is outside the sweep {rail[0]:g} to {rail[-1]:g} V")
    pick = {name: float(numpy.interp(value, rail, columns[name])) for name in COLUMNS}
    if pick["gds"] <= 0 or pick["cgg_model"] <= 0 or pick["gm"] <= 0:
        raise CharacteriseError(f"at {value:g} V the sweep has gm, gds or Cgg that is not above zero")
    return Point(value, pick["gm"], pick["current"], pick["gm"] / pick["gds"], pick["trip"], pick["cgg_model"])


def measured(values, name, rail):
    """The point that the small-signal deck printed under name, at rail."""
    try:
        figures = {figure: values[f"{name}_{figure}"] for figure in FIGURES}
    except KeyError as missing:
        raise CharacteriseError(f"the small-signal run printed no {missing.args[0]}") from None
    if min(figures["gm"], figures["gds"], figures["cin"], figures["cout"]) <= 0:
        raise CharacteriseError(f"at {rail:g} V the small-signal run gives gm, gds or a capacitance that is not above zero")
    return Point(rail, figures["gm"], figures["current"], figures["gm"] / figures["gds"], figures["trip"], figures["cin"], figures["cout"])


def target_rail(rail, gm, target, pinned):
    """The lowest rail at or below pinned where gm reaches target; None if it never does.

    gm grows about exponentially with the rail below strong inversion, so the step is interpolated in log(gm).
    """
    reached = numpy.nonzero((gm >= target) & (rail <= pinned + 1e-9))[0]
    if not len(reached):
        return None
    k = reached[0]
    if k == 0 or gm[k - 1] <= 0:
        raise CharacteriseError(f"gm is above the target already at the start of the sweep, {rail[0]:g} V")
    share = math.log(target / gm[k - 1]) / math.log(gm[k] / gm[k - 1])
    return float(rail[k - 1] + share * (rail[k] - rail[k - 1]))


@dataclass(frozen=True)
class Fit:
    """Square-law nfet and pfet of the self-biased inverter, from sqrt(I) against each gate drive."""

    beta_n: float
    vtn: float
    beta_p: float
    vtp: float

    def predict(self, rail):
        return equations.inverter(self.beta_n, self.beta_p, self.vtn, self.vtp, rail)


def fit(rail, columns, around):
    window = (rail >= around - FIT_SPAN) & (rail <= around + FIT_SPAN)
    if window.sum() < 5:
        raise CharacteriseError(f"too few points about {around:g} V for a square-law fit")
    root = numpy.sqrt(numpy.clip(columns["current"][window], 0, None))
    slope_n, intercept_n = numpy.polyfit(columns["trip"][window], root, 1)
    slope_p, intercept_p = numpy.polyfit(rail[window] - columns["trip"][window], root, 1)
    if slope_n <= 0 or slope_p <= 0:
        raise CharacteriseError(f"the square-law fit about {around:g} V has no positive slope")
    return Fit(float(2 * slope_n ** 2), float(-intercept_n / slope_n), float(2 * slope_p ** 2), float(-intercept_p / slope_p))


@dataclass(frozen=True)
class Row:
    cell: str
    view: str
    corner: str
    process: str
    vdd: float
    temp: float
    wn: float
    wp: float
    target_reached: bool
    target_rail: float
    target_gm_us: float
    target_current_ua: float
    target_gm_gds: float
    target_trip: float
    target_cgg_ff: float
    target_cout_ff: float
    target_ft_ghz: float
    pinned_rail: float
    pinned_gm_us: float
    pinned_current_ua: float
    pinned_gm_gds: float
    pinned_trip: float
    pinned_cgg_ff: float
    pinned_cout_ff: float
    pinned_ft_ghz: float
    fit_beta_n: float
    fit_vtn: float
    fit_beta_p: float
    fit_vtp: float
    fit_gm_us: float


@dataclass(frozen=True)
class Rails:
    """What the DC sweep gives: the pinned rail, the target rail (None where gm never reaches it), the devices' gm
    at each, and the square-law fit about the operating rail."""

    pinned: float
    reached: float
    gm: dict
    square: Fit

    def wanted(self):
        return {"pinned": self.pinned} | ({"target": self.reached} if self.reached is not None else {})


def rails(corner, path, rail_settings=None):
    settings = rail_settings or sizes.rail()
    rail, columns = read_sweep(path)
    pinned = round(corner.vdd - settings.headroom, 6)
    reached = target_rail(rail, columns["gm"], settings.gm_target, pinned)
    gm = {"pinned": at(rail, columns, pinned).gm} | ({"target": at(rail, columns, reached).gm} if reached is not None else {})
    return Rails(pinned, reached, gm, fit(rail, columns, reached if reached is not None else pinned))


# terminal gm falls below the devices' own by their series resistance, 2 % at 6 mS
GM_AGREEMENT = 0.05


def make_row(net, corner, found, values):
    points = {name: measured(values, name, rail) for name, rail in found.wanted().items()}
    for name, point in points.items():
        if abs(point.gm / found.gm[name] - 1) > GM_AGREEMENT:
            raise CharacteriseError(f"{net.cell} {net.view} at {corner.name}: gm at the terminals ({point.gm * 1e6:.1f} uS) and "
                                    f"of the devices ({found.gm[name] * 1e6:.1f} uS) differ by more than {GM_AGREEMENT:.0%}")
    pinned_point = points["pinned"]
    target = points.get("target", pinned_point)
    square = found.square
    fitted_gm = square.predict(target.rail).gm
    return Row(net.cell, net.view, corner.name, corner.process, corner.vdd, corner.temp, *_widths(net),
               found.reached is not None, *_figures(target), *_figures(pinned_point),
               square.beta_n, square.vtn, square.beta_p, square.vtp, fitted_gm * 1e6)


def _widths(net):
    if net.cell in sizes.inverters():
        fets = sizes.inverter(net.cell)
        return fets["nfet"].width, fets["pfet"].width
    return math.nan, math.nan


def _figures(point):
    return (point.rail, point.gm * 1e6, point.current * 1e6, point.gm_gds, point.trip, point.cgg * 1e15, point.cout * 1e15, point.ft / 1e9)


def every_corner(path=decks.LIMITS):
    spec = decks.corners(path)
    return [*spec.values(), *decks.crossings(spec).values()]


def plan(cells, views=("extracted", "schematic"), corners=None, root="."):
    corners = corners or every_corner()
    nets = [netlist(cell, view, root) for cell in cells for view in views]
    return [(net, corner) for net in nets for corner in corners]


def characterise(cells, folder, workers=None, views=("extracted", "schematic"), corners=None, progress=None):
    """Rows of the table, and the folder of each DC sweep by (cell, view, corner)."""
    points = plan(cells, views, corners)
    folder = Path(folder)
    runs = [runner.Run(run_name(net, corner), sweep_deck(net, corner), ("points",), ("sweep.data",)) for net, corner in points]
    sweeps = runner.require(runner.run(runs, folder / "sweep", workers=workers, progress=progress))
    found = [rails(corner, result.folder / "sweep.data") for (net, corner), result in zip(points, sweeps)]
    runs = [runner.Run(run_name(net, corner), ac_deck(net, corner, one.wanted()),
                       tuple(f"{name}_{figure}" for name in one.wanted() for figure in FIGURES))
            for (net, corner), one in zip(points, found)]
    small = runner.require(runner.run(runs, folder / "ac", workers=workers, progress=progress))
    rows = [make_row(net, corner, one, result.values) for (net, corner), one, result in zip(points, found, small)]
    return rows, {(one.cell, one.view, one.corner): result.folder for one, result in zip(rows, sweeps)}


# tables

HEADER = [field.name for field in fields(Row)]


def to_csv(rows, note):
    buffer = io.StringIO()
    buffer.write("".join(f"# {line}\n" for line in note))
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(HEADER)
    for row in rows:
        writer.writerow([_cell(value) for value in asdict(row).values()])
    return buffer.getvalue()


def _cell(value):
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


READERS = {str: str, float: float, bool: lambda word: {"True": True, "False": False}[word]}


def read_csv(text):
    lines = [line for line in text.splitlines() if not line.startswith("#")]
    reader = csv.reader(lines)
    header = next(reader, None)
    if header != HEADER:
        raise CharacteriseError("the characterisation table has other columns than this version writes")
    rows = []
    for number, words in enumerate(reader, 2):
        if len(words) != len(HEADER):
            raise CharacteriseError(f"row {number} of the characterisation table has {len(words)} fields")
        values = {}
        for field, word in zip(fields(Row), words):
            try:
                values[field.name] = READERS[field.type](word)
            except (KeyError, ValueError):
                raise CharacteriseError(f"row {number}: {field.name} = {word!r} cannot be read") from None
        rows.append(Row(**values))
    if not rows:
        raise CharacteriseError("the characterisation table has no rows")
    return rows


# report

def rst_tables(rows):
    lines = []
    for cell in dict.fromkeys(row.cell for row in rows):
        for view in dict.fromkeys(row.view for row in rows if row.cell == cell):
            group = [row for row in rows if row.cell == cell and row.view == view]
            first = group[0]
            lines += [f"{cell}, {first.wn:g}/{first.wp:g} um, {view}", "-" * len(f"{cell}, {first.wn:g}/{first.wp:g} um, {view}"), ""]
            for where, title in (("target", "At the rail where gm reaches the target"), ("pinned", "At the pinned rail")):
                lines += [title + ":", ""]
                header = ["corner", "rail (V)", "gm (uS)", "I (uA)", "gm/gds", "trip (V)", "Cgg (fF)", "Cout (fF)", "fT (GHz)"]
                body = []
                for one in group:
                    names = ("rail", "gm_us", "current_ua", "gm_gds", "trip", "cgg_ff", "cout_ff", "ft_ghz")
                    figures = [getattr(one, f"{where}_{name}") for name in names]
                    if where == "target" and not one.target_reached:
                        body.append([one.corner, "not reached"] + [""] * 7)
                        continue
                    body.append([one.corner] + [f"{value:.{digits}f}" for value, digits in zip(figures, (3, 0, 1, 1, 3, 1, 1, 2))])
                lines += _simple_table(header, body) + [""]
    return "\n".join(lines)


def _simple_table(header, body):
    widths = [max(len(str(row[n])) for row in [header, *body]) for n in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    fill = lambda row: "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
    return [rule, fill(header), rule, *map(fill, body), rule]


def plot(rows, folders, path):
    """gm against the rail, one panel a cell, one line a corner, from the extracted sweeps."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    cells = list(dict.fromkeys(row.cell for row in rows))
    figure, axes = pyplot.subplots(1, len(cells), figsize=(5.5 * len(cells), 4.2), sharey=True, squeeze=False)
    target = sizes.rail().gm_target
    for axis, cell in zip(axes[0], cells):
        for row in rows:
            if row.cell != cell or row.view != "extracted":
                continue
            rail, columns = read_sweep(folders[(row.cell, row.view, row.corner)] / "sweep.data")
            usable = rail <= row.pinned_rail + 1e-9
            line, = axis.plot(rail[usable], columns["gm"][usable] * 1e6, label=row.corner, linewidth=1.2)
            axis.plot([row.pinned_rail], [row.pinned_gm_us], "o", color=line.get_color(), markersize=3)
        axis.axhline(target * 1e6, color="black", linewidth=0.8, linestyle="--")
        first = next(row for row in rows if row.cell == cell)
        axis.set_title(f"{cell} ({first.wn:g}/{first.wp:g} um), extracted")
        axis.set_xlabel("rail vgm (V)")
        axis.set_ylim(0, 2500)
        axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("gm (uS)")
    axes[0][-1].legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


def family(cell):
    """The drawn inverter cells of a family: gm_cell and its comparison sizes."""
    found = [name for name in sizes.inverters() if name == cell or name.startswith(cell + "_")]
    if not found:
        raise CharacteriseError(f"no drawn inverter cell is named {cell}")
    return found


def write_report(rows, folders, doc, stem, note):
    doc = Path(doc)
    doc.mkdir(parents=True, exist_ok=True)
    (doc / f"{stem}.csv").write_text(to_csv(rows, note))
    plot(rows, folders, doc / f"{stem}.png")
    title = "gm_cell characterisation"
    text = "\n".join([title, "=" * len(title), "", *(f".. {line}" for line in note), "", rst_tables(rows)])
    (doc / f"{stem}.rst").write_text(text.rstrip() + "\n")
    return [doc / f"{stem}.{suffix}" for suffix in ("csv", "png", "rst")]
