import argparse
import sys
from pathlib import Path

from simstep import acbench, kit, wells
from simstep.layout import pockets

CELL = "att5"
GROUND = "vss"


def run(table, gds, folder, netlist_path, header_path, vdd):
    sky130 = kit.load("sky130")
    drawn = pockets.read(table)
    pockets.check(drawn, gds, CELL, sky130)
    try:
        text = Path(netlist_path).read_text()
    except OSError as error:
        raise acbench.BenchError(f"{netlist_path}: {error.strerror}") from None
    rewritten, removed, pairs, netlist = wells.rewrite(text, CELL, wells.from_pockets(drawn), GROUND,
                                                       wells.kit_models(sky130))

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "att5_junctions.spice").write_text(rewritten)
    for item in removed:
        print(f"junction: {item.body}: {item.diodes} diodes for Magic's {item.magic_pwell * 1e15:.3f} fF to the body "
              f"and {item.magic_outer * 1e15:.3f} fF to ground; {item.junction_pwell * 1e15:.3f} and "
              f"{item.junction_outer * 1e15:.3f} fF of these were the drawn junctions", file=sys.stderr)
    deck = acbench.deck(f"att5 at the kit's pocket junctions, {len(removed)} pockets",
                        [f".include {header_path}"], folder / "att5_junctions.spice",
                        wells.nodesets(pairs, netlist, vdd, ["xdut"]))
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
