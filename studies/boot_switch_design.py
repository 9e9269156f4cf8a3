"""The boot_switch cell alone in a hold frame and a clamp frame: device rating, junction bias, recharge and switching
of the committed cell, the proposed cell of boot_switch_stress.py, three attempts at a faster recharge and the built
cell, at the five corners."""

import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy

from boot_switch_stress import (A_LOAD, B_LOAD, CORNERS, EDGES, LEVELS, NFET, SOURCE_OHM, STEP, committed_text,
                                deck_text, devices, net_vector, proposed_text, vectors_of, write)
from hold_series import table
from integrator_mismatch import StudyError
from sial_integrator import benches, decks, runner, schematic, sizes, stress

FOLDER = Path("build/studies/boot_switch_design")
WORKERS = 3

# rating rule
RATING_V = 1.98
OVERSHOOT_V = 0.1
OVERSHOOT_S = 100e-12
GRID_S = 1e-12
FORWARD_V = 0.3
SETTLED = 0.01
RECHARGE_NS = 4.7

# on, in ns: low from the start, high over a hold window, low for the rest of that frame, high over a clamp window
# and low for 9.4 ns before it rises once more
HOLD = (2.0, 11.4)
CLAMP = (41.4, 71.4)
AGAIN = 80.8
FRAME_NS = 39.4
STOP = 84.8

# integrator_hold with the present and the built cell
INTEGRATOR_CELLS = ("gm_cell", "gm_cell_10_20", "bias", "gm_net", "gm_trim", "boot_switch", "clocks", "integrator")
HOLD_FIGURES = ("held_mv", "pedestal_mv", "held_core_ratio", "held_ratio", "stress_v", "forward_v",
                "clamp_recharge_share")

# attempts, as rows of instance prefix, drain, gate, source, body, kind and (finger width, fingers, length) in um
PROPOSED_SIDE = 12.0
PROPOSED_ROWS = (
    ("MS", "a", "gate", "b", "vss", "nfet", (4.0, 2, 0.15)),
    ("MLN", "off", "on", "vss", "vss", "nfet", (1.0, 1, 0.15)),
    ("MLP", "off", "on", "vdd", "vdd", "pfet", (2.0, 1, 0.15)),
    ("MB", "bottom", "off", "vss", "vss", "nfet", (1.0, 1, 2.0)),
    ("MT", "top", "charger", "vdd", "top", "pfet", (5.0, 2, 0.15)),
    ("MTN", "charger", "pass", "bottom", "vss", "nfet", (1.0, 1, 0.15)),
    ("MTP", "charger", "pass", "top", "top", "pfet", (2.0, 1, 0.15)),
    ("MXK", "pass", "on", "bottom", "vss", "nfet", (0.75, 1, 0.15)),
    ("MXP", "pass", "on", "vdd", "vdd", "pfet", (0.5, 1, 0.15)),
    ("MP", "gate", "pass", "top", "top", "pfet", (1.5, 1, 0.15)),
    ("MI", "a", "gate", "bottom", "vss", "nfet", (0.42, 1, 0.15)),
    ("MA", "a", "on", "bottom", "vss", "nfet", (2.0, 1, 0.15)),
    ("MGC", "gate", "vdd", "cascode", "vss", "nfet", (4.0, 1, 0.15)),
    ("MGL", "cascode", "off", "vss", "vss", "nfet", (4.0, 1, 0.15)),
)


@dataclass(frozen=True)
class Attempt:
    name: str
    summary: str
    side: float
    changed: tuple = ()
    dropped: tuple = ()
    added: tuple = ()

    def rows(self):
        changed = {row[0]: row for row in self.changed}
        kept = [changed.get(row[0], row) for row in PROPOSED_ROWS if row[0] not in self.dropped]
        return kept + list(self.added)


ATTEMPTS = (
    Attempt("fast", "the proposed cell with a 4/0.15 um bottom-plate pull-down on off and a 2 um pass pull-up",
            PROPOSED_SIDE,
            changed=(("MB", "bottom", "off", "vss", "vss", "nfet", (4.0, 1, 0.15)),
                     ("MXP", "pass", "on", "vdd", "vdd", "pfet", (2.0, 1, 0.15)))),
    Attempt("follow", "fast, with the gate pulled to the bottom plate by a 4 um nfet on off instead of to vss through "
            "the cascode, so that it falls with the plate", PROPOSED_SIDE,
            changed=(("MB", "bottom", "off", "vss", "vss", "nfet", (4.0, 1, 0.15)),
                     ("MXP", "pass", "on", "vdd", "vdd", "pfet", (2.0, 1, 0.15))),
            dropped=("MGC", "MGL"),
            added=(("MGB", "gate", "off", "bottom", "vss", "nfet", (4.0, 1, 0.15)),)),
    Attempt("late", "a 0.42/1 um pull-down on off, a 4 um pair in series on off and on late, a slow-rising copy of off "
            "from an inverter with a 0.42/0.5 um pfet, and the pass pfet cascoded by a pfet on the bottom plate; "
            "a 4 um charge pfet, a 1 um lift nfet and a 2 um pass pull-up", 11.0,
            changed=(("MB", "bottom", "off", "vss", "vss", "nfet", (0.42, 1, 1.0)),
                     ("MT", "top", "charger", "vdd", "top", "pfet", (4.0, 1, 0.15)),
                     ("MXP", "pass", "on", "vdd", "vdd", "pfet", (2.0, 1, 0.15)),
                     ("MP", "link", "pass", "top", "top", "pfet", (3.0, 1, 0.15)),
                     ("MA", "a", "on", "bottom", "vss", "nfet", (1.0, 1, 0.15))),
            added=(("MBS", "bottom", "off", "stack", "vss", "nfet", (4.0, 1, 0.15)),
                   ("MBL", "stack", "late", "vss", "vss", "nfet", (4.0, 1, 0.15)),
                   ("MRN", "late", "on", "vss", "vss", "nfet", (1.0, 1, 0.15)),
                   ("MRP", "late", "on", "vdd", "vdd", "pfet", (0.42, 1, 0.5)),
                   ("MPC", "gate", "bottom", "link", "top", "pfet", (3.0, 1, 0.15)))),
)


def row_text(name, side, rows):
    lines = [f"* boot_switch: the {name} attempt of studies/boot_switch_design.py", ".subckt boot_switch a b on vdd vss",
             f"XC top bottom {schematic.MIM} W={side:g} L={side:g}"]
    for prefix, drain, gate, source, body, kind, (width, fingers, length) in rows:
        fet = sizes.Fet(sizes.MODELS[kind], float(width), fingers, float(length))
        lines += schematic.group(prefix, drain, gate, source, body, fet)
    return "\n".join([*lines, ".ends boot_switch", ""])


def cells():
    found = {"present": committed_text(), "proposed": proposed_text()}
    if devices(row_text("proposed", PROPOSED_SIDE, PROPOSED_ROWS)) != devices(found["proposed"]):
        raise StudyError("PROPOSED_ROWS no longer match the proposed cell of boot_switch_stress.py")
    found.update({attempt.name: row_text(attempt.name, attempt.side, attempt.rows()) for attempt in ATTEMPTS})
    found["built"] = schematic.boot_switch()
    return found


def read_columns(path):
    try:
        with open(path) as handle:
            names = handle.readline().split()
            values = numpy.loadtxt(handle, ndmin=2)
    except (FileNotFoundError, ValueError) as error:
        raise StudyError(f"cannot read the vectors of {path}: {error}") from None
    if values.shape[1] != len(names) or len(values) < 2:
        raise StudyError(f"{path} holds no usable vectors")
    return {name: values[:, column] for column, name in enumerate(names)}


@dataclass(frozen=True)
class Rating:
    device: str
    figure: float
    forward: float


def rating(vectors, parts):
    """Each fet's figure F and largest forward bias over the run, by the rule of sial_integrator.stress."""
    times = vectors["time"]
    found = []
    for device in parts:
        nets = ["0" if net_vector(net) is None else net_vector(net)[2:-1]
                for net in (device.drain, device.gate, device.source, device.body)]
        fet = stress.Fet(f"xi.x{device.name.lower()}", device.kind, sizes.MODELS[device.kind], *nets)
        figures = stress.evaluate(vectors, [fet], times[0], times[-1])
        found.append(Rating(device.name, figures.stress.volts, figures.forward.volts))
    return found


@dataclass(frozen=True)
class Switching:
    vgs: float
    closes_ps: float
    boosted_ps: float
    opens_ps: float
    b_step_mv: float


def first(times, test, start):
    hits = numpy.nonzero((times >= start) & test)[0]
    if not len(hits):
        raise StudyError(f"the switch does not settle after {start * 1e9:g} ns")
    return times[hits[0]]


def switching(vectors, edge, rise, fall=None):
    """The switch's gate over the higher of a and b before on falls (or at the end of the run), the times from on's
    rising midpoint until the channel forms and until the gate is at 90 % of that, the time from on's falling midpoint
    until the gate is under a + vth, and the change of b over the ns after on falls."""
    times = vectors["time"]
    gate, a, b = vectors["v(xi.gate)"], vectors["v(a)"], vectors["v(b)"]
    vth = vectors[f"@m.xi.xms1.m{NFET}[vth]"]
    drive = gate - numpy.maximum(a, b)
    end = (fall if fall is not None else STOP) * 1e-9 - 50e-12
    vgs = float(numpy.interp(end, times, drive))
    middle = rise * 1e-9 + edge / 2
    closes = first(times, drive - vth > 0, middle) - middle
    boosted = first(times, drive > 0.9 * vgs, middle) - middle
    if fall is None:
        return Switching(vgs, closes * 1e12, boosted * 1e12, None, None)
    falling = fall * 1e-9 + edge / 2
    opens = first(times, gate - a - vth < 0, falling) - falling
    step = numpy.interp(fall * 1e-9 + 1e-9, times, b) - numpy.interp(fall * 1e-9 - 50e-12, times, b)
    return Switching(vgs, closes * 1e12, boosted * 1e12, opens * 1e12, step * 1e3)


def recharge_ns(vectors, edge):
    """The time from on's falling midpoint at the end of the clamp window until the capacitor stays within SETTLED of
    its value just before on rises again."""
    times = vectors["time"]
    plates = vectors["v(xi.top)"] - vectors["v(xi.bottom)"]
    falling = CLAMP[1] * 1e-9 + edge / 2
    final = numpy.interp(AGAIN * 1e-9 - GRID_S, times, plates)
    inside = (times >= falling) & (times < AGAIN * 1e-9)
    away = numpy.nonzero(numpy.abs(plates[inside] - final) > SETTLED * final)[0]
    return float((times[inside][away[-1]] - falling) * 1e9) if len(away) else 0.0


def supply_ua(vectors, start):
    times, current = vectors["time"], -vectors["i(vdd)"]
    inside = (times >= start * 1e-9) & (times <= (start + FRAME_NS) * 1e-9)
    return float(numpy.trapezoid(current[inside], times[inside]) / (FRAME_NS * 1e-9) * 1e6)


def pulse(edge):
    points = [(0.0, "0")]
    for rise, fall in (HOLD, CLAMP):
        points += [(rise, "0"), (rise + edge * 1e9, "{vdd}"), (fall, "{vdd}"), (fall + edge * 1e9, "0")]
    points += [(AGAIN, "0"), (AGAIN + edge * 1e9, "{vdd}")]
    return "pwl(" + " ".join(f"{moment:g}n {level}" for moment, level in points) + ")"


def bench_text(level, edge, vectors):
    return deck_text("boot_switch_design", level, edge * 1e12, pulse(edge), vectors, STOP)


@dataclass(frozen=True)
class Case:
    cell: str
    corner: str
    level: float
    edge: float

    @property
    def name(self):
        return f"{self.cell}_{self.corner}_{self.level:g}_{self.edge * 1e12:g}ps"


@dataclass(frozen=True)
class Figures:
    ratings: list
    recharge_ns: float
    switches: list
    supply_ua: float


@dataclass
class Results:
    texts: dict
    figures: dict
    held: dict
    seconds: float
    runs: int


def integrator_runs(folder, texts):
    """integrator_hold at the five corners with each of the present and built cells in the integrator. The clocks
    cell's transistors are left out of the bench's stress lines, so that stress_v and forward_v are the switches'."""
    runs = []
    for cell in ("present", "built"):
        path = write(folder / "integrator" / f"boot_switch_{cell}.spice", texts[cell])
        fets = stress.fets([schematic.text("integrator"), texts[cell], schematic.text("clocks")], [benches.instance_line()])
        switches = [fet for fet in fets if ".xck." not in fet.path]
        bench = write(folder / "integrator" / f"integrator_hold_{cell}.sp",
                      benches.text("integrator_hold", devices=switches))
        netlists = [path if name == "boot_switch" else Path("cells") / f"{name}.spice" for name in INTEGRATOR_CELLS]
        runs += [runner.Run(f"integrator_{cell}_{corner}", decks.bench(bench, decks.corner(corner), netlists),
                            ("droop_pct", *HOLD_FIGURES)) for corner in CORNERS]
    return runs


def held_figures(result):
    text = result.log.read_text()
    found = {name: result.values[name] for name in HOLD_FIGURES}
    found["droop_pct"] = max(runner.printed(text, "droop_pct"))
    setters = dict(line.split(" set by ") for line in text.splitlines() if " set by " in line)
    figure = "oxide" if result.values["oxide_v"] >= result.values["channel_v"] else "channel"
    found["stress_device"] = setters.get(figure, "").strip()
    return found


def study(folder=FOLDER, only=None, corners=CORNERS, edges=EDGES):
    folder = Path(folder)
    texts = {name: text for name, text in cells().items() if only is None or name in only}
    parts = {cell: devices(text) for cell, text in texts.items()}
    paths = {cell: write(folder / "cells" / f"boot_switch_{cell}.spice", text) for cell, text in texts.items()}
    cases = [Case(cell, corner, level, edge * 1e-9) for cell in texts for corner in corners for level in LEVELS
             for edge in edges]
    runs = []
    for case in cases:
        vectors = vectors_of(parts[case.cell]) + ["i(vdd)"]
        bench = write(folder / "benches" / f"{case.name}.sp", bench_text(case.level, case.edge, vectors))
        runs.append(runner.Run(case.name, decks.bench(bench, decks.corner(case.corner), [paths[case.cell]]), (),
                               ("vectors.txt",)))
    integrator = integrator_runs(folder, texts) if {"present", "built"} <= set(texts) else []
    started = time.perf_counter()
    results = {result.name: result for result in
               runner.require(runner.run(runs + integrator, folder / "runs", workers=WORKERS))}
    seconds = time.perf_counter() - started
    figures = {}
    for case in cases:
        vectors = read_columns(results[case.name].folder / "vectors.txt")
        frames = [switching(vectors, case.edge, *HOLD), switching(vectors, case.edge, *CLAMP),
                  switching(vectors, case.edge, AGAIN)]
        supply = max(supply_ua(vectors, HOLD[0]), supply_ua(vectors, CLAMP[0]))
        figures[case] = Figures(rating(vectors, parts[case.cell]), recharge_ns(vectors, case.edge), frames, supply)
    held = {run.name.removeprefix("integrator_"): held_figures(results[run.name]) for run in integrator}
    return Results(texts, figures, held, seconds, len(runs) + len(integrator))


def select(found, cell, corner, edges=None):
    return [figures for case, figures in found.figures.items()
            if case.cell == cell and case.corner == corner and (edges is None or case.edge in edges)]


def worst_rating(entries, attribute):
    every = [item for figures in entries for item in figures.ratings]
    item = max(every, key=lambda item: getattr(item, attribute))
    return getattr(item, attribute), item.device


def within(volts):
    return volts <= RATING_V


def rating_table(found, corners):
    heads = ["corner", "cell", "F (V)", "device", "forward (mV)", "device", f"recharge (ns, {RECHARGE_NS:g} allowed)",
             "meets the rule"]
    rows = []
    for corner in corners:
        for cell in found.texts:
            entries = select(found, cell, corner)
            figure, figure_device = worst_rating(entries, "figure")
            forward, forward_device = worst_rating(entries, "forward")
            recharge = max(figures.recharge_ns for figures in entries)
            meets = within(figure) and forward <= FORWARD_V and recharge <= RECHARGE_NS
            rows.append([corner, cell, f"{figure:.4f}", figure_device, f"{forward * 1e3:.0f}", forward_device,
                         f"{recharge:.2f}", "yes" if meets else "no"])
    return table(heads, rows)


def switching_table(found, corners, edge):
    heads = ["corner", "cell", *(f"vgs a={level:g} (V)" for level in LEVELS), "closes (ps)", "boosted (ps)",
             "opens (ps)", "b step (mV)", "supply (uA)"]
    rows = []
    for corner in corners:
        for cell in found.texts:
            by_level = {level: found.figures[Case(cell, corner, level, edge)] for level in LEVELS}
            frames = [item for figures in by_level.values() for item in figures.switches]
            falls = [item for item in frames if item.opens_ps is not None]
            vgs = [f"{min(item.vgs for item in figures.switches[:2]):.3f}" for figures in by_level.values()]
            steps = [item.b_step_mv for item in falls]
            rows.append([corner, cell, *vgs, f"{max(item.closes_ps for item in frames):.0f}",
                         f"{max(item.boosted_ps for item in frames):.0f}", f"{max(item.opens_ps for item in falls):.0f}",
                         f"{min(steps):+.1f} to {max(steps):+.1f}",
                         f"{max(figures.supply_ua for figures in by_level.values()):.2f}"])
    return table(heads, rows)


def device_table(found, cell, corners):
    heads = ["device", *(f"F {corner} (V)" for corner in corners), "forward (mV)"]
    names = [device.name for device in devices(found.texts[cell])]
    rows = []
    for name in names:
        row, forward = [name], 0.0
        for corner in corners:
            items = [item for figures in select(found, cell, corner) for item in figures.ratings if item.device == name]
            row.append(f"{max(item.figure for item in items):.4f}")
            forward = max(forward, max(item.forward for item in items))
        rows.append(row + [f"{forward * 1e3:.0f}"])
    return table(heads, rows)


def held_table(found):
    heads = ["corner", "cell", "droop (%)", "held (mV)", "pedestal (mV)", "held/core", "held/leaky", "stress (V)", "set by",
             "forward (mV)", "clamp recharge share"]
    rows = []
    for corner in CORNERS:
        for cell in ("present", "built"):
            held = found.held[f"{cell}_{corner}"]
            rows.append([corner, cell, f"{held['droop_pct']:.3f}", f"{held['held_mv']:.1f}", f"{held['pedestal_mv']:+.2f}",
                         f"{held['held_core_ratio']:.4f}", f"{held['held_ratio']:.4f}", f"{held['stress_v']:.3f}",
                         held["stress_device"], f"{held['forward_v'] * 1e3:.0f}", f"{held['clamp_recharge_share']:.3f}"])
    return table(heads, rows)


def failures(found, cell, corners):
    """Plain phrases for what the cell misses, worst case of each, over the corners run."""
    phrases = []
    entries = [figures for corner in corners for figures in select(found, cell, corner)]
    figure, device = worst_rating(entries, "figure")
    if not within(figure):
        over = sorted({item.device for figures in entries for item in figures.ratings if not within(item.figure)})
        phrases.append(f"F reaches {figure:.5f} V on {device}, {(figure - RATING_V) * 1e6:.1f} uV over {RATING_V:g} V "
                       f"({', '.join(over)} over)")
    forward, device = worst_rating(entries, "forward")
    if forward > FORWARD_V:
        phrases.append(f"{forward * 1e3:.0f} mV of forward bias on {device}")
    recharge = max(figures.recharge_ns for figures in entries)
    if recharge > RECHARGE_NS:
        phrases.append(f"a recharge of {recharge:.1f} ns")
    return phrases


def comparison(found, cell, corners, edge):
    """How the cell's switching differs from the present cell's, frame by frame, at one edge."""
    vgs, steps, opens, supply, boosted = [], [], [], [], 0.0
    for corner in corners:
        for level in LEVELS:
            own, old = found.figures[Case(cell, corner, level, edge)], found.figures[Case("present", corner, level, edge)]
            for new, before in zip(own.switches[:2], old.switches[:2]):
                vgs.append(new.vgs - before.vgs)
                steps.append(abs(new.b_step_mv) - abs(before.b_step_mv))
                opens.append(new.opens_ps - before.opens_ps)
            supply.append(own.supply_ua / old.supply_ua)
            if corner == "slow_cold":
                boosted = max([boosted, *(item.boosted_ps for item in own.switches)])
    return (f"Against the present cell at {edge * 1e12:g} ps edges, {cell} changes vgs by {min(vgs) * 1e3:+.0f} to "
            f"{max(vgs) * 1e3:+.0f} mV, opens {min(opens):+.0f} to {max(opens):+.0f} ps later, changes the size of the "
            f"step of b by {min(steps):+.1f} to {max(steps):+.1f} mV, is boosted within {boosted:.0f} ps at slow_cold and "
            f"draws {min(supply) * 100:.0f} % to {max(supply) * 100:.0f} % of the present supply current.")


def largest(found, cell):
    case, item = max(((case, item) for case, figures in found.figures.items() if case.cell == cell
                      for item in figures.ratings), key=lambda pair: pair[1].figure)
    return (f"The largest F of {cell} is {item.figure:.5f} V, on {item.device} at {case.corner} "
            f"(a at {case.level:g} V, {case.edge * 1e12:g} ps edges).")


def conclusion(found, corners):
    lines = []
    for cell in found.texts:
        missed = failures(found, cell, corners)
        if missed:
            lines.append(f"{cell}: misses the rule with " + ", ".join(missed) + ".")
        else:
            lines.append(f"{cell}: meets the rating, the forward bias limit and the recharge at every corner run.")
    return lines


def description():
    lines = ["present: cells/boot_switch.spice as committed before the built cell (boot_switch_stress.COMMITTED)",
             "proposed: the proposed cell of boot_switch_stress.py (1/2 um pull-down on off, lift nfet, no delay "
             "inverters)"]
    lines += [f"{attempt.name}: {attempt.summary}; capacitor side {attempt.side:g} um" for attempt in ATTEMPTS]
    side = sizes.boot_switch().capacitor_side
    lines.append(f"built: schematic.boot_switch from cells.toml, as below, with a capacitor side of {side:g} um")
    return lines


def built_table(text):
    heads = ["instance", "kind", "drain", "gate", "source", "body", "W/L (um)"]
    rows = [[f"X{device.name}", device.kind, device.drain, device.gate, device.source, device.body,
             f"{device.width:g}/{device.length:g}"] for device in devices(text)]
    return table(heads, rows)


def main(argv):
    folder = Path(argv[0]) if argv else FOLDER
    try:
        found = study(folder)
    except (StudyError, runner.RunError, decks.DeckError, sizes.SizeError) as error:
        sys.exit(f"boot_switch_design: {error}")
    place = "" if folder == FOLDER else f" {folder}"
    print(f"# .venv/bin/python studies/boot_switch_design.py{place}  (one boot_switch at schematic level; a at "
          f"{' and '.join(f'{level:g}' for level in LEVELS)} V through {SOURCE_OHM} Ohm with {A_LOAD * 1e15:g} fF, b on "
          f"{B_LOAD * 1e15:g} fF; on high from {HOLD[0]:g} to {HOLD[1]:g} ns (hold), from {CLAMP[0]:g} to {CLAMP[1]:g} ns "
          f"(clamp) and from {AGAIN:g} ns to the end at {STOP:g} ns, with {' and '.join(f'{edge * 1e3:g}' for edge in EDGES)} "
          f"ps edges; {STEP * 1e3:g} ps steps; {WORKERS} ngspice runs at a time, one thread each)")
    print()
    print("Cells")
    print("\n".join(description()))
    print()
    print("\n".join(built_table(found.texts["built"])))
    print()
    print(f"Rating, worst of both levels of a, both edges and the whole run: F is the larger of the peak stress less "
          f"{OVERSHOOT_V * 1e3:g} mV and the stress held for {OVERSHOOT_S * 1e12:g} ps, on a {GRID_S * 1e12:g} ps grid, "
          f"judged against {RATING_V:g} V; forward bias is the largest over every junction and "
          f"{FORWARD_V * 1e3:g} mV is allowed; recharge is the time from on's fall after the clamp window until the "
          f"capacitor stays within {SETTLED * 100:g} % of its value {AGAIN - CLAMP[1]:g} ns later, when on rises again")
    print("\n".join(rating_table(found, CORNERS)))
    print()
    for edge in EDGES:
        print(f"Switching at {edge * 1e3:g} ps edges, worst of both levels and of the hold and clamp frames: vgs is the "
              "gate over the higher of a and b just before on falls; closes and boosted are the times from on's rising "
              "midpoint until the channel forms and until the gate is at 90 % of vgs (the rise after the short gap "
              "included); opens is the time from on's falling midpoint until the gate is under a + vth; b step is the "
              f"change of b over the ns after on falls; supply is the mean current from vdd over a {FRAME_NS:g} ns frame")
        print("\n".join(switching_table(found, CORNERS, edge * 1e-9)))
        print()
    if found.held:
        print("The integrator's hold bench (benches/integrator_hold.sp as written by sial_integrator.benches) with the "
              "present and the built cell in all three switches, the clocks cell's transistors left out of its stress "
              "lines: droop is the larger of the bench's two frames, pedestal and the ratios are from its full frame, "
              "and stress and forward bias are its own reading of the rule over the switches")
        print("\n".join(held_table(found)))
        print()
    print("Every device of the built cell, worst of both levels and both edges")
    print("\n".join(device_table(found, "built", CORNERS)))
    print()
    print("Conclusion")
    print("\n".join(conclusion(found, CORNERS)))
    print(largest(found, "built"))
    for cell in found.texts:
        if cell != "present":
            print(comparison(found, cell, CORNERS, EDGES[0] * 1e-9))
    print()
    print(f"{found.runs} ngspice runs in {found.seconds:.0f} s wall clock")


if __name__ == "__main__":
    main(sys.argv[1:])
