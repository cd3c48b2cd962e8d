import math
import tomllib
from pathlib import Path

import jinja2

from simstep.kit import ROOT

TEMPLATES = Path(__file__).resolve().parent / "templates"


class DesignError(Exception):
    pass


def load_design(kit, path=None):
    path = Path(path or ROOT / "designs" / f"att5_{kit.name}.toml")
    try:
        design = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DesignError(f"{path}: cannot read the design: {error}") from None
    if design.get("kit") != kit.name:
        raise DesignError(f"{path}: the design is for kit {design.get('kit')}, not {kit.name}")
    return design


def fingers(kit, width):
    return max(1, math.ceil(width / kit["switch"]["finger_w"] - 1e-9))


def array(prefix, start, end, shape):
    """Segments of an array of unit segments: 'parallel' strings of 'series' segments each."""
    segments = []
    for string in range(shape["parallel"]):
        for k in range(shape["series"]):
            a = start if k == 0 else f"{prefix.lower()}_{string + 1}_{k}"
            b = end if k == shape["series"] - 1 else f"{prefix.lower()}_{string + 1}_{k + 1}"
            segments.append({"name": f"{prefix}_{string + 1}_{k + 1}", "a": a, "b": b})
    return segments


def cell_netlist(kit, design, name, correction=None):
    """SPICE subcircuit of one cell, named as it is drawn (a cell without its correction pair gets '_nocorr')."""
    try:
        cell = dict(design["cell"][name])
    except KeyError:
        raise DesignError(f"the design has no cell {name}") from None
    if correction is not None and not correction:
        cell["correction"] = False
        name = f"{name}_nocorr"
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    template = environment.get_template(f"{cell['form']}_cell.spice.j2")
    return template.render(
        kit=kit.name, name=name, cell=cell, bias=design["bias"], l=kit["switch"]["l"],
        capacitor={"w": cell.get("correction_w", 0.0), "l": kit["gate_capacitor"]["l"],
                   "fingers": max(1, math.ceil(cell.get("correction_w", 0.0) / kit["gate_capacitor"]["finger_w"] - 1e-9))},
        nf={"bypass": fingers(kit, cell["w_bypass"]), "pad": fingers(kit, cell["w_pad"]), "shunt": fingers(kit, cell["w_shunt"])},
        series_array=array("Rs", "na", "rfout", cell["series"]),
        shunt_arrays={"1": array("Rp1", "rfin", "p1", cell["shunt"]), "2": array("Rp2", "rfout", "p2", cell["shunt"])},
    )
