import math

import klayout.db as db
import pytest

from simstep import kit as kits
from simstep import netlist
from simstep.layout import cell as tiler
from simstep.layout import draw, returns

KIT = kits.load("sky130")
SHEET = KIT["resistance"]["sheet"]


def _strip(metal, length, width):
    layout = draw.new_layout()
    top = layout.create_cell("strip")
    draw.box(top, KIT, metal, 0, 0, length, width)
    return layout, top


def _ohm(top, feet, pin, pin_metal, pin_area=True):
    net, cuts = returns.ground_metal(top, KIT, pin, pin_metal)
    return returns.resistance(KIT, net, cuts, top.layout().dbu, feet, pin, pin_metal, pin_area)


# SAMPLED METAL AGAINST HAND FIGURES

def test_a_met4_strip_is_its_squares_times_the_sheet():
    # 16 um of met4 between a 2 um pin and a 2 um foot, 2 um wide: 8 squares at 0.047 ohm, 0.376 ohm; the sampling
    # runs from pixel centre to pixel centre, a quarter pixel inside each box
    layout, top = _strip("met4", 20, 2)
    found = _ohm(top, {"foot": db.DBox(18, 0, 20, 2)}, db.DBox(0, 0, 2, 2), "met4")["foot"]
    hand = 16 / 2 * SHEET["met4"]
    assert found == pytest.approx(hand, rel=0.03)


def test_a_longer_strip_doubles_its_length_part():
    short_layout, short = _strip("met4", 12, 2)
    long_layout, long = _strip("met4", 20, 2)
    pin = db.DBox(0, 0, 2, 2)
    first = _ohm(short, {"foot": db.DBox(10, 0, 12, 2)}, pin, "met4")["foot"]
    second = _ohm(long, {"foot": db.DBox(18, 0, 20, 2)}, pin, "met4")["foot"]
    assert second / first == pytest.approx(16 / 8, rel=0.05)


def test_a_via_stack_adds_its_cuts_in_series():
    # met4 strip as above, its pin taken on met1 under a met1-to-met4 stack: the cuts of each via in series
    layout, top = _strip("met4", 20, 2)
    stack = db.DBox(0, 0, 2, 2)
    draw.via_stack(top, KIT, stack, "met1", "met4")
    cut = {name: db.Region(top.begin_shapes_rec(draw.layer(top, KIT, name))).count() for name in ("via1", "via2",
                                                                                                 "via3")}
    vias = sum(KIT["resistance"]["via"][name] / count for name, count in cut.items())
    strip = _ohm(top, {"foot": db.DBox(18, 0, 20, 2)}, stack, "met4")["foot"]
    stacked = _ohm(top, {"foot": db.DBox(18, 0, 20, 2)}, stack, "met1")["foot"]
    assert stacked - strip == pytest.approx(vias, rel=0.25)


def test_a_point_pin_adds_its_spreading():
    # Magic's port is a point, so the cell's pin is the square at its label's corner: more than the whole label
    layout, top = _strip("met4", 20, 2)
    foot, pin = {"foot": db.DBox(18, 0, 20, 2)}, db.DBox(0, 0, 2, 2)
    area = _ohm(top, foot, pin, "met4")["foot"]
    point = _ohm(top, foot, pin, "met4", pin_area=False)["foot"]
    assert area < point < area + 4 * SHEET["met4"]


def test_two_feet_of_unequal_length_in_both_orders():
    layout, top = _strip("met4", 20, 2)
    pin = db.DBox(0, 0, 2, 2)
    near, far = db.DBox(6, 0, 8, 2), db.DBox(18, 0, 20, 2)
    one = _ohm(top, {"near": near, "far": far}, pin, "met4")
    other = _ohm(top, {"far": far, "near": near}, pin, "met4")
    assert one == other
    assert one["far"] > 2.5 * one["near"]


def test_a_pin_off_the_metal_fails():
    layout, top = _strip("met4", 20, 2)
    with pytest.raises(returns.ReturnError, match="no met4 under the vss pin"):
        _ohm(top, {"foot": db.DBox(18, 0, 20, 2)}, db.DBox(30, 0, 32, 2), "met4")


def test_a_foot_on_another_net_fails():
    layout, top = _strip("met4", 20, 2)
    draw.box(top, KIT, "met4", 30, 0, 40, 2)
    with pytest.raises(returns.ReturnError, match="does not reach the pin"):
        _ohm(top, {"foot": db.DBox(38, 0, 40, 2)}, db.DBox(0, 0, 2, 2), "met4")


# ONE CELL BY HAND

def test_the_top_arm_of_step0p5db_by_hand():
    # The committed step0p5db: Ssh1 and Ssh2 are the same 30 um switch, at the same x, under the top and over the
    # bottom tap bar, so their returns differ by the spine between the bars' centres: met1, met2 and met3 6 um wide
    # and met4 4 um wide, but for the gap where rfin crosses, where met4 is left out.
    design = netlist.load_design(KIT)
    layout = draw.new_layout()
    drawn = tiler.draw_cell_with_ground(layout, KIT, design, "step0p5db")
    found = returns.of_drawn(KIT, drawn, returns.sizes_of(KIT, design["cell"]["step0p5db"]))

    rules = KIT["rules"]["tiler"]
    spine, met4 = rules["spine"], rules["spine"] - rules["spine_met4"]
    per_um = spine / SHEET["met1"] + spine / SHEET["met2"] + spine / SHEET["met3"]
    fall = drawn.cell.dbbox().height() - rules["tap_bar"]
    gap = drawn.ports["rfin"].height() + 2 * KIT["rules"]["metal"]["met4"]["wide_space"]
    hand = (fall - gap) / (per_um + met4 / SHEET["met4"]) + gap / per_um
    assert 0.4 < hand < 0.5
    assert found["Ssh1"].path_ohm - found["Ssh2"].path_ohm == pytest.approx(hand, rel=0.05)
    assert found["Ssh1"].access_ohm == found["Ssh2"].access_ohm
    assert found["Ssh1"].ohm == pytest.approx(found["Ssh1"].path_ohm - found["Ssh1"].access_ohm)


def test_the_returns_follow_the_floorplan():
    design = netlist.load_design(KIT)
    found = returns.of_cell(KIT, design, "step0p5db")
    assert set(found) == {"Ssh1", "Ssh2"}
    assert found["Ssh1"].ohm > 2 * found["Ssh2"].ohm
    assert found["Ssh1"].henry > 10 * found["Ssh2"].henry


# INDUCTANCE

def test_a_bar_by_rosas_formula_by_hand():
    # 100 um long, 6 um wide, 3.49 um thick: 2e-7 H/m * 100e-6 m * (ln(200 / 9.49) + 0.5 + 0.2235 * 9.49 / 100)
    hand = 2e-7 * 100e-6 * (math.log(200 / 9.49) + 0.5 + 0.2235 * 9.49 / 100)
    assert returns.bar_inductance(100, 6, 3.49) == pytest.approx(hand, rel=1e-9)
    assert returns.bar_inductance(100, 6, 3.49) == pytest.approx(71.4e-12, rel=0.01)


def test_a_longer_bar_has_more_than_its_share_of_inductance():
    assert returns.bar_inductance(200, 6, 3.49) > 2 * returns.bar_inductance(100, 6, 3.49)
    assert returns.bar_inductance(0, 6, 3.49) == 0.0
