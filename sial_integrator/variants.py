"""Study copies of the integrator: the committed sizes with changes, and the core that the first cut gave before the
network was rebuilt for its linear range."""

import copy
from pathlib import Path

from . import calibration, schematic, sizes

# the core of commit eb5881e: a network of gm_cell-sized units at r = 0.5 (two self-connected, two cross-coupled),
# the 1.10 um trim unit, 12.40 um MIMs, nineteen rail units and the narrower reset switch, with its sign-off run's codes
EARLIER_CELLS = {
    "gm_net": {"nfet": {"finger_width": 8.0, "fingers": 2, "length": 0.15},
               "pfet": {"finger_width": 16.0, "fingers": 2, "length": 0.15}},
    "gm_trim": {"nfet": {"finger_width": 1.1, "fingers": 1, "length": 0.15},
                "pfet": {"finger_width": 2.2, "fingers": 1, "length": 0.15}},
    "bias": {"rail_units": 19},
    "integrator": {"reset_short": {"fingers": 2}, "reset_tie": {"fingers": 1}},
}
EARLIER_CUT = {"integrator": {"self_units": 2, "cross_units": 2, "mim_side": 12.4}}
EARLIER_CODES = {"typical": 13, "slow_hot": 9, "slow_cold": 8, "fast_cold": 19, "fast_hot": 26}
CELLS = ("gm_cell", "gm_net", "gm_trim", "bias", "boot_switch", "clocks")


class VariantError(ValueError):
    pass


def merged(base, changes):
    """A deep copy of base with the tables of changes merged in; a key that base lacks is refused."""
    result = copy.deepcopy(base)
    for key, value in changes.items():
        if key not in result:
            raise VariantError(f"no {key} to change")
        if isinstance(value, dict):
            if not isinstance(result[key], dict):
                raise VariantError(f"{key} is not a table")
            result[key] = merged(result[key], value)
        else:
            result[key] = value
    return result


def tables(cells=None, cut=None):
    """The drawn table and the first cut's sizes with changes, checked by the sizes readers."""
    table = merged(sizes.load(), cells or {})
    found = merged(sizes.first_cut(), cut or {})
    sizes.integrator(table, found)
    sizes.bias(table)
    return table, found


def earlier():
    return tables(EARLIER_CELLS, EARLIER_CUT)


def earlier_codes(corner):
    trim = EARLIER_CODES[corner]
    return calibration.Codes(trim, trim + 2, 0, 0)


def write(folder, table, cut, hold=True, integrator=None):
    """The netlists that an integrator bench includes, written into folder, with the integrator text given or
    written from the tables; returns their paths in include order."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    texts = {name: schematic.inverter(name, table) for name in ("gm_cell", "gm_net", "gm_trim")}
    texts |= {"bias": schematic.bias(table), "boot_switch": schematic.boot_switch(table), "clocks": schematic.clocks(table),
              "integrator": integrator if integrator is not None else schematic.integrator(table, cut, hold)}
    paths = []
    for name, text in texts.items():
        path = folder / f"{name}.spice"
        path.write_text(text)
        paths.append(path)
    return paths
