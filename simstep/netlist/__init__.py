import math
import numbers
import tomllib
from dataclasses import dataclass
from pathlib import Path

import jinja2

from simstep.characterisation import TableError, load_table
from simstep.junction import junction
from simstep.kit import ROOT

TEMPLATES = Path(__file__).resolve().parent / "templates"
HEADS_CORNER = "tt"         # corner of the head share limit
TOLERANCE = 1e-9


class DesignError(ValueError):
    pass


# TOPOLOGY

@dataclass(frozen=True)
class Switch:
    name: str
    d: str
    s: str
    width: str              # design key of its width
    feed: str               # gate feed
    tag: str                # suffix of its bias nodes and resistors


@dataclass(frozen=True)
class Form:
    title: str
    keys: tuple
    switches: tuple
    arrays: tuple           # (prefix, start, end, design key)
    corrections: tuple      # (side, plate on the RF side, plate on the switch side)


BYPASS = Switch("Sb", "rfin", "rfout", "w_bypass", "cb", "b")
PAD = Switch("Sa", "rfin", "na", "w_pad", "c", "a")
SHUNT = Switch("Ssh1", "p1", "vss", "w_shunt", "c", "s1")

FORMS = {
    "pi": Form(
        "switched pi",
        ("segment_l", "series", "shunt", "w_bypass", "w_pad", "w_shunt", "correction", "correction_w"),
        (BYPASS, PAD, SHUNT, Switch("Ssh2", "p2", "vss", "w_shunt", "c", "s2")),
        (("Rs", "na", "rfout", "series"), ("Rp1", "rfin", "p1", "shunt"), ("Rp2", "rfout", "p2", "shunt")),
        (("1", "rfin", "p1"), ("2", "rfout", "p2")),
    ),
    "t": Form(
        "switched T",
        ("segment_l", "series", "shunt", "w_bypass", "w_pad", "w_shunt", "correction", "correction_w"),
        (BYPASS, PAD, SHUNT),
        (("R1a", "na", "m", "series"), ("R1b", "m", "rfout", "series"), ("R2", "m", "p1", "shunt")),
        (("1", "m", "p1"),),
    ),
    "bridged_t": Form(
        "switched bridged T",
        ("segment_l", "bridge", "arm", "shunt", "w_bypass", "w_pad", "w_shunt", "correction", "correction_w"),
        (BYPASS, PAD, SHUNT),
        (("Rb", "na", "rfout", "bridge"), ("Ra1", "na", "m", "arm"), ("Ra2", "m", "rfout", "arm"),
         ("Rsh", "m", "p1", "shunt")),
        (("1", "m", "p1"),),
    ),
    "switched_path": Form(
        "switched path with a fixed pi pad",
        ("segment_l", "series", "shunt", "w_bypass", "w_pad"),
        (BYPASS, Switch("Sa1", "rfin", "na", "w_pad", "c", "a1"), Switch("Sa2", "nb", "rfout", "w_pad", "c", "a2")),
        (("Rs", "na", "nb", "series"), ("Rp1", "na", "vss", "shunt"), ("Rp2", "nb", "vss", "shunt")),
        (),
    ),
}
COMMON_KEYS = ("form", "step_db")


def form_of(cell):
    """The cell's topology; a pi whose series array is {series = 0, parallel = 0} has its pad switch as series arm."""
    form = FORMS[cell["form"]]
    if cell["form"] != "pi" or cell["series"] != {"series": 0, "parallel": 0}:
        return form
    switches = tuple(Switch(s.name, s.d, "rfout", s.width, s.feed, s.tag) if s is PAD else s for s in form.switches)
    return Form(form.title, form.keys, switches, form.arrays[1:], form.corrections)


# DESIGN FILE

def load_design(kit, path=None):
    path = Path(path or ROOT / "designs" / f"att5_{kit.name}.toml")
    try:
        design = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DesignError(f"{path}: cannot read the design: {error}") from None
    if design.get("kit") != kit.name:
        raise DesignError(f"{path}: the design is for kit {design.get('kit')}, not {kit.name}")
    return design


# CHECKS

def _number(value):
    return not isinstance(value, bool) and isinstance(value, numbers.Real) and math.isfinite(value)


def fingers(kit, width, device="switch"):
    """Finger count of a switch or gate capacitor; the width must be a whole number of the kit's fingers."""
    finger_w = kit[device]["finger_w"]
    count = width / finger_w if _number(width) else math.nan
    if not count >= 1 - TOLERANCE or abs(count - round(count)) > TOLERANCE * max(1, count):
        raise DesignError(f"{width!r} um is not a whole number of {finger_w:g} um {device} fingers")
    return round(count)


def shortest_segment(kit, table):
    """Least segment length on the grid whose heads are at most the kit's share of the segment at tt."""
    grid = kit["rules"]["resistor"]["grid"]
    share = kit["rf_segment"]["max_head_share"]
    try:
        line = table["corner"][HEADS_CORNER]["rf_segment"]
        heads, per_um = line["heads"], line["per_um"]
    except (KeyError, TypeError):
        raise DesignError(f"the characterisation table has no rf_segment line at {HEADS_CORNER}") from None
    if not (_number(heads) and _number(per_um) and per_um > 0):
        raise DesignError(f"the characterisation table's {HEADS_CORNER}.rf_segment is not a pair of numbers")
    bound = max(heads * (1 - share) / (share * per_um), kit["rf_segment"]["min_l"])
    return round(math.ceil(bound / grid - 1e-6) * grid, 6)


def check_segment(kit, table, l):
    grid = kit["rules"]["resistor"]["grid"]
    if not _number(l) or l <= 0:
        raise DesignError(f"segment_l = {l!r} is not a positive length in um")
    if abs(l / grid - round(l / grid)) > 1e-6:
        raise DesignError(f"segment_l = {l:g} um is off the {grid:g} um grid")
    shortest = shortest_segment(kit, table)
    if l < shortest - TOLERANCE:
        raise DesignError(f"segment_l = {l:g} um is under {shortest:g} um, so its heads exceed "
                          f"{kit['rf_segment']['max_head_share']:g} of the segment at {HEADS_CORNER}")


def check_shape(shape, key, empty=False):
    """An array shape {series, parallel} of whole counts; `empty` admits {0, 0}."""
    if not isinstance(shape, dict) or set(shape) != {"series", "parallel"}:
        raise DesignError(f"{key} = {shape!r} is not a table of series and parallel alone")
    for count in shape.values():
        if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 0:
            raise DesignError(f"{key} = {shape!r} holds a count that is not a whole number of at least 0")
    if empty and shape["series"] == shape["parallel"] == 0:
        return
    if 0 in shape.values():
        raise DesignError(f"{key} = {shape!r} has no segments")


def check_cell(kit, table, cell):
    """Refuses a cell whose form is unknown, whose keys are missing or whose sizes are off the kit's grids."""
    if cell.get("form") not in FORMS:
        raise DesignError(f"unknown form {cell.get('form')!r} (known: {', '.join(FORMS)})")
    missing = [key for key in COMMON_KEYS + FORMS[cell["form"]].keys if key not in cell]
    if missing:
        raise DesignError(f"a {cell['form']} cell needs {', '.join(missing)}")

    form = FORMS[cell["form"]]
    for key in sorted({switch.width for switch in form.switches}):
        try:
            fingers(kit, cell[key])
        except DesignError as error:
            raise DesignError(f"{key}: {error}") from None
    for key in sorted({key for *_, key in form.arrays}):
        check_shape(cell[key], key, empty=cell["form"] == "pi" and key == "series")
    check_segment(kit, table, cell["segment_l"])
    if form.corrections:
        if not isinstance(cell["correction"], bool):
            raise DesignError(f"correction = {cell['correction']!r} is neither true nor false")
        if cell["correction"]:
            try:
                fingers(kit, cell["correction_w"], "gate_capacitor")
            except DesignError as error:
                raise DesignError(f"correction_w: {error}") from None


# DEVICES

def array(prefix, start, end, shape):
    """Segments of an array of unit segments: 'parallel' strings of 'series' segments each."""
    segments = []
    for string in range(shape["parallel"]):
        for k in range(shape["series"]):
            a = start if k == 0 else f"{prefix.lower()}_{string + 1}_{k}"
            b = end if k == shape["series"] - 1 else f"{prefix.lower()}_{string + 1}_{k + 1}"
            segments.append({"name": f"{prefix}_{string + 1}_{k + 1}", "a": a, "b": b})
    return segments


# NETLIST

def cell_netlist(kit, design, name, correction=None, origin=None, header=True):
    """SPICE subcircuit of one cell, named as it is drawn (a cell without its correction pair gets '_nocorr').

    The header line says what generated it: `origin`, or else the build of the kit's committed design.
    """
    try:
        cell = dict(design["cell"][name])
    except KeyError:
        raise DesignError(f"the design has no cell {name}") from None
    if correction is not None and not correction:
        cell["correction"] = False
        name = f"{name}_nocorr"
    try:
        table = load_table(kit)
    except TableError as error:
        raise DesignError(str(error)) from None
    try:
        check_cell(kit, table, cell)
    except DesignError as error:
        raise DesignError(f"cell {name}: {error}") from None

    form = form_of(cell)
    switches = {}
    for switch in form.switches:
        nf = fingers(kit, cell[switch.width])
        switches[switch.name] = {
            "name": switch.name, "d": switch.d, "s": switch.s, "w": cell[switch.width], "nf": nf,
            "junction": junction(kit, cell[switch.width] / nf, nf), "feed": switch.feed, "tag": switch.tag,
            "gate": f"g{switch.tag}", "body": f"b{switch.tag}", "well": f"w{switch.tag}",
        }
    capacitor = None
    if form.corrections and cell["correction"]:
        nf = fingers(kit, cell["correction_w"], "gate_capacitor")
        capacitor = {"w": cell["correction_w"], "l": kit["gate_capacitor"]["l"], "fingers": nf,
                     "junction": junction(kit, cell["correction_w"] / nf, nf)}

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    template = environment.get_template(f"{cell['form']}_cell.spice.j2")
    return template.render(
        kit=kit.name, origin=origin, header=header, name=name, cell=cell, title=form.title, bias=design["bias"],
        l=kit["switch"]["l"], switches=switches, capacitor=capacitor,
        arrays={prefix: array(prefix, start, end, cell[key]) for prefix, start, end, key in form.arrays},
        corrections={side: {"side": side, "x": x, "y": y} for side, x, y in form.corrections},
    )
