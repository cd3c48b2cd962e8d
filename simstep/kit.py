import math
import os
import tomllib
from fnmatch import fnmatchcase
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KITS = Path(__file__).resolve().parent / "kits"


class KitError(Exception):
    pass


class MissingKey(KitError, KeyError):
    """A key the code asks for and the kit file lacks. It is a KeyError too, so callers that catch one still do."""

    def __str__(self):
        return str(self.args[0])


class Table(dict):
    """A table of the kit file that names its own missing keys."""

    where = ""
    file = None

    def __missing__(self, key):
        raise MissingKey(f"{self.file}: {self.where}{key} is missing")


class Kit:
    def __init__(self, name, data, path):
        self.name = name
        self.data = data
        self.path = path

    def __getitem__(self, key):
        return self.data[key]

    def get(self, key, default=None):
        return self.data.get(key, default)

    def layer(self, name):
        try:
            layer, datatype = self.data["layers"][name]
        except KeyError:
            raise KitError(f"kit {self.name} has no layer {name}") from None
        return int(layer), int(datatype)

    @property
    def pdk_path(self):
        return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / self.data["pdk"]

    @property
    def model_library(self):
        return self.pdk_path / self.data["models"]

    def corners(self):
        """The locked sign-off corners of this kit."""
        path = ROOT / self.data["limits"]
        try:
            limits = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise KitError(f"{path}: {error}") from None
        return limits["corner"]

    def cross_corners(self):
        """Corners that pair a MOS process with the opposite resistor and capacitor corners, run by their own bench."""
        corners = self.data.get("cross_corner")
        if not corners:
            raise KitError(f"{self.path}: kit {self.name} has no cross_corner")
        locked = {corner["name"] for corner in self.corners()}
        for corner in corners:
            if corner["name"] in locked:
                raise KitError(f"{self.path}: cross corner {corner['name']} has the name of a locked corner")
        return [dict(corner) for corner in corners]


# FILE CONTENTS

REQUIRED = ("name", "pdk", "limits", "models", "characterisation", "devices", "switch", "gate_capacitor", "rf_segment",
            "bias_resistor", "layers", "isolation", "rules", "resistance")
TABLES = ("devices", "switch", "gate_capacitor", "rf_segment", "bias_resistor", "layers", "isolation", "rules",
          "rules.resistor", "rules.contact", "rules.mos", "rules.metal", "rules.via", "rules.tiler",
          "rules.metal.li", "rules.metal.met*", "rules.via.*", "resistance", "resistance.sheet", "resistance.via",
          "resistance.height")
KEYS = {
    "devices": ("switch", "rf_resistor", "bias_resistor", "gate_capacitor"),
    "switch": ("l", "finger_w", "bias"),
    "gate_capacitor": ("l", "finger_w", "w", "fingers"),
    "rf_segment": ("w", "min_l", "max_head_share"),
    "bias_resistor": ("w", "min_l"),
    "rules": ("resistor", "contact", "mos", "metal", "via", "tiler"),
    "resistance": ("sheet", "via", "height"),
}
NAMES = ("name", "pdk", "limits", "models", "characterisation", "devices.*", "rules.via.*.below", "rules.via.*.above",
         "rules.tiler.strap_top")
WHOLE = ("gate_capacitor.fingers", "rules.tiler.column_contacts")
CHECKED = ("name", "pdk", "limits", "models", "characterisation", "devices", "layers", "switch", "gate_capacitor",
           "rf_segment", "bias_resistor", "isolation", "rules", "resistance")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("low", "high")
CROSS_KEYS = ("name", "process", "vdd", "temp", "res", "cap")


def _shown(value):
    return f'"{value}"' if isinstance(value, str) else repr(value)


def _number(value, whole=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return False
    return isinstance(value, int) if whole else math.isfinite(value)


def _matches(where, patterns):
    """Whether a dotted key path matches one of the patterns, level for level."""
    depth = where.count(".")
    return any(pattern.count(".") == depth and fnmatchcase(where, pattern) for pattern in patterns)


def _kind(where):
    for kind, patterns in (("table", TABLES), ("name", NAMES), ("layer and datatype pair", ("layers.*",)),
                           ("whole number", WHOLE)):
        if _matches(where, patterns):
            return kind
    return "number"


def check(data, path):
    """Refuses a kit file that lacks a table or key the code reads, or holds a value of the wrong type there."""

    def walk(value, where):
        kind = _kind(where)
        if kind == "table" and isinstance(value, dict):
            for key, inner in value.items():
                walk(inner, f"{where}.{key}")
            return
        if kind == "name":
            right = isinstance(value, str)
        elif kind == "layer and datatype pair":
            right = isinstance(value, list) and len(value) == 2 and all(_number(item, whole=True) for item in value)
        elif kind == "table":
            right = False
        else:
            items = value if isinstance(value, list) and value else [value]
            right = all(_number(item, kind == "whole number") for item in items)
        if not right:
            raise KitError(f"{path}: {where} is {_shown(value)}, not a {kind}")

    for key in REQUIRED:
        if key not in data:
            raise KitError(f"{path}: {key} is missing")
    for table, keys in KEYS.items():
        for key in keys:
            if isinstance(data[table], dict) and key not in data[table]:
                raise KitError(f"{path}: {table}.{key} is missing")
    for key in CHECKED:
        walk(data[key], key)
    if "cross_corner" in data:
        _check_cross(data["cross_corner"], path)


def _check_cross(corners, path):
    if not isinstance(corners, list) or not corners or not all(isinstance(corner, dict) for corner in corners):
        raise KitError(f"{path}: cross_corner is {_shown(corners)}, not an array of tables")
    names = set()
    for index, corner in enumerate(corners):
        where = f"cross_corner[{index}]"
        for key in CROSS_KEYS:
            if key not in corner:
                raise KitError(f"{path}: {where}.{key} is missing")
        for key, value in corner.items():
            if key == "name":
                right, kind = isinstance(value, str) and value.isidentifier(), "name"
            elif key == "process":
                right, kind = value in PROCESSES, f"process ({', '.join(PROCESSES)})"
            elif key in ("res", "cap"):
                right, kind = value in PASSIVES, f"passive corner ({', '.join(PASSIVES)})"
            elif key == "vdd":
                right, kind = _number(value) and value > 0, "positive number"
            elif key == "temp":
                right, kind = _number(value), "number"
            else:
                raise KitError(f"{path}: {where}.{key} is not a key of a cross corner ({', '.join(CROSS_KEYS)})")
            if not right:
                raise KitError(f"{path}: {where}.{key} is {_shown(value)}, not a {kind}")
        if corner["name"] in names:
            raise KitError(f"{path}: {where}.name \"{corner['name']}\" is given twice")
        names.add(corner["name"])


def _tables(value, where, path):
    if not isinstance(value, dict):
        return value
    table = Table({key: _tables(inner, f"{where}{key}.", path) for key, inner in value.items()})
    table.where, table.file = where, path
    return table


def load(name, folder=KITS):
    path = Path(folder) / f"{name}.toml"
    if not path.is_file():
        known = sorted(p.stem for p in Path(folder).glob("*.toml") if "_" not in p.stem)
        raise KitError(f"no kit named {name} (known: {', '.join(known) or 'none'})")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"{path}: cannot read the kit file: {error}") from None
    check(data, path)
    if data["name"] != name:
        raise KitError(f"{path}: the kit file names itself {data['name']}, not {name}")
    return Kit(name, _tables(data, "", path), path)
