import math
import tomllib
from dataclasses import dataclass
from importlib import resources

MIN_LENGTH = 0.15
MIN_FINGER_WIDTH = 0.42
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
KEYS = {"finger_width", "fingers", "length"}


class SizeError(ValueError):
    pass


@dataclass(frozen=True)
class Fet:
    model: str
    finger_width: float
    fingers: int
    length: float

    @property
    def width(self):
        return round(self.finger_width * self.fingers, 6)


def _positive(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizeError(f"{where} = {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise SizeError(f"{where} = {value} must be above zero")
    return value


def fet(name, device, entry):
    if device not in MODELS:
        raise SizeError(f"{name}: a device is nfet or pfet, not {device}")
    if not isinstance(entry, dict):
        raise SizeError(f"the sizes table has no [{name}.{device}]")
    if missing := KEYS - set(entry):
        raise SizeError(f"{name}.{device} lacks {', '.join(sorted(missing))}")
    if extra := set(entry) - KEYS:
        raise SizeError(f"{name}.{device} has unknown keys {', '.join(sorted(extra))}")
    where = f"{name}.{device}."
    finger_width = _positive(where + "finger_width", entry["finger_width"])
    fingers = _positive(where + "fingers", entry["fingers"])
    length = _positive(where + "length", entry["length"])
    if not isinstance(fingers, int):
        raise SizeError(f"{where}fingers = {fingers} is not a whole number")
    if length < MIN_LENGTH - 1e-9:
        raise SizeError(f"{where}length = {length} um is below the kit's {MIN_LENGTH} um")
    if finger_width < MIN_FINGER_WIDTH - 1e-9:
        raise SizeError(f"{where}finger_width = {finger_width} um is below the kit's {MIN_FINGER_WIDTH} um")
    return Fet(MODELS[device], float(finger_width), fingers, float(length))


def load(text=None):
    if text is None:
        text = resources.files(__package__).joinpath("cells.toml").read_text()
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"the sizes table is not TOML: {error}") from None


def inverter(name, table=None):
    table = load() if table is None else table
    cell = table.get(name)
    if not isinstance(cell, dict):
        raise SizeError(f"the sizes table has no [{name}]")
    return {device: fet(name, device, cell.get(device)) for device in ("nfet", "pfet")}


def inverters(table=None):
    table = load() if table is None else table
    return [name for name, entry in table.items() if isinstance(entry, dict) and {"nfet", "pfet"} <= set(entry)]


def gm_cell(table=None):
    return inverter("gm_cell", table)


@dataclass(frozen=True)
class Rail:
    gm_target: float
    headroom: float


def rail(table=None):
    table = load() if table is None else table
    entry = table.get("rail")
    if not isinstance(entry, dict) or set(entry) != {"gm_target", "headroom"}:
        raise SizeError("the sizes table needs [rail] with gm_target and headroom")
    return Rail(_positive("rail.gm_target", entry["gm_target"]), _positive("rail.headroom", entry["headroom"]))
