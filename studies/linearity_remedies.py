"""Remedies for the integrator's linear range against the core of commit eb5881e and the built core, each bench
calibrating at the five corners as it does in sign-off."""

import argparse
import dataclasses
import math
import re
import sys
import time
import tomllib
from pathlib import Path

from sial_integrator import benches, calibration, cli, decks, first_cut, runner, schematic, sizes, variants

FOLDER = Path("build/studies/linearity_remedies")
CORNERS = ("typical", "slow_hot", "slow_cold", "fast_cold", "fast_hot")
WORKERS = 3
TARGET_V = 0.2
COMMAND = ".venv/bin/python studies/linearity_remedies.py"
SIGNOFF = Path("signoff/correlator.toml")
BAND_ROW = "design_held_band"
REMEDIES = ("earlier", "built", "longer", "network_longer", "degenerated", "narrower")
LABELS = {"earlier": "eb5881e", "built": "built", "longer": "R2", "network_longer": "R5", "degenerated": "R3",
          "narrower": "R4"}

# R2 and R5
LONG_LENGTH = 0.30
CROSS_COUNTS = (1, 2, 3)
# the first latched code keeps the first cut's mismatch steps either side, and two more codes above code 0 so
# that a sample latching that much earlier still calibrates two codes below its latch
LATCH_WINDOW = (2 + first_cut.MISMATCH_STEPS, 2 ** first_cut.TRIM_BITS - 1 - first_cut.MISMATCH_STEPS)

# R3: res_high_po of the kit at the nominal corner (models_resistors.spice of the combined library): a head term of
# 345.8312 Ohm um over the effective width plus 0.1558 um, and a body of 325 Ohm a square over the effective width,
# whose length is the drawn one plus 0.247 um; below 0.69 um the effective width loses 0.0672 of the shortfall
RESISTOR_WIDTH = 0.35
RESISTOR_MODEL = "sky130_fd_pr__res_high_po_0p35"
RESISTOR_LEAST_LENGTH = 0.5
HEAD_OHM_UM = 345.8312
SHEET_OHMS = 325.0
LENGTH_GRID = 0.01
SIZING_CORNER = "typical"

# R4
FAST_CORNER = "fast_cold"
ESTIMATE_CODES = calibration.Codes(16, 18, 0, 0)
ESTIMATE_SIDES = (9.0, 12.4)
MIM_GRID = 0.01

SCREEN_CODES = calibration.Codes(0, 2, 0, 0)
NETWORK_PROBES = {"network_nfet_gm_us": "@m.xi.x5_1.xmn1.msky130_fd_pr__nfet_01v8[gm]",
                  "network_pfet_gm_us": "@m.xi.x5_1.xmp1.msky130_fd_pr__pfet_01v8[gm]"}
METERS = ("core_rail_ma", "integrator_vdd_ma", "supply_ma", *NETWORK_PROBES)
AC_FIGURES = ("ugf_mhz", "gout_us", "dc_gain_db", "trim_step_us", "vgm_v", *calibration.CODES, *METERS)
HOLD_FIGURES = ("held_ratio", "held_mv", "leaky_mv", "held_core_ratio", "ugf_mhz", "dc_gain_db", *calibration.CODES)


class StudyError(ValueError):
    pass


# netlist edits

def long_channel(cells, length=LONG_LENGTH, names=("gm_net", "gm_trim")):
    """The cells' changes with every device of the cells named at length, widths kept."""
    change = {"nfet": {"length": length}, "pfet": {"length": length}}
    return variants.merged(cells, {name: change for name in names})


def half_trim(cells):
    """The cells' changes with the gm_trim fingers at half their width."""
    trim = cells.get("gm_trim")
    if not isinstance(trim, dict) or any("finger_width" not in trim.get(fet, {}) for fet in ("nfet", "pfet")):
        raise StudyError("the cells give no gm_trim finger widths to halve")
    return variants.merged(cells, {"gm_trim": {fet: {"finger_width": round(trim[fet]["finger_width"] / 2, 3)}
                                               for fet in ("nfet", "pfet")}})


FET = re.compile(r"(XM([NP])(\d+)) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_01v8) (.+)")


def degenerated(text, lengths, model=RESISTOR_MODEL):
    """The inverter cell with a resistor of lengths[device] ({"nfet": um, "pfet": um}) between every finger's source
    and its rail; the bodies stay on the rails."""
    if missing := {"nfet", "pfet"} - set(lengths):
        raise StudyError(f"no resistor length for the {', '.join(sorted(missing))}")
    lines = text.splitlines()
    starts = [n for n, line in enumerate(lines) if line.startswith(".subckt ")]
    ends = [n for n, line in enumerate(lines) if line.startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or starts[0] > ends[0]:
        raise StudyError("the inverter text has not exactly one .subckt and .ends")
    found = {"nfet": 0, "pfet": 0}
    result = lines[:starts[0] + 1]
    for line in lines[starts[0] + 1:ends[0]]:
        match = FET.fullmatch(line)
        if not match:
            raise StudyError(f"not a fet line of the inverter: {line!r}")
        name, kind, number, drain, gate, source, body, device, rest = match.groups()
        fet = "nfet" if kind == "N" else "pfet"
        if not device.startswith(f"sky130_fd_pr__{fet}"):
            raise StudyError(f"{name} is not an {fet}: {line!r}")
        length = lengths[fet]
        if length < RESISTOR_LEAST_LENGTH - 1e-9:
            raise StudyError(f"a resistor of {length:g} um is below the kit's {RESISTOR_LEAST_LENGTH:g} um")
        degenerate = f"s{kind.lower()}{number}"
        result += [f"{name} {drain} {gate} {degenerate} {body} {device} {rest}",
                   f"XR{kind}{number} {source} {degenerate} vss {model} L={length:g}"]
        found[fet] += 1
    if not all(found.values()):
        raise StudyError(f"the inverter has {found['nfet']} nfet and {found['pfet']} pfet fingers")
    return "\n".join([*result, *lines[ends[0]:]]) + "\n"


X1 = re.compile(r"(X1[PN]\d+ \S+ \S+ vgm vss) gm_cell")


def x1_of(text, cell, units):
    """The integrator with every X1 finger an instance of cell in place of gm_cell."""
    lines = text.splitlines()
    changed = [X1.sub(rf"\1 {cell}", line) if X1.fullmatch(line) else line for line in lines]
    count = sum(1 for before, after in zip(lines, changed) if before != after)
    if count != 2 * units:
        raise StudyError(f"the integrator has {count} X1 instances of gm_cell, not {2 * units}")
    return "\n".join(changed) + "\n"


def effective_width(width):
    return width - 0.001 - 0.0672 * max(0.69 - width, 0)


def resistance(length, width=RESISTOR_WIDTH):
    effective = effective_width(width)
    return HEAD_OHM_UM / (effective + 0.1558) + SHEET_OHMS * (length + 0.247) / effective


def resistor_length(ohms, width=RESISTOR_WIDTH):
    """The drawn length on the grid nearest to ohms; one below the kit's least length is refused."""
    effective = effective_width(width)
    length = (ohms - HEAD_OHM_UM / (effective + 0.1558)) * effective / SHEET_OHMS - 0.247
    length = round(round(length / LENGTH_GRID) * LENGTH_GRID, 2)
    if not math.isfinite(length) or length < RESISTOR_LEAST_LENGTH - 1e-9:
        raise StudyError(f"{ohms:.0f} Ohm needs {length:g} um of {RESISTOR_MODEL}, below the kit's {RESISTOR_LEAST_LENGTH:g} um")
    return length


# bench edits

def metered(text):
    """The integrator_ac deck with 0 V sources in the integrator's vgm and vdd ports, and their currents, the bench's
    whole vdd current and the network's gm printed after the op of the linearised core."""
    lines = text.splitlines()
    instances = [n for n, line in enumerate(lines) if line.startswith("xi ") and line.endswith(" ioffset vgm vdd 0 integrator")]
    ops = [n for n, line in enumerate(lines) if line.strip() == "op"]
    if len(instances) != 1 or len(ops) != 1 or ops[0] < instances[0]:
        raise StudyError("the deck has not one integrator instance on vgm and vdd followed by one op")
    meters = ["* rail current of the core, supply current of the integrator and of the whole bench, and the network's gm",
              "let core_rail_ma = i(vrail) * 1e3", "let integrator_vdd_ma = i(vsupply) * 1e3", "let supply_ma = -i(vdd) * 1e3",
              *(f"let {name} = {probe} * 1e6" for name, probe in NETWORK_PROBES.items()), f"print {' '.join(METERS)}"]
    at = instances[0]
    instance = lines[at].removesuffix(" ioffset vgm vdd 0 integrator") + " ioffset vgm_core vdd_core 0 integrator"
    return "\n".join([*lines[:at], instance, "* 0 V meters of the integrator's rail and supply",
                      "vrail vgm vgm_core dc 0", "vsupply vdd vdd_core dc 0", *lines[at + 1:ops[0] + 1], *meters,
                      *lines[ops[0] + 1:]]) + "\n"


def screened(text, trim_bits):
    """The deck with the output conductance printed at every trim code before its .endc."""
    lines = text.splitlines()
    ends = [n for n, line in enumerate(lines) if line.strip() == ".endc"]
    if len(ends) != 1:
        raise StudyError("the deck has not one .endc")
    codes = ["* output conductance at every trim code", "alter vinp acmag = 0", "alter vinn acmag = 0", "alter iout acmag = 1"]
    for code in range(2 ** trim_bits):
        codes += [f"alter vtrim{bit} dc = {'hi' if code >> bit & 1 else '0'}" for bit in range(trim_bits)]
        codes += ["ac lin 1 10k 10k", f"let gout_code{code}_us = real(2 / (v(out_p) - v(out_n))) * 1e6",
                  f"print gout_code{code}_us"]
    at = ends[0]
    return "\n".join([*lines[:at], *codes, *lines[at:]]) + "\n"


# readers and picks

def ugfs(text):
    """The two UGFs of an integrator_ac log in MHz, with no load and with the load."""
    try:
        found = runner.printed(text, "ugf_mhz")
    except runner.RunError as error:
        raise StudyError(str(error)) from None
    if len(found) != 2:
        raise StudyError(f"the log prints ugf_mhz {len(found)} times, not twice")
    return tuple(found)


def first_negative(gouts):
    """The first code whose output conductance is not positive, or the number of codes where none is."""
    return next((code for code, value in enumerate(gouts) if value <= 0), len(gouts))


def cross_choice(screens, window=LATCH_WINDOW):
    """The cross-coupled count whose core is stable at code 0 and first latches inside window at every corner,
    furthest inside it; screens are {count: {corner: gouts by code}}. Equal margins take the fewer units."""
    margins = {}
    for count, corners in screens.items():
        if not corners:
            raise StudyError(f"no screen of {count} cross-coupled units")
        firsts = [first_negative(gouts) for gouts in corners.values()]
        if all(gouts[0] > 0 for gouts in corners.values()) and all(window[0] <= first <= window[1] for first in firsts):
            margins[count] = min(min(first - window[0], window[1] - first) for first in firsts)
    if not margins:
        raise StudyError(f"no cross-coupled count is stable at code 0 and first latches within {window[0]} to {window[1]}")
    return max(sorted(margins), key=lambda count: margins[count])


def cross_fallback(screens, window=LATCH_WINDOW):
    """The count whose first latch lies inside window at the most corners, then furthest inside it there, then the
    fewer units; for a core that no count fits at every corner."""
    scores = {}
    for count, corners in screens.items():
        if not corners:
            raise StudyError(f"no screen of {count} cross-coupled units")
        margins = [min(first - window[0], window[1] - first) for first in map(first_negative, corners.values())]
        inside = [margin for margin in margins if margin >= 0]
        scores[count] = (len(inside), min(inside, default=-1))
    if not scores:
        raise StudyError("no screens to choose a cross-coupled count from")
    return max(sorted(scores), key=lambda count: scores[count])


def uncalibrated(codes, gout_us=None, trim_bits=5):
    """Why the calibration left no usable code, or None: a core latched at code 0, one that no code latches, or one
    whose output conductance at its code is not positive."""
    top = 2 ** trim_bits
    if codes.first_latched == 0:
        return "latched at code 0"
    if codes.first_latched >= top:
        return f"no code up to {top - 1} latches"
    if gout_us is not None and gout_us <= 0:
        return f"gout {gout_us:.1f} uS at code {codes.trim}"
    return None


def corner_row(ac, hold, trim_bits=5):
    """The figures of one corner from its integrator_ac and integrator_hold results, or its failure."""
    for bench, result in (("integrator_ac", ac), ("integrator_hold", hold)):
        if not result.ok:
            return {"failure": f"{bench} failed: {result.error.splitlines()[0][:80]}", "run_failed": True}
    codes = calibration.codes(ac.values, trim_bits)
    hold_codes = calibration.codes(hold.values, trim_bits)
    if "gout_us" not in ac.values:
        raise StudyError(f"{ac.name} printed no gout_us")
    for bench, reason in (("integrator_ac", uncalibrated(codes, ac.values["gout_us"], trim_bits)),
                          ("integrator_hold", uncalibrated(hold_codes, None, trim_bits))):
        if reason:
            return {"failure": f"not calibrated, {bench}: {reason}", "codes": codes, "hold_codes": hold_codes}
    try:
        log = ac.log.read_text()
    except FileNotFoundError:
        raise StudyError(f"no log of {ac.name} at {ac.log}") from None
    values = {name: ac.values[name] for name in AC_FIGURES if name in ac.values}
    if missing := [name for name in AC_FIGURES if name not in values]:
        raise StudyError(f"{ac.name} printed no {', '.join(missing)}")
    if missing := [name for name in HOLD_FIGURES if name not in hold.values]:
        raise StudyError(f"{hold.name} printed no {', '.join(missing)}")
    values["ugf_0ff_mhz"], values["ugf_50ff_mhz"] = ugfs(log)
    values |= {"codes": codes, "hold_codes": hold_codes}
    values |= {name: hold.values[name] for name in ("held_ratio", "held_mv", "leaky_mv", "held_core_ratio")}
    values["hold_ugf_mhz"], values["hold_gain_db"] = hold.values["ugf_mhz"], hold.values["dc_gain_db"]
    values["integrator_ma"] = values["core_rail_ma"] + values["integrator_vdd_ma"]
    return values


def supplies(values, vdd):
    """The integrator's supply current (its rail and its vdd port) without and with the bias cell's own current,
    the power of each at vdd, and the UGFs over each power."""
    if missing := [name for name in ("core_rail_ma", "integrator_vdd_ma", "supply_ma", "ugf_0ff_mhz", "ugf_50ff_mhz")
                   if name not in values]:
        raise StudyError(f"no {', '.join(missing)} for the supply figures")
    integrator = values["core_rail_ma"] + values["integrator_vdd_ma"]
    bias = values["supply_ma"] - integrator
    if values["core_rail_ma"] <= 0 or integrator <= 0 or bias <= 0:
        raise StudyError(f"rail {values['core_rail_ma']:.4f} mA, integrator {integrator:.4f} mA and bias {bias:.4f} mA "
                         "must each be above zero")
    power, whole = vdd * integrator, vdd * values["supply_ma"]
    return {"integrator_ma": integrator, "bias_ma": bias, "whole_ma": values["supply_ma"], "power_mw": power,
            "whole_power_mw": whole, "ugf_0ff_per_mw": values["ugf_0ff_mhz"] / power,
            "ugf_0ff_per_whole_mw": values["ugf_0ff_mhz"] / whole, "ugf_50ff_per_mw": values["ugf_50ff_mhz"] / power,
            "ugf_50ff_per_whole_mw": values["ugf_50ff_mhz"] / whole}


def held_band(path=SIGNOFF, name=BAND_ROW):
    """The least and greatest held/leaky of the sign-off row."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise StudyError(f"no sign-off table at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path} is not TOML: {error}") from None
    found = [row for row in table.get("spec", []) if row.get("name") == name]
    if len(found) != 1:
        raise StudyError(f"{path} has {len(found)} rows named {name}, not one")
    bounds = tuple(found[0].get(key) for key in ("min", "max"))
    if any(isinstance(bound, bool) or not isinstance(bound, (int, float)) for bound in bounds) or bounds[0] >= bounds[1]:
        raise StudyError(f"{name} has min {bounds[0]!r} and max {bounds[1]!r}, not a band")
    return tuple(float(bound) for bound in bounds)


def inside(value, band):
    return band[0] <= value <= band[1]


def calibrated_rows(rows, name):
    if not rows:
        raise StudyError(f"no rows for the {name}")
    found = {corner: values for corner, values in rows.items() if "failure" not in values}
    if missing := [corner for corner, values in found.items() if name not in values]:
        raise StudyError(f"{missing[0]} has no {name}")
    return found


def least(rows, name):
    """The corner and value of the least figure of the calibrated rows ({corner: {name: value}}), or None where
    no corner is calibrated."""
    found = calibrated_rows(rows, name)
    if not found:
        return None
    corner = min(found, key=lambda corner: found[corner][name])
    return corner, found[corner][name]


def greatest(rows, name):
    """The corner and value of the greatest figure of the calibrated rows, or None where no corner is calibrated."""
    found = calibrated_rows(rows, name)
    if not found:
        return None
    corner = max(found, key=lambda corner: found[corner][name])
    return corner, found[corner][name]


def mim_need(points, aim=first_cut.UGF_FAST):
    """The MIM capacitance that puts the UGF at aim, from two runs (MIM farads, UGF Hz) of one core, in which
    1 / UGF = 2 pi (devices + MIM) / gm1."""
    (low, low_ugf), (high, high_ugf) = sorted(points)
    if high - low <= 0:
        raise StudyError("the MIM estimate needs two different MIMs")
    slope = (1 / high_ugf - 1 / low_ugf) / (high - low)
    devices = (1 / low_ugf) / slope - low
    if slope <= 0 or devices <= 0:
        raise StudyError(f"the estimate runs give {low_ugf / 1e6:.0f} MHz and {high_ugf / 1e6:.0f} MHz, not a node that "
                         "grows with the MIM")
    return 1 / (aim * slope) - devices, 2 * math.pi / slope, devices


# variants and runs

@dataclasses.dataclass(frozen=True)
class Variant:
    name: str
    table: dict
    cut: dict
    integrator: str = None
    network: str = None

    @property
    def size(self):
        return sizes.integrator(self.table, self.cut)


def cross_cut(cross):
    return variants.merged(variants.EARLIER_CUT, {"integrator": {"cross_units": cross}})


def longer(cross, names=("gm_net", "gm_trim")):
    table, cut = variants.tables(long_channel(variants.EARLIER_CELLS, names=names), cross_cut(cross))
    return Variant("longer" if "gm_trim" in names else "network_longer", table, cut)


def degenerate(cross, lengths):
    table, cut = variants.tables(variants.EARLIER_CELLS, cross_cut(cross))
    return Variant("degenerated", table, cut, network=degenerated(schematic.inverter("gm_net", table), lengths))


def narrower(side):
    one = {"nfet": {"fingers": 1}, "pfet": {"fingers": 1}}
    table, cut = variants.tables(variants.merged(half_trim(variants.EARLIER_CELLS), {"gm_net": one}),
                                 variants.merged(variants.EARLIER_CUT, {"integrator": {"mim_side": side}}))
    size = sizes.integrator(table, cut)
    return Variant("narrower", table, cut, integrator=x1_of(schematic.integrator(table, cut), "gm_net", size.x1_units))


SCREENED = {"longer": lambda cross, lengths: longer(cross),
            "network_longer": lambda cross, lengths: longer(cross, ("gm_net",)),
            "degenerated": degenerate}


def netlists(variant, tag):
    folder = FOLDER / "cells" / tag
    paths = variants.write(folder, variant.table, variant.cut, integrator=variant.integrator)
    if variant.network is not None:
        (folder / "gm_net.spice").write_text(variant.network)
    return paths


def bench_run(name, text, corner, paths, expect):
    bench = FOLDER / "benches" / f"{name}.sp"
    bench.parent.mkdir(parents=True, exist_ok=True)
    bench.write_text(text)
    return runner.Run(name, decks.bench(bench, decks.corner(corner), paths), expect)


def ac_run(name, variant, corner, paths, codes=None, screen=False):
    text = metered(benches.text("integrator_ac", size=variant.size, codes=codes))
    expect = AC_FIGURES
    if screen:
        text = screened(text, variant.size.trim_bits)
        expect += tuple(f"gout_code{code}_us" for code in range(2 ** variant.size.trim_bits))
    return bench_run(name, text, corner, paths, expect)


def calibrated_runs(variant, tag):
    paths = netlists(variant, tag)
    frame = dataclasses.replace(benches.FRAME, leaky_target_v=TARGET_V)
    found = []
    for corner in CORNERS:
        found.append(ac_run(f"{tag}.ac.{corner}", variant, corner, paths))
        found.append(bench_run(f"{tag}.hold.{corner}", benches.text("integrator_hold", size=variant.size, frame=frame),
                               corner, paths, HOLD_FIGURES))
    return found


def screen_runs(remedy, lengths=None):
    found = {}
    for cross in CROSS_COUNTS:
        variant = SCREENED[remedy](cross, lengths)
        paths = netlists(variant, f"{remedy}_screen{cross}")
        for corner in CORNERS:
            found[cross, corner] = ac_run(f"{remedy}.screen{cross}.{corner}", variant, corner, paths, codes=SCREEN_CODES,
                                          screen=True)
    return found


class Batch:
    """Runs of the remedies named fresh are run; the others are read back from their logs of an earlier run. A run
    that failed comes back with its error."""

    def __init__(self, fresh):
        self.fresh = set(fresh)
        self.runs = 0

    def __call__(self, owned):
        new = [run for owner, run in owned if owner in self.fresh]
        done = {result.name: result for result in runner.run(new, FOLDER / "runs", workers=WORKERS)} if new else {}
        self.runs += len(new)
        results = {}
        for owner, run in owned:
            if run.name in done:
                results[run.name] = done[run.name]
                continue
            try:
                results[run.name] = kept(run)
            except runner.RunError as error:
                results[run.name] = runner.Result(run.name, FOLDER / "runs" / run.name, error=str(error))
        return results


def required(results, runs):
    return {result.name: result for result in runner.require([results[run.name] for run in runs])}


def kept(run):
    folder = FOLDER / "runs" / run.name
    try:
        text = (folder / "ngspice.log").read_text()
    except FileNotFoundError:
        raise StudyError(f"no log of {run.name} in {folder} to read back") from None
    return runner.Result(run.name, folder, runner.read_log(text, run.expect))


def stamp(remedy, fresh, made):
    path = FOLDER / "made" / remedy
    if remedy in fresh:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(made + "\n")
        return made
    if not path.is_file():
        raise StudyError(f"no record of the run that made the logs of {remedy}")
    return path.read_text().strip()


def rows(results, tag, trim_bits=5):
    return {corner: corner_row(results[f"{tag}.ac.{corner}"], results[f"{tag}.hold.{corner}"], trim_bits)
            for corner in CORNERS}


def gouts_of(results, screens, trim_bits=5):
    found = {}
    for (cross, corner), run in screens.items():
        found.setdefault(cross, {})[corner] = [results[run.name].values[f"gout_code{code}_us"] for code in range(2 ** trim_bits)]
    return found


def choice(gouts):
    """The cross count and whether it fits the window at every corner."""
    try:
        return cross_choice(gouts), True
    except StudyError:
        return cross_fallback(gouts), False


def main(fresh=REMEDIES):
    started = time.perf_counter()
    made = f"{cli.made()}, by {command(fresh)}"
    band = held_band()
    batch = Batch(fresh)
    base = Variant("earlier", *variants.earlier())
    built = Variant("built", *variants.tables())

    # sizing runs of R3 and R4, the R2 and R5 screens, and the two references
    sizing = ac_run("degenerated.sizing", base, SIZING_CORNER, netlists(base, "earlier"), codes=variants.earlier_codes(SIZING_CORNER))
    estimates = [ac_run(f"narrower.estimate.{side:g}", narrower(side), FAST_CORNER, netlists(narrower(side), f"narrower_{side:g}"),
                        codes=ESTIMATE_CODES) for side in ESTIMATE_SIDES]
    mims = first_cut.mim_runs([decks.corner(FAST_CORNER)])
    screens = {remedy: screen_runs(remedy) for remedy in ("longer", "network_longer")}
    owned = [("earlier", run) for run in calibrated_runs(base, "earlier")] + [("built", run) for run in calibrated_runs(built, "built")]
    owned += [("degenerated", sizing), *(("narrower", run) for run in [*estimates, *mims])]
    owned += [(remedy, run) for remedy, found in screens.items() for run in found.values()]
    results = batch(owned)
    required(results, [sizing, *estimates, *mims, *(run for found in screens.values() for run in found.values())])

    # R3 resistors from the typical gm of one finger of the network
    gm = {fet: results[sizing.name].values[f"network_{fet}_gm_us"] * 1e-6 for fet in ("nfet", "pfet")}
    lengths = {fet: resistor_length(1 / value) for fet, value in gm.items()}
    screens["degenerated"] = screen_runs("degenerated", lengths)

    # R4 MIM from the two estimate runs
    mim = first_cut.mim_fit({width: results[f"mim.{FAST_CORNER}.{width:g}"].values["mim_ff"] * 1e-15
                             for width, _ in first_cut.MIM_SIDES})
    points = [(mim.capacitance(side), ugfs(results[run.name].log.read_text())[0] * 1e6) for side, run in zip(ESTIMATE_SIDES, estimates)]
    need, gm1, devices = mim_need(points)
    side = round(math.ceil(round(mim.side(need) / MIM_GRID, 6)) * MIM_GRID, 2)
    narrow = narrower(side)

    # R2 and R5 counts, the R3 screens and the R2, R5 and R4 calibrated runs
    screen_gouts = {remedy: gouts_of(results, screens[remedy]) for remedy in ("longer", "network_longer")}
    choices = {remedy: choice(screen_gouts[remedy]) for remedy in ("longer", "network_longer")}
    owned = [("degenerated", run) for run in screens["degenerated"].values()]
    owned += [(remedy, run) for remedy in ("longer", "network_longer")
              for run in calibrated_runs(SCREENED[remedy](choices[remedy][0], None), remedy)]
    owned += [("narrower", run) for run in calibrated_runs(narrow, "narrower")]
    results |= batch(owned)
    required(results, screens["degenerated"].values())

    # R3 count and its calibrated runs
    screen_gouts["degenerated"] = gouts_of(results, screens["degenerated"])
    choices["degenerated"] = choice(screen_gouts["degenerated"])
    results |= batch([("degenerated", run) for run in calibrated_runs(degenerate(choices["degenerated"][0], lengths), "degenerated")])

    stamps = {remedy: stamp(remedy, batch.fresh, made) for remedy in REMEDIES}
    table = {remedy: rows(results, remedy) for remedy in REMEDIES}
    seconds = time.perf_counter() - started
    report(table, stamps, batch, seconds, gm, lengths, screen_gouts, choices, (points, need, gm1, devices, side), built, narrow,
           band)
    failed = [f"{LABELS[remedy]} {corner}" for remedy in REMEDIES for corner, values in table[remedy].items()
              if values.get("run_failed")]
    if failed:
        raise StudyError(f"runs failed at {', '.join(failed)}; their logs are under {FOLDER / 'runs'}")


def crossed(choice):
    count, fits = choice
    return (f"{count} cross-coupled unit{'s' if count != 1 else ''} a side"
            + ("" if fits else " (no count fits the latch window at every corner)"))


def command(fresh):
    if not fresh:
        return f"{COMMAND} --logs"
    if set(fresh) == set(REMEDIES):
        return COMMAND
    return f"{COMMAND} --only {' '.join(sorted(fresh, key=REMEDIES.index))}"


def report(table, stamps, batch, seconds, gm, lengths, screens, choices, estimate, built, narrow, band):
    print(f"# {command(batch.fresh)}  (integrator_ac with 0 V meters in the integrator's vgm and vdd ports, and integrator_hold at a leaky target "
          f"of {TARGET_V * 1e3:g} mV, each calibrating at the five corners on the schematic with the bias cell)")
    for remedy in REMEDIES:
        print(f"# {LABELS[remedy]} rows: {stamps[remedy]}")
    print()

    earlier_cut = variants.EARLIER_CUT["integrator"]
    integrator = built.size
    net = built.table["gm_net"]
    trim = narrow.table["gm_trim"]
    print("Cores")
    print(f"  eb5881e  the core of commit eb5881e: gm_cell-sized network units (r = 0.5), {earlier_cut['self_units']} "
          f"self-connected and {earlier_cut['cross_units']} cross-coupled a side, gm_trim of 1.10 um, "
          f"{earlier_cut['mim_side']:.2f} um MIMs, {variants.EARLIER_CELLS['bias']['rail_units']} rail units")
    print(f"  built    the working tree (R1): gm_net of {net['nfet']['fingers']} x {net['nfet']['finger_width']:g}/"
          f"{net['pfet']['fingers']} x {net['pfet']['finger_width']:g} um, {integrator.self_units} self-connected and "
          f"{integrator.cross_units} cross-coupled a side, gm_trim of {built.table['gm_trim']['nfet']['finger_width']:g} um, "
          f"{integrator.mim_side:.2f} um MIMs, {built.table['bias']['rail_units']} rail units")
    for remedy, what in (("longer", "every gm_net and gm_trim device"), ("network_longer", "every gm_net device (gm_trim kept)")):
        print(f"  {LABELS[remedy]:<8} eb5881e with {what} at L = {LONG_LENGTH:.2f} um, widths kept, "
              f"{crossed(choices[remedy])}")
    print(f"  R3       eb5881e with a {RESISTOR_MODEL} between the source of every gm_net finger and its rail (nfet "
          f"{lengths['nfet']:g} um, pfet {lengths['pfet']:g} um long), {crossed(choices['degenerated'])}")
    print(f"  R4       eb5881e with X1 and the network on a one-finger unit (8/16 um, the gm_net cell), gm_trim of "
          f"{trim['nfet']['finger_width']:g}/{trim['pfet']['finger_width']:g} um and {estimate[4]:.2f} um MIMs; the bias "
          f"and its {variants.EARLIER_CELLS['bias']['rail_units']} rail units are kept, so where the rail regulates "
          "each finger carries nearly twice the current")
    print()

    print(f"R3 resistors, from the gm of one network finger at {SIZING_CORNER} in the eb5881e core at its sign-off code "
          f"{variants.earlier_codes(SIZING_CORNER).trim}; the length gives gm R = 1 with the kit's model at nominal")
    print(f"{'device':<6} {'gm (uS)':>8} {'1 / gm (Ohm)':>12} {'length (um)':>11} {'R (Ohm)':>8} {'gm R':>6}")
    for fet in ("nfet", "pfet"):
        ohms = resistance(lengths[fet])
        print(f"{fet:<6} {gm[fet] * 1e6:>8.1f} {1 / gm[fet]:>12.0f} {lengths[fet]:>11.2f} {ohms:>8.0f} {gm[fet] * ohms:>6.3f}")
    print()

    points, need, gm1, devices, side = estimate
    print(f"R4 MIM, from two runs at {FAST_CORNER} at trim code {ESTIMATE_CODES.trim} and offset code 0, UGF with no load")
    print(f"{'side (um)':>9} {'MIM (fF)':>8} {'UGF (MHz)':>9}")
    for (farads, hertz), run_side in zip(points, ESTIMATE_SIDES):
        print(f"{run_side:>9.2f} {farads * 1e15:>8.1f} {hertz / 1e6:>9.0f}")
    print(f"The fit gives gm1 = {gm1 * 1e6:.0f} uS and {devices * 1e15:.0f} fF of devices on each node, so "
          f"{first_cut.UGF_FAST / 1e6:.0f} MHz needs {need * 1e15:.0f} fF of MIM, a side of {side:.2f} um.")
    print()

    print("Cross-coupled counts of R2, R5 and R3: output conductance G0 at code 0 and the first code at which it is not "
          "positive, from the op and ac of integrator_ac at every code. The count must latch first within codes "
          f"{LATCH_WINDOW[0]} to {LATCH_WINDOW[1]} at every corner, and the one furthest inside is taken; where none "
          "does, the count inside at the most corners is taken.")
    print(f"{'core':<6} {'count':>5} " + " ".join(f"{corner:>17}" for corner in CORNERS))
    print(f"{'':<6} {'':>5} " + " ".join(f"{'G0 (uS)  latch':>17}" for _ in CORNERS))
    for remedy in ("longer", "network_longer", "degenerated"):
        for cross, corners in screens[remedy].items():
            cells = " ".join(f"{corners[corner][0]:>9.1f} {first_negative(corners[corner]):>7}" for corner in CORNERS)
            print(f"{LABELS[remedy]:<6} {cross:>5} {cells}{'  taken' if cross == choices[remedy][0] else ''}")
    print("A latch at 32 means that no code latches.")
    print()

    heading = (f"{'core':<7} {'corner':<9} {'held/leaky':>10} {'held (mV)':>9} {'held/core':>9} {'UGF 0fF':>7} "
               f"{'UGF 50fF':>8} {'gain (dB)':>9} {'gout (uS)':>9} {'code':>4} {'latch':>5} {'hold code':>9} "
               f"{'vgm (V)':>7} {'rail (mA)':>9} {'vdd port (mA)':>13} {'integrator (mA)':>15}")

    def line(remedy, corner):
        values = table[remedy][corner]
        if "failure" in values:
            return f"{LABELS[remedy]:<7} {corner:<9} {values['failure']}"
        codes, hold = values["codes"], values["hold_codes"]
        return (f"{LABELS[remedy]:<7} {corner:<9} {values['held_ratio']:>10.3f} {values['held_mv']:>9.1f} "
                f"{values['held_core_ratio']:>9.4f} {values['ugf_0ff_mhz']:>7.0f} {values['ugf_50ff_mhz']:>8.0f} "
                f"{values['dc_gain_db']:>9.2f} {values['gout_us']:>9.2f} {codes.trim:>4} {codes.first_latched:>5} "
                f"{f'{hold.trim}/{hold.first_latched}':>9} {values['vgm_v']:>7.3f} {values['core_rail_ma']:>9.3f} "
                f"{values['integrator_vdd_ma']:>13.3f} {values['integrator_ma']:>15.3f}")

    print(f"Calibrated figures. held/leaky at {TARGET_V * 1e3:g} mV, held and held/core come from integrator_hold at its own "
          "code (hold code, and first latched code); the UGFs with no load and with 50 fF, the gain, gout, the code and the "
          "first latched code come from integrator_ac. The currents are read after the op of the linearised core in "
          "integrator_ac: the core's rail (the vgm port), the integrator's vdd port, and their sum.")
    print(heading)
    for remedy in REMEDIES:
        for corner in CORNERS:
            print(line(remedy, corner))
    print()
    print("slow_cold")
    print(heading)
    for remedy in REMEDIES:
        print(line(remedy, "slow_cold"))
    print()

    print(f"Each core over its calibrated corners, and the corners whose held/leaky lies within {band[0]:.2f} to "
          f"{band[1]:.2f} ({BAND_ROW})")
    print(f"{'core':<7} {'calibrated':>10} {'in band':>7} {'least held/leaky':>20} {'most held/leaky':>20} "
          f"{'least UGF 50fF':>20} {'least gain (dB)':>20} {'integrator at typical (mA)':>26}")
    for remedy in REMEDIES:
        found = table[remedy]
        calibrated = [values for values in found.values() if "failure" not in values]
        held = sum(inside(values["held_ratio"], band) for values in calibrated)
        cells = []
        for pick, form in ((least(found, "held_ratio"), ".3f"), (greatest(found, "held_ratio"), ".3f"),
                           (least(found, "ugf_50ff_mhz"), ".0f"), (least(found, "dc_gain_db"), ".2f")):
            cells.append(f"{pick[1]:{form}} ({pick[0]})" if pick else "none")
        typical = found["typical"]
        current = f"{typical['integrator_ma']:.3f}" if "failure" not in typical else "not calibrated"
        print(f"{LABELS[remedy]:<7} {f'{len(calibrated)} of {len(CORNERS)}':>10} {held:>7} "
              + " ".join(f"{cell:>20}" for cell in cells) + f" {current:>26}")
    print()

    print("Supply of the built core at each corner, after the op of the linearised core in integrator_ac: the integrator "
          "alone (its rail and its vdd port), the bias cell's own current (the whole vdd less the integrator, with imult "
          "on its own source and not counted), the power of each at the corner's vdd, and the UGF over that power")
    print(f"{'corner':<9} {'vdd (V)':>7} {'integrator (mA)':>15} {'bias (mA)':>9} {'with bias (mA)':>14} {'P (mW)':>7} "
          f"{'P with bias (mW)':>16} {'UGF 0fF / P':>11} {'with bias':>9} {'UGF 50fF / P':>12} {'with bias':>9}")
    for corner in CORNERS:
        values = table["built"][corner]
        if "failure" in values:
            print(f"{corner:<9} {values['failure']}")
            continue
        vdd = decks.corner(corner).vdd
        power = supplies(values, vdd)
        print(f"{corner:<9} {vdd:>7.2f} {power['integrator_ma']:>15.3f} {power['bias_ma']:>9.3f} {power['whole_ma']:>14.3f} "
              f"{power['power_mw']:>7.3f} {power['whole_power_mw']:>16.3f} {power['ugf_0ff_per_mw']:>11.0f} "
              f"{power['ugf_0ff_per_whole_mw']:>9.0f} {power['ugf_50ff_per_mw']:>12.0f} {power['ugf_50ff_per_whole_mw']:>9.0f}")
    print("The UGF over power is in MHz/mW. The currents are quiescent, with the outputs held equal; they rise in a "
          "frame with the swing.")
    print()
    print("The meters are 0 V sources, and no other source stands for a circuit. The R3 resistors and the R4 MIM were "
          "set once from their sizing runs and not refined. Every core built on eb5881e keeps its bias with "
          f"{variants.EARLIER_CELLS['bias']['rail_units']} rail units, whose current the core shares, so a network that "
          "draws less at the rail leaves more to X1 and lifts vgm and the UGF.")
    if batch.runs:
        print(f"{batch.runs} ngspice runs in {seconds:.0f} s wall clock, {WORKERS} at a time")
    else:
        print(f"No ngspice run; every figure was read back from the logs of the runs named at the top ({seconds:.0f} s).")


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    choice = parser.add_mutually_exclusive_group()
    choice.add_argument("--only", nargs="+", choices=REMEDIES, help="run only these cores and read the others back from their logs")
    choice.add_argument("--logs", action="store_true", help="run nothing and read every core back from its logs")
    return parser.parse_args(argv)


if __name__ == "__main__":
    parsed = arguments(sys.argv[1:])
    try:
        main(() if parsed.logs else parsed.only or REMEDIES)
    except (runner.RunError, StudyError, calibration.CalibrationError, sizes.SizeError, decks.DeckError, variants.VariantError,
            first_cut.FirstCutError) as error:
        sys.exit(f"linearity_remedies: {error}")
