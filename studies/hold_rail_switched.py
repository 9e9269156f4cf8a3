"""The rail-switched hold of the integrator at slow_cold and fast_hot: held value, pedestal, droop, vgm rail and gate voltages."""

import dataclasses
import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from integrator_mismatch import StudyError, read_sample
from sial_integrator import benches, calibration, decks, runner, schematic, sizes

CORNERS = ("slow_cold", "fast_hot")
CODES = {"slow_cold": calibration.Codes(8, 10, 0, 0), "fast_hot": calibration.Codes(26, 28, 0, 0)}
MID_SCALE = {"offset_sign": 1, "offset_magnitude": 32}
NETLISTS = ("cells/gm_cell.spice", "cells/gm_trim.spice", "cells/bias.spice")
FOLDER = "build/studies/hold_rail_switched"

FRAME = 40e-9
FRAMES = 2
EDGE = 50e-12
DEAD = 100e-12
RESET_END = 4e-9
INTEGRATE = (5e-9, 15e-9)
HELD_V = 0.2
LEAST_HELD_V = 0.02
DROOP_WINDOW = 20e-9
PEDESTAL_WINDOW = 0.2e-9
SETTLED = 1e-9
DROOP_LIMIT = 2.0
RAIL_LIMIT_MV = 20.0
VTRIP_BAND = 0.01
HOLD_COMMON_MV = (0, 50, 100)
HOLD_SWING_V = 0.05
GM_LIMIT = 5.0
STEP = "10p"
MAX_STEP = "20p"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
CLOCKS = ("enable", "enable_n", "tie", "tie_n", "dummy", "dummy_n")


@dataclass(frozen=True)
class Switch:
    fingers: int
    width: float
    length: float = 0.15

    def words(self, kind):
        return f"{self.fingers} {kind} finger{'s' if self.fingers > 1 else ''} of {self.width:g}/{self.length:g} um"


@dataclass(frozen=True)
class Form:
    name: str
    header: Switch
    footer: Switch
    high_tie: tuple  # nfet and pfet from vgc to vtrip
    low_tie: tuple  # nfet and pfet from vsc to vtrip
    steer: Switch

    def ties(self, pair):
        return " and ".join(switch.words(kind) for kind, switch in zip(("nfet", "pfet"), pair) if switch.fingers) or "none"


NO_TIE = (Switch(0, 2.0), Switch(0, 4.0))
TIED = Form("both rails tied", header=Switch(64, 8.0), footer=Switch(32, 4.0), high_tie=(Switch(4, 2.0), Switch(4, 4.0)),
            low_tie=(Switch(4, 2.0), Switch(4, 4.0)), steer=Switch(1, 1.0))
OPEN_FOOTER = dataclasses.replace(TIED, name="vsc left open", low_tie=NO_TIE)
FORMS = (TIED, OPEN_FOOTER)


# netlist

CORE_UNIT = re.compile(r"^(X(?:1[PN]|[3-6]_)\d+ \S+ \S+) vgm vss (gm_cell|gm_net)$")
TRIM_UNIT = re.compile(r"^(XT\d+[PN]\d+ \S+ \S+ tv\d+ tg\d+) gm_trim$")
TRIM_HEADER = re.compile(r"^(XMTH\d+_\d+ tv\d+ tn\d+) vgm vgm (.*)$")
TRIM_FOOTER = re.compile(r"^(XMTF\d+_\d+ tg\d+ trim\d+) vss vss (.*)$")
BIT_SWITCH = re.compile(r"^XMOS(\d+)_(\d+) osum offset\d+ (os\d+) vss (.*)$")
SIGN_SWITCH = re.compile(r"^(XMO[PN]\d+ out_[pn] \S+) osum (vss .*)$")


def switched_inverter(name):
    """The project's inverter cell with its sources on the virtual rails and its wells left on vgm and vss."""
    lines = [f".subckt {name}_switched in out vgc vsc vgm vss"]
    for line in schematic.inverter(name).splitlines():
        if line.startswith("XMN"):
            lines.append(line.replace(" out in vss vss ", " out in vsc vss "))
        elif line.startswith("XMP"):
            lines.append(line.replace(" out in vgm vgm ", " out in vgc vgm "))
    if len(lines) == 1:
        raise StudyError(f"{name} has no fingers to switch")
    return [*lines, f".ends {name}_switched"]


def fingers(name, drain, gate, source, body, model, switch):
    return [f"X{name}{n} {drain} {gate} {source} {body} {model} L={switch.length:g} W={switch.width:g}"
            for n in range(1, switch.fingers + 1)]


def core_units(size):
    return 2 * (size.x1_units + size.self_units + size.cross_units)


def rail_switched(text, form, size):
    """The text of schematic.integrator(hold=False) with the core on switched rails, the ties, the dummy bank and the offset steering."""
    counts = dict.fromkeys(("core", "trim", "header", "footer", "bit", "sign"), 0)
    lines, bits = [], []
    for line in text.splitlines():
        if line.startswith(".subckt integrator "):
            lines.append(line.replace(".subckt integrator ", ".subckt integrator_rail ") + " " + " ".join(CLOCKS))
        elif match := CORE_UNIT.match(line):
            lines.append(f"{match[1]} vgc vsc vgm vss {match[2]}_switched")
            counts["core"] += 1
        elif match := TRIM_UNIT.match(line):
            lines.append(f"{match[1]} vgm vss gm_trim_switched")
            counts["trim"] += 1
        elif match := TRIM_HEADER.match(line):
            lines.append(f"{match[1]} vgc vgm {match[2]}")
            counts["header"] += 1
        elif match := TRIM_FOOTER.match(line):
            lines.append(f"{match[1]} vsc vss {match[2]}")
            counts["footer"] += 1
        elif match := BIT_SWITCH.match(line):
            lines.append(f"XMOS{match[1]}_{match[2]} osum oe{match[1]} {match[3]} vss {match[4]}")
            bits.append(int(match[1]))
            counts["bit"] += 1
        elif match := SIGN_SWITCH.match(line):
            lines.append(f"{match[1]} osign {match[2]}")
            counts["sign"] += 1
        elif line == ".ends integrator":
            lines += [*additions(form, size, sorted(set(bits))), ".ends integrator_rail"]
        elif line.startswith("* generated by"):
            lines.append("* edited by studies/hold_rail_switched.py from the text of sial_integrator.schematic.integrator(hold=False)")
        else:
            lines.append(line)

    trim_units = 2 ** size.trim_bits - 1
    expected = {"core": core_units(size), "trim": 2 * trim_units, "header": trim_units, "footer": trim_units,
                "bit": size.offset_bits, "sign": 2}
    if wrong := [f"{name} {counts[name]} (not {count})" for name, count in expected.items() if counts[name] != count]:
        raise StudyError(f"the integrator's text did not take the edits: {', '.join(wrong)}")
    if lines[-1] != ".ends integrator_rail":
        raise StudyError("the integrator's text does not end with .ends integrator")
    cells = [line for name in ("gm_cell", "gm_net", "gm_trim") for line in switched_inverter(name)]
    return "\n".join([*cells, *lines, ""])


def additions(form, size, bits):
    lines = [
        "* rail switches of the core and ties of its virtual rails",
        *fingers("MH", "vgc", "enable_n", "vgm", "vgm", PFET, form.header),
        *fingers("MF", "vsc", "enable", "vss", "vss", NFET, form.footer),
        *fingers("MGN", "vgc", "tie", "vtrip", "vss", NFET, form.high_tie[0]),
        *fingers("MGP", "vgc", "tie_n", "vtrip", "vgm", PFET, form.high_tie[1]),
        *fingers("MSN", "vsc", "tie", "vtrip", "vss", NFET, form.low_tie[0]),
        *fingers("MSP", "vsc", "tie_n", "vtrip", "vgm", PFET, form.low_tie[1]),
        "* dummy bank",
        *fingers("MDH", "dvg", "dummy_n", "vgm", "vgm", PFET, form.header),
        *fingers("MDF", "dvs", "dummy", "vss", "vss", NFET, form.footer),
        *(f"XD{n} dout dout dvg dvs vgm vss gm_cell_switched" for n in range(1, 2 * size.x1_units + 1)),
        *(f"XDN{n} dout dout dvg dvs vgm vss gm_net_switched" for n in range(1, 2 * (size.self_units + size.cross_units) + 1)),
    ]
    for bit in range(size.trim_bits):
        units = 2 ** bit
        lines += [f"XDT{bit}_{n} dout dout dtv{bit} dtg{bit} vgm vss gm_trim_switched" for n in range(1, 2 * units + 1)]
        lines += schematic.group(f"MDTH{bit}_", f"dtv{bit}", f"tn{bit}", "dvg", "vgm", size.fets["trim_header"], units)
        lines += schematic.group(f"MDTF{bit}_", f"dtg{bit}", f"trim{bit}", "dvs", "vss", size.fets["trim_footer"], units)

    # the gates of a set bit are its static code gated by a clock, drawn here as ideal sources
    lines += ["* offset steering: a set bit draws from osum while the core is on and from dout while it is off",
              "VOSUM osign osum dc 0"]
    for bit in bits:
        lines += [f"BOE{bit} oe{bit} vss v = v(offset{bit}) * v(enable) / v(vdd)",
                  f"BOT{bit} ot{bit} vss v = v(offset{bit}) * v(tie) / v(vdd)",
                  *fingers(f"MOY{bit}_", f"os{bit}", f"ot{bit}", "dout", "vss", NFET, form.steer)]
    return lines


# drives

def edges(signal):
    """Whether a drive starts high, and (time, rising) of each of its edges over the frames."""
    if signal not in ("reset", "enable", "dummy", "tie", "shape"):
        raise StudyError(f"no drive called {signal}")
    found = []
    for frame in range(FRAMES):
        start, end = frame * FRAME, frame * FRAME + INTEGRATE[1]
        later = frame > 0
        found += {"reset": [(start, True)] * later + [(start + RESET_END, False)],
                  "enable": [(start + EDGE + DEAD, True)] * later + [(end, False)],
                  "dummy": [(start + EDGE + DEAD, False)] * later + [(end, True)],
                  "tie": [(start, False)] * later + [(end + EDGE + DEAD, True)],
                  "shape": [(start + INTEGRATE[0], True), (end - EDGE, False)]}[signal]
    return signal in ("reset", "enable"), found


def pwl(signal, level="{vdd}", inverted=False):
    """The source text of a drive, whose dc value is its level at time zero so that an op sees the frame's start."""
    high, found = edges(signal)
    levels = (level, "0") if inverted else ("0", level)
    start = levels[high]
    points = [f"0 {start}"]
    for at, rising in found:
        points += [f"{at * 1e9:.4f}n {levels[not rising]}", f"{(at + EDGE) * 1e9:.4f}n {levels[rising]}"]
    return f"dc {start} pwl({' '.join(points)})"


def input_area():
    """The integral of the input shape over one frame, in seconds."""
    _, found = edges("shape")
    (rise, _), (fall, _) = found[:2]
    return fall - rise


def clock_sources(static=False):
    lines = []
    for signal in ("enable", "tie", "dummy"):
        if static:
            on = "{vdd}" if signal == "enable" else "0"
            off = "0" if signal == "enable" else "{vdd}"
            lines += [f"v{signal} {signal} 0 dc {on}", f"v{signal}_n {signal}_n 0 dc {off}"]
        else:
            lines += [f"v{signal} {signal} 0 {pwl(signal)}", f"v{signal}_n {signal}_n 0 {pwl(signal, inverted=True)}"]
    return lines


# benches

INSTANCE = "ioffset vgm vdd 0 integrator\n"
SUPPLY = "vmult imult 0 {vdd/2}\n"


def ac_deck(codes, switched):
    """integrator_ac at the codes given, on the rail-switched core held in its integrate state where switched is set."""
    text = benches.text("integrator_ac", codes=codes)
    if not switched:
        return text
    if text.count(INSTANCE) != 1 or text.count(SUPPLY) != 1:
        raise StudyError("integrator_ac has not one integrator instance and one vmult line to edit")
    text = text.replace(INSTANCE, f"ioffset vgm vdd 0 {' '.join(CLOCKS)} integrator_rail\n")
    return text.replace(SUPPLY, SUPPLY + "\n".join(clock_sources(static=True)) + "\n")


def devices(codes, size, form):
    """(name, gate, drain, source, drive, on while the drive is high) of each device that the form adds or moves."""
    found = [("core header", "enable_n", "xi.vgc", "vgm", "enable_n", False),
             ("core footer", "enable", "xi.vsc", "0", "enable", True)]
    for rail, pair in (("vgc", form.high_tie), ("vsc", form.low_tie)):
        if pair[0].fingers:
            found.append((f"tie nfet of {rail}", "tie", f"xi.{rail}", "vtrip", "tie", True))
        if pair[1].fingers:
            found.append((f"tie pfet of {rail}", "tie_n", f"xi.{rail}", "vtrip", "tie_n", False))
    found += [("dummy header", "dummy_n", "xi.dvg", "vgm", "dummy_n", False),
              ("dummy footer", "dummy", "xi.dvs", "0", "dummy", True),
              ("dummy unit nfet", "xi.dout", "xi.dout", "xi.dvs", "dummy", True),
              ("dummy unit pfet", "xi.dout", "xi.dout", "xi.dvg", "dummy", True)]
    for bit in range(size.trim_bits):
        if codes.trim >> bit & 1:
            found += [(f"trim {bit} header on vgc", f"xi.tn{bit}", f"xi.tv{bit}", "xi.vgc", f"xi.tn{bit}", False),
                      (f"trim {bit} footer on vsc", f"trim{bit}", f"xi.tg{bit}", "xi.vsc", f"trim{bit}", True),
                      (f"dummy trim {bit} header", f"xi.tn{bit}", f"xi.dtv{bit}", "xi.dvg", f"xi.tn{bit}", False),
                      (f"dummy trim {bit} footer", f"trim{bit}", f"xi.dtg{bit}", "xi.dvs", f"trim{bit}", True)]
    for bit in range(size.offset_bits):
        if codes.offset_magnitude >> bit & 1:
            found += [(f"offset bit {bit} switch", f"xi.oe{bit}", "xi.osum", f"xi.os{bit}", f"xi.oe{bit}", True),
                      (f"offset steering {bit}", f"xi.ot{bit}", f"xi.os{bit}", "xi.dout", f"xi.ot{bit}", True)]
    return found


def trace_nodes(codes, size, form):
    nodes = ["out_p", "out_n", "in_p", "in_n", "vgm", "vtrip", "xi.vgc", "xi.vsc"]
    for device in devices(codes, size, form):
        nodes += [node for node in device[1:5] if node != "0"]
    return list(dict.fromkeys(nodes))


def code_sources(codes, size):
    trim = [codes.trim >> bit & 1 for bit in range(size.trim_bits)]
    offset = [codes.offset_magnitude >> bit & 1 for bit in range(size.offset_bits)] + [codes.offset_sign]
    return [*(f"vtrim{bit} trim{bit} 0 dc {'{vdd}' if on else 0}" for bit, on in enumerate(trim)),
            *(f"voffset{bit} offset{bit} 0 dc {'{vdd}' if on else 0}" for bit, on in enumerate(offset))]


def instance(size, form):
    ports = [*(f"trim{bit}" for bit in range(size.trim_bits)), *(f"offset{bit}" for bit in range(size.offset_bits + 1)),
             "ioffset vgm vdd 0", *(CLOCKS if form else ()), "integrator_rail" if form else "integrator"]
    return f"xi in_p in_n out_p out_n vtrip integrate reset {' '.join(ports)}"


def conductance_deck(codes, size, form):
    """The core in its hold state with out_p and out_n forced about vtrip: the conductance that each held node sees."""
    lines = [
        "* hold_rail_switched: conductance of the rail-switched integrator in hold",
        "xb vdd 0 vgm vtrip ioffset imult bias",
        instance(size, form),
        "vdd vdd 0 {vdd}",
        SUPPLY.strip(),
        "",
        "* codes",
        *code_sources(codes, size),
        "",
        "* hold state, inputs at vtrip",
        "vreset reset 0 dc 0",
        *(f"v{name} {name} 0 dc {'{vdd}' if name in ('enable_n', 'tie', 'dummy') else 0}" for name in CLOCKS),
        "bp in_p 0 v = v(vtrip)",
        "bn in_n 0 v = v(vtrip)",
        "",
        "* outputs forced about vtrip",
        "vcommon common 0 dc 0",
        "vdifference difference 0 dc 0",
        "bforcep forcep 0 v = v(vtrip) + v(common) + v(difference) / 2",
        "bforcen forcen 0 v = v(vtrip) + v(common) - v(difference) / 2",
        "vforcep forcep out_p dc 0",
        "vforcen forcen out_n dc 0",
        "",
        ".nodeset v(xb.og)=0.75 v(xb.pg)=0.8 v(xb.ra)=1.2 v(xb.rb)=1.2 v(vgm)=1.2",
        "",
        ".control",
        "option noinit",
    ]
    for common in HOLD_COMMON_MV:
        lines += [f"alter vcommon dc = {common * 1e-3:g}",
                  f"alter vdifference dc = {2 * HOLD_SWING_V:g}",
                  "op",
                  "let upper = i(vforcep) - i(vforcen)",
                  'set upper = "$&upper"',
                  f"alter vdifference dc = {-2 * HOLD_SWING_V:g}",
                  "op",
                  f"let gout_us_at_{common}mv = ($upper - (i(vforcep) - i(vforcen))) / {4 * HOLD_SWING_V:g} * 1e6",
                  f"print gout_us_at_{common}mv"]
    return "\n".join([*lines, ".endc", ".end", ""])


def transient_deck(codes, amplitude, size, form=None, cancel=False):
    """Two frames of the integrator, rail-switched where form is set, with a differential input of amplitude while the
    input shape is high."""
    lines = [
        f"* hold_rail_switched: bias and the {'rail-switched ' if form else ''}integrator over two frames",
        "xb vdd 0 vgm vtrip ioffset imult bias",
        instance(size, form),
        "vdd vdd 0 {vdd}",
        SUPPLY.strip(),
        "",
        "* codes",
        *code_sources(codes, size),
        "",
        "* drives and input",
        f"vreset reset 0 {pwl('reset')}",
        *(clock_sources() if form else ()),
        f"vshape shape 0 {pwl('shape', '1')}",
        f"bp in_p 0 v = v(vtrip) {'-+'[amplitude >= 0]} {abs(0.5 * amplitude):.6g} * v(shape)",
        f"bn in_n 0 v = v(vtrip) {'+-'[amplitude >= 0]} {abs(0.5 * amplitude):.6g} * v(shape)",
        "",
    ]
    if cancel:
        # a corner bench has no mismatch for the offset code to cancel, so this source stands for it: it returns the
        # trim current to out_p while the core is on and stops with the core, as the core's own offset current would
        lines += ["* the core offset that the code would cancel", "vcancel cancel 0 dc 0",
                  "bcancel 0 out_p i = v(cancel) * v(enable) / {vdd}", ""]
    lines += [
        ".nodeset v(xb.og)=0.75 v(xb.pg)=0.8 v(xb.ra)=1.2 v(xb.rb)=1.2 v(vgm)=1.2",
        f".nodeset v(out_p)={benches.NODESET_V} v(out_n)={benches.NODESET_V}",
        "",
        ".control",
        "option noinit",
    ]
    vectors = ["v(out_p)", "v(out_n)", "v(in_p)", "v(in_n)", "v(vgm)", "v(vtrip)"]
    if form:
        lines += ["op", "let trim_current_ua = i(v.xi.vosum) * 1e6", "print trim_current_ua"]
        vectors = [*(f"v({node})" for node in trace_nodes(codes, size, form)), "i(v.xi.vosum)"]
    if cancel:
        lines += ["let returned = i(v.xi.vosum)", 'set returned = "$&returned"', "alter vcancel dc = $returned"]
    lines += [
        f"tran {STEP} {FRAMES * FRAME * 1e9:g}n 0 {MAX_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata frame.txt {' '.join(vectors)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# figures

@dataclass(frozen=True)
class Trace:
    columns: dict

    def __getitem__(self, name):
        if name not in self.columns:
            raise StudyError(f"the trace has no vector {name}")
        return self.columns[name]

    def node(self, name):
        return np.zeros_like(self.time) if name == "0" else self[f"v({name})"]

    @property
    def time(self):
        return self.columns["time"]


def read_trace(path):
    """The vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no trace at {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split()[:1] != ["time"]:
        raise StudyError(f"{path} does not start with a header of vector names")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise StudyError(f"{path} has a line that is not numbers") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise StudyError(f"{path} does not hold {len(names)} columns of two or more points")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise StudyError(f"{path} has a value that is not finite or a time that runs back")
    return Trace({name: data[:, n] for n, name in enumerate(names)})


def covered(time, at):
    if not time[0] <= at <= time[-1]:
        raise StudyError(f"the trace runs from {time[0] * 1e9:g} ns to {time[-1] * 1e9:g} ns, not to {at * 1e9:g} ns")


def value_at(time, values, at):
    covered(time, at)
    return float(np.interp(at, time, values))


def hold_edge(time, drive, high, start, stop):
    """The instant the core's drive leaves its high level, the last point at 99 % of it before its first fall through half."""
    inside = (time >= start) & (time <= stop)
    low = np.flatnonzero(inside & (drive < 0.5 * high))
    if not low.size:
        raise StudyError(f"the core's drive has no falling edge from {start * 1e9:g} ns to {stop * 1e9:g} ns")
    before = np.flatnonzero(inside[:low[0]] & (drive[:low[0]] >= 0.99 * high))
    if not before.size:
        raise StudyError(f"the core's drive is not high before its edge at {time[low[0]] * 1e9:g} ns")
    return float(time[before[-1]])


@dataclass(frozen=True)
class Hold:
    edge: float
    held: float
    stepped: float
    settled: float
    after: float

    @property
    def pedestal(self):
        return self.stepped - self.held

    @property
    def droop(self):
        """Percent of the held value that moves from the edge to the end of the window, pedestal included."""
        return 100 * abs(self.after - self.held) / abs(self.held)

    @property
    def settled_droop(self):
        return 100 * abs(self.after - self.settled) / abs(self.held)


def hold(time, difference, drive, high, start, stop):
    edge = hold_edge(time, drive, high, start, stop)
    held = value_at(time, difference, edge)
    if abs(held) < LEAST_HELD_V:
        raise StudyError(f"the held value {held * 1e3:.2f} mV is too small to judge a droop on")
    return Hold(edge, held, *(value_at(time, difference, edge + delay) for delay in (PEDESTAL_WINDOW, SETTLED, DROOP_WINDOW)))


def within(percent, limit=DROOP_LIMIT):
    if not math.isfinite(percent):
        raise StudyError(f"a droop of {percent} is not a figure")
    return percent <= limit


def ideal(time, difference, rate, start, at):
    """The output of an ideal integrator of gm1 / C = rate, inverting as X1 is, from start to at."""
    covered(time, start)
    covered(time, at)
    grid = np.linspace(start, at, 20001)
    values = np.interp(grid, time, difference)
    return -rate * float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2))


def excursion(time, values, reference, start, stop):
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise StudyError(f"the trace has no point from {start * 1e9:g} ns to {stop * 1e9:g} ns")
    return float(values[inside].min() - reference), float(values[inside].max() - reference)


def settling(time, values, reference, band, start, stop):
    """Time from start to the last point before stop at which values lie outside reference plus or minus band."""
    outside = np.flatnonzero((time >= start) & (time <= stop) & (np.abs(values - reference) > band))
    return float(time[outside[-1]] - start) if outside.size else 0.0


def gate_voltages(trace, found, high, start, stop):
    """{name: (largest |vgs|, largest |vgd|)} over the points at which each device's drive is at its on side."""
    time = trace.time
    inside = (time >= start) & (time <= stop)
    largest = {}
    for name, gate, drain, source, drive, on_high in found:
        level = trace.node(drive)
        on = inside & ((level > 0.5 * high) if on_high else (level < 0.5 * high))
        if not on.any():
            raise StudyError(f"the {name} is never on from {start * 1e9:g} ns to {stop * 1e9:g} ns")
        vgs, vgd = (np.abs(trace.node(gate) - trace.node(other))[on].max() for other in (source, drain))
        largest[name] = (float(vgs), float(vgd))
    return largest


# study

@dataclass(frozen=True)
class Case:
    form: Form
    corner: str
    mid_scale: bool

    @property
    def codes(self):
        return dataclasses.replace(CODES[self.corner], **MID_SCALE) if self.mid_scale else CODES[self.corner]

    @property
    def name(self):
        return f"{'tied' if self.form is TIED else 'open'}_{self.corner}_{'mid' if self.mid_scale else 'zero'}"


@dataclass(frozen=True)
class Result:
    case: Case
    hold: Hold
    ideal_v: float
    vgm_mv: tuple
    vtrip_mv: tuple
    vtrip_settling: float
    gates: dict
    trim_current_ua: float
    hold_trim_na: float


def write(folder, name, text):
    path = Path(folder) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def analyse(case, run, trace, size, ac, corner):
    time, start, stop = trace.time, FRAME, FRAMES * FRAME
    difference = trace.node("out_p") - trace.node("out_n")
    found = hold(time, difference, trace.node("enable"), corner.vdd, start + INTEGRATE[0], stop)
    rate = 2 * math.pi * ac.ugf_mhz[0] * 1e6
    drive = trace.node("in_p") - trace.node("in_n")
    off = (time >= found.edge + SETTLED) & (time <= found.edge + DROOP_WINDOW)
    if not off.any():
        raise StudyError(f"{case.name}: the trace has no point in hold")
    vectors = [name for name in trace.columns if name.startswith("i(") or name.endswith("#branch")]
    if len(vectors) != 1:
        raise StudyError(f"{case.name}: the trace has {len(vectors)} current vectors, not the one of VOSUM")
    return Result(case, found, ideal(time, drive, rate, start, found.edge),
                  tuple(1e3 * value for value in excursion(time, trace.node("vgm"), ac.vgm_v, start, stop)),
                  tuple(1e3 * value for value in excursion(time, trace.node("vtrip"), ac.vtrip_v, start, stop)),
                  settling(time, trace.node("vtrip"), ac.vtrip_v, VTRIP_BAND, found.edge, stop),
                  gate_voltages(trace, devices(case.codes, size, case.form), corner.vdd, start, stop),
                  run.values["trim_current_ua"], 1e9 * float(np.mean(trace[vectors[0]][off])))


@dataclass(frozen=True)
class Operating:
    ugf_mhz: tuple
    gout_us: float
    dc_gain_db: float
    vgm_v: float
    vtrip_v: float


def operating(result, size):
    sample = read_sample(result.log.read_text(), result.name, 0, size.trim_bits, size.offset_bits)
    values = runner.read_log(result.log.read_text(), ("vtrip_v",))
    return Operating(sample.ugf_mhz, sample.gout_us, sample.dc_gain_db, sample.vgm_v, values["vtrip_v"])


def study(folder, size):
    folder = Path(folder)
    text = schematic.integrator(hold=False)
    plain = write(folder, "cells/integrator.spice", text)
    rails = {form.name: write(folder, f"cells/integrator_rail_{'tied' if form is TIED else 'open'}.spice",
                              rail_switched(text, form, size)) for form in FORMS}
    corners = {name: decks.corner(name) for name in CORNERS}
    workers = len(os.sched_getaffinity(0))

    # integrate state
    runs = []
    for name in CORNERS:
        for switched, netlist in ((False, plain), (True, rails[TIED.name])):
            run = f"ac_{'rail' if switched else 'core'}_{name}"
            bench = write(folder, f"benches/{run}.sp", ac_deck(CODES[name], switched))
            runs.append(runner.Run(run, decks.bench(bench, corners[name], (*NETLISTS, netlist)), calibration.CODES + ("vtrip_v",)))
    names = [f"gout_us_at_{common}mv" for common in HOLD_COMMON_MV]
    for name in CORNERS:
        bench = write(folder, f"benches/conductance_{name}.sp", conductance_deck(CODES[name], size, TIED))
        deck = decks.bench(bench, corners[name], (*NETLISTS, rails[TIED.name]))
        runs.append(runner.Run(f"conductance_{name}", deck, tuple(names)))
    started = time.perf_counter()
    results = runner.require(runner.run(runs, folder / "runs", workers=min(workers, len(runs))))
    timing = [(len(runs), time.perf_counter() - started)]
    ac = {run.name: operating(result, size) for run, result in zip(runs, results) if run.name.startswith("ac_")}
    conductance = {run.name.removeprefix("conductance_"): tuple(result.values[name] for name in names)
                   for run, result in zip(runs, results) if run.name.startswith("conductance_")}

    # frames
    cases = [Case(form, name, mid) for form in FORMS for name in CORNERS for mid in (False, True)]
    amplitude = {name: HELD_V / (2 * math.pi * ac[f"ac_rail_{name}"].ugf_mhz[0] * 1e6 * input_area()) for name in CORNERS}
    runs = []
    for case in cases:
        bench = write(folder, f"benches/{case.name}.sp",
                      transient_deck(case.codes, -amplitude[case.corner], size, case.form, cancel=case.mid_scale))
        runs.append(runner.Run(case.name, decks.bench(bench, corners[case.corner], (*NETLISTS, rails[case.form.name])),
                               ("trim_current_ua",), ("frame.txt",)))
    for name in CORNERS:
        bench = write(folder, f"benches/core_{name}.sp", transient_deck(CODES[name], -amplitude[name], size))
        runs.append(runner.Run(f"core_{name}", decks.bench(bench, corners[name], (*NETLISTS, plain)), (), ("frame.txt",)))
    started = time.perf_counter()
    results = runner.require(runner.run(runs, folder / "runs", workers=min(workers, len(runs))))
    timing.append((len(runs), time.perf_counter() - started))
    held = [analyse(case, result, read_trace(result.folder / "frame.txt"), size, ac[f"ac_rail_{case.corner}"],
                    corners[case.corner]) for case, result in zip(cases, results)]
    without = {}
    for name, result in zip(CORNERS, results[len(cases):]):
        trace = read_trace(result.folder / "frame.txt")
        without[name] = value_at(trace.time, trace.node("out_p") - trace.node("out_n"), FRAME + INTEGRATE[1])
    return ac, conductance, amplitude, held, without, timing, workers


def report(ac, conductance, amplitude, held, without, size):
    lines = ["## sizes"]
    lines += [f"core header: {TIED.header.words('pfet')} from vgm to the virtual rail vgc, gate enable_n, body vgm",
              f"core footer: {TIED.footer.words('nfet')} from the virtual rail vsc to vss, gate enable",
              f"tie of vgc to vtrip: {TIED.ties(TIED.high_tie)}, gates tie and tie_n",
              f"tie of vsc to vtrip: {TIED.ties(TIED.low_tie)} ({TIED.name}); {OPEN_FOOTER.ties(OPEN_FOOTER.low_tie)} "
              f"({OPEN_FOOTER.name})",
              f"dummy bank: {core_units(size)} gm_cell units and a copy of the trim pairs on the same code, self-connected on dout, "
              f"under a header and a footer of the core's size (gates dummy_n and dummy)",
              f"offset steering: one nfet of {TIED.steer.width:g}/{TIED.steer.length:g} um a magnitude bit from os<b> to dout, "
              f"gate offset<b> and tie",
              "every core and trim unit keeps its pfet well on vgm and its nfet body on vss; the trim pairs stay on their own "
              "code switches, which now sit on vgc and vsc", ""]

    lines += ["## integrate state (integrator_ac at the codes given, rails closed)",
              "corner     code  ugf 0 fF: core  rail  change   ugf 50 fF: core  rail  change   gout (uS): core  rail   "
              "dc gain (dB): core  rail   vgm (V): core  rail"]
    for name in CORNERS:
        core, rail = ac[f"ac_core_{name}"], ac[f"ac_rail_{name}"]
        change = [100 * (rail.ugf_mhz[n] / core.ugf_mhz[n] - 1) for n in (0, 1)]
        lines.append(f"{name:9s}  {CODES[name].trim:4d}  {core.ugf_mhz[0]:14.1f} {rail.ugf_mhz[0]:5.1f} {change[0]:+6.2f} %  "
                     f"{core.ugf_mhz[1]:15.1f} {rail.ugf_mhz[1]:5.1f} {change[1]:+6.2f} %  {core.gout_us:15.2f} {rail.gout_us:5.2f}  "
                     f"{core.dc_gain_db:18.2f} {rail.dc_gain_db:5.2f}  {core.vgm_v:13.4f} {rail.vgm_v:.4f}")
    lines.append("")

    lines += ["## input",
              "corner     differential input (mV)  gm1 / C (1/ns)  ideal at the edge (mV)  core without the form at the edge (mV)"]
    for name in CORNERS:
        rate = 2 * math.pi * ac[f"ac_rail_{name}"].ugf_mhz[0] * 1e6
        lines.append(f"{name:9s}  {-amplitude[name] * 1e3:23.3f}  {rate * 1e-9:14.3f}  "
                     f"{rate * amplitude[name] * input_area() * 1e3:22.2f}  {without[name] * 1e3:38.2f}")
    lines.append("")

    lines += ["## hold (second frame, edge at the fall of enable)",
              "form             corner     offset  held (mV)  ideal (mV)  held/ideal  +20 ns (mV)  pedestal (mV)  "
              "droop from edge  droop from 1 ns"]
    for result in held:
        case, found = result.case, result.hold
        verdict = "meets" if within(found.droop) else "exceeds"
        lines.append(f"{case.form.name:16s} {case.corner:9s}  {'+32' if case.mid_scale else '0':>6s}  {found.held * 1e3:9.2f}  "
                     f"{result.ideal_v * 1e3:10.2f}  {100 * found.held / result.ideal_v:8.1f} %  {found.after * 1e3:11.2f}  "
                     f"{found.pedestal * 1e3:13.2f}  {found.droop:6.2f} % {verdict:7s}  {found.settled_droop:8.2f} %")
    lines.append("")

    lines += [f"## conductance of one held node in hold (op, {TIED.name}, inputs at vtrip, outputs at vtrip plus a common offset "
              f"and plus or minus {HOLD_SWING_V * 1e3:g} mV)",
              "corner    " + "".join(f"  offset {common:3d} mV (uS)" for common in HOLD_COMMON_MV)]
    for name in CORNERS:
        lines.append(f"{name:9s} " + "".join(f"  {value:21.4g}" for value in conductance[name]))
    lines.append("")

    lines += ["## rails over the second frame, against the op of the integrate state",
              "form             corner     offset  vgm low (mV)  vgm high (mV)  within 20 mV  vtrip low (mV)  vtrip high (mV)  "
              "vtrip within 10 mV after (ns)  trim current (uA)  osum in hold (nA)"]
    for result in held:
        case = result.case
        inside = max(abs(value) for value in result.vgm_mv) <= RAIL_LIMIT_MV
        lines.append(f"{case.form.name:16s} {case.corner:9s}  {'+32' if case.mid_scale else '0':>6s}  {result.vgm_mv[0]:12.1f}  "
                     f"{result.vgm_mv[1]:13.1f}  {'yes' if inside else 'no':>12s}  {result.vtrip_mv[0]:14.1f}  "
                     f"{result.vtrip_mv[1]:15.1f}  {result.vtrip_settling * 1e9:29.2f}  {result.trim_current_ua:17.2f}  "
                     f"{result.hold_trim_na:17.3f}")
    lines.append("")

    lines += ["## largest gate voltages while on (V, over every run of the corner; on is the drive past half of vdd, edges "
              "included)",
              f"{'device':24s}" + "".join(f"  {name}: |vgs|  |vgd|" for name in CORNERS)]
    names = list(dict.fromkeys(name for result in held for name in result.gates))
    for device in names:
        row = f"{device:24s}"
        for name in CORNERS:
            values = [result.gates[device] for result in held if result.case.corner == name and device in result.gates]
            if values:
                row += f"  {' ' * (len(name) - 4)}{max(pair[0] for pair in values):10.3f} {max(pair[1] for pair in values):6.3f}"
            else:
                row += f"  {' ' * (len(name) - 4)}{'-':>10s} {'-':>6s}"
        lines.append(row)
    lines.append("")
    return lines


def conclusion(ac, conductance, held):
    lines = []
    for name in CORNERS:
        change = [100 * (ac[f"ac_rail_{name}"].ugf_mhz[n] / ac[f"ac_core_{name}"].ugf_mhz[n] - 1) for n in (0, 1)]
        worst = max(change, key=abs)
        lines.append(f"At {name} the rail switches move the UGF by {worst:+.2f} % at worst, "
                     f"{'within' if abs(worst) <= GM_LIMIT else 'beyond'} the {GM_LIMIT:g} % allowed for gm.")
    for name in CORNERS:
        vdd = decks.corner(name).vdd
        largest = max(((max(pair), device) for result in held if result.case.corner == name for device, pair in result.gates.items()))
        lines.append(f"At {name} the largest gate-source or gate-drain voltage of a device that the form adds or moves, while "
                     f"it is on, is {largest[0]:.3f} V ({largest[1]}), against vdd = {vdd:g} V.")
    for name in CORNERS:
        lines.append(f"At {name} the off core loads each held node with {conductance[name][0]:.3g} uS with the outputs centred "
                     f"on vtrip and {conductance[name][-1]:.3g} uS with them {HOLD_COMMON_MV[-1]} mV above it.")
    for form in FORMS:
        mine = [result for result in held if result.case.form is form]
        failing = [result for result in mine if not within(result.hold.droop)]
        if failing:
            where = ", ".join(f"{result.case.corner} at offset {'+32' if result.case.mid_scale else '0'} "
                              f"({result.hold.droop:.2f} %)" for result in failing)
            lines.append(f"With {form.name}, the droop from the edge exceeds {DROOP_LIMIT:g} % at {where}.")
        else:
            lines.append(f"With {form.name}, the droop from the edge is within {DROOP_LIMIT:g} % in every run.")
        rail = max(max(abs(value) for value in result.vgm_mv) for result in mine)
        lines.append(f"With {form.name}, vgm moves by up to {rail:.1f} mV from its op over the frame, "
                     f"{'within' if rail <= RAIL_LIMIT_MV else 'beyond'} {RAIL_LIMIT_MV:g} mV.")
        for name in CORNERS:
            zero, mid = (next(result for result in mine if result.case.corner == name and result.case.mid_scale == flag)
                         for flag in (False, True))
            lines.append(f"With {form.name} at {name}, the mid-scale offset code moves the droop from {zero.hold.droop:.2f} % "
                         f"to {mid.hold.droop:.2f} %, and osum carries {mid.hold_trim_na:.3f} nA on average in hold against "
                         f"{mid.trim_current_ua:.1f} uA while the core is on.")
    return lines


def main(folder=FOLDER):
    size = sizes.integrator()
    try:
        ac, conductance, amplitude, held, without, timing, workers = study(folder, size)
        lines = report(ac, conductance, amplitude, held, without, size) + conclusion(ac, conductance, held)
    except (StudyError, runner.RunError, decks.DeckError) as error:
        sys.exit(f"hold_rail_switched: {error}")

    batches = " and ".join(f"{count} runs in {seconds:.0f} s" for count, seconds in timing)
    print(f"# python3 studies/hold_rail_switched.py  (schematic of the integrator edited for the rail-switched hold, with the "
          f"bias cell; codes {', '.join(f'{name} {CODES[name].trim}' for name in CORNERS)}, offset 0 and mid-scale; two "
          f"{FRAME * 1e9:g} ns frames with ideal drives of {EDGE * 1e12:g} ps edges and {DEAD * 1e12:g} ps dead time, figures from "
          f"the second; no load; one ngspice thread a run, {batches} wall clock on {workers} workers)")
    print("\n".join(lines))


if __name__ == "__main__":
    main(*sys.argv[1:])
