from pathlib import Path
from types import SimpleNamespace

import klayout.db as db

from simstep import netlist
from simstep.layout import draw, mos, pockets, resistor

PORTS = ("rfin", "rfout", "c", "cb", "vdd", "vss")
RAILS = ("vss", "vdd", "c", "cb")      # left column, from the edge inward; vss is the spine
PIN = 1.0                   # um, side of the vss pin's label


# NETLIST

def devices(kit, design, name, correction=True):
    """Devices of the cell's SPICE subcircuit: name -> nodes, model and numeric parameters."""
    found = {}
    for line in netlist.cell_netlist(kit, design, name, correction).splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        plain = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words if "=" in word)
        found[words[0][1:]] = {"nodes": plain[:-1], "model": plain[-1],
                               "params": {key: float(value) for key, value in params.items()}}
    return found


def _check(kit, cell, name, found, form, sides):
    expected = set()
    for switch in form.switches:
        tag = switch.tag
        expected |= {switch.name, f"Rg{tag}", f"Rb{tag}", f"Rw{tag}"}
        if found.get(f"Rg{tag}", {}).get("nodes", [None])[0] not in (switch.feed, None):
            raise ValueError(f"Rg{tag} is fed from {found[f'Rg{tag}']['nodes'][0]}, the floorplan feeds it from "
                             f"{switch.feed}")
    expected |= {f"{device}{side}" for device in ("Cx", "Cy", "Rgc", "Rbc", "Rwc") for side in sides}
    missing = expected - set(found)
    if missing:
        raise ValueError(f"the netlist of {name} lacks {', '.join(sorted(missing))}, which the {form.title} "
                         f"floorplan draws")
    for switch in form.switches:
        model, params = found[switch.name]["model"], found[switch.name]["params"]
        if model != kit["devices"]["switch"] or abs(params["l"] - kit["switch"]["l"]) > 1e-9:
            raise ValueError(f"{switch.name} is {model} with l = {params['l']}; the tiler draws "
                             f"{kit['devices']['switch']} with l = {kit['switch']['l']}")
    plates = [f"{plate}{side}" for side in sides for plate in ("Cx", "Cy")]
    if len({tuple(sorted(found[cap]["params"].items())) for cap in plates}) > 1:
        raise ValueError(f"the {len(plates)} gate capacitors differ; the tiler draws one size")
    for prefix, _, _, key in form.arrays:
        shape = cell[key]
        count = sum(1 for device in found if device.startswith(f"{prefix}_"))
        if count != shape["series"] * shape["parallel"]:
            raise ValueError(f"the netlist holds {count} {prefix} segments, the design {shape}")


# FLOOR

class Floor:
    def __init__(self, layout, kit, name):
        self.layout = layout
        self.kit = kit
        self.top = layout.create_cell(name)
        self.tiler = kit["rules"]["tiler"]
        self.half = self.tiler["landing"] / 2
        self.ties = {}
        self.bodies = []        # (part, body net) of each switch part, each its own pocket
        self.pockets = []

    def place(self, parts, trans, body=None):
        """Instance of a part; a pocket's deep n-well is recorded with its body net, given here or in `bodies`."""
        cell, ports = parts
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        if body is None:
            body = next((net for part, net in self.bodies if part is parts), None)
        if body is not None:
            self.pockets.append(pockets.pocket(self.kit, body, trans * pockets.dnwell_box(cell, self.kit)))
        return {key: trans * box for key, box in ports.items()}, trans * cell.dbbox()

    def box(self, name, box):
        return draw.rect(self.top, self.kit, name, box)

    def met1(self, left, bottom, right, top):
        return self.box("met1", db.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))

    def rf(self, box):
        """RF wire on met4 and met5; the via4 come from `finish`."""
        self.box("met4", box)
        return self.box("met5", box)

    def stack(self, box, bottom, top="met4"):
        return draw.via_stack(self.top, self.kit, box, bottom, top)

    def tie(self, box, bottom, top="met4"):
        """Metal on `box` from `bottom` to `top`; `finish` cuts the vias of all ties on one grid, so ties of one
        net may overlap or abut."""
        metals = draw.METALS[draw.METALS.index(bottom):draw.METALS.index(top) + 1]
        if len(metals) < 2:
            raise ValueError(f"a tie runs upward, not from {bottom} to {top}")
        for metal in metals:
            self.box(metal, box)
        for below, above in zip(metals, metals[1:]):
            name = draw.via_between(self.kit, below, above)[0]
            self.ties.setdefault(name, db.Region()).insert(box.to_itype(self.layout.dbu))
        return box

    def landing(self, x, y, bottom="met1"):
        return self.stack(db.DBox(x - self.half, y - self.half, x + self.half, y + self.half), bottom, "met3")

    def link(self, x0, x1, y, height=None):
        """met3 between two landings on one line."""
        half = self.half if height is None else height / 2
        return self.box("met3", db.DBox(min(x0, x1) - self.half, y - half, max(x0, x1) + self.half, y + half))

    def finish(self):
        for name, region in self.ties.items():
            for piece in region.merged().each():
                if not draw.fill(self.top, self.kit, name, db.Region(piece)):
                    box = piece.bbox().to_dtype(self.layout.dbu)
                    raise ValueError(f"no {name} fits in the tie at {box}")
        draw.fill(self.top, self.kit, "via4", draw.metal(self.top, self.kit, "met4") & draw.metal(self.top, self.kit,
                                                                                                  "met5"))


def _steps(low, high, step):
    count = int((high - low) / step + 1e-6)
    return [round(low + k * step, 6) for k in range(count + 1)]


# CELL

def draw_cell(layout, kit, design, name, correction=True):
    """Cell `name` of the design; returns (cell, ports) with each port a DBox on its labelled metal."""
    cell, ports, _ = draw_cell_and_pockets(layout, kit, design, name, correction)
    return cell, ports


def draw_cell_and_pockets(layout, kit, design, name, correction=True):
    """draw_cell, with the isolated pockets drawn as a third item, in the cell's coordinates."""
    drawn = draw_cell_with_ground(layout, kit, design, name, correction)
    return drawn.cell, drawn.ports, drawn.pockets


def column(kit):
    """({rail: x of its centre}, width) of the left column: the vss spine at the edge, then the vdd, c and cb
    rails."""
    tiler = kit["rules"]["tiler"]
    pitch = tiler["rail"][1]
    first = tiler["spine"] + tiler["spine_gap"]
    centres = {RAILS[0]: tiler["spine"] / 2}
    centres.update({net: round(first + (k + 0.5) * pitch, 6) for k, net in enumerate(RAILS[1:])})
    return centres, round(first + pitch * (len(RAILS) - 1), 6)


def draw_cell_with_ground(layout, kit, design, name, correction=True):
    """The cell, its ports, its pockets, and its ground as drawn: the vss pin, the spine, the two tap bars and, for
    each shunt arm, the metal of its foot (a shunt switch's source bus or an array's grounded strap), in the cell's
    coordinates."""
    try:
        cell = design["cell"][name]
    except KeyError:
        raise ValueError(f"the design has no cell {name}") from None
    found = devices(kit, design, name, correction)
    form = netlist.form_of(cell)
    pair = bool(correction and form.corrections and cell.get("correction", False))
    sides = [side for side, *_ in form.corrections] if pair else []
    _check(kit, cell, name, found, form, sides)

    floor = Floor(layout, kit, name if correction else f"{name}_nocorr")
    tiler = floor.tiler
    metals = kit["rules"]["metal"]
    plan = SimpleNamespace(
        floor=floor, kit=kit, metals=metals, grid=kit["rules"]["mos"]["grid"],
        space=tiler["strap_space"], part=tiler["part_space"], keep=tiler["bias_keepout"],
        pitch=tiler["bias_pitch"], landing=tiler["landing"], rail_width=tiler["rail"][0],
        rail_pitch=tiler["rail"][1], rf_space=metals["met5"]["space"], track_space=metals["met3"]["space"],
        bias_marker="urpm", switches={switch.name: switch for switch in form.switches}, form=cell["form"],
        feet={},
    )
    plan.rail_x, plan.column = column(kit)

    # PARTS
    plan.parts = {switch.name: mos.switch(layout, kit, found[switch.name]["params"]["w"],
                                          int(found[switch.name]["params"]["nf"])) for switch in form.switches}
    plan.arrays = {prefix: resistor.rf_array(layout, kit, cell["segment_l"], cell[key]["series"],
                                             cell[key]["parallel"]) for prefix, _, _, key in form.arrays}
    plan.bias = {device: resistor.bias_resistor(layout, kit, found[device]["params"]["l"]) for device in found
                 if found[device]["model"] == kit["devices"]["bias_resistor"]}
    plan.caps = None
    if pair:
        cap = found["Cx1"]["params"]
        plan.caps = mos.capacitor_pair(layout, kit, cap["w"], cap["l"], int(cap["nf"]))

    # body nets of the pockets: a switch's fourth node, the shared one of a pair's Cx and Cy
    floor.bodies = [(plan.parts[switch.name], found[switch.name]["nodes"][3]) for switch in form.switches]
    plan.cap_bodies = {}
    for side in sides:
        nets = {found[f"{plate}{side}"]["nodes"][3] for plate in ("Cx", "Cy")}
        if len(nets) != 1:
            raise ValueError(f"Cx{side} and Cy{side} share one pocket but have the bodies {', '.join(sorted(nets))}")
        plan.cap_bodies[side] = nets.pop()

    FLOORPLANS[cell["form"]](plan)
    pockets.tally(floor.top, kit, floor.pockets)
    ports = _ports(plan)
    floor.finish()
    expected = {switch.name for switch in form.switches if switch.s == "vss"}
    expected |= {prefix for prefix, _, end, _ in form.arrays if end == "vss"}
    if set(plan.feet) != expected:
        raise ValueError(f"the {form.title} floorplan ties {', '.join(sorted(plan.feet)) or 'no foot'} to vss, the "
                         f"netlist {', '.join(sorted(expected))}")
    return SimpleNamespace(cell=floor.top, ports=ports, pockets=floor.pockets, feet=plan.feet, pin=ports["vss"],
                           spine=plan.spine, bars=(plan.bottom_bar, plan.top_bar))


# SWITCHED PI

def _pi(plan):
    plan.series = plan.arrays.get("Rs")
    plan.shunt = plan.arrays["Rp1"]
    _floorplan(plan)
    _ground(plan)
    for switch, bar, outline, source in (("Ssh2", plan.bottom_bar, plan.s2_out, plan.s2["s"]),
                                         ("Ssh1", plan.top_bar, plan.s1_out, plan.s1["s"])):
        _tie_source(plan, switch, bar, outline, source)
    _rf_nets(plan)
    for switch in ("Ssh2", "Ssh1"):
        _shunt_bias(plan, switch)
    _series_bias(plan, [("Sb", plan.sb, plan.sb_out)], [("Sa", plan.sa, plan.sa_out)])
    if plan.caps:
        _correction_pair(plan, "1", True, plan.rp1, plan.s1["d"])
        _correction_pair(plan, "2", False, plan.rp2, plan.s2["d"])


def _left_column(plan):
    """Three bias resistor slots beside the rails; the pockets start right of them. Returns a resistor outline."""
    outline = next(iter(plan.bias.values()))[0].dbbox()
    bias_w = plan.kit["bias_resistor"]["w"]
    slot_left = plan.column + plan.track_space + plan.landing / 2 - bias_w / 2
    plan.slots = [round(slot_left + k * plan.pitch, 6) for k in range(3)]
    plan.pocket_x = draw.snap(plan.slots[-1] + outline.right + plan.keep, plan.grid, up=True)
    return outline


def _putter(floor):
    def put(part, turn, left, bottom):
        """Place turned by `turn` with the part's outline at (left, bottom)."""
        box = db.DTrans(turn) * part[0].dbbox()
        return floor.place(part, db.DTrans(turn, db.DVector(left - box.left, bottom - box.bottom)))
    return put


def _floorplan(plan):
    """Left column, then from the bottom: tap bar, Ssh2, Rp2, Sa, bias channel, Sb, Rp1, Ssh1, tap bar;
    the series array, if any, stands right of Sa and Sb, the correction pairs right of the shunt arms."""
    floor, parts = plan.floor, plan.parts
    tiler = floor.tiler
    outline = _left_column(plan)
    x = plan.pocket_x
    put = _putter(floor)

    def outline_of(part, turn):
        return db.DTrans(turn) * part[0].dbbox()

    plan.bottom_bar = db.DBox(0, 0, 0, tiler["tap_bar"])
    plan.s2, plan.s2_out = put(parts["Ssh2"], db.DTrans.R0, x, plan.bottom_bar.top + plan.part)
    b_strap = db.DTrans(db.DTrans.M0) * plan.shunt[1]["b"]
    plan.rp2, plan.rp2_out = floor.place(plan.shunt, db.DTrans(db.DTrans.M0, db.DVector(
        x, plan.s2["d"].top + plan.space - b_strap.bottom)))

    bus = (db.DTrans(db.DTrans.M135) * parts["Sa"][1]["d"]).bottom - outline_of(parts["Sa"], db.DTrans.M135).bottom
    sa_bottom = max(plan.rp2["a"].top + plan.rf_space - bus, plan.rp2["a"].top + plan.space)
    plan.sa, plan.sa_out = put(parts["Sa"], db.DTrans.M135, x, sa_bottom)
    plan.channel = 2 * plan.keep + max(part[1]["b"].top for part in plan.bias.values())
    plan.sb, plan.sb_out = put(parts["Sb"], db.DTrans.R90, x, plan.sa_out.top + plan.channel)

    isolation = plan.kit["isolation"]
    if plan.series:
        turn = db.DTrans(db.DTrans.R270)
        box = turn * plan.series[0].dbbox()
        strap = turn * plan.series[1]["a"]
        rs_x = max(plan.sb["s"].right, plan.sa["s"].right) + plan.space - strap.left
        rs_y = max(plan.rp2_out.top + plan.part, plan.rp2["a"].top + plan.space) - box.bottom
        plan.rs, plan.rs_out = floor.place(plan.series, db.DTrans(db.DTrans.R270, db.DVector(rs_x, rs_y)))
        a_bottom = max(plan.sb["s"].top + plan.rf_space, plan.rs["a"].top + plan.space, plan.rs_out.top + plan.part)
        middle = plan.rs_out.right
    else:
        # without a series array the correction pockets keep clear of each other's deep n-well and of the rfout
        # wire at Sb's height, which stands in for the series array in the checks that place them
        plan.rs = None
        centre = (plan.sa_out.top + plan.sb_out.bottom) / 2
        half = isolation["dnwell_space"] / 2 - isolation["ring_outside"] - plan.part
        plan.rs_out = db.DBox(x, centre - half, x, max(centre + half, plan.sb["s"].top + plan.rf_space))
        a_bottom = max(plan.sb["s"].top + plan.rf_space, plan.sb_out.top + plan.part)
        middle = max(plan.sa_out.right, plan.sb_out.right)
    plan.rp1, plan.rp1_out = floor.place(plan.shunt, db.DTrans(db.DVector(x, a_bottom - plan.shunt[1]["a"].bottom)))
    bus = (db.DTrans(db.DTrans.M0) * parts["Ssh1"][1]["d"]).bottom - outline_of(parts["Ssh1"], db.DTrans.M0).bottom
    plan.s1, plan.s1_out = put(parts["Ssh1"], db.DTrans.M0, x, plan.rp1["b"].top + plan.space - bus)
    plan.top_bar = db.DBox(0, plan.s1_out.top + plan.part, 0, plan.s1_out.top + plan.part + tiler["tap_bar"])

    right = max(middle, plan.rp1_out.right, plan.s1_out.right, plan.s2_out.right)
    if plan.caps:
        arms = max(plan.rp1_out.right, plan.rp2_out.right)
        plan.cap_slots = [round(arms + plan.part - outline.left + k * plan.pitch, 6) for k in range(3)]
        # Sa and Sb reach further right than the shunt switches, so they bound the pair pockets as well, which would
        # otherwise come corner to corner with them under the deep n-well spacing
        neighbours = [plan.s1_out, plan.s2_out, plan.sa_out, plan.sb_out]
        pockets = max(box.right for box in neighbours) + isolation["dnwell_space"] - 2 * isolation["ring_outside"]
        plan.cap_left = draw.snap(max(plan.cap_slots[-1] + outline.right + plan.keep, pockets), plan.grid, up=True)
        right = max(right, plan.cap_left + plan.caps[0].dbbox().width())
    plan.width = draw.snap(right + plan.part, plan.grid, up=True)
    plan.bottom_bar.right = plan.top_bar.right = plan.width


def _ground(plan):
    """Substrate tap bars top and bottom, the vss spine along the left edge joining them, and the vdd, c and cb
    rails beside the spine."""
    floor, kit, metals = plan.floor, plan.kit, plan.metals
    rules = kit["rules"]["mos"]
    tap_height = rules["licon"] + 2 * rules["tap_licon"]
    for bar in (plan.bottom_bar, plan.top_bar):
        middle = bar.center().y
        mos.tap_strip(floor.top, kit, db.DBox(plan.pocket_x, middle - tap_height / 2, plan.width - plan.part,
                                              middle + tap_height / 2))
        floor.box("met1", bar)

    plan.rails = {}
    for net in RAILS[1:]:
        centre = plan.rail_x[net]
        low, high = plan.bottom_bar.top + metals["met2"]["space"], plan.top_bar.bottom - metals["met2"]["space"]
        plan.rails[net] = floor.box("met2", db.DBox(centre - plan.rail_width / 2, low, centre + plan.rail_width / 2,
                                                    high))
    _spine(plan)
    _bars(plan)


def _spine(plan):
    """vss from bar to bar along the left edge: met1, met2 and met3 the whole height, and met4 clear of the edge,
    where a neighbour's RF may end, and of rfin, which crosses the spine on met4 and met5 at Sb's drain.

    The metals run side by side without cuts and are joined only at the ends of each piece: Magic reads a field of
    cuts as contacts that the current must cross, so a spine cut all along its length extracts at up to twice its
    resistance, while metals joined at their ends extract as they conduct."""
    floor, tiler = plan.floor, plan.floor.tiler
    low, high = plan.bottom_bar.bottom, plan.top_bar.top
    width, met4 = tiler["spine"], tiler["spine_met4"]
    spine = db.DBox(0, low, width, high)
    for metal in ("met1", "met2", "met3"):
        floor.box(metal, spine)
    plan.spine = spine
    plan.joint = db.DBox(0, low, width, low + 2 * tiler["tap_bar"])
    floor.tie(plan.joint, "met1", "met3")
    clear = plan.metals["met4"]["wide_space"]
    crossing = (plan.sb["d"].bottom - clear, plan.sb["d"].top + clear)
    reach = 2 * tiler["tap_bar"]
    for bottom, top in ((low, crossing[0]), (crossing[1], high)):
        if top - bottom > reach:
            floor.box("met4", db.DBox(met4, bottom, width, top))
            for end in (bottom, top - reach):
                floor.tie(db.DBox(met4, end, width, end + reach), "met3", "met4")


def _bars(plan):
    """Both tap bars run on met1, met3 and met4 across the cell, and the top bar on met2 as well; the bottom bar
    leaves met2 to the block's stubs, which rise through it to the pins. met4 stops as far from either edge as the
    spine's, clear of the RF joint that the block draws over both cells' ports. Like the spine, the bars are cut only
    where a foot lands on them."""
    floor = plan.floor
    edge = floor.tiler["spine_met4"]
    for bar in (plan.bottom_bar, plan.top_bar):
        for metal in ("met1", "met3") + (("met2",) if bar is plan.top_bar else ()):
            floor.box(metal, bar)
        floor.box("met4", db.DBox(edge, bar.bottom, plan.width - edge, bar.top))


def _foot(plan, box):
    """Cuts from met1 to met4 where a foot lands on its bar, so that its current spreads into every metal of the bar."""
    floor = plan.floor
    floor.box("met2", box)
    floor.tie(box, "met1", "met4")


def _tie_source(plan, switch, bar, outline, source):
    """A shunt switch's source bus onto its tap bar, on met4 and met5; the bus is the arm's foot."""
    floor, x = plan.floor, plan.pocket_x
    floor.stack(source, "met2")
    floor.rf(db.DBox(x, min(bar.bottom, source.bottom), outline.right, max(bar.top, source.top)))
    _foot(plan, db.DBox(x, bar.bottom, outline.right, bar.top))
    plan.feet[switch] = source


def _to_rail(plan, net, x, y, height=None):
    """met3 from x to a rail, landing on it through via2; the spine carries met3 and its own cuts, so a vss link
    only reaches into it."""
    rail = plan.rail_x[net]
    if net != RAILS[0]:
        plan.floor.landing(rail, y, "met2")
    plan.floor.link(rail, x, y, height)


def _rf_nets(plan):
    """rfin, rfout, na, p1 and p2 on met4 and met5 over stacks down to the buses and straps."""
    floor, sb, sa, rs, rp1, rp2 = plan.floor, plan.sb, plan.sa, plan.rs, plan.rp1, plan.rp2
    for bus in (sb["d"], sb["s"], sa["d"], sa["s"], plan.s1["d"], plan.s2["d"]):
        floor.stack(bus, "met2")
    for strap in (rp1["a"], rp1["b"], rp2["a"], rp2["b"]):
        floor.stack(strap, "met1")
    trunk = draw.snap(plan.pocket_x - floor.tiler["trunk"], plan.grid)
    rfout_top = rp1["a"].bottom - plan.rf_space

    # rfin: trunk down the left edge of the pockets to Sb, Sa and Rp1
    floor.rf(db.DBox(trunk, sa["d"].bottom, sb["d"].right, rp1["a"].top))
    floor.rf(db.DBox(trunk, rp1["a"].bottom, rp1["a"].right, rp1["a"].top))
    plan.rfin = floor.rf(db.DBox(0, sb["d"].bottom, trunk + plan.metals["met5"]["width"], sb["d"].top))

    if rs is None:
        # rfout: trunk over the source buses of Sa and Sb, down to Rp2 and out at Sb's height
        left = min(sa["s"].left, sb["s"].left)
        right = max(sa["s"].right, sb["s"].right)
        floor.rf(db.DBox(left, rp2["a"].bottom, right, sb["s"].top))
        floor.rf(db.DBox(sb["s"].left, sb["s"].bottom, plan.width, sb["s"].top))
        floor.rf(db.DBox(rp2["a"].left, rp2["a"].bottom, right, rp2["a"].top))
    else:
        # na: Sa to the series array, whose strap is stacked only level with Sa
        floor.stack(db.DBox(rs["a"].left, sa["s"].bottom, rs["a"].right, sa["s"].top), "met1")
        floor.rf(db.DBox(sa["s"].left, sa["s"].bottom, rs["a"].right, sa["s"].top))

        # rfout: trunk over the series array's far strap, across to Sb and down to Rp2
        floor.stack(db.DBox(rs["b"].left, rs["b"].bottom, rs["b"].right, rfout_top), "met1")
        floor.rf(db.DBox(rs["b"].left, rp2["a"].bottom, plan.width, rfout_top))
        floor.rf(db.DBox(sb["s"].left, sb["s"].bottom, rs["b"].right, sb["s"].top))
        floor.rf(db.DBox(rp2["a"].left, rp2["a"].bottom, rs["b"].right, rp2["a"].top))

    # p1 and p2: shunt array to shunt switch
    floor.rf(db.DBox(plan.pocket_x, rp1["b"].bottom, max(plan.s1_out.right, rp1["b"].right), plan.s1["d"].top))
    floor.rf(db.DBox(plan.pocket_x, plan.s2["d"].bottom, max(plan.s2_out.right, rp2["b"].right), rp2["b"].top))


def _shunt_bias(plan, switch):
    """Rg, Rb and Rw of a shunt switch standing in the left column, linked on met3 to its ports and rails."""
    floor = plan.floor
    tag, feed = plan.switches[switch].tag, plan.switches[switch].feed
    ports = plan.s1 if switch == "Ssh1" else plan.s2
    edge = ports["g"].left
    low_is_gate = ports["g"].center().y < ports["b"].center().y
    clearance = plan.landing + plan.track_space
    lowest = plan.bottom_bar.top + plan.part
    highest = plan.top_bar.bottom - plan.part
    well = ports["w"]
    step = plan.grid * 10
    taken, rows = [], []
    for device, port, slot, net in ((f"Rg{tag}", "g", 0, feed), (f"Rb{tag}", "b", 1, "vss"),
                                    (f"Rw{tag}", "w", 2, "vdd")):
        heads = plan.bias[device][1]
        outline = plan.bias[device][0].dbbox()
        at_bottom = low_is_gate if port == "w" else (port == "g") == low_is_gate
        device_head, rail_head = (heads["a"], heads["b"]) if at_bottom else (heads["b"], heads["a"])
        ys = _steps(well.bottom + floor.half, well.top - floor.half, step) if port == "w" else \
            [ports[port].center().y]
        offsets = _steps(floor.half, device_head.height() - floor.half, step)
        choice = None
        for y in ys:
            for offset in offsets:
                origin = y - (device_head.bottom + offset)
                if origin + outline.bottom < lowest or origin + outline.top > highest:
                    continue
                for rail_offset in offsets:
                    rail_y = origin + rail_head.bottom + rail_offset
                    if all(abs(value - other) >= clearance - 1e-9 for value in (y, rail_y) for other in taken):
                        choice = (origin, y, rail_y)
                        break
                if choice:
                    break
            if choice:
                break
        if choice is None:
            raise ValueError(f"no room in the left column for {device}")
        taken += [choice[1], choice[2]]
        target = well.center().x if port == "w" else edge - plan.landing / 2
        rows.append((device, slot, net, *choice, target))

    cluster = db.DBox()
    for device, slot, net, origin, y, rail_y, target in rows:
        placed, outline = floor.place(plan.bias[device], db.DTrans(db.DVector(plan.slots[slot], origin)))
        cluster += outline
        x = placed["a"].center().x
        floor.landing(x, y)
        floor.landing(target, y)
        floor.link(x, target, y)
        floor.landing(x, rail_y)
        _to_rail(plan, net, x, rail_y)
    for port in ("g", "b"):
        strip = ports[port]
        floor.met1(edge - plan.landing, strip.bottom, edge, strip.top)
    # one marker over the cluster, so that no notch is left between resistor ends
    floor.box(plan.bias_marker, cluster)


def _series_bias(plan, above, below):
    """Rg, Rb and Rw of the switches above the channel (turned R90, ports down) and below it (turned M135, ports
    up), standing in the channel, on met3 tracks to the left column; each switch is (name, ports, outline)."""
    floor, metals = plan.floor, plan.metals
    switches = [(*entry, True) for entry in above] + [(*entry, False) for entry in below]
    head_height = plan.bias[f"Rg{plan.switches[above[0][0]].tag}"][1]["a"].height()
    track_pitch = floor.half + plan.track_space + plan.rail_width / 2
    tracks = {net: round(head_height / 2 + k * track_pitch, 6) for k, nets in ((-1, ("c", "cb")), (0, ("vss",)),
                                                                            (1, ("vdd",))) for net in nets}
    space1 = metals["met1"]["space"]

    # resistor columns: those above under their ports, those below one pitch aside, each well link clear of the rest
    columns = {}
    for name, ports, _, upper in switches:
        aside = 0 if upper else plan.pitch
        columns[name] = {"g": ports["g"].center().x - aside, "b": ports["b"].center().x + aside}
    for name, ports, _, _ in switches:
        well = ports["w"]
        link = min(well.width(), well.height())
        taken = [x for entry in columns.values() for x in entry.values()]
        for x in _steps(well.left + link, well.right - link, plan.grid * 10):
            if all(abs(x - other) >= plan.pitch - 1e-9 for other in taken):
                columns[name]["w"] = x
                break
        else:
            raise ValueError(f"no room in the channel for the well resistor of {name}")

    # rail heads level across the channel whatever each resistor's length, so that each net keeps one track
    tallest = max(plan.bias[f"R{port}{plan.switches[name].tag}"][1]["b"].top for name, *_ in switches
                  for port in ("g", "b", "w"))
    rail_heads = {}
    clusters = []
    bias_w = plan.kit["bias_resistor"]["w"]
    for name, ports, out, upper in switches:
        tag, feed = plan.switches[name].tag, plan.switches[name].feed
        cluster = db.DBox()
        for port, net in (("g", feed), ("b", "vss"), ("w", "vdd")):
            device = f"R{port}{tag}"
            heads = plan.bias[device][1]
            strip = ports[port]
            width = min(strip.width(), strip.height())
            x = columns[name][port]
            strip_x = x if port == "w" else strip.center().x
            origin = out.bottom - plan.keep - tallest if upper else out.top + plan.keep + tallest - heads["b"].top
            placed, outline = floor.place(plan.bias[device], db.DTrans(db.DVector(x - bias_w / 2, origin)))
            cluster += outline
            if upper:
                device_head, rail_head = placed["b"], placed["a"]
                reach = strip.bottom + width if port == "w" else out.bottom
                floor.met1(x - width / 2, device_head.top - width, x + width / 2, reach)
            else:
                device_head, rail_head = placed["a"], placed["b"]
                if abs(x - strip_x) > 1e-9:
                    jog = out.top + space1
                    floor.met1(x - width / 2, jog, x + width / 2, device_head.bottom + width)
                    floor.met1(min(x, strip_x) - width / 2, jog, max(x, strip_x) + width / 2, jog + width)
                    floor.met1(strip_x - width / 2, out.top - width, strip_x + width / 2, jog + width)
                else:
                    reach = strip.top - width if port == "w" else out.top - width
                    floor.met1(x - width / 2, reach, x + width / 2, device_head.bottom + width)
            y = rail_head.bottom + tracks[net]
            floor.landing(x, y)
            rail_heads.setdefault((rail_head.bottom, net), []).append(x)
        clusters.append(cluster)
    for cluster in _joined(clusters, 2 * plan.keep):
        floor.box(plan.bias_marker, cluster)
    for (bottom, net), xs in rail_heads.items():
        _to_rail(plan, net, max(xs), bottom + tracks[net], plan.rail_width)


def _joined(boxes, gap):
    """Boxes whose x spans come within `gap` of each other, replaced by their bounding box."""
    joined = []
    for box in sorted(boxes, key=lambda each: each.left):
        if joined and box.left < joined[-1].right + gap:
            joined[-1] = joined[-1] + box
        else:
            joined.append(box.dup())
    return joined


def _pair_rows(plan, side, upward, arm):
    """Links and pocket placement of a correction pair whose arm runs up from its RF strap (a) to the switch when
    `upward`, down otherwise: rows of (device, slot, port, link y, resistor bottom, rail y), the vdd and vss link
    heights and the pocket's transformation."""
    floor = plan.floor
    sense = 1 if upward else -1
    rf_strap, switch_strap = arm["a"], arm["b"]
    lengths = {plan.bias[f"{device}{side}"][0].dbbox().height() for device in ("Rgc", "Rwc", "Rbc")}
    if len(lengths) > 1:
        raise ValueError(f"the bias resistors of correction pair {side} differ in length; they share their links")
    pitch = plan.landing + plan.track_space
    clear = plan.space + floor.half
    if upward:
        gap = (rf_strap.top + clear, switch_strap.bottom - clear)
    else:
        gap = (switch_strap.top + clear, rf_strap.bottom - clear)
    if gap[1] - gap[0] < pitch - 1e-9:
        raise ValueError(f"no room between the straps of shunt arm {side} for the pair's rail links")

    # rail links: vdd nearest the RF strap, vss one pitch further in
    vdd_y = gap[0] if upward else gap[1]
    vss_y = vdd_y + sense * pitch
    heads = plan.bias[f"Rgc{side}"][1]
    rail_head, device_head = (heads["a"], heads["b"]) if upward else (heads["b"], heads["a"])
    reach = device_head.height() / 2 - floor.half
    if reach < pitch / 2 - 1e-9:
        raise ValueError("the bias resistor heads are too short for two links each")

    # Rgc and Rwc share their vdd link; Rbc sits one pitch further in, so each device link lies one pitch apart
    origin = vdd_y - rail_head.center().y
    shift = device_head.center().y - rail_head.center().y
    well_y = vdd_y + shift - sense * reach
    gate_y = well_y + sense * pitch
    body_y = gate_y + sense * pitch
    rows = ((f"Rgc{side}", 0, "g", gate_y, origin, vdd_y), (f"Rwc{side}", 1, "w", well_y, origin, vdd_y),
            (f"Rbc{side}", 2, "b", body_y, origin + sense * pitch, vss_y))

    # pocket with its gate stub level with gate_y
    cap_cell, cap_ports = plan.caps
    stub = cap_ports["g"].center().y
    if upward:
        trans = db.DTrans(db.DVector(plan.cap_left - cap_cell.dbbox().left, gate_y - stub))
    else:
        trans = db.DTrans(db.DTrans.M0, db.DVector(plan.cap_left - cap_cell.dbbox().left, gate_y + stub))
    return rows, vdd_y, vss_y, trans


def _correction_pair(plan, side, upward, arm, switch_drain):
    """Cx and Cy in one isolated pocket right of the shunt arm, its bias resistors standing between the two,
    their rail heads level with the gap between the arm's straps."""
    floor = plan.floor
    rf_strap, switch_strap = arm["a"], arm["b"]
    rows, vdd_y, _, trans = _pair_rows(plan, side, upward, arm)
    ports, outline = floor.place(plan.caps, trans, plan.cap_bodies[side])
    if upward:
        fits = outline.bottom >= plan.rs_out.top + plan.part and outline.top <= plan.top_bar.bottom - plan.part
    else:
        fits = outline.top <= plan.rs_out.bottom - plan.part and outline.bottom >= plan.bottom_bar.top + plan.part
    if not fits:
        raise ValueError(f"correction pocket {side} does not fit between the series array and the tap bar")

    # bias resistors, device heads linked on met3 to the pocket's ports
    cluster = db.DBox()
    vdd_x = []
    for device, slot, port, y, bottom, rail_y in rows:
        placed, box = floor.place(plan.bias[device], db.DTrans(db.DVector(plan.cap_slots[slot], bottom)))
        cluster += box
        x = placed["a"].center().x
        strip = ports[port]
        target = strip.left + floor.half if port == "g" else strip.center().x
        floor.landing(x, y)
        floor.landing(target, y)
        floor.link(x, target, y)
        floor.landing(x, rail_y)
        if rail_y == vdd_y:
            vdd_x.append(x)
        else:
            _to_rail(plan, "vss", x, rail_y)
    _to_rail(plan, "vdd", max(vdd_x), vdd_y)
    floor.box(plan.bias_marker, cluster)

    # plates: Cx onto the arm's RF strap, Cy onto the switch net
    rf_plate, switch_plate = ports["x"], ports["y"]
    for plate in (rf_plate, switch_plate):
        floor.stack(plate, "met1")
    _jog(plan, rf_plate, rf_strap)
    _jog(plan, switch_plate, db.DBox(plan.pocket_x, min(switch_strap.bottom, switch_drain.bottom), switch_strap.right,
                                     max(switch_strap.top, switch_drain.top)))


def _jog(plan, plate, wire):
    """met4 and met5 from the right end of an RF wire across to a plate, one met5 width tall."""
    wide = plan.metals["met5"]["width"]
    low = min(plate.bottom, max(wire.bottom, min(plate.top, wire.top) - wide))
    high = max(plate.top, min(wire.top, max(plate.bottom, wire.bottom) + wide))
    plan.floor.rf(db.DBox(wire.right - wide, low, plate.right, high))


# SWITCHED PATH

def _turned(part, turn):
    """Outline and ports of a part turned by `turn` about its origin."""
    trans = db.DTrans(turn)
    return trans * part[0].dbbox(), {key: trans * box for key, box in part[1].items()}


def _poly(kit, array, turn):
    """Poly extent of an array turned by `turn` about its origin."""
    head = kit["rules"]["resistor"]["head"]
    a, b = array[1]["a"], array[1]["b"]
    return db.DTrans(turn) * db.DBox(a.left, a.top - head, a.right, b.bottom + head)


def _switched_path(plan):
    """Left column, then from the bottom: tap bar; Rp1 under Sa1, the series array, Rp2 under Sa2, side by side;
    the bias channel; Sb; tap bar. Each shunt array's strap overlaps the series array's strap on its side."""
    floor, kit, parts, grid = plan.floor, plan.kit, plan.parts, plan.grid
    tiler = floor.tiler
    series, shunt = plan.arrays["Rs"], plan.arrays["Rp1"]
    pad_box, pad = _turned(parts["Sa1"], db.DTrans.M135)
    rs_box, rs = _turned(series, db.DTrans.R270)
    rs_poly = _poly(kit, series, db.DTrans.R270)
    rp1_box, _ = _turned(shunt, db.DTrans.R90)
    rp1_poly = _poly(kit, shunt, db.DTrans.R90)
    rp2_box, _ = _turned(shunt, db.DTrans.R270)
    rp2_poly = _poly(kit, shunt, db.DTrans.R270)
    gap = tiler["array_space"]

    # across: Sa1, Rs a strap over Rp1 a strap, Rs, Rs b strap over Rp2 a strap, Sa2
    sa1_x = -pad_box.left
    rs_x = sa1_x + pad["s"].right + plan.space - rs["a"].left
    rp1_x = rs_x + rs_poly.left - gap - rp1_poly.right
    plan.pocket_x = x = draw.snap(max(plan.column + tiler["trunk"], plan.column + plan.part - rp1_x - rp1_box.left),
                                  grid, up=True)
    sa1_x, rs_x, rp1_x = (round(x + value, 6) for value in (sa1_x, rs_x, rp1_x))
    sa2_x = round(rs_x + rs["b"].right + plan.space - pad["d"].left, 6)
    rp2_x = round(rs_x + rs_poly.right + gap - rp2_poly.left, 6)

    # up: tap bar, shunt arrays, pad switches with the series array ending level with their tops, channel, Sb
    plan.bottom_bar = db.DBox(0, 0, 0, tiler["tap_bar"])
    low = plan.bottom_bar.top + plan.part
    pad_bottom = low + max(rp1_box.height(), rp2_box.height()) + plan.part
    pad_bottom = draw.snap(max(pad_bottom, low + rs_box.height() - pad_box.height()), grid, up=True)
    pad_top = pad_bottom + pad_box.height()
    plan.rp1, plan.rp1_out = floor.place(shunt, db.DTrans(db.DTrans.R90, db.DVector(rp1_x, low - rp1_box.bottom)))
    plan.rp2, plan.rp2_out = floor.place(shunt, db.DTrans(db.DTrans.R270, db.DVector(rp2_x, low - rp2_box.bottom)))
    plan.rs, plan.rs_out = floor.place(series, db.DTrans(db.DTrans.R270, db.DVector(rs_x, pad_top - rs_box.top)))
    plan.sa1, plan.sa1_out = floor.place(parts["Sa1"], db.DTrans(db.DTrans.M135, db.DVector(
        sa1_x, pad_bottom - pad_box.bottom)))
    plan.sa2, plan.sa2_out = floor.place(parts["Sa2"], db.DTrans(db.DTrans.M135, db.DVector(
        sa2_x, pad_bottom - pad_box.bottom)))
    plan.channel = 2 * plan.keep + max(part[1]["b"].top for part in plan.bias.values())
    sb_box = db.DTrans(db.DTrans.R90) * parts["Sb"][0].dbbox()
    plan.sb, plan.sb_out = floor.place(parts["Sb"], db.DTrans(db.DTrans.R90, db.DVector(
        x - sb_box.left, pad_top + plan.channel - sb_box.bottom)))
    top = plan.sb_out.top + plan.part
    plan.top_bar = db.DBox(0, top, 0, top + tiler["tap_bar"])
    right = max(plan.sa2_out.right, plan.rp2_out.right, plan.rs_out.right)
    plan.width = draw.snap(right + plan.part, grid, up=True)
    plan.bottom_bar.right = plan.top_bar.right = plan.width

    _ground(plan)
    _path_nets(plan)
    _series_bias(plan, [("Sb", plan.sb, plan.sb_out)],
                 [("Sa1", plan.sa1, plan.sa1_out), ("Sa2", plan.sa2, plan.sa2_out)])


def _path_nets(plan):
    """rfin, na, nb and rfout on met4 and met5 over ties down to the buses and straps; the shunt arrays onto the
    bottom tap bar."""
    floor, sb, sa1, sa2, rs, rp1, rp2 = plan.floor, plan.sb, plan.sa1, plan.sa2, plan.rs, plan.rp1, plan.rp2
    bar = plan.bottom_bar

    # vss: each shunt array's far strap, its foot, down onto the bar on met1 to met4, cut only at its two ends like
    # the spine, so that Magic reads the metals side by side
    reach = 2 * floor.tiler["tap_bar"]
    for prefix, strap in (("Rp1", rp1["b"]), ("Rp2", rp2["b"])):
        column = db.DBox(strap.left, bar.bottom, strap.right, strap.top)
        for metal in ("met2", "met3", "met4"):
            floor.box(metal, column)
        floor.box("met1", db.DBox(strap.left, bar.bottom, strap.right, strap.bottom))
        _foot(plan, db.DBox(strap.left, bar.bottom, strap.right, bar.top + reach))
        floor.tie(db.DBox(strap.left, strap.top - reach, strap.right, strap.top), "met1", "met4")
        plan.feet[prefix] = strap

    # na and nb: the series array's straps, reaching down over the shunt arrays' near straps
    floor.tie(db.DBox(rs["a"].left, min(rs["a"].bottom, rp1["a"].bottom), rs["a"].right, rs["a"].top), "met1")
    floor.tie(db.DBox(rs["b"].left, min(rs["b"].bottom, rp2["a"].bottom), rs["b"].right, rs["b"].top), "met1")
    for bus in (sb["d"], sb["s"], sa1["d"], sa1["s"], sa2["d"], sa2["s"]):
        floor.tie(bus, "met2")
    floor.rf(db.DBox(sa1["s"].left, sa1["s"].bottom, rs["a"].right, sa1["s"].top))
    floor.rf(db.DBox(rs["b"].left, sa2["d"].bottom, sa2["d"].right, sa2["d"].top))

    # rfin: trunk down the left edge of the pockets to Sb and Sa1
    trunk = draw.snap(plan.pocket_x - floor.tiler["trunk"], plan.grid)
    floor.rf(db.DBox(trunk, sa1["d"].bottom, max(sb["d"].right, sa1["d"].right), sb["d"].top))
    plan.rfin = floor.rf(db.DBox(0, sb["d"].bottom, trunk + plan.metals["met5"]["width"], sb["d"].top))

    # rfout: up the right edge from Sa2 and across from Sb
    floor.rf(db.DBox(sa2["s"].left, sa2["s"].bottom, plan.width, sb["s"].top))
    floor.rf(db.DBox(sb["s"].left, sb["s"].bottom, plan.width, sb["s"].top))


# T AND BRIDGED T

TEE_ARRAYS = {"t": ("R1a", "R1b", "R2", None), "bridged_t": ("Ra1", "Ra2", "Rsh", "Rb")}


def _tee(plan):
    """Left column, then from the bottom: tap bar, Ssh1, shunt arm, Sa, bias channel, Sb, tap bar. Right of Sa
    stand the two arms side by side, their middle straps overlapping as m; the bridge, if any, stands on the first
    arm. The correction pair stands right of the shunt arm, under the arms."""
    floor, kit, parts, grid = plan.floor, plan.kit, plan.parts, plan.grid
    tiler = floor.tiler
    first, second, shunt, bridge = (plan.arrays[prefix] if prefix else None for prefix in TEE_ARRAYS[plan.form])
    outline = _left_column(plan)
    x = plan.pocket_x
    put = _putter(floor)

    # shunt arm at the bottom of the pocket column, its RF strap (m) on top
    plan.bottom_bar = db.DBox(0, 0, 0, tiler["tap_bar"])
    plan.s1, plan.s1_out = put(parts["Ssh1"], db.DTrans.R0, x, plan.bottom_bar.top + plan.part)
    b_strap = db.DTrans(db.DTrans.M0) * shunt[1]["b"]
    plan.arm, plan.arm_out = floor.place(shunt, db.DTrans(db.DTrans.M0, db.DVector(
        x, plan.s1["d"].top + plan.space - b_strap.bottom)))

    # Sa over the shunt arm, the arms right of it clear of the m wire below
    pad_box = db.DTrans(db.DTrans.M135) * parts["Sa"][0].dbbox()
    bus = (db.DTrans(db.DTrans.M135) * parts["Sa"][1]["d"]).bottom - pad_box.bottom
    sa_bottom = max(plan.arm["a"].top + plan.rf_space - bus, plan.arm["a"].top + plan.space)
    plan.sa, plan.sa_out = put(parts["Sa"], db.DTrans.M135, x, sa_bottom)
    first_box, first_ports = _turned(first, db.DTrans.R270)
    second_box, _ = _turned(second, db.DTrans.R270)
    first_x = plan.sa["s"].right + plan.space - first_ports["a"].left
    second_x = first_x + _poly(kit, first, db.DTrans.R270).right + tiler["array_space"] \
        - _poly(kit, second, db.DTrans.R270).left
    low = plan.arm["a"].top + plan.rf_space

    # correction pocket right of the shunt arm; the arms stand clear above it
    right = max(second_x + second_box.right, plan.arm_out.right, plan.s1_out.right)
    if plan.caps:
        isolation = plan.kit["isolation"]
        plan.cap_slots = [round(plan.arm_out.right + plan.part - outline.left + k * plan.pitch, 6) for k in range(3)]
        pockets = plan.s1_out.right + isolation["dnwell_space"] - 2 * isolation["ring_outside"]
        plan.cap_left = draw.snap(max(plan.cap_slots[-1] + outline.right + plan.keep, pockets), grid, up=True)
        pocket = _pair_rows(plan, "1", False, plan.arm)[3] * plan.caps[0].dbbox()
        low = max(low, pocket.top + plan.part)
        right = max(right, pocket.right)
    plan.first, plan.first_out = floor.place(first, db.DTrans(db.DTrans.R270, db.DVector(
        first_x, draw.snap(low - first_box.bottom, grid, up=True))))
    plan.second, plan.second_out = floor.place(second, db.DTrans(db.DTrans.R270, db.DVector(
        second_x, draw.snap(low - second_box.bottom, grid, up=True))))
    arms_top = max(plan.first["a"].top, plan.second["a"].top, plan.sa["s"].top)

    # the bridge over the first arm, past a gap for the rfout jog from its far strap to the second arm's
    plan.channel = 2 * plan.keep + max(part[1]["b"].top for part in plan.bias.values())
    sb_box = db.DTrans(db.DTrans.R90) * parts["Sb"][0].dbbox()
    sb_bus = (db.DTrans(db.DTrans.R90) * parts["Sb"][1]["s"]).bottom - sb_box.bottom
    lowest = arms_top + plan.rf_space     # Sb's source wire and anything else of rfout
    plan.bridge = None
    if bridge:
        plan.jog = (lowest, lowest + plan.metals["met5"]["width"])
        _, bridge_ports = _turned(bridge, db.DTrans.R270)
        plan.bridge, plan.bridge_out = floor.place(bridge, db.DTrans(db.DTrans.R270, db.DVector(
            first_x, draw.snap(lowest - bridge_ports["b"].bottom, grid, up=True))))
    sb_bottom = draw.snap(max(plan.sa_out.top + plan.channel, lowest - sb_bus), grid, up=True)
    plan.sb, plan.sb_out = put(parts["Sb"], db.DTrans.R90, x, sb_bottom)
    top = max(plan.sb_out.top, plan.first_out.top, plan.bridge_out.top if bridge else 0) + plan.part
    plan.top_bar = db.DBox(0, top, 0, top + tiler["tap_bar"])

    plan.rs_out = plan.first_out + plan.second_out
    plan.width = draw.snap(right + plan.part, grid, up=True)
    plan.bottom_bar.right = plan.top_bar.right = plan.width

    _ground(plan)
    _tie_source(plan, "Ssh1", plan.bottom_bar, plan.s1_out, plan.s1["s"])
    _tee_nets(plan)
    _shunt_bias(plan, "Ssh1")
    _series_bias(plan, [("Sb", plan.sb, plan.sb_out)], [("Sa", plan.sa, plan.sa_out)])
    if plan.caps:
        _correction_pair(plan, "1", False, plan.arm, plan.s1["d"])


def _tee_nets(plan):
    """rfin, na, m, p1 and rfout on met4 and met5 over ties down to the buses and straps."""
    floor, sb, sa, s1, arm, first, second = plan.floor, plan.sb, plan.sa, plan.s1, plan.arm, plan.first, plan.second
    for bus in (sb["d"], sb["s"], sa["d"], sa["s"], s1["d"]):
        floor.tie(bus, "met2")
    for strap in (arm["a"], arm["b"]):
        floor.tie(strap, "met1")

    # rfin: trunk down the left edge of the pockets to Sb and Sa
    trunk = draw.snap(plan.pocket_x - floor.tiler["trunk"], plan.grid)
    floor.rf(db.DBox(trunk, sa["d"].bottom, max(sb["d"].right, sa["d"].right), sb["d"].top))
    plan.rfin = floor.rf(db.DBox(0, sb["d"].bottom, trunk + plan.metals["met5"]["width"], sb["d"].top))

    # na: Sa to the first arm, whose strap is tied only level with Sa
    floor.tie(db.DBox(first["a"].left, sa["s"].bottom, first["a"].right, sa["s"].top), "met1")
    floor.rf(db.DBox(sa["s"].left, sa["s"].bottom, first["a"].right, sa["s"].top))

    # m: the arms' middle strap down to the shunt arm's RF strap on met4 and met5 alone, clear of the
    # correction pair's bias heads under it
    floor.tie(first["b"], "met1")
    floor.rf(db.DBox(arm["a"].left, arm["a"].bottom, first["b"].right, arm["a"].top))
    floor.rf(db.DBox(first["b"].left, arm["a"].bottom, first["b"].right,
                     first["b"].bottom + plan.metals["met5"]["width"]))

    # p1: shunt arm to shunt switch
    floor.rf(db.DBox(plan.pocket_x, s1["d"].bottom, max(plan.s1_out.right, arm["b"].right), arm["b"].top))

    # rfout: Sb across to the right edge, down the second arm's far strap, and through the bridge if any
    if plan.bridge:
        bridge = plan.bridge
        floor.box("met1", db.DBox(first["a"].left, first["a"].top, first["a"].right, bridge["a"].bottom))
        floor.tie(db.DBox(second["b"].left, second["b"].bottom, second["b"].right, plan.jog[1]), "met1")
        floor.tie(bridge["b"], "met1")
        floor.rf(db.DBox(bridge["b"].left, plan.jog[0], second["b"].right, plan.jog[1]))
        floor.rf(db.DBox(bridge["b"].left, plan.jog[0], bridge["b"].right, max(bridge["b"].top, sb["s"].top)))
    else:
        floor.tie(second["b"], "met1")
        floor.rf(db.DBox(second["b"].left, second["b"].bottom, second["b"].right, sb["s"].top))
    floor.rf(db.DBox(sb["s"].left, sb["s"].bottom, plan.width, sb["s"].top))


def _ports(plan):
    floor, kit, metals = plan.floor, plan.kit, plan.metals
    wide = metals["met5"]["width"]
    ports = {
        "rfin": draw.label(floor.top, kit, "met5", db.DBox(0, plan.rfin.bottom, wide, plan.rfin.top), "rfin"),
        "rfout": draw.label(floor.top, kit, "met5", db.DBox(plan.width - wide, plan.sb["s"].bottom, plan.width,
                                                            plan.sb["s"].top), "rfout"),
        "vss": draw.label(floor.top, kit, "met1", pin_box(plan.joint), "vss"),
    }
    for net in ("vdd", "c", "cb"):
        rail = plan.rails[net]
        ports[net] = draw.label(floor.top, kit, "met2", db.DBox(rail.left, rail.bottom, rail.right,
                                                                rail.bottom + floor.tiler["tap_bar"]), net)
    return ports


def pin_box(joint):
    """The vss pin: a small square in the middle of the cut joint at the foot of the spine, so that the port lands on
    metal joined on every layer whatever point of the label Magic takes."""
    middle = joint.center()
    return db.DBox(middle.x - PIN / 2, middle.y - PIN / 2, middle.x + PIN / 2, middle.y + PIN / 2)


def write_gds(kit, design, name, path, correction=True, table=None, origin_line=None):
    """Draw cell `name` (or its `_nocorr` form) alone and write it as GDS, and its pocket table to `table` if given,
    headed by `origin_line`."""
    layout = draw.new_layout()
    _, _, drawn = draw_cell_and_pockets(layout, kit, design, name, correction)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    if table is not None:
        pockets.write(table, drawn, origin_line)
    return path


FLOORPLANS = {"pi": _pi, "switched_path": _switched_path, "t": _tee, "bridged_t": _tee}
