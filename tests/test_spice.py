import pytest

from simstep import kit as kits
from simstep import spice

DIVIDER = """* divider
r1 a b 1k
r2 b 0 3k
v1 a 0 dc 1
.control
op
let vb = v(b)
print vb
{extra}
.endc
.end
"""


@pytest.fixture(scope="module")
def kit():
    return kits.load("sky130")


@pytest.fixture(scope="module")
def corners(kit):
    return {corner["name"]: corner for corner in kit.corners()}


# MODEL HEADER

def test_typical_header_loads_the_tt_section_with_whole_paths(kit, corners):
    lines = spice.model_header(kit, corners["tt"])
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert includes and all(path.startswith(str(kit.model_library.parent)) for path in includes)
    assert any(path.endswith("parameters_fet_tt.spice") for path in includes)
    assert any(path.endswith("parameters_res_nom.spice") for path in includes)
    assert any(path.endswith("res_typical__cap_typical.spice") for path in includes)
    assert lines[-2:] == [".temp 27", ".param vdd=1.8"]


@pytest.mark.parametrize("name, process, passive", [("ss_hot", "ss", "high"), ("ff_cold", "ff", "low")])
def test_extreme_headers_swap_in_the_passive_corner(kit, corners, name, process, passive):
    text = "\n".join(spice.model_header(kit, corners[name]))
    assert f"parameters_fet_{process}.spice" in text
    assert f"parameters_res_{passive}.spice" in text and f"parameters_cap_{passive}.spice" in text
    assert f"rescap/res_{passive}__cap_{passive}.spice" in text
    assert "res_nom" not in text and "cap_nom" not in text and "typical" not in text


def test_mismatch_header_takes_the_mm_section(kit, corners):
    lines = spice.model_header(kit, corners["tt"], mismatch=True)
    assert ".param MC_MM_SWITCH=1" in lines and ".param MC_MM_SWITCH=0" not in lines


# PASSIVE CORNERS

def test_locked_tt_corner_without_passives_is_typical(kit, corners):
    assert "res" not in corners["tt"] and "cap" not in corners["tt"]
    assert spice.passives(corners["tt"]) == ("typ", "typ")


def test_tt_corner_with_passives_swaps_them_in(kit, corners):
    text = "\n".join(spice.model_header(kit, dict(corners["tt"], res="high", cap="low")))
    assert "parameters_fet_tt.spice" in text and "rescap/res_high__cap_low.spice" in text
    assert "typical" not in text


@pytest.mark.parametrize("name, drop, missing", [("ss_hot", ("res", "cap"), "res"), ("ss_hot", ("cap",), "cap"),
                                                 ("ff_cold", ("res",), "res")])
def test_corner_without_its_passives_fails(kit, corners, name, drop, missing):
    corner = {key: value for key, value in corners[name].items() if key not in drop}
    with pytest.raises(spice.SpiceError, match=rf"^corner {name} gives no {missing} \(only a tt corner") as error:
        spice.model_header(kit, corner)
    assert "\n" not in str(error.value)


def test_tt_corner_with_one_passive_fails(kit, corners):
    with pytest.raises(spice.SpiceError, match=r"^corner tt gives no cap \("):
        spice.model_header(kit, dict(corners["tt"], res="high"))


def test_corner_of_another_process_without_passives_fails(kit, corners):
    corner = dict(corners["tt"], name="sf_cold", process="sf")
    with pytest.raises(spice.SpiceError, match="^corner sf_cold gives no res "):
        spice.model_header(kit, corner)


@pytest.mark.parametrize("key, value", [("res", "medium"), ("cap", "typ"), ("res", "High"), ("cap", None), ("res", 1)])
def test_garbled_passive_corner_fails(kit, corners, key, value):
    with pytest.raises(spice.SpiceError, match=rf"^corner ss_hot: {key} = .* is not one of low, high$"):
        spice.model_header(kit, dict(corners["ss_hot"], **{key: value}))


def test_unknown_process_fails(kit, corners):
    with pytest.raises(spice.SpiceError, match="no section"):
        spice.model_header(kit, dict(corners["tt"], process="xx"))


def test_missing_model_library_fails(kit, corners):
    other = kits.Kit("nokit", dict(kit.data, pdk="nokit"), kit.path)
    with pytest.raises(spice.SpiceError, match="no model library"):
        spice.model_header(other, corners["tt"])


# RUNS

def test_run_reads_a_printed_value(tmp_path):
    output = spice.run(DIVIDER.format(extra=""), tmp_path)
    assert spice.values(output, ["vb"])["vb"] == pytest.approx(0.75)
    assert (tmp_path / ".spiceinit").read_text().split("\n")[:3] == spice.SPICE_INIT


def test_run_writes_and_reads_a_table(tmp_path):
    extra = "set wr_singlescale\nset wr_vecnames\ndc v1 0 1 0.5\nlet vb = v(b)\nwrdata sweep.txt vb"
    spice.run(DIVIDER.format(extra=extra), tmp_path, outputs=("sweep.txt",))
    columns = spice.table(tmp_path / "sweep.txt", ["v-sweep", "vb"])
    assert columns["vb"] == pytest.approx([0, 0.375, 0.75])


def test_error_line_fails(tmp_path):
    deck = DIVIDER.format(extra="").replace("r2 b 0 3k", "x2 b 0 nothere")
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        spice.run(deck, tmp_path)


def test_missing_vector_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="nothere is not available"):
        spice.run(DIVIDER.format(extra="print v(nothere)"), tmp_path)


def test_nonzero_exit_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="exited with code 3"):
        spice.run(DIVIDER.format(extra="quit 3"), tmp_path)


def test_missing_output_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="wrote no sweep.txt"):
        spice.run(DIVIDER.format(extra=""), tmp_path, outputs=("sweep.txt",))


def test_stale_output_is_not_taken(tmp_path):
    (tmp_path / "sweep.txt").write_text("v-sweep vb\n0 1\n")
    with pytest.raises(spice.SpiceError, match="wrote no sweep.txt"):
        spice.run(DIVIDER.format(extra=""), tmp_path, outputs=("sweep.txt",))


def test_error_lines_are_found():
    text = "Circuit: * x\nError: unknown subckt: x1 a 0 nothere\nvb = 1.0\n    Simulation interrupted due to error!\n"
    assert spice.errors(text) == ["Error: unknown subckt: x1 a 0 nothere", "Simulation interrupted due to error!"]
    assert spice.errors("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nerror = 1.0\n") == []


# PRINTED VALUES

def test_values_read_names_and_numbers():
    found = spice.values("r_on = 7.614398e+00\nc_off = 2.2e-14\n", ["r_on", "c_off"])
    assert found == {"r_on": 7.614398, "c_off": 2.2e-14}


@pytest.mark.parametrize("text", ["r_on = 7.6.1e+00\n", "r_on = 7.6e+00,0.0e+00\n", "r_on = nan\n", "r_on = \n",
                                  "r_on = 7.6 ohm\n", "r_on = inf\n"])
def test_garbled_value_fails(text):
    with pytest.raises(spice.SpiceError, match="cannot read r_on"):
        spice.values(text, ["r_on"])


def test_missing_value_fails():
    with pytest.raises(spice.SpiceError, match="no value of c_g"):
        spice.values("r_on = 7.6\n", ["r_on", "c_g"])


# TABLES

def test_table_reads_columns(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" v-sweep  id \n 0.0e+00  1.0e-03 \n 1.0e-01  2.0e-03 \n")
    assert spice.table(path, ["id", "v-sweep"]) == {"id": [1e-3, 2e-3], "v-sweep": [0.0, 0.1]}


@pytest.mark.parametrize("text, message", [
    ("", "no rows"),
    ("v-sweep id\n", "no rows"),
    ("v-sweep vb\n0 1\n", "no column id"),
    ("v-sweep id\n0 1\n0.1\n", "line 3"),
    ("v-sweep id\n0 1\n0.1 2e-3x\n", "line 3"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.table(path, ["v-sweep", "id"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.table(tmp_path / "none.txt", ["id"])
