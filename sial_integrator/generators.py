from dataclasses import dataclass

from . import sizes
from .drawing import VERTICAL, VIA1, VIA1_END, Cell, Exit, LayoutError, Port, Shape, Tcl, snap

# geometry of the kit's Magic mosfet generator from the device centre, for L of 0.33 um and more, where
# every finger has a gate contact at both ends and no contact is pushed out
LONG_FROM = 0.33
PITCH_OVER_LENGTH = 0.29
GATE_ROW = {"nfet": 0.275, "pfet": 0.32}
RING_OVER_GATE_ROW = 0.51
RING_OVER_COLUMN = 0.57
PAD_SHORT = 0.02
STRIP_HALF = 0.115
WELL_OVER_RING = 0.265

# the same for the high-resistance poly generator, one straight body with its contacts on metal1
RESISTOR_LENGTH_DELTA = -0.08
RESISTOR_CONTACT = (0.025, 2.13)
RESISTOR_CONTACT_SHORT = 0.05
RESISTOR_RING_X = 0.565
RESISTOR_RING_Y = 2.645
RESISTOR_BODY_INSET = 0.2

VIA_PAD = 0.32
EXIT_OVER_RING = 0.45


def via(x, y, width=VIA1, height=VIA1):
    """A via1 on a pad of metal1 wide enough to hold it, centred at (x, y).

    The edges are snapped from the lower left, so that a centre off the grid cannot shrink the cut below its size.
    """
    left, bottom = snap(x - width / 2), snap(y - height / 2)
    right, top = snap(left + snap(width)), snap(bottom + snap(height))
    pad = snap(x - VIA_PAD / 2)
    return (Shape("metal1", (pad, bottom, snap(pad + VIA_PAD), top)), Shape("via1", (left, bottom, right, top)))


def kind(device):
    return "pfet" if device.model == sizes.MODELS["pfet"] else "nfet"


@dataclass(frozen=True)
class Mosfet:
    device: sizes.Fet
    fingers: int

    def __post_init__(self):
        if self.device.length < LONG_FROM:
            raise LayoutError(f"{self.device.model} L = {self.device.length} um: long devices are drawn from {LONG_FROM} um")

    @property
    def kind(self):
        return kind(self.device)

    @property
    def pitch(self):
        return self.device.length + PITCH_OVER_LENGTH

    @property
    def half_span(self):
        return snap(self.fingers * self.pitch / 2)

    @property
    def half_height(self):
        return self.device.finger_width / 2

    def column(self, k):
        return snap(-self.half_span + k * self.pitch)

    def finger(self, j):
        return snap(-self.half_span + (j + 0.5) * self.pitch)

    @property
    def gate_row(self):
        return snap(self.half_height + GATE_ROW[self.kind])

    @property
    def ring_y(self):
        return snap(self.gate_row + RING_OVER_GATE_ROW)

    @property
    def ring_x(self):
        return snap(self.half_span + RING_OVER_COLUMN)

    @property
    def box(self):
        x, y = self.ring_x + WELL_OVER_RING, self.ring_y + WELL_OVER_RING
        return (-x, -y, x, y)

    def exits(self):
        top, bottom = self.half_height, -self.half_height
        found = []
        for k in range(self.fingers + 1):
            x = self.column(k)
            shapes = (Shape("metal1", (x - VIA1 / 2, bottom, x + VIA1 / 2, top)),
                      Shape("via1", (x - VIA1 / 2, bottom + VIA1_END, x + VIA1 / 2, top - VIA1_END)))
            found.append(Exit("d" if k % 2 else "s", x, bottom, shapes))

        # gate: a bar over the top contacts, out to a via past the last column
        x = snap(self.half_span + EXIT_OVER_RING)
        row = self.gate_row
        pad = self.device.length / 2 - PAD_SHORT
        bar = Shape("metal1", (self.finger(0) - pad, row - STRIP_HALF, x, row + STRIP_HALF))
        found.append(Exit("g", x, row - VIA1 / 2 - VIA1_END, (bar, *via(x, row))))

        # body: a via on the top strip of the guard ring, past the first column
        x = -x
        found.append(Exit("b", x, self.ring_y - VIA1 / 2 - VIA1_END, via(x, self.ring_y)))
        return tuple(found)

    def ports(self):
        half, row, ring, gate = self.half_height, self.gate_row, self.ring_y, self.finger(0)
        return {"d": Port("metal1", (self.column(1) - VIA1 / 2, -half, self.column(1) + VIA1 / 2, half)),
                "g": Port("metal1", (gate - 0.1, row - STRIP_HALF, gate + 0.1, row + STRIP_HALF)),
                "s": Port("metal1", (self.column(0) - VIA1 / 2, -half, self.column(0) + VIA1 / 2, half)),
                "b": Port("metal1", (-0.1, ring - STRIP_HALF, 0.1, ring + STRIP_HALF))}

    def cell(self, name):
        device = self.device
        parameters = {"w": device.finger_width, "l": device.length, "nf": self.fingers, "guard": 1, "viagt": 100}
        tcl = Tcl()
        tcl.generator(name, self.device.model, parameters)
        return Cell(name, self.box, self.ports(), tcl=tcl.lines, exits=self.exits(),
                    nwell=self.box if self.kind == "pfet" else None)


@dataclass(frozen=True)
class Resistor:
    resistor: sizes.Resistor

    @property
    def body_end(self):
        return snap(self.resistor.length / 2 + RESISTOR_LENGTH_DELTA)

    @property
    def contact(self):
        """The top contact on metal1. The bottom one is its mirror image."""
        half = snap(self.resistor.width / 2 - RESISTOR_CONTACT_SHORT)
        low, high = RESISTOR_CONTACT
        return (-half, snap(self.body_end + low), half, snap(self.body_end + high))

    @property
    def ring_x(self):
        return snap(self.resistor.width / 2 + RESISTOR_RING_X)

    @property
    def ring_y(self):
        return snap(self.resistor.length / 2 + RESISTOR_RING_Y)

    @property
    def box(self):
        x, y = self.ring_x + EXIT_OVER_RING + VERTICAL / 2, self.ring_y + WELL_OVER_RING
        return (-self.ring_x - WELL_OVER_RING, -y, x, y)

    def exits(self):
        x1, y1, x2, y2 = self.contact
        middle = (y1 + y2) / 2
        found = [Exit("top", 0.0, y1, via(0.0, middle, height=y2 - y1 - 2 * VIA1_END))]

        # the bottom contact leaves on a metal1 bar across the ring, which has metal1 only on top
        side = snap(self.ring_x + EXIT_OVER_RING)
        bar = Shape("metal1", (x1, -y2, side, -y1))
        found.append(Exit("bottom", side, -middle - VIA1 / 2 - VIA1_END, (bar, *via(side, -middle))))

        x = snap(-self.ring_x + RESISTOR_BODY_INSET)
        found.append(Exit("body", x, self.ring_y - VIA1 / 2 - VIA1_END, via(x, self.ring_y)))
        return tuple(found)

    def ports(self):
        x1, y1, x2, y2 = self.contact
        return {"top": Port("metal1", self.contact), "bottom": Port("metal1", (x1, -y2, x2, -y1)),
                "body": Port("metal1", (-0.1, self.ring_y - STRIP_HALF, 0.1, self.ring_y + STRIP_HALF))}

    def cell(self, name):
        parameters = {"w": self.resistor.width, "l": self.resistor.length, "guard": 1, "viagt": 100}
        tcl = Tcl()
        tcl.generator(name, self.resistor.model, parameters)
        return Cell(name, self.box, self.ports(), tcl=tcl.lines, exits=self.exits())
