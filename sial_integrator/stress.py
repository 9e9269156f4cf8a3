"""Device stress of the switch cells and the clock generator against the rating rule of the plan: no more than the
top of the supply range between gate and source, gate and drain or drain and source while a channel is on, or between
gate and body while it is off, except an edge overshoot of at most OVERSHOOT_V lasting at most OVERSHOOT_S, and the
largest forward bias of any junction. The bench's measurement lines and a Python reading of waveforms apply the same
rule."""

import re
from dataclasses import dataclass

import numpy

from .runner import NUMBER
from .sizes import MODELS

CELLS = ("boot_switch", "clocks")
OVERSHOOT_V = 0.1
OVERSHOOT_S = 100e-12
GRID_S = 1e-12
CAPACITORS = ("sky130_fd_pr__cap_mim_m3_1",)
GROUND = ("0", "gnd")
SENTINEL = 1e9


class StressError(ValueError):
    pass


@dataclass(frozen=True)
class Fet:
    """A transistor with its terminals as nets of the bench's top level (ground as 0)."""
    path: str
    kind: str
    model: str
    drain: str
    gate: str
    source: str
    body: str

    @property
    def vth(self):
        return f"@m.{self.path}.m{self.model}[vth]"


@dataclass(frozen=True)
class Worst:
    volts: float
    device: str


@dataclass(frozen=True)
class Figures:
    oxide: Worst
    channel: Worst
    forward: Worst
    peak: Worst

    @property
    def stress(self):
        return max(self.oxide, self.channel, key=lambda worst: worst.volts)


def subcircuits(texts):
    """{name: (ports, body lines)} of every .subckt in the netlist texts, continuation lines joined."""
    found = {}
    for text in texts:
        lines = []
        for line in text.splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                if len(words) < 2:
                    raise StressError(f"a .subckt line without a name: {line}")
                current = words[1].lower()
                found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
            elif head == ".ends":
                current = None
            elif current is not None:
                found[current][1].append(words)
    return found


def _instance(words):
    """(nets, model) of an instance line: the nets run up to the first parameter, and the model is the last word
    before it."""
    plain = [word.lower() for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise StressError(f"{' '.join(words)} is not an instance line")
    return plain[:-1], plain[-1]


def fets(texts, top, cells=CELLS):
    """Every transistor inside instances of cells, reached from the bench's top-level instance lines, with its
    terminals named as the bench's nets. An element of those cells that is neither a transistor, a MIM capacitor nor an
    instance of a known subcircuit is an error, so that nothing is left out unseen."""
    library = subcircuits(texts)
    wanted = {cell.lower() for cell in cells}
    missing = wanted - set(library)
    if missing:
        raise StressError(f"no netlist of {', '.join(sorted(missing))}")
    found = []

    def walk(path, cell, mapping, inside):
        ports, body = library[cell]
        for words in body:
            name = words[0].lower()
            if not name.startswith("x"):
                if inside:
                    raise StressError(f"{cell}: {words[0]} is not a transistor, MIM or subcircuit instance")
                continue
            nets, model = _instance(words)
            local = ["0" if net in GROUND else mapping.get(net, f"{path}.{net}") for net in nets]
            where = f"{path}.{name}" if path else name
            if model in library:
                sub_ports = library[model][0]
                if len(sub_ports) != len(local):
                    raise StressError(f"{where}: {len(local)} nets for the {len(sub_ports)} ports of {model}")
                walk(where, model, dict(zip(sub_ports, local)), inside or model in wanted)
            elif model in (MODELS["nfet"], MODELS["pfet"]):
                if len(local) != 4:
                    raise StressError(f"{where}: a transistor needs four nets, not {len(local)}")
                if inside:
                    kind = "nfet" if model == MODELS["nfet"] else "pfet"
                    found.append(Fet(where, kind, model, *local))
            elif model in CAPACITORS:
                continue
            elif inside:
                raise StressError(f"{where}: {model} is not a transistor, MIM or known subcircuit")

    for line in top:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            raise StressError(f"{line!r} is not a top-level instance line")
        nets, model = _instance(words)
        if model not in library:
            raise StressError(f"{words[0]}: no netlist of {model}")
        ports = library[model][0]
        if len(ports) != len(nets):
            raise StressError(f"{words[0]}: {len(nets)} nets for the {len(ports)} ports of {model}")
        nets = ["0" if net in GROUND else net for net in nets]
        walk(words[0].lower(), model, dict(zip(ports, nets)), model in wanted)
    if not found:
        raise StressError("no transistor of " + ", ".join(cells) + " is reached from the bench")
    return found


def vector(net):
    return "0" if net == "0" else f"v({net})"


def saved(devices):
    """The save lines that keep every model vth that the measurement reads, beside every node voltage."""
    names = [device.vth for device in devices]
    return ["save all"] + [f"save {' '.join(names[n:n + 8])}" for n in range(0, len(names), 8)]


def _windows(count):
    """Slices of a running minimum over count samples, doubled from 1 to 64 and then joined to 101 samples, the
    allowance of OVERSHOOT_S on GRID_S."""
    span = round(OVERSHOOT_S / GRID_S) + 1
    length, width, steps = count, 1, []
    while width * 2 < span:
        steps.append(f"let w = lower(w[0, {length - width - 1}], w[{width}, {length - 1}])")
        length -= width
        width *= 2
    shift = span - width
    steps.append(f"let w = lower(w[0, {length - shift - 1}], w[{shift}, {length - 1}])")
    return steps


def lines(devices, start_s, stop_s):
    """ngspice control lines that read the current transient plot and print oxide_v, channel_v, stress_v, forward_v
    and stress_peak_v with the device that sets each, and stress_devices, the number of transistors measured."""
    if stop_s <= start_s:
        raise StressError("the measurement window is empty")
    count = round((stop_s - start_s) / GRID_S) + 1
    if count <= round(OVERSHOOT_S / GRID_S) + 1:
        raise StressError("the measurement window is shorter than the edge allowance")
    nets = sorted({net for device in devices for net in (device.drain, device.gate, device.source, device.body)} - {"0"})
    name = {net: f"n{index}" for index, net in enumerate(nets, 1)}
    name["0"] = "0"
    out = [
        f"* device stress of {len(devices)} transistors on a 1 ps grid from {start_s * 1e9:g} ns to {stop_s * 1e9:g} ns;",
        f"* a waveform that cannot be read leaves its device at {SENTINEL:g} V",
        "set stressrun = $curplot",
        "setplot new",
        f"let grid = {start_s:.6g} + {GRID_S:g} * vector({count})",
        "settype time grid",
        "setscale grid",
        "define lower(a, b) (a + b - abs(a - b)) / 2",
        "define upper(a, b) (a + b + abs(a - b)) / 2",
    ]
    out += [f"let {name[net]} = interpolate({{$stressrun}}.{vector(net)})" for net in nets]
    out.append("* oxide while on or gate to body while off, drain to source while on, and forward bias")
    for index, device in enumerate(devices, 1):
        d, g, s, b = (name[net] for net in (device.drain, device.gate, device.source, device.body))
        vth = f"interpolate({{$stressrun}}.{device.vth})"
        if device.kind == "nfet":
            on = f"((({g}) - lower({d}, {s})) gt {vth})"
            forward = f"({b}) - lower({d}, {s})"
        else:
            on = f"((upper({d}, {s}) - ({g})) gt abs({vth}))"
            forward = f"upper(upper({d}, {s}) - ({b}), 0 - ({b}))"
        out += [f"* {device.path}",
                f"let ox{index} = {SENTINEL:g}",
                f"let ox{index} = {on} * upper(abs(({g}) - ({d})), abs(({g}) - ({s}))) + (1 - {on}) * abs(({g}) - ({b}))",
                f"let ch{index} = {SENTINEL:g}",
                f"let ch{index} = {on} * abs(({d}) - ({s}))",
                f"let fw{index} = {SENTINEL:g}",
                f"let fw{index} = {forward}"]
    paths = " ".join(device.path for device in devices)
    out += [f"set stressdevices = ( {paths} )", f"let stress_devices = {len(devices)}", "let peakall = -1", "let peakk = 0"]
    for kind, figure in (("ox", "oxide"), ("ch", "channel")):
        out += [f"let {figure} = -1",
                f"let {figure}k = 0",
                "let k = 0",
                f"while k lt {len(devices)}",
                "  let k = k + 1",
                "  set k = \"$&k\"",
                f"  let x = {SENTINEL:g}",
                f"  let x = {kind}$k",
                "  let peak = vecmax(x)",
                f"  let w = {SENTINEL:g}",
                "  let w = x",
                *("  " + step for step in _windows(count)),
                f"  let figure = upper(peak - {OVERSHOOT_V:g}, vecmax(w))",
                f"  if figure gt {figure}",
                f"    let {figure} = figure",
                f"    let {figure}k = k",
                "  end",
                "  if peak gt peakall",
                "    let peakall = peak",
                "    let peakk = k",
                "  end",
                "end"]
    out += ["let forward = -1",
            "let forwardk = 0",
            "let k = 0",
            f"while k lt {len(devices)}",
            "  let k = k + 1",
            "  set k = \"$&k\"",
            f"  let x = {SENTINEL:g}",
            "  let x = fw$k",
            "  let peak = vecmax(x)",
            "  if peak gt forward",
            "    let forward = peak",
            "    let forwardk = k",
            "  end",
            "end"]
    for figure in ("oxide", "channel", "forward", "peak"):
        out += [f"set {figure}k = \"$&{figure}k\"", f"echo {figure} set by $stressdevices[${figure}k]"]
    out += ["let oxide_v = oxide",
            "let channel_v = channel",
            "let stress_v = upper(oxide, channel)",
            "let forward_v = forward",
            "let stress_peak_v = peakall",
            "print stress_devices oxide_v channel_v stress_v forward_v stress_peak_v",
            "setplot $stressrun"]
    return out


DEVICE_LIST = re.compile(r"^\s*set stressdevices = \(\s*(.*?)\s*\)\s*$", re.M)


def listed(text):
    """The device paths that a bench's measurement lines cover; a bench without exactly one list is an error."""
    found = DEVICE_LIST.findall(text)
    if len(found) != 1:
        raise StressError(f"the bench has {len(found)} stress device lists, not one")
    return found[0].split()


def check(text, devices):
    """Every transistor of devices is in the bench's list, and nothing else is."""
    paths = listed(text)
    expected = [device.path for device in devices]
    if missing := sorted(set(expected) - set(paths)):
        raise StressError(f"the bench measures no stress on {', '.join(missing)}")
    if extra := sorted(set(paths) - set(expected)):
        raise StressError(f"the bench measures {', '.join(extra)}, which the netlists do not have")
    if len(paths) != len(set(paths)):
        raise StressError("the bench lists a device twice")
    return paths


def _window_min(values, samples):
    """min of values over every run of samples consecutive points."""
    if len(values) < samples:
        raise StressError("the waveform is shorter than the edge allowance")
    view = numpy.lib.stride_tricks.sliding_window_view(values, samples)
    return view.min(axis=1)


def _allowed(series, samples):
    """The largest value less the overshoot allowance, or the largest held through the allowance's time."""
    return float(max(series.max() - OVERSHOOT_V, _window_min(series, samples).max()))


def evaluate(vectors, devices, start_s, stop_s):
    """The same rule as the bench's lines, on waveforms read from a run: {name: values} with time, v(net) of every net
    and the model vth of every device."""
    times = _trace(vectors, "time")
    if not numpy.all(numpy.diff(times) >= 0):
        raise StressError("time falls somewhere in the run")
    if times[0] > start_s or times[-1] < stop_s:
        raise StressError("the run does not cover the measurement window")
    count = round((stop_s - start_s) / GRID_S) + 1
    grid = start_s + GRID_S * numpy.arange(count)
    samples = round(OVERSHOOT_S / GRID_S) + 1

    def at(net):
        if net == "0":
            return numpy.zeros(count)
        return numpy.interp(grid, times, _trace(vectors, vector(net)))

    def raw(net):
        return numpy.zeros(len(times)) if net == "0" else _trace(vectors, vector(net))

    oxide = channel = forward = peak = Worst(-1.0, "")
    inside = (times >= start_s) & (times <= stop_s)
    for device in devices:
        figures = []
        for values, read in ((grid, at), (times, raw)):
            d, g, s, b = map(read, (device.drain, device.gate, device.source, device.body))
            vth = numpy.interp(values, times, _trace(vectors, device.vth)) if read is at else _trace(vectors, device.vth)
            if device.kind == "nfet":
                on = g - numpy.minimum(d, s) > vth
                junction = b - numpy.minimum(d, s)
            else:
                on = numpy.maximum(d, s) - g > numpy.abs(vth)
                junction = numpy.maximum(numpy.maximum(d, s) - b, -b)
            ox = numpy.where(on, numpy.maximum(numpy.abs(g - d), numpy.abs(g - s)), numpy.abs(g - b))
            ch = numpy.where(on, numpy.abs(d - s), 0.0)
            figures.append((ox, ch, junction))
        (ox, ch, junction), (raw_ox, raw_ch, raw_junction) = figures
        figure = _allowed(ox, samples)
        if figure > oxide.volts:
            oxide = Worst(figure, device.path)
        figure = _allowed(ch, samples)
        if figure > channel.volts:
            channel = Worst(figure, device.path)
        top = max(raw_ox[inside].max(), raw_ch[inside].max())
        if top > peak.volts:
            peak = Worst(float(top), device.path)
        if raw_junction[inside].max() > forward.volts:
            forward = Worst(float(raw_junction[inside].max()), device.path)
    return Figures(oxide, channel, forward, peak)


def _trace(vectors, name):
    if name not in vectors:
        raise StressError(f"no waveform {name}")
    values = numpy.asarray(vectors[name], dtype=float)
    if values.ndim != 1 or not len(values) or not numpy.all(numpy.isfinite(values)):
        raise StressError(f"the waveform {name} is empty or not finite")
    return values


def read_waveforms(path):
    """{name: values} of a file that ngspice's wrdata wrote with one scale and a header of vector names; a missing
    file, a short row or a word that is not a number is an error."""
    try:
        rows = open(path).read().splitlines()
    except FileNotFoundError:
        raise StressError(f"no waveforms at {path}") from None
    if len(rows) < 2:
        raise StressError(f"{path} holds no waveforms")
    names = rows[0].split()
    columns = [[] for _ in names]
    for number, row in enumerate(rows[1:], 2):
        words = row.split()
        if len(words) != len(names):
            raise StressError(f"line {number} of {path} has {len(words)} values, not {len(names)}")
        for column, word in zip(columns, words):
            if not NUMBER.fullmatch(word):
                raise StressError(f"line {number} of {path}: {word} is not a number")
            column.append(float(word))
    return dict(zip(names, columns))


def recorded(devices):
    """The vectors that evaluate reads, for a wrdata line."""
    nets = sorted({net for device in devices for net in (device.drain, device.gate, device.source, device.body)} - {"0"})
    return [vector(net) for net in nets] + [device.vth for device in devices]
