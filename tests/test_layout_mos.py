import copy
import math

import klayout.db as db
import pytest

from simstep import kit as kits
from simstep.layout import draw, mos

KIT = kits.load("sky130")
LAYOUTS = []


def fresh():
    layout = draw.new_layout()
    LAYOUTS.append(layout)
    return layout


def region(cell, name):
    return draw.metal(cell, KIT, name)


def channels(cell):
    """Gate regions, one polygon per finger."""
    return [polygon.bbox().to_dtype(cell.layout().dbu) for polygon in (region(cell, "poly") & region(cell, "diff"))
            .each()]


def covered(cell, name, box):
    dbu = cell.layout().dbu
    return (db.Region(box.to_itype(dbu)) - region(cell, name)).is_empty()


# SWITCH

@pytest.mark.parametrize("w, nf", [(200.0, 20), (280.0, 28), (5.0, 1), (15.0, 3)])
def test_switch_has_nf_fingers_of_w_over_nf(w, nf):
    cell, _ = mos.switch(fresh(), KIT, w, nf)
    gates = channels(cell)
    assert len(gates) == nf
    for gate in gates:
        assert gate.height() == pytest.approx(w / nf, abs=1e-6)
        assert gate.width() == pytest.approx(KIT["switch"]["l"], abs=1e-6)
    assert sum(gate.height() for gate in gates) == pytest.approx(w, abs=1e-6)


@pytest.mark.parametrize("w, nf", [(200.0, 20), (280.0, 28)])
def test_every_channel_sits_in_deep_nwell_and_out_of_the_ring(w, nf):
    cell, _ = mos.switch(fresh(), KIT, w, nf)
    dbu = cell.layout().dbu
    gates = region(cell, "poly") & region(cell, "diff")
    assert (gates - region(cell, "dnwell")).is_empty()
    assert (gates & region(cell, "nwell")).is_empty()
    grow = round(KIT["isolation"]["dnwell_grow"] / dbu)
    hole = region(cell, "dnwell").sized(-grow)
    assert (gates - hole).is_empty()


def test_ring_runs_from_the_hole_past_the_deep_nwell_edge():
    cell, _ = mos.switch(fresh(), KIT, 200.0, 20)
    dbu = cell.layout().dbu
    nwell, dnwell = region(cell, "nwell"), region(cell, "dnwell")
    outside = round(KIT["isolation"]["ring_outside"] / dbu)
    inside = round(KIT["isolation"]["dnwell_grow"] / dbu)
    assert (dnwell.sized(outside) - dnwell.sized(-inside) - nwell).is_empty()
    assert nwell.count() == 1 and nwell.holes().count() == 1


def test_switch_ports_lie_on_their_metal():
    cell, ports = mos.switch(fresh(), KIT, 200.0, 20)
    assert set(ports) == {"d", "s", "g", "b", "w"}
    for name in ("d", "s"):
        assert covered(cell, "met1", ports[name]) and covered(cell, "met2", ports[name])
    for name in ("g", "b", "w"):
        assert covered(cell, "met1", ports[name])
    assert ports["d"].bottom > ports["s"].top
    outline = cell.dbbox()
    assert ports["g"].left == pytest.approx(outline.left) and ports["b"].left == pytest.approx(outline.left)


def test_switch_is_drawn_once_per_layout():
    layout = fresh()
    first, ports = mos.switch(layout, KIT, 200.0, 20)
    second, again = mos.switch(layout, KIT, 200.0, 20)
    assert first.cell_index() == second.cell_index()
    assert ports == again
    assert layout.cells() == 1


def test_pocket_grows_with_the_finger_count():
    small, _ = mos.switch(fresh(), KIT, 200.0, 20)
    large, _ = mos.switch(fresh(), KIT, 280.0, 28)
    assert large.dbbox().width() > small.dbbox().width()
    assert large.dbbox().height() == pytest.approx(small.dbbox().height())


@pytest.mark.parametrize("w, nf", [
    (0.0, 1), (-10.0, 2), (math.nan, 1), (math.inf, 1), ("200", 20), (None, 20),
    (200.0, 0), (200.0, -1), (200.0, 2.5), (200.0, True), (200.0, "20"),
    (0.835, 2),            # 0.4175 um fingers, just under the 0.42 um limit
    (10.001, 1),           # off the 5 nm grid
    (200.0, 30),           # 6.6667 um fingers, off the grid
])
def test_bad_width_or_finger_count_is_refused(w, nf):
    with pytest.raises(ValueError):
        mos.switch(fresh(), KIT, w, nf)


def test_switch_too_wide_for_its_tap_ring_is_refused():
    mos.switch(fresh(), KIT, 29.4 * 70, 70)            # 29.4 um fingers, 14.97 um from the ring
    with pytest.raises(ValueError, match="tap ring"):
        mos.switch(fresh(), KIT, 29.5 * 70, 70)        # 29.5 um fingers, 15.02 um from the ring


def test_finger_at_the_width_limit_is_drawn():
    cell, _ = mos.switch(fresh(), KIT, 0.84, 2)
    assert [gate.height() for gate in channels(cell)] == pytest.approx([0.42, 0.42])


@pytest.mark.parametrize("strap_top, across", [("met1", 1), ("met2", 1), ("met2", 2)])
def test_strap_and_contact_choices_keep_the_device(strap_top, across):
    kit = copy.deepcopy(KIT)
    kit.data["rules"]["tiler"].update(strap_top=strap_top, column_contacts=across)
    cell, ports = mos.switch(fresh(), kit, 200.0, 20)
    assert len(channels(cell)) == 20
    assert region(cell, "via1").count() > (400 if strap_top == "met2" else 0)
    assert covered(cell, "met2", ports["d"]) and covered(cell, "met2", ports["s"])


@pytest.mark.parametrize("strap_top, across", [("met3", 1), ("met1", 0), ("met1", 1.5)])
def test_bad_strap_or_contact_choice_is_refused(strap_top, across):
    kit = copy.deepcopy(KIT)
    kit.data["rules"]["tiler"].update(strap_top=strap_top, column_contacts=across)
    with pytest.raises(ValueError):
        mos.switch(fresh(), kit, 200.0, 20)


@pytest.mark.parametrize("strap_top, asked, width", [("met1", 0.23, 0.23), ("met1", 0.1, 0.23), ("met2", 0.23, 0.26),
                                                     ("met1", 0.247, 0.25), ("met1", 1.0, 0.29)])
def test_column_straps_take_the_asked_width_within_their_cuts_and_pitch(strap_top, asked, width):
    kit = copy.deepcopy(KIT)
    kit.data["rules"]["tiler"].update(strap_top=strap_top, column_strap=asked)
    cell, _ = mos.switch(fresh(), kit, 20.0, 2)
    dbu = cell.layout().dbu
    inner = region(cell, "diff").sized(0, -round(1.0 / dbu), 2)
    straps = [polygon.bbox().to_dtype(dbu) for polygon in (region(cell, "met1") & inner).each()]
    assert len(straps) == 3
    middle = sorted(straps, key=lambda strap: strap.center().x)[1]
    assert middle.width() == pytest.approx(width, abs=1e-6)
    assert all(strap.width() <= width + 1e-6 for strap in straps)


def test_kit_without_a_column_strap_width_fails():
    kit = copy.deepcopy(KIT)
    del kit.data["rules"]["tiler"]["column_strap"]
    with pytest.raises(KeyError):
        mos.switch(fresh(), kit, 200.0, 20)


def test_kit_without_mos_rules_fails():
    kit = copy.deepcopy(KIT)
    del kit.data["rules"]["mos"]
    with pytest.raises(KeyError):
        mos.switch(fresh(), kit, 200.0, 20)


# CORRECTION PAIR

def test_capacitor_pair_fingers_and_ports():
    cell, ports = mos.capacitor_pair(fresh(), KIT, 30.0, 1.0, 6)
    gates = channels(cell)
    assert len(gates) == 12
    assert all(gate.width() == pytest.approx(1.0) and gate.height() == pytest.approx(5.0) for gate in gates)
    assert set(ports) == {"x", "y", "g", "b", "w"}
    for box in ports.values():
        assert covered(cell, "met1", box)
    assert ports["x"].top < ports["g"].bottom < ports["g"].top < ports["y"].bottom
    assert ports["w"].top < ports["g"].bottom and ports["b"].bottom > ports["g"].top


def test_capacitor_pair_sits_in_one_isolated_pocket():
    cell, _ = mos.capacitor_pair(fresh(), KIT, 30.0, 1.0, 6)
    dbu = cell.layout().dbu
    gates = region(cell, "poly") & region(cell, "diff")
    dnwell = region(cell, "dnwell")
    assert dnwell.count() == 1
    assert (gates - dnwell.sized(-round(KIT["isolation"]["dnwell_grow"] / dbu))).is_empty()
    assert (gates & region(cell, "nwell")).is_empty()
    assert (region(cell, "nsdm") & region(cell, "psdm")).is_empty()


def test_capacitor_pair_plates_are_apart_and_reach_every_column():
    cell, ports = mos.capacitor_pair(fresh(), KIT, 30.0, 1.0, 6)
    dbu = cell.layout().dbu
    met1 = region(cell, "met1")
    plates = []
    for name in ("x", "y"):
        touching = [polygon for polygon in met1.each() if polygon.bbox().to_dtype(dbu).contains(ports[name].center())]
        assert len(touching) == 1
        plates.append(db.Region(touching[0]))
    assert (plates[0] & plates[1]).is_empty()
    columns = region(cell, "li") & region(cell, "diff")
    assert columns.count() == 14
    assert columns.interacting(plates[0]).count() == 7
    assert columns.interacting(plates[1]).count() == 7


@pytest.mark.parametrize("w, l, nf", [(30.0, 0.1, 6), (30.0, 1.0, 0), (30.0, 1.0003, 6), (2.0, 1.0, 6)])
def test_bad_capacitor_pair_is_refused(w, l, nf):
    with pytest.raises(ValueError):
        mos.capacitor_pair(fresh(), KIT, w, l, nf)


# DRAWING HELPERS

def test_cuts_are_centred_and_spaced():
    layout = fresh()
    cell = layout.create_cell("cuts")
    placed = draw.cuts(cell, KIT, "licon", db.DBox(0, 0, 0.17, 1.2), 0.17, 0.17)
    assert len(placed) == 4
    gaps = [upper.bottom - lower.top for lower, upper in zip(placed, placed[1:])]
    assert gaps == pytest.approx([0.17, 0.17, 0.17])
    assert placed[0].bottom - 0 == pytest.approx(1.2 - placed[-1].top, abs=0.005)


def test_no_cut_fits_in_a_small_area():
    cell = fresh().create_cell("cuts")
    with pytest.raises(ValueError):
        draw.cuts(cell, KIT, "licon", db.DBox(0, 0, 0.16, 1.0), 0.17, 0.17)


def test_via_stack_too_small_for_its_top_metal_is_refused():
    cell = fresh().create_cell("stack")
    draw.via_stack(cell, KIT, db.DBox(0, 0, 0.5, 0.5), "met1", "met3")
    with pytest.raises(ValueError):
        draw.via_stack(cell, KIT, db.DBox(0, 0, 0.4, 0.4), "met1", "met3")
    with pytest.raises(ValueError):
        draw.via_stack(cell, KIT, db.DBox(0, 0, 2, 2), "met3", "met1")


def test_fill_puts_via4_on_one_grid_inside_both_metals():
    cell = fresh().create_cell("fill")
    dbu = cell.layout().dbu
    area = db.Region(db.DBox(0.3, 0.3, 9.1, 5.2).to_itype(dbu)) + db.Region(db.DBox(4, 3, 12, 7).to_itype(dbu))
    count = draw.fill(cell, KIT, "via4", area)
    rule = KIT["rules"]["via"]["via4"]
    vias = region(cell, "via4")
    assert count == vias.count() > 0
    margin = round(max(rule["below_all"], rule["above_all"]) / dbu)
    assert (vias - area.sized(-margin)).is_empty()
    pitch = rule["size"] + rule["space"]
    for polygon in vias.each():
        box = polygon.bbox().to_dtype(dbu)
        assert box.left / pitch == pytest.approx(round(box.left / pitch))
        assert box.width() == pytest.approx(rule["size"])


def test_label_is_text_over_a_pin_on_metal_only():
    cell = fresh().create_cell("label")
    draw.label(cell, KIT, "met2", db.DBox(0, 0, 1, 1), "x")
    texts = list(cell.shapes(cell.layout().layer(*KIT.layer("met2_label"))).each())
    assert [text.text_string for text in texts] == ["x"]
    assert not region(cell, "met2_pin").is_empty()
    with pytest.raises(ValueError):
        draw.label(cell, KIT, "poly", db.DBox(0, 0, 1, 1), "x")
