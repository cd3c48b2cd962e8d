import re

import numpy as np
import pytest
import skrf

from simstep import drawn, wells
from simstep import kit as kits
from simstep.layout import draw, primitive
from simstep.sizing import model, primitives
from simstep.sizing.primitives import STORED, DrawnError
from simstep.sizing.twoport import abcd_to_y, y_to_abcd

import test_primitives

KIT = kits.load("sky130")
TT = next(corner for corner in primitives.corners(KIT) if corner["name"] == "tt")
FIVE = ["tt", "ss_hot", "ff_cold", "ss_lowres", "ff_highres"]
FEED_L = 2.74               # um, the committed table's feed
LINE = (-200.0, 7000.0)     # ohm, ohm/um
BIAS = {"r_gate_l": 6.395, "r_body_l": 2.74, "r_well_l": 2.74, "r_cap_l": 2.74}
PI = {"form": "pi", "step_db": 8.0, "segment_l": 5.6, "series": {"series": 1, "parallel": 7},
      "shunt": {"series": 1, "parallel": 4}, "w_bypass": 200.0, "w_pad": 200.0, "w_shunt": 280.0, "correction": True,
      "correction_w": 55.0}
METALS = ("met1", "met2", "met3", "met4", "met5")
HELD = (7.0, 2, 3)          # um, series, parallel; an array the committed table does not hold


def pi(l, frequencies=drawn.FREQUENCIES):
    return test_primitives.pi(l, frequencies)


def shifted(y, db_down, deg):
    """The two-port with S21 and S12 scaled by db_down dB and turned by deg degrees at every frequency."""
    s = skrf.network.a2s(y_to_abcd(y), 50.0)
    factor = 10 ** (-db_down / 20) * np.exp(1j * np.radians(deg))
    s[:, 1, 0] *= factor
    s[:, 0, 1] *= factor
    return abcd_to_y(skrf.network.s2a(s, 50.0))


# INTERPOLATION CHECK

def fake_table():
    return {"tt": {"frequency": np.array(STORED), "feed_l": FEED_L, "bias_resistor": LINE,
                   "segment": {"sizes": [4.0, 8.0], "passive": np.array([pi(l, STORED) for l in (4.0, 8.0)])}}}


def checked(held=None, stored=None):
    """check_interpolation on the fake table: held {length: Y} measured off the table, stored {length: Y} measured
    on it at every frequency (exact unless given)."""
    stored = {4.0: pi(4.0), 8.0: pi(8.0)} if stored is None else stored
    entries = {"tt": {"segment": {l: {"passive": y} for l, y in stored.items()}}}
    others = {"tt": {"segment": {l: {"passive": y} for l, y in (held or {}).items()}}}
    return drawn.check_interpolation(fake_table(), entries, others, {"tt": LINE}, FEED_L)


def test_the_shift_gives_the_error_asked_for():
    db, deg = drawn.errors("segment", pi(6.0), shifted(pi(6.0), 0.03, 0.2), 1e4)
    assert db == pytest.approx(0.03, abs=1e-9)
    assert deg == pytest.approx(0.2, abs=1e-9)


# one step of the printed figure inside and past each tolerance
JUST = [((0.0349, 0.0), True), ((0.0351, 0.0), False), ((0.0, 0.249), True), ((0.0, 0.251), False)]


def test_the_tolerances_are_those_the_cases_straddle():
    assert (drawn.INTERPOLATION_DB, drawn.INTERPOLATION_DEG) == (0.035, 0.25)


@pytest.mark.parametrize("error, good", JUST)
def test_a_held_out_segment_just_inside_and_just_past_the_tolerance(error, good):
    db, deg = error
    report, found = checked(held={6.0: shifted(pi(6.0), db, deg)})
    assert found is good
    assert report[0] == f"tt segment_6 passive: {db:.4f} dB {deg:.3f} deg"


@pytest.mark.parametrize("error, good", JUST)
def test_a_stored_segment_between_the_stored_frequencies(error, good):
    db, deg = error
    report, found = checked(stored={4.0: pi(4.0), 8.0: shifted(pi(8.0), db, deg)})
    assert found is good
    assert report == [f"tt every segment between the stored frequencies: {db:.4f} dB {deg:.3f} deg at worst "
                      f"(segment_8 passive)"]


@pytest.mark.parametrize("order", [(5.0, 7.0), (7.0, 5.0)])
def test_one_bad_held_out_segment_fails_in_either_order(order):
    errors = {5.0: (0.01, 0.0), 7.0: (0.04, 0.0)}
    report, good = checked(held={l: shifted(pi(l), *errors[l]) for l in order})
    assert good is False
    held = sorted(line for line in report if line.startswith("tt segment_"))
    assert held == ["tt segment_5 passive: 0.0100 dB 0.000 deg", "tt segment_7 passive: 0.0400 dB 0.000 deg"]


# the worst is the larger share of its tolerance: 0.02 dB (0.57) over 0.1 deg (0.4), then 0.2 deg (0.8) over
# 0.025 dB (0.71)
@pytest.mark.parametrize("errors, line", [
    ({4.0: (0.01, 0.1), 8.0: (0.02, 0.02)}, "0.0200 dB 0.020 deg at worst (segment_8 passive)"),
    ({4.0: (0.02, 0.2), 8.0: (0.025, 0.01)}, "0.0200 dB 0.200 deg at worst (segment_4 passive)"),
])
def test_the_worst_stored_segment_is_the_same_in_either_order(errors, line):
    for order in ((4.0, 8.0), (8.0, 4.0)):
        report, good = checked(stored={l: shifted(pi(l), *errors[l]) for l in order})
        assert good is True
        assert report == [f"tt every segment between the stored frequencies: {line}"]


def broken(l):
    y = pi(l)
    y[2, 0, 0] = np.nan
    return y


@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_a_held_out_measurement_that_is_not_finite_fails_the_check():
    assert checked(held={6.0: broken(6.0)})[1] is False


@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_a_stored_measurement_that_is_not_finite_fails_the_check():
    assert checked(held={6.0: pi(6.0)}, stored={4.0: pi(4.0), 8.0: broken(8.0)})[1] is False


# SUBSTRATE TIES

def test_substrate_pieces_are_tied_to_vss():
    text = "\n".join([
        "* segment_4, extracted by Magic",
        ".subckt segment_4 a b vss",
        "X0 a__label0xt0 b__label1xt0 vss__label2xt0 sky130_fd_pr__res_high_po_5p73 l=4",
        "Rw0 vss vss__label2xt0 126.237",
        "rw1 vss__label2xt0 vss__label2xt1 88.1",
        "Rw2 a a__label0xt0 3.5",
        "Rw3 vss__label2xt1 b__label1xt0 4000",
        "Cw0 a__label0xt0 vss__label2xt1 2.1e-15",
        "Cw1 vssx__label2xt0 avss__label2xt0 1e-16",
        ".ends segment_4",
        "",
    ])
    assert drawn.tied(text).split("\n") == [
        "* segment_4, extracted by Magic",
        ".subckt segment_4 a b vss",
        "X0 a__label0xt0 b__label1xt0 vss sky130_fd_pr__res_high_po_5p73 l=4",
        "Rw2 a a__label0xt0 3.5",
        "Rw3 vss b__label1xt0 4000",
        "Cw0 a__label0xt0 vss 2.1e-15",
        "Cw1 vssx__label2xt0 avss__label2xt0 1e-16",
        ".ends segment_4",
        "",
    ]


def test_a_netlist_without_substrate_pieces_is_unchanged():
    text = (".subckt segment_4 a b vss\nX0 a b vss sky130_fd_pr__res_high_po_5p73 l=4\nRw0 a b 12.5\n"
            "Cw0 a vss 1e-15\n.ends segment_4\n")
    assert drawn.tied(text) == text


# PASSIVITY

def test_a_passive_two_port_passes():
    y = pi(6.0)
    y[:, 0, 0] = 1e-12 + 1j * y[:, 0, 0].imag
    drawn.check_passive("segment_6", y)


@pytest.mark.parametrize("name, change", [
    ("nan", lambda y: y.__setitem__((1, 0, 1), np.nan)),
    ("infinite", lambda y: y.__setitem__((4, 1, 1), complex(np.inf, 1e-3))),
    ("negative conductance", lambda y: y.__setitem__((3, 1, 1), complex(-1e-12, y[3, 1, 1].imag))),
    ("no conductance", lambda y: y.__setitem__((0, 0, 0), complex(0.0, y[0, 0, 0].imag))),
    ("negative capacitance", lambda y: y.__setitem__((2, 0, 0), complex(y[2, 0, 0].real, -1e-12))),
    ("no capacitance", lambda y: y.__setitem__((4, 1, 1), complex(y[4, 1, 1].real, 0.0))),
])
def test_an_admittance_that_is_not_passive_is_refused(name, change):
    y = pi(6.0)
    change(y)
    with pytest.raises(DrawnError, match="segment_6"):
        drawn.check_passive("segment_6", y)


# DECK

def deck_lines(kind, size, frequencies=drawn.FREQUENCIES):
    subcircuit = primitive.schematic(KIT, kind, size)
    return drawn.deck(KIT, kind, size, subcircuit, TT, FEED_L, frequencies).split("\n")


def instances(lines, name):
    return [line for line in lines if line.startswith("x") and line.endswith(f" {name}")]


def test_the_switch_deck_holds_one_instance_per_state_and_driven_port():
    lines = deck_lines("switch", 2)
    found = instances(lines, "switch_2")
    tags = [f"{state}_{port}" for state in ("on", "off") for port in "dgs"]
    assert found == [f"x{tag} {tag}_d {tag}_g {tag}_s {tag}_b {tag}_w 0 switch_2" for tag in tags]
    resistor = KIT["devices"]["bias_resistor"]
    for tag in tags:
        state, drive = tag.split("_")
        gate = "{vdd}" if state == "on" else "0"
        assert f"v{tag}_g {tag}_g 0 dc {gate}" + (" ac 1" if drive == "g" else "") in lines
        for port in "ds":
            assert f"v{tag}_{port} {tag}_{port} 0 dc 0" + (" ac 1" if drive == port else "") in lines
        assert f"x{tag}_rb {tag}_b {tag}_b_rail 0 {resistor} l=2.74" in lines
        assert f"x{tag}_rw {tag}_w {tag}_w_rail 0 {resistor} l=2.74" in lines
        assert f"v{tag}_b_rail {tag}_b_rail 0 dc 0" in lines
        assert f"v{tag}_w_rail {tag}_w_rail 0 dc {{vdd}}" in lines
    assert sum(line.endswith(" ac 1") for line in lines) == len(tags)
    assert "ac lin 5 1000000000 3000000000" in lines


def test_the_pair_deck_holds_its_gate_on_the_feed_at_vdd():
    lines = deck_lines("pair", 2)
    tags = ["inverted_x", "inverted_y"]
    assert instances(lines, "pair_2") == [f"x{tag} {tag}_x {tag}_y {tag}_g {tag}_b {tag}_w 0 pair_2" for tag in tags]
    resistor = KIT["devices"]["bias_resistor"]
    for tag in tags:
        for port, level in (("g", "{vdd}"), ("b", "0"), ("w", "{vdd}")):
            assert f"x{tag}_r{port} {tag}_{port} {tag}_{port}_rail 0 {resistor} l=2.74" in lines
            assert f"v{tag}_{port}_rail {tag}_{port}_rail 0 dc {level}" in lines
        assert not any(line.startswith(f"v{tag}_g ") for line in lines)


def test_the_segment_deck_has_no_feed():
    lines = deck_lines("segment", 4.0)
    assert instances(lines, "segment_4") == ["xpassive_a passive_a_a passive_a_b 0 segment_4",
                                             "xpassive_b passive_b_a passive_b_b 0 segment_4"]
    assert not any("_rail" in line for line in lines)


# steps may differ by a millionth of a step, 500 Hz here; moving the middle point by 300 Hz makes them differ by 600
@pytest.mark.parametrize("frequencies", [(1e9, 1.5e9, 2.5e9, 3e9), (1e9, 1.5e9, 2e9 + 300, 2.5e9, 3e9)])
def test_unevenly_spaced_frequencies_are_refused(frequencies):
    with pytest.raises(DrawnError, match="evenly spaced"):
        deck_lines("segment", 4.0, frequencies)


def test_frequencies_even_within_the_tolerance_are_taken():
    assert "ac lin 5 1000000000 3000000000" in deck_lines("segment", 4.0, (1e9, 1.5e9, 2e9 + 200, 2.5e9, 3e9))


# PRIMITIVE LAYOUT AND SCHEMATIC

def test_names():
    assert primitive.name_of("switch", 12) == "switch_12"
    assert primitive.name_of("segment", 5.87) == "segment_5p87"
    assert primitive.name_of("array", (5.12, 1, 11)) == "array_5p12_1x11"


@pytest.mark.parametrize("kind, size", [("transistor", 2), ("array", (7.0, 2)), ("array", 7.0),
                                        ("array", (7.0, 2, 3, 1))])
def test_a_bad_kind_or_array_tuple_has_no_name(kind, size):
    with pytest.raises(ValueError):
        primitive.name_of(kind, size)


@pytest.mark.parametrize("kind, size", [("switch", 0), ("switch", 1.5), ("pair", 0), ("pair", 1.5), ("segment", 0.0),
                                        ("segment", -1.0), ("array", (7.0, 0, 3)), ("array", (7.0, 2, 1.5)),
                                        ("array", (0.0, 2, 3)), ("array", (7.0, 2))])
def test_a_bad_size_is_refused(kind, size):
    with pytest.raises(ValueError):
        primitive._check(kind, size)
    with pytest.raises(ValueError):
        primitive.schematic(KIT, kind, size)
    with pytest.raises(ValueError):
        primitive.draw_primitive(draw.new_layout(), KIT, kind, size)


@pytest.mark.parametrize("kind, size", [("switch", 1), ("pair", 1), ("segment", 0.01), ("array", (0.01, 1, 1))])
def test_the_least_size_is_taken(kind, size):
    assert primitive._check(kind, size) == primitive.name_of(kind, size)


def device_lines(kind, size):
    return [line for line in primitive.schematic(KIT, kind, size).split("\n") if line.startswith("X")]


def test_the_switch_schematic_is_one_device_of_every_finger():
    text = primitive.schematic(KIT, "switch", 3)
    assert text.startswith(".subckt switch_3 d g s b w vss\n")
    assert text.endswith(".ends switch_3\n")
    (line,) = device_lines("switch", 3)
    assert line.startswith(f"X0 d g s b {KIT['devices']['switch']} w=30 l=0.15 nf=3 ")


def test_the_pair_schematic_is_two_capacitors_on_one_gate():
    lines = device_lines("pair", 4)
    device = KIT["devices"]["gate_capacitor"]
    assert [line.split(" ")[:5] for line in lines] == [["Xx", "x", "g", "x", "b"], ["Xy", "y", "g", "y", "b"]]
    for line in lines:
        assert f" {device} w=20 l=1 nf=4 " in line
    assert lines[0].split(" ")[5:] == lines[1].split(" ")[5:]


def test_the_array_schematic_is_every_segment():
    lines = device_lines("array", (7.0, 2, 3))
    assert len(lines) == 6
    assert all(line.endswith(f" vss {KIT['devices']['rf_resistor']} l=7") for line in lines)
    ends = [line.split(" ")[1:3] for line in lines]
    assert sum(a == "a" for a, _ in ends) == 3 and sum(b == "b" for _, b in ends) == 3


def test_the_segment_schematic_is_one_resistor():
    assert device_lines("segment", 5.87) == [f"X0 a b vss {KIT['devices']['rf_resistor']} l=5.87"]


def labels(top):
    found = []
    for metal in METALS:
        for shape in top.shapes(top.layout().layer(*KIT.layer(f"{metal}_label"))).each():
            found.append(shape.text_string)
    return sorted(found)


@pytest.mark.parametrize("kind, size, pockets", [("switch", 2, 1), ("pair", 2, 1), ("segment", 4.0, 0),
                                                 ("array", (7.0, 2, 3), 0)])
def test_each_primitive_labels_its_ports_and_draws_its_pockets(kind, size, pockets):
    layout = draw.new_layout()
    top, found = primitive.draw_primitive(layout, KIT, kind, size)
    assert top.name == primitive.name_of(kind, size)
    assert labels(top) == sorted(primitive.PORTS[kind])
    assert len(found) == pockets
    assert all(pocket.body == "b" for pocket in found)


# EXTRACTION AND A SECOND SIMULATION

@pytest.fixture(scope="module")
def held_array(tmp_path_factory):
    folder = tmp_path_factory.mktemp("held")
    return drawn.extract(KIT, "array", HELD, folder / "extract"), folder


def test_a_small_switch_passes_lvs_and_gets_its_pocket_diodes(tmp_path):
    text = drawn.extract(KIT, "switch", 2, tmp_path)
    assert ".subckt switch_2 d g s b w vss" in text
    widths = [float(re.search(r" w=(\S+)", line).group(1)) for line in text.split("\n")
              if f" {KIT['devices']['switch']} " in line]
    assert sum(widths) == pytest.approx(20.0)
    assert any(f" {wells.PWELL_DIODE} " in line for line in text.split("\n"))
    assert any(f" {wells.SUBSTRATE_DIODE} " in line for line in text.split("\n"))


def test_a_switch_unlike_its_schematic_fails_the_extraction(tmp_path, monkeypatch):
    right = primitive.schematic
    monkeypatch.setattr(primitive, "schematic",
                        lambda kit, kind, size: right(kit, kind, size).replace(" w=20 ", " w=30 "))
    with pytest.raises(DrawnError, match="signoff extract failed on switch_2"):
        drawn.extract(KIT, "switch", 2, tmp_path)


def test_the_held_array_has_every_substrate_piece_tied(held_array):
    text, _ = held_array
    assert "vss__" not in text
    assert len([line for line in text.split("\n") if f" {KIT['devices']['rf_resistor']} " in line]) == 6


def test_the_composed_array_matches_ngspice_on_an_array_not_in_the_table(held_array):
    text, folder = held_array
    table = primitives.load(KIT)
    entry = table["tt"]
    assert primitives._key(HELD) not in {primitives._key(size) for size in entry["array"]["sizes"]}
    assert HELD not in drawn.HELD_ARRAYS
    measured = drawn.measure(KIT, "array", HELD, text, TT, entry["feed_l"], folder / "tt")["passive"]
    heads, per_um = entry["bias_resistor"]
    built = primitives.array_admittance(entry, *HELD, drawn.FREQUENCIES)
    db, deg = drawn.errors("array", built, measured, heads + per_um * entry["feed_l"])
    assert db <= drawn.INTERPOLATION_DB
    assert deg <= drawn.INTERPOLATION_DEG


# MODEL ON THE DRAWN TABLE

@pytest.fixture(scope="module")
def table():
    return model.load_drawn(KIT)


def test_the_drawn_model_has_five_corners(table):
    assert model.corners_of(table) == FIVE
    assert [corner["name"] for corner in primitives.corners(KIT)] == FIVE
    for name in FIVE:
        assert table["corner"][name]["drawn"]["feed_l"] == FEED_L


def test_a_missing_drawn_table_is_a_model_error(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read the drawn table"):
        model.load_drawn(KIT, tmp_path / "none.csv")


def test_r_on_w_at_200_um_by_hand(table):
    # tt,switch,20,on,1: Y_ds = -164880 uS, so R_ON = 6.065 ohm and R_ON*W = 1213.0 ohm*um
    row = next(line for line in primitives.table_path(KIT).read_text().splitlines()
               if line.startswith("tt,switch,20,on,1,"))
    y_ds = float(row.split(",")[5:][4]) * 1e-6
    expected = -1 / y_ds * 200.0
    assert expected == pytest.approx(1213.0, abs=0.1)
    assert model.drawn_r_on_w(table["corner"]["tt"]["drawn"], KIT, 200.0) == expected
    assert 1150 < expected < 1300
    assert model.SwitchModel(table, "tt", KIT).r_on(200.0) == expected / 200.0


def test_a_cell_is_predicted_on_the_drawn_table(table):
    prediction = model.predict(KIT, table, PI, corners=["tt"], bias=BIAS)
    assert set(prediction["tt"]) == set(model.STATES)


@pytest.mark.parametrize("key", ["r_body_l", "r_well_l", "r_cap_l"])
@pytest.mark.parametrize("shift, good", [(0.5e-6, True), (2e-6, False), (-2e-6, False), (0.3, False)])
def test_a_feed_other_than_the_tables_is_refused(table, key, shift, good):
    bias = dict(BIAS, **{key: FEED_L + shift})
    if good:
        model.predict(KIT, table, PI, corners=["tt"], bias=bias)
        return
    with pytest.raises(model.ModelError, match=f"{key} = .* drawn table"):
        model.predict(KIT, table, PI, corners=["tt"], bias=bias)


@pytest.mark.parametrize("key", ["r_body_l", "r_well_l", "r_cap_l"])
def test_a_missing_feed_is_a_model_error(table, key):
    bias = {name: value for name, value in BIAS.items() if name != key}
    with pytest.raises(model.ModelError):
        model.predict(KIT, table, PI, corners=["tt"], bias=bias)


@pytest.mark.parametrize("key, value", [("w_shunt", 285.0), ("w_shunt", 410.0), ("w_bypass", 5.0),
                                        ("correction_w", 57.5), ("correction_w", 105.0)])
def test_a_device_the_drawn_table_cannot_give_is_refused(table, key, value):
    with pytest.raises(model.ModelError):
        model.predict(KIT, table, dict(PI, **{key: value}), corners=["tt"], bias=BIAS)


@pytest.mark.parametrize("key, value", [("w_shunt", 400.0), ("w_bypass", 10.0), ("correction_w", 100.0),
                                        ("correction_w", 5.0)])
def test_the_largest_and_least_devices_of_the_table_are_taken(table, key, value):
    model.predict(KIT, table, dict(PI, **{key: value}), corners=["tt"], bias=BIAS)


@pytest.mark.parametrize("frequencies", [(), (1e9,)])
def test_a_sweep_of_fewer_than_two_frequencies_is_refused(frequencies):
    with pytest.raises(DrawnError, match="at least two frequencies"):
        drawn.deck(KIT, "segment", 10.0, ".subckt segment_10 a b vss\n.ends segment_10\n", TT, 2.74, frequencies)


# GROUND RETURN IN THE MODEL

def _shunt_arm_with_return(table, cell, corner, state, frequencies, way):
    """The cell with its Ssh1 arm's foot returned through `way`, by a second route: the switch's two-port cascaded with
    the return's series impedance before it is joined at the cell's nodes, in place of a node of its own."""
    kit, entry = KIT, table["corner"][corner]["drawn"]
    form = model.check_cell(kit, table, cell)
    ohm = model.feeds(kit, table, corner, BIAS)
    parts = model.drawn_parts(kit, entry, cell, form, state == "att", frequencies, ohm, BIAS)
    omega = 2 * np.pi * np.asarray(frequencies)
    moved = []
    for switch, (a, b, part) in zip(list(form.switches) + [None] * len(parts), parts):
        if switch is not None and switch.name == "Ssh1":
            part = model.cascade(part, model.series(way.ohm + 1j * omega * way.henry))
        moved.append((a, b, part))
    return model._joined(moved, frequencies)


def test_a_carried_return_is_the_arm_in_series_with_it(table):
    from simstep.layout import returns

    way = returns.Return("Ssh1", 1.0, 100e-12, 100.0)
    ideal = returns.Return("Ssh2", 0.0, 0.0, 0.0)
    frequencies = [1e9, 3e9]
    for state in model.STATES:
        carried = model.cell_twoport(KIT, table, PI, "tt", state, frequencies, BIAS, {"Ssh1": way, "Ssh2": ideal})
        second = _shunt_arm_with_return(table, PI, "tt", state, frequencies, way)
        assert np.allclose(carried.s, second.s, rtol=0, atol=1e-12)


def test_a_resistive_return_shortens_the_step(table):
    from simstep.layout import returns

    frequencies = [1e9, 3e9]
    none = {"Ssh1": returns.Return("Ssh1", 0.0, 0.0, 0.0), "Ssh2": returns.Return("Ssh2", 0.0, 0.0, 0.0)}
    one = dict(none, Ssh1=returns.Return("Ssh1", 1.0, 0.0, 0.0))
    ideal = model.figures(model.predict(KIT, table, PI, corners=["tt"], frequencies=frequencies, bias=BIAS,
                                        ground=False))["tt"]
    zero = model.figures(model.predict(KIT, table, PI, corners=["tt"], frequencies=frequencies, bias=BIAS,
                                       ground=none))["tt"]
    ohm = model.figures(model.predict(KIT, table, PI, corners=["tt"], frequencies=frequencies, bias=BIAS,
                                      ground=one))["tt"]
    assert zero["step_db"] == pytest.approx(ideal["step_db"], abs=1e-12)
    assert all(0.005 < a - b < 0.05 for a, b in zip(ideal["step_db"], ohm["step_db"]))


def test_a_return_for_a_foot_the_cell_lacks_is_refused(table):
    from simstep.layout import returns

    ground = {"Ssh1": returns.Return("Ssh1", 0.5, 0.0, 0.0), "Rp1": returns.Return("Rp1", 0.5, 0.0, 0.0)}
    with pytest.raises(model.ModelError, match="ground return is drawn for Rp1, Ssh1"):
        model.predict(KIT, table, PI, corners=["tt"], bias=BIAS, ground=ground)


def test_the_model_draws_the_cells_return_by_default(table):
    drawn_ground = model.returns_of(KIT, PI, BIAS)
    assert set(drawn_ground) == {"Ssh1", "Ssh2"}
    assert drawn_ground["Ssh1"].ohm > drawn_ground["Ssh2"].ohm > 0
    found = model.predict(KIT, table, PI, corners=["tt"], bias=BIAS)["tt"]["att"].s
    given = model.predict(KIT, table, PI, corners=["tt"], bias=BIAS, ground=drawn_ground)["tt"]["att"].s
    assert np.array_equal(found, given)
