import math

import klayout.db as db


# CHECKS

def _length(kit, section, l):
    try:
        value = float(l)
    except (TypeError, ValueError):
        raise ValueError(f"a resistor length must be a number, not {l!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"a resistor length must be above 0 um, not {l!r}")
    minimum = kit[section]["min_l"]
    if value < minimum:
        raise ValueError(f"a {section} body of {value} um is below the kit's {minimum} um")
    grid = kit["rules"]["resistor"]["grid"]
    if abs(value / grid - round(value / grid)) > 1e-6:
        raise ValueError(f"a resistor length of {value} um is off the {grid} um grid")
    return round(value / grid) * grid


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ValueError(f"{name} must be a whole number of at least 1, not {value!r}")
    return value


def _tag(value):
    return f"{value:g}".replace(".", "p")


# DRAWING HELPERS

def _layer(layout, kit, name):
    return layout.layer(*kit.layer(name))


def _box(cell, layout, kit, name, box):
    cell.shapes(_layer(layout, kit, name)).insert(box)


def _snap(value, grid):
    return math.floor(value / grid + 1e-6) * grid


def _fill(cell, layer, region, size, space, grid):
    """Centre an array of size[0] by size[1] cuts in region."""
    counts = []
    for extent, cut, gap in ((region.width(), size[0], space[0]), (region.height(), size[1], space[1])):
        count = math.floor((extent + gap) / (cut + gap) + 1e-6)
        if count < 1:
            raise ValueError(f"no {cut} um cut fits in {extent:.3f} um")
        counts.append(count)
    left = region.left + _snap((region.width() - counts[0] * size[0] - (counts[0] - 1) * space[0]) / 2, grid)
    bottom = region.bottom + _snap((region.height() - counts[1] * size[1] - (counts[1] - 1) * space[1]) / 2, grid)
    for i in range(counts[0]):
        for j in range(counts[1]):
            x = left + i * (size[0] + space[0])
            y = bottom + j * (size[1] + space[1])
            cell.shapes(layer).insert(db.DBox(x, y, x + size[0], y + size[1]))


def _implants(cell, layout, kit, poly, marker):
    """Resistor implant, nitride cut and p+ implant around the poly extent."""
    rules = kit["rules"]["resistor"]
    grid = rules["grid"]
    rpm = poly.enlarged(rules["rpm_enclosure"], rules["rpm_enclosure"])
    grow_x = max(0.0, (rules["rpm_min_width"] - rpm.width()) / 2)
    grow_y = max(0.0, (rules["rpm_min_width"] - rpm.height()) / 2)
    rpm = rpm.enlarged(math.ceil(grow_x / grid - 1e-6) * grid, math.ceil(grow_y / grid - 1e-6) * grid)
    _box(cell, layout, kit, marker, rpm)
    _box(cell, layout, kit, "npc", poly.enlarged(rules["npc_enclosure"], rules["npc_enclosure"]))
    _box(cell, layout, kit, "psdm", poly.enlarged(rules["psdm_enclosure"], rules["psdm_enclosure"]))


# UNIT BODY

def _body_geometry(kit, w, l):
    head = kit["rules"]["resistor"]["head"]
    top = l + 2 * head
    return {
        "poly": db.DBox(0, 0, w, top),
        "body": db.DBox(0, head, w, head + l),
        "a": db.DBox(0, 0, w, head),
        "b": db.DBox(0, head + l, w, top),
    }


def _head(cell, layout, kit, pad, toward_body):
    rules = kit["rules"]["resistor"]
    contact = kit["rules"]["contact"]
    grid = rules["grid"]

    # Magic reads the first 'term' of the body as head, so the slots may run up to the 66/13 edge.
    enclosure = rules["slot_enclosure"]
    region = pad.enlarged(-enclosure, -enclosure)
    if toward_body > 0:
        region.top = region.top + rules["term"]
    else:
        region.bottom = region.bottom - rules["term"]
    short, long = rules["slot"]
    if region.width() >= long:
        size, space = (long, short), (rules["slot_end_space"], rules["slot_space"])
    else:
        size, space = (short, long), (rules["slot_space"], rules["slot_end_space"])
    _fill(cell, _layer(layout, kit, "licon"), region, size, space, grid)

    # li, mcon and met1 pad
    _box(cell, layout, kit, "li", pad)
    margin = contact["met1_mcon_enclosure"]
    mcon = (contact["mcon"], contact["mcon"])
    _fill(cell, _layer(layout, kit, "mcon"), pad.enlarged(-margin, -margin), mcon,
          (contact["mcon_space"], contact["mcon_space"]), grid)
    _box(cell, layout, kit, "met1", pad)


def _body(layout, kit, section, l):
    """Poly body with its marker and two contacted heads, no implants."""
    w = kit[section]["w"]
    geometry = _body_geometry(kit, w, l)
    name = f"{section}_body_{_tag(l)}"
    cell = layout.cell(name)
    if cell is None:
        cell = layout.create_cell(name)
        _box(cell, layout, kit, "poly", geometry["poly"])
        _box(cell, layout, kit, "poly_res", geometry["body"])
        _head(cell, layout, kit, geometry["a"], toward_body=1)
        _head(cell, layout, kit, geometry["b"], toward_body=-1)
    return cell, geometry


def _single(layout, kit, section, marker, prefix, l):
    l = _length(kit, section, l)
    body, geometry = _body(layout, kit, section, l)
    ports = {"a": geometry["a"], "b": geometry["b"]}
    name = f"{prefix}_{_tag(l)}"
    cell = layout.cell(name)
    if cell is None:
        cell = layout.create_cell(name)
        cell.insert(db.DCellInstArray(body.cell_index(), db.DTrans()))
        _implants(cell, layout, kit, geometry["poly"], marker)
    return cell, ports


# PRIMITIVES

def rf_segment(layout, kit, l):
    """One straight RF unit segment; ports a (bottom head) and b (top head) on met1, in um."""
    return _single(layout, kit, "rf_segment", "rpm", "rf_segment", l)


def bias_resistor(layout, kit, l):
    """One straight bias resistor; ports a (bottom head) and b (top head) on met1, in um."""
    return _single(layout, kit, "bias_resistor", "urpm", "bias_resistor", l)


def rf_array(layout, kit, l, series, parallel):
    """'parallel' strings of 'series' RF segments; each string is a column and a and b are full-width straps."""
    l = _length(kit, "rf_segment", l)
    series = _count("series", series)
    parallel = _count("parallel", parallel)
    rules = kit["rules"]["resistor"]
    w = kit["rf_segment"]["w"]
    head = rules["head"]
    body, geometry = _body(layout, kit, "rf_segment", l)
    pitch_x = w + rules["space"]
    pitch_y = geometry["poly"].height() + rules["end_space"]
    width = parallel * pitch_x - rules["space"]
    top = (series - 1) * pitch_y + geometry["poly"].height()
    ports = {
        "a": db.DBox(0, head - rules["strap"], width, head),
        "b": db.DBox(0, top - head, width, top - head + rules["strap"]),
    }

    name = f"rf_array_{_tag(l)}_s{series}_p{parallel}"
    cell = layout.cell(name)
    if cell is not None:
        return cell, ports
    cell = layout.create_cell(name)

    # segments, one column per string
    for string in range(parallel):
        for k in range(series):
            cell.insert(db.DCellInstArray(body.cell_index(), db.DTrans(string * pitch_x, k * pitch_y)))

    # joints inside each string
    for string in range(parallel):
        x = string * pitch_x
        for k in range(series - 1):
            lower = geometry["b"].moved(x, k * pitch_y)
            upper = geometry["a"].moved(x, (k + 1) * pitch_y)
            _box(cell, layout, kit, "met1", lower + upper)

    # end straps
    _box(cell, layout, kit, "met1", ports["a"])
    _box(cell, layout, kit, "met1", ports["b"])

    _implants(cell, layout, kit, db.DBox(0, 0, width, top), "rpm")
    return cell, ports


# SUBSTRATE TAP

def substrate_tap(layout, kit, length):
    """A p+ tap strip 'length' um long; port vss on met1, in um."""
    contact = kit["rules"]["contact"]
    grid = kit["rules"]["resistor"]["grid"]
    try:
        length = float(length)
    except (TypeError, ValueError):
        raise ValueError(f"a tap length must be a number, not {length!r}") from None
    enclosure = contact["tap_licon_enclosure"]
    shortest = contact["licon"] + 2 * enclosure
    if not math.isfinite(length) or length < shortest:
        raise ValueError(f"a tap must be at least {shortest:.3f} um long, not {length}")
    length = _snap(length, grid)

    tap = db.DBox(0, 0, length, shortest)
    row = tap.enlarged(-enclosure, -enclosure)
    count = math.floor((row.width() + contact["licon_space"]) / (contact["licon"] + contact["licon_space"]) + 1e-6)
    used = count * contact["licon"] + (count - 1) * contact["licon_space"]
    left = row.left + _snap((row.width() - used) / 2, grid)
    cuts = db.DBox(left, row.bottom, left + used, row.top)
    metal = cuts.enlarged(contact["li_licon_enclosure"], contact["li_licon_enclosure"])
    ports = {"vss": metal}

    name = f"substrate_tap_{_tag(length)}"
    cell = layout.cell(name)
    if cell is not None:
        return cell, ports
    cell = layout.create_cell(name)
    _box(cell, layout, kit, "tap", tap)
    psdm = contact["psdm_tap_enclosure"]
    _box(cell, layout, kit, "psdm", tap.enlarged(psdm, psdm))
    _fill(cell, _layer(layout, kit, "licon"), cuts, (contact["licon"], contact["licon"]),
          (contact["licon_space"], contact["licon_space"]), grid)
    _box(cell, layout, kit, "li", metal)
    margin = contact["met1_mcon_enclosure"]
    _fill(cell, _layer(layout, kit, "mcon"), metal.enlarged(-margin, -margin), (contact["mcon"], contact["mcon"]),
          (contact["mcon_space"], contact["mcon_space"]), grid)
    _box(cell, layout, kit, "met1", metal)
    return cell, ports
