from pathlib import Path

import klayout.db as db

from simstep import netlist
from simstep.junction import junction
from simstep.layout import cell as tiler
from simstep.layout import draw, mos, pockets, resistor

KINDS = ("switch", "pair", "segment", "array")
PORTS = {"switch": ("d", "g", "s", "b", "w", "vss"), "pair": ("x", "y", "g", "b", "w", "vss"),
         "segment": ("a", "b", "vss"), "array": ("a", "b", "vss")}
PAD_RISE = 0.8              # um, met4 and met5 pad past each side of a bus or strap
PAD_LEAST = 3.2             # um, least pad side: via4 cuts sit on a grid fixed to the origin
TAP_GAP = 3.0               # um, substrate tap below the part


def name_of(kind, size):
    """Cell name of a primitive: switch and pair by finger count, segment by length, an array by (length, series,
    parallel)."""
    if kind not in KINDS:
        raise ValueError(f"a primitive is one of {', '.join(KINDS)}, not {kind!r}")
    if kind == "array":
        try:
            l, series, parallel = size
        except (TypeError, ValueError):
            raise ValueError(f"an array is (length, series, parallel), not {size!r}") from None
        return f"array_{l:g}_{series:g}x{parallel:g}".replace(".", "p")
    return f"{kind}_{size:g}".replace(".", "p")


def _check(kind, size):
    name = name_of(kind, size)
    if kind == "array":
        l, series, parallel = size
        if not l > 0 or min(series, parallel) < 1 or series != int(series) or parallel != int(parallel):
            raise ValueError(f"{name}: an array needs a positive length and whole counts of at least 1")
        return name
    if kind in ("switch", "pair") and (size != int(size) or size < 1):
        raise ValueError(f"{name}: a finger count is a whole number of at least 1")
    if not size > 0:
        raise ValueError(f"{name}: a size must be positive")
    return name


def _pad(floor, kit, box, text):
    """RF stack from met1 or met2 up to a labelled met5 pad, as the cell's trunks land on a bus or strap."""
    pad = box.enlarged(max(0.0, (PAD_LEAST - box.width()) / 2), max(PAD_RISE, (PAD_LEAST - box.height()) / 2))
    floor.rf(pad)
    draw.label(floor.top, kit, "met5", pad, text)


def draw_primitive(layout, kit, kind, size):
    """A switch (size in fingers) or a correction pair (fingers of each gate capacitor) as the tiler draws it in a
    cell, its RF ports stacked to labelled met5 pads; a bare RF segment (body length in um) with its met1 straps
    labelled; or an array of (length, series, parallel) with both straps stacked to met5 pads. A substrate tap
    labelled vss lies below each. Returns the cell and its pockets."""
    name = _check(kind, size)
    floor = tiler.Floor(layout, kit, name)
    if kind in ("switch", "pair"):
        if kind == "switch":
            part = mos.switch(layout, kit, kit["switch"]["finger_w"] * size, int(size))
            rf, bottom = ("d", "s"), "met2"
        else:
            gate = kit["gate_capacitor"]
            part = mos.capacitor_pair(layout, kit, gate["finger_w"] * size, gate["l"], int(size))
            rf, bottom = ("x", "y"), "met1"
        ports, outline = floor.place(part, db.DTrans(), body="b")
        for key in rf:
            floor.stack(ports[key], bottom)
            _pad(floor, kit, ports[key], key)
        fed = ("g", "b", "w")
    elif kind == "segment":
        ports, outline = floor.place(resistor.rf_array(layout, kit, size, 1, 1), db.DTrans())
        fed = ("a", "b")
    else:
        l, series, parallel = size
        ports, outline = floor.place(resistor.rf_array(layout, kit, l, int(series), int(parallel)), db.DTrans())
        for key in ("a", "b"):
            floor.stack(ports[key], "met1")
            _pad(floor, kit, ports[key], key)
        fed = ()
    for key in fed:
        draw.label(floor.top, kit, "met1", ports[key], key)

    tap = resistor.substrate_tap(layout, kit, outline.width())
    placed, _ = floor.place(tap, db.DTrans(db.DVector(outline.left, outline.bottom - TAP_GAP - tap[0].dbbox().height())))
    draw.label(floor.top, kit, "met1", placed["vss"], "vss")
    pockets.tally(floor.top, kit, floor.pockets)
    floor.finish()
    return floor.top, floor.pockets


def schematic(kit, kind, size):
    """The primitive's subcircuit as the cell netlist writes its device, for LVS before extraction."""
    name = _check(kind, size)
    devices = kit["devices"]
    if kind == "switch":
        finger, nf = kit["switch"]["finger_w"], int(size)
        shape = " ".join(f"{key}={value:g}" for key, value in junction(kit, finger, nf).items())
        body = [f"X0 d g s b {devices['switch']} w={finger * nf:g} l={kit['switch']['l']:g} nf={nf} {shape}"]
    elif kind == "pair":
        gate = kit["gate_capacitor"]
        nf = int(size)
        shape = " ".join(f"{key}={value:g}" for key, value in junction(kit, gate["finger_w"], nf).items())
        words = f"{devices['gate_capacitor']} w={gate['finger_w'] * nf:g} l={gate['l']:g} nf={nf} {shape}"
        body = [f"Xx x g x b {words}", f"Xy y g y b {words}"]
    elif kind == "segment":
        body = [f"X0 a b vss {devices['rf_resistor']} l={size:g}"]
    else:
        l, series, parallel = size
        shape = {"series": int(series), "parallel": int(parallel)}
        body = [f"X{one['name']} {one['a']} {one['b']} vss {devices['rf_resistor']} l={l:g}"
                for one in netlist.array("R", "a", "b", shape)]
    return "\n".join([f".subckt {name} {' '.join(PORTS[kind])}", *body, f".ends {name}", ""])


def write(kit, kind, size, gds, table, origin_line):
    """GDS of one primitive and its pocket table."""
    layout = draw.new_layout()
    _, drawn = draw_primitive(layout, kit, kind, size)
    gds = Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    if drawn:
        pockets.write(table, drawn, origin_line)
    return drawn
