"""Bench decks of the integrator, written from templates so that every bench runs the same calibration."""

import math
from dataclasses import dataclass
from pathlib import Path

import jinja2

from . import schematic, sizes, stress


@dataclass(frozen=True)
class Timing:
    """A calibration transient: reset released at the start, the start pulse once the clamp has opened (0.41 ns to
    0.69 ns at the corners), and the start and end read once the hold switches have closed (their gates are within
    1 % of their bootstrapped level by 2.2 ns). A pulse after the hold switches close comes too late, because a
    latched core runs away on the core nodes alone from the clamp's opening."""
    release: str = "0.1n"
    released: str = "0.15n"
    pulse: tuple = ("0.8n", "0.85n", "1.05n", "1.1n")
    start: str = "2.3n"
    stop: str = "6.3n"
    step: str = "50p"


@dataclass(frozen=True)
class Frame:
    """The specification's frame in ns (reset 0 to 4, integrate 5 to 15, hold to 40) and the reset of the
    next frame to 44, with 50 ps edges; the input is on while integrate is high."""
    reset_off: float = 4.0
    integrate: tuple = (5.0, 15.0)
    length: float = 40.0
    next_reset_off: float = 44.0
    edge: float = 0.05
    stop: float = 44.5
    step: str = "20p"
    most_step: str = "50p"
    # held value, droop and pedestal
    droop_span: float = 20.0
    pedestal_span: float = 0.5
    late: float = 1.0
    # the hold edge: the hold switch's gate a tenth of vdd below its level at this time
    gate_level_at: float = 14.0
    # the input that a core of the measured DC gain and UGF would integrate to this (V), the full scale
    leaky_target_v: float = 0.2
    # the clamp's bootstrap is recharged within this share of its final voltage
    recharged_share: float = 0.01
    # device stress is measured from here to the end of the run, once the bench's start has settled
    stress_from: float = 1.0


FRAME = Frame()
MID_SCALE = 32


TIMING = Timing()
PULSE_V = 0.012
LOAD = "50f"
NODESET_V = 0.65
PROBE = "@m.xi.x1p1.xmn1.msky130_fd_pr__nfet_01v8[delvto]"
BENCHES = ("integrator_ac", "integrator_hold", "multiplier_band", "multiplier_grid", "multiplier_startup")
MULTIPLIER_BENCHES = ("multiplier_band", "multiplier_grid", "multiplier_startup")


@dataclass(frozen=True)
class Trim:
    """A multiplier trim, the inputs at which its search reads the output's sign, in V."""
    name: str
    bits: int
    rf: float
    lo: float

    @property
    def top(self):
        return 2 ** self.bits - 1

    @property
    def coarse(self):
        """The sweep's step: near the square root of the codes for the offset, which a fine sweep follows, and
        2 for the feedthrough trims, whose crossing is interpolated."""
        if self.rf or self.lo:
            return 2
        return 2 ** ((self.bits + 1) // 2)

    @property
    def coarse_stop(self):
        """The first coarse step at or past the top code, so that the coarse sweep reaches it."""
        return -self.top + self.coarse * math.ceil(2 * self.top / self.coarse)


@dataclass(frozen=True)
class Grid:
    """The multiplier's inputs: port common modes, the full scale of either input and the grid step, in V; the
    AC sweep of the bandwidth bench."""
    rf_cm: float = 1.10
    lo_cm: float = 0.25
    full_scale: float = 0.1
    grid_step: float = 0.025
    reference_hz: str = "10meg"
    stop_hz: str = "20g"
    points_a_decade: int = 40


GRID = Grid()


@dataclass(frozen=True)
class Startup:
    """The multiplier's power-up: its reference nodes, their band about the operating point in mV and the supply
    current's in percent, the time run past the ramp's end and the last part of it, whose swing is printed, in us,
    and the transient's step."""
    nodes: tuple = ("vgs", "pref", "amp")
    node_mv: int = 10
    supply_pct: int = 1
    after_us: int = 4
    tail_us: int = 1
    step: str = "2n"


STARTUP = Startup()


def multiplier_line(size=None):
    size = sizes.multiplier() if size is None else size
    supplies = {"vdd": "vddm", "vss": "0"}
    ports = [supplies.get(port, port) for port in schematic.multiplier_ports(size)]
    return "xm " + " ".join(ports) + " multiplier"


def trims(size=None, grid=GRID):
    """The search order: the rf feedthrough from the output at rf of plus and minus full scale, the lo feedthrough
    likewise, and the offset last with both inputs at zero, because both feedthrough trims move it a little."""
    size = sizes.multiplier() if size is None else size
    reads = {"offset": (0.0, 0.0), "rf_feed": (grid.full_scale, 0.0), "lo_feed": (0.0, grid.full_scale)}
    return [Trim(name, size.counts[f"{name}_bits"], *reads[name]) for name in ("rf_feed", "lo_feed", "offset")]


def multiplier_context(grid=GRID):
    core = sizes.integrator()
    return {"instance_line": multiplier_line(), "trims": trims(grid=grid), "x1_units": core.x1_units,
            "self_units": core.self_units, "cross_units": core.cross_units, "mim": schematic.MIM,
            "mim_side": f"{core.mim_side:g}", "nodeset_v": NODESET_V, "startup": STARTUP, **vars(grid)}


class BenchError(ValueError):
    pass


def environment():
    return jinja2.Environment(loader=jinja2.PackageLoader(__package__, "templates"), undefined=jinja2.StrictUndefined,
                              trim_blocks=True, keep_trailing_newline=True)


def instance_line(size=None):
    size = sizes.integrator() if size is None else size
    trims = [f"trim{bit}" for bit in range(size.trim_bits)]
    offsets = [f"offset{bit}" for bit in range(size.offset_bits + 1)]
    return " ".join(["xi in_p in_n out_p out_n vtrip integrate reset", *trims, *offsets, "ioffset vgm vdd 0 integrator"])


def stressed(size=None):
    """The transistors of the switch cells and the clock generator in the integrator's benches, read from the
    netlists that the schematic writers make from the sizes table."""
    texts = [schematic.text(cell) for cell in ("integrator", *stress.CELLS)]
    return stress.fets(texts, [instance_line(size)])


def context(size=None, frame=FRAME):
    size = sizes.integrator() if size is None else size
    return {"trim_bits": size.trim_bits, "offset_bits": size.offset_bits, "timing": TIMING, "pulse_v": PULSE_V,
            "load": LOAD, "nodeset_v": NODESET_V, "probe": PROBE, "frame": frame, "mid_scale": MID_SCALE,
            "instance_line": instance_line(size),
            "generated": "* generated by sial_integrator.benches from its templates; do not edit"}


def stress_context(size, frame, devices):
    """The stress lines of integrator_hold, for its own transistors or for those of a stand-in."""
    devices = stressed(size) if devices is None else devices
    return {"stress_saved": stress.saved(devices),
            "stress_lines": stress.lines(devices, frame.stress_from * 1e-9, frame.stop * 1e-9)}


@dataclass(frozen=True)
class Linear:
    """The small-signal figures that integrator_hold measures after its calibration: UGF in Hz and DC gain in dB."""
    ugf_hz: float
    gain_db: float


def text(name, size=None, codes=None, linear=None, frame=FRAME, devices=None):
    """The bench deck; with codes (calibration.Codes), the deck sets them in place of the search, and with linear
    (Linear, integrator_hold only), it takes them in place of its op and ac. devices (stress.Fet) replaces the
    transistors whose stress integrator_hold measures, for a stand-in integrator."""
    if name not in BENCHES:
        raise BenchError(f"no bench writer for {name}: the writers are {', '.join(BENCHES)}")
    if linear is not None and name != "integrator_hold":
        raise BenchError(f"{name} takes no small-signal figures")
    if name in MULTIPLIER_BENCHES:
        found = {**multiplier_context(), "generated": context(size, frame)["generated"]}
        return environment().get_template(f"{name}.j2").render(**found)
    found = context(size, frame)
    if name == "integrator_hold":
        found.update(stress_context(size, frame, devices))
    return environment().get_template(f"{name}.j2").render(**found, codes=codes, linear=linear)


def write(name, folder="benches"):
    path = Path(folder) / f"{name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(name))
    return path


def recording(text, devices, path="waveforms.txt"):
    """integrator_hold's text with the waveforms that stress.evaluate reads written to path after the first frame."""
    frame = f"tran {FRAME.step} {FRAME.stop}n 0 {FRAME.most_step}"
    if frame not in text:
        raise BenchError("the bench has no frame transient")
    written = [frame, "set wr_singlescale", "set wr_vecnames", f"wrdata {path} {' '.join(stress.recorded(devices))}"]
    return text.replace(frame, "\n".join(written), 1)
