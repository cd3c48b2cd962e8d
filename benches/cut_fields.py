import argparse
import shutil
import sys
from pathlib import Path

import klayout.db as db

from simstep import ground
from simstep import kit as kits
from simstep.layout import draw, primitive
from simstep.sizing import extracted

FINGERS = 3
WIDTH = 2.0                 # um, of the strip
LENGTHS = (20.0, 40.0)      # um; the difference between the two cancels the strip's ends
STRIPS = (("met4 alone", ("met4",), None), ("met1 to met4, cut all along", ("met1", "met2", "met3", "met4"), "along"),
          ("met1 to met4, cut at its ends", ("met1", "met2", "met3", "met4"), "ends"))


def strip(kit, metals, cuts, length):
    """An edit of the switch primitive: its source port moved from the met5 pad to the far end of a strip of the given
    metals that leaves the pad."""
    def edit(layout, top):
        label_layer = layout.layer(*kit.layer("met5_label"))
        pin_layer = layout.layer(*kit.layer("met5_pin"))
        text = next(shape for shape in top.shapes(label_layer).each() if shape.is_text() and shape.text_string == "s")
        point = text.dtext.trans.disp
        pad = next(shape for shape in top.shapes(pin_layer).each() if shape.dbox.contains(db.DPoint(point.x, point.y)))
        box = pad.dbox
        top.shapes(pin_layer).erase(pad)
        top.shapes(label_layer).erase(text)
        run = db.DBox(box.right - 1.0, box.center().y - WIDTH / 2, box.right + length, box.center().y + WIDTH / 2)
        for metal in metals:
            top.shapes(layout.layer(*kit.layer(metal))).insert(run)
        for below, above in zip(metals, metals[1:]):
            via = draw.via_between(kit, below, above)[0]
            spans = [run] if cuts == "along" else [db.DBox(run.left, run.bottom, run.left + WIDTH, run.top),
                                                    db.DBox(run.right - WIDTH, run.bottom, run.right, run.top)]
            for span in spans:
                draw.fill(top, kit, via, db.Region(span.to_itype(layout.dbu)))
        end = db.DBox(run.right - WIDTH, run.bottom, run.right, run.top)
        top.shapes(layout.layer(*kit.layer("met4_pin"))).insert(end)
        top.shapes(layout.layer(*kit.layer("met4_label"))).insert(db.DText("s", end.center().x, end.center().y))
    return edit


def measure(kit, folder, edit):
    """Ohm from the switch's joined source terminals to its port s, on Magic's netlist of the edited primitive."""
    shutil.rmtree(folder, ignore_errors=True)
    name = primitive.name_of("switch", FINGERS)
    views = Path(folder) / "views"
    views.mkdir(parents=True)
    (Path(folder) / "signoff").mkdir()
    gds = views / f"{name}.gds"
    primitive.write(kit, "switch", FINGERS, gds, extracted.pocket_table(folder, name),
                    "# Drawn by benches/cut_fields.py")
    if edit is not None:
        layout = db.Layout()
        layout.read(str(gds))
        edit(layout, layout.top_cell())
        layout.write(str(gds))
    (views / f"{name}.spice").write_text(primitive.schematic(kit, "switch", FINGERS))
    (Path(folder) / extracted.PROJECT).write_text(extracted.project(kit, name, primitive.PORTS["switch"]))
    return ground.inside(kit, extracted.run_extract(folder, name).read_text(), "switch", FINGERS)


def main(argv=None):
    parser = argparse.ArgumentParser(description="how Magic extracts a strip of stacked metal cut all along or at its "
                                                 "ends, against its squares")
    parser.add_argument("folder", help="working folder")
    arguments = parser.parse_args(argv)
    kit = kits.load("sky130")
    sheet = kit["resistance"]["sheet"]
    folder = Path(arguments.folder)
    try:
        print(f"{'strip':32s} {'Magic, 20 um more':>18s} {'squares':>9s} {'ratio':>6s}")
        for label, metals, cuts in STRIPS:
            found = [measure(kit, folder / f"{metals[0]}_{cuts}_{length:g}", strip(kit, metals, cuts, length))
                     for length in LENGTHS]
            hand = (LENGTHS[1] - LENGTHS[0]) / WIDTH / sum(1 / sheet[metal] for metal in metals)
            print(f"{label:32s} {found[1] - found[0]:18.4f} {hand:9.4f} {(found[1] - found[0]) / hand:6.2f}")
    except (ValueError, ground.GroundError, extracted.ExtractionError) as error:
        print(f"cut_fields: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
