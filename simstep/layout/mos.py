import math
import numbers

import klayout.db as db

from simstep.layout import draw


def _finger_width(kit, w, nf, l):
    rules = kit["rules"]["mos"]
    if isinstance(nf, bool) or not isinstance(nf, numbers.Integral) or nf < 1:
        raise ValueError(f"finger count must be a whole number of at least 1, not {nf!r}")
    if isinstance(w, bool) or not isinstance(w, numbers.Real) or not math.isfinite(w) or w <= 0:
        raise ValueError(f"device width must be a positive number of um, not {w!r}")
    if l < rules["poly_width"] - 1e-9 or not draw.on_grid(l, rules["grid"]):
        raise ValueError(f"gate length {l} um is under {rules['poly_width']} um or off the {rules['grid']} um grid")
    finger = w / nf
    if finger < rules["min_finger_w"] - 1e-9:
        raise ValueError(f"finger width {finger:.4f} um (w = {w}, nf = {nf}) is under {rules['min_finger_w']} um")
    if not draw.on_grid(finger, rules["grid"]):
        raise ValueError(f"finger width {finger:.6f} um (w = {w}, nf = {nf}) is off the {rules['grid']} um grid")
    return round(finger, 6)


def _build(layout, name, drawing):
    """The named cell, drawn once; a second call draws into a scratch layout only for the ports."""
    existing = layout.cell(name)
    if existing is not None:
        scratch = draw.new_layout()
        return existing, drawing(scratch.create_cell(name))
    cell = layout.create_cell(name)
    return cell, drawing(cell)


# FINGERS

def _fingers(cell, kit, finger, nf, l, strap_top):
    """Diffusion, gates, poly bus with its contact and strapped columns; the diffusion starts at (0, 0)."""
    rules = kit["rules"]["mos"]
    grid = rules["grid"]
    mcon = draw.via_rule(kit, "mcon")
    via1 = draw.via_rule(kit, "via1")
    li = kit["rules"]["metal"]["li"]
    met1 = kit["rules"]["metal"]["met1"]
    licon = rules["licon"]
    if strap_top not in ("met1", "met2"):
        raise ValueError(f"column straps run on met1 or met2, not {strap_top}")

    across = kit["rules"]["tiler"]["column_contacts"]
    if isinstance(across, bool) or not isinstance(across, int) or across < 1:
        raise ValueError(f"column_contacts must be a whole number of at least 1, not {across!r}")
    row = across * licon + (across - 1) * rules["licon_space"]
    column = max(row + 2 * rules["licon_to_gate"], rules["poly_space"])
    end_column = max(column, rules["diff_endcap"])
    pitch = column + l
    narrowest = mcon["size"] + 2 * mcon["above_all"]
    if strap_top != "met1":
        narrowest = max(narrowest, via1["size"] + 2 * via1["below_all"])

    # straps only as wide as their cuts need, where the tiler asks for narrow ones; an even number of grid steps
    # keeps both edges on the grid around the column's centre
    chosen = max(narrowest, min(column + 2 * mcon["above_all"], kit["rules"]["tiler"]["column_strap"]))
    strap = draw.snap(min(pitch - met1["space"], chosen), 2 * grid)
    if strap < narrowest - 1e-9:
        raise ValueError(f"column straps of {strap} um cannot hold their cuts")
    right = round(2 * end_column + (nf - 1) * column + nf * l, 6)
    draw.box(cell, kit, "diff", 0, 0, right, finger)
    draw.rect(cell, kit, "nsdm", draw.grown(db.DBox(0, 0, right, finger), rules["implant_enclosure"]))

    # gates and poly bus
    poly_bus_top = -rules["poly_endcap"]
    poly_bus_bottom = round(poly_bus_top - licon - 2 * rules["poly_licon_end"], 6)
    lefts = [round(end_column + k * pitch, 6) for k in range(nf)]
    for x in lefts:
        draw.box(cell, kit, "poly", x, poly_bus_bottom, x + l, finger + rules["poly_endcap"])

    # gate contact, clear of the diffusion, the first column's li and its strap
    first_centre = end_column - column / 2
    limits = (
        -rules["poly_contact_to_diff"],
        first_centre - row / 2 - li["space"] - rules["li_licon_end"],
        first_centre - strap / 2 - met1["space"] - mcon["above_end"],
        -rules["poly_to_diff"] - rules["poly_licon"],
    )
    contact_right = -draw.snap(-min(limits), grid, up=True)
    contact = db.DBox(contact_right - licon, poly_bus_bottom + rules["poly_licon_end"],
                      contact_right, poly_bus_top - rules["poly_licon_end"])
    pad = db.DBox(contact.left - rules["poly_licon"], poly_bus_bottom, lefts[-1] + l, poly_bus_top)
    draw.rect(cell, kit, "poly", pad)
    draw.rect(cell, kit, "licon", contact)
    draw.rect(cell, kit, "npc", draw.grown(contact, rules["npc_licon"]))
    gate_li = draw.rect(cell, kit, "li", draw.grown(contact, rules["li_licon_end"]))
    draw.rect(cell, kit, "mcon", contact)
    gate_met1 = draw.rect(cell, kit, "met1", draw.grown(contact, mcon["above_end"]))

    # columns: licon, li, mcon and via1 over the diffusion
    centres = [round(end_column - column / 2 + k * pitch, 6) for k in range(nf + 1)]
    spans = []
    for x in centres:
        contacts = draw.cuts(cell, kit, "licon", db.DBox(x - row / 2, rules["diff_licon_end"],
                                                         x + row / 2, finger - rules["diff_licon_end"]),
                             licon, rules["licon_space"])
        low = contacts[0].bottom - rules["li_licon_end"]
        high = contacts[-1].top + rules["li_licon_end"]
        draw.box(cell, kit, "li", x - row / 2, low, x + row / 2, high)
        upper = draw.cuts(cell, kit, "mcon", db.DBox(x - row / 2, low, x + row / 2, high),
                          mcon["size"], mcon["space"])
        lower, top = upper[0].bottom - mcon["above_end"], upper[-1].top + mcon["above_end"]
        if strap_top != "met1":
            inside = strap / 2 - via1["below_all"]
            vias = draw.cuts(cell, kit, "via1", db.DBox(x - inside, low, x + inside, high),
                             via1["size"], via1["space"])
            lower = min(lower, vias[0].bottom - via1["below_end"])
            top = max(top, vias[-1].top + via1["below_end"])
        spans.append((x, draw.snap(lower, grid / 2), draw.snap(top, grid / 2)))
    return {
        "right": right, "finger": finger, "strap": strap, "spans": spans,
        "poly_bus": pad, "contact": contact, "gate_li": gate_li, "gate_met1": gate_met1,
    }


def _straps(cell, kit, core, columns, low, high, metals):
    """Straps of the given columns from `low` to `high` on each metal."""
    half = core["strap"] / 2
    for k in columns:
        x = core["spans"][k][0]
        for metal in metals:
            draw.box(cell, kit, metal, x - half, low, x + half, high)


def _bus_gap(kit, metals, height):
    wide = height >= kit["rules"]["metal"]["wide"] - 1e-9
    return max(kit["rules"]["metal"][m]["wide_space" if wide else "space"] for m in metals)


# TAP RING

def _tap_outline(kit, core):
    """Outer edge of a tap ring around the fingers, clear of the diffusion and the gate contact."""
    rules = kit["rules"]["mos"]
    grid = rules["grid"]
    width = rules["licon"] + 2 * rules["tap_licon"]
    li_inset = rules["tap_licon"]
    space_li = kit["rules"]["metal"]["li"]["space"]
    gate_li, contact, poly_bus = core["gate_li"], core["contact"], core["poly_bus"]
    left = min(-rules["diff_space"], poly_bus.left - rules["poly_to_tap"],
               gate_li.left - space_li + li_inset, contact.left - rules["poly_contact_to_pdiff"])
    bottom = min(-rules["diff_space"], poly_bus.bottom - rules["poly_to_tap"],
                 gate_li.bottom - space_li + li_inset, contact.bottom - rules["poly_contact_to_pdiff"])
    reach = min(core["right"], core["finger"]) / 2 + rules["diff_space"]
    if reach > rules["latchup"]:
        raise ValueError(f"the middle of the diffusion lies {reach:.2f} um from its tap ring, over "
                         f"{rules['latchup']} um")
    return db.DBox(draw.snap(left - width, grid), draw.snap(bottom - width, grid),
                   core["right"] + rules["diff_space"] + width, core["finger"] + rules["diff_space"] + width)


def _tap_ring(cell, kit, outer, implant):
    """Tap ring inside `outer` with licons along every arm and li over them; returns the li ring."""
    rules = kit["rules"]["mos"]
    licon, space = rules["licon"], rules["licon_space"]
    width = licon + 2 * rules["tap_licon"]
    draw.ring(cell, kit, "tap", outer, width)
    draw.ring(cell, kit, implant, draw.grown(outer, rules["implant_enclosure"]),
              width + 2 * rules["implant_enclosure"])
    inset = rules["tap_licon"]
    corner = width + space
    arms = (
        db.DBox(outer.left + corner, outer.bottom + inset, outer.right - corner, outer.bottom + inset + licon),
        db.DBox(outer.left + corner, outer.top - inset - licon, outer.right - corner, outer.top - inset),
        db.DBox(outer.left + inset, outer.bottom + corner, outer.left + inset + licon, outer.top - corner),
        db.DBox(outer.right - inset - licon, outer.bottom + corner, outer.right - inset, outer.top - corner),
    )
    for arm in arms:
        draw.cuts(cell, kit, "licon", arm, licon, space)
    li_outer = draw.grown(outer, -inset)
    draw.ring(cell, kit, "li", li_outer, licon)
    return li_outer, width


def tap_strip(cell, kit, area, implant="psdm"):
    """A contacted tap on `area` with li, mcon and met1 along it; returns the met1 box."""
    rules = kit["rules"]["mos"]
    draw.rect(cell, kit, "tap", area)
    draw.rect(cell, kit, implant, draw.grown(area, rules["implant_enclosure"]))
    contacts = draw.cuts(cell, kit, "licon", draw.grown(area, -rules["tap_licon"]), rules["licon"],
                         rules["licon_space"])
    extent = contacts[0] + contacts[-1]
    along = rules["li_licon_end"] if extent.height() >= extent.width() else 0
    li = draw.rect(cell, kit, "li", draw.grown(extent, rules["li_licon_end"] - along, along))
    return _tap_strap(cell, kit, li)


def _tap_strap(cell, kit, area):
    """mcon and met1 along a li strip of a tap."""
    mcon = draw.via_rule(kit, "mcon")
    draw.cuts(cell, kit, "mcon", area, mcon["size"], mcon["space"])
    return draw.rect(cell, kit, "met1", draw.grown(area, mcon["above_end"]))


# SWITCH

def switch(layout, kit, w, nf):
    """Multi-finger switch nfet in its own isolated p-well; ports d, s (met1 and met2), g, b, w (met1)."""
    l = kit["switch"]["l"]
    finger = _finger_width(kit, w, nf, l)
    name = f"switch_w{w:g}_nf{nf}".replace(".", "p")
    return _build(layout, name, lambda cell: _draw_switch(cell, kit, finger, nf, l))


def _draw_switch(cell, kit, finger, nf, l):
    rules = kit["rules"]["mos"]
    isolation = kit["isolation"]
    tiler = kit["rules"]["tiler"]
    grid = rules["grid"]
    mcon = draw.via_rule(kit, "mcon")
    met1 = kit["rules"]["metal"]["met1"]
    metals = ("met1", "met2") if tiler["strap_top"] == "met2" else ("met1",)
    core = _fingers(cell, kit, finger, nf, l, tiler["strap_top"])
    right, spans = core["right"], core["spans"]

    # drains up, sources down, both buses on met1 and met2
    bus = tiler["bus"]
    gap = _bus_gap(kit, metals, bus)
    top_free = max(span[2] for span in spans)
    bottom_free = min(span[1] for span in spans)
    half = core["strap"] / 2
    drain_bus = db.DBox(spans[0][0] - half, top_free + gap, spans[-1][0] + half, top_free + gap + bus)
    source_bus = db.DBox(spans[0][0] - half, bottom_free - gap - bus, spans[-1][0] + half, bottom_free - gap)
    drains = range(1, nf + 1, 2)
    sources = range(0, nf + 1, 2)
    _straps(cell, kit, core, drains, bottom_free, drain_bus.top, metals)
    _straps(cell, kit, core, sources, source_bus.bottom, top_free, metals)
    for each in (drain_bus, source_bus):
        for metal in ("met1", "met2"):
            draw.rect(cell, kit, metal, each)
        draw.via_array(cell, kit, "via1", each)
    if core["gate_met1"].right > source_bus.left - met1["space"] + 1e-9:
        raise ValueError("the gate contact crowds the source bus")

    # body tap ring, clear of the gate contact and tall enough for the gate, well and body ports on its left
    tap_outer = _tap_outline(kit, core)
    tap_width = rules["licon"] + 2 * rules["tap_licon"]
    overhang = rules["li_licon_end"] + mcon["above_end"] - rules["tap_licon"]  # met1 past a tap end
    stub_height = max(2 * mcon["above_end"] + mcon["size"], met1["width"])
    lowest_top = (core["gate_met1"].top + 2 * (met1["space"] + overhang) + tap_width + stub_height
                  - mcon["above_end"] + tap_width + rules["tap_licon"])
    tap_outer.top = max(tap_outer.top, draw.snap(lowest_top, grid, up=True))
    li_ring, _ = _tap_ring(cell, kit, tap_outer, "psdm")

    # isolation: p-well hole, deep n-well, n-well ring
    hole = draw.grown(tap_outer, rules["ptap_to_nwell"])
    if min(hole.right - right, -hole.left, hole.top - finger, -hole.bottom) < isolation["diff_to_ring"] - 1e-9:
        raise ValueError("the n-well ring comes too close to the diffusion")
    dnwell = draw.grown(hole, isolation["dnwell_grow"])
    if min(dnwell.width(), dnwell.height()) < isolation["dnwell_min_width"] - 1e-9:
        raise ValueError("the deep n-well is under its least width")
    draw.rect(cell, kit, "dnwell", dnwell)
    outline = draw.grown(dnwell, isolation["ring_outside"])
    ring_width = round(isolation["dnwell_grow"] + isolation["ring_outside"], 6)
    draw.ring(cell, kit, "nwell", outline, ring_width)

    # gate port: met1 from the contact out over the left arms
    gate = draw.box(cell, kit, "met1", outline.left, core["gate_met1"].bottom, core["gate_met1"].right,
                    core["gate_met1"].top)

    # body port: met1 on the left arm of the tap ring above the gate port, out over the ring at the top
    licon = rules["licon"]
    clear = gate.top + met1["space"] + mcon["above_end"]
    arm = db.DBox(li_ring.left, max(li_ring.bottom + tap_width, clear), li_ring.left + licon,
                  li_ring.top - tap_width)
    body_strap = _tap_strap(cell, kit, arm)
    body = draw.box(cell, kit, "met1", outline.left, body_strap.top - stub_height, body_strap.right,
                    body_strap.top)

    # well port: n-tap along the ring's left arm between the gate and body ports
    ring_centre = hole.left - ring_width / 2
    well_tap = db.DBox(draw.snap(ring_centre - tap_width / 2, grid),
                       draw.snap(gate.top + met1["space"] + overhang, grid, up=True),
                       draw.snap(ring_centre + tap_width / 2, grid),
                       -draw.snap(-(body.bottom - met1["space"] - overhang), grid, up=True))
    if min(hole.left - well_tap.right, well_tap.left - outline.left) < rules["nwell_tap"] - 1e-9:
        raise ValueError("the n-well ring does not hold its tap")
    well = tap_strip(cell, kit, well_tap, "nsdm")
    return {"d": drain_bus, "s": source_bus, "g": gate, "b": body, "w": well}


# CORRECTION PAIR

def capacitor_pair(layout, kit, w, l, nf):
    """Two gate capacitors back to back in one isolated p-well, gates joined between them; ports x (lower
    plate), y (upper plate, both met1 pads that hold a via stack), g, b (upper left) and w (lower left) on met1."""
    finger = _finger_width(kit, w, nf, l)
    name = f"gatecap_pair_w{w:g}_l{l:g}_nf{nf}".replace(".", "p")
    return _build(layout, name, lambda cell: _draw_capacitor_pair(cell, kit, finger, nf, l))


def _capacitor_core(cell, kit, finger, nf, l):
    """Fingers of one capacitor with every column strapped up to a plate pad; the diffusion starts at (0, 0)."""
    core = _fingers(cell, kit, finger, nf, l, "met1")
    spans = core["spans"]
    height = kit["rules"]["tiler"]["landing"]
    top_free = max(span[2] for span in spans)
    bottom_free = min(span[1] for span in spans)
    half = core["strap"] / 2
    gap = _bus_gap(kit, ("met1",), height)
    core["plate"] = draw.box(cell, kit, "met1", spans[0][0] - half, top_free + gap, spans[-1][0] + half,
                             top_free + gap + height)
    _straps(cell, kit, core, range(nf + 1), bottom_free, core["plate"].top, ("met1",))
    return core


def _draw_capacitor_pair(cell, kit, finger, nf, l):
    rules = kit["rules"]["mos"]
    isolation = kit["isolation"]
    grid = rules["grid"]
    mcon = draw.via_rule(kit, "mcon")
    met1 = kit["rules"]["metal"]["met1"]
    layout = cell.layout()

    # one core drawn once: the lower one mirrored, the upper one raised until both gate contacts coincide
    core_cell = layout.create_cell(f"{cell.name}_core")
    core = _capacitor_core(core_cell, kit, finger, nf, l)
    rise = -(core["contact"].top + core["contact"].bottom)
    lower, upper = db.DTrans(db.DTrans.M0), db.DTrans(0, rise)
    for trans in (lower, upper):
        cell.insert(db.DCellInstArray(core_cell.cell_index(), trans))
    diffusion = db.DBox(0, 0, core["right"], core["finger"])
    draw.rect(cell, kit, "nsdm", draw.grown((lower * diffusion) + (upper * diffusion), rules["implant_enclosure"]))

    # body tap ring around both
    outline = _tap_outline(kit, core)
    tap_outer = (lower * outline) + (upper * outline)
    li_ring, tap_width = _tap_ring(cell, kit, tap_outer, "psdm")

    # isolation: p-well hole, deep n-well, n-well ring
    hole = draw.grown(tap_outer, rules["ptap_to_nwell"])
    dnwell = draw.grown(hole, isolation["dnwell_grow"])
    draw.rect(cell, kit, "dnwell", dnwell)
    pocket = draw.grown(dnwell, isolation["ring_outside"])
    ring_width = round(isolation["dnwell_grow"] + isolation["ring_outside"], 6)
    draw.ring(cell, kit, "nwell", pocket, ring_width)

    # gate port: met1 from the shared contact out over the left arms
    contact_met1 = lower * core["gate_met1"]
    gate = draw.box(cell, kit, "met1", pocket.left, contact_met1.bottom, contact_met1.right, contact_met1.top)

    # body port on the left arm of the tap ring above the gate, well port on the ring's left arm below it
    licon = rules["licon"]
    overhang = rules["li_licon_end"] + mcon["above_end"] - rules["tap_licon"]
    arm = db.DBox(li_ring.left, gate.top + met1["space"] + mcon["above_end"], li_ring.left + licon,
                  li_ring.top - tap_width)
    body = _tap_strap(cell, kit, arm)
    ring_centre = hole.left - ring_width / 2
    well_tap = db.DBox(draw.snap(ring_centre - tap_width / 2, grid),
                       draw.snap(pocket.bottom + ring_width, grid, up=True),
                       draw.snap(ring_centre + tap_width / 2, grid),
                       -draw.snap(-(gate.bottom - met1["space"] - overhang), grid, up=True))
    if min(hole.left - well_tap.right, well_tap.left - pocket.left) < rules["nwell_tap"] - 1e-9:
        raise ValueError("the n-well ring does not hold its tap")
    well = tap_strip(cell, kit, well_tap, "nsdm")
    return {"x": lower * core["plate"], "y": upper * core["plate"], "g": gate, "b": body, "w": well}
