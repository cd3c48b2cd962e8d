import copy
import math
import numbers
import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from simstep import netlist
from simstep.kit import ROOT, KitError
from simstep.sizing import bias as gates
from simstep.sizing import model, optimise, order, study

Z0 = 50.0
CORNERS = optimise.CORNERS
FIGURES = ("step_db", "ref_il_db", "phase_step_deg", "s11_db")
STUDY_FIGURES = ("step_error_db", "step_low_db", "step_high_db", "step_spread_db", "ref_il_db", "phase_step_deg",
                 "s11_db")
BIAS_KEYS = ("r_gate_l", "r_body_l", "r_well_l", "r_cap_l")
BIAS_VALUES = ("r_gate", "r_body", "r_well", "r_cap", "settle_ns")
DECIMALS = 4                # of the figures written


@dataclass
class Sized:
    kit: object
    band: tuple
    design: dict
    studies: dict                                   # {cell: study entry}
    bias: dict
    prediction: dict = field(default_factory=dict)  # {cell: {corner: figures}} at the band edges and centre
    spice: dict = field(default_factory=dict)       # {cell: {corner: figures}} of the extracted cells, same frequencies
    block: dict = field(default_factory=dict)       # predicted worst-corner figures of the block in its order
    correction_from: float = study.CORRECTION_FROM  # dB, least step studied with the correction pair
    table: dict = field(default=None, repr=False)   # the drawn table the cells were sized on

    @property
    def frequencies(self):
        return (self.band[0], centre(self.band), self.band[1])


def centre(band):
    return (band[0] + band[1]) / 2


# SIZING

def size(kit, steps, band, folder=None, workers=None, correction_from=study.CORRECTION_FROM):
    """Study, bias and cell order of every step on the drawn primitives at the locked and cross corners; the design
    stays in memory."""
    folder = Path(folder or ROOT / "build" / "size" / kit.name)
    table = model.load_drawn(kit)
    corners = model.corners_of(table)
    studies = study.study(kit, table, steps, band, workers=workers, correction_from=correction_from)
    cells = {study.cell_name(step): copy.deepcopy(entry["results"][entry["chosen"]].cell)
             for step, entry in studies.items()}

    # The gate settling is predicted on the schematic switch, whose channel the model can turn part-way on. The
    # study runs with the kit's characterisation feeds, so each chosen cell is polished again on the sized bias,
    # and the bias is sized once more on the result.
    schematic = model.load_table(kit, folder / "supplement")
    sized_bias = gates.size(kit, schematic, cells)
    for step, entry in studies.items():
        refined = optimise.refine(kit, table, entry["results"][entry["chosen"]], band,
                                  {key: sized_bias[key] for key in BIAS_KEYS})
        cells[study.cell_name(step)] = copy.deepcopy(refined.cell)
    sized_bias = gates.size(kit, schematic, cells)
    design = {"kit": kit.name, "z0": Z0, "band": [float(band[0]), float(band[1])],
              "bias": {key: sized_bias[key] for key in BIAS_KEYS}, "cell": cells}
    sized = Sized(kit, tuple(band), design, {study.cell_name(step): entry for step, entry in studies.items()},
                  sized_bias, correction_from=correction_from, table=table)
    for name, cell in cells.items():
        sized.prediction[name] = model.figures(model.predict(kit, table, cell, corners=corners,
                                                             frequencies=sized.frequencies, bias=design["bias"]))

    # Cell order along the line, only when every cell of att5 was sized
    if set(order.BITS) <= set(cells):
        abcd = order.cell_abcd(kit, table, design, corners)
        design["order"], sized.block, _ = order.choose(abcd, corners)
    return sized


# CORNER TABLE

spread_target = optimise.spread_target


STATE31_TARGET = 0.4        # dB of spread
RANGE_DB = 15.5


def corner_table(figures, frequencies, edges):
    """Step per corner at the band edges, its spread, and the spread target, of {cell: {corner: figures}}."""
    picks = [frequencies.index(edge) for edge in edges]
    rows = {}
    for name, corners in figures.items():
        steps = {corner: [corners[corner]["step_db"][k] for k in picks] for corner in corners}
        values = [value for row in steps.values() for value in row]
        rows[name] = {"steps": steps, "spread": max(values) - min(values)}
    return rows


def state31(figures, frequencies, edges):
    """Sum of the cells' steps per corner and band edge, and its spread."""
    picks = [frequencies.index(edge) for edge in edges]
    corners = next(iter(figures.values())).keys()
    sums = {corner: [sum(figures[name][corner]["step_db"][k] for name in figures) for k in picks] for corner in corners}
    values = [value for row in sums.values() for value in row]
    return {"sums": sums, "spread": max(values) - min(values)}


# TARGETS

def locked_rows(kit):
    """The kit's locked ac rows that the block prediction answers, stretch rows and sampled rows left out."""
    path = ROOT / kit["limits"]
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"{path}: cannot read the locked limits: {error}") from None
    specs = limits.get("spec", [])
    if not isinstance(specs, list):
        raise KitError(f"{path}: spec is not a list of rows")
    rows = []
    for spec in specs:
        if not (isinstance(spec, dict) and isinstance(spec.get("name"), str) and isinstance(spec.get("figure"), str)):
            raise KitError(f"{path}: a spec row without a name or figure")
        if not spec["figure"].startswith("ac.") or spec.get("stretch") or "samples" in spec:
            continue
        bounds = {key: spec[key] for key in ("min", "max") if key in spec}
        if not bounds or not all(_finite(value) for value in bounds.values()):
            raise KitError(f"{path}: spec {spec['name']} has no min or max that is a number")
        rows.append({"name": spec["name"], "figure": spec["figure"][len("ac."):], "unit": spec.get("unit", ""),
                     **bounds})
    if not rows:
        raise KitError(f"{path}: no locked ac row to hold the block prediction against")
    return rows


def shortfalls(sized, rows=(), extracted=None, agreement=None):
    """Lines naming each locked row and each of the tool's own targets that the sizing's figures miss, with the
    extracted re-centring and the model's agreement with the extracted cells where given.

    A figure that is not a number misses, so every comparison is written as the negation of a pass."""
    lines = []
    frequencies = sized.frequencies
    edges = (frequencies[0], frequencies[2])

    # Spread of each step over the corners, and of state 31
    for source, figures in (("model", sized.prediction), ("extracted", sized.spice)):
        if not figures:
            continue
        for name, row in corner_table(figures, frequencies, edges).items():
            target = spread_target(sized.design["cell"][name]["step_db"])
            if not row["spread"] < target:
                lines.append(f"{name} ({source}): step spread {row['spread']:.3f} dB over the corners and band "
                             f"edges, target under {target:.3f} dB")
        if len(sized.design["cell"]) > 1:
            total = state31(figures, frequencies, edges)
            least = min(min(values) for values in total["sums"].values())
            if not total["spread"] < STATE31_TARGET:
                lines.append(f"state 31 ({source}): spread {total['spread']:.3f} dB over the corners and band edges, "
                             f"target under {STATE31_TARGET} dB")
            if not least >= RANGE_DB:
                lines.append(f"state 31 ({source}): sum of the steps {least:.3f} dB at least, "
                             f"target at least {RANGE_DB} dB")

    # Block at its worst corner
    if rows and not sized.block:
        lines.append("no block prediction to hold against the locked rows")
    if sized.block:
        lines += row_misses(sized.block, rows)
        ports = (sized.block["s11_max_db"], sized.block["s22_max_db"])
        if not all(value <= order.REFLECTION_TARGET for value in ports):
            lines.append(f"cell order: reflection {ports[0]:.2f} dB at rfin and {ports[1]:.2f} dB at rfout at worst, "
                         f"target at most {order.REFLECTION_TARGET:g} dB")

    # Extracted re-centring
    for name, result in (extracted or {}).items():
        if not result.reached or result.phase_reached is False:
            lines.append(f"{name} on its extracted layout: {result.note}")
    if extracted and agreement is None:
        lines.append("no comparison of the model with the extracted cells")
    if agreement is not None:
        lines += agreement.misses()
    return lines


def row_misses(block, rows):
    """Lines naming each locked row that the block's worst-corner figures miss; a missing figure misses."""
    lines = []
    for row in rows:
        value = block.get(row["figure"])
        if value is None:
            lines.append(f"locked row {row['name']}: the block prediction has no {row['figure']}")
            continue
        shown = f"{value} {row['unit']}" if isinstance(value, int) else f"{value:.3f} {row['unit']}"
        if "min" in row and not value >= row["min"]:
            lines.append(f"locked row {row['name']}: block predicted {shown} at its worst corner (drawn primitives), "
                         f"limit at least {row['min']:g} {row['unit']}")
        if "max" in row and not value <= row["max"]:
            lines.append(f"locked row {row['name']}: block predicted {shown} at its worst corner (drawn primitives), "
                         f"limit at most {row['max']:g} {row['unit']}")
    return lines


def _finite(value):
    return not isinstance(value, bool) and isinstance(value, numbers.Real) and math.isfinite(value)


# DESIGN FILE

def command(kit, correction_from=study.CORRECTION_FROM):
    words = f"simstep size --all --kit {kit.name}"
    if correction_from != study.CORRECTION_FROM:
        words += f" --correction-from {correction_from:g}"
    return words


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if abs(value) >= 1e6:
            return f"{value:g}".replace("e+0", "e").replace("e+", "e")
        return repr(float(f"{value:.6g}"))
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {_value(item)}" for key, item in value.items()) + " }"
    return "[" + ", ".join(_value(float(item)) for item in value) + "]"


UNITS = {
    "r_gate_l": "um of the bias resistor", "r_gate": "ohm at tt", "r_body": "ohm at tt", "r_well": "ohm at tt",
    "r_cap": "ohm at tt", "settle_ns": "predicted settling at tt", "segment_l": "um of the unit segment body",
    "w_bypass": "um", "w_pad": "um", "w_shunt": "um", "correction_w": "um of each gate capacitor of the pair",
}


def text(sized):
    kit, design = sized.kit, sized.design
    edges = (0, 2)
    lines = [f"# Generated by `{command(kit, sized.correction_from)}`. Do not edit by hand.",
             f"kit = {_value(design['kit'])}", f"z0 = {_value(design['z0'])}", f"band = {_value(design['band'])}"]
    if "order" in design:
        lines.append("order = [" + ", ".join(_value(name) for name in design["order"]) + "]  # rfin to rfout")
    lines += ["", "[bias]"]
    values = {**design["bias"], **{key: round(float(sized.bias[key]), 1) for key in BIAS_VALUES}}
    for key in BIAS_KEYS + BIAS_VALUES:
        lines.append(_line(key, values[key]))

    for name, cell in design["cell"].items():
        lines += ["", f"[cell.{name}]", _line("form", cell["form"]), _line("step_db", float(cell["step_db"])),
                  _line("chosen", sized.studies[name]["reason"])]
        for key in netlist.FORMS[cell["form"]].keys:
            lines.append(_line(key, cell[key]))
        for variant, result in sized.studies[name]["results"].items():
            lines += ["", f"[cell.{name}.study.{variant}]"]
            lines += [_line(key, round(float(result.worst[key]), DECIMALS)) for key in STUDY_FIGURES]
        for variant, reason in sized.studies[name].get("skipped", {}).items():
            lines += ["", f"[cell.{name}.study.{variant}]", _line("skipped", reason)]
        for corner, figures in sized.prediction[name].items():
            lines += ["", f"[cell.{name}.prediction.{corner}]"]
            lines += [_line(key, [round(float(figures[key][k]), DECIMALS) for k in edges]) for key in FIGURES]
    return "\n".join(lines) + "\n"


def _line(key, value):
    unit = UNITS.get(key)
    return f"{key} = {_value(value)}" + (f"  # {unit}" if unit else "")


def write(sized, path):
    """Writes the design through a temporary file, read back before it takes the design's place."""
    path = Path(path)
    content = text(sized)
    tomllib.loads(content)
    path.parent.mkdir(parents=True, exist_ok=True)
    spare = path.with_name(path.name + ".new")
    spare.write_text(content)
    os.replace(spare, path)
