import copy
import math
from pathlib import Path

import numpy as np
import skrf

from simstep import arrays, characterise, netlist, spice
from simstep.kit import ROOT
from simstep.sizing import primitives
from simstep.sizing.twoport import (abcd_to_y, add_channel, cascade, parallel, reduce, series, shunt,  # noqa: F401
                                    to_network, y_to_abcd)

Z0 = 50.0
STATES = ("ref", "att")

SWITCH_TERMINALS = ("d", "g", "s", "b")
CAPACITOR_TERMINALS = ("plate", "g", "b")
KINDS = {                   # device, terminals, gate bias
    "off": ("switch", SWITCH_TERMINALS, "0"),
    "on": ("switch", SWITCH_TERMINALS, "{vdd}"),
    "inverted": ("gate_capacitor", CAPACITOR_TERMINALS, "{vdd}"),
}
FINGERS = {"switch": 64, "gate_capacitor": 40}     # widest device characterised
BAND = (1e8, 2e10)          # Hz, the bands the tool accepts
POINTS = 10                 # per decade
LINE_RESIDUAL = 0.01        # relative, of the segment capacitance line
SWEEP_FILE = "sweep.raw"
DIRECT_FILE = "direct.raw"

GROUND = "vss"
PORTS = ("rfin", "rfout")


class ModelError(ValueError):
    pass


def _number(value, where, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where} is not a number: {value!r}")
    if positive and value <= 0:
        raise ModelError(f"{where} must be positive, not {value!r}")
    return float(value)


def _corner(table, corner_name):
    try:
        return table["corner"][corner_name]
    except (KeyError, TypeError):
        raise ModelError(f"the characterisation table has no corner {corner_name}") from None


# SWITCH AND GATE CAPACITOR

class SwitchModel:
    """The kit switch and gate capacitor at one corner, from the characterisation table; with the drawn table, R_ON
    is the drawn switch's."""

    def __init__(self, table, corner_name, kit):
        self.kit = kit
        self.corner_name = corner_name
        entry = _corner(table, corner_name)
        self.drawn = entry.get("drawn")
        self.entry = entry
        self.devices = None
        try:
            self.vdd = _number(entry["vdd"], f"{corner_name}.vdd")
            self.l = _number(kit["switch"]["l"], "the kit's switch l")
        except (KeyError, TypeError) as error:
            raise ModelError(f"the characterisation table at {corner_name} has no {error}") from None
        if self.drawn is not None and "switch" not in entry:
            return
        try:
            switch, capacitor = entry["switch"], entry["gate_capacitor"]
            self.vth = _number(switch["vth"], f"{corner_name}.switch.vth", positive=False)
            self.r_on_w = _number(switch["r_on_w"], f"{corner_name}.switch.r_on_w")
            self.c_g_per_um = _number(switch["c_g"], f"{corner_name}.switch.c_g") * 1e-15
            self.c_vdd = _number(capacitor["c_vdd"], f"{corner_name}.gate_capacitor.c_vdd") * 1e-15
        except (KeyError, TypeError) as error:
            raise ModelError(f"the characterisation table at {corner_name} has no {error}") from None
        if self.vdd <= self.vth:
            raise ModelError(f"{corner_name}: the fitted threshold {self.vth} V is not below vdd {self.vdd} V")

    def r_on(self, w_um):
        """As measured, small-signal at VGS = vdd and VDS = 0. The triode fit is good to 10 % only, so the model
        takes no more from it than Vth, for a gate part-way through a transition. On the drawn table, R_ON*W of the
        drawn switches, interpolated in width."""
        w_um = _number(w_um, "a switch width")
        if self.drawn is not None:
            return drawn_r_on_w(self.drawn, self.kit, w_um) / w_um
        return self.r_on_w / w_um

    def c_gate(self, w_um):
        return self.c_g_per_um * _number(w_um, "a switch width")

    def terminal_y(self, kind, w_um, frequencies):
        """Terminal admittance matrix of a device as the netlist draws it, the on switch's channel left out."""
        device = KINDS[kind][0]
        try:
            nf = netlist.fingers(self.kit, _number(w_um, "a device width"), device)
        except netlist.DesignError as error:
            raise ModelError(str(error)) from None
        if nf > FINGERS[device]:
            raise ModelError(f"a {w_um:g} um {device} has {nf} fingers, past the {FINGERS[device]} characterised")
        if self.devices is None:
            self.grid, self.devices = _device_table(self.entry, self.corner_name)
        f = np.asarray(frequencies, dtype=float)
        if np.any(f < self.grid[0] * (1 - 1e-9)) or np.any(f > self.grid[-1] * (1 + 1e-9)):
            raise ModelError(f"the device admittances run from {self.grid[0]:g} to {self.grid[-1]:g} Hz only")

        # Capacitance and loss over f squared vary slowly, so they are interpolated on log frequency.
        position = np.interp(np.log(f), np.log(self.grid), np.arange(len(self.grid)))
        low = np.minimum(position.astype(int), len(self.grid) - 2)
        weight = (position - low)[:, None, None]

        def at(values):
            return values[low] * (1 - weight) + values[low + 1] * weight

        c = at(self.devices[kind]["c"][nf - 1])
        g = at(self.devices[kind]["g"][nf - 1] / self.grid[:, None, None] ** 2)
        return g * f[:, None, None] ** 2 + 2j * np.pi * f[:, None, None] * c

    def twoport(self, w_um, on, frequencies, r_gate, r_body):
        """Drain to source, the gate and body floating on their feeds to AC ground."""
        y = self.terminal_y("on" if on else "off", w_um, frequencies)
        d, g, s, b = range(4)
        if on:
            add_channel(y, 1 / self.r_on(w_um))
        y[:, g, g] += 1 / r_gate
        y[:, b, b] += 1 / r_body
        return y_to_abcd(reduce(y, [d, s]))

    def pair(self, w_um, frequencies, r_cap, r_body):
        """Correction pair plate to plate: two gate capacitors on one gate and one body, each fed to AC ground."""
        each = self.terminal_y("inverted", w_um, frequencies)
        plate_x, plate_y, gate, body = range(4)
        y = np.zeros((len(frequencies), 4, 4), dtype=complex)
        for plate in (plate_x, plate_y):
            y[np.ix_(range(len(frequencies)), (plate, gate, body), (plate, gate, body))] += each
        y[:, gate, gate] += 1 / r_cap
        y[:, body, body] += 1 / r_body
        return y_to_abcd(reduce(y, [plate_x, plate_y]))


def _device_table(entry, corner_name):
    """(frequency grid, {kind: {"c": F, "g": S}}) of the supplement, checked."""
    found = entry.get("device_y")
    again = "load the table with simstep.sizing.model.load_table"
    if not isinstance(found, dict):
        raise ModelError(f"the characterisation table has no device admittances at {corner_name}; {again}")
    grid = np.asarray(found.get("frequency", []), dtype=float)
    if grid.ndim != 1 or len(grid) < 2 or not np.all(np.isfinite(grid)) or np.any(np.diff(grid) <= 0) or grid[0] <= 0:
        raise ModelError(f"{corner_name}.device_y.frequency is no rising list of frequencies; {again}")
    devices = {}
    for kind, (device, terminals, _) in KINDS.items():
        devices[kind] = {}
        for part, unit in (("c", 1e-15), ("g", 1e-6)):
            try:
                values = np.asarray(found[kind][part], dtype=float)
            except (KeyError, TypeError, ValueError):
                raise ModelError(f"{corner_name}.device_y.{kind}.{part} is missing or not numbers; {again}") from None
            shape = (FINGERS[device], len(grid), len(terminals), len(terminals))
            if values.shape != shape or not np.all(np.isfinite(values)):
                raise ModelError(f"{corner_name}.device_y.{kind}.{part} is not {shape}; {again}")
            devices[kind][part] = values * unit
    return grid, devices


# ARRAYS AND BIAS

def segment_c(table, corner_name, l):
    """Capacitance of one segment to the substrate, half of it at each end."""
    line = _corner(table, corner_name).get("rf_segment", {})
    if "c_heads" not in line or "c_per_um" not in line:
        raise ModelError(f"the characterisation table has no rf_segment capacitance at {corner_name}; "
                         "load the table with simstep.sizing.model.load_table")
    heads = _number(line["c_heads"], f"{corner_name}.rf_segment.c_heads", positive=False)
    per_um = _number(line["c_per_um"], f"{corner_name}.rf_segment.c_per_um")
    return (heads + per_um * _number(l, "a segment length")) * 1e-15


def array_twoport(table, corner_name, l, shape, frequencies):
    """'parallel' strings of 'series' segments as drawn."""
    try:
        ohm = arrays.segment_ohm(table, corner_name, l)
    except ValueError as error:
        raise ModelError(str(error)) from None
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    end = shunt(1j * omega * segment_c(table, corner_name, l) / 2)
    segment = cascade(end, series(np.full(len(omega), ohm)), end)
    string = cascade(*[segment] * shape["series"])
    return y_to_abcd(abcd_to_y(string) * shape["parallel"])


def bias_ohm(table, corner_name, l):
    try:
        line = _corner(table, corner_name)["bias_resistor"]
        heads, per_um = line["heads"], line["per_um"]
    except (KeyError, TypeError):
        raise ModelError(f"the characterisation table has no bias_resistor line at {corner_name}") from None
    ohm = (_number(heads, f"{corner_name}.bias_resistor.heads", positive=False)
           + _number(per_um, f"{corner_name}.bias_resistor.per_um") * _number(l, "a bias resistor length"))
    if not ohm > 0:
        raise ModelError(f"a {l} um bias resistor comes out at {ohm:g} ohm at {corner_name}")
    return ohm


def feeds(kit, table, corner_name, bias=None):
    """Gate, body and capacitor feeds in ohm: the design's bias resistors, or else the kit's characterisation bias."""
    if bias is None:
        ohm = _number(kit["switch"]["bias"], "the kit's switch bias")
        return {"gate": ohm, "body": ohm, "cap": ohm}
    if not isinstance(bias, dict) or any(f"r_{name}_l" not in bias for name in ("gate", "body", "cap")):
        raise ModelError("the design's bias table needs r_gate_l, r_body_l and r_cap_l")
    return {name: bias_ohm(table, corner_name, bias[f"r_{name}_l"]) for name in ("gate", "body", "cap")}


# CELL
# The topology is the netlister's: every switch, array and correction pair of the form between its nodes.

def check_cell(kit, table, cell):
    """Refuses a cell that the netlister would refuse."""
    if not isinstance(cell, dict):
        raise ModelError(f"a cell is a table of its keys, not {cell!r}")
    try:
        netlist.check_cell(kit, table, cell)
    except (netlist.DesignError, KeyError, TypeError, AttributeError) as error:
        raise ModelError(f"cell: {error}") from None
    return netlist.form_of(cell)


def stamp(y, nodes, a, b, part):
    """Adds a two-port between nodes a and b, each port against ground, to the node admittances."""
    where = [nodes.index(node) if node != GROUND else None for node in (a, b)]
    admittance = abcd_to_y(part)
    for row, m in enumerate(where):
        for column, n in enumerate(where):
            if m is not None and n is not None:
                y[:, m, n] += admittance[:, row, column]


def cell_twoport(kit, table, cell, corner_name, state, frequencies, bias=None, ground=None):
    """One cell in one state at one corner: the two-ports of its arrays and switches joined at their nodes,
    reduced to its ports and converted with scikit-rf. On the drawn table each shunt arm returns to vss through its
    drawn ground (returns_of); `ground` gives {foot: Return} in its place, or False for an ideal ground."""
    form = check_cell(kit, table, cell)
    if state not in STATES:
        raise ModelError(f"a state is one of {', '.join(STATES)}, not {state!r}")
    frequencies = [_number(f, "a frequency") for f in frequencies]
    if not frequencies:
        raise ModelError("no frequencies to predict at")
    switch = SwitchModel(table, corner_name, kit)
    ohm = feeds(kit, table, corner_name, bias)
    attenuate = state == "att"

    if switch.drawn is not None:
        parts = drawn_parts(kit, switch.drawn, cell, form, attenuate, frequencies, ohm, bias)
        if ground is None:
            ground = returns_of(kit, cell, bias)
        if ground is not False:
            parts = grounded(parts, form, ground, frequencies)
        return _joined(parts, frequencies)
    parts = []
    for one in form.switches:
        on = (one.feed == "c") == attenuate
        parts.append((one.d, one.s, switch.twoport(cell[one.width], on, frequencies, ohm["gate"], ohm["body"])))
    for _, start, end, key in form.arrays:
        parts.append((start, end, array_twoport(table, corner_name, cell["segment_l"], cell[key], frequencies)))
    if cell.get("correction"):
        pair = switch.pair(cell["correction_w"], frequencies, ohm["cap"], ohm["body"])
        parts += [(outer, inner, pair) for _, outer, inner in form.corrections]
    return _joined(parts, frequencies)


def _joined(parts, frequencies):
    nodes = list(PORTS) + sorted({node for a, b, _ in parts for node in (a, b)} - set(PORTS) - {GROUND})
    y = np.zeros((len(frequencies), len(nodes), len(nodes)), dtype=complex)
    for a, b, part in parts:
        stamp(y, nodes, a, b, part)
    return to_network(y_to_abcd(reduce(y, [0, 1])), frequencies)


def predict(kit, table, cell, corners=None, frequencies=(1e9, 2e9, 3e9), bias=None, ground=None):
    """{corner: {state: Network}} of one cell, by default at every corner of the table."""
    names = corners_of(table) if corners is None else list(corners)
    drawn = [_corner(table, name).get("drawn") for name in names]
    if ground is None and any(entry is not None for entry in drawn):
        # the cell and its feeds are checked before the cell is drawn for its return, so that a bad design fails
        # with the model's own message
        check_cell(kit, table, cell)
        for entry in drawn:
            if entry is not None:
                _drawn_feed(bias, entry)
        ground = returns_of(kit, cell, bias)
    return {name: {state: cell_twoport(kit, table, cell, name, state, frequencies, bias, ground) for state in STATES}
            for name in names}


# GROUND RETURN
# The drawn primitives meet an ideal vss; the cell's own return from each shunt arm's foot to the vss pin is put in
# series with the arm, as the tiler draws it.

CARRY_INDUCTANCE = True     # the return's hand-estimated inductance as well as its resistance


def returns_of(kit, cell, bias):
    """{foot: Return} of the cell as drawn with the design's bias resistors, or False without them."""
    from simstep.layout import returns

    if bias is None:
        return False

    # lengths within the feed check's 1e-6 um of the resistor grid are drawn on it
    grid = kit["rules"]["resistor"]["grid"]
    bias = {key: round(round(value / grid) * grid, 6) if isinstance(value, float) and key.endswith("_l")
            and abs(value - round(value / grid) * grid) <= 1e-6 else value for key, value in bias.items()}
    try:
        return returns.of_sizes(kit, cell, bias)
    except (returns.ReturnError, ValueError) as error:
        raise ModelError(f"the cell's ground return: {error}") from None


def grounded(parts, form, ground, frequencies):
    """The parts with each foot moved off vss onto a node of its own, joined to vss through its return."""
    feet = {switch.name for switch in form.switches if switch.s == GROUND}
    feet |= {prefix for prefix, _, end, _ in form.arrays if end == GROUND}
    if set(ground) != feet:
        raise ModelError(f"the ground return is drawn for {', '.join(sorted(ground)) or 'no foot'}, the cell has "
                         f"{', '.join(sorted(feet))}")
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    names = [switch.name for switch in form.switches] + [prefix for prefix, *_ in form.arrays]
    names += [None] * (len(parts) - len(names))
    moved = []
    for name, (a, b, part) in zip(names, parts):
        if name in ground and (ground[name].ohm or ground[name].henry):
            node = f"foot_{name}"
            a, b = (node, b) if a == GROUND else (a, node)
            way = ground[name]
            moved.append((node, GROUND, series(way.ohm + 1j * omega * (way.henry if CARRY_INDUCTANCE else 0.0))))
        moved.append((a, b, part))
    return moved


def corners_of(table):
    """The corners a table describes: the locked ones, and with the drawn table the cross corners too."""
    try:
        return list(table["corner"])
    except (KeyError, TypeError):
        raise ModelError("the characterisation table has no corners") from None


# DRAWN PRIMITIVES
# Each switch, correction pair and RF segment as the tiler draws it, extracted with its pocket diodes; the body,
# well and pair gate sit on the fixed feed inside the primitive, and the switch gate is left for the design's R_gate.

def drawn_r_on_w(entry, kit, w_um):
    """R_ON*W of the drawn switch from its on-state channel at the table's lowest frequency, linear in width."""
    part = entry["switch"]
    widths = np.asarray(part["sizes"], dtype=float) * kit["switch"]["finger_w"]
    r_on_w = -1 / part["on"][:, 0, 0, 2].real * widths
    if not np.all(r_on_w > 0):
        raise ModelError("the drawn table holds an on switch without a positive R_ON")
    return float(np.interp(w_um, widths, r_on_w))


def _drawn_feed(bias, entry):
    if bias is None:
        return
    for key in ("r_body_l", "r_well_l", "r_cap_l"):
        if not isinstance(bias, dict) or key not in bias:
            raise ModelError(f"the design's bias table has no {key}")
        value = bias[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"the design's {key} is not a number: {value!r}")
        if abs(float(value) - entry["feed_l"]) > 1e-6:
            raise ModelError(f"the design's {key} = {bias[key]:g} um, but the drawn table's body, well and pair gate "
                             f"feeds are {entry['feed_l']:g} um")


def drawn_parts(kit, entry, cell, form, attenuate, frequencies, ohm, bias):
    """(node, node, ABCD) of every switch, array and correction pair of a cell, from the drawn table."""
    _drawn_feed(bias, entry)
    try:
        return _drawn_parts(kit, entry, cell, form, attenuate, frequencies, ohm)
    except primitives.DrawnError as error:
        raise ModelError(str(error)) from None


def _drawn_parts(kit, entry, cell, form, attenuate, frequencies, ohm):
    parts = []
    for one in form.switches:
        on = (one.feed == "c") == attenuate
        try:
            nf = netlist.fingers(kit, cell[one.width])
        except netlist.DesignError as error:
            raise ModelError(str(error)) from None
        y = primitives.stored(entry, "switch", "on" if on else "off", nf, frequencies)
        y[:, 1, 1] += 1 / ohm["gate"]
        parts.append((one.d, one.s, y_to_abcd(reduce(y, [0, 2]))))
    for _, start, end, key in form.arrays:
        shape = cell[key]
        y = primitives.array_admittance(entry, cell["segment_l"], shape["series"], shape["parallel"], frequencies)
        parts.append((start, end, y_to_abcd(y)))
    if cell.get("correction"):
        try:
            nf = netlist.fingers(kit, cell["correction_w"], "gate_capacitor")
        except netlist.DesignError as error:
            raise ModelError(str(error)) from None
        pair = y_to_abcd(primitives.stored(entry, "pair", "inverted", nf, frequencies))
        parts += [(outer, inner, pair) for _, outer, inner in form.corrections]
    return parts


def load_drawn(kit, path=None):
    """The characterisation table with the drawn primitives at every locked and cross corner, in memory; the cross
    corners hold the drawn table and their bias resistor line alone."""
    table = copy.deepcopy(characterise.load_table(kit))
    try:
        found = primitives.load(kit, path)
    except primitives.DrawnError as error:
        raise ModelError(str(error)) from None
    for corner in primitives.corners(kit):
        name = corner["name"]
        entry = table["corner"].setdefault(name, {"process": corner["process"], "vdd": float(corner["vdd"]),
                                                  "temp": float(corner["temp"])})
        heads, per_um = found[name]["bias_resistor"]
        entry.setdefault("bias_resistor", {"heads": heads, "per_um": per_um})
        entry["drawn"] = found[name]
    return table


def db(values):
    return 20 * np.log10(np.abs(values))


def figures(prediction):
    """Step, reference loss, phase step (attenuation state less reference) and the worse S11 of the two states."""
    result = {}
    for corner, states in prediction.items():
        ref, att = states["ref"].s, states["att"].s
        result[corner] = {
            "step_db": [float(x) for x in db(ref[:, 1, 0]) - db(att[:, 1, 0])],
            "ref_il_db": [float(x) for x in -db(ref[:, 1, 0])],
            "phase_step_deg": [float(x) for x in np.degrees(np.angle(att[:, 1, 0] / ref[:, 1, 0]))],
            "s11_db": [float(x) for x in np.maximum(db(ref[:, 0, 0]), db(att[:, 0, 0]))],
        }
    return result


# CHARACTERISATION SUPPLEMENT
# The table lacks three things that each move S21 by more than the accuracy held: the terminal admittances
# of the switch and gate capacitor as the netlist draws them, and the segments' substrate capacitance.
# The models hang the drain and source junctions on body resistors of fixed value, so the admittances
# neither scale with width nor stay capacitive; every finger count is measured. They are merged into the
# table in memory, one ngspice run per corner.

def supplement_deck(kit, corner):
    setup = characterise.setup(kit)
    lines = [f"* device admittances and segment capacitance, {kit.name} at {corner['name']}",
             *spice.model_header(kit, corner), ""]

    # One copy per driven terminal, every other terminal held at AC ground.
    for kind, (device, terminals, gate) in KINDS.items():
        finger_w, l = kit[device]["finger_w"], kit[device]["l"]
        lines.append(f"* {kind.upper()}")
        for nf in range(1, FINGERS[device] + 1):
            junction = " ".join(f"{key}={value:g}" for key, value in netlist.junction(kit, finger_w, nf).items())
            for drive in terminals:
                nodes = {terminal: f"{kind}_{nf}_{drive}_{terminal}" for terminal in terminals}
                pins = ([nodes[t] for t in SWITCH_TERMINALS] if device == "switch"
                        else [nodes["plate"], nodes["g"], nodes["plate"], nodes["b"]])
                lines.append(f"x{kind}_{nf}_{drive} {' '.join(pins)} {kit['devices'][device]} "
                             f"w={finger_w * nf:g} l={l:g} nf={nf} {junction}")
                for terminal in terminals:
                    level = gate if terminal == "g" else "0"
                    lines.append(f"v{kind}_{nf}_{drive}_{terminal} {nodes[terminal]} 0 dc {level}"
                                 + (" ac 1" if terminal == drive else ""))
        lines.append("")

    lines.append("* SEGMENTS")
    for k, length in enumerate(setup["lengths"]):
        lines += [f"xseg{k} seg{k} seg{k} 0 {setup['rf_segment']} l={length:g}", f"vseg{k} seg{k} 0 dc 0 ac 1"]

    # The on switch's channel comes from the triode fit, so its conductance at 1 Hz is taken off the sweep.
    control = ["ac lin 1 1 1", f"write {DIRECT_FILE}", f"ac dec {POINTS} {BAND[0]:g} {BAND[1]:g}", f"write {SWEEP_FILE}"]
    return "\n".join(lines + ["", ".control", *control, ".endc", ".end", ""])


def read_raw(path):
    """(frequency, {name: complex vector}) of a binary ngspice AC raw file."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise spice.SpiceError(f"{path}: cannot read the raw file: {error.strerror}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise spice.SpiceError(f"{path}: no binary section")
    try:
        header = data[:marker].decode("ascii").split("\n")
        fields = {line.split(":", 1)[0].strip(): line.split(":", 1)[1].strip() for line in header if ":" in line}
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        start = next(k for k, line in enumerate(header) if line.startswith("Variables:")) + 1
        names = [header[start + k].split()[1].lower() for k in range(count)]
    except (UnicodeDecodeError, KeyError, ValueError, IndexError, StopIteration):
        raise spice.SpiceError(f"{path}: cannot read the raw header") from None
    if fields.get("Flags") != "complex" or not fields.get("Plotname", "").startswith("AC"):
        raise spice.SpiceError(f"{path}: not a complex AC plot")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != count * points * 16:
        raise spice.SpiceError(f"{path}: {len(body)} bytes of data, not {count} vectors of {points} complex points")
    values = np.frombuffer(body, dtype="<c16").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise spice.SpiceError(f"{path}: the data holds values that are not finite")
    if names[0] != "frequency":
        raise spice.SpiceError(f"{path}: the first vector is {names[0]}, not frequency")
    return values[:, 0].real.copy(), {name: values[:, k] for k, name in enumerate(names)}


def measure_supplement(kit, corner, folder):
    """{"device_y": {frequency, kind: {c in fF, g in uS} per finger count, frequency and terminal pair},
    "rf_segment": {c_heads, c_per_um}}."""
    setup = characterise.setup(kit)
    folder = Path(folder)
    spice.run(supplement_deck(kit, corner), folder, outputs=(DIRECT_FILE, SWEEP_FILE))
    _, direct = read_raw(folder / DIRECT_FILE)
    frequency, sweep = read_raw(folder / SWEEP_FILE)
    if (len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] > BAND[0] * (1 + 1e-6)
            or frequency[-1] < BAND[1] * (1 - 1e-6)):
        raise spice.SpiceError(f"{corner['name']}: the admittance sweep does not run from {BAND[0]:g} to {BAND[1]:g} Hz")
    omega = 2 * np.pi * frequency

    def current(vectors, source):
        try:
            return -vectors[f"i({source})"]
        except KeyError:
            raise spice.SpiceError(f"{corner['name']}: ngspice wrote no current of {source}") from None

    found = {"frequency": frequency}
    for kind, (device, terminals, _) in KINDS.items():
        size = len(terminals)
        c = np.zeros((FINGERS[device], len(frequency), size, size))
        g = np.zeros_like(c)
        for nf in range(1, FINGERS[device] + 1):
            for column, drive in enumerate(terminals):
                for row, terminal in enumerate(terminals):
                    source = f"v{kind}_{nf}_{drive}_{terminal}"
                    y = current(sweep, source)
                    if kind == "on" and terminal in ("d", "s") and drive in ("d", "s"):
                        y = y - current(direct, source)[0].real
                    c[nf - 1, :, row, column] = y.imag / omega * 1e15
                    g[nf - 1, :, row, column] = y.real * 1e6
        check_capacitance(corner["name"], kind, terminals, c)
        found[kind] = {"c": c, "g": g}

    at = int(np.argmin(np.abs(frequency - setup["frequency"])))
    femtofarads = [current(sweep, f"vseg{k}")[at].imag / omega[at] * 1e15 for k in range(len(setup["lengths"]))]
    heads, per_um = segment_line(corner["name"], setup["lengths"], femtofarads)
    return {"device_y": found, "rf_segment": {"c_heads": heads, "c_per_um": per_um}}


def check_capacitance(corner_name, kind, terminals, c):
    """Refuses a device whose capacitance at a driven terminal is not positive at every finger count and frequency."""
    for k, terminal in enumerate(terminals):
        if not np.all(np.asarray(c)[:, :, k, k] > 0):
            raise spice.SpiceError(f"{corner_name}: the {kind} capacitance at {terminal} is not positive over the sweep")


def segment_line(corner_name, lengths, femtofarads):
    """(c_heads, c_per_um) of the segment capacitance, refused unless it rises on a straight line in length."""
    heads, per_um, residual = characterise.line_fit(lengths, femtofarads)
    if not per_um > 0 or not residual <= LINE_RESIDUAL:
        raise spice.SpiceError(f"{corner_name}: the segment capacitance is no rising line in length "
                               f"(slope {per_um:.3g} fF/um, residual {residual:.3g}, limit {LINE_RESIDUAL:g})")
    return heads, per_um


def load_table(kit, folder=None):
    """The kit's characterisation table with the supplement measured at every corner that lacks it."""
    table = copy.deepcopy(characterise.load_table(kit))
    folder = Path(folder or ROOT / "build" / "sizing" / kit.name / "supplement")
    for corner in kit.corners():
        entry = table["corner"][corner["name"]]
        if "device_y" in entry and "c_per_um" in entry["rf_segment"]:
            continue
        found = measure_supplement(kit, corner, folder / corner["name"])
        entry["device_y"] = found["device_y"]
        entry["rf_segment"].update(found["rf_segment"])
    return table
