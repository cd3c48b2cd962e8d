import copy

import klayout.db as db
import pytest

from simstep import kit as kits
from simstep import netlist
from simstep.layout import block as tiler
from simstep.layout import draw
from simstep.netlist import block

KIT = kits.load("sky130")
DESIGN = netlist.load_design(KIT)
ORDER = ["step8db", "step0p5db", "step4db", "step2db", "step1db"]
STEPS = {"step0p5db": 0.5, "step1db": 1.0, "step2db": 2.0, "step4db": 4.0, "step8db": 8.0}
BITS = {name: k for k, name in enumerate(STEPS)}
PORTS = ["rfin", "rfout", "c0", "c1", "c2", "c3", "c4", "c0b", "c1b", "c2b", "c3b", "c4b", "vdd", "vss"]
METALS = ("met1", "met2", "met3", "met4", "met5")
LAYOUTS = []

# the first hand-sized pi cell, drawn under all five names so that every cell is a form the tiler draws
PI = {"form": "pi", "segment_l": 5.6, "series": {"series": 1, "parallel": 7}, "shunt": {"series": 1, "parallel": 4},
      "w_bypass": 200.0, "w_pad": 200.0, "w_shunt": 280.0, "correction": True, "correction_w": 55.0}


def all_pi(order=ORDER):
    design = copy.deepcopy(DESIGN)
    design["cell"] = {name: dict(copy.deepcopy(PI), step_db=step) for name, step in STEPS.items()}
    design["order"] = list(order)
    return design


def instances(text):
    """The att5 subcircuit's instance lines: [(name, nodes, subcircuit)]."""
    body = text.split(".subckt att5 ", 1)[1].split(".ends att5", 1)[0]
    found = []
    for line in body.splitlines()[1:]:
        if line.startswith("X"):
            words = line.split()
            found.append((words[0][1:], words[1:-1], words[-1]))
    return found


def drawn(design):
    layout = draw.new_layout()
    LAYOUTS.append(layout)
    return tiler.draw_att5(layout, KIT, design)


def labels(cell):
    """Texts in one cell alone: name -> [(metal, point)]."""
    found = {}
    for metal in METALS:
        for shape in cell.shapes(cell.layout().layer(*KIT.layer(f"{metal}_label"))).each():
            position = shape.text_dpos
            found.setdefault(shape.text_string, []).append((metal, db.DPoint(position.x, position.y)))
    return found


def placed_labels(top):
    """Each instance's own port labels in the top cell's coordinates, from left to right."""
    row = []
    for instance in top.each_inst():
        trans = instance.dcplx_trans
        found = {name: [(metal, trans * point) for metal, point in places]
                 for name, places in labels(instance.cell).items()}
        row.append((trans.disp.x, instance.cell.name, found))
    return [(name, found) for _, name, found in sorted(row)]


def piece(region, point, dbu):
    """The merged polygon of `region` under `point`, as a region (empty if none)."""
    spot = db.Region(db.DBox(point.x - 0.005, point.y - 0.005, point.x + 0.005, point.y + 0.005).to_itype(dbu))
    return region.interacting(spot)


@pytest.fixture(scope="module", params=["all_pi", "committed"])
def row(request):
    """(top, ports, design) of the all-pi stand-in and of the committed design."""
    design = all_pi() if request.param == "all_pi" else DESIGN
    return (*drawn(design), design)


@pytest.fixture(scope="module")
def uneven():
    """Switches of three widths, so that the RF ports differ in height from cell to cell."""
    design = all_pi()
    for name, width in (("step0p5db", 100.0), ("step2db", 400.0)):
        design["cell"][name].update(w_bypass=width, w_pad=width)
    return drawn(design)


# NETLIST

@pytest.mark.parametrize("order", [ORDER, ORDER[::-1], ["step0p5db", "step1db", "step2db", "step4db", "step8db"]])
def test_netlist_chains_the_cells_in_order_with_their_controls(order):
    text = block.att5_netlist(KIT, all_pi(order))
    chain = instances(text)
    assert [subcircuit for *_, subcircuit in chain] == order
    nets = ["rfin", "j1", "j2", "j3", "j4", "rfout"]
    for k, (name, nodes, subcircuit) in enumerate(chain):
        bit = BITS[subcircuit]
        assert name == subcircuit
        assert nodes == [nets[k], nets[k + 1], f"c{bit}", f"c{bit}b", "vdd", "vss"]


def test_netlist_defines_each_cell_once_before_the_block():
    text = block.att5_netlist(KIT, all_pi())
    heads = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert heads == ORDER + ["att5"]
    assert text.count(".ends") == 6
    assert next(line for line in text.splitlines() if line.startswith(".subckt att5")).split()[2:] == PORTS


def test_committed_design_chains_in_its_own_order():
    chain = instances(block.att5_netlist(KIT, DESIGN))
    assert [subcircuit for *_, subcircuit in chain] == DESIGN["order"]
    for _, nodes, subcircuit in chain:
        bit = BITS[subcircuit]
        assert nodes[2:4] == [f"c{bit}", f"c{bit}b"]


def test_bit_follows_the_step_not_the_name():
    design = all_pi()
    design["cell"]["step1db"]["step_db"], design["cell"]["step2db"]["step_db"] = 2.0, 1.0
    chain = {subcircuit: nodes for _, nodes, subcircuit in instances(block.att5_netlist(KIT, design))}
    assert chain["step1db"][2:4] == ["c2", "c2b"]
    assert chain["step2db"][2:4] == ["c1", "c1b"]


@pytest.mark.parametrize("step, bit", [(0.5, 0), (1, 1), (2.0, 2), (4.0, 3), (8.0, 4)])
def test_bit_of_each_step(step, bit):
    assert block.bit_of(step) == bit


@pytest.mark.parametrize("step", [0.25, 16.0, 3.0, 0.75, 0.0, -1.0, True, "1", None, float("nan")])
def test_bit_of_other_steps_is_none(step):
    assert block.bit_of(step) is None


def _refused(design, match):
    with pytest.raises(netlist.DesignError, match=match) as error:
        block.att5_netlist(KIT, design)
    assert "\n" not in str(error.value)
    layout = draw.new_layout()
    LAYOUTS.append(layout)
    with pytest.raises(netlist.DesignError, match=match):
        tiler.draw_att5(layout, KIT, design)


def test_design_without_an_order_fails():
    design = all_pi()
    del design["order"]
    _refused(design, "no order")


def test_order_with_a_wrong_cell_name_fails():
    _refused(all_pi(["step8db", "step0p5db", "step4db", "step3db", "step1db"]), "step3db")


@pytest.mark.parametrize("order", [ORDER[:4], ORDER + ["step1db"], ["step8db", "step8db", "step4db", "step2db",
                                                                     "step1db"]])
def test_order_without_five_different_cells_fails(order):
    _refused(all_pi(order), "5 different cells")


def test_order_that_is_not_a_list_fails():
    design = all_pi()
    design["order"] = "step8db step0p5db step4db step2db step1db"
    _refused(design, "not a list")


def test_cell_whose_step_is_no_bit_fails():
    design = all_pi()
    design["cell"]["step2db"]["step_db"] = 3.0
    _refused(design, "step2db has step_db = 3.0")


def test_two_cells_of_one_step_fail():
    design = all_pi()
    design["cell"]["step2db"]["step_db"] = 1.0
    _refused(design, "both the 1 dB step")


# LAYOUT PORTS

def test_every_port_is_labelled_once_on_metal_in_the_top_cell(row):
    top, ports, _ = row
    found = labels(top)
    assert sorted(found) == sorted(PORTS)
    dbu = top.layout().dbu
    for name, places in found.items():
        assert len(places) == 1, name
        metal, point = places[0]
        spot = db.Region(db.DBox(point.x - 0.01, point.y - 0.01, point.x + 0.01, point.y + 0.01).to_itype(dbu))
        assert (spot - draw.metal(top, KIT, metal)).is_empty(), name
        pins = db.Region(top.shapes(top.layout().layer(*KIT.layer(f"{metal}_pin"))))
        assert (spot - pins).is_empty(), name
        assert ports[name].contains(point), name


def test_rf_ports_sit_on_the_outer_edges_at_one_height(row):
    top, ports, _ = row
    box = top.dbbox()
    assert ports["rfin"].left == pytest.approx(box.left)
    assert ports["rfout"].right == pytest.approx(box.right)
    assert ports["rfin"].center().y == pytest.approx(ports["rfout"].center().y)


def test_controls_reach_their_cells_on_met2(row):
    top, _, _ = row
    dbu = top.layout().dbu
    met2 = draw.metal(top, KIT, "met2")
    ours = labels(top)
    for name, found in placed_labels(top):
        for port, suffix in (("c", ""), ("cb", "b")):
            (metal, point), = found[port]
            assert metal == "met2"
            (_, top_point), = ours[f"c{BITS[name]}{suffix}"]
            assert not (piece(met2, point, dbu) & piece(met2, top_point, dbu)).is_empty(), (name, port)


def test_ground_reaches_every_cell_on_met1(row):
    top, _, _ = row
    dbu = top.layout().dbu
    met1 = draw.metal(top, KIT, "met1")
    (metal, point), = labels(top)["vss"]
    assert metal == "met1"
    ground = piece(met1, point, dbu)
    for name, found in placed_labels(top):
        (metal, cell_point), = found["vss"]
        assert metal == "met1"
        assert not (ground & piece(met1, cell_point, dbu)).is_empty(), name


def test_supply_reaches_every_cell_through_via2(row):
    top, _, _ = row
    dbu = top.layout().dbu
    met2, met3, via2 = (draw.metal(top, KIT, name) for name in ("met2", "met3", "via2"))
    (metal, point), = labels(top)["vdd"]
    assert metal == "met3"
    supply = piece(met3, point, dbu)
    for name, found in placed_labels(top):
        (metal, cell_point), = found["vdd"]
        assert metal == "met2"
        assert not (supply & via2 & piece(met2, cell_point, dbu)).is_empty(), name


def test_ground_band_meets_the_cells_only_on_met1(row):
    """The band's own met2 to met4 keep the wide-metal spacing from every cell. Stubs and the supply band start at
    the block's lower edge and RF joints reach above every cell's lower edge, so both are left out."""
    top, _, _ = row
    dbu = top.layout().dbu
    highest = max(instance.dbbox().bottom for instance in top.each_inst())
    for metal in ("met2", "met3", "met4"):
        clear = KIT["rules"]["metal"][metal]["wide_space"]
        own = db.Region([shape.polygon for shape in top.shapes(top.layout().layer(*KIT.layer(metal))).each()
                         if shape.dbbox().bottom > 0 and shape.dbbox().top <= highest + 1e-6])
        assert not own.is_empty(), metal
        for instance in top.each_inst():
            near = db.Region(instance.dbbox().enlarged(clear - 0.001, clear - 0.001).to_itype(dbu))
            assert (own & near).is_empty(), (metal, instance.cell.name)


# RF PATH

def test_cells_stand_in_order_and_abut(row):
    top, _, design = row
    outlines = sorted((instance.dbbox() for instance in top.each_inst()), key=lambda box: box.left)
    assert [name for name, _ in placed_labels(top)] == design["order"]
    assert outlines[0].left == pytest.approx(0)
    for before, after in zip(outlines, outlines[1:]):
        assert after.left == pytest.approx(before.right)


def test_rf_path_runs_on_met5_from_rfin_to_rfout_in_order(row):
    top, _, _ = row
    dbu = top.layout().dbu
    met5 = draw.metal(top, KIT, "met5")
    ours = labels(top)
    cells = placed_labels(top)
    nodes = [ours["rfin"][0][1]]
    for k, (name, found) in enumerate(cells):
        (metal_in, rfin), = found["rfin"]
        (metal_out, rfout), = found["rfout"]
        assert metal_in == metal_out == "met5"
        assert not (piece(met5, nodes[-1], dbu) & piece(met5, rfin, dbu)).is_empty(), name
        nodes.append(rfout)
    assert not (piece(met5, nodes[-1], dbu) & piece(met5, ours["rfout"][0][1], dbu)).is_empty()

    # rfin, j1 to j4 and rfout are six separate pieces of met5
    pieces = [piece(met5, point, dbu) for point in nodes]
    for k, one in enumerate(pieces):
        assert one.count() == 1
        for other in pieces[k + 1:]:
            assert (one & other).is_empty()


def rf_pin(instance, name):
    """The met5 pin box under an instance's own label `name`, in the top cell's coordinates."""
    cell = instance.cell
    (_, point), = labels(cell)[name]
    pins = [shape.dbox for shape in cell.shapes(cell.layout().layer(*KIT.layer("met5_pin"))).each()]
    box, = [box for box in pins if box.contains(point)]
    return instance.dcplx_trans * box


def test_joints_of_unequal_ports_are_one_box_of_met4_and_met5(uneven):
    top, _ = uneven
    row = sorted(top.each_inst(), key=lambda instance: instance.dbbox().left)
    heights = {round(rf_pin(instance, "rfin").height(), 3) for instance in row}
    assert len(heights) == 3
    for out, into in zip(row, row[1:]):
        joint = rf_pin(out, "rfout") + rf_pin(into, "rfin")
        assert rf_pin(out, "rfout").center().y == pytest.approx(rf_pin(into, "rfin").center().y)
        for metal in ("met4", "met5"):
            assert (db.Region(joint.to_itype(top.layout().dbu)) - draw.metal(top, KIT, metal)).is_empty(), metal


def test_rf_junctions_have_met4_beneath(row):
    top, _, _ = row
    dbu = top.layout().dbu
    met4 = draw.metal(top, KIT, "met4")
    for name, found in placed_labels(top):
        for port in ("rfin", "rfout"):
            assert not piece(met4, found[port][0][1], dbu).is_empty(), (name, port)


# AREA

def test_area_is_the_outline_of_the_row_and_within_the_stretch(row):
    top, _, _ = row
    cells = sorted((instance.dbbox() for instance in top.each_inst()), key=lambda box: box.left)
    width = sum(box.width() for box in cells)
    assert top.dbbox().width() == pytest.approx(width)
    assert tiler.area_um2(top) == pytest.approx(top.dbbox().width() * top.dbbox().height())
    assert tiler.area_um2(top) < 50000


def test_second_block_in_one_layout_is_refused(row):
    top, _, _ = row
    with pytest.raises(ValueError, match="already holds"):
        tiler.draw_att5(top.layout(), KIT, all_pi())
