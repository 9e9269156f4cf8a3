import os
from pathlib import Path

KITS = {"sky130A": "sky130"}


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: point it at the folder that holds sky130A")
    path = Path(root)
    if not path.is_dir():
        raise KitError(f"PDK_ROOT={root} is not a folder")
    return path


def kit_path(name="sky130A"):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}: only {', '.join(KITS)} is supported")
    path = pdk_root() / name
    if not (path / "libs.tech").is_dir():
        raise KitError(f"kit {name} is not installed under {path.parent} (no libs.tech)")
    return path


def magicrc(name="sky130A"):
    path = kit_path(name) / "libs.tech" / "magic" / f"{name}.magicrc"
    if not path.is_file():
        raise KitError(f"kit {name} has no Magic set-up at {path}")
    return path
