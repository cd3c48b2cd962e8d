import math
from collections import defaultdict
from dataclasses import dataclass

from simstep import spicetext

MAGIC_AREA_CAP = 120e-18            # F/um2, Magic's sky130A rule for p-well over deep n-well and n-wells to substrate
PWELL_DIODE = "sky130_fd_pr__model__parasitic__diode_pw2dn"
SUBSTRATE_DIODE = "sky130_fd_pr__model__parasitic__diode_ps2dn"
WELL_SHARE = 0.5                    # of the drawn junction, the least coupling that makes a net a pocket's well
EXCESS = 1.5                        # the most Magic may write on a pair, in drawn junctions


class WellError(Exception):
    pass


@dataclass(frozen=True)
class Junction:
    """The junctions of one drawn pocket: p-well to deep n-well, and the n-type pocket to the substrate."""
    body: str
    pwell_area: float               # um2
    pwell_perimeter: float          # um
    outer_area: float               # um2, deep n-well and the ring's outer part
    outer_perimeter: float          # um


# NETLIST

class Netlist:
    """A flat extracted subcircuit: device lines kept as written, parasitic R joining pieces of one net."""

    def __init__(self, text, cell, mos_models):
        numbered = spicetext.logical_lines(text, WellError)
        self.lines = [line for _, line in numbered]
        self.cell = cell
        self.parent = {}
        self.capacitors = []        # (line index, name, node, node, farad)
        self.mos_nodes = set()
        self.bulk_nodes = set()
        self.ports = None
        inside = False
        for index, (number, line) in enumerate(numbered):
            words = line.split()
            where = f"netlist line {number}"
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                if self.ports is not None:
                    raise WellError(f"{where}: a second subcircuit; the extracted {cell} must be one flat subcircuit")
                if len(words) < 2 or words[1] != cell:
                    raise WellError(f"{where}: subcircuit {words[1] if len(words) > 1 else '?'} where {cell} was expected")
                self.ports = words[2:]
                for node in self.ports:
                    self._find(node)
                inside = True
            elif head == ".ends":
                inside = False
            elif not inside:
                raise WellError(f"{where}: {words[0]} outside the subcircuit")
            elif head[0] == "r":
                self._join(*self._two_terminal(words, where)[:2])
            elif head[0] == "c":
                first, second, value = self._two_terminal(words, where)
                self.capacitors.append((index, words[0], first, second, value))
            elif head[0] == "x":
                nodes = [word for word in words[1:] if "=" not in word]
                if len(nodes) < 3:
                    raise WellError(f"{where}: a device with fewer than two nodes")
                model, nodes = nodes[-1], nodes[:-1]
                for node in nodes:
                    self._find(node)
                if model in mos_models:
                    if len(nodes) != 4:
                        raise WellError(f"{where}: {model} with {len(nodes)} nodes, not drain, gate, source and bulk")
                    self.mos_nodes.update(nodes)
                    self.bulk_nodes.add(nodes[3])
            else:
                raise WellError(f"{where}: cannot read {words[0]!r}")
        if self.ports is None:
            raise WellError(f"the netlist holds no subcircuit {cell}")
        if inside:
            raise WellError(f"subcircuit {cell} has no .ends")

    @staticmethod
    def _two_terminal(words, where):
        return spicetext.two_terminal(words, where, WellError)

    def _find(self, node):
        return spicetext.find(self.parent, node)

    def _join(self, first, second):
        self.parent[self._find(first)] = self._find(second)

    def net(self, node):
        """The net a node is a piece of, or None for a node the netlist lacks."""
        return self._find(node) if node in self.parent else None


# PAIRING

def _coupling(netlist):
    """Total capacitance between every two nets, as {(net, net): farad} with both orders."""
    total = defaultdict(float)
    for _, _, first, second, value in netlist.capacitors:
        a, b = netlist.net(first), netlist.net(second)
        if a != b:
            total[a, b] += value
            total[b, a] += value
    return total


def pair(netlist, junctions, ground):
    """{body: (body net, well net)}: each pocket's well is the one net without a MOS terminal that its body couples
    to by at least half of the drawn p-well junction at Magic's rule; one and only one such net must exist."""
    ground_net = netlist.net(ground)
    if ground_net is None or ground not in netlist.ports:
        raise WellError(f"{ground} is not a port of {netlist.cell}")
    mos_nets = {netlist.net(node) for node in netlist.mos_nodes}
    bulk_nets = {netlist.net(node) for node in netlist.bulk_nodes}
    coupling = _coupling(netlist)
    nets = {netlist.net(node) for node in netlist.parent}

    pairs, used = {}, {}
    for junction in junctions:
        body = netlist.net(junction.body)
        if body is None:
            raise WellError(f"the netlist has no net {junction.body}, the body of a drawn pocket")
        if body not in bulk_nets:
            raise WellError(f"{junction.body} is the bulk of no MOS device, so it is no pocket's body")
        if body in {pair[0] for pair in pairs.values()}:
            raise WellError(f"{junction.body} is the body of two drawn pockets")
        least = WELL_SHARE * MAGIC_AREA_CAP * junction.pwell_area
        wells = sorted(net for net in nets if net not in (body, ground_net) and net not in mos_nets
                       and coupling.get((body, net), 0.0) >= least)
        if len(wells) != 1:
            found = ", ".join(wells) if wells else "none"
            raise WellError(f"pocket {junction.body}: {len(wells)} nets couple to its body by {least * 1e15:.2f} fF "
                            f"or more, not one ({found})")
        well = wells[0]
        if well in used:
            raise WellError(f"{well} is the well of both {used[well]} and {junction.body}")
        used[well] = junction.body
        pairs[junction.body] = (body, well)

    # a bulk net off the ground is an isolated p-well, so it must be a drawn pocket's body
    bodies = {pair[0] for pair in pairs.values()}
    for net in sorted(bulk_nets - bodies - {ground_net}):
        raise WellError(f"{net} is the bulk of a MOS device in an isolated p-well, but no drawn pocket has it as body")
    return pairs


# REWRITE

@dataclass
class Removed:
    body: str
    well: str
    magic_pwell: float              # F, Magic's total between body and well
    magic_outer: float              # F, Magic's total between well and ground
    junction_pwell: float           # F, taken out as junction
    junction_outer: float
    diodes: int


def rewrite(text, cell, junctions, ground, mos_models):
    """The netlist with each pocket's body-to-well and well-to-ground capacitors turned into the kit's diodes of the
    drawn area and perimeter, shared over the capacitor pieces in proportion; the part of each capacitor beyond the
    drawn junction at Magic's 120 aF/um2 is wiring coupling and stays a capacitor. Returns the text, a Removed for
    each pocket, the {body: (body net, well net)} pairs and the parsed Netlist."""
    netlist = Netlist(text, cell, mos_models)
    pairs = pair(netlist, junctions, ground)
    ground_net = netlist.net(ground)
    by_body = {junction.body: junction for junction in junctions}

    # capacitor pieces of each pair
    pieces = {}
    for index, name, first, second, value in netlist.capacitors:
        nets = (netlist.net(first), netlist.net(second))
        for body_name, (body, well) in pairs.items():
            for kind, other in (("pwell", body), ("outer", ground_net)):
                if set(nets) == {well, other}:
                    well_node, other_node = (first, second) if nets[0] == well else (second, first)
                    pieces.setdefault((body_name, kind), []).append((index, name, other_node, well_node, value))

    replaced, added, report = {}, [], []
    for body_name, (body, well) in pairs.items():
        junction = by_body[body_name]
        totals = {}
        for kind, model, area, perimeter in (("pwell", PWELL_DIODE, junction.pwell_area, junction.pwell_perimeter),
                                             ("outer", SUBSTRATE_DIODE, junction.outer_area, junction.outer_perimeter)):
            found = pieces.get((body_name, kind), [])
            magic = sum(piece[4] for piece in found)
            drawn = MAGIC_AREA_CAP * area
            if magic < drawn * (1 - 1e-6) or magic > EXCESS * drawn:
                side = "body and well" if kind == "pwell" else "well and ground"
                raise WellError(f"pocket {body_name}: Magic wrote {magic * 1e15:.3f} fF between {side}, where the drawn "
                                f"{area:g} um2 at 120 aF/um2 is {drawn * 1e15:.3f} fF")
            for count, (index, name, anode, cathode, value) in enumerate(found, 1):
                share = value / magic
                added.append(f"Xd{kind}_{name} {anode} {cathode} {model} area={area * share:.6g} "
                             f"perim={perimeter * share:.6g}")
                rest = value - drawn * share
                replaced[index] = f"{name} {anode} {cathode} {rest:.6g}" if rest > 0 else None
            totals[kind] = (magic, drawn, len(found))
        report.append(Removed(body_name, well, totals["pwell"][0], totals["outer"][0], totals["pwell"][1],
                              totals["outer"][1], totals["pwell"][2] + totals["outer"][2]))

    lines = []
    for index, line in enumerate(netlist.lines):
        if index in replaced:
            if replaced[index] is not None:
                lines.append(replaced[index])
            continue
        if line.split()[:1] and line.split()[0].lower() == ".ends":
            lines.extend(added)
        lines.append(line)
    return "\n".join(lines) + "\n", report, pairs, netlist


def from_pockets(drawn):
    """Junctions of the tiler's pocket table rows."""
    return [Junction(pocket.body, pocket.pwell_area, pocket.pwell_perimeter, pocket.outer_area, pocket.outer_perimeter)
            for pocket in drawn]


def kit_models(kit):
    """The kit's MOS models that a rewrite takes as devices, whose fourth node is a body."""
    return {kit["devices"]["switch"], kit["devices"]["gate_capacitor"]}


def nodesets(pairs, netlist, vdd, instances):
    """Deep n-wells at the supply and p-wells at ground in each instance of the cell: without the hint ngspice may
    settle the diodes forward. Ports are left out, since inside an instance they have no node of their own."""
    values = {}
    for body, well in pairs.values():
        values[body], values[well] = 0, vdd
    ports = set(netlist.ports)
    return [f".nodeset v({instance}.{node})={values[netlist.net(node)]}" for instance in instances
            for node in sorted(netlist.parent) if node not in ports and netlist.net(node) in values]
