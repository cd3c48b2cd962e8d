import copy
import json
import math
from dataclasses import dataclass

import klayout.db as db
import numpy as np
import scipy.sparse
import scipy.sparse.csgraph
import scipy.sparse.linalg

from simstep.layout import draw

METALS = ("met1", "met2", "met3", "met4", "met5")
PIXEL = 0.25                # um, side of the square the drawn metal is sampled on
FOOT_METALS = ("met4", "met5")  # the foot is joined where its stack meets the RF metals, as in its primitive
MU0 = 4e-7 * math.pi


class ReturnError(ValueError):
    pass


@dataclass(frozen=True)
class Return:
    foot: str                   # Ssh1, Ssh2, Rp1 or Rp2
    ohm: float                  # what the cell adds to its drawn primitive: path_ohm less access_ohm
    henry: float                # hand estimate of the path's partial self inductance
    path_um: float = 0.0        # length of the path the estimate follows
    path_ohm: float = 0.0       # foot metal to the cell's vss pin, DC
    access_ohm: float = 0.0     # foot metal to the port of the drawn primitive alone, which the model holds already


# CONNECTIVITY

def _vias(kit):
    """(via, metal below, metal above) from met1 up."""
    found = []
    for below, above in zip(METALS, METALS[1:]):
        name, _ = draw.via_between(kit, below, above)
        found.append((name, below, above))
    return found


def ground_metal(cell, kit, pin, pin_metal="met1"):
    """{metal: region} and {via: region} of the net under the pin, from met1 up, by klayout's own connectivity."""
    layout = cell.layout()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    names = list(METALS) + [name for name, _, _ in _vias(kit)]
    layers = {name: l2n.make_layer(layout.layer(*kit.layer(name)), name) for name in names}
    for metal in METALS:
        l2n.connect(layers[metal])
    for name, below, above in _vias(kit):
        l2n.connect(layers[below], layers[name])
        l2n.connect(layers[name], layers[above])
    l2n.extract_netlist()
    net = l2n.probe_net(layers[pin_metal], pin.center())
    if net is None:
        raise ReturnError(f"no {pin_metal} under the vss pin at {pin}")
    found = {name: l2n.shapes_of_net(net, layers[name], True) for name in names}
    for region in found.values():
        region.merge()
    return {metal: found[metal] for metal in METALS}, {name: found[name] for name, _, _ in _vias(kit)}


# RESISTANCE

def _mask(region, origin, shape, dbu):
    """Pixels whose centres lie inside the region."""
    mask = np.zeros(shape, dtype=bool)
    x0, y0 = origin
    for trapezoid in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        box = trapezoid.bbox()
        if trapezoid.area() != box.area():
            raise ReturnError(f"a drawn shape at {box.to_dtype(dbu)} is not a rectangle")
        left, bottom, right, top = (value * dbu for value in (box.left, box.bottom, box.right, box.top))
        i0, i1 = math.ceil((left - x0) / PIXEL - 0.5), math.floor((right - x0) / PIXEL - 0.5)
        j0, j1 = math.ceil((bottom - y0) / PIXEL - 0.5), math.floor((top - y0) / PIXEL - 0.5)
        if i1 >= i0 and j1 >= j0:
            mask[max(i0, 0):i1 + 1, max(j0, 0):j1 + 1] = True
    return mask


def _counts(region, origin, shape, dbu):
    """Cuts whose centres lie in each pixel."""
    counts = np.zeros(shape)
    centres = np.array([[shape_.bbox().center().x * dbu, shape_.bbox().center().y * dbu] for shape_ in region.each()])
    if len(centres):
        i = np.floor((centres[:, 0] - origin[0]) / PIXEL).astype(int)
        j = np.floor((centres[:, 1] - origin[1]) / PIXEL).astype(int)
        inside = (i >= 0) & (i < shape[0]) & (j >= 0) & (j < shape[1])
        np.add.at(counts, (i[inside], j[inside]), 1)
    return counts


def resistance(kit, net, cuts, dbu, feet, pin, pin_metal="met1", pin_area=False):
    """{foot: ohm} from each foot, its spots joined, to the pin held at 0 V on its metal: the sheet and cut resistances
    of the kit over the drawn metal, sampled on PIXEL squares. A foot is a box, joined on FOOT_METALS, or a list of
    (box, metals) spots; a spot smaller than a square is the square under its centre. A port of a cell is a point of
    Magic's netlist, so the pin is the one square at the lower left corner of the pin box; with pin_area, the whole
    box, as Magic takes a primitive's pad, one tile of metal, for its port."""
    sheet, per_cut = kit["resistance"]["sheet"], kit["resistance"]["via"]
    bounds = db.Box()
    for region in net.values():
        bounds += region.bbox()
    left, bottom = bounds.left * dbu, bounds.bottom * dbu
    shape = (math.ceil(bounds.width() * dbu / PIXEL) + 1, math.ceil(bounds.height() * dbu / PIXEL) + 1)
    masks = np.stack([_mask(net[metal], (left, bottom), shape, dbu) for metal in METALS])
    index = -np.ones(masks.shape, dtype=np.int64)
    index[masks] = np.arange(int(masks.sum()))
    count = int(masks.sum())

    rows, columns, values = [], [], []

    def join(first, second, conductance):
        keep = conductance > 0
        rows.append(first[keep])
        columns.append(second[keep])
        values.append(conductance[keep])

    for k, metal in enumerate(METALS):
        g = 1 / sheet[metal]
        for axis in (0, 1):
            here = index[k].take(range(index.shape[1 + axis] - 1), axis=axis)
            there = index[k].take(range(1, index.shape[1 + axis]), axis=axis)
            both = (here >= 0) & (there >= 0)
            join(here[both], there[both], np.full(int(both.sum()), g))
    for k, (name, below, above) in enumerate(_vias(kit)):
        cut_count = _counts(cuts[name], (left, bottom), shape, dbu)
        both = (index[k] >= 0) & (index[k + 1] >= 0) & (cut_count > 0)
        join(index[k][both], index[k + 1][both], cut_count[both] / per_cut[name])
    rows, columns, values = (np.concatenate(part) for part in (rows, columns, values))
    laplacian = scipy.sparse.coo_matrix((values, (rows, columns)), shape=(count, count)).tocsr()
    laplacian = laplacian + laplacian.T
    laplacian = laplacian - scipy.sparse.diags(np.asarray(laplacian.sum(axis=1)).ravel())
    laplacian = -laplacian

    def nodes(box, metals):
        found = []
        if min(box.width(), box.height()) < PIXEL:
            spot = (math.floor((box.center().x - left) / PIXEL), math.floor((box.center().y - bottom) / PIXEL))
            mask_box = np.zeros(shape, dtype=bool)
            if 0 <= spot[0] < shape[0] and 0 <= spot[1] < shape[1]:
                mask_box[spot] = True
        else:
            mask_box = _mask(db.Region(box.to_itype(dbu)), (left, bottom), shape, dbu)
        for metal in metals:
            k = METALS.index(metal)
            found.append(index[k][mask_box & (index[k] >= 0)])
        return np.concatenate(found)

    if pin_area:
        grounded = nodes(pin, (pin_metal,))
        if not len(grounded):
            raise ReturnError(f"the port at {pin} covers no sampled {pin_metal}")
    else:
        corner = (math.floor((pin.left - left) / PIXEL + 1e-6), math.floor((pin.bottom - bottom) / PIXEL + 1e-6))
        inside = 0 <= corner[0] < shape[0] and 0 <= corner[1] < shape[1]
        grounded = index[METALS.index(pin_metal)][corner] if inside else -1
        if grounded < 0:
            raise ReturnError(f"the vss pin's corner at ({pin.left:g}, {pin.bottom:g}) is on no sampled {pin_metal}")
        grounded = np.array([grounded])
    _, labels = scipy.sparse.csgraph.connected_components(laplacian, directed=False)
    reached = np.isin(labels, labels[grounded])
    result = {}
    for name, spots in feet.items():
        if isinstance(spots, db.DBox):
            spots = [(spots, FOOT_METALS)]
        joined = np.unique(np.concatenate([nodes(box, metals) for box, metals in spots]))
        if not len(joined) or not np.all(reached[joined]):
            raise ReturnError(f"the foot of {name} at {spots[0][0]} does not reach the pin on sampled metal")

        # the foot's pixels joined into one node and the pin's into ground, over the part of the net they reach
        mapping = -np.ones(count, dtype=np.int64)
        free = reached & ~np.isin(np.arange(count), grounded) & ~np.isin(np.arange(count), joined)
        mapping[free] = np.arange(int(free.sum()))
        foot_node = int(free.sum())
        mapping[joined] = foot_node
        kept = mapping >= 0
        reduced = scipy.sparse.coo_matrix(laplacian)
        select = kept[reduced.row] & kept[reduced.col]
        matrix = scipy.sparse.coo_matrix((reduced.data[select], (mapping[reduced.row[select]],
                                                                   mapping[reduced.col[select]])),
                                         shape=(foot_node + 1, foot_node + 1)).tocsc()
        current = np.zeros(foot_node + 1)
        current[foot_node] = 1.0
        voltage = scipy.sparse.linalg.spsolve(matrix, current)
        result[name] = float(voltage[foot_node])
    return result


# INDUCTANCE

def bar_inductance(length, width, thickness):
    """Partial self inductance in H of a straight rectangular bar, sizes in um (Rosa's formula)."""
    if length <= 0:
        return 0.0
    sum_ = width + thickness
    metre = length * 1e-6
    return MU0 / (2 * math.pi) * metre * (math.log(2 * length / sum_) + 0.5 + 0.2235 * sum_ / length)


def _thickness(kit, bottom, top):
    height = kit["resistance"]["height"]
    return height[top][0] + height[top][1] - height[bottom][0]


def inductance(kit, spine, bar, foot, pin):
    """(H, um) of a foot's return by hand: down from the foot to its bar, along the bar to the spine, and down the
    spine to the pin, each a straight bar of the stack's thickness; mutual terms are left out."""
    thickness = _thickness(kit, "met1", "met4")
    drop = max(0.0, abs(foot.center().y - bar.center().y) - (foot.height() + bar.height()) / 2)
    run = max(0.0, foot.left - spine.right)
    fall = abs(bar.center().y - pin.center().y)
    pieces = ((drop, foot.width()), (run, bar.height()), (fall, spine.width()))
    return sum(bar_inductance(length, width, thickness) for length, width in pieces), sum(p[0] for p in pieces)


# CELLS
# The drawn primitives were extracted alone, each RF port on a met5 pad, so the model holds a primitive's way from its
# foot metal to that pad already. What the cell adds is its way from the same metal to its vss pin, less that.

def foot_spots(cell, kit, kind, box):
    """Where a foot's current enters its metal: a switch's source bus, joined on met1 and met2, or the contacts of an
    array's heads on its strap, on met1."""
    if kind == "switch":
        return [(box, ("met1", "met2"))]
    contacts = db.Region(cell.begin_shapes_rec(draw.layer(cell, kit, "mcon"))) & db.Region(
        box.to_itype(cell.layout().dbu))
    spots = [(contact.bbox().to_dtype(cell.layout().dbu), ("met1",)) for contact in contacts.each()]
    if not spots:
        raise ReturnError(f"no head contact on the array strap at {box}")
    return spots


_ACCESS = {}


def access(kit, kind, size):
    """Ohm from a primitive's foot metal to its RF port's pad, the primitive drawn alone as the drawn table has it:
    the source bus to pad s of a switch of `size` fingers, or the heads on strap b to pad b of an array of
    (segment_l, series, parallel)."""
    key = (str(kit.path), kind, size)
    if key in _ACCESS:
        return _ACCESS[key]
    from simstep.layout import mos, primitive, resistor

    layout = draw.new_layout()
    cell, _ = primitive.draw_primitive(layout, kit, kind, size)
    scratch = draw.new_layout()
    if kind == "switch":
        port, box = "s", mos.switch(scratch, kit, kit["switch"]["finger_w"] * size, int(size))[1]["s"]
    elif kind == "array":
        l, series, parallel = size
        port, box = "b", resistor.rf_array(scratch, kit, l, int(series), int(parallel))[1]["b"]
    else:
        raise ReturnError(f"a foot is a switch or an array, not {kind}")
    pad = _label_box(cell, kit, "met5", port)
    net, cuts = ground_metal(cell, kit, pad, "met5")
    found = resistance(kit, net, cuts, layout.dbu, {port: foot_spots(cell, kit, kind, box)}, pad, "met5",
                       pin_area=True)[port]
    _ACCESS[key] = found
    return found


def _label_box(cell, kit, metal, text):
    """The pin box under a label of the cell."""
    dbu = cell.layout().dbu
    points = [shape.dtext.trans.disp for shape in cell.shapes(draw.layer(cell, kit, f"{metal}_label")).each()
              if shape.is_text() and shape.text_string == text]
    if len(points) != 1:
        raise ReturnError(f"{len(points)} labels {text} on {metal}, not one")
    for shape in cell.shapes(draw.layer(cell, kit, f"{metal}_pin")).each():
        box = shape.bbox().to_dtype(dbu)
        if box.contains(db.DPoint(points[0].x, points[0].y)):
            return box
    raise ReturnError(f"no {metal} pin under the label {text}")


def sizes_of(kit, cell):
    """{foot: (kind, primitive size)} of a cell's shunt arms on vss."""
    from simstep import netlist

    form = netlist.form_of(cell)
    found = {switch.name: ("switch", netlist.fingers(kit, cell[switch.width])) for switch in form.switches
             if switch.s == "vss"}
    found.update({prefix: ("array", (cell["segment_l"], cell[key]["series"], cell[key]["parallel"]))
                  for prefix, _, end, key in form.arrays if end == "vss"})
    return found


def of_drawn(kit, drawn, sizes):
    """{foot: Return} of a cell drawn by simstep.layout.cell.draw_cell_with_ground, whose feet have the {foot: (kind,
    size)} of sizes_of."""
    cell = drawn.cell
    dbu = cell.layout().dbu
    if set(sizes) != set(drawn.feet):
        raise ReturnError(f"the cell draws feet {', '.join(sorted(drawn.feet))}, its sizes name "
                          f"{', '.join(sorted(sizes))}")
    net, cuts = ground_metal(cell, kit, drawn.pin)
    spots = {name: foot_spots(cell, kit, sizes[name][0], box) for name, box in drawn.feet.items()}
    ohms = resistance(kit, net, cuts, dbu, spots, drawn.pin)
    found = {}
    for name, box in drawn.feet.items():
        bar = min(drawn.bars, key=lambda bar: abs(bar.center().y - box.center().y))
        henry, length = inductance(kit, drawn.spine, bar, box, drawn.pin)
        inner = access(kit, *sizes[name])
        found[name] = Return(name, ohms[name] - inner, henry, length, ohms[name], inner)
    return found


def of_cell(kit, design, name):
    """{foot: Return} of one cell of a design, drawn alone."""
    from simstep.layout import cell as tiler

    layout = draw.new_layout()
    drawn = tiler.draw_cell_with_ground(layout, kit, design, name)
    return of_drawn(kit, drawn, sizes_of(kit, design["cell"][name]))


_CACHE = {}


def of_sizes(kit, cell, bias):
    """{foot: Return} of a cell of the given sizes and bias, drawn alone; kept for the sizes, since the model asks
    for the same cell at every corner and state."""
    design = {"kit": kit.name, "cell": {"cell": copy.deepcopy(dict(cell))}, "bias": copy.deepcopy(dict(bias))}
    key = (str(kit.path), json.dumps(design, sort_keys=True, default=_plain))
    if key not in _CACHE:
        _CACHE[key] = of_cell(kit, design, "cell")
    return _CACHE[key]


def _plain(value):
    if isinstance(value, dict):
        return dict(value)
    raise TypeError(f"{value!r} is not plain data")
