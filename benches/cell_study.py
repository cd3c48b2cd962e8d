import argparse
import sys
from pathlib import Path

import numpy as np

from simstep import ground, netlist, wells
from simstep import kit as kits
from simstep.layout import returns
from simstep.sizing import extracted, model

CORNERS = ("tt", "ss_hot", "ff_cold")
VARIANTS = ("as drawn", "vss metal joined", "substrate joined", "vss joined", "return inductance")


def substrate_pieces(flat):
    """Pieces of vss that hold a poly resistor's body and no other device terminal: Magic's substrate under the
    poly, reached from the port through the substrate's own resistance."""
    ground_net = flat.net(ground.GROUND)
    bodies, others = set(), set()
    for device in flat.devices:
        for position, node in enumerate(device.nodes):
            if flat.net(node) == ground_net:
                (bodies if len(device.nodes) == 3 and position == 2 else others).add(node)
    return bodies - others - {ground.GROUND}


def joined(kit, raw, rewritten, name, which="all"):
    """The rewritten netlist with pieces of vss made the port itself (every piece, the metal ones or the substrate
    ones), and the R lines left between two ports dropped."""
    flat = ground.read(kit, raw, name)
    if ground.GROUND not in flat.ports:
        raise ground.GroundError(f"{ground.GROUND} is not a port of {name}")
    pieces = set(flat.pieces[flat.net(ground.GROUND)])
    substrate = substrate_pieces(flat)
    if which == "metal":
        pieces -= substrate
    elif which == "substrate":
        pieces = substrate
    lines = []
    for line in rewritten.splitlines():
        words = line.split()
        if words and words[0][:1].lower() in "rxcl" and not words[0].startswith("*"):
            words = [words[0]] + [ground.GROUND if word in pieces else word for word in words[1:]]
            if words[0][:1].lower() == "r" and words[1] == words[2] == ground.GROUND:
                continue
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def steps(simulated):
    """{corner: (step dB, phase step deg)} over the frequencies, attenuation state against the reference state."""
    found = {}
    for corner, states in simulated.items():
        ref, att = states["ref"].s[:, 1, 0], states["att"].s[:, 1, 0]
        found[corner] = (20 * np.log10(np.abs(ref / att)), np.degrees(np.angle(att / ref)))
    return found


def run(design_path, name, folder):
    """One cell extracted with the kit's pocket diodes and simulated three ways (as drawn, with its vss pieces joined,
    and with each foot's hand-estimated return inductance in series), each held to the model with its drawn return."""
    kit = kits.load("sky130")
    design = netlist.load_design(kit, design_path)
    folder = Path(folder)
    frequencies = extracted.band_points(design["band"])
    extracted.write_project(kit, design, name, folder, f"# Drawn by benches/cell_study.py for {name}.")
    raw = extracted.extract(folder, name)
    text, pairs, parsed = extracted.junctions(kit, folder, name, raw)
    feet = {foot.name: foot for foot in ground.design_feet(kit, design, name)}
    drawn = returns.of_cell(kit, design, name)
    decks = {"as drawn": text, "vss metal joined": joined(kit, raw, text, name, "metal"),
             "substrate joined": joined(kit, raw, text, name, "substrate"), "vss joined": joined(kit, raw, text, name),
             "return inductance": ground.with_inductance(kit, raw, name, feet,
                                                         {key: way.henry for key, way in drawn.items()}, text)}

    table = model.load_drawn(kit)
    predicted = model.predict(kit, table, design["cell"][name], corners=CORNERS, frequencies=frequencies,
                              bias=design["bias"])
    print(f"{name} of {design_path}, drawn return " + ", ".join(
        f"{key} {way.ohm:.3f} ohm {way.henry * 1e12:.0f} pH" for key, way in drawn.items()))
    found = {}
    for label in VARIANTS:
        simulated = {}
        for corner in extracted.corners_of(kit, CORNERS):
            hints = wells.nodesets(pairs, parsed, corner["vdd"], extracted.INSTANCES)
            simulated[corner["name"]] = extracted.simulate(kit, decks[label], name, corner, frequencies, hints,
                                                           folder / "ac" / label.replace(" ", "_") / corner["name"])
        found[label] = steps(simulated)
        error = extracted.cell_error(extracted.differences(predicted, simulated, CORNERS, frequencies))
        worst = max(error[state]["db"][0] for state in error), max(error[state]["deg"][0] for state in error)
        print(f"  {label:18s} model less extracted, worst over states: {worst[0]:.3f} dB and {worst[1]:.2f} deg")

    print("  corner   GHz " + " ".join(f"{label:>20s}" for label in VARIANTS) + "   (step dB / phase step deg)")
    for corner in CORNERS:
        for k, frequency in enumerate(frequencies):
            print(f"  {corner:8s} {frequency / 1e9:4.2f} " + " ".join(
                f"{found[label][corner][0][k]:9.4f} /{found[label][corner][1][k]:+7.3f}" for label in VARIANTS))
    for label in VARIANTS[1:]:
        moved = [max(abs(found[label][corner][part] - found["as drawn"][corner][part]).max() for corner in CORNERS)
                 for part in (0, 1)]
        print(f"  {label} moves the cell at most {moved[0]:.4f} dB and {moved[1]:.3f} deg")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="one extracted cell as drawn, with its vss joined and with its return "
                                                 "inductance, each against the model")
    parser.add_argument("design", help="the design file")
    parser.add_argument("cell", help="the cell to extract and simulate")
    parser.add_argument("folder", help="working folder")
    arguments = parser.parse_args(argv)
    try:
        return run(arguments.design, arguments.cell, arguments.folder)
    except (ValueError, ground.GroundError, kits.KitError, extracted.ExtractionError, model.ModelError) as error:
        print(f"cell_study: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
