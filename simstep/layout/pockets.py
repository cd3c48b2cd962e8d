import csv
import dataclasses
import math
from pathlib import Path

import klayout.db as db

COLUMNS = ("body", "left", "bottom", "right", "top", "pwell_area_um2", "pwell_perimeter_um", "dnwell_area_um2",
           "outer_area_um2", "outer_perimeter_um")
FIGURES = COLUMNS[5:]
TOLERANCE = 1e-6        # um or um2, or relative


class PocketError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Pocket:
    """An isolated p-well: its body net, deep n-well box (left, bottom, right, top) in um, the p-well hole's area and
    perimeter, the deep n-well's area, and the area and perimeter inside the n-well ring's outer edge."""
    body: str
    box: tuple
    pwell_area: float
    pwell_perimeter: float
    dnwell_area: float
    outer_area: float
    outer_perimeter: float

    def figures(self):
        return (self.pwell_area, self.pwell_perimeter, self.dnwell_area, self.outer_area, self.outer_perimeter)

    def moved(self, trans, body):
        """The same pocket under `trans`, renamed `body`."""
        return dataclasses.replace(self, body=body, box=_rounded(trans * db.DBox(*self.box)))


def _rounded(box):
    return tuple(round(value, 6) + 0.0 for value in (box.left, box.bottom, box.right, box.top))


def _perimeter(box):
    return 2 * (box.width() + box.height())


# TILER

def pocket(kit, body, dnwell):
    """The pocket of a deep n-well box drawn by the tiler's rules: the hole lies dnwell_grow inside the box and the
    ring's outer edge ring_outside past it."""
    isolation = kit["isolation"]
    hole = dnwell.enlarged(-isolation["dnwell_grow"], -isolation["dnwell_grow"])
    outer = dnwell.enlarged(isolation["ring_outside"], isolation["ring_outside"])
    if hole.empty() or hole.width() <= 0 or hole.height() <= 0:
        raise ValueError(f"the deep n-well {dnwell} of {body} holds no p-well")
    return Pocket(body, _rounded(dnwell), round(hole.area(), 6), round(_perimeter(hole), 6), round(dnwell.area(), 6),
                  round(outer.area(), 6), round(_perimeter(outer), 6))


def _dnwell(cell, kit):
    return cell.layout().layer(*kit.layer("dnwell"))


def dnwell_box(cell, kit):
    """The one deep n-well rectangle of a part cell, in um."""
    region = db.Region(cell.begin_shapes_rec(_dnwell(cell, kit))).merged()
    if region.count() != 1 or not next(iter(region.each())).is_box():
        raise ValueError(f"{cell.name} is placed as a pocket but holds {region.count()} deep n-well pieces, "
                         f"not one rectangle")
    return region.bbox().to_dtype(cell.layout().dbu)


def tally(cell, kit, pockets):
    """Every deep n-well shape under `cell` must be one of its pockets."""
    drawn = 0
    shapes = cell.begin_shapes_rec(_dnwell(cell, kit))
    while not shapes.at_end():
        drawn += 1
        shapes.next()
    if drawn != len(pockets):
        raise ValueError(f"{cell.name} holds {drawn} deep n-well shapes but the tiler placed {len(pockets)} pockets")


# TABLE

def _number(value):
    return f"{round(value, 6) + 0.0:.6f}"


def write(path, pockets, origin_line):
    if not isinstance(origin_line, str) or not origin_line.startswith("# ") or "\n" in origin_line:
        raise ValueError(f"the first line of a pocket table is one comment, not {origin_line!r}")
    if not pockets:
        raise ValueError("a pocket table needs at least one pocket")
    bodies = [pocket.body for pocket in pockets]
    if len(set(bodies)) < len(bodies):
        raise ValueError(f"two pockets share a body net: {', '.join(sorted(bodies))}")
    lines = [origin_line, ",".join(COLUMNS)]
    for pocket in sorted(pockets, key=lambda each: each.body):
        lines.append(",".join([pocket.body, *(_number(value) for value in (*pocket.box, *pocket.figures()))]))
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PocketError(f"cannot read the pocket table {path}: {error.strerror}") from None
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise PocketError(f"{path} has no header row")
    header = [name.strip() for name in next(csv.reader([lines[0][1]]))]
    if header != list(COLUMNS):
        missing = [name for name in COLUMNS if name not in header]
        extra = sorted({name for name in header if name not in COLUMNS or header.count(name) > 1})
        said = "; ".join(part for part in (f"missing {', '.join(missing)}" if missing else "",
                                           f"extra {', '.join(extra)}" if extra else "") if part)
        raise PocketError(f"{path}: the header is not {','.join(COLUMNS)} ({said or 'out of order'})")

    pockets = []
    for number, line in lines[1:]:
        where = f"{path}, line {number}"
        row = next(csv.reader([line]))
        if len(row) != len(COLUMNS):
            raise PocketError(f"{where} has {len(row)} fields, not {len(COLUMNS)}")
        body = row[0].strip()
        if not body:
            raise PocketError(f"{where} has no body net")
        values = []
        for name, field in zip(COLUMNS[1:], row[1:]):
            try:
                value = float(field)
            except ValueError:
                raise PocketError(f"{where}: {name} is not a number: {field!r}") from None
            if not math.isfinite(value):
                raise PocketError(f"{where}: {name} is {field.strip()}")
            if name in FIGURES and value <= 0:
                raise PocketError(f"{where}: {name} must be above 0, not {field.strip()}")
            values.append(value)
        left, bottom, right, top = values[:4]
        if left >= right or bottom >= top:
            raise PocketError(f"{where}: the box ({left}, {bottom}, {right}, {top}) is empty")
        if any(body == other.body for other in pockets):
            raise PocketError(f"{where}: the body {body} is listed twice")
        pockets.append(Pocket(body, (left, bottom, right, top), *values[4:]))
    if not pockets:
        raise PocketError(f"{path} lists no pockets")
    return pockets


# GDS CROSS-CHECK

def from_gds(path, cell_name, kit):
    """Pockets of a cell measured on its GDS, flattened: [(box, pwell area, pwell perimeter, deep n-well area, outer
    area, outer perimeter)] in um, one per merged deep n-well polygon. The p-well is the deep n-well less the n-well,
    the outer edge the hull of the one n-well ring around it."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PocketError(f"cannot read {path}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise PocketError(f"{path} has no cell {cell_name}")
    dbu = layout.dbu
    dnwell = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("dnwell")))).merged()
    nwell = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("nwell")))).merged()

    hulls = [db.Polygon(list(ring.each_point_hull())) for ring in nwell.each()]
    found = []
    for polygon in dnwell.each():
        piece = db.Region(polygon)
        box = polygon.bbox().to_dtype(dbu)
        where = f"the deep n-well at {_rounded(box)} in {cell_name} of {path}"
        rings = [hull for hull in hulls if polygon.bbox().inside(hull.bbox()) and (piece - db.Region(hull)).is_empty()]
        if len(rings) != 1:
            raise PocketError(f"{where} lies in {len(rings)} n-well rings, not one")
        hull = rings[0]
        pwell = piece - nwell
        if pwell.is_empty():
            raise PocketError(f"{where} holds no p-well")
        found.append((_rounded(box), pwell.area() * dbu ** 2, pwell.perimeter() * dbu, polygon.area() * dbu ** 2,
                      hull.area() * dbu ** 2, hull.perimeter() * dbu))
    return found


def _close(value, other, area=False):
    """Lengths within TOLERANCE um, areas within TOLERANCE um2 or relative TOLERANCE."""
    return math.isclose(value, other, rel_tol=TOLERANCE if area else 0.0, abs_tol=TOLERANCE)


def check(pockets, gds_path, cell_name, kit):
    """The GDS must hold exactly one deep n-well rectangle per pocket, at its box, with every figure as listed."""
    measured = from_gds(gds_path, cell_name, kit)
    left = list(measured)
    for pocket in pockets:
        matches = [entry for entry in left if all(_close(a, b) for a, b in zip(entry[0], pocket.box))]
        if len(matches) != 1:
            raise PocketError(f"{gds_path} holds {len(matches)} deep n-wells at the box {pocket.box} of {pocket.body} "
                              f"in {cell_name}, not one")
        box, *figures = matches[0]
        left.remove(matches[0])
        if not _close(figures[2], db.DBox(*box).area(), area=True):
            raise PocketError(f"the deep n-well of {pocket.body} in {gds_path} is not a rectangle")
        for name, listed, drawn in zip(FIGURES, pocket.figures(), figures):
            if not _close(listed, drawn, area=name.endswith("um2")):
                raise PocketError(f"{pocket.body}: {name} is {listed:.6f} in the table and {drawn:.6f} in "
                                  f"{gds_path}")
    if left:
        boxes = ", ".join(str(entry[0]) for entry in left)
        raise PocketError(f"{gds_path} holds deep n-wells in {cell_name} that the table lacks: {boxes}")
