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


def groups(cell, entry, devices):
    """The fets of a cell's device groups, [cell.NAME] for each NAME of devices."""
    fets = {}
    for name, device in devices.items():
        if not isinstance(entry.get(name), dict):
            raise SizeError(f"the sizes table has no [{cell}.{name}]")
        fets[name] = fet(f"{cell}.{name}", device, entry[name])
    return fets


def section(table, name, known):
    """[name] of the sizes table (the packaged one where table is None), with no keys but those known."""
    table = load() if table is None else table
    entry = table.get(name)
    if not isinstance(entry, dict):
        raise SizeError(f"the sizes table has no [{name}]")
    if extra := set(entry) - set(known):
        raise SizeError(f"{name} has unknown keys {', '.join(sorted(extra))}")
    return entry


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


RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
BIAS_DEVICES = {"source": "pfet", "fold": "pfet", "cascode": "pfet", "pair": "nfet", "mirror": "nfet", "driver": "nfet",
                "tail": "nfet", "fold_sink": "nfet", "amplifier_mirror": "nfet", "compensation": "nfet",
                "startup_pull": "nfet", "startup_switch": "pfet", "fold_start_pull": "pfet", "fold_start_sense": "nfet",
                "fold_start_switch": "nfet", "decoupling": "nfet"}
BIAS_COUNTS = {"wide_units": 2, "rail_units": 1}


@dataclass(frozen=True)
class Resistor:
    width: float
    length: float

    @property
    def model(self):
        return f"sky130_fd_pr__res_high_po_{self.width:.2f}".replace(".", "p")


@dataclass(frozen=True)
class Bias:
    wide_units: int
    rail_units: int
    resistor: Resistor
    fets: dict


def poly(where, entry):
    """A high-resistance poly resistor of one of the kit's drawn widths."""
    if not isinstance(entry, dict) or set(entry) != {"width", "length"}:
        raise SizeError(f"the sizes table needs [{where}] with width and length")
    width = _positive(f"{where}.width", entry["width"])
    length = _positive(f"{where}.length", entry["length"])
    if not any(abs(width - allowed) < 1e-9 for allowed in RESISTOR_WIDTHS):
        raise SizeError(f"{where}.width = {width} um is not one of the kit's {', '.join(map(str, RESISTOR_WIDTHS))}")
    if length < 0.5 - 1e-9:
        raise SizeError(f"{where}.length = {length} um is below the kit's 0.5 um")
    return Resistor(float(width), float(length))


def _count(where, value, least):
    if isinstance(value, bool) or not isinstance(value, int):
        raise SizeError(f"{where} = {value!r} is not a whole number")
    if value < least:
        raise SizeError(f"{where} = {value} must be at least {least}")
    return value


def bias(table=None):
    entry = section(table, "bias", {*BIAS_DEVICES, *BIAS_COUNTS, "resistor"})
    counts = {}
    for key, least in BIAS_COUNTS.items():
        if key not in entry:
            raise SizeError(f"bias lacks {key}")
        counts[key] = _count(f"bias.{key}", entry[key], least)
    resistor = poly("bias.resistor", entry.get("resistor"))
    fets = groups("bias", entry, BIAS_DEVICES)
    for name in ("tail", "fold_sink", "fold_start_sense", "driver"):
        if (fets[name].finger_width, fets[name].length) != (fets["mirror"].finger_width, fets["mirror"].length):
            raise SizeError(f"bias.{name} must have the finger of bias.mirror, so that their currents scale by finger count")
    return Bias(counts["wide_units"], counts["rail_units"], resistor, fets)


INTEGRATOR_DEVICES = {"trim_header": "pfet", "trim_footer": "nfet", "logic_nfet": "nfet", "logic_pfet": "pfet",
                      "offset_reference": "pfet", "offset_mirror": "nfet", "offset_switch": "nfet", "sign_switch": "nfet",
                      "reset_short": "nfet", "reset_tie": "nfet"}
CORE_COUNTS = {"x1_units": 1, "self_units": 1, "cross_units": 1, "trim_bits": 1}
OFFSET_COUNTS = {"bits": 1, "pfet_reference_fingers": 1, "nfet_reference_fingers": 1}


@dataclass(frozen=True)
class Integrator:
    x1_units: int
    self_units: int
    cross_units: int
    trim_bits: int
    offset_bits: int
    pfet_reference_fingers: int
    nfet_reference_fingers: int
    mim_side: float
    trim_units_a_switch: int
    fets: dict


def first_cut(text=None):
    if text is None:
        text = resources.files(__package__).joinpath("sizes.toml").read_text()
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"the first cut's sizes are not TOML: {error}") from None


def integrator(table=None, cut=None):
    """The integrator's counts from the first cut and its switch, logic and mirror sizes from the drawn table."""
    table = load() if table is None else table
    cut = first_cut() if cut is None else cut
    entry, core = table.get("integrator"), cut.get("integrator")
    if not isinstance(entry, dict):
        raise SizeError("the sizes table has no [integrator]")
    if not isinstance(core, dict) or not isinstance(core.get("offset"), dict):
        raise SizeError("the first cut has no [integrator] with [integrator.offset]")
    if extra := set(entry) - set(INTEGRATOR_DEVICES) - {"trim_units_a_switch"}:
        raise SizeError(f"integrator has unknown keys {', '.join(sorted(extra))}")
    counts = {key: _count(f"integrator.{key}", core.get(key), least) for key, least in CORE_COUNTS.items()}
    offset = {key: _count(f"integrator.offset.{key}", core["offset"].get(key), least) for key, least in OFFSET_COUNTS.items()}
    inverter("gm_net", table)
    fets = groups("integrator", entry, INTEGRATOR_DEVICES)
    return Integrator(counts["x1_units"], counts["self_units"], counts["cross_units"], counts["trim_bits"], offset["bits"],
                      offset["pfet_reference_fingers"], offset["nfet_reference_fingers"],
                      _positive("integrator.mim_side", core.get("mim_side")),
                      _count("integrator.trim_units_a_switch", entry.get("trim_units_a_switch"), 1), fets)


BOOT_SWITCH_DEVICES = {"switch": "nfet", "recharge_nfet": "nfet", "charge_pfet": "pfet", "plate_nfet": "nfet",
                       "plate_pfet": "pfet", "follower_nfet": "nfet", "lift_nfet": "nfet", "pass_pfet": "pfet",
                       "pass_cascode_pfet": "pfet", "pass_pull_nfet": "nfet", "pass_pull_pfet": "pfet",
                       "cascode_nfet": "nfet", "gate_pull_nfet": "nfet", "logic_nfet": "nfet", "logic_pfet": "pfet"}


@dataclass(frozen=True)
class BootSwitch:
    capacitor_side: float
    fets: dict


def boot_switch(table=None):
    entry = section(table, "boot_switch", {*BOOT_SWITCH_DEVICES, "capacitor_side"})
    return BootSwitch(_positive("boot_switch.capacitor_side", entry.get("capacitor_side")),
                      groups("boot_switch", entry, BOOT_SWITCH_DEVICES))


CLOCKS_DEVICES = {"logic_nfet": "nfet", "logic_pfet": "pfet", "delay_nfet": "nfet", "delay_pfet": "pfet",
                  "delay_cap_nfet": "nfet", "delay_cap_pfet": "pfet", "driver_nfet": "nfet", "driver_pfet": "pfet",
                  "reset_driver_nfet": "nfet"}


def clocks(table=None):
    entry = section(table, "clocks", set(CLOCKS_DEVICES))
    return groups("clocks", entry, CLOCKS_DEVICES)


MULTIPLIER_DEVICES = {"reference_diode": "pfet", "reference_resistor_feed": "pfet", "reference_sense_load": "pfet",
                      "reference_nfet_feed": "pfet", "reference_nfet": "nfet", "reference_sense": "nfet",
                      "reference_gain": "nfet", "reference_startup": "nfet", "reference_sleep_nfet": "nfet",
                      "reference_sleep_pfet": "pfet", "reference_wake": "nfet", "tail": "nfet", "rf_pair": "nfet",
                      "fold_feed": "nfet", "fold_diode": "pfet", "fold_source": "pfet", "quad": "pfet",
                      "sink_feed": "pfet", "sink_tail": "nfet", "sink_diode": "nfet", "sink": "nfet",
                      "cm_pair": "nfet", "cm_tail": "nfet", "cm_load": "pfet", "cm_output": "pfet", "cm_bias": "nfet",
                      "dac_feed": "pfet", "dac_diode": "nfet", "dac_unit": "nfet", "dac_switch": "nfet",
                      "logic_nfet": "nfet", "logic_pfet": "pfet", "calibration_switch": "nfet"}
MULTIPLIER_COUNTS = {"offset_bits": 1, "rf_feed_bits": 1, "lo_feed_bits": 1, "offset_units": 1, "rf_feed_units": 1,
                     "lo_feed_units": 1, "reference_segments": 1}
MULTIPLIER_RESISTORS = ("load", "well", "split", "reference_resistor", "degeneration")
# mirrors whose currents scale by finger count need the finger of the device they copy
MULTIPLIER_MATCHED = {"tail": "reference_nfet", "fold_feed": "reference_nfet", "cm_tail": "reference_nfet",
                      "fold_source": "fold_diode", "sink": "sink_diode", "cm_bias": "reference_nfet",
                      "reference_resistor_feed": "reference_diode", "reference_sense_load": "reference_diode",
                      "reference_nfet_feed": "reference_diode", "sink_feed": "fold_diode", "sink_tail": "reference_nfet",
                      "dac_feed": "reference_diode", "dac_unit": "dac_diode"}


@dataclass(frozen=True)
class Multiplier:
    counts: dict
    resistors: dict
    reference_capacitor_side: float
    compensation_side: float
    fets: dict


def multiplier(table=None):
    entry = section(table, "multiplier", {*MULTIPLIER_DEVICES, *MULTIPLIER_COUNTS, *MULTIPLIER_RESISTORS,
                                          "reference_capacitor_side", "compensation_side"})
    counts = {key: _count(f"multiplier.{key}", entry.get(key), least) for key, least in MULTIPLIER_COUNTS.items()}
    resistors = {name: poly(f"multiplier.{name}", entry.get(name)) for name in MULTIPLIER_RESISTORS}
    fets = groups("multiplier", entry, MULTIPLIER_DEVICES)
    for name, copied in MULTIPLIER_MATCHED.items():
        if (fets[name].finger_width, fets[name].length) != (fets[copied].finger_width, fets[copied].length):
            raise SizeError(f"multiplier.{name} must have the finger of multiplier.{copied}, so that their currents "
                            "scale by finger count")
    return Multiplier(counts, resistors,
                      _positive("multiplier.reference_capacitor_side", entry.get("reference_capacitor_side")),
                      _positive("multiplier.compensation_side", entry.get("compensation_side")), fets)
