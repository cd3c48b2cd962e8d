import copy

import klayout.db as db
import pytest

from simstep import kit as kits
from simstep.layout import resistor

KIT = kits.load("sky130")
GRID = KIT["rules"]["resistor"]["grid"]


LAYOUTS = []


def fresh():
    layout = db.Layout()
    layout.dbu = 0.001
    LAYOUTS.append(layout)
    return layout


def region(cell, name):
    layout = cell.layout()
    shapes = db.Region(cell.begin_shapes_rec(layout.layer(*KIT.layer(name))))
    shapes.merge()
    return shapes


def bodies(cell):
    dbu = cell.layout().dbu
    return [polygon.bbox().to_dtype(dbu) for polygon in region(cell, "poly_res").each()]


def on_met1(cell, box):
    dbu = cell.layout().dbu
    return (db.Region(box.to_itype(dbu)) - region(cell, "met1")).is_empty()


# BODY LENGTH

@pytest.mark.parametrize("l", [0.5, 4.2, 12.35])
def test_segment_body_under_the_marker_is_l(l):
    cell, ports = resistor.rf_segment(fresh(), KIT, l)
    [body] = bodies(cell)
    assert body.height() == pytest.approx(l, abs=1e-6)
    assert body.width() == pytest.approx(KIT["rf_segment"]["w"], abs=1e-6)


def test_bias_body_under_the_marker_is_l():
    cell, ports = resistor.bias_resistor(fresh(), KIT, 3.4)
    [body] = bodies(cell)
    assert body.height() == pytest.approx(3.4, abs=1e-6)
    assert body.width() == pytest.approx(KIT["bias_resistor"]["w"], abs=1e-6)


def test_bias_uses_urpm_and_segment_uses_rpm():
    bias, _ = resistor.bias_resistor(fresh(), KIT, 3.4)
    segment, _ = resistor.rf_segment(fresh(), KIT, 3.4)
    assert not region(bias, "urpm").is_empty() and region(bias, "rpm").is_empty()
    assert not region(segment, "rpm").is_empty() and region(segment, "urpm").is_empty()


def test_implant_encloses_the_poly():
    cell, _ = resistor.bias_resistor(fresh(), KIT, 3.4)
    rules = KIT["rules"]["resistor"]
    dbu = cell.layout().dbu
    poly = region(cell, "poly").bbox()
    urpm = region(cell, "urpm").bbox()
    grow = round(rules["rpm_enclosure"] / dbu)
    assert urpm.width() * dbu >= rules["rpm_min_width"] - 1e-6
    assert poly.enlarged(grow, grow).inside(urpm)


def test_head_slots_have_the_kit_size():
    cell, _ = resistor.rf_segment(fresh(), KIT, 4.2)
    dbu = cell.layout().dbu
    slots = sorted((round(p.bbox().to_dtype(dbu).width(), 3), round(p.bbox().to_dtype(dbu).height(), 3))
                   for p in region(cell, "licon").each())
    assert slots and set(slots) == {tuple(KIT["rules"]["resistor"]["slot"][::-1])}


# ARRAYS

@pytest.mark.parametrize("series, parallel", [(1, 6), (3, 1), (3, 2), (2, 3)])
def test_array_holds_series_times_parallel_bodies_of_one_length(series, parallel):
    cell, ports = resistor.rf_array(fresh(), KIT, 4.2, series, parallel)
    found = bodies(cell)
    assert len(found) == series * parallel
    assert all(body.height() == pytest.approx(4.2, abs=1e-6) for body in found)


def test_array_has_only_end_ports_on_met1():
    cell, ports = resistor.rf_array(fresh(), KIT, 4.2, 3, 2)
    assert set(ports) == {"a", "b"}
    assert ports["a"].top < ports["b"].bottom
    assert all(on_met1(cell, box) for box in ports.values())


def test_array_straps_span_every_string():
    cell, ports = resistor.rf_array(fresh(), KIT, 4.2, 1, 6)
    dbu = cell.layout().dbu
    poly = region(cell, "poly").bbox().to_dtype(dbu)
    for box in ports.values():
        assert box.left == pytest.approx(poly.left) and box.right == pytest.approx(poly.right)


def test_strings_are_not_joined_between_their_ends():
    cell, _ = resistor.rf_array(fresh(), KIT, 4.2, 2, 3)
    assert region(cell, "met1").count() == 2 + 3


def test_same_shape_reuses_its_cell():
    layout = fresh()
    first, _ = resistor.rf_array(layout, KIT, 4.2, 1, 6)
    second, _ = resistor.rf_array(layout, KIT, 4.2, 1, 6)
    assert first.cell_index() == second.cell_index()


# PORTS

@pytest.mark.parametrize("make", [
    lambda layout: resistor.rf_segment(layout, KIT, 4.2),
    lambda layout: resistor.bias_resistor(layout, KIT, 3.4),
    lambda layout: resistor.substrate_tap(layout, KIT, 2.0),
])
def test_ports_lie_on_met1(make):
    cell, ports = make(fresh())
    assert ports
    assert all(on_met1(cell, box) for box in ports.values())


# REFUSED INPUTS

@pytest.mark.parametrize("l", [0, -4.2, float("nan"), "long", None])
def test_bad_length_is_refused(l):
    for make in (resistor.rf_segment, resistor.bias_resistor):
        with pytest.raises(ValueError):
            make(fresh(), KIT, l)
    with pytest.raises(ValueError):
        resistor.rf_array(fresh(), KIT, l, 1, 6)


def test_length_just_under_the_kit_minimum_is_refused():
    minimum = KIT["rf_segment"]["min_l"]
    resistor.rf_segment(fresh(), KIT, minimum)
    with pytest.raises(ValueError, match="below"):
        resistor.rf_segment(fresh(), KIT, minimum - GRID)


def test_length_off_grid_is_refused():
    with pytest.raises(ValueError, match="grid"):
        resistor.rf_segment(fresh(), KIT, 4.2 + GRID / 2)


@pytest.mark.parametrize("series, parallel", [(0, 6), (6, 0), (-1, 2), (2, -1), (1.0, 6), (True, 6), (1, "6")])
def test_bad_count_is_refused(series, parallel):
    with pytest.raises(ValueError):
        resistor.rf_array(fresh(), KIT, 4.2, series, parallel)


def test_tap_too_short_for_a_contact_is_refused():
    contact = KIT["rules"]["contact"]
    shortest = contact["licon"] + 2 * contact["tap_licon_enclosure"]
    resistor.substrate_tap(fresh(), KIT, shortest)
    with pytest.raises(ValueError):
        resistor.substrate_tap(fresh(), KIT, shortest - GRID)


def test_kit_without_resistor_rules_fails():
    data = copy.deepcopy(KIT.data)
    del data["rules"]["resistor"]
    bare = kits.Kit("sky130", data, KIT.path)
    with pytest.raises(KeyError):
        resistor.rf_segment(fresh(), bare, 4.2)
