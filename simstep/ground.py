import math
from collections import Counter, defaultdict
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import spsolve

from simstep import netlist, spicetext
from simstep.layout import primitive

GROUND = "vss"
PIECE = "__"                # Magic's suffix of a net's pieces
TOLERANCE = 1e-6


class GroundError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str
    values: dict = field(hash=False)    # key=value words as written


@dataclass(frozen=True)
class Foot:
    """A shunt arm's end on vss as the design has it."""
    name: str               # switch name or array prefix
    kind: str               # "switch" or "array"
    net: str                # the switch's drain, or the array's top net
    count: int              # fingers or segments
    size: object            # primitive size: finger count, or (segment_l, series, parallel)


@dataclass
class Group:
    """Device terminals on the ground net of one shunt arm in a netlist, with the net of its other end."""
    kind: str
    net: str
    terminals: list = field(default_factory=list)
    devices: set = field(default_factory=set)
    width: float = 0.0      # um, over a switch's fingers

    def count(self, kit):
        """Fingers of a switch, segments of an array."""
        if self.kind == "array":
            return len(self.devices)
        fingers = self.width / kit["switch"]["finger_w"]
        if abs(fingers - round(fingers)) > TOLERANCE * max(1.0, fingers):
            raise GroundError(f"the switch on {self.net} is {self.width:g} um wide, not a whole number of fingers")
        return round(fingers)


# NETLIST

def models(kit):
    """{model: node count} of the kit's devices."""
    devices = kit["devices"]
    return {devices["switch"]: 4, devices["gate_capacitor"]: 4, devices["rf_resistor"]: 3,
            devices["bias_resistor"]: 3}


class Flat:
    """One flat extracted subcircuit: the kit's devices, and the parasitic R lines that join pieces into nets."""

    def __init__(self, text, cell, known):
        self.cell = cell
        self.devices = []
        self.resistors = []         # (node, node, ohm)
        self.parent = {}
        self.ports = None
        inside = False
        for number, line in spicetext.logical_lines(text, GroundError):
            words = line.split()
            where = f"{cell} netlist line {number}"
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                if self.ports is not None:
                    raise GroundError(f"{where}: a second subcircuit; the extracted {cell} must be one flat subcircuit")
                if len(words) < 2 or words[1] != cell:
                    raise GroundError(f"{where}: subcircuit {words[1] if len(words) > 1 else '?'} where {cell} "
                                      f"was expected")
                self.ports = words[2:]
                for node in self.ports:
                    self._find(node)
                inside = True
            elif head == ".ends":
                if not inside:
                    raise GroundError(f"{where}: .ends with no subcircuit open")
                inside = False
            elif not inside:
                raise GroundError(f"{where}: {words[0]} outside the subcircuit")
            elif head[0] == "r":
                first, second, ohm = spicetext.two_terminal(words, where, GroundError)
                self.resistors.append((first, second, ohm))
                self.parent[self._find(first)] = self._find(second)
            elif head[0] == "c":
                spicetext.two_terminal(words, where, GroundError)
            elif head[0] == "x":
                self.devices.append(self._device(words, where, known))
            else:
                raise GroundError(f"{where}: cannot read {words[0]!r}")
        if self.ports is None:
            raise GroundError(f"the netlist holds no subcircuit {cell}")
        if inside:
            raise GroundError(f"subcircuit {cell} has no .ends")

        self.pieces = defaultdict(list)
        for node in self.parent:
            self.pieces[self._find(node)].append(node)

    def _device(self, words, where, known):
        nodes, values = [], {}
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                if not key or not value:
                    raise GroundError(f"{where}: {words[0]} has the parameter {word!r}")
                values[key.lower()] = value
            elif values:
                raise GroundError(f"{where}: {words[0]} has {word!r} after its parameters")
            else:
                nodes.append(word)
        if not nodes or nodes[-1] not in known:
            raise GroundError(f"{where}: {words[0]} names no device model of the kit "
                              f"({nodes[-1] if nodes else 'nothing'} where a model was expected)")
        model, nodes = nodes[-1], tuple(nodes[:-1])
        if len(nodes) != known[model]:
            raise GroundError(f"{where}: {words[0]} has {len(nodes)} nodes where {model} has {known[model]}")
        for node in nodes:
            self._find(node)
        return Device(words[0], nodes, model, values)

    def _find(self, node):
        return spicetext.find(self.parent, node)

    def net(self, node):
        """The net a node is a piece of, or None for a node the netlist lacks."""
        return self._find(node) if node in self.parent else None

    def name(self, net):
        """The schematic name of a net: its pieces' names up to Magic's piece suffix, which must agree."""
        names = sorted({node.split(PIECE)[0] for node in self.pieces[net]})
        if len(names) != 1:
            raise GroundError(f"{self.cell}: one net holds pieces of {', '.join(names)}")
        return names[0]

    def number(self, device, key):
        """A device parameter as a finite positive number."""
        try:
            value = float(device.values[key])
        except KeyError:
            raise GroundError(f"{self.cell}: {device.name} has no {key}") from None
        except ValueError:
            raise GroundError(f"{self.cell}: {device.name} has {key}={device.values[key]}") from None
        if not (math.isfinite(value) and value > 0):
            raise GroundError(f"{self.cell}: {device.name} has {key}={device.values[key]}")
        return value


def read(kit, text, cell):
    """The flat subcircuit `cell` of an extracted netlist, with the kit's devices."""
    return Flat(text, cell, models(kit))


# FEET

def design_feet(kit, design, name):
    """The cell's feet: each switch whose source is on vss, and each array whose end is."""
    try:
        cell = design["cell"][name]
    except KeyError:
        raise GroundError(f"the design has no cell {name}") from None
    form = netlist.form_of(cell)
    feet = []
    for switch in form.switches:
        if switch.s == GROUND:
            fingers = netlist.fingers(kit, cell[switch.width])
            feet.append(Foot(switch.name, "switch", switch.d, fingers, fingers))
    for prefix, start, end, key in form.arrays:
        if end == GROUND:
            shape = cell[key]
            feet.append(Foot(prefix, "array", start, shape["series"] * shape["parallel"],
                             (cell["segment_l"], shape["series"], shape["parallel"])))
    if not feet:
        raise GroundError(f"cell {name} has no shunt arm to {GROUND} in the design")
    return feet


def in_block(cell, foot):
    """The foot as the block's flat netlist names it, where a cell's nets are prefixed x<cell>_."""
    return replace(foot, name=f"{cell} {foot.name}", net=f"x{cell}_{foot.net}")


def _ground(flat, ground):
    if ground not in flat.ports:
        raise GroundError(f"{ground} is not a port of {flat.cell}")
    return flat.net(ground)


def shunt_arms(kit, flat, ground=GROUND):
    """{(kind, net name): Group}: switch fingers with a drain or source on the ground net, by the net of the other;
    RF segments with an end on it, by the top net of their array."""
    ground_net = _ground(flat, ground)
    devices = kit["devices"]
    groups = {}

    # switch fingers
    for device in flat.devices:
        if device.model != devices["switch"] or not math.isclose(flat.number(device, "l"), kit["switch"]["l"],
                                                                 rel_tol=TOLERANCE):
            continue
        on = [k for k in (0, 2) if flat.net(device.nodes[k]) == ground_net]
        if len(on) == 2:
            raise GroundError(f"{flat.cell}: {device.name} has its drain and source on {ground}")
        if on:
            other = flat.name(flat.net(device.nodes[2 - on[0]]))
            group = groups.setdefault(("switch", other), Group("switch", other))
            group.terminals.append(device.nodes[on[0]])
            group.devices.add(device.name)
            group.width += flat.number(device, "w")

    # RF segments, walked back to the array's top net
    segments = [device for device in flat.devices if device.model == devices["rf_resistor"]]
    ends = defaultdict(list)
    for index, segment in enumerate(segments):
        for position in (0, 1):
            ends[flat.net(segment.nodes[position])].append((index, position))
    terminals = Counter(flat.net(node) for device in flat.devices for node in device.nodes)
    ports = {flat.net(node) for node in flat.ports}

    def internal(net):
        return len(ends[net]) == 2 and terminals[net] == 2 and net not in ports and net != ground_net

    def grounded(segment):
        return ground_net in (flat.net(segment.nodes[0]), flat.net(segment.nodes[1]))

    for index, segment in enumerate(segments):
        on = [k for k in (0, 1) if flat.net(segment.nodes[k]) == ground_net]
        if len(on) == 2:
            raise GroundError(f"{flat.cell}: {segment.name} has both ends on {ground}")
        if not on:
            continue
        members = [index]
        top = flat.net(segment.nodes[1 - on[0]])
        while internal(top):
            others = [end for end in ends[top] if end[0] != members[-1]]
            if len(others) != 1 or grounded(segments[others[0][0]]):
                break
            following, position = others[0]
            if following in members:
                raise GroundError(f"{flat.cell}: the RF segments from {segment.name} close a loop")
            members.append(following)
            top = flat.net(segments[following].nodes[1 - position])
        name = flat.name(top)
        group = groups.setdefault(("array", name), Group("array", name))
        group.terminals.append(segment.nodes[on[0]])
        group.devices.update(segments[member].name for member in members)

    if not groups:
        raise GroundError(f"{flat.cell} has no shunt arm: no switch finger or RF segment ends on {ground}")
    return groups


def match(kit, flat, groups, feet):
    """{key: Group} for the design's feet {key: Foot}: each foot found by kind and net with its count, and no group
    left that no foot claims."""
    places = {}
    for key, foot in feet.items():
        if (foot.kind, foot.net) in places:
            raise GroundError(f"{flat.cell}: two feet of the design on {foot.net}")
        places[foot.kind, foot.net] = key
    units = {"switch": "fingers", "array": "segments"}

    found = {}
    for key, foot in feet.items():
        group = groups.get((foot.kind, foot.net))
        if group is None:
            raise GroundError(f"{flat.cell}: no {foot.kind} from {foot.net} to {GROUND}, where the design has "
                              f"{foot.name}")
        count = group.count(kit)
        if count != foot.count:
            raise GroundError(f"{flat.cell}: the {foot.kind} from {foot.net} to {GROUND} has {count} "
                              f"{units[foot.kind]}, where the design's {foot.name} has {foot.count}")
        found[key] = group
    for kind, net in sorted(set(groups) - set(places)):
        raise GroundError(f"{flat.cell}: a {kind} from {net} ends on {GROUND}, and the design has no such shunt arm")
    return found


# RESISTANCE

def resistance(flat, nodes, port):
    """DC resistance in ohm from the nodes, joined together, to the port node over the R lines of its net: the port
    grounded and 1 A into the joined nodes."""
    net = flat.net(port)
    if net is None:
        raise GroundError(f"{flat.cell} has no node {port}")
    nodes = list(nodes)
    if not nodes:
        raise GroundError(f"{flat.cell}: no node to measure from to {port}")
    for node in nodes:
        if flat.net(node) != net:
            raise GroundError(f"{flat.cell}: {node} is not joined to {port} by R lines")

    # zero-ohm lines and the joined nodes each make one node
    parent = {node: node for node in flat.pieces[net]}

    def find(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    lines = [(a, b, ohm) for a, b, ohm in flat.resistors if flat.net(a) == net]
    for a, b, ohm in lines:
        if ohm == 0:
            parent[find(a)] = find(b)
    for node in nodes[1:]:
        parent[find(node)] = find(nodes[0])
    source, sink = find(nodes[0]), find(port)
    if source == sink:
        return 0.0

    # conductance matrix with the port's row and column left out
    index = {}
    for root in sorted({find(node) for node in parent} - {sink}):
        index[root] = len(index)
    rows, columns, values = [], [], []
    for a, b, ohm in lines:
        a, b = find(a), find(b)
        if ohm == 0 or a == b:
            continue
        conductance = 1.0 / ohm
        for one, other in ((a, b), (b, a)):
            if one in index:
                rows.append(index[one])
                columns.append(index[one])
                values.append(conductance)
                if other in index:
                    rows.append(index[one])
                    columns.append(index[other])
                    values.append(-conductance)
    size = len(index)
    matrix = coo_matrix((values, (rows, columns)), shape=(size, size)).tocsc()
    current = np.zeros(size)
    current[index[source]] = 1.0
    voltage = np.atleast_1d(spsolve(matrix, current))
    ohm = float(voltage[index[source]])
    if not math.isfinite(ohm) or ohm < 0:
        raise GroundError(f"{flat.cell}: the R network from {nodes[0]} to {port} gives {ohm} ohm")
    return ohm


def returns(kit, text, cell, feet):
    """{key: ohm} from each foot's joined terminals to the vss port, for the design's feet {key: Foot} as this
    netlist names them."""
    flat = read(kit, text, cell)
    found = match(kit, flat, shunt_arms(kit, flat), feet)
    return {key: resistance(flat, group.terminals, GROUND) for key, group in found.items()}


def inside(kit, text, kind, size):
    """R_inside of a drawn primitive: its joined source terminals to port s for a switch, its joined terminals at the
    b end to port b for an array."""
    name = primitive.name_of(kind, size)
    flat = read(kit, text, name)
    devices = kit["devices"]
    if kind == "switch":
        port, found = "s", Group("switch", "s")
        net = _ground(flat, port)
        for device in flat.devices:
            if device.model == devices["switch"] and math.isclose(flat.number(device, "l"), kit["switch"]["l"],
                                                                  rel_tol=TOLERANCE):
                for node in (device.nodes[0], device.nodes[2]):
                    if flat.net(node) == net:
                        found.terminals.append(node)
                        found.width += flat.number(device, "w")
        count, expected = found.count(kit), size
    elif kind == "array":
        port, found = "b", Group("array", "b")
        net = _ground(flat, port)
        for device in flat.devices:
            if device.model == devices["rf_resistor"]:
                for node in device.nodes[:2]:
                    if flat.net(node) == net:
                        found.terminals.append(node)
        count, expected = len(found.terminals), size[2]
    else:
        raise GroundError(f"{name}: a foot primitive is a switch or an array")
    if not found.terminals or count != expected:
        raise GroundError(f"{name}: {count} {'fingers' if kind == 'switch' else 'segment ends'} on {port}, "
                          f"not {expected}")
    return resistance(flat, found.terminals, port)


# FIGURES

def foot_resistance(cell_ohm, inside_ohm):
    """The foot's own return: the cell's measurement less the part the drawn primitive already counts."""
    return cell_ohm - inside_ohm


def block_share(block_ohm, cell_ohm):
    """The block's share of a foot's return; the primitive's part cancels in it."""
    return block_ohm - cell_ohm


def model_error(model_ohm, foot_ohm):
    """The model's error in percent of the measured foot resistance's size. A foot measures less than the drawn
    primitive's own way to its pad where the cell reaches its foot metal more directly, so it may be negative; a foot
    of exactly 0 ohm leaves no percentage."""
    if not (math.isfinite(model_ohm) and math.isfinite(foot_ohm)):
        raise GroundError(f"a foot of {foot_ohm} ohm against a model of {model_ohm} ohm")
    if foot_ohm == 0:
        raise GroundError("a foot of 0 ohm leaves no error in percent for the model")
    return 100 * abs(model_ohm - foot_ohm) / abs(foot_ohm)


@dataclass(frozen=True)
class Row:
    """One foot's measurements, in ohm, and the model's figures."""
    cell: str
    foot: str
    cell_ohm: float         # joined terminals to the cell's vss port
    inside_ohm: float       # the same on the drawn primitive alone
    block_ohm: float        # joined terminals to the block's vss port
    model_ohm: float
    model_henry: float

    @property
    def foot_ohm(self):
        return foot_resistance(self.cell_ohm, self.inside_ohm)

    @property
    def share_ohm(self):
        return block_share(self.block_ohm, self.cell_ohm)

    @property
    def model_pct(self):
        return model_error(self.model_ohm, self.foot_ohm)


def model_of(feet, found, cell):
    """{foot name: (ohm, henry)} of the model's Return objects, which must cover the cell's feet and no others."""
    names = [foot.name for foot in feet]
    if sorted(found) != sorted(names):
        raise GroundError(f"the model gives feet {', '.join(sorted(found)) or 'none'} of {cell}, where the design has "
                          f"{', '.join(sorted(names))}")
    figures = {}
    for name in names:
        ohm, henry = float(found[name].ohm), float(found[name].henry)
        if not (math.isfinite(ohm) and math.isfinite(henry) and henry >= 0):
            raise GroundError(f"the model gives {cell} {name} {ohm} ohm and {henry} H")
        figures[name] = (ohm, henry)
    return figures


def figures(rows):
    """[(name, text)] for each cell in the rows' order: the greatest foot resistance, block share and model error
    over its feet."""
    if not rows:
        raise GroundError("no foot to report")
    found = []
    for cell in dict.fromkeys(row.cell for row in rows):
        mine = [row for row in rows if row.cell == cell]
        found += [(f"{cell}_foot_ohm", f"{max(row.foot_ohm for row in mine):.6g}"),
                  (f"{cell}_vss_ohm", f"{max(row.share_ohm for row in mine):.6g}"),
                  (f"{cell}_model_pct", f"{max(row.model_pct for row in mine):.6g}")]
    return found


def table(rows):
    """Lines of the per-foot table, resistances in ohm."""
    lines = [f"{'cell':<12} {'foot':<6} {'R_cell':>9} {'R_inside':>9} {'R_foot':>9} {'model':>9} {'error':>9} "
             f"{'error_pct':>9} {'L_nH':>7} {'R_att5':>9} {'share':>9}"]
    for row in rows:
        lines.append(f"{row.cell:<12} {row.foot:<6} {row.cell_ohm:9.4f} {row.inside_ohm:9.4f} {row.foot_ohm:9.4f} "
                     f"{row.model_ohm:9.4f} {row.model_ohm - row.foot_ohm:+9.4f} {row.model_pct:9.2f} "
                     f"{row.model_henry * 1e9:7.4f} {row.block_ohm:9.4f} {row.share_ohm:9.4f}")
    return lines


# INDUCTANCE

def with_inductance(kit, text, cell, feet, henries, rewritten=None):
    """The netlist (or `rewritten`, the same netlist after the pocket-diode rewrite, whose device lines keep their
    nodes) with each foot's return inductance in series with it: every device terminal of the foot on vss moved onto a
    node of its own and joined back through an inductor of the foot's value times the count of such terminals, so
    that together they make the foot's value."""
    flat = read(kit, text, cell)
    found = match(kit, flat, shunt_arms(kit, flat), feet)
    moved = {}              # device name: {terminal node: henry}
    for key, group in found.items():
        henry = henries[key]
        if not (math.isfinite(henry) and henry > 0):
            raise GroundError(f"{cell}: {key} has a return inductance of {henry} H")
        for device in group.devices:
            moved.setdefault(device, {}).update({node: henry * len(group.terminals) for node in group.terminals})
    lines, added, count = [], [], 0
    for line in (text if rewritten is None else rewritten).splitlines():
        words = line.split()
        if words and words[0] in moved:
            mine = moved[words[0]]
            for k, word in enumerate(words[1:], 1):
                if word in mine:
                    count += 1
                    node = f"{word}_return{count}"
                    added.append(f"Lreturn{count} {node} {word} {mine[word]:.6g}")
                    words[k] = node
            line = " ".join(words)
        elif words and words[0].lower() == ".ends":
            lines.extend(added)
            added = []
        lines.append(line)
    if count != sum(len(group.terminals) for group in found.values()):
        raise GroundError(f"{cell}: {count} foot terminals moved where the feet have "
                          f"{sum(len(group.terminals) for group in found.values())}")
    return "\n".join(lines) + "\n"
