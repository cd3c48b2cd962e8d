import copy
import re
from collections import Counter

import klayout.db as db
import pytest

from simstep import characterise, spice
from simstep import kit as kits
from simstep import netlist
from simstep.kit import ROOT
from simstep.layout import draw, mos

KIT = kits.load("sky130")
DESIGN = netlist.load_design(KIT)
PORTS = {"rfin", "rfout", "c", "cb", "vdd", "vss"}
JUNCTION = re.compile(r" ad=\S+ as=\S+ pd=\S+ ps=\S+")
SWITCH = "sky130_fd_pr__nfet_01v8"

BASE = {"step_db": 1.0, "segment_l": 5.6, "w_bypass": 200.0, "w_pad": 200.0, "w_shunt": 280.0,
        "correction": True, "correction_w": 55.0}
CELLS = {
    "pi": dict(BASE, form="pi", series={"series": 1, "parallel": 2}, shunt={"series": 2, "parallel": 1}),
    "pi_padless": dict(BASE, form="pi", series={"series": 0, "parallel": 0}, shunt={"series": 2, "parallel": 1}),
    "t": dict(BASE, form="t", series={"series": 1, "parallel": 2}, shunt={"series": 2, "parallel": 1}),
    "bridged_t": dict(BASE, form="bridged_t", bridge={"series": 1, "parallel": 3}, arm={"series": 1, "parallel": 2},
                      shunt={"series": 2, "parallel": 1}),
    "switched_path": {"form": "switched_path", "step_db": 0.5, "segment_l": 5.6, "w_bypass": 200.0, "w_pad": 300.0,
                      "series": {"series": 1, "parallel": 2}, "shunt": {"series": 3, "parallel": 1}},
}
KEYS = {
    "pi": ["segment_l", "series", "shunt", "w_bypass", "w_pad", "w_shunt", "correction", "correction_w"],
    "t": ["segment_l", "series", "shunt", "w_bypass", "w_pad", "w_shunt", "correction", "correction_w"],
    "bridged_t": ["segment_l", "bridge", "arm", "shunt", "w_bypass", "w_pad", "w_shunt", "correction", "correction_w"],
    "switched_path": ["segment_l", "series", "shunt", "w_bypass", "w_pad"],
}


def design_with(cell_name, **changes):
    design = copy.deepcopy(DESIGN)
    design["cell"] = {"cell": dict(copy.deepcopy(CELLS[cell_name]), **changes)}
    return design


def render(cell_name, drawn_pair=None, **changes):
    return netlist.cell_netlist(KIT, design_with(cell_name, **changes), "cell", drawn_pair)


def devices(text):
    """name -> (terminals, model, parameters) of every instance line."""
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            model = next(k for k, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
            found[words[0][1:]] = (words[1:model], words[model], dict(word.split("=") for word in words[model + 1:]))
    return found


# EXPECTED TOPOLOGIES

def switch(name, d, s, tag, feed):
    return {name: [d, f"g{tag}", s, f"b{tag}"], f"Rg{tag}": [feed, f"g{tag}", "vss"],
            f"Rb{tag}": [f"b{tag}", "vss", "vss"], f"Rw{tag}": [f"w{tag}", "vdd", "vss"]}


def pair(side, x, y):
    return {f"Cx{side}": [x, f"gc{side}", x, f"bc{side}"], f"Cy{side}": [y, f"gc{side}", y, f"bc{side}"],
            f"Rgc{side}": ["vdd", f"gc{side}", "vss"], f"Rbc{side}": [f"bc{side}", "vss", "vss"],
            f"Rwc{side}": [f"wc{side}", "vdd", "vss"]}


def chain(prefix, a, b, series, parallel):
    found = {}
    for string in range(1, parallel + 1):
        nodes = [a] + [f"{prefix.lower()}_{string}_{k}" for k in range(1, series)] + [b]
        for k in range(1, series + 1):
            found[f"{prefix}_{string}_{k}"] = [nodes[k - 1], nodes[k], "vss"]
    return found


EXPECTED = {
    "pi": {**switch("Sb", "rfin", "rfout", "b", "cb"), **switch("Sa", "rfin", "na", "a", "c"),
           **chain("Rs", "na", "rfout", 1, 2), **chain("Rp1", "rfin", "p1", 2, 1), **chain("Rp2", "rfout", "p2", 2, 1),
           **switch("Ssh1", "p1", "vss", "s1", "c"), **switch("Ssh2", "p2", "vss", "s2", "c"),
           **pair("1", "rfin", "p1"), **pair("2", "rfout", "p2")},
    "pi_padless": {**switch("Sb", "rfin", "rfout", "b", "cb"), **switch("Sa", "rfin", "rfout", "a", "c"),
                   **chain("Rp1", "rfin", "p1", 2, 1), **chain("Rp2", "rfout", "p2", 2, 1),
                   **switch("Ssh1", "p1", "vss", "s1", "c"), **switch("Ssh2", "p2", "vss", "s2", "c"),
                   **pair("1", "rfin", "p1"), **pair("2", "rfout", "p2")},
    "t": {**switch("Sb", "rfin", "rfout", "b", "cb"), **switch("Sa", "rfin", "na", "a", "c"),
          **chain("R1a", "na", "m", 1, 2), **chain("R1b", "m", "rfout", 1, 2), **chain("R2", "m", "p1", 2, 1),
          **switch("Ssh1", "p1", "vss", "s1", "c"), **pair("1", "m", "p1")},
    "bridged_t": {**switch("Sb", "rfin", "rfout", "b", "cb"), **switch("Sa", "rfin", "na", "a", "c"),
                  **chain("Rb", "na", "rfout", 1, 3), **chain("Ra1", "na", "m", 1, 2),
                  **chain("Ra2", "m", "rfout", 1, 2), **chain("Rsh", "m", "p1", 2, 1),
                  **switch("Ssh1", "p1", "vss", "s1", "c"), **pair("1", "m", "p1")},
    "switched_path": {**switch("Sb", "rfin", "rfout", "b", "cb"), **switch("Sa1", "rfin", "na", "a1", "c"),
                      **switch("Sa2", "nb", "rfout", "a2", "c"), **chain("Rs", "na", "nb", 1, 2),
                      **chain("Rp1", "na", "vss", 3, 1), **chain("Rp2", "nb", "vss", 3, 1)},
}


# FORMS

@pytest.mark.parametrize("cell_name", sorted(CELLS))
def test_every_form_holds_exactly_its_devices_and_nets(cell_name):
    found = devices(render(cell_name))
    assert {name: terminals for name, (terminals, _, _) in found.items()} == EXPECTED[cell_name]


@pytest.mark.parametrize("cell_name", sorted(CELLS))
def test_no_net_of_a_form_floats(cell_name):
    touches = Counter(node for terminals, _, _ in devices(render(cell_name)).values() for node in terminals)
    wells = {net for net in touches if re.fullmatch(r"w(b|a\d?|s\d|c\d)", net)}
    # a pocket's n-well is no terminal of the kit's nfet, so its tie resistor ends on the well alone
    assert wells and all(touches[net] == 1 for net in wells)
    assert {net: count for net, count in touches.items() if count < 2 and net not in PORTS | wells} == {}


@pytest.mark.parametrize("cell_name", sorted(CELLS))
def test_every_form_uses_the_kit_devices(cell_name):
    for name, (_, model, parameters) in devices(render(cell_name)).items():
        if name.startswith(("S", "C")):
            assert model == SWITCH and {"ad", "as", "pd", "ps"} <= set(parameters)
        elif name.startswith(("Rg", "Rw")) or re.fullmatch(r"Rb(b|a\d?|s\d|c\d)", name):
            assert model == "sky130_fd_pr__res_xhigh_po_0p35" and set(parameters) == {"l"}
        else:
            assert model == "sky130_fd_pr__res_high_po_5p73" and parameters == {"l": "5.6"}


@pytest.mark.parametrize("cell_name", ["pi", "t", "bridged_t"])
def test_forms_without_their_correction_pair(cell_name):
    text = render(cell_name, drawn_pair=False)
    assert ".subckt cell_nocorr " in text
    assert not [name for name in devices(text) if name.startswith(("Cx", "Cy", "Rgc", "Rbc", "Rwc"))]


def test_switched_path_gives_each_pad_switch_w_pad():
    found = devices(render("switched_path"))
    assert found["Sa1"][2]["w"] == found["Sa2"][2]["w"] == "300.0"
    assert found["Sa1"][2]["nf"] == "30"


@pytest.mark.parametrize("cell_name", sorted(CELLS))
def test_ngspice_runs_every_form_in_both_states(cell_name, tmp_path):
    corner = next(corner for corner in KIT.corners() if corner["name"] == "tt")
    lines = ["* both states between 50 ohm ports", *spice.model_header(KIT, corner), render(cell_name)]
    for state, c, cb in (("ref", "0", "vdd"), ("att", "vdd", "0")):
        lines += [f"V{state} src_{state} 0 dc 0 ac 1", f"Rsrc_{state} src_{state} in_{state} 50",
                  f"Rload_{state} out_{state} 0 50", f"X{state} in_{state} out_{state} {c} {cb} vdd 0 cell"]
    lines += ["Vdd vdd 0 {vdd}", ".control", "ac lin 1 2e9 2e9",
              "let loss_ref = -db(2*v(out_ref))", "let loss_att = -db(2*v(out_att))",
              "print loss_ref loss_att", ".endc", ".end"]
    loss = spice.values(spice.run("\n".join(lines), tmp_path), ["loss_ref", "loss_att"])
    assert 0 < loss["loss_ref"] < 1.5
    assert loss["loss_att"] > loss["loss_ref"] + 0.2


# COMMITTED PI CELL

@pytest.mark.parametrize("correction, view", [(None, "step8db"), (False, "step8db_nocorr")])
def test_step8db_is_its_committed_view_apart_from_the_junctions(correction, view):
    text = netlist.cell_netlist(KIT, DESIGN, "step8db", correction)
    committed = (ROOT / "views" / "sky130" / f"{view}.spice").read_text()
    assert JUNCTION.sub("", text) == JUNCTION.sub("", committed)
    assert len(JUNCTION.findall(text)) == (8 if correction is None else 4)


def test_step8db_holds_every_device_of_the_topology():
    text = netlist.cell_netlist(KIT, DESIGN, "step8db")
    names = re.findall(r"^X(\w+)", text, re.M)
    for switch_name in ("Sb", "Sa", "Ssh1", "Ssh2"):
        assert switch_name in names
        suffix = switch_name[1:] if switch_name.startswith("Ssh") else switch_name[1]
        for resistor in ("Rg", "Rb", "Rw"):
            assert f"{resistor}{suffix.replace('sh', 's')}" in names
    assert {"Cx1", "Cy1", "Cx2", "Cy2", "Rgc1", "Rgc2"} <= set(names)
    assert text.count("sky130_fd_pr__nfet_01v8 w=200.0 l=0.15 nf=20") == 2


def test_switch_bodies_and_wells_are_fed_through_resistors():
    text = netlist.cell_netlist(KIT, DESIGN, "step8db")
    for body in ("bb", "ba", "bs1", "bs2"):
        assert re.search(rf"^XRb\w+ {body} vss vss sky130_fd_pr__res_xhigh_po_0p35", text, re.M)
    for well in ("wb", "wa", "ws1", "ws2"):
        assert re.search(rf"^XRw\w+ {well} vdd vss sky130_fd_pr__res_xhigh_po_0p35", text, re.M)


def test_cell_without_correction_pair():
    text = netlist.cell_netlist(KIT, DESIGN, "step8db", correction=False)
    assert ".subckt step8db_nocorr " in text
    assert "XCx1" not in text and "XRgc1" not in text


def test_series_strings_chain_their_segments():
    segments = netlist.array("Rp1", "rfin", "p1", {"series": 3, "parallel": 2})
    assert [(s["a"], s["b"]) for s in segments[:3]] == [("rfin", "rp1_1_1"), ("rp1_1_1", "rp1_1_2"), ("rp1_1_2", "p1")]
    assert len(segments) == 6


# JUNCTIONS

def test_step8db_junctions_by_hand():
    found = devices(netlist.cell_netlist(KIT, DESIGN, "step8db"))
    # 20 fingers of 10 um: 10 drain and 11 source columns, each 0.28 um wide
    assert {key: float(found["Sb"][2][key]) for key in ("ad", "as", "pd", "ps")} == pytest.approx(
        {"ad": 28.0, "as": 30.8, "pd": 205.6, "ps": 226.16})
    # 11 fingers of 5 um: 6 columns on each side
    assert {key: float(found["Cx1"][2][key]) for key in ("ad", "as", "pd", "ps")} == pytest.approx(
        {"ad": 8.4, "as": 8.4, "pd": 63.36, "ps": 63.36})


@pytest.mark.parametrize("w, nf", [(200.0, 20), (30.0, 3), (10.0, 1)])
def test_junctions_are_the_drawn_columns(w, nf):
    layout = draw.new_layout()
    cell, ports = mos.switch(layout, KIT, w, nf)
    dbu = layout.dbu
    diffusion = draw.metal(cell, KIT, "diff")
    columns = sorted((diffusion - draw.metal(cell, KIT, "poly")).each(), key=lambda polygon: polygon.bbox().left)
    assert len(columns) == nf + 1
    drain_metal = [polygon for polygon in draw.metal(cell, KIT, "met1").merged().each()
                   if polygon.bbox().to_dtype(dbu).overlaps(ports["d"])]
    drawn = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for k, column in enumerate(columns):
        side = "d" if (db.Region(column) & db.Region(drain_metal)).area() > column.area() / 2 else "s"
        assert side == ("d" if k % 2 else "s")
        drawn[f"a{side}"] += column.area() * dbu ** 2
        drawn[f"p{side}"] += column.perimeter() * dbu
    assert netlist.junction(KIT, w / nf, nf) == pytest.approx(drawn, abs=1e-6)


# REFUSALS

def test_unknown_form_fails():
    with pytest.raises(netlist.DesignError, match=r"^cell cell: unknown form 'pie' \(known: pi, t, bridged_t"):
        render("pi", form="pie")


@pytest.mark.parametrize("form, key", [(form, key) for form, keys in KEYS.items() for key in keys + ["step_db"]])
def test_missing_key_of_a_form_fails(form, key):
    design = design_with(form)
    del design["cell"]["cell"][key]
    with pytest.raises(netlist.DesignError, match=f"a {form} cell needs {key}$"):
        netlist.cell_netlist(KIT, design, "cell")


@pytest.mark.parametrize("key", ["w_bypass", "w_pad", "w_shunt"])
@pytest.mark.parametrize("width", [200.005, 199.995, 205.0, 5.0, 0.0, -10.0, "200", True])
def test_switch_width_off_the_finger_grid_fails(key, width):
    with pytest.raises(netlist.DesignError, match=f"{key}: .* is not a whole number of 10 um switch fingers"):
        render("t", **{key: width})


@pytest.mark.parametrize("width, nf", [(210.0, 21), (10.0, 1)])
def test_switch_width_on_the_finger_grid_is_drawn(width, nf):
    found = devices(render("bridged_t", w_shunt=width))
    assert (found["Ssh1"][2]["w"], found["Ssh1"][2]["nf"]) == (str(width), str(nf))


@pytest.mark.parametrize("width", [55.005, 54.995, 57.5, 2.5, 0.0])
def test_correction_width_off_the_finger_grid_fails(width):
    with pytest.raises(netlist.DesignError, match="correction_w: .* not a whole number of 5 um gate_capacitor"):
        render("pi", correction_w=width)


def test_correction_width_on_the_finger_grid_is_drawn():
    found = devices(render("t", correction_w=60.0))
    assert (found["Cx1"][2]["w"], found["Cx1"][2]["nf"]) == ("60.0", "12")
    assert "XCx1" not in render("t", drawn_pair=False, correction_w=57.5)


def test_correction_that_is_no_boolean_fails():
    with pytest.raises(netlist.DesignError, match="correction = 1 is neither true nor false"):
        render("pi", correction=1)


def test_shortest_segment_holds_its_heads_to_a_quarter_at_tt():
    line = characterise.load_table(KIT)["corner"]["tt"]["rf_segment"]

    def share(l):
        return line["heads"] / (line["heads"] + line["per_um"] * l)

    assert netlist.shortest_segment(KIT, characterise.load_table(KIT)) == pytest.approx(3.855)
    assert share(3.855) <= 0.25 < share(3.850)


@pytest.mark.parametrize("cell_name", ["pi", "switched_path"])
def test_segment_just_inside_the_head_share_is_drawn(cell_name):
    assert "l=3.855" in render(cell_name, segment_l=3.855)


@pytest.mark.parametrize("cell_name", ["t", "bridged_t"])
@pytest.mark.parametrize("length", [3.85, 0.5])
def test_segment_past_the_head_share_fails(cell_name, length):
    with pytest.raises(netlist.DesignError, match=rf"segment_l = {length:g} um is under 3.855 um, so its heads exceed "
                                                  r"0.25 of the segment at tt"):
        render(cell_name, segment_l=length)


@pytest.mark.parametrize("length", [5.602, 5.6025, 3.8575])
def test_segment_off_the_grid_fails(length):
    with pytest.raises(netlist.DesignError, match=f"segment_l = {length:g} um is off the 0.005 um grid"):
        render("pi", segment_l=length)


@pytest.mark.parametrize("length", [0.0, -5.6, "5.6", None])
def test_segment_that_is_no_length_fails(length):
    with pytest.raises(netlist.DesignError, match="is not a positive length"):
        render("pi", segment_l=length)


@pytest.mark.parametrize("cell_name, key", [("pi", "shunt"), ("t", "series"), ("bridged_t", "arm"),
                                            ("bridged_t", "bridge"), ("switched_path", "shunt")])
@pytest.mark.parametrize("shape, message", [
    ({"series": 1.5, "parallel": 2}, "not a whole number"),
    ({"series": 2.0, "parallel": 2}, "not a whole number"),
    ({"series": 1, "parallel": -1}, "not a whole number"),
    ({"series": True, "parallel": 1}, "not a whole number"),
    ({"series": 0, "parallel": 2}, "has no segments"),
    ({"series": 0, "parallel": 0}, "has no segments"),
    ({"series": 1}, "series and parallel alone"),
    ({"series": 1, "parallel": 1, "mult": 2}, "series and parallel alone"),
    (3, "series and parallel alone"),
])
def test_bad_array_count_fails(cell_name, key, shape, message):
    with pytest.raises(netlist.DesignError, match=f"{key} = .*{message}"):
        render(cell_name, **{key: shape})


def test_array_counts_of_one_are_drawn():
    found = devices(render("t", series={"series": 1, "parallel": 1}, shunt={"series": 1, "parallel": 1}))
    assert sorted(name for name in found if re.fullmatch(r"R\w+_\d+_\d+", name)) == ["R1a_1_1", "R1b_1_1", "R2_1_1"]


@pytest.mark.parametrize("shape", [{"series": 0, "parallel": 1}, {"series": 1, "parallel": 0},
                                   {"series": -1, "parallel": 0}])
def test_pi_without_series_array_takes_both_counts_zero(shape):
    with pytest.raises(netlist.DesignError, match="series = "):
        render("pi", series=shape)


def test_missing_characterisation_table_fails(tmp_path):
    other = kits.Kit(KIT.name, dict(KIT.data, characterisation=str(tmp_path / "none.toml")), KIT.path)
    with pytest.raises(netlist.DesignError, match="no characterisation table"):
        netlist.cell_netlist(other, DESIGN, "step8db")


@pytest.mark.parametrize("change", ["drop", "text"])
def test_garbled_head_share_line_fails(change):
    table = copy.deepcopy(characterise.load_table(KIT))
    if change == "drop":
        del table["corner"]["tt"]["rf_segment"]
    else:
        table["corner"]["tt"]["rf_segment"]["heads"] = "72.8"
    with pytest.raises(netlist.DesignError, match="rf_segment"):
        netlist.shortest_segment(KIT, table)


def test_unknown_cell_fails():
    with pytest.raises(netlist.DesignError):
        netlist.cell_netlist(KIT, DESIGN, "step9db")


def test_garbled_design_fails(tmp_path):
    path = tmp_path / "att5_sky130.toml"
    path.write_text("kit = \"sky130\"\n[cell.step8db\n")
    with pytest.raises(netlist.DesignError):
        netlist.load_design(KIT, path)


def test_design_of_another_kit_fails(tmp_path):
    path = tmp_path / "att5_sky130.toml"
    path.write_text("kit = \"nokit\"\n")
    with pytest.raises(netlist.DesignError, match="nokit"):
        netlist.load_design(KIT, path)
