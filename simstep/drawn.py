import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from simstep import characterisation, spice
from simstep.characterise import line_fit
from simstep import kit as kits
from simstep.kit import ROOT
from simstep.layout import pockets, primitive
from simstep.sizing import bias as gates
from simstep.sizing import extracted, model, optimise
from simstep.sizing.primitives import (ARRAY_LENGTHS, KINDS, PORTS, STATES, DrawnError, admittance,
                                       array_admittance, command, corners, load, stored, table_path, write_table)

SEGMENT_POINTS = 13
FREQUENCIES = tuple(0.5e9 * k for k in range(2, 7))     # Hz, measured; those between the stored ones check them
FEEDS = {"switch": {"b": "0", "w": "{vdd}"}, "pair": {"g": "{vdd}", "b": "0", "w": "{vdd}"}}
HELD_ARRAYS = ((5.12, 1, 11), (8.0, 2, 4), (14.0, 3, 6), (4.5, 4, 2), (19.0, 2, 13))  # um, series, parallel
LEVELS = {"on": "{vdd}", "off": "0"}                # switch gate
INTERPOLATION_DB = 0.035    # held-out lengths, arrays and frequencies against the table, |S21| in 50 ohm
INTERPOLATION_DEG = 0.25    # about a third of the cell tolerance, since a cell joins three to five primitives
EXTRACT_TIMEOUT = 600       # s
SWEEP_FILE = "sweep.raw"


def segment_lengths(kit, table):
    """Lengths on the resistor grid from the shortest segment to the longest the optimiser may choose, evenly
    spread."""
    from simstep import netlist

    grid = kit["rules"]["resistor"]["grid"]
    low, high = netlist.shortest_segment(kit, table), optimise.SEGMENT_MAX
    return tuple(round(round((low + (high - low) * k / (SEGMENT_POINTS - 1)) / grid) * grid, 6)
                 for k in range(SEGMENT_POINTS))


def sizes(kit, table):
    """{kind: sizes of the table}, {kind: held-out sizes}: every switch and pair finger count and array shape the
    optimiser may choose; two segment lengths half-way between those of the table and arrays of other lengths,
    measured only to check the interpolation in length."""
    lengths = segment_lengths(kit, table)
    grid = kit["rules"]["resistor"]["grid"]
    middles = tuple(round(round((lengths[k] + lengths[k + 1]) / 2 / grid) * grid, 6) for k in (1, len(lengths) - 3))
    switch = (round(optimise.WIDTH[0] / kit["switch"]["finger_w"]), round(optimise.WIDTH[1] / kit["switch"]["finger_w"]))
    pair = [round(width / kit["gate_capacitor"]["finger_w"]) for width in optimise.CORRECTION]
    kept = {"switch": tuple(range(switch[0], switch[1] + 1)), "pair": tuple(range(pair[0], pair[1] + 1)),
            "segment": lengths,
            "array": tuple((length, series, parallel) for length in ARRAY_LENGTHS
                           for series in range(1, optimise.SERIES_MAX + 1)
                           for parallel in range(1, optimise.PARALLEL_MAX + 1))}
    held = {"switch": (), "pair": (), "segment": middles, "array": HELD_ARRAYS}
    return kept, held


# EXTRACTION

def extract(kit, kind, size, folder, timeout=EXTRACT_TIMEOUT):
    """Draws, checks and extracts one primitive in a scratch sign-off project; returns its netlist with the kit's
    pocket diodes in place of Magic's junction capacitors."""
    folder = Path(folder)
    name = primitive.name_of(kind, size)
    views = folder / "views"
    views.mkdir(parents=True, exist_ok=True)
    (folder / "signoff").mkdir(exist_ok=True)
    table = extracted.pocket_table(folder, name)
    drawn = primitive.write(kit, kind, size, views / f"{name}.gds", table, f"# Written by {command(kit)}")
    (views / f"{name}.spice").write_text(primitive.schematic(kit, kind, size))
    (folder / extracted.PROJECT).write_text(extracted.project(kit, name, primitive.PORTS[kind]))
    try:
        path = extracted.run_extract(folder, name, timeout)
    except extracted.ExtractionError as error:
        raise DrawnError(str(error)) from None
    text = path.read_text()
    if not drawn:
        return tied(text)
    try:
        return extracted.junctions(kit, folder, name, text)[0]
    except extracted.ExtractionError as error:
        raise DrawnError(str(error)) from None


def tied(text):
    """A poly primitive's netlist with every substrate piece joined to vss. Magic puts kilohms of substrate between
    each resistor body and the one tap below the primitive, which hides the body capacitance; in a cell the taps
    lie within 150 ohm to 3 kohm, far below that capacitance's reactance at 3 GHz, so the body is taken as grounded."""
    lines = []
    for line in text.split("\n"):
        words = [("vss" if re.fullmatch(r"vss__\S+", word) else word) for word in line.split(" ")]
        if words[0][:1].lower() == "r" and len(words) >= 3 and words[1] == words[2] == "vss":
            continue
        lines.append(" ".join(words))
    return "\n".join(lines)


# MEASUREMENT

def deck(kit, kind, size, subcircuit, corner, feed_l, frequencies=FREQUENCIES):
    """Terminal admittances of one extracted primitive at one corner: a copy for each state and driven port, every
    other port held at AC ground, the bias-fed terminals on the kit's bias resistor of the fixed feed length."""
    name = primitive.name_of(kind, size)
    ports = primitive.PORTS[kind]
    lines = [f"* drawn {name}, {kit.name} at {corner['name']}", *spice.model_header(kit, corner), "",
             subcircuit.rstrip(), ""]
    for state in STATES[kind]:
        for drive in PORTS[kind]:
            tag = f"{state}_{drive}"
            nodes = {port: f"{tag}_{port}" for port in ports}
            nodes["vss"] = "0"
            lines.append(f"x{tag} {' '.join(nodes[port] for port in ports)} {name}")
            for port in PORTS[kind]:
                level = LEVELS[state] if port == "g" else "0"
                lines.append(f"v{tag}_{port} {nodes[port]} 0 dc {level}" + (" ac 1" if port == drive else ""))
            for port, level in FEEDS.get(kind, {}).items():
                lines += [f"x{tag}_r{port} {nodes[port]} {tag}_{port}_rail 0 {kit['devices']['bias_resistor']} "
                          f"l={feed_l:g}", f"v{tag}_{port}_rail {tag}_{port}_rail 0 dc {level}"]
        lines.append("")
    if len(frequencies) < 2:
        raise DrawnError("the admittance sweep needs at least two frequencies")
    step = frequencies[1] - frequencies[0]
    control = [f"ac lin {len(frequencies)} {frequencies[0]:.12g} {frequencies[-1]:.12g}", f"write {SWEEP_FILE}"]
    if np.ptp(np.diff(frequencies)) > 1e-6 * step:
        raise DrawnError("the admittance sweep needs evenly spaced frequencies")
    return "\n".join(lines + [".control", *control, ".endc", ".end", ""])


def measure(kit, kind, size, subcircuit, corner, feed_l, folder, frequencies=FREQUENCIES):
    """{state: Y (frequency, port, port) in S} of one primitive at one corner."""
    folder = Path(folder)
    spice.run(deck(kit, kind, size, subcircuit, corner, feed_l, frequencies), folder, outputs=(SWEEP_FILE,))
    found, vectors = model.read_raw(folder / SWEEP_FILE)
    if len(found) != len(frequencies) or not np.allclose(found, frequencies, rtol=1e-9):
        raise DrawnError(f"{folder}: ngspice swept {found}, not {frequencies}")
    result = {}
    for state in STATES[kind]:
        y = np.zeros((len(found), len(PORTS[kind]), len(PORTS[kind])), dtype=complex)
        for column, drive in enumerate(PORTS[kind]):
            for row, port in enumerate(PORTS[kind]):
                key = f"i(v{state}_{drive}_{port})"
                if key not in vectors:
                    raise DrawnError(f"{folder}: ngspice wrote no {key}")
                y[:, row, column] = -vectors[key]
        check_passive(f"{primitive.name_of(kind, size)} {state} at {corner['name']}", y)
        result[state] = y
    return result


def check_passive(what, y):
    """Refuses admittances whose driven-port conductance or capacitance is not positive."""
    y = np.asarray(y)
    if not np.all(np.isfinite(y)):
        raise DrawnError(f"{what}: an admittance that is not finite")
    diagonal = np.diagonal(y, axis1=1, axis2=2)
    if not (np.all(diagonal.real > 0) and np.all(diagonal.imag > 0)):
        raise DrawnError(f"{what}: a port whose conductance or capacitance is not positive")


def bias_deck(kit, corner):
    lengths = characterisation.LENGTHS
    vds = characterisation.VDS
    lines = [f"* bias resistor line, {kit.name} at {corner['name']}", *spice.model_header(kit, corner), ""]
    for k, length in enumerate(lengths):
        lines += [f"xr{k} r{k} 0 0 {kit['devices']['bias_resistor']} l={length:g}", f"vr{k} r{k} 0 dc {vds}"]
    control = ["op", *[f"let ohm{k} = {vds}/(-i(vr{k}))" for k in range(len(lengths))],
               *[f"print ohm{k}" for k in range(len(lengths))]]
    return "\n".join(lines + ["", ".control", *control, ".endc", ".end", ""])


def bias_line(kit, corner, folder):
    """(heads, per_um) of the bias resistor at a corner."""
    lengths = characterisation.LENGTHS
    output = spice.run(bias_deck(kit, corner), folder)
    found = spice.values(output, [f"ohm{k}" for k in range(len(lengths))])
    heads, per_um, residual = line_fit(lengths, [found[f"ohm{k}"] for k in range(len(lengths))])
    if not per_um > 0 or residual > model.LINE_RESIDUAL:
        raise DrawnError(f"{corner['name']}: the bias resistor is no rising line in length")
    return heads, per_um


def s21_of(kind, y, feed_ohm, frequencies=FREQUENCIES):
    """S21 of a primitive between 50 ohm ports: the switch drain to source with its gate on the feed, the others
    port to port."""
    y = np.array(y, dtype=complex)
    if kind == "switch":
        y[:, 1, 1] += 1 / feed_ohm
        y = model.reduce(y, [0, 2])
    return model.to_network(model.y_to_abcd(y), frequencies).s[:, 1, 0]


def errors(kind, built, measured, feed_ohm):
    """(worst |S21| difference in dB, worst phase difference in degrees) of two admittance arrays on FREQUENCIES."""
    a, b = s21_of(kind, built, feed_ohm), s21_of(kind, measured, feed_ohm)
    return float(np.max(np.abs(model.db(a) - model.db(b)))), float(np.max(np.abs(np.degrees(np.angle(a / b)))))


# CELL OF PRIMITIVES
# A second simulation of the model: the cell built in SPICE from its extracted primitives, with the kit's bias
# resistors, and none of the cell's own wiring or substrate.

def cell_of_primitives(kit, design, name, folder):
    """SPICE text of cell `name` as a subcircuit `name`_primitives (ports rfin rfout c cb vdd vss) of its extracted
    switches, arrays and correction pair, each bias-fed terminal on the kit's bias resistor of the design's length."""
    from simstep import netlist

    cell, bias = design["cell"][name], design["bias"]
    form = netlist.form_of(cell)
    resistor = kit["devices"]["bias_resistor"]
    parts = {}

    def part(kind, size):
        label = primitive.name_of(kind, size)
        if label not in parts:
            parts[label] = extract(kit, kind, size, Path(folder) / label)
        return label

    lines = [f".subckt {name}_primitives rfin rfout c cb vdd vss"]
    for k, switch in enumerate(form.switches):
        label = part("switch", netlist.fingers(kit, cell[switch.width]))
        lines += [f"X{switch.name} {switch.d} g{k} {switch.s} b{k} w{k} vss {label}",
                  f"XRg{k} {switch.feed} g{k} vss {resistor} l={bias['r_gate_l']:g}",
                  f"XRb{k} b{k} vss vss {resistor} l={bias['r_body_l']:g}",
                  f"XRw{k} w{k} vdd vss {resistor} l={bias['r_well_l']:g}"]
    for prefix, start, end, key in form.arrays:
        shape = cell[key]
        label = part("array", (cell["segment_l"], shape["series"], shape["parallel"]))
        lines.append(f"X{prefix} {start} {end} vss {label}")
    if form.corrections and cell.get("correction"):
        label = part("pair", netlist.fingers(kit, cell["correction_w"], "gate_capacitor"))
        for side, outer, inner in form.corrections:
            lines += [f"XC{side} {outer} {inner} gc{side} bc{side} wc{side} vss {label}",
                      f"XRgc{side} vdd gc{side} vss {resistor} l={bias['r_cap_l']:g}",
                      f"XRbc{side} bc{side} vss vss {resistor} l={bias['r_body_l']:g}",
                      f"XRwc{side} wc{side} vdd vss {resistor} l={bias['r_well_l']:g}"]
    lines.append(f".ends {name}_primitives")
    return "\n".join([*parts.values(), *lines]) + "\n"


# COMMAND

def _extract_job(job):
    kit_name, kind, size, folder = job
    return kind, size, extract(kits.load(kit_name), kind, size, folder)


def _measure_job(job):
    kit_name, kind, size, subcircuit, corner, feed_l, folder = job
    return corner["name"], kind, size, measure(kits.load(kit_name), kind, size, subcircuit, corner, feed_l, folder)


def _line_job(job):
    kit_name, corner, folder = job
    return corner["name"], bias_line(kits.load(kit_name), corner, folder)


def characterise(kit, folder, workers):
    table = characterisation.load_table(kit)
    kept, held = sizes(kit, table)
    feed_l = gates.length_for(kit, table, gates.FIXED_OHM)
    folder = Path(folder)
    parts = [(kind, size) for group in (kept, held) for kind in group for size in group[kind]]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        netlists = {(kind, size): text for kind, size, text in pool.map(
            _extract_job, [(kit.name, kind, size, folder / primitive.name_of(kind, size)) for kind, size in parts])}
        jobs = [(kit.name, kind, size, netlists[kind, size], corner, feed_l,
                 folder / primitive.name_of(kind, size) / corner["name"]) for kind, size in parts
                for corner in corners(kit)]
        measured = list(pool.map(_measure_job, jobs))
        lines = dict(pool.map(_line_job, [(kit.name, corner, folder / "bias_line" / corner["name"])
                                          for corner in corners(kit)]))
    entries, others = {}, {}
    for corner, kind, size, states in measured:
        target = entries if size in kept.get(kind, ()) else others
        target.setdefault(corner, {}).setdefault(kind, {})[size] = states
    entries = {corner["name"]: {kind: dict(sorted(entries[corner["name"]][kind].items())) for kind in KINDS}
               for corner in corners(kit)}
    return entries, others, lines, feed_l


def check_interpolation(table, entries, others, lines, feed_l):
    """Lines comparing the table with what was measured but not stored: the held-out segment lengths and arrays,
    and every stored primitive at the frequencies between the stored ones; and whether all are within the
    interpolation tolerance."""
    report, good = [], True
    for corner, entry in table.items():
        heads, per_um = lines[corner]
        feed_ohm = heads + per_um * feed_l
        for kind, by_size in others.get(corner, {}).items():
            for size, states in by_size.items():
                for state in STATES[kind]:
                    built = (array_admittance(entry, *size, FREQUENCIES) if kind == "array"
                             else admittance(entry, kind, state, size, FREQUENCIES))
                    db, deg = errors(kind, built, states[state], feed_ohm)
                    good &= bool(db <= INTERPOLATION_DB and deg <= INTERPOLATION_DEG)
                    report.append(f"{corner} {primitive.name_of(kind, size)} {state}: {db:.4f} dB {deg:.3f} deg")
        for kind, by_size in entries[corner].items():
            worst = (0.0, 0.0, None)
            for size, states in by_size.items():
                for state in STATES[kind]:
                    built = stored(entry, kind, state, size, FREQUENCIES)
                    db, deg = errors(kind, built, states[state], feed_ohm)
                    if not (math.isfinite(db) and math.isfinite(deg)):
                        good = False
                        report.append(f"{corner} {primitive.name_of(kind, size)} {state}: not a number")
                        continue
                    if max(db / INTERPOLATION_DB, deg / INTERPOLATION_DEG) > max(worst[0] / INTERPOLATION_DB,
                                                                                   worst[1] / INTERPOLATION_DEG):
                        worst = (db, deg, f"{primitive.name_of(kind, size)} {state}")
            good &= worst[0] <= INTERPOLATION_DB and worst[1] <= INTERPOLATION_DEG
            report.append(f"{corner} every {kind} between the stored frequencies: {worst[0]:.4f} dB {worst[1]:.3f} deg "
                          f"at worst ({worst[2]})")
    return report, good


def main(argv=None):
    parser = argparse.ArgumentParser(prog="simstep characterise --drawn",
                                     description="Extract the drawn switches, correction pairs and RF segments and "
                                                 "measure their terminal admittances at every corner.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--folder", help="run folders (default build/drawn/KIT)")
    parser.add_argument("--workers", type=int, default=min(os.cpu_count() or 1, 8))
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        kit = kits.load(arguments.kit)
        folder = Path(arguments.folder or ROOT / "build" / "drawn" / kit.name)
        entries, others, lines, feed_l = characterise(kit, folder, arguments.workers)
        spare = folder / table_path(kit).name
        write_table(kit, entries, FREQUENCIES, lines, feed_l, [], spare)
        report, good = check_interpolation(load(kit, spare), entries, others, lines, feed_l)
        write_table(kit, entries, FREQUENCIES, lines, feed_l, report, table_path(kit))
        load(kit)
    except (kits.KitError, spice.SpiceError, DrawnError, characterisation.TableError, pockets.PocketError,
            model.ModelError, ValueError) as error:
        print(f"characterise --drawn: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"held out: {line}" for line in report))
    print(f"wrote {table_path(kit).relative_to(ROOT)} in {time.monotonic() - start:.1f} s "
          f"on {arguments.workers} workers")
    if not good:
        print(f"characterise --drawn: a held-out size or frequency misses the interpolated table by more than "
              f"{INTERPOLATION_DB} dB or {INTERPOLATION_DEG} deg", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
