from dataclasses import dataclass, field

GRID = 0.005
VIA1 = 0.26
VIA1_END = 0.04
VERTICAL = 0.3


class LayoutError(ValueError):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def shifted(rect, dx, dy):
    x1, y1, x2, y2 = rect
    return (snap(x1 + dx), snap(y1 + dy), snap(x2 + dx), snap(y2 + dy))


def union(rects):
    rects = list(rects)
    return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))


@dataclass(frozen=True)
class Shape:
    layer: str
    rect: tuple

    def moved(self, dx, dy):
        return Shape(self.layer, shifted(self.rect, dx, dy))


@dataclass(frozen=True)
class Port:
    layer: str
    rect: tuple


@dataclass(frozen=True)
class Exit:
    """A metal2 vertical that leaves a terminal upwards, clear of the cell's own metal2 above y."""

    terminal: str
    x: float
    y: float
    shapes: tuple = ()

    @property
    def reach(self):
        return max([self.y, *(shape.rect[3] for shape in self.shapes)])

    def moved(self, dx, dy):
        return Exit(self.terminal, snap(self.x + dx), snap(self.y + dy), tuple(shape.moved(dx, dy) for shape in self.shapes))


@dataclass
class Cell:
    name: str
    box: tuple
    ports: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)
    tcl: list = field(default_factory=list)
    exits: tuple = ()
    routes: dict = field(default_factory=dict)
    nwell: tuple = None

    @property
    def width(self):
        return self.box[2] - self.box[0]

    def cells(self):
        """This cell and every cell below it, children first, each once."""
        found = {}
        for instance in self.instances:
            for cell in instance.cell.cells():
                found.setdefault(cell.name, cell)
        found[self.name] = self
        return list(found.values())


@dataclass(frozen=True)
class Instance:
    name: str
    cell: Cell
    x: float
    y: float
    nets: dict = field(default_factory=dict)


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

    def generator(self, name, kind, parameters):
        """The generator draws about the origin of the edit cell, so each device gets a cell of its own."""
        self.lines.append(f"load {name} -silent")
        self.lines.append("box values 0 0 0 0")
        self.lines.append(f"set parameters [sky130::{kind}_defaults]")
        self.lines += [f"dict set parameters {key} {value:g}" for key, value in parameters.items()]
        self.lines.append(f"sky130::{kind}_draw $parameters")
        self.lines.append(f"save {name}")

    def device(self, parent, name, device, x, y, **options):
        parameters = {"w": device.finger_width, "l": device.length, "nf": device.fingers, **options}
        self.generator(name, device.model, parameters)
        self.lines.append(f"load {parent}")
        self.lines.append("box values 0 0 0 0")
        self.lines.append(f"getcell {name} child 0 0 parent {snap(x):g}um {snap(y):g}um")

    def place(self, child, instance, x, y):
        self.lines.append(f"getcell {child} child 0 0 parent {snap(x):g}um {snap(y):g}um")
        self.lines.append(f"identify {instance}")

    def port(self, name, layer, index, use, x1, y1, x2, y2):
        self.box(x1, y1, x2, y2)
        self.lines.append(f"label {name} FreeSans 0.2um 0 0 0 c {layer}")
        self.lines.append(f"port make {index}")
        self.lines.append(f"port use {use}")
        self.lines.append("port class bidirectional" if use != "signal" else "port class inout")

    def text(self):
        return "\n".join(self.lines) + "\n"
