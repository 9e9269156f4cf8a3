import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import kit as kits
from . import sizes

GRID = 0.005

# geometry of the kit's Magic mosfet generator, from the device centre, for L under 0.26 um,
# where it alternates the gate contacts between the top and bottom of the fingers
INTERLEAVED_BELOW = 0.26
EFFECTIVE_LENGTH = 0.185
PITCH_OVER_LENGTH = 0.295
COLUMN_HALF = 0.115
PAD_HALF = 0.145
PAD_OFFSET = {"nfet": (0.16, 0.39), "pfet": (0.205, 0.435)}
RING_OFFSET_X = (0.485, 0.655)
RING_OFFSET_Y = {"nfet": (0.70, 0.87), "pfet": (0.745, 0.915)}
WELL_OVER_DIFF = {"nfet": 1.05, "pfet": 1.095}

VIA1 = 0.26
VIA1_END = 0.04
WELL_GAP = 0.5
RAIL = 0.65
GATE_BAR = 0.3
GATE_BAR_SPACE = 0.33
OUT_BAR = 0.5


class LayoutError(ValueError):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 4)


@dataclass
class Tcl:
    lines: list = field(default_factory=list)

    def box(self, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        if x1 == x2 or y1 == y2:
            raise LayoutError(f"empty box {x1} {y1} {x2} {y2}")
        self.lines.append(f"box {x1:g}um {y1:g}um {x2:g}um {y2:g}um")

    def paint(self, layer, x1, y1, x2, y2):
        self.box(x1, y1, x2, y2)
        self.lines.append(f"paint {layer}")

    def device(self, parent, name, device, x, y, **options):
        """The generator draws about the origin of the edit cell, so each device gets a cell of its own."""
        parameters = {"w": device.finger_width, "l": device.length, "nf": device.fingers, **options}
        kind = device.model
        self.lines.append(f"load {name} -silent")
        self.lines.append("box values 0 0 0 0")
        self.lines.append(f"set parameters [sky130::{kind}_defaults]")
        self.lines += [f"dict set parameters {key} {value:g}" for key, value in parameters.items()]
        self.lines.append(f"sky130::{kind}_draw $parameters")
        self.lines.append(f"save {name}")
        self.lines.append(f"load {parent}")
        self.lines.append("box values 0 0 0 0")
        self.lines.append(f"getcell {name} child 0 0 parent {snap(x):g}um {snap(y):g}um")

    def port(self, name, layer, index, use, x1, y1, x2, y2):
        self.box(x1, y1, x2, y2)
        self.lines.append(f"label {name} FreeSans 0.2um 0 0 0 c {layer}")
        self.lines.append(f"port make {index}")
        self.lines.append(f"port use {use}")
        self.lines.append("port class bidirectional" if use != "signal" else "port class inout")

    def text(self):
        return "\n".join(self.lines) + "\n"


@dataclass(frozen=True)
class Fingers:
    """Where the generator puts the parts of one multi-finger device centred at (x, y)."""

    kind: str
    device: sizes.Fet
    x: float
    y: float

    @property
    def pitch(self):
        return max(self.device.length, EFFECTIVE_LENGTH) + PITCH_OVER_LENGTH

    @property
    def half_height(self):
        return self.device.finger_width / 2

    @property
    def half_span(self):
        return self.device.fingers * self.pitch / 2

    def column(self, k):
        return self.x - self.half_span + k * self.pitch

    def pads(self, top):
        return [self.x - self.half_span + (j + 0.5) * self.pitch for j in range(self.device.fingers) if (j % 2 == 1) == top]

    def pad_rows(self):
        low, high = PAD_OFFSET[self.kind]
        return {True: (self.y + self.half_height + low, self.y + self.half_height + high),
                False: (self.y - self.half_height - high, self.y - self.half_height - low)}

    @property
    def ring_x(self):
        return self.half_span + RING_OFFSET_X[1]

    def ring_y(self, top):
        low, high = RING_OFFSET_Y[self.kind]
        middle = self.half_height + (low + high) / 2
        return self.y + middle if top else self.y - middle

    @property
    def well_top(self):
        return self.y + self.half_height + WELL_OVER_DIFF[self.kind]

    @property
    def well_bottom(self):
        return self.y - self.half_height - WELL_OVER_DIFF[self.kind]


def check_device(device):
    if device.length >= INTERLEAVED_BELOW:
        raise LayoutError(f"{device.model} L = {device.length} um: the writer draws only L below {INTERLEAVED_BELOW} um")
    if device.fingers < 2:
        raise LayoutError(f"{device.model} has {device.fingers} finger: the writer draws two or more")


def inverter(name, table=None, kit="sky130A"):
    if kit not in kits.KITS:
        raise LayoutError(f"unknown kit {kit!r}: the layout writer draws on {', '.join(kits.KITS)}")
    fets = sizes.inverter(name, table)
    for device in fets.values():
        check_device(device)

    nfet = Fingers("nfet", fets["nfet"], 0.0, 0.0)
    well_bottom = nfet.well_top + WELL_GAP
    pfet_y = well_bottom + fets["pfet"].finger_width / 2 + WELL_OVER_DIFF["pfet"]
    pfet = Fingers("pfet", fets["pfet"], 0.0, pfet_y)

    tcl = Tcl([f"if {{[tech name] ne \"{kit}\"}} {{error \"Magic runs [tech name], not {kit}\"}}", "drc off", f"load {name} -silent"])
    tcl.device(name, f"{name}_nfet", fets["nfet"], nfet.x, nfet.y, guard=1, viagb=100)
    tcl.device(name, f"{name}_pfet", fets["pfet"], pfet.x, pfet.y, guard=1, viagt=100)

    # rails over the outer sides of the guard rings
    outer = max(nfet.ring_x, pfet.ring_x)
    vss_top = nfet.ring_y(False) + 0.115
    vgm_bottom = pfet.ring_y(True) - 0.115
    tcl.paint("metal1", -nfet.ring_x, vss_top - RAIL, nfet.ring_x, vss_top)
    tcl.paint("metal1", -pfet.ring_x, vgm_bottom, pfet.ring_x, vgm_bottom + RAIL)

    # gate: a bar on every pad row, joined by a bar left of both rings
    gate_x = -outer - GATE_BAR_SPACE
    rows = []
    for device in (nfet, pfet):
        for top, (low, high) in device.pad_rows().items():
            right = max(device.pads(top)) + PAD_HALF
            tcl.paint("metal1", gate_x, low, right, high)
            rows += [low, high]
    tcl.paint("metal1", gate_x - GATE_BAR, min(rows), gate_x, max(rows))

    # source and drain columns: even ones to the rails, odd ones to the output
    gap_middle = (nfet.y + nfet.half_height + pfet.y - pfet.half_height) / 2
    out_low, out_high = gap_middle - OUT_BAR / 2, gap_middle + OUT_BAR / 2
    spans = []
    for device, rail_low, rail_high in ((nfet, vss_top - RAIL, vss_top), (pfet, vgm_bottom, vgm_bottom + RAIL)):
        bottom, top = device.y - device.half_height, device.y + device.half_height
        for k in range(device.device.fingers + 1):
            x = device.column(k)
            left, right = x - VIA1 / 2, x + VIA1 / 2
            tcl.paint("metal1", left, bottom, right, top)
            tcl.paint("via1", left, bottom + VIA1_END, right, top - VIA1_END)
            if k % 2:
                spans.append(x)
                tcl.paint("metal2", left, min(bottom, out_low), right, max(top, out_high))
            else:
                tcl.paint("metal2", left, min(bottom, rail_low), right, max(top, rail_high))
                tcl.paint("via1", left, rail_low + 0.05, right, rail_high - 0.05)
    tcl.paint("metal2", min(spans) - VIA1 / 2, out_low, max(spans) + VIA1 / 2, out_high)

    # ports
    tcl.port("in", "metal1", 1, "signal", gate_x - GATE_BAR, gap_middle - 0.15, gate_x, gap_middle + 0.15)
    tcl.port("out", "metal2", 2, "signal", -0.15, out_low, 0.15, out_high)
    tcl.port("vgm", "metal1", 3, "power", -0.3, vgm_bottom, 0.3, vgm_bottom + RAIL)
    tcl.port("vss", "metal1", 4, "ground", -0.3, vss_top - RAIL, 0.3, vss_top)

    tcl.lines += ["select top cell", f"save {name}", f"gds write {name}"]
    return tcl.text()


def gm_cell(table=None, kit="sky130A"):
    return inverter("gm_cell", table, kit)


def guarded(body, cell):
    """Magic goes on after a Tcl error in batch, so the script stops it with a non-zero exit."""
    inner = "".join(f"    {line}\n" for line in body.splitlines())
    return (f"if {{[catch {{\n{inner}}} message]}} {{\n    puts stderr \"{cell} layout failed: $message\"\n    exit 1\n}}\n"
            "quit -noprompt\n")


def cells():
    return sizes.inverters()


def write(cell, path, kit="sky130A"):
    if cell not in cells():
        raise LayoutError(f"no layout writer for {cell}: the sizes table draws {', '.join(cells())}")
    text = guarded(inverter(cell, kit=kit), cell)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def build(cell, folder, kit="sky130A"):
    """Write the cell's Tcl into folder and run Magic there; returns the GDS."""
    rcfile = kits.magicrc(kit)
    folder = Path(folder)
    script = write(cell, folder / f"{cell}.tcl", kit)
    gds = folder / f"{cell}.gds"
    # Magic would load a cell left from an earlier build and draw over it
    for stale in [gds, folder / f"{cell}.mag", *folder.glob(f"{cell}_[np]fet.mag")]:
        stale.unlink(missing_ok=True)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name]
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError:
        raise LayoutError("magic is not on PATH") from None
    log = folder / f"{cell}.magic.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not gds.is_file():
        raise LayoutError(f"Magic did not write {gds} (exit {result.returncode}); see {log}")
    return gds
