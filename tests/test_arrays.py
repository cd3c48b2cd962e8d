import copy

import pytest

from simstep import arrays, characterise, netlist, spice
from simstep import kit as kits

KIT = kits.load("sky130")
CORNERS = [corner["name"] for corner in KIT.corners()]
DEVICE = KIT["devices"]["rf_resistor"]
DESIGN = netlist.load_design(KIT)
STEP8DB = netlist.cell_netlist(KIT, DESIGN, "step8db")
DRAWN = arrays.read_arrays(STEP8DB, DEVICE)
LENGTH = DESIGN["cell"]["step8db"]["segment_l"]
VOLTS = 0.01


@pytest.fixture(scope="module")
def table():
    return characterise.load_table(KIT)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """{corner: {array: ohm}} from one ngspice run per corner, the arrays built from the netlist's own segments."""
    found = {}

    def measure(corner_name):
        if corner_name not in found:
            corner = next(corner for corner in KIT.corners() if corner["name"] == corner_name)
            lines = [f"* step8db arrays at {corner_name}", *spice.model_header(KIT, corner)]
            for name, array in DRAWN.items():
                node = {array.end: "0"}
                for segment in array.segments:
                    a, b = (node.get(n, f"{name}_{n}") for n in (segment.a, segment.b))
                    lines.append(f"X{name}_{segment.name} {a} {b} 0 {DEVICE} l={segment.l:g}")
                lines.append(f"v{name} {name}_{array.start} 0 dc {VOLTS}")
            lines += [".control", "op"]
            for name in DRAWN:
                lines += [f"let r_{name.lower()} = {VOLTS}/(-i(v{name}))", f"print r_{name.lower()}"]
            lines += [".endc", ".end"]
            output = spice.run("\n".join(lines), tmp_path_factory.mktemp(corner_name))
            values = spice.values(output, [f"r_{name.lower()}" for name in DRAWN])
            found[corner_name] = {name: values[f"r_{name.lower()}"] for name in DRAWN}
        return found[corner_name]

    return measure


# DRAWN ARRAYS AGAINST NGSPICE

def test_step8db_draws_its_three_arrays_as_designed():
    cell = DESIGN["cell"]["step8db"]
    assert sorted(DRAWN) == ["Rp1", "Rp2", "Rs"]
    for name, shape in (("Rs", cell["series"]), ("Rp1", cell["shunt"]), ("Rp2", cell["shunt"])):
        assert (DRAWN[name].series, DRAWN[name].parallel) == (shape["series"], shape["parallel"])
        assert arrays.check_array(DRAWN[name].pairs) == cell["segment_l"]
    assert (DRAWN["Rs"].start, DRAWN["Rs"].end) == ("na", "rfout")
    assert (DRAWN["Rp1"].start, DRAWN["Rp1"].end) == ("rfin", "p1")


@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("name", sorted(DRAWN))
def test_array_model_holds_to_ngspice(table, simulated, name, corner_name):
    array = DRAWN[name]
    model = arrays.array_ohm(table, corner_name, arrays.check_array(array.pairs), array.series, array.parallel)
    assert model == pytest.approx(simulated(corner_name)[name], rel=0.01)


def test_series_and_parallel_scale_the_segment(table):
    segment = arrays.segment_ohm(table, "tt", 4.2)
    assert arrays.array_ohm(table, "tt", 4.2, 3, 2) == pytest.approx(1.5 * segment)
    assert arrays.array_ohm(table, "tt", 4.2, 2, 3) == pytest.approx(segment * 2 / 3)


@pytest.mark.parametrize("series, parallel", [(0, 1), (1, 0), (1.5, 2), (True, 1)])
def test_array_of_no_whole_segments_fails(table, series, parallel):
    with pytest.raises(ValueError, match="whole number"):
        arrays.array_ohm(table, "tt", 4.2, series, parallel)


# MIXED LENGTHS

def test_mixed_lengths_name_the_odd_segment_last():
    with pytest.raises(ValueError, match=r"Rs_3_1 \(3 um\) differ from the array's 4.2 um"):
        arrays.check_array([("Rs_1_1", 4.2), ("Rs_2_1", 4.2), ("Rs_3_1", 3.0)])


def test_mixed_lengths_name_the_odd_segment_first():
    with pytest.raises(ValueError, match=r"Rs_1_1 \(3 um\) differ from the array's 4.2 um"):
        arrays.check_array([("Rs_1_1", 3.0), ("Rs_2_1", 4.2), ("Rs_3_1", 4.2)])


def test_mixed_lengths_without_majority_fail():
    with pytest.raises(ValueError, match="no majority: Rp1_1_1 4.2 um, Rp1_2_1 4.3 um"):
        arrays.check_array([("Rp1_1_1", 4.2), ("Rp1_2_1", 4.3)])


def test_lengths_just_past_the_tolerance_fail():
    assert arrays.check_array([("Rs_1_1", 4.2), ("Rs_2_1", 4.2 + 0.9e-6), ("Rs_3_1", 4.2)]) == 4.2
    assert arrays.check_array([("Rs_1_1", 4.2), ("Rs_2_1", 4.2 - 0.9e-6), ("Rs_3_1", 4.2)]) == 4.2
    with pytest.raises(ValueError, match="Rs_2_1"):
        arrays.check_array([("Rs_1_1", 4.2), ("Rs_2_1", 4.2 + 1.1e-6), ("Rs_3_1", 4.2)])
    with pytest.raises(ValueError, match="Rs_2_1"):
        arrays.check_array([("Rs_1_1", 4.2), ("Rs_2_1", 4.2 - 1.1e-6), ("Rs_3_1", 4.2)])


def test_empty_array_fails():
    with pytest.raises(ValueError, match="no segments"):
        arrays.check_array([])


def test_mixed_lengths_in_a_netlist_fail():
    text = STEP8DB.replace(f"XRp2_2_1 rfout p2 vss sky130_fd_pr__res_high_po_5p73 l={LENGTH:g}",
                           "XRp2_2_1 rfout p2 vss sky130_fd_pr__res_high_po_5p73 l=3.9")
    assert text != STEP8DB
    drawn = arrays.read_arrays(text, DEVICE)
    assert arrays.check_array(drawn["Rp1"].pairs) == LENGTH
    with pytest.raises(ValueError, match=r"Rp2_2_1 \(3.9 um\)"):
        arrays.check_array(drawn["Rp2"].pairs)


# READING A NETLIST

def test_series_strings_are_read_in_order():
    segments = netlist.array("Rp1", "rfin", "p1", {"series": 3, "parallel": 2})
    text = "\n".join(f"X{s['name']} {s['a']} {s['b']} vss {DEVICE} l=2.5" for s in reversed(segments))
    drawn = arrays.read_arrays(text, DEVICE)["Rp1"]
    assert (drawn.series, drawn.parallel, drawn.start, drawn.end) == (3, 2, "rfin", "p1")
    assert [segment.name for segment in drawn.segments] == ["Rp1_1_1", "Rp1_1_2", "Rp1_1_3", "Rp1_2_1", "Rp1_2_2", "Rp1_2_3"]


@pytest.mark.parametrize("old, new, message", [
    ("XRs_4_1 na rfout vss", "XRs_4_1 na rfout", "three terminals"),
    (f"res_high_po_5p73 l={LENGTH:g}\nXRs_3_1", f"res_high_po_5p73 l={LENGTH:g}u\nXRs_3_1",
     f"cannot read the parameter l={LENGTH:g}u"),
    (f"res_high_po_5p73 l={LENGTH:g}\nXRs_3_1", f"res_high_po_5p73 l={LENGTH:g} mult=2\nXRs_3_1", "takes l alone"),
    (f"res_high_po_5p73 l={LENGTH:g}\nXRs_3_1", "res_high_po_5p73\nXRs_3_1", "takes l alone"),
    ("XRs_3_1 na rfout", "XRs_9_1 na rfout", "Rs_3_1 is missing"),
    ("XRs_3_1 na rfout", "XRs_2_1 na rfout", "appears twice"),
    ("XRs_3_1 na rfout", "XRs_3_1 na rfin", "string 3 does not run from na to rfout"),
    ("XRs_3_1 na rfout", "XRx_3_1 na rfout", "outside the arrays"),
])
def test_garbled_array_lines_fail(old, new, message):
    assert old in STEP8DB
    with pytest.raises(ValueError, match=message):
        arrays.read_arrays(STEP8DB.replace(old, new, 1), DEVICE)


def test_broken_chain_fails():
    text = "\n".join([f"XRs_1_1 na m1 vss {DEVICE} l=2", f"XRs_1_2 m2 rfout vss {DEVICE} l=2"])
    with pytest.raises(ValueError, match="Rs_1_2 does not continue from Rs_1_1"):
        arrays.read_arrays(text, DEVICE)


def test_continuation_lines_are_joined():
    text = f"XRs_1_1 na rfout vss {DEVICE}\n+ l=4.2\n"
    assert arrays.read_arrays(text, DEVICE)["Rs"].pairs == [("Rs_1_1", 4.2)]


# EVERY FORM

SHAPES = {
    "pi": {"series": {"series": 1, "parallel": 3}, "shunt": {"series": 2, "parallel": 1}},
    "t": {"series": {"series": 2, "parallel": 1}, "shunt": {"series": 1, "parallel": 3}},
    "bridged_t": {"bridge": {"series": 1, "parallel": 3}, "arm": {"series": 1, "parallel": 2},
                  "shunt": {"series": 3, "parallel": 1}},
    "switched_path": {"series": {"series": 1, "parallel": 2}, "shunt": {"series": 3, "parallel": 2}},
}
ARRAYS = {
    "pi": {"Rs": ("na", "rfout", "series"), "Rp1": ("rfin", "p1", "shunt"), "Rp2": ("rfout", "p2", "shunt")},
    "t": {"R1a": ("na", "m", "series"), "R1b": ("m", "rfout", "series"), "R2": ("m", "p1", "shunt")},
    "bridged_t": {"Rb": ("na", "rfout", "bridge"), "Ra1": ("na", "m", "arm"), "Ra2": ("m", "rfout", "arm"),
                  "Rsh": ("m", "p1", "shunt")},
    "switched_path": {"Rs": ("na", "nb", "series"), "Rp1": ("na", "vss", "shunt"), "Rp2": ("nb", "vss", "shunt")},
}


def form_netlist(form, segment_l=4.2):
    cell = dict(DESIGN["cell"]["step8db"], form=form, segment_l=segment_l, **copy.deepcopy(SHAPES[form]))
    if form == "switched_path":
        for key in ("w_shunt", "correction", "correction_w"):
            del cell[key]
    return netlist.cell_netlist(KIT, dict(DESIGN, cell={"cell": cell}), "cell")


def test_groups_are_the_array_prefixes_of_every_form():
    assert set(arrays.GROUPS) == {prefix for form in netlist.FORMS.values() for prefix, *_ in form.arrays}
    assert set(arrays.GROUPS) == {prefix for prefixes in ARRAYS.values() for prefix in prefixes}


@pytest.mark.parametrize("form", sorted(ARRAYS))
def test_arrays_of_every_form_read_back(form):
    drawn = arrays.read_arrays(form_netlist(form), DEVICE)
    assert sorted(drawn) == sorted(ARRAYS[form])
    for prefix, (start, end, key) in ARRAYS[form].items():
        shape = SHAPES[form][key]
        assert (drawn[prefix].series, drawn[prefix].parallel) == (shape["series"], shape["parallel"])
        assert (drawn[prefix].start, drawn[prefix].end) == (start, end)
        assert arrays.check_array(drawn[prefix].pairs) == 4.2


def test_pi_without_series_array_reads_its_shunt_arrays_alone():
    cell = dict(DESIGN["cell"]["step8db"], series={"series": 0, "parallel": 0})
    text = netlist.cell_netlist(KIT, dict(DESIGN, cell={"cell": cell}), "cell")
    assert sorted(arrays.read_arrays(text, DEVICE)) == ["Rp1", "Rp2"]


def test_bridge_is_not_confused_with_the_body_resistors():
    text = form_netlist("bridged_t")
    assert "XRbb bb vss vss" in text
    assert [segment.name for segment in arrays.read_arrays(text, DEVICE)["Rb"].segments] == ["Rb_1_1", "Rb_2_1",
                                                                                             "Rb_3_1"]


@pytest.mark.parametrize("form, old, new, message", [
    ("t", "XR2_1_1 m p1", "XR3_1_1 m p1", "R3_1_1.*outside the arrays"),
    ("t", "XR2_2_1 m p1", "XR2_2_1 m m", "R2: string 2 does not run from m to p1"),
    ("bridged_t", "XRsh_1_2 rsh_1_1 rsh_1_2", "XRsh_1_2 rsh_1_2 rsh_1_2", "Rsh_1_2 does not continue from Rsh_1_1"),
    ("bridged_t", "XRa2_2_1 m rfout", "XRa2_3_1 m rfout", "Ra2_2_1 is missing"),
    ("bridged_t", "XRb_3_1 na rfout vss", "XRb_3_1 na rfout", "three terminals"),
    ("switched_path", "XRp2_2_3 rp2_2_2 vss vss", "XRp2_2_3 rp2_2_2 vss vss vss", "three terminals"),
    ("switched_path", "XRs_2_1 na nb vss sky130_fd_pr__res_high_po_5p73 l=4.2",
     "XRs_2_1 na nb vss sky130_fd_pr__res_high_po_5p73 l=4.2 w=5.73", "takes l alone"),
])
def test_garbled_arrays_of_every_form_fail(form, old, new, message):
    text = form_netlist(form)
    assert old in text
    with pytest.raises(ValueError, match=message):
        arrays.read_arrays(text.replace(old, new, 1), DEVICE)


@pytest.mark.parametrize("form, prefix, segment", [("t", "R2", "R2_2_1"), ("bridged_t", "Rsh", "Rsh_1_3"),
                                                   ("switched_path", "Rp1", "Rp1_1_2")])
def test_mixed_lengths_of_every_form_fail(form, prefix, segment):
    text = form_netlist(form)
    line = next(line for line in text.splitlines() if line.startswith(f"X{segment} "))
    drawn = arrays.read_arrays(text.replace(line, line.replace("l=4.2", "l=3.9")), DEVICE)
    with pytest.raises(ValueError, match=rf"{segment} \(3.9 um\) differ from the array's 4.2 um"):
        arrays.check_array(drawn[prefix].pairs)


# MISSING OR GARBLED TABLE

def test_missing_table_fails(tmp_path):
    other = kits.Kit(KIT.name, dict(KIT.data, characterisation=str(tmp_path / "none.toml")), KIT.path)
    with pytest.raises(characterise.TableError, match="no characterisation table"):
        characterise.load_table(other)


def test_table_without_the_corner_fails(table):
    with pytest.raises(ValueError, match="no rf_segment line at corner nocorner"):
        arrays.array_ohm(table, "nocorner", 4.2, 1, 6)
    with pytest.raises(ValueError, match="no rf_segment line"):
        arrays.array_ohm({}, "tt", 4.2, 1, 6)


@pytest.mark.parametrize("key, value", [("heads", "72.8"), ("per_um", float("nan")), ("per_um", None)])
def test_garbled_table_fails(table, key, value):
    garbled = copy.deepcopy(table)
    if value is None:
        del garbled["corner"]["tt"]["rf_segment"][key]
    else:
        garbled["corner"]["tt"]["rf_segment"][key] = value
    with pytest.raises(ValueError, match="rf_segment"):
        arrays.array_ohm(garbled, "tt", 4.2, 1, 6)
