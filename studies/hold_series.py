"""The series form of the hold switch K1, bootstrapped, with and without half-size dummies, at slow_cold and fast_hot."""

import bisect
import math
import os
import re
import statistics
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

from integrator_mismatch import StudyError, read_sample
from sial_integrator import benches, calibration, decks, runner, schematic, sizes
from sial_integrator.stress import StressError, read_waveforms

FOLDER = Path("build/studies/hold_series")
CELLS = ("cells/gm_cell.spice", "cells/gm_trim.spice", "cells/bias.spice")
CELL = "cells/integrator.spice"
CODES = {"slow_cold": calibration.Codes(8, 10, 0, 0), "fast_hot": calibration.Codes(26, 28, 0, 0)}
MID_SCALE = 32
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
DIFFUSION = 0.29
LOAD = 50e-15
LOADS = (0.0, LOAD)
TARGET_V = 0.2
LIMIT_PERCENT = 2.0
OVER_V = 0.01

# frame, in ns
RESET_OFF = 4.0
INTEGRATE = (5.0, 15.0)
FRAME = 40.0
EDGE = 0.05
DEAD = 0.1
HOLD_ON = 0.3
HOLD_OFF = INTEGRATE[1]
CLAMP_ON = HOLD_OFF + EDGE + DEAD
SETTLE = 0.2
LATE = 1.0
SPAN = 20.0
STEP = 0.01


@dataclass(frozen=True)
class Sizes:
    switch_width: float = 4.0
    switch_fingers: int = 2
    bootstrap_side: float = 10.0
    clamp_width: float = 4.0
    clamp_fingers: int = 2
    dummies: bool = True


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float = 0.15

    def line(self):
        area, perimeter = self.width * DIFFUSION, 2 * (self.width + DIFFUSION)
        model = NFET if self.kind == "nfet" else PFET
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.body} {model} L={self.length:g} W={self.width:g} "
                f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def bootstrap(tag, signal, gate, on, charge):
    """Devices of one bootstrapped gate drive and the plates of its capacitor, which is charged to vdd while on is
    low and put between signal and gate while on is high."""
    top, bottom, pass_gate, cascode, off, charger = (f"{tag}_{name}" for name in
                                                     ("top", "bottom", "pass", "cascode", "off", "charger"))
    return [
        Device(f"M{tag}_OFFN", "nfet", off, on, "vss", "vss", 1.0),
        Device(f"M{tag}_OFFP", "pfet", off, on, "vdd", "vdd", 2.0),
        Device(f"M{tag}_B", "nfet", bottom, charge, "vss", "vss", 4.0),
        # the charging pfet's gate comes from an inverter between the plates, not from the switch gate, so that it
        # stays within one plate voltage of the top plate while the switch gate falls
        Device(f"M{tag}_T", "pfet", top, charger, "vdd", top, 1.0),
        Device(f"M{tag}_TN", "nfet", charger, pass_gate, bottom, "vss", 0.42),
        Device(f"M{tag}_TP", "pfet", charger, pass_gate, top, top, 2.0),
        Device(f"M{tag}_I", "nfet", signal, gate, bottom, "vss", 0.42),
        Device(f"M{tag}_P", "pfet", gate, pass_gate, top, top, 4.0),
        Device(f"M{tag}_XK", "nfet", pass_gate, on, bottom, "vss", 2.0),
        Device(f"M{tag}_XP", "pfet", pass_gate, on, "vdd", "vdd", 2.0),
        Device(f"M{tag}_GC", "nfet", gate, "vdd", cascode, "vss", 4.0),
        Device(f"M{tag}_GL", "nfet", cascode, off, "vss", "vss", 4.0),
    ], (top, bottom)


CLOCKS = ("hold", "recharge", "dummy", "dummy_recharge", "clamp", "clamp_recharge")


def hold_devices(size):
    devices, capacitors = [], []
    for side in ("P", "N"):
        core, out, gate, dummy = (f"{net}_{side.lower()}" for net in ("core", "out", "hold", "dummy"))
        devices += [Device(f"MS{side}{n}", "nfet", core, gate, out, "vss", size.switch_width)
                    for n in range(1, size.switch_fingers + 1)]
        parts, plates = bootstrap(f"H{side}", core, gate, "hold", "recharge")
        devices += parts
        capacitors.append((f"CH{side}", *plates))
        if size.dummies:
            devices.append(Device(f"MD{side}1", "nfet", out, dummy, out, "vss", size.switch_width))
            parts, plates = bootstrap(f"D{side}", core, dummy, "dummy", "dummy_recharge")
            devices += parts
            capacitors.append((f"CD{side}", *plates))
    devices += [Device(f"MC{n}", "nfet", "core_p", "clamp_gate", "core_n", "vss", size.clamp_width)
                for n in range(1, size.clamp_fingers + 1)]
    parts, plates = bootstrap("C", "core_n", "clamp_gate", "clamp", "clamp_recharge")
    return devices + parts, capacitors + [("CC", *plates)]


MIM_SIDE = re.compile(r"X(CP|CN|MK\d+|MKP\d+|MKN\d+)", re.I)


def series_integrator(text, size):
    """integrator_series: the core view of schematic.integrator (hold=False) with the transconductor outputs (and the offset trim)
    moved to core_p and core_n, the MIM capacitors and the reset left on out_p and out_n, and the form added."""
    lines = text.splitlines()
    heads = [n for n, line in enumerate(lines) if line.startswith(".subckt integrator ")]
    ends = [n for n, line in enumerate(lines) if line.startswith(".ends integrator")]
    if len(heads) != 1 or len(ends) != 1:
        raise StudyError("the integrator's netlist has not exactly one .subckt integrator and one .ends")
    moved = {"out_p": "core_p", "out_n": "core_n"}
    body = []
    for line in lines[heads[0] + 1:ends[0]]:
        words = line.split()
        if not words or line.startswith("*") or MIM_SIDE.fullmatch(words[0]):
            body.append(line)
        else:
            body.append(" ".join(moved.get(word, word) for word in words))
    if not any(line.startswith("XMOP") and " core_p " in line for line in body):
        raise StudyError("the offset trim does not reach core_p")
    if not all(any(line.startswith(f"{name} {net} ") for line in body) for name, net in (("XCP", "out_p"), ("XCN", "out_n"))):
        raise StudyError("the MIM capacitors XCP and XCN are not on out_p and out_n")
    devices, capacitors = hold_devices(size)
    added = ["* hold switches, dummies, bootstraps and clamp", *(device.line() for device in devices),
             *(f"X{name} {top} {bottom} {MIM} W={size.bootstrap_side:g} L={size.bootstrap_side:g}"
               for name, top, bottom in capacitors)]
    head = lines[heads[0]].replace(".subckt integrator ", ".subckt integrator_series ") + " " + " ".join(CLOCKS)
    return "\n".join([head, *body, *added, ".ends integrator_series", ""]), devices


def pwl(points):
    return "pwl(" + " ".join(f"{time:g}n {level}" for time, level in points) + ")"


def edges(level, changes):
    """A clock that starts at level (0 or 1) and toggles at each time of changes (ns)."""
    levels = ("0", "{vdd}")
    points = [(0.0, levels[level])]
    for time in changes:
        points.append((time, levels[level]))
        level = 1 - level
        points.append((time + EDGE, levels[level]))
    return pwl(points)


# each bottom plate is held at vss until its switch gate has been charged from the top plate, so that neither
# plate is pushed past its junctions
OVERLAP = 0.15
TIMES = {
    "hold": (0, (HOLD_ON, HOLD_OFF)),
    "recharge": (1, (HOLD_ON + EDGE + OVERLAP, HOLD_OFF + EDGE + DEAD)),
    "dummy": (0, (HOLD_OFF,)),
    "dummy_recharge": (1, (HOLD_OFF + EDGE + OVERLAP,)),
    "clamp": (0, (CLAMP_ON,)),
    "clamp_recharge": (1, (CLAMP_ON + EDGE + OVERLAP,)),
}
INTEGRATING = {"hold": 1, "recharge": 0, "dummy": 0, "dummy_recharge": 1, "clamp": 0, "clamp_recharge": 1}


def code_lines(codes, trim_bits, offset_bits):
    def level(bit):
        return "{vdd}" if bit else "0"

    lines = [f"vtrim{bit} trim{bit} 0 dc {level(codes.trim >> bit & 1)}" for bit in range(trim_bits)]
    lines += [f"voffset{bit} offset{bit} 0 dc {level(codes.offset_magnitude >> bit & 1)}" for bit in range(offset_bits)]
    return lines + [f"voffset{offset_bits} offset{offset_bits} 0 dc {level(codes.offset_sign)}"]


def tran_bench(title, cell, codes, amplitude, load, size_table, vectors, series=True):
    ports = " ".join(schematic.integrator_ports(size_table)).replace(" vss", " 0")
    window = pwl([(0, 0), (INTEGRATE[0], 0), (INTEGRATE[0] + EDGE, 1), (INTEGRATE[1], 1), (INTEGRATE[1] + EDGE, 0)])
    nodesets = [".nodeset v(xb.og)=0.75 v(xb.pg)=0.8 v(xb.ra)=1.2 v(xb.rb)=1.2 v(vgm)=1.2",
                f".nodeset v(out_p)={benches.NODESET_V} v(out_n)={benches.NODESET_V}"]
    if series:
        nodesets.append(f".nodeset v(xi.core_p)={benches.NODESET_V} v(xi.core_n)={benches.NODESET_V}")
    lines = [
        f"* {title}",
        "xb vdd 0 vgm vtrip ioffset imult bias",
        f"xi {ports}{' ' + ' '.join(CLOCKS) if series else ''} {cell}",
        "vdd vdd 0 {vdd}",
        "vmult imult 0 {vdd/2}",
        *code_lines(codes, size_table.trim_bits, size_table.offset_bits),
        f"vreset reset 0 {edges(1, [RESET_OFF])}",
        *([f"v{name} {name} 0 {edges(level, times)}" for name, (level, times) in TIMES.items()] if series else []),
        f"vwindow window 0 {window}",
        f"bp in_p 0 v = v(vtrip) + {amplitude / 2:.6g} * v(window)",
        f"bn in_n 0 v = v(vtrip) - {amplitude / 2:.6g} * v(window)",
        f"cloadp out_p 0 {max(load, 1e-18):g}",
        f"cloadn out_n 0 {max(load, 1e-18):g}",
        *nodesets,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(vectors)}",
        f"tran {STEP}n {FRAME}n 0 {STEP}n",
        "rusage time",
        f"wrdata vectors.txt {' '.join(vectors)}",
        "let mim_ff = @c.xi.xcp.c1[capacitance] * 1e15",
        "print mim_ff",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def with_keep(netlist, voltages):
    """The netlist with a DC source across each hold bootstrap's capacitor through 1e9 H, which sets the voltage
    that the capacitor had at the end of integrate for op and leaves the capacitor floating at 10 kHz and above."""
    lines = []
    for side, volts in voltages.items():
        tag = f"H{side}"
        lines += [f"LKEEP{tag} {tag}_top keep_{tag} 1e9", f"VKEEP{tag} keep_{tag} {tag}_bottom dc {volts:.6g}"]
    return netlist.replace(".ends integrator_series", "\n".join([*lines, ".ends integrator_series"]))


def ac_series_bench(text):
    """integrator_ac at given codes, on integrator_series with the hold switches closed and the clamp open."""
    lines = text.splitlines()
    at = [n for n, line in enumerate(lines) if line.startswith("xi ") and line.endswith(" integrator")]
    ops = [n for n, line in enumerate(lines) if line.startswith("print vgm_v ")]
    if len(at) != 1 or len(ops) != 1 or lines.count(".control") != 1:
        raise StudyError("integrator_ac has not exactly one integrator instance, one control section and one op print")
    control = lines.index(".control")
    instance = lines[at[0]].removesuffix(" integrator") + " " + " ".join(CLOCKS) + " integrator_series"
    sources = [f"v{name} {name} 0 dc {'{vdd}' if level else 0}" for name, level in INTEGRATING.items()]
    nodeset = f".nodeset v(xi.core_p)={benches.NODESET_V} v(xi.core_n)={benches.NODESET_V}"
    gate = ["let switch_vgs_v = v(xi.hold_p) - max(v(xi.core_p), v(out_p))", "print switch_vgs_v"]
    return "\n".join([*lines[:at[0]], instance, *lines[at[0] + 1:control], *sources, nodeset,
                      *lines[control:ops[0] + 1], *gate, *lines[ops[0] + 1:]]) + "\n"


def read_vectors(path):
    try:
        return read_waveforms(path)
    except StressError as error:
        raise StudyError(str(error)) from None


def value_at(times, values, moment):
    """values at moment, interpolated; StudyError where the run does not reach it."""
    if not times or not times[0] <= moment <= times[-1]:
        span = f"{times[0] * 1e9:g} ns to {times[-1] * 1e9:g} ns" if times else "nothing"
        raise StudyError(f"the run has no value at {moment * 1e9:g} ns (it spans {span})")
    high = bisect.bisect_left(times, moment)
    if times[high] == moment:
        return values[high]
    low = high - 1
    return values[low] + (values[high] - values[low]) * (moment - times[low]) / (times[high] - times[low])


@dataclass(frozen=True)
class Hold:
    held: float
    settled: float
    late: float
    end: float

    @property
    def pedestal(self):
        return self.settled - self.held

    @property
    def droop_percent(self):
        return abs(self.end - self.held) / abs(self.held) * 100

    @property
    def late_droop_percent(self):
        return abs(self.end - self.late) / abs(self.held) * 100

    def within(self, limit=LIMIT_PERCENT):
        return self.droop_percent <= limit


def hold_figures(times, difference, edge, settle=(EDGE + SETTLE) * 1e-9, late=LATE * 1e-9, span=SPAN * 1e-9, least=1e-3):
    """The differential output at the hold edge, settle and late after it and span after it (times in s); a held
    value under least (V) decides nothing and fails."""
    held = value_at(times, difference, edge)
    if abs(held) < least:
        raise StudyError(f"the held value is {held * 1e3:.3f} mV at the hold edge, too small to judge a droop against")
    return Hold(held, value_at(times, difference, edge + settle), value_at(times, difference, edge + late),
                value_at(times, difference, edge + span))


def integral(times, values, stop):
    """Trapezoidal integral of values from the first time to stop."""
    if not times or times[-1] < stop:
        raise StudyError(f"the run ends before {stop * 1e9:g} ns")
    total = 0.0
    for n in range(1, len(times)):
        if times[n - 1] >= stop:
            break
        right = min(times[n], stop)
        high = values[n] if right == times[n] else value_at(times, values, right)
        total += (values[n - 1] + high) / 2 * (right - times[n - 1])
    return total


def ideal_held(drive_integral, ugf_hz):
    """The ideal integrator's output for an input of that integral: X1 inverts, and gm1 / C = 2 pi UGF."""
    return -2 * math.pi * ugf_hz * drive_integral


def net_vector(net, ports):
    if net in ("vss", "0"):
        return None
    return f"v({net})" if net in ports else f"v(xi.{net})"


def vth_vector(device):
    return f"@m.xi.x{device.name.lower()}.m{NFET if device.kind == 'nfet' else PFET}[vth]"


@dataclass(frozen=True)
class Stress:
    device: str
    on_gate: float
    on_gate_ns: float
    over_ps: float
    any_gate: float
    any_channel: float
    forward: float


def stress(vectors, devices, ports, vdd, margin=OVER_V):
    """For each device: the largest gate-source or gate-drain voltage while its channel is on (gate beyond the
    channel end nearer its source by more than the model's vth at that time), when it occurs and how long the device
    spends on with more than vdd + margin, the largest at any time, the largest drain-source voltage and the largest
    forward bias of its junctions."""
    times = vectors["time"]
    zero = [0.0] * len(times)

    def trace(net):
        name = net_vector(net, ports)
        return zero if name is None else vectors[name]

    found = []
    for device in devices:
        drain, gate, source, body = map(trace, (device.drain, device.gate, device.source, device.body))
        vth = vectors[vth_vector(device)]
        on_gate = at = over = any_gate = any_channel = forward = 0.0
        for n in range(len(times)):
            ends = (drain[n], source[n])
            if device.kind == "nfet":
                on = gate[n] - min(ends) > vth[n]
                forward = max(forward, body[n] - min(ends))
            else:
                on = max(ends) - gate[n] > abs(vth[n])
                forward = max(forward, max(ends) - body[n])
            swing = max(abs(gate[n] - ends[0]), abs(gate[n] - ends[1]))
            any_gate = max(any_gate, swing)
            any_channel = max(any_channel, abs(ends[0] - ends[1]))
            if on and swing > on_gate:
                on_gate, at = swing, times[n]
            if on and swing > vdd + margin and n:
                over += times[n] - times[n - 1]
        found.append(Stress(device.name, on_gate, at * 1e9, over * 1e12, any_gate, any_channel, forward))
    return found


def opening_ps(vectors, side="p"):
    """Time from the hold edge until the first finger of that side's switch has no channel left."""
    times, gate = vectors["time"], vectors[f"v(xi.hold_{side})"]
    core, out = vectors[f"v(xi.core_{side})"], vectors[f"v(out_{side})"]
    vth = vectors[f"@m.xi.xms{side}1.m{NFET}[vth]"]
    edge = HOLD_OFF * 1e-9
    for n, moment in enumerate(times):
        if moment >= edge and gate[n] - min(core[n], out[n]) <= vth[n]:
            return (moment - edge) * 1e12
    raise StudyError(f"the {side} switch does not open after the hold edge")


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def bench_deck(folder, name, text, corner, cell):
    return decks.bench(write(Path(folder) / "benches" / f"{name}.sp", text), corner, [*CELLS, cell])


def series_vectors(devices, ports):
    nets = {"out_p", "out_n", "core_p", "core_n", "in_p", "in_n", "vgm"}
    for device in devices:
        nets.update((device.drain, device.gate, device.source, device.body))
    return sorted(filter(None, (net_vector(net, ports) for net in nets))) + [vth_vector(device) for device in devices]


CELL_VECTORS = ("v(out_p)", "v(out_n)", "v(in_p)", "v(in_n)", "v(vgm)")
PRINTED = (*calibration.CODES, "ugf_mhz", "gout_us", "dc_gain_db")
TOTAL = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.M)


def analysis_seconds(log, where):
    found = TOTAL.findall(log)
    if len(found) != 1 or not runner.NUMBER.fullmatch(found[0]):
        raise StudyError(f"{where}: the log has no single total of analysis time")
    return float(found[0])


def run_all(runs, folder):
    """{name: Result} and the wall-clock seconds of the batch, or RunError naming every run that failed."""
    started = time.perf_counter()
    results = runner.require(runner.run(runs, Path(folder) / "runs", workers=len(os.sched_getaffinity(0))))
    return {result.name: result for result in results}, time.perf_counter() - started


@dataclass(frozen=True)
class Frame:
    hold: Hold
    drive_integral: float
    common_step: float
    vgm_excursion: float
    mim_ff: float
    seconds: float
    core_held: float = 0.0
    opening: float = 0.0
    stresses: tuple = ()
    bootstrap_v: tuple = ()


def read_frame(result, corner, devices=(), ports=()):
    vectors = read_vectors(result.folder / "vectors.txt")
    log = result.log.read_text()
    times = vectors["time"]
    difference = [p - n for p, n in zip(vectors["v(out_p)"], vectors["v(out_n)"])]
    common = [(p + n) / 2 for p, n in zip(vectors["v(out_p)"], vectors["v(out_n)"])]
    drive = [p - n for p, n in zip(vectors["v(in_p)"], vectors["v(in_n)"])]
    edge = HOLD_OFF * 1e-9
    settle = edge + (EDGE + SETTLE) * 1e-9
    step = value_at(times, common, settle) - value_at(times, common, edge)
    try:
        mim_ff = runner.read_log(log, ("mim_ff",))["mim_ff"]
    except runner.RunError as error:
        raise StudyError(f"{result.name}: {error}") from None
    frame = Frame(hold_figures(times, difference, edge), integral(times, drive, edge), step,
                  max(vectors["v(vgm)"]) - min(vectors["v(vgm)"]), mim_ff, analysis_seconds(log, result.name))
    if not devices:
        return frame
    core = [p - n for p, n in zip(vectors["v(xi.core_p)"], vectors["v(xi.core_n)"])]
    before = edge - DEAD * 1e-9
    plates = tuple(value_at(times, vectors[f"v(xi.H{side}_top)"], before) -
                   value_at(times, vectors[f"v(xi.H{side}_bottom)"], before) for side in "PN")
    return replace(frame, core_held=value_at(times, core, edge + SPAN * 1e-9), opening=opening_ps(vectors),
                   stresses=tuple(stress(vectors, devices, ports, corner.vdd)), bootstrap_v=plates)


FORMS = {"dummies": "half-size dummies bootstrapped from the transconductor side", "no_dummies": "no dummies"}


def label(load):
    return f"{load * 1e15:g}fF"


def amplitude_v(ugf_hz):
    return TARGET_V / (2 * math.pi * ugf_hz * (INTEGRATE[1] - INTEGRATE[0]) * 1e-9)


@dataclass
class Results:
    ugf: dict
    switch_vgs: dict
    amplitude: dict
    frames: dict
    seconds: dict
    runs: int


def study(folder=FOLDER, size=Sizes()):
    """The cell alone in the integrate state, the frame on the cell and on each form at both loads, then each form in
    the integrate state at the bootstrap voltages of its frame."""
    folder = Path(folder)
    size_table = sizes.integrator()
    ports = set(schematic.integrator_ports(size_table)) | set(CLOCKS)
    corners = {name: decks.corner(name) for name in CODES}
    cells = {}
    for form in FORMS:
        text, devices = series_integrator(schematic.integrator(hold=False), replace(size, dummies=form == "dummies"))
        cells[form] = (write(folder / "cells" / f"integrator_series_{form}.spice", text), text, devices)
    seconds, count = {}, 0

    # the cell without the form
    runs = [runner.Run(f"{name}_ac_cell", bench_deck(folder, f"{name}_ac_cell", benches.text("integrator_ac", codes=CODES[name]),
                                                     corner, CELL), PRINTED) for name, corner in corners.items()]
    results, seconds["integrator_ac on the cell"] = run_all(runs, folder)
    count += len(runs)
    ugf = {(name, "cell"): read_sample(results[f"{name}_ac_cell"].log.read_text(), f"{name}_ac_cell").ugf_mhz
           for name in corners}
    amplitude = {name: amplitude_v(ugf[name, "cell"][0] * 1e6) for name in corners}

    # the frame
    runs, reads = [], {}
    for name, corner in corners.items():
        offset = replace(CODES[name], offset_sign=1, offset_magnitude=MID_SCALE)
        cases = [("cell", load, CODES[name]) for load in LOADS]
        cases += [(form, load, CODES[name]) for form in FORMS for load in LOADS]
        cases.append(("offset", 0.0, offset))
        for form, load, codes in cases:
            run = f"{name}_tran_{form}_{label(load)}"
            if form == "cell":
                text = tran_bench("hold_series frame, the integrator cell without the form", "integrator", codes,
                                  amplitude[name], load, size_table, CELL_VECTORS, series=False)
                runs.append(runner.Run(run, bench_deck(folder, run, text, corner, CELL), ("mim_ff",), ("vectors.txt",)))
                reads[run] = (corner, ())
                continue
            path, _, devices = cells["no_dummies" if form == "offset" else form]
            text = tran_bench(f"hold_series frame, {FORMS.get(form, 'no dummies, offset code at mid-scale')}",
                              "integrator_series", codes, amplitude[name], load, size_table, series_vectors(devices, ports))
            runs.append(runner.Run(run, bench_deck(folder, run, text, corner, path), ("mim_ff",), ("vectors.txt",)))
            reads[run] = (corner, devices)
    results, seconds["frames"] = run_all(runs, folder)
    count += len(runs)
    frames = {run: read_frame(results[run], corner, devices, ports) for run, (corner, devices) in reads.items()}

    # the form in the integrate state
    runs = []
    for name, corner in corners.items():
        for form, (_, text, _) in cells.items():
            run = f"{name}_ac_{form}"
            plates = dict(zip("PN", frames[f"{name}_tran_{form}_{label(0.0)}"].bootstrap_v))
            path = write(folder / "cells" / f"{run}.spice", with_keep(text, plates))
            deck = bench_deck(folder, run, ac_series_bench(benches.text("integrator_ac", codes=CODES[name])), corner, path)
            runs.append(runner.Run(run, deck, (*PRINTED, "switch_vgs_v")))
    results, seconds["integrator_ac on the forms"] = run_all(runs, folder)
    count += len(runs)
    switch_vgs = {}
    for run in runs:
        name, form = run.name.split("_ac_")
        log = results[run.name].log.read_text()
        ugf[name, form] = read_sample(log, run.name).ugf_mhz
        switch_vgs[name, form] = runner.read_log(log, ("switch_vgs_v",))["switch_vgs_v"]
    return Results(ugf, switch_vgs, amplitude, frames, seconds, count)


def table(heads, rows):
    """Columns as wide as their widest entry, the first two flush left."""
    widths = [max(len(str(row[n])) for row in [heads, *rows]) for n in range(len(heads))]
    return ["  ".join(f"{str(word):{'<' if n < 2 else '>'}{width}}" for n, (word, width) in enumerate(zip(row, widths))).rstrip()
            for row in [heads, *rows]]


def ugf_table(found):
    heads = ["corner", "netlist", "ugf 0 fF (MHz)", "ugf 50 fF (MHz)", "change 0 fF (%)", "change 50 fF (%)",
             "switch vgs in op (V)"]
    rows = []
    for name in CODES:
        base = found.ugf[name, "cell"]
        for form in ("cell", *FORMS):
            values = found.ugf[name, form]
            changes = [f"{100 * (value / reference - 1):+.1f}" for value, reference in zip(values, base)]
            vgs = f"{found.switch_vgs[name, form]:.3f}" if form in FORMS else "-"
            rows.append([name, form, f"{values[0]:.1f}", f"{values[1]:.1f}", *changes, vgs])
    return table(heads, rows)


def hold_table(found):
    heads = ["corner", "netlist", "load", "input (mV)", "held (mV)", "20 ns on (mV)", "ideal (mV)", "held/ideal",
             "pedestal (mV)", "pedestal (%)", "droop (%)", "droop from 1 ns (%)", "within 2 %", "common step (mV)",
             "vgm excursion (mV)", "opens (ps)", "MIM (fF)"]
    rows = []
    for name in CODES:
        for form in ("cell", *FORMS):
            for number, load in enumerate(LOADS):
                frame = found.frames[f"{name}_tran_{form}_{label(load)}"]
                hold = frame.hold
                ideal = ideal_held(frame.drive_integral, found.ugf[name, form][number] * 1e6)
                row = [name, form, label(load), f"{found.amplitude[name] * 1e3:.2f}", f"{hold.held * 1e3:.2f}"]
                if form == "cell":
                    rows.append([*row, "-", f"{ideal * 1e3:.2f}", f"{hold.held / ideal:.3f}", *["-"] * 6,
                                 f"{frame.vgm_excursion * 1e3:.2f}", "-", f"{frame.mim_ff:.1f}"])
                    continue
                rows.append([*row, f"{hold.end * 1e3:.2f}", f"{ideal * 1e3:.2f}", f"{hold.held / ideal:.3f}",
                             f"{hold.pedestal * 1e3:+.3f}", f"{100 * hold.pedestal / abs(hold.held):+.3f}",
                             f"{hold.droop_percent:.3f}", f"{hold.late_droop_percent:.4f}", "yes" if hold.within() else "no",
                             f"{frame.common_step * 1e3:+.2f}", f"{frame.vgm_excursion * 1e3:.2f}", f"{frame.opening:.0f}",
                             f"{frame.mim_ff:.1f}"])
    return table(heads, rows)


def stress_table(found):
    heads = ["corner", "netlist", "vdd (V)", "gate while on (V)", "at (ns)", "above vdd (ps)", "gate at any time (V)",
             "drain-source (V)", "forward bias (V)", "bootstrap capacitors p, n (V)"]
    rows = []
    for name in CODES:
        for form in FORMS:
            frame = found.frames[f"{name}_tran_{form}_{label(0.0)}"]

            def worst(attribute, digits=3):
                item = max(frame.stresses, key=lambda entry: getattr(entry, attribute))
                return f"{getattr(item, attribute):.{digits}f} {item.device}"

            peak = max(frame.stresses, key=lambda entry: entry.on_gate)
            rows.append([name, form, f"{decks.corner(name).vdd:g}", worst("on_gate"), f"{peak.on_gate_ns:.3f}",
                         worst("over_ps", 0), worst("any_gate"), worst("any_channel"), worst("forward"),
                         ", ".join(f"{volts:.3f}" for volts in frame.bootstrap_v)])
    return table(heads, rows)


def offset_table(found):
    heads = ["corner", "netlist", "held (mV)", "20 ns on (mV)", "change (mV)", "core_p - core_n 20 ns on (mV)"]
    rows = []
    for name in CODES:
        frame = found.frames[f"{name}_tran_offset_{label(0.0)}"]
        hold = frame.hold
        rows.append([name, "no_dummies", f"{hold.held * 1e3:.2f}", f"{hold.end * 1e3:.2f}",
                     f"{(hold.end - hold.held) * 1e3:+.3f}", f"{frame.core_held * 1e3:+.3f}"])
    return table(heads, rows)


def conclusion(found):
    lines = []
    for form, words in FORMS.items():
        frames = {(name, load): found.frames[f"{name}_tran_{form}_{label(load)}"] for name in CODES for load in LOADS}
        (name, load), worst = max(frames.items(), key=lambda item: item[1].hold.droop_percent)
        steps = [frame.common_step * 1e3 for frame in frames.values()]
        late = max(frame.hold.late_droop_percent for frame in frames.values())
        change = min(100 * (found.ugf[corner, form][n] / found.ugf[corner, "cell"][n] - 1) for corner in CODES for n in range(2))
        lines.append(f"With {words}, the largest droop from the hold edge is {worst.hold.droop_percent:.2f} % ({name}, "
                     f"{label(load)}), of which the pedestal is {100 * abs(worst.hold.pedestal / worst.hold.held):.2f} %; "
                     f"from 1 ns after the edge it is at most {late:.4f} %. The common mode steps by {min(steps):+.1f} mV "
                     f"to {max(steps):+.1f} mV at the edge, and the UGF falls by at most {-change:.1f} %.")
    peaks = [(entry, name, form) for name in CODES for form in FORMS
             for entry in found.frames[f"{name}_tran_{form}_{label(0.0)}"].stresses]
    over = [(entry, name, form) for entry, name, form in peaks if entry.on_gate > decks.corner(name).vdd + OVER_V]
    if not over:
        lines.append(f"No added device is on with more than vdd + {OVER_V * 1e3:g} mV from gate to source or drain.")
        return lines
    entry, name, form = max(over, key=lambda item: item[0].on_gate - decks.corner(item[1]).vdd)
    turn_on = {"hold": HOLD_ON, "dummy": HOLD_OFF, "clamp": CLAMP_ON}
    delays = [item[0].on_gate_ns - max((moment for moment in turn_on.values() if moment <= item[0].on_gate_ns), default=0.0)
              for item in over]
    lines.append(f"{len({item[0].device for item in over})} added devices are on with more than vdd + {OVER_V * 1e3:g} mV "
                 f"from gate to source or drain, for at most {max(item[0].over_ps for item in over):.0f} ps in a frame, each "
                 f"peaking within {max(delays) * 1e3:.0f} ps of a bootstrap's turn-on edge "
                 f"({', '.join(f'{drive} at {moment:g} ns' for drive, moment in turn_on.items())}); the largest is "
                 f"{entry.on_gate:.3f} V on {entry.device} at {name} ({form}), {entry.on_gate - decks.corner(name).vdd:.3f} V "
                 f"above vdd.")
    return lines


def size_lines(size):
    return [
        f"hold switch K1: {size.switch_fingers} nfet fingers of {size.switch_width:g}/0.15 um a side, between the "
        "transconductor output (core_p, core_n) and the MIM side (out_p, out_n)",
        f"dummies: 1 nfet finger of {size.switch_width:g}/0.15 um a side on out_p and out_n, source and drain shorted",
        f"clamp: {size.clamp_fingers} nfet fingers of {size.clamp_width:g}/0.15 um from core_p to core_n",
        f"bootstraps: one for each switch, each dummy and the clamp, each with a MIM capacitor of {size.bootstrap_side:g} um "
        "square; their devices are listed in the script",
        "reset K2: unchanged on out_p and out_n; K1 is closed from 0.3 ns, so reset clears both sides through it",
        "junction areas: the added devices have ad = as = 0.29 um times W and the matching perimeters; the cell's own "
        "devices have none, as in cells/integrator.spice",
    ]


def main(folder=FOLDER):
    size = Sizes()
    started = time.perf_counter()
    try:
        found = study(folder, size)
    except (StudyError, runner.RunError, decks.DeckError) as error:
        sys.exit(f"hold_series: {error}")
    wall = time.perf_counter() - started
    trans = [frame.seconds for frame in found.frames.values()]
    codes = ", ".join(f"{name} trim code {codes.trim}" for name, codes in CODES.items())

    print(f"# python3 studies/hold_series.py  (schematic integrator with the series hold switch and the bias cell; {codes}, "
          f"offset code 0, set by DC sources; {FRAME:g} ns frame with reset to {RESET_OFF:g} ns, integrate "
          f"{INTEGRATE[0]:g} ns to {INTEGRATE[1]:g} ns and hold after; {EDGE * 1e3:g} ps clock edges; one ngspice thread a run)")
    print("\n".join(size_lines(size)))
    print()
    print("UGF in the integrate state: integrator_ac at the codes above on the cell, and on the form with the hold "
          "switches closed, the clamp open and each hold bootstrap at its voltage at the end of integrate")
    print("\n".join(ugf_table(found)))
    print()
    print("Hold: differential output at the hold edge (15 ns) and 20 ns on; ideal is -2 pi UGF times the integral of the "
          "input to the edge, with the UGF of the same netlist and load; pedestal from the edge to 0.25 ns after it; "
          "droop is the magnitude of the change over the held value; opens is the time from the edge until the p switch "
          "has no channel")
    print("\n".join(hold_table(found)))
    print()
    print("Device voltages of the added devices in the 0 fF frames, worst device of each column: the channel counts as "
          "on while the gate is beyond the channel end nearer the source by more than the model's vth at that time; "
          f"above vdd is the time a device spends on with more than vdd + {OVER_V * 1e3:g} mV, summed over the frame")
    print("\n".join(stress_table(found)))
    print()
    print(f"Offset code at mid-scale (sign 1, magnitude {MID_SCALE}), no dummies, 0 fF: the trim current enters on the "
          "transconductor side, where the clamp carries it during hold")
    print("\n".join(offset_table(found)))
    print()
    print("\n".join(conclusion(found)))
    print()
    print(f"{found.runs} ngspice runs in {wall:.0f} s wall clock on {len(os.sched_getaffinity(0))} cores; "
          + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in found.seconds.items())
          + f"; analysis time of a frame {min(trans):.0f} s to {max(trans):.0f} s (median {statistics.median(trans):.0f} s)")


if __name__ == "__main__":
    main(*sys.argv[1:])
