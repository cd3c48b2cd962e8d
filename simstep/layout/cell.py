from pathlib import Path
from types import SimpleNamespace

import klayout.db as db

from simstep import netlist
from simstep.layout import draw, mos, resistor

PORTS = ("rfin", "rfout", "c", "cb", "vdd", "vss")
RAILS = ("vss", "vdd", "c", "cb")      # left column, from the edge inward
SWITCHES = {"Sb": "b", "Sa": "a", "Ssh1": "s1", "Ssh2": "s2"}
GATE_FEED = {"Sb": "cb", "Sa": "c", "Ssh1": "c", "Ssh2": "c"}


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


def _check(kit, cell, name, found, correction):
    expected = set(SWITCHES)
    for switch, tag in SWITCHES.items():
        expected |= {f"Rg{tag}", f"Rb{tag}", f"Rw{tag}"}
        if found.get(f"Rg{tag}", {}).get("nodes", [None])[0] not in (GATE_FEED[switch], None):
            raise ValueError(f"Rg{tag} is fed from {found[f'Rg{tag}']['nodes'][0]}, the floorplan feeds it from "
                             f"{GATE_FEED[switch]}")
    if correction:
        expected |= {f"{device}{side}" for device in ("Cx", "Cy", "Rgc", "Rbc", "Rwc") for side in ("1", "2")}
    missing = expected - set(found)
    if missing:
        raise ValueError(f"the netlist of {name} lacks {', '.join(sorted(missing))}, which the pi floorplan draws")
    for switch in SWITCHES:
        model, params = found[switch]["model"], found[switch]["params"]
        if model != kit["devices"]["switch"] or abs(params["l"] - kit["switch"]["l"]) > 1e-9:
            raise ValueError(f"{switch} is {model} with l = {params['l']}; the tiler draws "
                             f"{kit['devices']['switch']} with l = {kit['switch']['l']}")
    if correction and len({tuple(sorted(found[cap]["params"].items())) for cap in ("Cx1", "Cy1", "Cx2", "Cy2")}) != 1:
        raise ValueError("the four gate capacitors differ; the tiler draws one size")
    for prefix, shape in (("Rs_", cell["series"]), ("Rp1_", cell["shunt"]), ("Rp2_", cell["shunt"])):
        count = sum(1 for device in found if device.startswith(prefix))
        if count != shape["series"] * shape["parallel"]:
            raise ValueError(f"the netlist holds {count} {prefix[:-1]} segments, the design {shape}")


# FLOOR

class Floor:
    def __init__(self, layout, kit, name):
        self.layout = layout
        self.kit = kit
        self.top = layout.create_cell(name)
        self.tiler = kit["rules"]["tiler"]
        self.half = self.tiler["landing"] / 2

    def place(self, parts, trans):
        cell, ports = parts
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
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

    def landing(self, x, y, bottom="met1"):
        return self.stack(db.DBox(x - self.half, y - self.half, x + self.half, y + self.half), bottom, "met3")

    def link(self, x0, x1, y, height=None):
        """met3 between two landings on one line."""
        half = self.half if height is None else height / 2
        return self.box("met3", db.DBox(min(x0, x1) - self.half, y - half, max(x0, x1) + self.half, y + half))

    def finish(self):
        draw.fill(self.top, self.kit, "via4", draw.metal(self.top, self.kit, "met4") & draw.metal(self.top, self.kit,
                                                                                                  "met5"))


def _steps(low, high, step):
    count = int((high - low) / step + 1e-6)
    return [round(low + k * step, 6) for k in range(count + 1)]


# CELL

def draw_cell(layout, kit, design, name, correction=True):
    """Cell `name` of the design; returns (cell, ports) with each port a DBox on its labelled metal."""
    try:
        cell = design["cell"][name]
    except KeyError:
        raise ValueError(f"the design has no cell {name}") from None
    if cell.get("form") != "pi":
        raise ValueError(f"cell {name} is a {cell.get('form')} cell; only the switched pi is drawn")
    found = devices(kit, design, name, correction)
    pair = bool(correction and cell.get("correction", False))
    _check(kit, cell, name, found, pair)

    floor = Floor(layout, kit, name if correction else f"{name}_nocorr")
    tiler = floor.tiler
    metals = kit["rules"]["metal"]
    plan = SimpleNamespace(
        floor=floor, kit=kit, metals=metals, grid=kit["rules"]["mos"]["grid"],
        space=tiler["strap_space"], part=tiler["part_space"], keep=tiler["bias_keepout"],
        pitch=tiler["bias_pitch"], landing=tiler["landing"], rail_width=tiler["rail"][0],
        rail_pitch=tiler["rail"][1], rf_space=metals["met5"]["space"], track_space=metals["met3"]["space"],
        bias_marker="urpm",
    )

    # PARTS
    plan.parts = {switch: mos.switch(layout, kit, found[switch]["params"]["w"], int(found[switch]["params"]["nf"]))
                  for switch in SWITCHES}
    plan.series = resistor.rf_array(layout, kit, cell["segment_l"], cell["series"]["series"],
                                    cell["series"]["parallel"])
    plan.shunt = resistor.rf_array(layout, kit, cell["segment_l"], cell["shunt"]["series"], cell["shunt"]["parallel"])
    plan.bias = {device: resistor.bias_resistor(layout, kit, found[device]["params"]["l"]) for device in found
                 if device[:2] in ("Rg", "Rb", "Rw")}
    plan.caps = None
    if pair:
        cap = found["Cx1"]["params"]
        plan.caps = mos.capacitor_pair(layout, kit, cap["w"], cap["l"], int(cap["nf"]))

    _floorplan(plan)
    _ground(plan)
    _rf_nets(plan)
    for switch in ("Ssh2", "Ssh1"):
        _shunt_bias(plan, switch)
    _series_bias(plan)
    if pair:
        for side in ("1", "2"):
            _correction_pair(plan, side)
    ports = _ports(plan)
    floor.finish()
    return floor.top, ports


def _floorplan(plan):
    """Left column, then from the bottom: tap bar, Ssh2, Rp2, Sa, bias channel, Sb, Rp1, Ssh1, tap bar;
    the series array stands right of Sa and Sb, the correction pairs right of the shunt arms."""
    floor, parts = plan.floor, plan.parts
    tiler = floor.tiler
    outline = next(iter(plan.bias.values()))[0].dbbox()
    bias_w = plan.kit["bias_resistor"]["w"]
    column = plan.rail_pitch * len(RAILS)
    slot_left = column + plan.track_space + plan.landing / 2 - bias_w / 2
    plan.slots = [round(slot_left + k * plan.pitch, 6) for k in range(3)]
    plan.pocket_x = x = draw.snap(plan.slots[-1] + outline.right + plan.keep, plan.grid, up=True)
    plan.column = column

    def outline_of(part, turn):
        return db.DTrans(turn) * part[0].dbbox()

    def put(part, turn, left, bottom):
        """Place turned by `turn` with the part's outline at (left, bottom)."""
        box = outline_of(part, turn)
        return floor.place(part, db.DTrans(turn, db.DVector(left - box.left, bottom - box.bottom)))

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

    turn = db.DTrans(db.DTrans.R270)
    box = turn * plan.series[0].dbbox()
    strap = turn * plan.series[1]["a"]
    rs_x = max(plan.sb["s"].right, plan.sa["s"].right) + plan.space - strap.left
    rs_y = max(plan.rp2_out.top + plan.part, plan.rp2["a"].top + plan.space) - box.bottom
    plan.rs, plan.rs_out = floor.place(plan.series, db.DTrans(db.DTrans.R270, db.DVector(rs_x, rs_y)))

    a_bottom = max(plan.sb["s"].top + plan.rf_space, plan.rs["a"].top + plan.space, plan.rs_out.top + plan.part)
    plan.rp1, plan.rp1_out = floor.place(plan.shunt, db.DTrans(db.DVector(x, a_bottom - plan.shunt[1]["a"].bottom)))
    bus = (db.DTrans(db.DTrans.M0) * parts["Ssh1"][1]["d"]).bottom - outline_of(parts["Ssh1"], db.DTrans.M0).bottom
    plan.s1, plan.s1_out = put(parts["Ssh1"], db.DTrans.M0, x, plan.rp1["b"].top + plan.space - bus)
    plan.top_bar = db.DBox(0, plan.s1_out.top + plan.part, 0, plan.s1_out.top + plan.part + tiler["tap_bar"])

    right = max(plan.rs_out.right, plan.rp1_out.right, plan.s1_out.right, plan.s2_out.right)
    if plan.caps:
        isolation = plan.kit["isolation"]
        arms = max(plan.rp1_out.right, plan.rp2_out.right)
        plan.cap_slots = [round(arms + plan.part - outline.left + k * plan.pitch, 6) for k in range(3)]
        pockets = max(plan.s1_out.right, plan.s2_out.right) + isolation["dnwell_space"] - 2 * isolation["ring_outside"]
        plan.cap_left = draw.snap(max(plan.cap_slots[-1] + outline.right + plan.keep, pockets), plan.grid, up=True)
        right = max(right, plan.cap_left + plan.caps[0].dbbox().width())
    plan.width = draw.snap(right + plan.part, plan.grid, up=True)
    plan.bottom_bar.right = plan.top_bar.right = plan.width


def _ground(plan):
    """Substrate tap bars top and bottom, the shunt sources on them, and the left column's rails."""
    floor, kit, metals = plan.floor, plan.kit, plan.metals
    rules = kit["rules"]["mos"]
    tap_height = rules["licon"] + 2 * rules["tap_licon"]
    for bar in (plan.bottom_bar, plan.top_bar):
        middle = bar.center().y
        mos.tap_strip(floor.top, kit, db.DBox(plan.pocket_x, middle - tap_height / 2, plan.width - plan.part,
                                              middle + tap_height / 2))
        floor.box("met1", bar)
    x = plan.pocket_x
    floor.stack(db.DBox(x, plan.bottom_bar.bottom, plan.s2_out.right, plan.bottom_bar.top), "met1")
    floor.stack(db.DBox(x, plan.top_bar.bottom, plan.s1_out.right, plan.top_bar.top), "met1")
    floor.stack(plan.s2["s"], "met2")
    floor.stack(plan.s1["s"], "met2")
    floor.rf(db.DBox(x, plan.bottom_bar.bottom, plan.s2_out.right, plan.s2["s"].top))
    floor.rf(db.DBox(x, plan.s1["s"].bottom, plan.s1_out.right, plan.top_bar.top))

    plan.rails = {}
    for k, net in enumerate(RAILS):
        centre = (k + 0.5) * plan.rail_pitch
        if net == "vss":
            low, high = plan.bottom_bar.bottom, plan.top_bar.top
        else:
            low, high = plan.bottom_bar.top + metals["met2"]["space"], plan.top_bar.bottom - metals["met2"]["space"]
        plan.rails[net] = floor.box("met2", db.DBox(centre - plan.rail_width / 2, low, centre + plan.rail_width / 2,
                                                    high))
    for bar in (plan.bottom_bar, plan.top_bar):
        rail = plan.rails["vss"]
        draw.via_array(floor.top, kit, "via1", db.DBox(rail.left, bar.bottom, rail.right, bar.top))


def _to_rail(plan, net, x, y, height=None):
    rail = plan.rails[net].center().x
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
    tag = SWITCHES[switch]
    ports = plan.s1 if switch == "Ssh1" else plan.s2
    edge = ports["g"].left
    low_is_gate = ports["g"].center().y < ports["b"].center().y
    clearance = plan.landing + plan.track_space
    lowest = plan.bottom_bar.top + plan.part
    highest = plan.top_bar.bottom - plan.part
    well = ports["w"]
    step = plan.grid * 10
    taken, rows = [], []
    for device, port, slot, net in ((f"Rg{tag}", "g", 0, GATE_FEED[switch]), (f"Rb{tag}", "b", 1, "vss"),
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


def _series_bias(plan):
    """Rg, Rb and Rw of Sb and Sa standing in the channel between them, on met3 rails to the left column."""
    floor, metals = plan.floor, plan.metals
    sb, sa, sb_out, sa_out = plan.sb, plan.sa, plan.sb_out, plan.sa_out
    head_height = plan.bias["Rgb"][1]["a"].height()
    track_pitch = floor.half + plan.track_space + plan.rail_width / 2
    tracks = {net: round(head_height / 2 + k * track_pitch, 6) for k, nets in ((-1, ("c", "cb")), (0, ("vss",)),
                                                                            (1, ("vdd",))) for net in nets}
    space1 = metals["met1"]["space"]

    # resistor columns: Sb's under its ports, Sa's one pitch aside, each well link clear of the rest
    columns = {"Sb": {"g": sb["g"].center().x, "b": sb["b"].center().x},
               "Sa": {"g": sa["g"].center().x - plan.pitch, "b": sa["b"].center().x + plan.pitch}}
    for switch, ports in (("Sb", sb), ("Sa", sa)):
        well = ports["w"]
        link = min(well.width(), well.height())
        taken = [x for entry in columns.values() for x in entry.values()]
        for x in _steps(well.left + link, well.right - link, plan.grid * 10):
            if all(abs(x - other) >= plan.pitch - 1e-9 for other in taken):
                columns[switch]["w"] = x
                break
        else:
            raise ValueError(f"no room in the channel for the well resistor of {switch}")

    rail_heads = {}
    cluster = db.DBox()
    bias_w = plan.kit["bias_resistor"]["w"]
    for switch, ports in (("Sb", sb), ("Sa", sa)):
        tag = SWITCHES[switch]
        for port, net in (("g", GATE_FEED[switch]), ("b", "vss"), ("w", "vdd")):
            device = f"R{port}{tag}"
            heads = plan.bias[device][1]
            strip = ports[port]
            width = min(strip.width(), strip.height())
            x = columns[switch][port]
            strip_x = x if port == "w" else strip.center().x
            origin = sb_out.bottom - plan.keep - heads["b"].top if switch == "Sb" else sa_out.top + plan.keep
            placed, outline = floor.place(plan.bias[device], db.DTrans(db.DVector(x - bias_w / 2, origin)))
            cluster += outline
            if switch == "Sb":
                device_head, rail_head = placed["b"], placed["a"]
                reach = strip.bottom + width if port == "w" else sb_out.bottom
                floor.met1(x - width / 2, device_head.top - width, x + width / 2, reach)
            else:
                device_head, rail_head = placed["a"], placed["b"]
                if abs(x - strip_x) > 1e-9:
                    jog = sa_out.top + space1
                    floor.met1(x - width / 2, jog, x + width / 2, device_head.bottom + width)
                    floor.met1(min(x, strip_x) - width / 2, jog, max(x, strip_x) + width / 2, jog + width)
                    floor.met1(strip_x - width / 2, sa_out.top - width, strip_x + width / 2, jog + width)
                else:
                    reach = strip.top - width if port == "w" else sa_out.top - width
                    floor.met1(x - width / 2, reach, x + width / 2, device_head.bottom + width)
            y = rail_head.bottom + tracks[net]
            floor.landing(x, y)
            rail_heads.setdefault((rail_head.bottom, net), []).append(x)
    floor.box(plan.bias_marker, cluster)
    for (bottom, net), xs in rail_heads.items():
        _to_rail(plan, net, max(xs), bottom + tracks[net], plan.rail_width)


def _correction_pair(plan, side):
    """Cx and Cy in one isolated pocket right of the shunt arm, its bias resistors standing between the two,
    their rail heads level with the gap between the arm's straps."""
    floor = plan.floor
    upward = side == "1"
    sense = 1 if upward else -1
    if upward:
        rf_strap, switch_strap, switch_drain = plan.rp1["a"], plan.rp1["b"], plan.s1["d"]
    else:
        rf_strap, switch_strap, switch_drain = plan.rp2["a"], plan.rp2["b"], plan.s2["d"]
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
    ports, outline = floor.place(plan.caps, trans)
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


def _ports(plan):
    floor, kit, metals = plan.floor, plan.kit, plan.metals
    wide = metals["met5"]["width"]
    ports = {
        "rfin": draw.label(floor.top, kit, "met5", db.DBox(0, plan.rfin.bottom, wide, plan.rfin.top), "rfin"),
        "rfout": draw.label(floor.top, kit, "met5", db.DBox(plan.width - wide, plan.sb["s"].bottom, plan.width,
                                                            plan.sb["s"].top), "rfout"),
        "vss": draw.label(floor.top, kit, "met1", db.DBox(0, plan.bottom_bar.bottom, plan.column,
                                                          plan.bottom_bar.top), "vss"),
    }
    for net in ("vdd", "c", "cb"):
        rail = plan.rails[net]
        ports[net] = draw.label(floor.top, kit, "met2", db.DBox(rail.left, rail.bottom, rail.right,
                                                                rail.bottom + floor.tiler["tap_bar"]), net)
    return ports


def write_gds(kit, design, name, path, correction=True):
    """Draw cell `name` (or its `_nocorr` form) alone and write it as GDS."""
    layout = draw.new_layout()
    draw_cell(layout, kit, design, name, correction)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
