import argparse
import sys
from pathlib import Path

from simstep import kit as kits
from simstep import netlist
from simstep.kit import ROOT

CELLS = {"sky130": [("step8db", True), ("step8db", False)]}


def build(arguments):
    kit = kits.load(arguments.kit)
    design = netlist.load_design(kit)
    from simstep.layout import cell as tiler

    views = ROOT / "build" / kit.name / "views"
    views.mkdir(parents=True, exist_ok=True)
    for name, correction in CELLS[kit.name]:
        drawn = name if correction else f"{name}_nocorr"
        (views / f"{drawn}.spice").write_text(netlist.cell_netlist(kit, design, name, correction))
        tiler.write_gds(kit, design, name, ROOT / "build" / kit.name / f"{drawn}.gds", correction)
        print(f"built {drawn}")


def characterise(arguments):
    kits.load(arguments.kit)
    from simstep import characterise as study

    if study.main(["--kit", arguments.kit]):
        raise ValueError("the characterisation failed")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="simstep")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, action, text in (("build", build, "write the schematics and layouts of a kit's cells under build/KIT"),
                               ("characterise", characterise, "characterise a kit's switch and resistors with ngspice")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--kit", required=True)
        command.set_defaults(action=action)
    arguments = parser.parse_args(argv)
    try:
        arguments.action(arguments)
    except (kits.KitError, netlist.DesignError, ValueError) as error:
        print(f"simstep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
