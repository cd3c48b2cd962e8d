import copy

import klayout.db as db
import pytest

from simstep import kit as kits
from simstep import netlist
from simstep.layout import cell as tiler
from simstep.layout import draw

KIT = kits.load("sky130")
METALS = ("met1", "met2", "met3", "met4", "met5")
LAYOUTS = []

# One cell of each form, sized like the first sized design; the tests draw these and not designs/att5_sky130.toml,
# which the sizing tool rewrites.
BIAS = {"r_gate_l": 6.395, "r_body_l": 2.74, "r_well_l": 2.74, "r_cap_l": 2.74}
PI = {"form": "pi", "step_db": 8.0, "segment_l": 5.6, "series": {"series": 1, "parallel": 7},
      "shunt": {"series": 1, "parallel": 4}, "w_bypass": 200.0, "w_pad": 200.0, "w_shunt": 280.0, "correction": True,
      "correction_w": 55.0}
PAD_ARM = {"form": "pi", "step_db": 1.0, "segment_l": 9.09, "series": {"series": 0, "parallel": 0},
           "shunt": {"series": 1, "parallel": 1}, "w_bypass": 400.0, "w_pad": 140.0, "w_shunt": 50.0,
           "correction": False, "correction_w": 0.0}
BRIDGED_T = {"form": "bridged_t", "step_db": 4.0, "segment_l": 4.745, "bridge": {"series": 1, "parallel": 11},
             "arm": {"series": 1, "parallel": 6}, "shunt": {"series": 1, "parallel": 4}, "w_bypass": 380.0,
             "w_pad": 380.0, "w_shunt": 300.0, "correction": True, "correction_w": 45.0}
TEE = {"form": "t", "step_db": 4.0, "segment_l": 4.745, "series": {"series": 1, "parallel": 6},
       "shunt": {"series": 1, "parallel": 4}, "w_bypass": 380.0, "w_pad": 380.0, "w_shunt": 300.0, "correction": True,
       "correction_w": 45.0}
PATH = {"form": "switched_path", "step_db": 8.0, "segment_l": 7.41, "series": {"series": 1, "parallel": 13},
        "shunt": {"series": 1, "parallel": 5}, "w_bypass": 150.0, "w_pad": 150.0}
DESIGN = {"kit": "sky130", "z0": 50.0, "bias": BIAS, "cell": {
    "pi": PI, "pad_arm": PAD_ARM, "pad_arm_pairs": dict(PAD_ARM, shunt={"series": 1, "parallel": 2}, correction=True,
                                                        correction_w=20.0),
    "bridged_t": BRIDGED_T, "t": TEE, "switched_path": PATH,
}}
NAMES = list(DESIGN["cell"])
PAIRED = [name for name in NAMES if DESIGN["cell"][name].get("correction")]
DRAWN = [(name, correction) for name in NAMES for correction in (True, False)]


def drawn(correction=True, design=DESIGN, kit=KIT, name="pi"):
    layout = draw.new_layout()
    LAYOUTS.append(layout)
    return tiler.draw_cell(layout, kit, design, name, correction)


CACHE = {}


def cached(name, correction):
    if (name, correction) not in CACHE:
        CACHE[name, correction] = drawn(correction, name=name)
    return CACHE[name, correction]


def region(cell, name):
    return draw.metal(cell, KIT, name)


def labels(top):
    """Port texts in the top cell alone: name -> [(metal, point)]."""
    found = {}
    for metal in METALS:
        for shape in top.shapes(top.layout().layer(*KIT.layer(f"{metal}_label"))).each():
            found.setdefault(shape.text_string, []).append((metal, shape.text_dpos))
    return found


def pair_sides(name, correction):
    cell = DESIGN["cell"][name]
    return len(netlist.form_of(cell).corrections) if correction and cell.get("correction") else 0


# PORTS

@pytest.mark.parametrize("name, correction", DRAWN)
def test_every_port_is_labelled_once_on_metal_in_the_top_cell(name, correction):
    top, ports = cached(name, correction)
    found = labels(top)
    assert set(found) == set(tiler.PORTS)
    dbu = top.layout().dbu
    for port, places in found.items():
        assert len(places) == 1, port
        metal, point = places[0]
        spot = db.Region(db.DBox(point.x - 0.01, point.y - 0.01, point.x + 0.01, point.y + 0.01).to_itype(dbu))
        assert (spot - region(top, metal)).is_empty(), port
        pins = db.Region(top.begin_shapes_rec(top.layout().layer(*KIT.layer(f"{metal}_pin"))))
        assert (spot - pins).is_empty(), port
        assert ports[port].contains(point)


@pytest.mark.parametrize("name", NAMES)
def test_rf_ports_sit_on_opposite_edges_at_one_height(name):
    top, ports = cached(name, True)
    box = top.dbbox()
    assert ports["rfin"].left == pytest.approx(box.left)
    assert ports["rfout"].right == pytest.approx(box.right)
    assert ports["rfin"].center().y == pytest.approx(ports["rfout"].center().y)


# DEVICES

def _channels(top):
    return region(top, "poly") & region(top, "diff")


def _size(polygon, dbu):
    """Gate length and finger width of a channel, whichever way it is turned."""
    box = polygon.bbox().to_dtype(dbu)
    return min(box.width(), box.height()), max(box.width(), box.height())


def _mos(name, correction):
    return [device["params"] for device in tiler.devices(KIT, DESIGN, name, correction).values()
            if device["model"] == KIT["devices"]["switch"]]


@pytest.mark.parametrize("name, correction", DRAWN)
def test_fingers_match_the_netlist(name, correction):
    top, _ = cached(name, correction)
    gates = [_size(polygon, top.layout().dbu) for polygon in _channels(top).each()]
    named = _mos(name, correction)
    for l in {params["l"] for params in named}:
        here = [params for params in named if params["l"] == l]
        widths = [width for length, width in gates if length == pytest.approx(l)]
        assert len(widths) == sum(int(params["nf"]) for params in here)
        assert sum(widths) == pytest.approx(sum(params["w"] for params in here), abs=1e-6)
    assert len(gates) == sum(int(params["nf"]) for params in named)


@pytest.mark.parametrize("name, correction", DRAWN)
def test_every_channel_is_in_deep_nwell_and_out_of_the_rings(name, correction):
    top, _ = cached(name, correction)
    gates = _channels(top)
    dnwell, nwell = region(top, "dnwell"), region(top, "nwell")
    assert gates.count() == sum(int(params["nf"]) for params in _mos(name, correction))
    assert (gates - dnwell).is_empty()
    assert (gates & nwell).is_empty()
    switches = len(netlist.form_of(DESIGN["cell"][name]).switches)
    assert dnwell.count() == switches + pair_sides(name, correction)


@pytest.mark.parametrize("name", PAIRED)
def test_each_correction_pair_shares_one_pocket(name):
    top, _ = cached(name, True)
    dbu = top.layout().dbu
    capacitor = db.Region([polygon for polygon in _channels(top).each()
                           if abs(_size(polygon, dbu)[0] - KIT["gate_capacitor"]["l"]) < 1e-6])
    pockets = region(top, "dnwell").interacting(capacitor)
    assert pockets.count() == pair_sides(name, True)
    fingers = DESIGN["cell"][name]["correction_w"] / KIT["gate_capacitor"]["finger_w"]
    for pocket in pockets.each():
        assert capacitor.inside(db.Region(pocket)).count() == 2 * fingers


@pytest.mark.parametrize("name, correction", DRAWN)
def test_isolated_wells_keep_their_spacing(name, correction):
    top, _ = cached(name, correction)
    space = round(KIT["isolation"]["dnwell_space"] / top.layout().dbu)
    assert region(top, "dnwell").space_check(space).count() == 0


@pytest.mark.parametrize("name, correction", DRAWN)
def test_resistor_bodies_match_the_netlist(name, correction):
    top, _ = cached(name, correction)
    found = tiler.devices(KIT, DESIGN, name, correction)
    rf = [device for device in found.values() if device["model"] == KIT["devices"]["rf_resistor"]]
    bias = [device for device in found.values() if device["model"] == KIT["devices"]["bias_resistor"]]
    bodies = region(top, "poly_res")
    assert bodies.count() == len(rf) + len(bias)
    assert (bodies & region(top, "rpm")).count() == len(rf)
    assert (bodies & region(top, "urpm")).count() == len(bias)
    for marker, section, devices in (("rpm", "rf_segment", rf), ("urpm", "bias_resistor", bias)):
        lengths = sorted(_body_length(polygon, top.layout().dbu, KIT[section]["w"])
                         for polygon in (bodies & region(top, marker)).each())
        assert lengths == sorted(round(device["params"]["l"], 3) for device in devices)


def _body_length(polygon, dbu, w):
    """Body length of a resistor of width w, whichever way it is turned."""
    box = polygon.bbox().to_dtype(dbu)
    sides = (box.width(), box.height())
    return round(sides[1] if abs(sides[0] - w) < 1e-6 else sides[0], 3)


@pytest.mark.parametrize("name", PAIRED)
def test_the_bare_cell_has_no_correction_pair(name):
    full, bare = cached(name, True)[0], cached(name, False)[0]
    assert bare.name == f"{name}_nocorr" and full.name == name
    assert region(bare, "dnwell").count() == region(full, "dnwell").count() - pair_sides(name, True)


def test_the_pi_takes_less_than_a_fifth_of_the_block_area():
    box = cached("pi", True)[0].dbbox()
    assert box.width() * box.height() < 50000 / 5


@pytest.mark.parametrize("name", NAMES)
def test_rf_nets_run_on_met4_and_met5_with_via4(name):
    top, ports = cached(name, True)
    for port in ("rfin", "rfout"):
        spot = db.Region(ports[port].to_itype(top.layout().dbu))
        assert (spot - region(top, "met4")).is_empty()
    assert region(top, "via4").count() > 100
    rule = KIT["rules"]["via"]["via4"]
    assert region(top, "via4").space_check(round(rule["space"] / top.layout().dbu)).count() == 0


# BIAS LINKS

def _rails_reached(top):
    """For each piece of met3, the rails of the left column on which it lands through via2; the spine, vss, counts
    as rail 0."""
    dbu = top.layout().dbu
    centres, column = tiler.column(KIT)
    half = KIT["rules"]["tiler"]["rail"][1] / 2
    spine = KIT["rules"]["tiler"]["spine"]

    def rail_of(x):
        if x < spine:
            return 0
        return next((k for k, net in enumerate(tiler.RAILS) if k and abs(x - centres[net]) < half), None)

    via2 = region(top, "via2")
    reached = []
    for piece in region(top, "met3").each():
        xs = [cut.bbox().center().x * dbu for cut in (via2 & db.Region(piece)).each()]
        reached.append({rail_of(x) for x in xs if x < column} - {None})
    return reached


@pytest.mark.parametrize("gate, body", [(6.395, 2.74), (2.74, 6.395), (2.74, 2.74)])
@pytest.mark.parametrize("name", ["pi", "switched_path", "bridged_t"])
def test_each_bias_link_lands_on_one_rail_whatever_the_resistor_lengths(name, gate, body):
    design = copy.deepcopy(DESIGN)
    design["bias"].update(r_gate_l=gate, r_body_l=body, r_well_l=body, r_cap_l=body)
    top, _ = drawn(True, design, name=name)
    reached = _rails_reached(top)
    assert all(len(rails) <= 1 for rails in reached)
    assert set().union(*reached) == set(range(len(tiler.RAILS)))


@pytest.mark.parametrize("cap, well", [(2.74, 3.0), (3.0, 2.74)])
def test_correction_pair_resistors_of_unequal_length_are_refused(cap, well):
    design = copy.deepcopy(DESIGN)
    design["bias"].update(r_cap_l=cap, r_well_l=well)
    with pytest.raises(ValueError, match="differ in length"):
        drawn(True, design, name="pi")


# FLOOR

def test_a_tie_too_small_for_its_cuts_fails():
    floor = tiler.Floor(draw.new_layout(), KIT, "tie")
    floor.tie(db.DBox(0, 0, 0.32, 0.32), "met1", "met2")
    with pytest.raises(ValueError, match="no via1 fits"):
        floor.finish()


def test_a_tie_just_large_enough_gets_its_cut():
    floor = tiler.Floor(draw.new_layout(), KIT, "tie")
    floor.tie(db.DBox(0, 0, 0.6, 0.6), "met1", "met2")
    floor.finish()
    assert region(floor.top, "via1").count() == 1


def test_ties_of_one_net_may_overlap():
    floor = tiler.Floor(draw.new_layout(), KIT, "tie")
    floor.tie(db.DBox(0, 0, 4, 4), "met1")
    floor.tie(db.DBox(3, 0, 8, 2), "met1")
    floor.finish()
    rule = KIT["rules"]["via"]["via3"]
    cuts = region(floor.top, "via3")
    assert cuts.count() > 20
    assert cuts.space_check(round(rule["space"] / floor.layout.dbu)).count() == 0


def test_a_tie_runs_upward():
    floor = tiler.Floor(draw.new_layout(), KIT, "tie")
    with pytest.raises(ValueError, match="upward"):
        floor.tie(db.DBox(0, 0, 4, 4), "met3", "met1")


@pytest.mark.parametrize("boxes", [[(0, 0, 2, 5), (3, 1, 6, 4), (20, 0, 22, 5)],
                                   [(20, 0, 22, 5), (3, 1, 6, 4), (0, 0, 2, 5)]])
def test_markers_join_boxes_closer_than_the_gap_in_either_order(boxes):
    joined = tiler._joined([db.DBox(*box) for box in boxes], 2.0)
    assert joined == [db.DBox(0, 0, 6, 5), db.DBox(20, 0, 22, 5)]


# INPUTS

def test_unknown_cell_is_refused():
    with pytest.raises(ValueError, match="no cell"):
        drawn(True, name="step3db")


def test_unknown_form_is_refused():
    design = copy.deepcopy(DESIGN)
    design["cell"]["pi"]["form"] = "lattice"
    with pytest.raises(netlist.DesignError, match="unknown form"):
        drawn(True, design)


def test_bridged_t_without_its_bridge_fails():
    design = copy.deepcopy(DESIGN)
    del design["cell"]["bridged_t"]["bridge"]
    with pytest.raises(netlist.DesignError, match="bridge"):
        drawn(True, design, name="bridged_t")


def test_switched_path_with_an_empty_shunt_fails():
    design = copy.deepcopy(DESIGN)
    design["cell"]["switched_path"]["shunt"] = {"series": 0, "parallel": 0}
    with pytest.raises(netlist.DesignError, match="shunt"):
        drawn(True, design, name="switched_path")


@pytest.mark.parametrize("name", ["pi", "switched_path", "t"])
def test_switch_width_off_the_finger_grid_is_refused(name):
    design = copy.deepcopy(DESIGN)
    design["cell"][name]["w_bypass"] = 203.0
    with pytest.raises(ValueError):
        drawn(True, design, name=name)


def test_design_without_its_arrays_fails():
    design = copy.deepcopy(DESIGN)
    del design["cell"]["pi"]["series"]
    with pytest.raises(netlist.DesignError, match="series"):
        drawn(True, design)


@pytest.mark.parametrize("name", ["pi", "t"])
def test_correction_pocket_too_tall_for_its_corner_is_refused(name):
    kit = copy.deepcopy(KIT)
    kit.data["gate_capacitor"]["finger_w"] = 27.5
    design = copy.deepcopy(DESIGN)
    design["cell"][name]["correction_w"] = 55.0
    with pytest.raises(ValueError, match="does not fit"):
        drawn(True, design, kit, name)


def short_segment_kit():
    """The kit with its heads rule relaxed, so that segments too short for the rail links reach the tiler."""
    kit = copy.deepcopy(KIT)
    kit.data["rf_segment"]["max_head_share"] = 0.95
    return kit


@pytest.mark.parametrize("segment_l", [1.0, 0.5])
@pytest.mark.parametrize("name", ["pi", "bridged_t"])
def test_shunt_straps_too_close_for_the_rail_links_are_refused(segment_l, name):
    design = copy.deepcopy(DESIGN)
    design["cell"][name]["segment_l"] = segment_l
    with pytest.raises(ValueError, match="no room between the straps"):
        drawn(True, design, short_segment_kit(), name)


@pytest.mark.parametrize("name", ["pi", "bridged_t"])
def test_shunt_straps_just_far_enough_for_the_rail_links_are_drawn(name):
    design = copy.deepcopy(DESIGN)
    tiler_rules = KIT["rules"]["tiler"]
    clear = tiler_rules["strap_space"] + tiler_rules["landing"] / 2
    pitch = tiler_rules["landing"] + KIT["rules"]["metal"]["met3"]["space"]
    design["cell"][name]["segment_l"] = round(2 * clear + pitch, 6)
    top, _ = drawn(True, design, short_segment_kit(), name)
    assert top.name == name


@pytest.mark.parametrize("name, correction", DRAWN)
def test_write_gds_holds_the_cell_alone_under_its_name(name, correction, tmp_path):
    path = tiler.write_gds(KIT, DESIGN, name, tmp_path / "sub" / "cell.gds", correction)
    layout = db.Layout()
    layout.read(str(path))
    assert [cell.name for cell in layout.top_cells()] == [name if correction else f"{name}_nocorr"]
