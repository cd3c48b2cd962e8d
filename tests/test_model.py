import copy
import math

import numpy as np
import pytest

from simstep import characterisation, characterise, pads, spice
from simstep import kit as kits
from simstep.sizing import model

FREQUENCIES = (1e9, 2e9, 3e9)


@pytest.fixture(scope="module")
def kit():
    return kits.load("sky130")


@pytest.fixture(scope="module")
def table(kit):
    return characterisation.load_table(kit)


def synthetic(table, capacitances, grid=(1e8, 1e9, 1e10)):
    """The table with device admittances of fixed capacitances in fF per finger at every frequency."""
    found = copy.deepcopy(table)
    for entry in found["corner"].values():
        devices = {"frequency": list(grid)}
        for kind, (device, terminals, _) in model.KINDS.items():
            size = len(terminals)
            per_finger = np.asarray(capacitances.get(kind, np.zeros((size, size))), dtype=float)
            fingers = np.arange(1, model.FINGERS[device] + 1)[:, None, None, None]
            devices[kind] = {"c": fingers * np.broadcast_to(per_finger, (len(grid), size, size)),
                             "g": np.zeros((model.FINGERS[device], len(grid), size, size))}
        entry["device_y"] = devices
        entry["rf_segment"].update({"c_heads": 0.0, "c_per_um": 1e-9})
    return found


def quiet(table):
    """Synthetic devices with next to no capacitance: an off switch is open."""
    return synthetic(table, {"off": floating_gate(1e-6, 1e-6)})


def floating_gate(c_gd, c_gs):
    """Switch capacitances with the gate alone coupled to drain and source."""
    c = np.zeros((4, 4))
    for terminal, value in ((0, c_gd), (2, c_gs)):
        c[terminal, terminal] += value
        c[1, 1] += value
        c[terminal, 1] -= value
        c[1, terminal] -= value
    return c


# SWITCH

def test_r_on_is_the_measured_value_by_hand(kit, table):
    # R_ON*W at tt over 200 um: 755.8044 / 200
    assert model.SwitchModel(table, "tt", kit).r_on(200.0) == pytest.approx(3.7790, abs=1e-4)


def test_r_on_scales_inversely_with_width(kit, table):
    switch = model.SwitchModel(table, "ss_hot", kit)
    assert switch.r_on(50.0) == pytest.approx(4 * switch.r_on(200.0), rel=1e-12)


def test_r_on_follows_the_table_and_not_the_fit(kit, table):
    changed = copy.deepcopy(table)
    changed["corner"]["tt"]["switch"].update(r_on_w=500.0, mu_n_cox=1e-3)
    assert model.SwitchModel(changed, "tt", kit).r_on(100.0) == pytest.approx(5.0, rel=1e-12)


def test_threshold_at_vdd_is_refused(kit, table):
    changed = copy.deepcopy(table)
    changed["corner"]["tt"]["switch"]["vth"] = 1.8
    with pytest.raises(model.ModelError, match="not below vdd"):
        model.SwitchModel(changed, "tt", kit)


def test_gate_capacitance_scales_from_the_table(kit, table):
    switch = model.SwitchModel(table, "tt", kit)
    assert switch.c_gate(100.0) == pytest.approx(table["corner"]["tt"]["switch"]["c_g"] * 100e-15)


def test_table_without_its_supplement_is_refused_when_a_device_is_needed(kit, table):
    switch = model.SwitchModel(table, "tt", kit)
    assert switch.r_on(100.0) > 0
    with pytest.raises(model.ModelError, match="load_table"):
        switch.twoport(100.0, True, FREQUENCIES, 2e4, 2e4)


def test_garbled_supplement_is_refused(kit, table):
    broken = synthetic(table, {})
    broken["corner"]["tt"]["device_y"]["off"]["c"] = broken["corner"]["tt"]["device_y"]["off"]["c"][:, :2]
    with pytest.raises(model.ModelError, match="device_y.off.c"):
        model.SwitchModel(broken, "tt", kit).twoport(100.0, False, FREQUENCIES, 2e4, 2e4)


def test_off_switch_with_a_floating_gate_by_hand(kit, table):
    # C_GD = C_GS = 10 fF per finger, 10 fingers, gate fed through 20 kohm: the series path through the gate
    c, resistance, frequency = 100e-15, 2e4, 1e9
    found = synthetic(table, {"off": floating_gate(10.0, 10.0)})
    abcd = model.SwitchModel(found, "tt", kit).twoport(100.0, False, [frequency], resistance, 1e12)
    y = model.abcd_to_y(abcd)[0]
    jwc = 2j * math.pi * frequency * c
    gate = 2 * jwc + 1 / resistance
    assert y[1, 0] == pytest.approx(-jwc * jwc / gate, rel=1e-9)
    assert y[0, 0] == pytest.approx(jwc - jwc * jwc / gate, rel=1e-9)


def test_on_switch_adds_its_triode_channel(kit, table):
    found = synthetic(table, {})
    switch = model.SwitchModel(found, "tt", kit)
    y = model.abcd_to_y(switch.twoport(200.0, True, [1e9], 2e4, 2e4))[0]
    assert -1 / y[1, 0] == pytest.approx(switch.r_on(200.0), rel=1e-9)


def test_pair_is_two_capacitors_in_series(kit, table):
    plate = np.array([[5.0, -5.0, 0.0], [-5.0, 5.0, 0.0], [0.0, 0.0, 1.0]])      # fF per 5 um finger, plate to gate
    found = synthetic(table, {"inverted": plate})
    y = model.abcd_to_y(model.SwitchModel(found, "tt", kit).pair(55.0, [2e9], 1e15, 1e15))[0]
    assert -y[1, 0] / (2j * math.pi * 2e9) == pytest.approx(11 * 5e-15 / 2, rel=1e-6)


@pytest.mark.parametrize("width", [105.0, 650.0, 0.0])
def test_switch_off_the_finger_grid_or_past_the_table_fails(kit, table, width):
    switch = model.SwitchModel(synthetic(table, {}), "tt", kit)
    with pytest.raises(model.ModelError):
        switch.twoport(width, False, FREQUENCIES, 2e4, 2e4)


def test_frequency_outside_the_table_fails(kit, table):
    switch = model.SwitchModel(synthetic(table, {}), "tt", kit)
    with pytest.raises(model.ModelError, match="Hz"):
        switch.twoport(100.0, False, [2e10], 2e4, 2e4)


# TWO-PORTS

@pytest.mark.parametrize("step", [1.0, 4.0, 8.0])
def test_resistive_pi_two_port_matches_the_pad_loss(step):
    values = pads.pi_pad(step)
    values["rs"] *= 1.07                    # off the matched values, so that both ends of the sum count
    abcd = model.cascade(model.shunt(np.full(1, 1 / values["rp"])), model.series(np.full(1, values["rs"])),
                         model.shunt(np.full(1, 1 / values["rp"])))
    network = model.to_network(abcd, [1e9])
    assert -model.db(network.s[0, 1, 0]) == pytest.approx(pads.pad_loss_db(values["rs"], values["rp"]), abs=1e-9)


def test_matched_pi_pad_has_no_reflection():
    values = pads.pi_pad(8.0)
    abcd = model.cascade(model.shunt(np.full(1, 1 / values["rp"])), model.series(np.full(1, values["rs"])),
                         model.shunt(np.full(1, 1 / values["rp"])))
    assert abs(model.to_network(abcd, [1e9]).s[0, 0, 0]) < 1e-12


def test_parallel_two_ports_add_their_admittances():
    a, b = model.series(np.full(1, 30.0)), model.series(np.full(1, 60.0))
    assert model.parallel(a, b)[0, 0, 1] == pytest.approx(20.0)


def test_array_is_its_segments_as_drawn(kit, table):
    found = synthetic(table, {})
    found["corner"]["tt"]["rf_segment"].update({"c_heads": 1.0, "c_per_um": 0.5})
    segment = table["corner"]["tt"]["rf_segment"]["heads"] + table["corner"]["tt"]["rf_segment"]["per_um"] * 4.0
    y = model.abcd_to_y(model.array_twoport(found, "tt", 4.0, {"series": 2, "parallel": 3}, [1e9]))[0]
    # three strings of two segments, 3 fF each with half at each end
    jwc = 2j * math.pi * 1e9 * 1.5e-15
    single = np.array([[1 / segment + jwc, -1 / segment], [-1 / segment, 1 / segment + jwc]])
    middle = single[1, 1] + single[0, 0]
    string = np.array([[single[0, 0] - single[0, 1] ** 2 / middle, -single[0, 1] * single[1, 0] / middle],
                       [-single[1, 0] * single[0, 1] / middle, single[1, 1] - single[1, 0] ** 2 / middle]])
    assert y == pytest.approx(3 * string, rel=1e-9)


# FIGURES

def state(s21, s11):
    s = np.array([[[s11, s21], [s21, s11]]], dtype=complex)
    network = model.to_network(model.series(np.full(1, 1.0)), [1e9])
    network.s = s
    return network


@pytest.mark.parametrize("ref_s11, att_s11", [(0.2, 0.05), (0.05, 0.2)])
def test_worse_s11_is_taken_from_either_state(ref_s11, att_s11):
    found = model.figures({"tt": {"ref": state(0.9, ref_s11), "att": state(0.4, att_s11)}})["tt"]
    assert found["s11_db"][0] == pytest.approx(20 * math.log10(0.2))


def test_step_loss_and_phase_step_sign():
    ref = state(0.9 * np.exp(-0.1j), 0.01)
    att = state(0.4 * np.exp(-0.05j), 0.01)
    found = model.figures({"tt": {"ref": ref, "att": att}})["tt"]
    assert found["step_db"][0] == pytest.approx(20 * math.log10(0.9 / 0.4))
    assert found["ref_il_db"][0] == pytest.approx(-20 * math.log10(0.9))
    assert found["phase_step_deg"][0] == pytest.approx(math.degrees(0.05))


# CELLS

CELL = {"form": "pi", "step_db": 8.0, "segment_l": 5.6, "series": {"series": 1, "parallel": 7},
        "shunt": {"series": 1, "parallel": 4}, "w_bypass": 200.0, "w_pad": 200.0, "w_shunt": 280.0,
        "correction": True, "correction_w": 55.0}


@pytest.mark.parametrize("change", [
    {"form": "tee"},
    {"segment_l": -1.0},
    {"series": {"series": 1}},
    {"shunt": {"series": True, "parallel": 4}},
    {"shunt": {"series": 0, "parallel": 0}},
    {"w_shunt": "wide"},
    {"w_pad": None},
    {"correction": "yes"},
    {"correction_w": float("nan")},
])
def test_garbled_cell_fails(kit, table, change):
    cell = dict(CELL, **change)
    with pytest.raises(model.ModelError):
        model.cell_twoport(kit, quiet(table), cell, "tt", "ref", FREQUENCIES)


def test_missing_key_and_unknown_state_fail(kit, table):
    cell = {key: value for key, value in CELL.items() if key != "w_bypass"}
    with pytest.raises(model.ModelError, match="w_bypass"):
        model.cell_twoport(kit, quiet(table), cell, "tt", "ref", FREQUENCIES)
    with pytest.raises(model.ModelError, match="state"):
        model.cell_twoport(kit, quiet(table), CELL, "tt", "through", FREQUENCIES)


def test_pi_without_devices_is_the_pad_with_its_switches(kit, table):
    # with no capacitance anywhere the reference state is R_ON of the bypass in parallel with the pad path
    found = quiet(table)
    switch = model.SwitchModel(found, "tt", kit)
    segment = table["corner"]["tt"]["rf_segment"]["heads"] + table["corner"]["tt"]["rf_segment"]["per_um"] * 5.6
    cell = dict(CELL, correction=False)
    network = model.cell_twoport(kit, found, cell, "tt", "att", [1e8])
    shunt = segment / 4 + switch.r_on(280.0)
    assert -model.db(network.s[0, 1, 0]) == pytest.approx(pads.pad_loss_db(segment / 7 + switch.r_on(200.0), shunt), abs=1e-6)


FORMS = {
    "t": {"form": "t", "step_db": 8.0, "segment_l": 5.6, "series": {"series": 1, "parallel": 16},
          "shunt": {"series": 1, "parallel": 8}, "w_bypass": 200.0, "w_pad": 150.0, "w_shunt": 90.0,
          "correction": False, "correction_w": 0.0},
    "bridged_t": {"form": "bridged_t", "step_db": 8.0, "segment_l": 5.6, "bridge": {"series": 1, "parallel": 5},
                  "arm": {"series": 2, "parallel": 16}, "shunt": {"series": 1, "parallel": 12}, "w_bypass": 200.0,
                  "w_pad": 150.0, "w_shunt": 90.0, "correction": False, "correction_w": 0.0},
    "switched_path": {"form": "switched_path", "step_db": 8.0, "segment_l": 5.6, "series": {"series": 1, "parallel": 7},
                      "shunt": {"series": 1, "parallel": 3}, "w_bypass": 200.0, "w_pad": 300.0},
}


def by_hand(cell, segment, r_on):
    """Attenuation state of a form with open off switches and no capacitance, cascaded by hand."""
    ohm = {name: segment * cell[name]["series"] / cell[name]["parallel"] for name in ("series", "shunt", "bridge", "arm")
           if name in cell}
    series = lambda value: model.series(np.full(1, value))
    shunt = lambda value: model.shunt(np.full(1, 1 / value))
    pad = r_on(cell["w_pad"])
    if cell["form"] == "t":
        return model.cascade(series(pad + ohm["series"]), shunt(ohm["shunt"] + r_on(cell["w_shunt"])), series(ohm["series"]))
    if cell["form"] == "bridged_t":
        tee = model.cascade(series(ohm["arm"]), shunt(ohm["shunt"] + r_on(cell["w_shunt"])), series(ohm["arm"]))
        return model.cascade(series(pad), model.parallel(series(ohm["bridge"]), tee))
    return model.cascade(series(pad), shunt(ohm["shunt"]), series(ohm["series"]), shunt(ohm["shunt"]), series(pad))


@pytest.mark.parametrize("form", sorted(FORMS))
def test_every_form_joins_its_parts_as_the_netlist_does(kit, table, form):
    found = quiet(table)
    switch = model.SwitchModel(found, "tt", kit)
    line = table["corner"]["tt"]["rf_segment"]
    hand = model.to_network(by_hand(FORMS[form], line["heads"] + line["per_um"] * 5.6, switch.r_on), [1e8])
    network = model.cell_twoport(kit, found, FORMS[form], "tt", "att", [1e8])
    assert network.s[0, 1, 0] == pytest.approx(hand.s[0, 1, 0], abs=1e-7)
    assert network.s[0, 0, 0] == pytest.approx(hand.s[0, 0, 0], abs=1e-7)
    reference = model.cell_twoport(kit, found, FORMS[form], "tt", "ref", [1e8])
    assert -model.db(reference.s[0, 1, 0]) == pytest.approx(pads.pad_loss_db(switch.r_on(200.0), 1e15), abs=1e-4)


def test_predict_covers_every_corner_and_state(kit, table):
    found = quiet(table)
    prediction = model.predict(kit, found, dict(CELL, correction=False))
    assert set(prediction) == {"tt", "ss_hot", "ff_cold"}
    assert all(set(states) == {"ref", "att"} for states in prediction.values())
    assert all(len(figure["step_db"]) == 3 for figure in model.figures(prediction).values())


def test_design_bias_sets_the_feeds(kit, table):
    bias = {"r_gate_l": 2.75, "r_body_l": 5.5, "r_cap_l": 2.75}
    feeds = model.feeds(kit, table, "tt", bias)
    line = table["corner"]["tt"]["bias_resistor"]
    assert feeds["body"] == pytest.approx(line["heads"] + line["per_um"] * 5.5)
    assert model.feeds(kit, table, "tt")["gate"] == kit["switch"]["bias"]
    with pytest.raises(model.ModelError):
        model.feeds(kit, table, "tt", {"r_gate_l": 2.75})


# SUPPLEMENT GUARDS

def capacitances(smallest):
    """Capacitance array of 2 finger counts, 3 frequencies and 3 terminals, every driven one 5 fF but one."""
    c = np.full((2, 3, 3, 3), -1.0)
    for k in range(3):
        c[:, :, k, k] = 5.0
    c[1, 2, 1, 1] = smallest
    return c


@pytest.mark.parametrize("smallest", [0.0, -1e-3, float("nan")])
def test_device_capacitance_not_positive_fails(smallest):
    with pytest.raises(spice.SpiceError, match="tt: the inverted capacitance at g is not positive"):
        model.check_capacitance("tt", "inverted", model.CAPACITOR_TERMINALS, capacitances(smallest))


def test_least_positive_device_capacitance_passes():
    model.check_capacitance("tt", "inverted", model.CAPACITOR_TERMINALS, capacitances(1e-9))


LENGTHS = [0.5, 1.0, 2.0, 4.0, 8.0]


def test_segment_capacitance_just_inside_its_line_passes():
    # 1.2 fF + 0.6 fF/um with the 2 um point raised, residual 0.00994
    assert characterise.line_fit(LENGTHS, [1.5, 1.8, 2.4315, 3.6, 6.0])[2] == pytest.approx(0.00994, abs=1e-5)
    heads, per_um = model.segment_line("tt", LENGTHS, [1.5, 1.8, 2.4315, 3.6, 6.0])
    assert (heads, per_um) == (pytest.approx(1.209, abs=1e-3), pytest.approx(0.599, abs=1e-3))


@pytest.mark.parametrize("femtofarads, figures", [
    ([1.5, 1.8, 2.432, 3.6, 6.0], "slope 0.599 fF/um, residual 0.0101, limit 0.01"),
    ([5.7, 5.4, 4.8, 3.6, 1.2], "slope -0.6 fF/um"),
    ([1.5, 1.8, float("nan"), 3.6, 6.0], "slope nan fF/um, residual nan"),
])
def test_segment_capacitance_off_its_rising_line_fails(femtofarads, figures):
    with pytest.raises(spice.SpiceError, match=r"tt: the segment capacitance is no rising line in length") as error:
        model.segment_line("tt", LENGTHS, femtofarads)
    assert figures in str(error.value)


# SUPPLEMENT, MEASURED

@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("supplement")


@pytest.fixture(scope="module")
def measured(kit, folder):
    return model.load_table(kit, folder)


def test_supplement_gate_capacitance_agrees_with_the_table(kit, measured):
    for corner, entry in measured["corner"].items():
        devices = entry["device_y"]
        at = int(np.argmin(np.abs(np.asarray(devices["frequency"]) - 2e9)))
        # 10 fingers of the switch on, and the 2-finger gate capacitor at vdd, as characterised
        on = np.asarray(devices["on"]["c"])[9, at, 1, 1]
        inverted = np.asarray(devices["inverted"]["c"])[1, at, 1, 1]
        assert on == pytest.approx(entry["switch"]["c_g"] * 100, rel=0.01), corner
        assert inverted == pytest.approx(entry["gate_capacitor"]["c_vdd"], rel=0.01), corner


def test_supplement_segment_capacitance_is_the_drawn_poly_over_field(measured):
    # 0.106 fF/um2 of res_high_po over field oxide at tt, 5.73 um wide, 2.08 um of heads
    line = measured["corner"]["tt"]["rf_segment"]
    assert line["c_per_um"] == pytest.approx(5.73 * 0.106, rel=0.02)
    assert line["c_heads"] == pytest.approx(5.73 * 2.08 * 0.106, rel=0.05)


def test_raw_file_cut_short_fails(measured, folder, tmp_path):
    source = folder / "tt" / model.SWEEP_FILE
    cut = tmp_path / "cut.raw"
    cut.write_bytes(source.read_bytes()[:-16])
    with pytest.raises(model.spice.SpiceError, match="bytes"):
        model.read_raw(cut)


def test_raw_file_without_data_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_text("Title: x\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 1\nNo. Points: 1\n")
    with pytest.raises(model.spice.SpiceError, match="binary"):
        model.read_raw(path)
