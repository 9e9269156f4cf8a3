import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import kit as kits
from . import schematic, sizes
from .channels import Row, route
from .drawing import GRID, VERTICAL, VIA1, VIA1_END, Cell, Exit, Instance, LayoutError, Port, Shape, Tcl, snap
from .generators import EXIT_OVER_RING, Mosfet, Resistor, via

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

WELL_GAP = 0.5
RAIL = 0.65
GATE_BAR = 0.3
GATE_BAR_SPACE = 0.33
OUT_BAR = 0.5
RAIL_VIA_END = 0.05
EXIT_OVERLAP = 0.3
WELL_PAST_RING = 0.18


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


def check_kit(kit):
    if kit not in kits.KITS:
        raise LayoutError(f"unknown kit {kit!r}: the layout writer draws on {', '.join(kits.KITS)}")


def inverter(name, table=None, kit="sky130A"):
    check_kit(kit)
    fets = sizes.inverter(name, table)
    for device in fets.values():
        check_device(device)

    nfet = Fingers("nfet", fets["nfet"], 0.0, 0.0)
    well_bottom = nfet.well_top + WELL_GAP
    pfet_y = well_bottom + fets["pfet"].finger_width / 2 + WELL_OVER_DIFF["pfet"]
    pfet = Fingers("pfet", fets["pfet"], 0.0, pfet_y)

    tcl = Tcl([f"load {name} -silent"])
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
    ports = {"in": Port("metal1", (gate_x - GATE_BAR, gap_middle - 0.15, gate_x, gap_middle + 0.15)),
             "out": Port("metal2", (-0.15, out_low, 0.15, out_high)),
             "vgm": Port("metal1", (-0.3, vgm_bottom, 0.3, vgm_bottom + RAIL)),
             "vss": Port("metal1", (-0.3, vss_top - RAIL, 0.3, vss_top))}
    uses = {"in": "signal", "out": "signal", "vgm": "power", "vss": "ground"}
    for index, (port, placed) in enumerate(ports.items(), 1):
        tcl.port(port, placed.layer, index, uses[port], *placed.rect)
    tcl.lines += ["select top cell", f"save {name}"]

    # exits for a parent
    # vss leaves on its rail led out right, because the nfet columns fill the metal2 above the rail
    top = max(rows)
    gate = gate_x - GATE_BAR / 2
    last_even = pfet.device.fingers - pfet.device.fingers % 2
    vss_x = outer + EXIT_OVER_RING
    rail_middle = vss_top - RAIL / 2
    vss_shapes = (Shape("metal1", (nfet.ring_x - 0.1, vss_top - RAIL, vss_x, vss_top)),
                  *via(vss_x, rail_middle, height=RAIL - 2 * RAIL_VIA_END))
    gate_via = Shape("via1", (gate - VIA1 / 2, top - VIA1 - VIA1_END, gate + VIA1 / 2, top - VIA1_END))
    exits = (Exit("in", gate, top - VIA1 - 2 * VIA1_END, (gate_via,)),
             Exit("out", pfet.column(1), pfet.y + pfet.half_height - EXIT_OVERLAP),
             Exit("vgm", pfet.column(last_even), vgm_bottom + RAIL - EXIT_OVERLAP),
             Exit("vss", vss_x, vss_top - RAIL, vss_shapes))
    box = (gate_x - GATE_BAR, min(vss_top - RAIL, nfet.well_bottom), vss_x + VERTICAL / 2,
           max(vgm_bottom + RAIL, pfet.well_top))
    children = [Instance(f"{name}_{kind}_0", Cell(f"{name}_{kind}", device_box(device)), device.x, device.y)
                for kind, device in (("nfet", nfet), ("pfet", pfet))]
    return Cell(name, tuple(snap(value) for value in box), ports, children, tcl.lines, exits)


def device_box(device):
    x = device.ring_x + WELL_PAST_RING
    return (-x, device.well_bottom - device.y, x, device.well_top - device.y)


def gm_cell(table=None, kit="sky130A"):
    return inverter("gm_cell", table, kit)


# layout only: groups drawn as several devices of at most this many fingers, one row each
BIAS_SPLIT = {"MDC": 10, "MND": 8, "MNF": 8, "MNU": 8, "MNX": 8}
BIAS_SUPPLIES = ("vdd", "vss", "vgm")


def split(fingers, most):
    if most is None or fingers <= most:
        return [fingers]
    return [most] * (fingers // most) + ([fingers % most] if fingers % most else [])


def bias_devices(size):
    """Every drawn device of the bias: instance name, group, fingers."""
    found = []
    for name, group in schematic.BIAS_GROUPS.items():
        fingers = size.fets[group.size].fingers * (size.rail_units if group.rail else 1)
        counts = split(fingers, BIAS_SPLIT.get(name))
        found += [(name if len(counts) == 1 else f"{name}{n}", group, count) for n, count in enumerate(counts, 1)]
    return found


def bias(table=None, kit="sky130A"):
    check_kit(kit)
    size = sizes.bias(table)
    unit = gm_cell(table, kit)

    # children, one generator cell for each size and finger count
    generated, items = {}, {}
    for name, group, fingers in bias_devices(size):
        cell = f"bias_{group.size}_{fingers}"
        if cell not in generated:
            generated[cell] = Mosfet(size.fets[group.size], fingers).cell(cell)
        nets = {"d": group.drain, "g": group.gate, "s": group.source, "b": group.body}
        items[name] = (name, generated[cell], nets)
    replicas = {"XREFA": ("ta", "ra"), **{f"XREFC{n}": ("tc", "rc") for n in range(1, size.wide_units + 1)},
                "XTRIP": ("vtrip", "vgm")}
    for name, (node, rail) in replicas.items():
        items[name] = (name, unit, {"in": node, "out": node, "vgm": rail, "vss": "vss"})
    generated["bias_resistor"] = Resistor(size.resistor).cell("bias_resistor")
    items["XR1"] = ("XR1", generated["bias_resistor"], {"top": "rb", "bottom": "rc", "body": "vss"})

    # floorplan, from the bottom up
    decoupling = [name for name, group, _ in bias_devices(size) if group.size == "decoupling"]
    references = ["XREFA", *(name for name in replicas if name.startswith("XREFC")), "XTRIP", "XR1"]
    rows = [Row([name]) for name in decoupling]
    mirrors = [name for name, group, _ in bias_devices(size) if group.size in ("mirror", "driver")]
    rows += [Row(mirrors[start:start + 3]) for start in range(0, len(mirrors), 3)]
    rows[-1].items.append("MNW")
    rows += [Row(["MNT", "MNP", "MNS", "MSK", "MNM", "MNO"]), Row(["MCC"]), Row(["MFA", "MFB", "MFD"]),
             Row(["MCA", "MCB", "MSU", "MSF"], after="XR1"), Row(["MIA", "MIB"], after="XR1"),
             Row(references), Row(["MPA", "MPB", "MPN", "MPD", "MPS", "MPR"])]
    placed = [name for row in rows for name in row.items]
    if sorted(placed) != sorted(items):
        raise LayoutError(f"the bias floorplan places {sorted(set(items) ^ set(placed))} wrongly")
    plan = route([Row([items[name] for name in row.items], row.after) for row in rows], schematic.BIAS_PORTS,
                 BIAS_SUPPLIES)

    tcl = Tcl(list(unit.tcl))
    for cell in generated.values():
        tcl.lines += cell.tcl
    tcl.lines.append("load bias -silent")
    for instance in plan.instances:
        tcl.place(instance.cell.name, instance.name, instance.x, instance.y)

    # vias last, so that no metal is painted over a cut
    for layer in ("nwell", "metal1", "metal2", "metal3", "via1", "via2"):
        for shapes in plan.routes.values():
            for shape in shapes:
                if shape.layer == layer:
                    tcl.paint(layer, *shape.rect)
    uses = {"vdd": "power", "vss": "ground"}
    for index, (name, port) in enumerate(plan.ports.items(), 1):
        tcl.port(name, port.layer, index, uses.get(name, "signal"), *port.rect)
    tcl.lines += ["select top cell", "save bias"]
    return Cell("bias", plan.box, plan.ports, plan.instances, tcl.lines, routes=plan.routes)


WRITERS = {"bias": bias}


def cells(table=None):
    return [*sizes.inverters(table), *WRITERS]


def writer(cell):
    if cell in WRITERS:
        return WRITERS[cell]
    if cell in sizes.inverters():
        return lambda table=None, kit="sky130A": inverter(cell, table, kit)
    raise LayoutError(f"no layout writer for {cell}: the writers draw {', '.join(cells())}")


def draw(cell, table=None, kit="sky130A"):
    return writer(cell)(table, kit)


def script(cell, kit="sky130A"):
    lines = [f"if {{[tech name] ne \"{kit}\"}} {{error \"Magic runs [tech name], not {kit}\"}}", "drc off",
             *cell.tcl, f"gds write {cell.name}"]
    return "\n".join(lines) + "\n"


def guarded(body, cell):
    """Magic goes on after a Tcl error in batch, so the script stops it with a non-zero exit."""
    inner = "".join(f"    {line}\n" for line in body.splitlines())
    return (f"if {{[catch {{\n{inner}}} message]}} {{\n    puts stderr \"{cell} layout failed: $message\"\n    exit 1\n}}\n"
            "quit -noprompt\n")


def save(drawn, path, kit="sky130A"):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(guarded(script(drawn, kit), drawn.name))
    return path


def write(cell, path, kit="sky130A"):
    return save(draw(cell, kit=kit), path, kit)


def build(cell, folder, kit="sky130A"):
    """Write the cell's Tcl into folder and run Magic there; returns the GDS."""
    rcfile = kits.magicrc(kit)
    folder = Path(folder)
    drawn = draw(cell, kit=kit)
    script_path = save(drawn, folder / f"{cell}.tcl", kit)
    gds = folder / f"{cell}.gds"

    # a cell that holds another writer's cell is drawn in a folder of its own, so that a build of that
    # cell running beside it (make -j) does not share its .mag files
    held = {instance.cell.name for instance in drawn.instances} & set(cells())
    work = folder / cell if held else folder
    work.mkdir(parents=True, exist_ok=True)

    # Magic would load a cell left from an earlier build and draw over it
    for stale in [gds, work / f"{cell}.gds", *(work / f"{child.name}.mag" for child in drawn.cells())]:
        stale.unlink(missing_ok=True)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script_path.resolve())]
    try:
        result = subprocess.run(command, cwd=work, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError:
        raise LayoutError("magic is not on PATH") from None
    log = folder / f"{cell}.magic.log"
    log.write_text(result.stdout + result.stderr)
    if work != folder and (work / f"{cell}.gds").is_file():
        shutil.move(work / f"{cell}.gds", gds)
    if result.returncode != 0 or not gds.is_file():
        raise LayoutError(f"Magic did not write {gds} (exit {result.returncode}); see {log}")
    return gds
