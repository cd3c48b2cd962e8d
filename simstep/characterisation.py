import math
import tomllib

from simstep import spice
from simstep.kit import ROOT

FINGERS = 10
VDS = 0.01                  # V across the swept switch and the resistors
HELD_VDS = 0.05             # V across the on switch at the point held out of the triode fit
FREQUENCY = 2e9             # Hz, off and gate capacitance
FIT_BELOW_VDD = (0.2, 0.05)  # V below vdd, gate window of the mu_n*Cox fit
LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0)

RESISTORS = ("rf_segment", "bias_resistor")
SWITCH_KEYS = ("r_on_w", "r_held_w", "mu_n_cox", "vth", "c_off", "c_g")
CAPACITOR_KEYS = ("c_vdd", "c_zero")
RESISTOR_KEYS = ("heads", "per_um")


class TableError(Exception):
    pass


def command(kit):
    return f"python -m simstep.characterise --kit {kit.name}"


def setup(kit):
    """The conditions every corner is measured under, as written at the head of the table."""
    switch = kit["switch"]
    capacitor = kit["gate_capacitor"]
    return {
        "switch": kit["devices"]["switch"],
        "w": switch["finger_w"] * FINGERS,
        "l": switch["l"],
        "nf": FINGERS,
        "bias": switch["bias"],
        "vds": VDS,
        "held_vds": HELD_VDS,
        "fit_below_vdd": list(FIT_BELOW_VDD),
        "frequency": FREQUENCY,
        "gate_capacitor": kit["devices"]["gate_capacitor"],
        "capacitor_w": capacitor["w"],
        "capacitor_l": capacitor["l"],
        "capacitor_nf": capacitor["fingers"],
        "rf_segment": kit["devices"]["rf_resistor"],
        "bias_resistor": kit["devices"]["bias_resistor"],
        "lengths": list(LENGTHS),
    }


def table_path(kit):
    return ROOT / kit["characterisation"]


def load_table(kit):
    """The kit's characterisation, checked against its locked corners and its devices."""
    path = table_path(kit)
    again = f"run `{command(kit)}`"
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TableError(f"{path}: no characterisation table; {again}") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: cannot read the characterisation table ({error}); {again}") from None

    def fail(what):
        raise TableError(f"{path}: {what}; {again}")

    def number(value, where, positive=True):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            fail(f"{where} is not a number")
        if positive and value <= 0:
            fail(f"{where} is {value}, not positive")
        return float(value)

    def numbers(section, keys, where, positive=True):
        if not isinstance(section, dict):
            fail(f"{where} is missing")
        for key in keys:
            if key not in section:
                fail(f"{where} has no {key}")
            number(section[key], f"{where}.{key}", positive)

    if table.get("kit") != kit.name:
        fail(f"the table is for kit {table.get('kit')}, not {kit.name}")
    if table.get("setup") != setup(kit):
        fail("the table was measured on other devices or conditions than the kit now gives")

    corners = table.get("corner")
    if not isinstance(corners, dict):
        fail("the table has no corners")
    for corner in kit.corners():
        name = corner["name"]
        entry = corners.get(name)
        if not isinstance(entry, dict):
            fail(f"the table has no corner {name}")
        try:
            passive = spice.passives(corner)
        except spice.SpiceError as error:
            fail(str(error))
        locked = (corner["process"], float(corner["vdd"]), float(corner["temp"]), *passive)
        held = tuple(entry.get(key) for key in ("process", "vdd", "temp", "res", "cap"))
        if held != locked:
            fail(f"corner {name} was measured at {held}, not at the locked {locked}")
        numbers(entry.get("switch"), SWITCH_KEYS, f"{name}.switch")
        numbers(entry.get("gate_capacitor"), CAPACITOR_KEYS, f"{name}.gate_capacitor")
        curve = entry["gate_capacitor"]
        if not isinstance(curve.get("vg"), list) or not isinstance(curve.get("c"), list) or len(curve["vg"]) != len(curve["c"]) or len(curve["c"]) < 2:
            fail(f"{name}.gate_capacitor has no C-V curve of equal lengths")
        for k, (vg, c) in enumerate(zip(curve["vg"], curve["c"])):
            number(vg, f"{name}.gate_capacitor.vg[{k}]", positive=False)
            number(c, f"{name}.gate_capacitor.c[{k}]")
        for resistor in RESISTORS:
            numbers(entry.get(resistor), ("per_um",), f"{name}.{resistor}")
            numbers(entry[resistor], ("heads",), f"{name}.{resistor}", positive=False)
            points = entry[resistor]
            if not isinstance(points.get("l"), list) or not isinstance(points.get("ohm"), list) or len(points["l"]) != len(points["ohm"]):
                fail(f"{name}.{resistor} has no points of equal lengths")
            for k, (length, ohm) in enumerate(zip(points["l"], points["ohm"])):
                number(length, f"{name}.{resistor}.l[{k}]")
                number(ohm, f"{name}.{resistor}.ohm[{k}]")
    return table
