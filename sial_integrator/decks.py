import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import jinja2

from . import kit as kits

LIMITS = Path("signoff/correlator.limits.toml")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "low", "high")
QUOTES = "\"'"


class DeckError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    params: tuple = ()

    def __str__(self):
        passives = f", res {self.res}, cap {self.cap}" if self.res != "typ" else ""
        return f"{self.name} ({self.process}, {self.vdd:g} V, {self.temp:g} C{passives})"


def _corner(entry):
    name = entry.get("name")
    if not isinstance(name, str) or not re.fullmatch(r"\w+", name):
        raise DeckError(f"a corner needs a name of letters, digits and _, not {name!r}")
    process = entry.get("process")
    if process not in PROCESSES:
        raise DeckError(f"corner {name}: process {process!r} is not one of {', '.join(PROCESSES)}")
    res, cap = entry.get("res", "typ"), entry.get("cap", "typ")
    if res not in PASSIVES or cap not in PASSIVES:
        raise DeckError(f"corner {name}: res and cap are each one of {', '.join(PASSIVES)}")
    values = {}
    for key in ("vdd", "temp"):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DeckError(f"corner {name}: {key} = {value!r} is not a number")
        values[key] = float(value)
    if values["vdd"] <= 0:
        raise DeckError(f"corner {name}: vdd = {values['vdd']:g} must be above zero")
    params = entry.get("params", {})
    if not isinstance(params, dict):
        raise DeckError(f"corner {name}: params is a table")
    return Corner(name, process, values["vdd"], values["temp"], res, cap, tuple(sorted(params.items())))


def corners(path=LIMITS):
    """The corners of the specification, by name, in the order written."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DeckError(f"no specification at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise DeckError(f"{path} is not TOML: {error}") from None
    found = {}
    for entry in table.get("corner", []):
        corner = _corner(entry)
        if corner.name in found:
            raise DeckError(f"corner {corner.name} is written twice in {path}")
        found[corner.name] = corner
    if not found:
        raise DeckError(f"{path} has no [[corner]]")
    return found


def crossings(spec):
    """The points between the specification's corners that its ranges allow.

    ff goes hot at the lowest supply. sf and fs go cold at the lowest supply, where the rail pins,
    and hot at the highest, where the current peaks. Their passives are typical.
    """
    low, high = min(c.vdd for c in spec.values()), max(c.vdd for c in spec.values())
    cold, hot = min(c.temp for c in spec.values()), max(c.temp for c in spec.values())
    fast_hot = [c for c in spec.values() if c.process == "ff" and c.temp == hot]
    if not fast_hot:
        raise DeckError("the specification has no hot ff corner to cross")
    found = {"ff_hot_low_supply": Corner("ff_hot_low_supply", "ff", low, hot, fast_hot[0].res, fast_hot[0].cap)}
    for process in ("sf", "fs"):
        found[f"{process}_cold"] = Corner(f"{process}_cold", process, low, cold)
        found[f"{process}_hot"] = Corner(f"{process}_hot", process, high, hot)
    return found


def corner(name, path=LIMITS):
    spec = corners(path)
    every = {**spec, **crossings(spec)}
    if name not in every:
        raise DeckError(f"unknown corner {name!r}: the corners are {', '.join(every)}")
    return every[name]


def _section(library, name):
    text = library.read_text()
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*\n(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise DeckError(f"{library} has no section {name}")
    for line in match[1].splitlines():
        words = line.split()
        if line.startswith(".include "):
            yield f".include {library.parent / words[1].strip(QUOTES)}"
        elif line.startswith(".lib "):
            yield from _section(library.parent / words[1].strip(QUOTES), words[2])
        elif line.startswith(".param"):
            yield line


def models(corner, kit="sky130A", mismatch=False):
    """Lines that load the kit's models at the corner."""
    library = kits.kit_path(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise DeckError(f"kit {kit} has no combined model library at {library}")
    section = corner.process + ("_mm" if mismatch else "")
    if corner.res == "typ" and corner.cap == "typ":
        return [f".lib {library} {section}"]
    # the kit pairs its res and cap corners with tt only, so the section is written out with them swapped in
    lines = []
    for line in _section(library, section):
        line = line.replace("res_typical__cap_typical", f"res_{_name(corner.res)}__cap_{_name(corner.cap)}")
        line = line.replace("parameters_res_nom", f"parameters_res_{_short(corner.res)}")
        lines.append(line.replace("parameters_cap_nom", f"parameters_cap_{_short(corner.cap)}"))
    if not any(f"res_{_short(corner.res)}" in line for line in lines):
        raise DeckError(f"section {section} names no passive corner to replace")
    return lines


def _name(part):
    return {"typ": "typical"}.get(part, part)


def _short(part):
    return {"typ": "nom"}.get(part, part)


def environment():
    return jinja2.Environment(loader=jinja2.PackageLoader("sial_integrator", "templates"), undefined=jinja2.StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def render(template, corner, seed=1, kit="sky130A", mismatch=False, **context):
    if not isinstance(corner, Corner):
        raise DeckError(f"{corner!r} is not a corner")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise DeckError(f"seed {seed!r} must be a whole number of 1 or more")
    try:
        return environment().get_template(template).render(corner=corner, seed=seed, models=models(corner, kit, mismatch), **context)
    except jinja2.TemplateNotFound:
        raise DeckError(f"no deck template {template}") from None
    except jinja2.UndefinedError as error:
        raise DeckError(f"template {template}: {error}") from None


def bench(path, corner, netlists, seed=1, kit="sky130A", mismatch=False, **params):
    """A bench deck of benches/ at a corner, as the sign-off tool runs it: models, the cells' netlists, then the bench."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise DeckError(f"no bench deck at {path}") from None
    if not lines or not lines[0].startswith("*"):
        raise DeckError(f"{path} does not start with a title line")
    ends = [n for n, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise DeckError(f"{path} has no .end")
    body = "\n".join(lines[1:ends[-1]])
    return render("bench.j2", corner, seed, kit, mismatch, title=lines[0][1:].strip(), netlists=[Path(n).resolve() for n in netlists],
                  params=params, bench=body)
