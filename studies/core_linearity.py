"""Which part of the integrator core compresses its held value, in the core of commit eb5881e and in the built
core."""

import dataclasses
import re
import sys
import time
from pathlib import Path

from sial_integrator import benches, calibration, cli, decks, linearity, runner, schematic, sizes, variants

SPLIT_CORNERS = ("fast_cold", "slow_cold")
SWEEP_MV = (-400, 400, 10)
TABLE_MV = (10, 20, 30, 50, 100, 150, 200, 250, 300, 350, 400)
CHANGE_MV = (10, 200)
TARGETS_V = (0.02, 0.05, 0.1, 0.2, 0.35)
KINDS = {"X1": "x1", "X5": "self", "X4": "self", "X6": "cross", "X3": "cross", "XT": "trim"}
SUMMED = ("x1", "self", "cross", "trim")
PARTS = (*SUMMED, "network")
NAMES = {"x1": "X1 units", "self": "self-connected inverters", "cross": "cross-coupled inverters", "trim": "trim pairs"}
UNIT_CORNER = "slow_cold"
UNIT_SWING_V = 0.05
UNIT_SWEEP_V = (-0.1, 0.1, 0.002)
AGREEMENT = 0.3
HOLD_FIGURES = ("held_mv", "leaky_mv", "held_ratio", "ugf_mhz", "dc_gain_db", *calibration.CODES)
WORKERS = 3
FOLDER = Path("build/studies/core_linearity")

CORE_LINE = re.compile(r"^(X(?:1[PN]\d+|[5436]_\d+|T\d+[PN]\d+)) (\S+) (\S+) (\S+) (\S+) (gm_\w+)$")
SELF_LINE = re.compile(r"^(X[54]_\d+) (\S+) (\S+) (\S+) (\S+) (gm_\w+)$")
BIAS_NODESET = ".nodeset v(xb.og)=0.75 v(xb.pg)=0.8 v(xb.ra)=1.2 v(xb.rb)=1.2 v(vgm)=1.2"

# the bias sets vgm and vtrip through 1 mOhm for op, and ideal sources then hold them there, so that a sweep
# shows the core alone; the rail's sag over a window was ruled out as the cause of the compression
HELD_BIAS = """xb vdd 0 vgm_bias vtrip_bias ioffset imult bias
vdd vdd 0 {vdd}
vmult imult 0 {vdd/2}
rgm vgm_bias vgm 1e-3
rgmheld vgm_held vgm 1e12
vgmheld vgm_held 0 dc 0
rtrip vtrip_bias vtrip 1e-3
rtripheld vtrip_held vtrip 1e12
vtripheld vtrip_held 0 dc 0
ecvgm cvgm 0 vgm 0 1
ecvtrip cvtrip 0 vtrip 0 1"""

HOLD_COMMANDS = """op
let vgm_op = v(vgm)
let vtrip_op = v(vtrip)
print vgm_op vtrip_op
set vgm_op = "$&vgm_op"
set vtrip_op = "$&vtrip_op"
alter vgmheld dc = $vgm_op
alter vtripheld dc = $vtrip_op
alter rgm r = 1e12
alter rgmheld r = 1e-3
alter rtrip r = 1e12
alter rtripheld r = 1e-3"""


class StudyError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Variant:
    name: str
    title: str
    built: bool
    drains_at_cm: bool
    hold_corners: tuple

    def tables(self):
        return variants.tables() if self.built else variants.earlier()

    def fixed_codes(self, corner):
        """The sign-off codes of the core of eb5881e; every other variant calibrates in each run."""
        return variants.earlier_codes(corner) if self.name == "earlier" else None


VARIANTS = (
    Variant("earlier", "core of eb5881e", False, False, SPLIT_CORNERS),
    Variant("self_at_cm", "eb5881e, self drains at cm", False, True, SPLIT_CORNERS),
    Variant("built", "built core", True, False, ("typical", "slow_hot", "slow_cold", "fast_cold", "fast_hot")),
)


def written_run(folder, name, text, corner, netlists, expect, outputs=()):
    """A run of the bench text, written to folder/benches/NAME.sp, at a corner."""
    bench = Path(folder) / "benches" / f"{name}.sp"
    bench.parent.mkdir(parents=True, exist_ok=True)
    bench.write_text(text)
    return runner.Run(name, decks.bench(bench, decks.corner(corner), netlists), expect, outputs)


def self_drains_at_common_mode(text):
    """The integrator with each self-connected inverter's drain on a source at the mean of the two core nodes and
    its gate on its node; a zero-volt source senses its drain current and a current-controlled source draws the
    same current from the node."""
    found = [SELF_LINE.match(line) for line in text.splitlines()]
    selves = [match for match in found if match and match[2] == match[3]]
    nodes = sorted({match[2] for match in selves})
    if len(nodes) != 2:
        raise StudyError(f"the integrator has self-connected inverters on {len(nodes)} nodes, not on the two core nodes")
    lines = []
    for line in text.splitlines():
        match = SELF_LINE.match(line)
        if match and match[2] == match[3]:
            name, node, ground = match[1], match[2], match[5]
            drain = f"d{name.lower()}"
            lines += [f"{name} {node} {drain} {match[4]} {ground} {match[6]}",
                      f"V{name}S drain_cm {drain} 0",
                      f"F{name} {node} {ground} V{name}S 1"]
        else:
            lines.append(line)
    at = lines.index(".ends integrator")
    lines[at:at] = ["* study element: the self-connected drains held at the common mode of the core nodes",
                    f"BDRAINCM drain_cm {selves[0][5]} v = 0.5 * (v({nodes[0]}) + v({nodes[1]}))"]
    return "\n".join(lines) + "\n"


def core_lines(text):
    """(instance, kind, gate, drain, rail, ground, cell) of every inverter of the core, as the writer gives them."""
    found = []
    for line in text.splitlines():
        match = CORE_LINE.match(line)
        if match:
            found.append((match[1], KINDS[match[1][:2]], *match.groups()[1:]))
    kinds = {entry[1] for entry in found}
    if missing := [kind for kind in SUMMED if kind not in kinds]:
        raise StudyError(f"the integrator has no {', '.join(missing)} inverters")
    return found


@dataclasses.dataclass(frozen=True)
class Copies:
    lines: tuple
    # the follower sources that carry each part's current drawn from the p and the n node
    sources: dict


def copies(text, nodes=("out_p", "out_n"), drains_at_cm=False):
    """Copies of X1, the self-connected and cross-coupled inverters, the trim pairs and the whole network, each on
    its own followers of the core nodes, with X1's gates on vtrip, the rails on followers of vgm and of the trim
    rails, and with drains_at_cm the self-connected drains on followers of the common mode."""
    positive, negative = nodes
    entries = core_lines(text)
    bits = sorted({int(re.fullmatch(r"XT(\d+)[PN]\d+", entry[0])[1]) for entry in entries if entry[1] == "trim"})
    lines = ["* followers of the trim rails"]
    for bit in bits:
        lines += [f"ectv{bit} ctv{bit} 0 xi.tv{bit} 0 1", f"ectg{bit} ctg{bit} 0 xi.tg{bit} 0 1"]
    if drains_at_cm:
        lines.append(f"bcm cm_follow 0 v = 0.5 * (v({positive}) + v({negative}))")
    sources = {}
    for part in PARTS:
        kinds = ("self", "cross", "trim") if part == "network" else (part,)
        names = {"p": [f"e{part}p"], "n": [f"e{part}n"]}
        lines += [f"* copy of {part}", f"e{part}p {part}_p 0 {positive} 0 1", f"e{part}n {part}_n 0 {negative} 0 1"]
        if drains_at_cm and "self" in kinds:
            lines += [f"e{part}dp {part}_dp 0 cm_follow 0 1", f"e{part}dn {part}_dn 0 cm_follow 0 1"]
            names["p"].append(f"e{part}dp")
            names["n"].append(f"e{part}dn")
        mapping = {positive: f"{part}_p", negative: f"{part}_n", "in_p": "cvtrip", "in_n": "cvtrip", "vgm": "cvgm",
                   "vss": "0", **{f"tv{bit}": f"ctv{bit}" for bit in bits}, **{f"tg{bit}": f"ctg{bit}" for bit in bits}}
        for name, kind, gate, drain, rail, ground, cell in entries:
            if kind not in kinds:
                continue
            try:
                gate_copy, drain_copy, rail_copy, ground_copy = (mapping[node] for node in (gate, drain, rail, ground))
            except KeyError as error:
                raise StudyError(f"{name} is on node {error.args[0]}, which the copies do not follow") from None
            if drains_at_cm and kind == "self":
                drain_copy = f"{part}_d{'p' if drain == positive else 'n'}"
            lines.append(f"x{part}_{name.lower()} {gate_copy} {drain_copy} {rail_copy} {ground_copy} {cell}")
        sources[part] = names
    return Copies(tuple(lines), sources)


def code_sources(size, codes):
    """DC sources of trim[] and offset[] at the codes, each bit at vdd or 0."""
    lines = []
    for bit in range(size.trim_bits):
        lines.append(f"vtrim{bit} trim{bit} 0 dc {'{vdd}' if codes.trim >> bit & 1 else 0}")
    for bit in range(size.offset_bits):
        lines.append(f"voffset{bit} offset{bit} 0 dc {'{vdd}' if codes.offset_magnitude >> bit & 1 else 0}")
    lines.append(f"voffset{size.offset_bits} offset{size.offset_bits} 0 dc {'{vdd}' if codes.offset_sign else 0}")
    return lines


def instance(size, inputs=("vtrip", "vtrip")):
    ports = [*inputs, "out_p", "out_n", "vtrip", "0", "0", *(f"trim{bit}" for bit in range(size.trim_bits)),
             *(f"offset{bit}" for bit in range(size.offset_bits + 1)), "ioffset", "vgm", "vdd", "0"]
    return f"xi {' '.join(ports)} integrator"


def sweep_vectors(found):
    vectors = ["i(vswing)", "cm"]
    for part in PARTS:
        vectors += [f"i({name})" for side in ("p", "n") for name in found.sources[part][side]]
    return vectors


def sweep_run(folder, variant, corner, codes):
    """A DC sweep of the core's differential swing with its inputs on vtrip and the bias held at its op."""
    name = f"{variant.name}_{corner}_sweep"
    table, cut = variant.tables()
    size = sizes.integrator(table, cut)
    core = schematic.integrator(table, cut, hold=False)
    found = copies(core, drains_at_cm=variant.drains_at_cm)
    if variant.drains_at_cm:
        core = self_drains_at_common_mode(core)
    netlists = variants.write(Path(folder) / "cells" / name, table, cut, integrator=core)
    start, stop, step = SWEEP_MV
    text = "\n".join([
        f"* core_linearity: DC sweep of the core's differential swing, {variant.title}",
        HELD_BIAS,
        instance(size),
        *code_sources(size, codes),
        "* the floating source sets the swing, and the core sets the common mode",
        "vswing out_p out_n dc 0",
        *found.lines,
        BIAS_NODESET,
        ".control",
        HOLD_COMMANDS,
        f"dc vswing {start / 1e3:g} {stop / 1e3:g} {step / 1e3:g}",
        "let cm = 0.5 * (v(out_p) + v(out_n))",
        "set wr_vecnames",
        f"wrdata sweep.txt {' '.join(sweep_vectors(found))}",
        ".endc",
        ".end",
        "",
    ])
    return written_run(folder, name, text, corner, netlists, ("vgm_op", "vtrip_op"), ("sweep.txt",)), found


@dataclasses.dataclass(frozen=True)
class Sweep:
    # swings of zero and above, in V
    swing: tuple
    # odd part of each current drawn from out_p less that drawn from out_n, at the same swings
    currents: dict
    # common mode less its value at zero swing, in V, the mean of both signs
    shift: tuple
    # the largest difference between the core and the sum of its parts over the sweep, in A
    closure: float


def read_sweep(path, found):
    vectors = sweep_vectors(found)
    rows = linearity.read(path, vectors)
    swing = [row[0] for row in rows]
    column = {name: [row[n + 1] for row in rows] for n, name in enumerate(vectors)}

    def drawn(part, side):
        return [-sum(values) for values in zip(*(column[f"i({name})"] for name in found.sources[part][side]))]

    # the floating source carries into out_p what the core draws from it, and the same out of out_n
    whole = {"core": [-2 * value for value in column["i(vswing)"]]}
    for part in PARTS:
        whole[part] = [p - n for p, n in zip(drawn(part, "p"), drawn(part, "n"))]
    total = [sum(values) for values in zip(*(whole[part] for part in SUMMED))]
    closure = max(abs(core - parts) for core, parts in zip(whole["core"], total))

    currents = {}
    for part, current in whole.items():
        swings, odd = linearity.odd_part(swing, current)
        currents[part] = tuple(odd[swings.index(0.0):])
    positive = tuple(swings[swings.index(0.0):])
    common = dict(zip(swing, column["cm"]))
    shift = tuple((common[x] + common[-x]) / 2 - common[0.0] for x in positive)
    return Sweep(positive, currents, shift, closure)


def conductance(sweep, part, swing_mv):
    """I / v of a part at a swing, in S."""
    return linearity.secant_at(sweep.swing, sweep.currents[part], swing_mv / 1e3)


def slope(sweep, part):
    swings = [-x for x in reversed(sweep.swing[1:])] + list(sweep.swing)
    currents = [-i for i in reversed(sweep.currents[part][1:])] + list(sweep.currents[part])
    return linearity.small_signal(swings, currents)


def changes(sweep):
    low, high = CHANGE_MV
    return {part: (conductance(sweep, part, high) - conductance(sweep, part, low)) * 1e6 for part in ("core", *PARTS)}


def hold_runs(folder, variant, corner):
    table, cut = variant.tables()
    text = schematic.integrator(table, cut)
    if variant.drains_at_cm:
        text = self_drains_at_common_mode(text)
    netlists = variants.write(Path(folder) / "cells" / f"{variant.name}_{corner}_hold", table, cut, integrator=text)
    found = []
    for target in TARGETS_V:
        name = f"{variant.name}_{corner}_hold_{target * 1e3:g}mv"
        bench = Path(folder) / "benches" / f"{name}.sp"
        bench.parent.mkdir(parents=True, exist_ok=True)
        frame = dataclasses.replace(benches.FRAME, leaky_target_v=target)
        bench.write_text(benches.text("integrator_hold", size=sizes.integrator(table, cut),
                                      codes=variant.fixed_codes(corner), frame=frame))
        found.append(runner.Run(name, decks.bench(bench, decks.corner(corner), netlists), HOLD_FIGURES))
    return found


def held_codes(results):
    """The one set of codes that a variant's runs at a corner found."""
    found = {calibration.codes(result.values) for result in results}
    if len(found) != 1:
        raise StudyError(f"the runs {', '.join(result.name for result in results)} calibrated to {len(found)} different codes")
    return found.pop()


def unit_run(folder, name="unit"):
    """One self-connected gm_cell on a follower of the rail held at the bias's op with the core of eb5881e at
    its code, its node swept about the trip point of a second, unloaded unit."""
    table, cut = variants.earlier()
    size = sizes.integrator(table, cut)
    netlists = variants.write(Path(folder) / "cells" / name, table, cut, integrator=schematic.integrator(table, cut, hold=False))
    fets = sizes.gm_cell(table)
    figures = []
    for figure in ("gm", "gds", "id"):
        for device, kind in (("n", "nfet"), ("p", "pfet")):
            terms = [f"@m.xunit.xm{device}{n}.m{fets[kind].model}[{figure}]" for n in range(1, fets[kind].fingers + 1)]
            figures.append(f"let {figure}_{device} = {' + '.join(terms)}")
    text = "\n".join([
        "* core_linearity: one self-connected gm_cell on the held rail, swept about its trip point",
        HELD_BIAS,
        instance(size),
        *code_sources(size, variants.earlier_codes(UNIT_CORNER)),
        "rsymmetric out_p out_n 1e-3",
        "xref trip trip cvgm 0 gm_cell",
        "etrip trip_follow 0 trip 0 1",
        "xunit unit unit cvgm 0 gm_cell",
        "vunit unit trip_follow dc 0",
        BIAS_NODESET,
        ".control",
        HOLD_COMMANDS,
        "op",
        *figures,
        "let unit_gm_us = (gm_n + gm_p) * 1e6",
        "let unit_gds_us = (gds_n + gds_p) * 1e6",
        "let unit_current_ua = id_n * 1e6",
        "let unit_pfet_current_ua = abs(id_p) * 1e6",
        "let unit_trip_v = v(trip)",
        "let unit_rail_v = v(cvgm)",
        "print unit_gm_us unit_gds_us unit_current_ua unit_pfet_current_ua unit_trip_v unit_rail_v",
        f"dc vunit {UNIT_SWEEP_V[0]:g} {UNIT_SWEEP_V[1]:g} {UNIT_SWEEP_V[2]:g}",
        "set wr_vecnames",
        "wrdata unit.txt i(vunit)",
        ".endc",
        ".end",
        "",
    ])
    expect = ("unit_gm_us", "unit_gds_us", "unit_current_ua", "unit_pfet_current_ua", "unit_trip_v", "unit_rail_v")
    return written_run(folder, name, text, UNIT_CORNER, netlists, expect, ("unit.txt",))


def unit(path, values):
    """The swept unit against the model of its op figures at UNIT_SWING_V; vunit carries into the unit what it
    draws, so the drawn current is the negative of the source's."""
    rows = linearity.read(path, ("i(vunit)",))
    return linearity.expansion([row[0] for row in rows], [-row[1] for row in rows], values["unit_current_ua"] * 1e-6,
                               values["unit_gm_us"] * 1e-6, values["unit_gds_us"] * 1e-6, UNIT_SWING_V)


def print_sweep(title, sweep):
    print()
    print(f"{title}: per-side conductance I / v (uS) of the odd part of the current drawn from out_p less that from "
          "out_n, and the common-mode shift")
    print(f"{'swing (mV)':>10} {'core':>8} {'x1':>8} {'self':>8} {'cross':>8} {'trim':>8} {'network':>8} {'cm (mV)':>8}")
    slopes = {part: slope(sweep, part) * 1e6 for part in ("core", *PARTS)}
    print(f"{'slope':>10} " + " ".join(f"{slopes[part]:>8.1f}" for part in ("core", *PARTS)))
    for swing_mv in TABLE_MV:
        at = sweep.swing.index(round(swing_mv / 1e3, 9))
        values = {part: conductance(sweep, part, swing_mv) * 1e6 for part in ("core", *PARTS)}
        print(f"{swing_mv:>10} " + " ".join(f"{values[part]:>8.1f}" for part in ("core", *PARTS))
              + f" {sweep.shift[at] * 1e3:>8.2f}")
    print(f"the four parts add up to the core within {sweep.closure * 1e6:.4f} uA over the sweep")


def statement(variant, corner, sweep):
    change = changes(sweep)
    low, high = (conductance(sweep, "core", swing) * 1e6 for swing in CHANGE_MV)
    own = {part: change[part] / abs(conductance(sweep, part, CHANGE_MV[0]) * 1e6) * 100 for part in PARTS}
    part, rise = linearity.greatest({part: change[part] for part in SUMMED})
    cancelled = -(change["cross"] + change["trim"])
    return (f"{variant.title}, {corner}: the core's conductance per side goes from {low:.0f} uS at {CHANGE_MV[0]} mV of "
            f"swing to {high:.0f} uS at {CHANGE_MV[1]} mV ({change['core']:+.0f} uS). The {NAMES[part]} rise most, by "
            f"{rise:.0f} uS ({own[part]:.0f} % of their own). The cross-coupled inverters change by {change['cross']:+.0f} uS "
            f"({own['cross']:.0f} %), the trim pairs by {change['trim']:+.0f} uS ({own['trim']:.0f} %) and X1 by "
            f"{change['x1']:+.0f} uS ({own['x1']:.0f} %), so the cross-coupled inverters and trim pairs take back "
            f"{cancelled / change['self'] * 100:.0f} % of the self-connected rise.")


def main(folder=FOLDER):
    started = time.perf_counter()
    folder = Path(folder)
    stamp = f"run at {cli.made()}"
    by_name = {variant.name: variant for variant in VARIANTS}
    try:
        holds = {(variant.name, corner): hold_runs(folder, variant, corner)
                 for variant in VARIANTS for corner in variant.hold_corners}
        codes = {("earlier", corner): variants.earlier_codes(corner) for corner in SPLIT_CORNERS}
        sweeps = {("earlier", corner): sweep_run(folder, by_name["earlier"], corner, codes["earlier", corner])
                  for corner in SPLIT_CORNERS}
        first = [unit_run(folder), *(run for runs in holds.values() for run in runs), *(run for run, _ in sweeps.values())]
        results = {result.name: result for result in runner.require(runner.run(first, folder / "runs", workers=WORKERS))}

        for key, runs in holds.items():
            found = held_codes([results[run.name] for run in runs])
            if key[0] == "earlier" and found != codes[key]:
                raise StudyError(f"the {key[1]} runs of the core of eb5881e printed codes {found}, not {codes[key]}")
            codes[key] = found
        for name in ("self_at_cm", "built"):
            for corner in SPLIT_CORNERS:
                sweeps[name, corner] = sweep_run(folder, by_name[name], corner, codes[name, corner])
        second = [sweeps[name, corner][0] for name in ("self_at_cm", "built") for corner in SPLIT_CORNERS]
        results |= {result.name: result for result in runner.require(runner.run(second, folder / "runs", workers=WORKERS))}

        measured = {key: read_sweep(results[run.name].folder / "sweep.txt", found) for key, (run, found) in sweeps.items()}
        split = {key: changes(sweep) for key, sweep in measured.items()}
        told = [statement(by_name[key[0]], key[1], measured[key]) for key in measured]
        hand = unit(results["unit"].folder / "unit.txt", results["unit"].values)
        fitted = hand.fitted_n_ut if hand.ratio > 1 else None
    except (runner.RunError, decks.DeckError, calibration.CalibrationError, linearity.LinearityError, sizes.SizeError,
            variants.VariantError, StudyError) as error:
        sys.exit(f"core_linearity: {error}")
    seconds = time.perf_counter() - started

    print("# .venv/bin/python studies/core_linearity.py")
    print(f"# {stamp}; schematic, the bias cell with the core of eb5881e (variants.earlier) and the built core "
          "(variants.tables)")
    print("# DC sweeps: inputs on vtrip, vgm and vtrip held at the op of the bias by ideal sources, a floating source "
          f"across out_p and out_n swept from {SWEEP_MV[0]} mV to {SWEEP_MV[1]} mV in {SWEEP_MV[2]} mV steps, and "
          "copies of each part on voltage-controlled followers of the two nodes. The hold switches and the clock "
          "generator are left out of the swept core, because they carry no DC current.")
    print("# self drains at cm: a study element, not a circuit. Each self-connected inverter's drain sits on an ideal "
          "source at the mean of the two core nodes while its gate follows its node, and a current-controlled source "
          "draws its drain current from its node. It calibrates in each run, as the built core does.")
    for key, sweep in measured.items():
        code = codes[key]
        print_sweep(f"{by_name[key[0]].title}, {key[1]}, trim code {code.trim}, offset code {code.offset:+d}", sweep)

    print()
    print(f"conductance per side at {CHANGE_MV[0]} mV and {CHANGE_MV[1]} mV of swing (uS), its change, and each part's "
          "share of the core's change")
    print(f"{'variant':<28} {'corner':<10} {'part':<8} {f'{CHANGE_MV[0]} mV':>8} {f'{CHANGE_MV[1]} mV':>8} "
          f"{'change':>8} {'own (%)':>8} {'share (%)':>9}")
    for key, sweep in measured.items():
        change = split[key]
        for part in ("core", *PARTS):
            low = conductance(sweep, part, CHANGE_MV[0]) * 1e6
            share = f"{change[part] / change['core'] * 100:>9.0f}" if part != "core" else f"{'':>9}"
            print(f"{by_name[key[0]].title:<28} {key[1]:<10} {part:<8} {low:>8.1f} "
                  f"{conductance(sweep, part, CHANGE_MV[1]) * 1e6:>8.1f} {change[part]:>8.1f} "
                  f"{change[part] / abs(low) * 100:>8.1f} {share}")
    print("own: the change over the part's own conductance at the lower swing; share: over the core's change, which "
          "is ill-conditioned where the core hardly changes")
    print()
    for line in told:
        print(line)
    for corner in SPLIT_CORNERS:
        before, after = split["earlier", corner]["self"], split["self_at_cm", corner]["self"]
        print(f"{corner}: with their drains at the common mode the self-connected inverters of eb5881e rise by "
              f"{after:.0f} uS in place of {before:.0f} uS, so the drain's swing accounts for {(before - after) / before * 100:.0f} % "
              "of their rise.")

    print()
    print("held value against the leaky integration of a linear core of the measured DC gain and UGF (integrator_hold)")
    print(f"{'variant':<28} {'corner':<10} {'codes':>9} {'target (mV)':>11} {'held (mV)':>10} {'leaky (mV)':>10} "
          f"{'held/leaky':>10} {'UGF (MHz)':>9} {'gain (dB)':>9}")
    for (name, corner), runs in holds.items():
        code = codes[name, corner]
        for run, target in zip(runs, TARGETS_V):
            values = results[run.name].values
            print(f"{by_name[name].title:<28} {corner:<10} {f'{code.trim}, {code.offset:+d}':>9} {target * 1e3:>11g} "
                  f"{values['held_mv']:>10.2f} {values['leaky_mv']:>10.2f} {values['held_ratio']:>10.3f} "
                  f"{values['ugf_mhz']:>9.0f} {values['dc_gain_db']:>9.2f}")
    print("codes: trim code, signed offset code; the core of eb5881e runs at its sign-off codes, and the other variants "
          "calibrate in each run")
    print()
    print("held/leaky by target")
    print(f"{'variant':<28} {'corner':<10} " + " ".join(f"{f'{target * 1e3:g} mV':>8}" for target in TARGETS_V))
    for (name, corner), runs in holds.items():
        print(f"{by_name[name].title:<28} {corner:<10} "
              + " ".join(f"{results[run.name].values['held_ratio']:>8.3f}" for run in runs))

    values = results["unit"].values
    model = hand.model
    print()
    print(f"weak-inversion expansion of one self-connected gm_cell at {UNIT_CORNER}, on the rail of the core of eb5881e "
          f"held at {values['unit_rail_v']:.4f} V, trip point {values['unit_trip_v']:.4f} V")
    print(f"  op: I {values['unit_current_ua']:.2f} uA (pfet {values['unit_pfet_current_ua']:.2f} uA), gm "
          f"{values['unit_gm_us']:.1f} uS (nfet and pfet), gds {values['unit_gds_us']:.1f} uS, so n UT = 2 I / gm = "
          f"{model.n_ut * 1e3:.2f} mV and eta = gds / gm = {model.eta:.4f}")
    print(f"  model: u = (1 + eta) v / (n UT) = {model.u:.4f} at v = {UNIT_SWING_V * 1e3:g} mV on the node, "
          f"sinh(u) / u = {model.ratio:.4f}")
    print(f"  sweep: slope {hand.slope * 1e6:.1f} uS against gm + gds {values['unit_gm_us'] + values['unit_gds_us']:.1f} uS; "
          f"I / v over the slope at {UNIT_SWING_V * 1e3:g} mV = {hand.ratio:.4f} (odd part of the current)")
    verdict = "within" if hand.agrees(AGREEMENT) else "outside"
    print(f"  the sweep's expansion (ratio less one) is {hand.agreement:.2f} of the model's, {verdict} the "
          f"{AGREEMENT * 100:.0f} % of the check")
    if fitted is not None:
        print(f"  the model meets the sweep at n UT = {fitted * 1e3:.2f} mV in place of {model.n_ut * 1e3:.2f} mV")
    print()
    print(f"{len(results)} ngspice runs in {seconds:.0f} s wall clock, {WORKERS} workers")


if __name__ == "__main__":
    main(*sys.argv[1:])
