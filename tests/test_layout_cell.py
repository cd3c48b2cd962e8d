import copy

import klayout.db as db
import pytest

from simstep import kit as kits
from simstep import netlist
from simstep.layout import cell as tiler
from simstep.layout import draw

KIT = kits.load("sky130")
DESIGN = netlist.load_design(KIT)
METALS = ("met1", "met2", "met3", "met4", "met5")
LAYOUTS = []


def drawn(correction=True, design=DESIGN, kit=KIT, name="step8db"):
    layout = draw.new_layout()
    LAYOUTS.append(layout)
    top, ports = tiler.draw_cell(layout, kit, design, name, correction)
    return top, ports


def region(cell, name):
    return draw.metal(cell, KIT, name)


def labels(top):
    """Port texts in the top cell alone: name -> [(metal, point)]."""
    found = {}
    for metal in METALS:
        for shape in top.shapes(top.layout().layer(*KIT.layer(f"{metal}_label"))).each():
            found.setdefault(shape.text_string, []).append((metal, shape.text_dpos))
    return found


@pytest.fixture(scope="module")
def full():
    return drawn(True)


@pytest.fixture(scope="module")
def bare():
    return drawn(False)


# PORTS

@pytest.mark.parametrize("which", ["full", "bare"])
def test_every_port_is_labelled_once_on_metal_in_the_top_cell(which, request):
    top, ports = request.getfixturevalue(which)
    found = labels(top)
    assert set(found) == set(tiler.PORTS)
    dbu = top.layout().dbu
    for name, places in found.items():
        assert len(places) == 1, name
        metal, point = places[0]
        spot = db.Region(db.DBox(point.x - 0.01, point.y - 0.01, point.x + 0.01, point.y + 0.01).to_itype(dbu))
        assert (spot - region(top, metal)).is_empty(), name
        pins = db.Region(top.begin_shapes_rec(top.layout().layer(*KIT.layer(f"{metal}_pin"))))
        assert (spot - pins).is_empty(), name
        assert ports[name].contains(point)


def test_rf_ports_sit_on_opposite_edges(full):
    top, ports = full
    box = top.dbbox()
    assert ports["rfin"].left == pytest.approx(box.left)
    assert ports["rfout"].right == pytest.approx(box.right)


# DEVICES

def _channels(top):
    return region(top, "poly") & region(top, "diff")


def _size(polygon, dbu):
    """Gate length and finger width of a channel, whichever way it is turned."""
    box = polygon.bbox().to_dtype(dbu)
    return min(box.width(), box.height()), max(box.width(), box.height())


def test_fingers_match_the_netlist(full, bare):
    for (top, _), correction in ((full, True), (bare, False)):
        found = tiler.devices(KIT, DESIGN, "step8db", correction)
        gates = [_size(polygon, top.layout().dbu) for polygon in _channels(top).each()]
        for l in {device["params"]["l"] for device in found.values() if device["model"] == KIT["devices"]["switch"]}:
            named = [device["params"] for device in found.values()
                     if device["model"] == KIT["devices"]["switch"] and device["params"]["l"] == l]
            drawn_here = [width for length, width in gates if length == pytest.approx(l)]
            assert len(drawn_here) == sum(int(params["nf"]) for params in named)
            assert sum(drawn_here) == pytest.approx(sum(params["w"] for params in named), abs=1e-6)
        assert len(gates) == sum(int(device["params"].get("nf", 0)) for device in found.values())


def _fingers(correction, prefixes):
    found = tiler.devices(KIT, DESIGN, "step8db", correction)
    return sum(int(device["params"]["nf"]) for name, device in found.items() if name.startswith(prefixes))


def test_every_channel_is_in_deep_nwell_and_out_of_the_rings(full, bare):
    for (top, _), pockets, correction in ((full, 6, True), (bare, 4, False)):
        dbu = top.layout().dbu
        gates = _channels(top)
        dnwell, nwell = region(top, "dnwell"), region(top, "nwell")
        switch = [polygon for polygon in gates.each() if abs(_size(polygon, dbu)[0] - KIT["switch"]["l"]) < 1e-6]
        capacitor = [polygon for polygon in gates.each()
                     if abs(_size(polygon, dbu)[0] - KIT["gate_capacitor"]["l"]) < 1e-6]
        assert len(switch) == _fingers(correction, ("Sb", "Sa", "Ssh"))
        assert len(capacitor) == _fingers(correction, ("Cx", "Cy"))
        assert (gates - dnwell).is_empty()
        assert (gates & nwell).is_empty()
        assert dnwell.count() == pockets


def test_each_correction_pair_shares_one_pocket(full):
    top, _ = full
    dbu = top.layout().dbu
    capacitor = db.Region([polygon for polygon in _channels(top).each()
                           if abs(_size(polygon, dbu)[0] - KIT["gate_capacitor"]["l"]) < 1e-6])
    pockets = region(top, "dnwell").interacting(capacitor)
    assert pockets.count() == 2
    for pocket in pockets.each():
        assert capacitor.inside(db.Region(pocket)).count() == _fingers(True, ("Cx1", "Cy1"))


def test_isolated_wells_keep_their_spacing(full):
    top, _ = full
    dnwell = region(top, "dnwell")
    space = round(KIT["isolation"]["dnwell_space"] / top.layout().dbu)
    assert dnwell.space_check(space).count() == 0


def test_resistor_bodies_match_the_netlist(full, bare):
    for (top, _), correction in ((full, True), (bare, False)):
        found = tiler.devices(KIT, DESIGN, "step8db", correction)
        rf = sum(1 for device in found.values() if device["model"] == "sky130_fd_pr__res_high_po_5p73")
        bias = sum(1 for device in found.values() if device["model"] == "sky130_fd_pr__res_xhigh_po_0p35")
        bodies = region(top, "poly_res")
        assert bodies.count() == rf + bias
        assert (bodies & region(top, "rpm")).count() == rf
        assert (bodies & region(top, "urpm")).count() == bias


def test_the_bare_cell_has_no_correction_pair(full, bare):
    assert bare[0].name == "step8db_nocorr" and full[0].name == "step8db"
    assert bare[0].dbbox().width() < full[0].dbbox().width()


def test_cell_takes_less_than_a_fifth_of_the_block_area(full):
    box = full[0].dbbox()
    assert box.width() * box.height() < 50000 / 5


def test_rf_nets_run_on_met4_and_met5_with_via4(full):
    top, ports = full
    for name in ("rfin", "rfout"):
        spot = db.Region(ports[name].to_itype(top.layout().dbu))
        assert (spot - region(top, "met4")).is_empty()
    assert region(top, "via4").count() > 100
    rule = KIT["rules"]["via"]["via4"]
    assert region(top, "via4").space_check(round(rule["space"] / top.layout().dbu)).count() == 0


# INPUTS

def test_unknown_cell_is_refused():
    with pytest.raises(ValueError, match="no cell"):
        drawn(True, name="step3db")


def test_other_cell_forms_are_refused():
    design = copy.deepcopy(DESIGN)
    design["cell"]["step8db"]["form"] = "bridged_t"
    with pytest.raises(ValueError, match="only the switched pi"):
        drawn(True, design)


def test_switch_width_off_the_finger_grid_is_refused():
    design = copy.deepcopy(DESIGN)
    design["cell"]["step8db"]["w_bypass"] = 203.0
    with pytest.raises(ValueError):
        drawn(True, design)


def test_design_without_its_arrays_fails():
    design = copy.deepcopy(DESIGN)
    del design["cell"]["step8db"]["series"]
    with pytest.raises(netlist.DesignError, match="series"):
        drawn(True, design)


def test_correction_pocket_too_tall_for_its_corner_is_refused():
    kit = copy.deepcopy(KIT)
    kit.data["gate_capacitor"]["finger_w"] = 27.5
    layout = draw.new_layout()
    LAYOUTS.append(layout)
    with pytest.raises(ValueError, match="does not fit"):
        tiler.draw_cell(layout, kit, DESIGN, "step8db", True)


def short_segment_kit():
    """The kit with its heads rule relaxed, so that segments too short for the rail links reach the tiler."""
    kit = copy.deepcopy(KIT)
    kit.data["rf_segment"]["max_head_share"] = 0.95
    return kit


@pytest.mark.parametrize("segment_l", [1.0, 0.5])
def test_shunt_straps_too_close_for_the_rail_links_are_refused(segment_l):
    design = copy.deepcopy(DESIGN)
    design["cell"]["step8db"]["segment_l"] = segment_l
    with pytest.raises(ValueError, match="no room between the straps"):
        drawn(True, design, short_segment_kit())


def test_shunt_straps_just_far_enough_for_the_rail_links_are_drawn():
    design = copy.deepcopy(DESIGN)
    tiler_rules = KIT["rules"]["tiler"]
    clear = tiler_rules["strap_space"] + tiler_rules["landing"] / 2
    pitch = tiler_rules["landing"] + KIT["rules"]["metal"]["met3"]["space"]
    design["cell"]["step8db"]["segment_l"] = round(2 * clear + pitch, 6)
    top, _ = drawn(True, design, short_segment_kit())
    assert top.name == "step8db"


def test_write_gds_names_the_bare_cell(tmp_path):
    path = tiler.write_gds(KIT, DESIGN, "step8db", tmp_path / "sub" / "cell.gds", correction=False)
    layout = db.Layout()
    layout.read(str(path))
    assert [cell.name for cell in layout.top_cells()] == ["step8db_nocorr"]
