"""The boot_switch cell alone in two hold frames: device voltages, junction bias and switching of the committed cell
and of a proposed one, at the five corners."""

import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from hold_series import Device, read_vectors, stress, table
from integrator_mismatch import StudyError
from sial_integrator import decks, runner, schematic, sizes

FOLDER = Path("build/studies/boot_switch_stress")
NFET, PFET = sizes.MODELS["nfet"], sizes.MODELS["pfet"]
PORTS = ("a", "b", "on", "vdd")
CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
LEVELS = (0.55, 0.72)
EDGES = (0.05, 0.1)
SOURCE_OHM = 500
A_LOAD = 300e-15
B_LOAD = 350e-15
OVER_V = 0.01
RECHARGED_V = 0.01

# frames, in ns: on is low from the start, as in a reset, and high over each hold window
FRAMES = ((6.0, 15.4), (46.0, 55.4))
STOP = 60.0
STEP = 0.002

# [boot_switch] of cells.toml as committed before the built cell, as finger width, fingers and length (um)
COMMITTED = {
    "capacitor_side": 10.0,
    "switch": (4.0, 2, 0.15),
    "recharge_nfet": (4.0, 1, 0.15),
    "charge_pfet": (1.0, 1, 0.15),
    "plate_nfet": (0.42, 1, 0.15),
    "plate_pfet": (2.0, 1, 0.15),
    "follower_nfet": (0.42, 1, 0.15),
    "pass_pfet": (4.0, 1, 0.15),
    "pass_pull_nfet": (2.0, 1, 0.15),
    "pass_pull_pfet": (2.0, 1, 0.15),
    "cascode_nfet": (4.0, 1, 0.15),
    "gate_pull_nfet": (4.0, 1, 0.15),
    "logic_nfet": (1.0, 1, 0.15),
    "logic_pfet": (2.0, 1, 0.15),
    "delay_nfet": (0.42, 1, 0.5),
    "delay_pfet": (0.84, 1, 0.5),
}
COMMITTED_KINDS = {name: "pfet" if name.endswith("pfet") else "nfet" for name in COMMITTED if name != "capacitor_side"}

# proposed sizes against COMMITTED; the delay fets go with the delay inverters, and lift_nfet is new
PROPOSED = {
    "capacitor_side": 12.0,
    "recharge_nfet": (1.0, 1, 2.0),
    "charge_pfet": (5.0, 2, 0.15),
    "plate_nfet": (1.0, 1, 0.15),
    "pass_pfet": (1.5, 1, 0.15),
    "pass_pull_nfet": (0.75, 1, 0.15),
    "pass_pull_pfet": (0.5, 1, 0.15),
}
LIFT = (2.0, 1, 0.15)
DROPPED = ("delay_nfet", "delay_pfet")


def entry(size):
    width, fingers, length = size
    return {"finger_width": width, "fingers": fingers, "length": length}


def committed_text(cell=None):
    """The cell as schematic.boot_switch wrote it before the built cell, at the sizes of cell (COMMITTED where None)."""
    cell = COMMITTED if cell is None else cell
    fets = {name: sizes.fet(f"boot_switch.{name}", kind, entry(cell[name])) for name, kind in COMMITTED_KINDS.items()}
    side = cell["capacitor_side"]
    group, inverter = schematic.group, schematic.cmos_inverter
    lines = [
        "* boot_switch: nfet switch from a to b, closed while on is high, its gate bootstrapped from a",
        "* the cell as committed before the built one, kept by studies/boot_switch_stress.py",
        ".subckt boot_switch a b on vdd vss",
        *group("MS", "a", "gate", "b", "vss", fets["switch"]),
        "* off is on inverted, and recharge follows off through two slow inverters",
        *inverter("ML", "on", "off", fets["logic_nfet"], fets["logic_pfet"]),
        *inverter("MD1", "off", "offe", fets["delay_nfet"], fets["delay_pfet"]),
        *inverter("MD2", "offe", "recharge", fets["delay_nfet"], fets["delay_pfet"]),
        "* while recharge is high the bottom plate is on vss and the top plate charges to vdd through a pfet whose",
        "* gate comes from an inverter between the plates, so that it stays within one plate voltage of the top",
        f"XC top bottom {schematic.MIM} W={side:g} L={side:g}",
        *group("MB", "bottom", "recharge", "vss", "vss", fets["recharge_nfet"]),
        *group("MT", "top", "charger", "vdd", "top", fets["charge_pfet"]),
        *group("MTN", "charger", "pass", "bottom", "vss", fets["plate_nfet"]),
        *group("MTP", "charger", "pass", "top", "top", fets["plate_pfet"]),
        "* while on is high pass follows the bottom plate, the top plate drives the gate, and the gate's follower",
        "* lifts the bottom plate to a",
        *group("MXK", "pass", "on", "bottom", "vss", fets["pass_pull_nfet"]),
        *group("MXP", "pass", "on", "vdd", "vdd", fets["pass_pull_pfet"]),
        *group("MP", "gate", "pass", "top", "top", fets["pass_pfet"]),
        *group("MI", "a", "gate", "bottom", "vss", fets["follower_nfet"]),
        "* while on is low the gate falls to vss through a cascode that keeps the pull-down within vdd",
        *group("MGC", "gate", "vdd", "cascode", "vss", fets["cascode_nfet"]),
        *group("MGL", "cascode", "off", "vss", "vss", fets["gate_pull_nfet"]),
        ".ends boot_switch",
        "",
    ]
    return "\n".join(lines)


def proposed_text():
    """The committed cell at the proposed sizes, with the delay inverters taken out, the bottom plate's pull-down
    on off and the lift nfet added."""
    lines = committed_text({**COMMITTED, **PROPOSED}).splitlines()
    chain = [n for n, line in enumerate(lines) if line.startswith(("XMD1", "XMD2"))]
    pulls = [n for n, line in enumerate(lines) if line.startswith("XMB")]
    followers = [n for n, line in enumerate(lines) if line.startswith("XMI")]
    if not chain or not pulls or not followers or any(" recharge " not in lines[n] for n in pulls):
        raise StudyError("committed_text no longer has the delay inverters, XMB on recharge and XMI this study edits")
    lift = sizes.fet("boot_switch.lift_nfet", "nfet", entry(LIFT))
    edited = []
    for number, line in enumerate(lines):
        if number in chain:
            continue
        if line.startswith("* off is on inverted"):
            line = "* off is on inverted"
        elif line.startswith("* while recharge is high"):
            line = ("* while off is high a long pull-down lowers the bottom plate slowly, and the top plate is held at vdd "
                    "by a pfet whose")
        elif line.startswith("* while on is high pass follows"):
            line = ("* while on is high pass follows the bottom plate, the top plate drives the gate, and the lift nfet and "
                    "the gate's")
        elif line.startswith("* lifts the bottom plate to a"):
            line = "* follower hold the bottom plate on a; the lift nfet takes it there before the gate draws on the top plate"
        elif number in pulls:
            line = line.replace(" recharge ", " off ")
        edited.append(line)
        if number == followers[-1]:
            edited += schematic.group("MA", "a", "on", "bottom", "vss", lift)
    return "\n".join(edited) + "\n"


def devices(text):
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 8 and words[0].startswith("XM") and words[5] in (NFET, PFET):
            found.append(Device(words[0][1:], "nfet" if words[5] == NFET else "pfet", *words[1:5],
                                float(words[7].removeprefix("W=")), float(words[6].removeprefix("L="))))
    if not found:
        raise StudyError("the cell has no fets")
    return found


def net_vector(net):
    if net in ("vss", "0"):
        return None
    return f"v({net})" if net in PORTS else f"v(xi.{net})"


def vth_vector(device):
    return f"@m.xi.x{device.name.lower()}.m{NFET if device.kind == 'nfet' else PFET}[vth]"


def vectors_of(parts):
    nets = {net for device in parts for net in (device.drain, device.gate, device.source, device.body)}
    return sorted(filter(None, map(net_vector, nets))) + [vth_vector(device) for device in parts]


def pulse(edge):
    points = [(0.0, "0")]
    for rise, fall in FRAMES:
        points += [(rise, "0"), (rise + edge, "{vdd}"), (fall, "{vdd}"), (fall + edge, "0")]
    return "pwl(" + " ".join(f"{moment:g}n {level}" for moment, level in points) + ")"


def deck_text(study, level, edge_ps, drive, vectors, stop):
    """One boot_switch with a driven through SOURCE_OHM and b loaded, on driven by drive, its vectors written out."""
    return "\n".join([
        f"* {study}: a at {level:g} V through {SOURCE_OHM} Ohm, b on {B_LOAD * 1e15:g} fF, {edge_ps:g} ps edges",
        "xi a b on vdd 0 boot_switch",
        "vdd vdd 0 {vdd}",
        f"vsource source 0 dc {level:g}",
        f"rsource source a {SOURCE_OHM}",
        f"ca a 0 {A_LOAD * 1e15:g}f",
        f"cb b 0 {B_LOAD * 1e15:g}f",
        f"von on 0 {drive}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(vectors)}",
        f"tran {STEP:g}n {stop:g}n 0 {STEP:g}n",
        f"wrdata vectors.txt {' '.join(vectors)}",
        ".endc",
        ".end",
        "",
    ])


def bench_text(level, edge, vectors):
    return deck_text("boot_switch_stress", level, edge * 1e3, pulse(edge), vectors, STOP)


@dataclass(frozen=True)
class Case:
    cell: str
    corner: str
    level: float
    edge: float

    @property
    def name(self):
        return f"{self.cell}_{self.corner}_{self.level:g}_{self.edge * 1e3:g}ps"


@dataclass(frozen=True)
class Switching:
    vgs: float
    closes_ps: float
    boosted_ps: float
    opens_ps: float
    recharged_ns: float
    b_step_mv: float


def crossing(times, values, start, test):
    """The first time from start (s) at which test holds, or None."""
    for moment, value in zip(times, values):
        if moment >= start and test(value):
            return moment
    return None


def value_at(times, values, moment):
    for n in range(1, len(times)):
        if times[n] >= moment:
            share = (moment - times[n - 1]) / (times[n] - times[n - 1])
            return values[n - 1] + share * (values[n] - values[n - 1])
    raise StudyError(f"the run ends before {moment * 1e9:g} ns")


def switching(vectors, edge, vdd, frame):
    """The switch's gate-source voltage before on falls, the times from on's midpoint until its channel forms, until
    it has 90 % of that voltage and until its gate is back under a + vth, the time from on's fall until the capacitor
    is within RECHARGED_V of vdd, and the step of b over the first ns after on falls."""
    rise, fall = (moment * 1e-9 for moment in frame)
    times, gate, a, b = (vectors[name] for name in ("time", "v(xi.gate)", "v(a)", "v(b)"))
    vth = vectors[f"@m.xi.xms1.m{NFET}[vth]"]
    top, bottom = vectors["v(xi.top)"], vectors["v(xi.bottom)"]
    drive = [g - max(x, y) for g, x, y in zip(gate, a, b)]
    vgs = value_at(times, drive, fall - 0.05e-9)
    middle, falling = rise + edge * 0.5e-9, fall + edge * 0.5e-9
    margin = [d - v for d, v in zip(drive, vth)]
    closes = crossing(times, margin, middle, lambda value: value > 0)
    boosted = crossing(times, drive, middle, lambda value: value > 0.9 * vgs)
    opens = crossing(times, [g - x - v for g, x, v in zip(gate, a, vth)], falling, lambda value: value < 0)
    if None in (closes, boosted, opens):
        raise StudyError(f"the switch does not close and open in the frame from {frame[0]:g} ns")
    step = value_at(times, b, fall + 1e-9) - value_at(times, b, fall - 0.05e-9)
    recharged = None
    if frame != FRAMES[-1]:
        following = FRAMES[FRAMES.index(frame) + 1][0] * 1e-9
        shortfall = [vdd - (t - s) for t, s in zip(top, bottom)]
        done = crossing(times, shortfall, falling, lambda value: value < RECHARGED_V)
        recharged = (done - falling) * 1e9 if done is not None and done < following else float("inf")
    return Switching(vgs, (closes - middle) * 1e12, (boosted - middle) * 1e12, (opens - falling) * 1e12, recharged,
                     step * 1e3)


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


@dataclass
class Results:
    texts: dict
    stresses: dict
    switches: dict
    seconds: float
    runs: int


def study(folder=FOLDER):
    folder = Path(folder)
    texts = {"present": committed_text(), "proposed": proposed_text()}
    parts = {cell: devices(text) for cell, text in texts.items()}
    paths = {cell: write(folder / "cells" / f"boot_switch_{cell}.spice", text) for cell, text in texts.items()}
    cases = [Case(cell, corner, level, edge) for cell in texts for corner in CORNERS for level in LEVELS for edge in EDGES]
    runs = []
    for case in cases:
        bench = write(folder / "benches" / f"{case.name}.sp", bench_text(case.level, case.edge, vectors_of(parts[case.cell])))
        runs.append(runner.Run(case.name, decks.bench(bench, decks.corner(case.corner), [paths[case.cell]]), (),
                               ("vectors.txt",)))
    started = time.perf_counter()
    results = {result.name: result for result in
               runner.require(runner.run(runs, folder / "runs", workers=len(os.sched_getaffinity(0))))}
    seconds = time.perf_counter() - started
    stresses, switches = {}, {}
    for case in cases:
        vectors = read_vectors(results[case.name].folder / "vectors.txt")
        vdd = decks.corner(case.corner).vdd
        stresses[case] = stress(vectors, parts[case.cell], set(PORTS), vdd, OVER_V)
        switches[case] = [switching(vectors, case.edge, vdd, frame) for frame in FRAMES]
    return Results(texts, stresses, switches, seconds, len(runs))


def worst(entries, attribute):
    item = max(entries, key=lambda entry: getattr(entry, attribute))
    return getattr(item, attribute), item.device


def stress_table(found):
    heads = ["corner", "cell", "edge (ps)", "vdd (V)", "gate while on (V)", "over vdd (mV)", "above vdd + 10 mV (ps)",
             "forward bias (mV)"]
    rows = []
    for corner in CORNERS:
        vdd = decks.corner(corner).vdd
        for cell in found.texts:
            for edge in EDGES:
                entries = [entry for case, values in found.stresses.items() for entry in values
                           if (case.cell, case.corner, case.edge) == (cell, corner, edge)]
                gate, gate_device = worst(entries, "on_gate")
                over, over_device = worst(entries, "over_ps")
                forward, forward_device = worst(entries, "forward")
                rows.append([corner, cell, f"{edge * 1e3:g}", f"{vdd:g}", f"{gate:.3f} {gate_device}",
                             f"{(gate - vdd) * 1e3:+.0f}", f"{over:.0f} {over_device}" if over else "0",
                             f"{forward * 1e3:.0f} {forward_device}"])
    return table(heads, rows)


def switching_table(found, edge=EDGES[0]):
    heads = ["corner", "cell", *(f"vgs a={level:g} (V)" for level in LEVELS), "closes (ps)", "boosted (ps)", "opens (ps)",
             "recharged (ns)", "b step (mV)"]
    rows = []
    for corner in CORNERS:
        for cell in found.texts:
            by_level = {level: found.switches[Case(cell, corner, level, edge)] for level in LEVELS}
            every = [item for items in by_level.values() for item in items]
            vgs = [f"{min(item.vgs for item in items):.3f}" for items in by_level.values()]
            recharged = max(item.recharged_ns for item in every if item.recharged_ns is not None)
            steps = [item.b_step_mv for item in every]
            rows.append([corner, cell, *vgs, f"{max(item.closes_ps for item in every):.0f}",
                         f"{max(item.boosted_ps for item in every):.0f}", f"{max(item.opens_ps for item in every):.0f}",
                         f"{recharged:.1f}" if recharged != float("inf") else "not in the frame",
                         f"{min(steps):+.1f} to {max(steps):+.1f}"])
    return table(heads, rows)


def device_table(found, cell, corners=("slow_cold", "fast_hot"), edge=EDGES[0]):
    heads = ["device"]
    for corner in corners:
        heads += [f"{corner} over vdd (mV)", "above (ps)", "forward (mV)"]
    names = [device.name for device in devices(found.texts[cell])]
    rows = []
    for name in names:
        row = [name]
        for corner in corners:
            vdd = decks.corner(corner).vdd
            entries = [entry for case, values in found.stresses.items() for entry in values
                       if (case.cell, case.corner, case.edge) == (cell, corner, edge) and entry.device == name]
            row += [f"{(max(entry.on_gate for entry in entries) - vdd) * 1e3:+.0f}",
                    f"{max(entry.over_ps for entry in entries):.0f}", f"{max(entry.forward for entry in entries) * 1e3:.0f}"]
        rows.append(row)
    return table(heads, rows)


def change_lines():
    lines = [f"capacitor_side: {COMMITTED['capacitor_side']:g} um -> {PROPOSED['capacitor_side']:g} um"]
    for name, size in PROPOSED.items():
        if name == "capacitor_side":
            continue
        old_width, old_fingers, old_length = COMMITTED[name]
        width, fingers, length = size
        lines.append(f"{name}: {old_fingers} x {old_width:g}/{old_length:g} um -> {fingers} x {width:g}/{length:g} um")
    width, fingers, length = LIFT
    lines.append(f"lift_nfet (new, XMA from a to the bottom plate, gate on): {fingers} x {width:g}/{length:g} um")
    lines.append(f"{' and '.join(DROPPED)}: dropped with the two delay inverters; XMB's gate moves from recharge to off")
    return lines


def edge_distance_ps(moment_ns):
    return min(abs(moment_ns - edge) for frame in FRAMES for edge in frame) * 1e3


def conclusion(found):
    lines = []
    for cell in found.texts:
        entries = [(case, entry) for case, values in found.stresses.items() for entry in values if case.cell == cell]
        excess = [(case, entry, entry.on_gate - decks.corner(case.corner).vdd) for case, entry in entries]
        over = [(case, entry) for case, entry, volts in excess if volts > OVER_V]
        case, entry, volts = max(excess, key=lambda item: item[2])
        longest = max(entries, key=lambda item: item[1].over_ps)
        forward_case, forward = max(entries, key=lambda item: item[1].forward)
        biased = sorted({entry.device for _, entry in entries if entry.forward > OVER_V})
        names = sorted({entry.device for _, entry in over})
        near = max((edge_distance_ps(entry.on_gate_ns) for _, entry in over), default=0.0)
        lines.append(f"{cell}: {len(names)} of {len(devices(found.texts[cell]))} devices are on with more than vdd + "
                     f"{OVER_V * 1e3:g} mV from gate to source or drain ({', '.join(names) or 'none'}), each peaking within "
                     f"{near:.0f} ps of an edge of on; the largest is {volts * 1e3:.0f} mV above vdd on {entry.device} "
                     f"({case.corner}, {case.edge * 1e3:g} ps edges) and the longest is {longest[1].over_ps:.0f} ps on "
                     f"{longest[1].device} ({longest[0].corner}). The largest forward bias is {forward.forward * 1e3:.0f} mV, "
                     f"on {forward.device} ({forward_case.corner}); {len(biased)} devices have a junction forward biased by "
                     f"more than {OVER_V * 1e3:g} mV ({', '.join(biased) or 'none'}).")
        gates = {device.name: device.gate for device in devices(found.texts[cell])}
        if names:
            lines.append(f"{cell}: the gates of the devices above vdd + {OVER_V * 1e3:g} mV are on "
                         + ", ".join(f"{gates[name]} ({name})" for name in names) + ".")
    return lines


def main(folder=FOLDER):
    try:
        found = study(folder)
    except (StudyError, runner.RunError, decks.DeckError, sizes.SizeError) as error:
        sys.exit(f"boot_switch_stress: {error}")
    place = "" if Path(folder) == FOLDER else f" {folder}"
    print(f"# python3 studies/boot_switch_stress.py{place}  (one boot_switch at schematic level; a at "
          f"{' and '.join(f'{level:g}' for level in LEVELS)} V through {SOURCE_OHM} Ohm with {A_LOAD * 1e15:g} fF, b on "
          f"{B_LOAD * 1e15:g} fF; on high from "
          f"{FRAMES[0][0]:g} ns to {FRAMES[0][1]:g} ns and from {FRAMES[1][0]:g} ns to {FRAMES[1][1]:g} ns, with "
          f"{' and '.join(f'{edge * 1e3:g}' for edge in EDGES)} ps edges; {STEP * 1e3:g} ps steps; one ngspice thread a run)")
    print("proposed cell, against the committed one:")
    print("\n".join(change_lines()))
    print()
    print("Device voltages, worst device of each column over both levels of a and both frames: a channel counts as on "
          "while its gate is beyond the channel end nearer its source by more than the model's vth at that time; above "
          f"vdd + {OVER_V * 1e3:g} mV is the time that one device spends on with more than that from gate to source or "
          "drain, summed over the run; forward bias is the largest of source or drain beyond the body")
    print("\n".join(stress_table(found)))
    print()
    print(f"Switching at {EDGES[0] * 1e3:g} ps edges, worst of both frames and both levels: vgs is the gate over the "
          "higher of a and b just before on falls; closes and boosted are the times from on's midpoint until the "
          "channel forms and until the gate is 90 % of vgs over a and b; opens is the time from on's falling midpoint "
          f"until the gate is under a + vth; recharged is the time from then until the capacitor is within "
          f"{RECHARGED_V * 1e3:g} mV of vdd; b step is the change of b over the ns after on falls")
    print("\n".join(switching_table(found)))
    print()
    for cell in found.texts:
        print(f"Every device of the {cell} cell at {EDGES[0] * 1e3:g} ps edges, worst of both levels: gate to source or "
              "drain while on, over vdd")
        print("\n".join(device_table(found, cell)))
        print()
    print("\n".join(conclusion(found)))
    print()
    print(f"{found.runs} ngspice runs in {found.seconds:.0f} s wall clock on {len(os.sched_getaffinity(0))} cores")


if __name__ == "__main__":
    main(*sys.argv[1:])
