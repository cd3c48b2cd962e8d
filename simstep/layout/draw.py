import math

import klayout.db as db

METALS = ("li", "met1", "met2", "met3", "met4", "met5")
DBU = 0.001


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def snap(value, grid, up=False):
    """Round to the kit grid, upward when `up` is set."""
    steps = value / grid
    steps = math.ceil(steps - 1e-6) if up else round(steps)
    return round(steps * grid, 6)


def on_grid(value, grid):
    return abs(value / grid - round(value / grid)) < 1e-6


def layer(cell, kit, name):
    return cell.layout().layer(*kit.layer(name))


def rect(cell, kit, name, box):
    if box.width() <= 0 or box.height() <= 0:
        raise ValueError(f"an empty box on {name}: {box}")
    cell.shapes(layer(cell, kit, name)).insert(box)
    return box


def box(cell, kit, name, left, bottom, right, top):
    return rect(cell, kit, name, db.DBox(left, bottom, right, top))


def ring(cell, kit, name, outer, width):
    """A closed ring of `width` inside `outer`."""
    region = db.Region(outer.to_itype(cell.layout().dbu))
    region -= db.Region(outer.enlarged(-width, -width).to_itype(cell.layout().dbu))
    cell.shapes(layer(cell, kit, name)).insert(region)
    return outer


def grown(area, dx, dy=None):
    return area.enlarged(dx, dx if dy is None else dy)


# CUT ARRAYS

def count(length, size, space):
    return max(0, math.floor((length + space) / (size + space) + 1e-6))


def cuts(cell, kit, name, area, size, space):
    """Square cuts of `size` at least `space` apart, centred in `area`; at least one must fit."""
    grid = kit["rules"]["mos"]["grid"]
    columns = count(area.width(), size, space)
    rows = count(area.height(), size, space)
    if not columns or not rows:
        raise ValueError(f"no {name} of {size} um fits in {area.width():.3f} by {area.height():.3f} um")
    pitch = size + space
    left = snap(area.center().x - (columns * pitch - space) / 2, grid)
    bottom = snap(area.center().y - (rows * pitch - space) / 2, grid)
    placed = []
    for i in range(columns):
        for j in range(rows):
            x = round(left + i * pitch, 6)
            y = round(bottom + j * pitch, 6)
            placed.append(box(cell, kit, name, x, y, x + size, y + size))
    return placed


def via_rule(kit, name):
    try:
        return kit["rules"]["via"][name]
    except KeyError:
        raise ValueError(f"kit {kit.name} has no via rule {name}") from None


def via_between(kit, below, above):
    for name, rule in kit["rules"]["via"].items():
        if rule["below"] == below and rule["above"] == above:
            return name, rule
    raise ValueError(f"kit {kit.name} has no via from {below} to {above}")


def via_array(cell, kit, name, area):
    """Cuts of one via inside `area`, kept far enough in for both metals on every side."""
    rule = via_rule(kit, name)
    margin = max(rule["below_end"], rule["above_end"], rule["below_all"], rule["above_all"])
    return cuts(cell, kit, name, grown(area, -margin), rule["size"], rule["space"])


def via_stack(cell, kit, area, bottom, top):
    """Metal on `area` from `bottom` to `top` with full via arrays between each pair."""
    first, last = METALS.index(bottom), METALS.index(top)
    if first > last:
        raise ValueError(f"a via stack runs upward, not from {bottom} to {top}")
    for metal in METALS[first:last + 1]:
        rule = kit["rules"]["metal"][metal]
        if min(area.width(), area.height()) < rule["width"] - 1e-9 or area.area() < rule["area"] - 1e-9:
            raise ValueError(f"a {area.width():.3f} by {area.height():.3f} um stack is too small for {metal}")
        rect(cell, kit, metal, area)
    for below, above in zip(METALS[first:last], METALS[first + 1:last + 1]):
        via_array(cell, kit, via_between(kit, below, above)[0], area)
    return area


def fill(cell, kit, name, region):
    """Cuts of one via on a grid fixed to the origin, wherever both metals enclose them inside `region`."""
    rule = via_rule(kit, name)
    dbu = cell.layout().dbu
    margin = max(rule["below_end"], rule["above_end"], rule["below_all"], rule["above_all"])
    inner = region.sized(-round(margin / dbu))
    size, pitch = rule["size"], rule["size"] + rule["space"]
    box = inner.bbox().to_dtype(dbu)
    candidates = db.Region()
    for i in range(math.floor(box.left / pitch), math.ceil(box.right / pitch) + 1):
        for j in range(math.floor(box.bottom / pitch), math.ceil(box.top / pitch) + 1):
            cut = db.DBox(i * pitch, j * pitch, i * pitch + size, j * pitch + size)
            candidates.insert(cut.to_itype(dbu))
    placed = candidates.inside(inner)
    cell.shapes(layer(cell, kit, name)).insert(placed)
    return placed.count()


def metal(cell, kit, name):
    """Merged shapes of one layer in a cell and everything under it."""
    region = db.Region(cell.begin_shapes_rec(layer(cell, kit, name)))
    region.merge()
    return region


# PORTS

def label(cell, kit, metal, area, text):
    """A port: pin shape on the metal's pin layer and its name on the label layer."""
    if metal not in METALS:
        raise ValueError(f"ports are labelled on metal, not on {metal}")
    rect(cell, kit, f"{metal}_pin", area)
    cell.shapes(layer(cell, kit, f"{metal}_label")).insert(db.DText(text, area.center().x, area.center().y))
    return area
