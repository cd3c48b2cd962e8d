import argparse
import shutil
import sys
from pathlib import Path

from simstep import acbench, ground, netlist
from simstep import kit as kits
from simstep.layout import primitive
from simstep.sizing import extracted

CELL = "att5"


# EXTRACTION

def extract_cell(kit, build, name, folder):
    """Extracts one built cell alone from its GDS and schematic in a scratch sign-off project; returns the text."""
    build, folder = Path(build), Path(folder) / "cells" / name
    views = folder / "views"
    views.mkdir(parents=True, exist_ok=True)
    (folder / "signoff").mkdir(exist_ok=True)
    for source in (build / f"{name}.gds", build / "views" / f"{name}.spice"):
        if not source.is_file():
            raise acbench.BenchError(f"{source}: no such file")
        shutil.copyfile(source, views / source.name)
    (folder / extracted.PROJECT).write_text(extracted.project(kit, name, extracted.PORTS))
    return extracted.run_extract(folder, name).read_text()


def extract_primitive(kit, kind, size, folder):
    """Draws and extracts one foot primitive alone in a scratch sign-off project; returns the text."""
    name = primitive.name_of(kind, size)
    folder = Path(folder) / "primitives" / name
    views = folder / "views"
    views.mkdir(parents=True, exist_ok=True)
    (folder / "signoff").mkdir(exist_ok=True)
    primitive.write(kit, kind, size, views / f"{name}.gds", extracted.pocket_table(folder, name),
                    f"# Drawn by benches/ground.py for the inside resistance of {name}.")
    (views / f"{name}.spice").write_text(primitive.schematic(kit, kind, size))
    (folder / extracted.PROJECT).write_text(extracted.project(kit, name, primitive.PORTS[kind]))
    return extracted.run_extract(folder, name).read_text()


# MEASUREMENT

def model(kit, design, name, feet):
    """{foot name: (ohm, henry)} of the tiler's return model for one cell."""
    from simstep.layout import returns

    return ground.model_of(feet, returns.of_cell(kit, design, name), name)


def run(design_path, build, folder, block_path):
    kit = kits.load("sky130")
    design = netlist.load_design(kit, design_path)
    try:
        block_text = Path(block_path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise acbench.BenchError(f"{block_path}: cannot read the netlist: {error}") from None

    names = list(design["cell"])
    feet = {name: ground.design_feet(kit, design, name) for name in names}
    block = ground.returns(kit, block_text, CELL, {(name, foot.name): ground.in_block(name, foot)
                                                   for name in names for foot in feet[name]})

    rows, insides = [], {}
    for name in names:
        cell = ground.returns(kit, extract_cell(kit, build, name, folder), name,
                              {foot.name: foot for foot in feet[name]})
        figures = model(kit, design, name, feet[name])
        for foot in feet[name]:
            if (foot.kind, foot.size) not in insides:
                text = extract_primitive(kit, foot.kind, foot.size, folder)
                insides[foot.kind, foot.size] = ground.inside(kit, text, foot.kind, foot.size)
            rows.append(ground.Row(name, foot.name, cell[foot.name], insides[foot.kind, foot.size],
                                   block[name, foot.name], *figures[foot.name]))

    found = ground.figures(rows)
    for line in ground.table(rows):
        print(f"ground: {line}", file=sys.stderr)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="return resistance of each shunt arm's foot to vss, from Magic's "
                                                 "extracted netlists")
    parser.add_argument("design", help="the design file")
    parser.add_argument("build", help="the build folder, holding CELL.gds and views/CELL.spice for each cell")
    arguments = parser.parse_args(argv)

    def measure():
        folder, block_path = acbench.environment("SIGNOFF_DIR", "SIGNOFF_NETLIST")
        return run(arguments.design, arguments.build, folder, block_path)

    return acbench.printed("ground", measure, (ground.GroundError, netlist.DesignError, kits.KitError,
                                               extracted.ExtractionError))


if __name__ == "__main__":
    sys.exit(main())
