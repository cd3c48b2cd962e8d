import argparse
import sys
from pathlib import Path

from simstep import acbench, kit, wells
from simstep.layout import pockets

CELL = "att5"
GROUND = "vss"


def nodesets(pairs, netlist, vdd):
    """Deep n-wells at the supply and p-wells at ground: without the hint ngspice may settle the diodes forward."""
    values = {}
    for body, well in pairs.values():
        values[body], values[well] = 0, vdd
    return [f".nodeset v(xdut.{node})={values[netlist.net(node)]}" for node in sorted(netlist.parent)
            if netlist.net(node) in values]


def run(table, gds, folder, netlist_path, header_path, vdd):
    sky130 = kit.load("sky130")
    drawn = pockets.read(table)
    pockets.check(drawn, gds, CELL, sky130)
    junctions = [wells.Junction(pocket.body, pocket.pwell_area, pocket.pwell_perimeter, pocket.outer_area,
                                pocket.outer_perimeter) for pocket in drawn]
    try:
        text = Path(netlist_path).read_text()
    except OSError as error:
        raise acbench.BenchError(f"{netlist_path}: {error.strerror}") from None
    mos = {sky130["devices"]["switch"], sky130["devices"]["gate_capacitor"]}
    rewritten, removed, pairs, netlist = wells.rewrite(text, CELL, junctions, GROUND, mos)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "att5_junctions.spice").write_text(rewritten)
    for item in removed:
        print(f"junction: {item.body}: {item.diodes} diodes for Magic's {item.magic_pwell * 1e15:.3f} fF to the body "
              f"and {item.magic_outer * 1e15:.3f} fF to ground; {item.junction_pwell * 1e15:.3f} and "
              f"{item.junction_outer * 1e15:.3f} fF of these were the drawn junctions", file=sys.stderr)
    deck = acbench.deck(f"att5 at the kit's pocket junctions, {len(removed)} pockets",
                        [f".include {header_path}"], folder / "att5_junctions.spice",
                        nodesets(pairs, netlist, vdd))
    return acbench.measure(deck, folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the ac bench on the extracted att5 with the kit's pocket diodes")
    parser.add_argument("table", help="the pocket table that simstep build writes beside the GDS")
    parser.add_argument("gds", help="the GDS that was extracted")
    arguments = parser.parse_args(argv)

    def measure():
        folder, netlist_path, header_path, vdd = acbench.environment("SIGNOFF_DIR", "SIGNOFF_NETLIST",
                                                                     "SIGNOFF_HEADER", "SIGNOFF_VDD")
        return run(arguments.table, arguments.gds, folder, netlist_path, header_path, float(vdd))

    return acbench.printed("junction", measure, (wells.WellError, pockets.PocketError, kit.KitError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
