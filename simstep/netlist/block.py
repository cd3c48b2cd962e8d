import math
import numbers

import jinja2

from simstep import netlist
from simstep.netlist import DesignError, TEMPLATES

BITS = 5
LEAST_STEP = 0.5            # dB of bit 0
PORTS = ("rfin", "rfout", *(f"c{k}" for k in range(BITS)), *(f"c{k}b" for k in range(BITS)), "vdd", "vss")


def bit_of(step_db):
    """Control bit k of a cell whose step is 0.5 * 2^k dB, or None for any other step."""
    if isinstance(step_db, bool) or not isinstance(step_db, numbers.Real) or not step_db > 0:
        return None
    k = math.log2(step_db / LEAST_STEP)
    if abs(k - round(k)) > 1e-9 or not 0 <= round(k) < BITS:
        return None
    return round(k)


def chain(design):
    """Cells of the block from rfin to rfout: [(name, bit, input net, output net)]."""
    order = design.get("order")
    if order is None:
        raise DesignError("the design has no order of its cells")
    if not isinstance(order, list) or not all(isinstance(name, str) for name in order):
        raise DesignError(f"order = {order!r} is not a list of cell names")
    cells = design.get("cell", {})
    unknown = [name for name in order if name not in cells]
    if unknown:
        raise DesignError(f"order names {', '.join(unknown)}, which the design has no cell for")
    if len(order) != BITS or len(set(order)) != BITS:
        raise DesignError(f"order = {order!r} does not name {BITS} different cells")

    bits = {}
    for name in order:
        bit = bit_of(cells[name].get("step_db"))
        if bit is None:
            raise DesignError(f"cell {name} has step_db = {cells[name].get('step_db')!r}, "
                              f"not one of {', '.join(f'{LEAST_STEP * 2 ** k:g}' for k in range(BITS))} dB")
        if bit in bits:
            raise DesignError(f"cells {bits[bit]} and {name} are both the {LEAST_STEP * 2 ** bit:g} dB step")
        bits[bit] = name

    nets = ["rfin", *(f"j{k}" for k in range(1, BITS)), "rfout"]
    return [(name, bit_of(cells[name]["step_db"]), nets[k], nets[k + 1]) for k, name in enumerate(order)]


def att5_netlist(kit, design, origin=None):
    """SPICE of the block under one header line: the five cells' subcircuits, then att5 chaining them in the design's
    order."""
    stages = chain(design)
    cells = [netlist.cell_netlist(kit, design, name, header=False) for name, *_ in stages]
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    return environment.get_template("att5.spice.j2").render(
        kit=kit.name, origin=origin, ports=" ".join(PORTS), cells=cells,
        stages=[{"name": name, "bit": bit, "a": a, "b": b} for name, bit, a, b in stages],
    )
