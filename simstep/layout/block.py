from pathlib import Path

import klayout.db as db

from simstep.layout import cell as cells
from simstep.layout import draw, pockets
from simstep.netlist.block import chain

TOP = "att5"
CONTROLS = ("c", "cb")
SUPPLY = "vdd"
GROUND = "vss"
VSS_BAND = 8.0              # um, met1, met3 and met4 ground band under the row
VDD_BAND = 2.0              # um, met3 supply band under the ground band
STUB_PIN = 1.0              # um of a control stub labelled at the block's lower edge
BAND_METALS = ("met1", "met3", "met4")
PIN = 1.0                   # um, side of the vss pin's label


def _box_region(layout, box):
    return db.Region(box.to_itype(layout.dbu))


def _place(top, parts, x, rf_y, grid):
    """Instance of a drawn cell with its left edge at x and its rfin centred on rf_y; returns its ports, outline and
    transformation."""
    cell, ports, _ = parts
    outline = cell.dbbox()
    shift = db.DVector(draw.snap(x - outline.left, grid), draw.snap(rf_y - ports["rfin"].center().y, grid))
    trans = db.DTrans(shift)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return {key: trans * box for key, box in ports.items()}, trans * outline, trans


def draw_att5(layout, kit, design):
    """The block att5: the design's cells in order along one row, rfout abutting the next rfin on met4 and met5,
    a ground band and a supply band under the row, every control brought down to the lower edge.
    Returns (cell, ports) with each port a DBox on its labelled metal."""
    top, ports, _ = draw_att5_and_pockets(layout, kit, design)
    return top, ports


def draw_att5_and_pockets(layout, kit, design):
    """draw_att5, with every cell's pockets as a third item, in att5's coordinates and with their body nets named as
    in the flattened att5 netlist, whose instance of a cell is X<cell>."""
    stages = chain(design)
    if layout.cell(TOP) is not None:
        raise ValueError(f"the layout already holds a cell {TOP}")
    grid = kit["rules"]["mos"]["grid"]
    metals = kit["rules"]["metal"]
    drawn = {name: cells.draw_cell_and_pockets(layout, kit, design, name) for name, *_ in stages}
    top = layout.create_cell(TOP)

    # ROW
    rise = max(parts[1]["rfin"].center().y - parts[0].dbbox().bottom for parts in drawn.values())
    ground_bottom = VDD_BAND + metals["met3"]["wide_space"]
    ground_top = ground_bottom + VSS_BAND
    rf_y = draw.snap(ground_top + rise, grid, up=True)
    placed, outlines = {}, {}
    found = []
    x = 0.0
    for name, *_ in stages:
        placed[name], outlines[name], trans = _place(top, drawn[name], x, rf_y, grid)
        found += [pocket.moved(trans, f"x{name}_{pocket.body}") for pocket in drawn[name][2]]
        x = outlines[name].right
    width = x
    pockets.tally(top, kit, found)
    for (name, *_), (after, *_) in zip(stages, stages[1:]):
        out, into = placed[name]["rfout"], placed[after]["rfin"]
        if abs(out.right - into.left) > 1e-6 or min(out.top, into.top) - max(out.bottom, into.bottom) <= 0:
            raise ValueError(f"rfout of {name} and rfin of {after} do not meet")

        # ports of unequal height leave a notch under met5 spacing at the joint; one box over both fills it
        joint = out + into
        for metal in ("met4", "met5"):
            draw.rect(top, kit, metal, joint)

    # CONTROL AND SUPPLY STUBS
    stubs = {}
    for name, *_ in stages:
        for port in (SUPPLY, *CONTROLS):
            box = placed[name][port]
            stubs[name, port] = draw.box(top, kit, "met2", box.left, 0, box.right, box.top)

    # GROUND BAND
    # Each metal rises under every cell into its bottom bar across the cell's whole width, so that neighbouring risers
    # and bars meet without a notch between them; a cell keeps every other metal a part spacing in from its edges.
    # met4 stays as far in as the cells' bars keep it, clear of the RF joints. The band leaves out met2, through which
    # the stubs rise, and is cut only at its pin: the cells' bars and spines carry every metal on to their own joints.
    band = db.DBox(0, ground_bottom, width, ground_top)
    bar = kit["rules"]["tiler"]["tap_bar"]
    for metal in BAND_METALS:
        inset = kit["rules"]["tiler"]["spine_met4"] if metal == "met4" else 0.0
        region = _box_region(layout, band)
        for outline in outlines.values():
            region += _box_region(layout, db.DBox(outline.left + inset, ground_top, outline.right - inset,
                                                  outline.bottom + bar))
        region.merge()
        top.shapes(draw.layer(top, kit, metal)).insert(region)
    joint = pin_joint(band, list(stubs.values()), metals["met2"]["wide_space"], grid)
    draw.rect(top, kit, "met2", joint)
    for below, above in zip(("met1", "met2", "met3"), ("met2", "met3", "met4")):
        via, _ = draw.via_between(kit, below, above)
        if not draw.fill(top, kit, via, _box_region(layout, joint)):
            raise ValueError(f"the ground band's pin joint holds no {via}")

    # SUPPLY BAND
    draw.box(top, kit, "met3", 0, 0, width, VDD_BAND)
    for (name, port), stub in stubs.items():
        if port == SUPPLY:
            draw.via_stack(top, kit, db.DBox(stub.left, 0, stub.right, VDD_BAND), "met2", "met3")

    # PORTS
    first, last = stages[0][0], stages[-1][0]
    ports = {
        "rfin": draw.label(top, kit, "met5", placed[first]["rfin"], "rfin"),
        "rfout": draw.label(top, kit, "met5", placed[last]["rfout"], "rfout"),
        GROUND: draw.label(top, kit, "met4", pin_box(joint), GROUND),
        SUPPLY: draw.label(top, kit, "met3", db.DBox(0, 0, VDD_BAND, VDD_BAND), SUPPLY),
    }
    for name, bit, *_ in stages:
        for port, suffix in zip(CONTROLS, ("", "b")):
            stub = stubs[name, port]
            net = f"c{bit}{suffix}"
            ports[net] = draw.label(top, kit, "met2", db.DBox(stub.left, 0, stub.right, STUB_PIN), net)
    return top, ports, found


def pin_joint(band, stubs, clear, grid):
    """A square of the band's height, cut from met1 to met4, as near the middle of the band as the stubs leave room
    for its met2: the block's vss pin stands in it, so that the farthest cell's return runs about half the band."""
    side = band.height()
    middle = draw.snap(band.center().x, grid)
    for offset in sorted((k * 0.5 for k in range(-int(band.width()), int(band.width()) + 1)), key=abs):
        joint = db.DBox(middle + offset - side / 2, band.bottom, middle + offset + side / 2, band.top)
        if joint.left >= 0 and joint.right <= band.right and not any(
                joint.enlarged(clear, 0).overlaps(stub) for stub in stubs):
            return joint
    raise ValueError("no room in the ground band for the pin's joint between the stubs")


def pin_box(joint):
    """The block's vss pin: a small square in the middle of its joint, so that the port lands on metal joined on every
    layer whatever point of the label Magic takes."""
    middle = joint.center()
    return db.DBox(middle.x - PIN / 2, middle.y - PIN / 2, middle.x + PIN / 2, middle.y + PIN / 2)


def area_um2(top):
    return top.dbbox().area()


def write_gds(kit, design, path, table=None, origin_line=None):
    """Draw att5 and write it as GDS, and its pocket table to `table` if given, headed by `origin_line`."""
    layout = draw.new_layout()
    _, _, found = draw_att5_and_pockets(layout, kit, design)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    if table is not None:
        pockets.write(table, found, origin_line)
    return path
