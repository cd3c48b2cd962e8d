import subprocess
import sys

import pytest

from simstep import kit as kits
from simstep.junction import junction
from simstep.kit import ROOT

KIT_FILE = ROOT / "simstep/kits/sky130.toml"


def test_sky130_loads_with_its_locked_corners():
    kit = kits.load("sky130")
    assert kit.layer("met1") == (68, 20)
    assert [corner["name"] for corner in kit.corners()] == ["tt", "ss_hot", "ff_cold"]


def test_unknown_kit_is_refused():
    with pytest.raises(kits.KitError, match="no kit named nokit"):
        kits.load("nokit")


@pytest.mark.parametrize("command", ["build", "characterise"])
def test_unknown_kit_exits_with_one_line(command):
    done = subprocess.run([sys.executable, "-m", "simstep", command, "--kit", "nokit"],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert done.stderr.strip().count("\n") == 0
    assert "nokit" in done.stderr


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(kits.KitError):
        kits.load("sky130", folder=tmp_path)


def test_garbled_kit_file_fails(tmp_path):
    (tmp_path / "sky130.toml").write_text("name = \"sky130\"\n[layers\nmet1 = [68, 20]\n")
    with pytest.raises(kits.KitError, match="cannot read"):
        kits.load("sky130", folder=tmp_path)


def test_kit_file_without_its_tables_fails(tmp_path):
    (tmp_path / "sky130.toml").write_text("name = \"sky130\"\npdk = \"sky130A\"\n")
    with pytest.raises(kits.KitError, match="sky130.toml: limits is missing"):
        kits.load("sky130", folder=tmp_path)


def test_kit_file_of_another_name_fails(tmp_path):
    text = (ROOT / "simstep/kits/sky130.toml").read_text().replace('name = "sky130"', 'name = "nokit"', 1)
    (tmp_path / "sky130.toml").write_text(text)
    with pytest.raises(kits.KitError, match="names itself nokit"):
        kits.load("sky130", folder=tmp_path)


# TYPES AND TABLES OF A COPIED KIT FILE

def edited(tmp_path, table, key, value):
    """The kit file copied to tmp_path with the line of one key of one table set to value (None drops it)."""
    text = KIT_FILE.read_text()
    at = text.index(f"\n{key} = ", text.index(f"\n[{table}]\n")) + 1
    end = text.index("\n", at) + 1
    (tmp_path / "sky130.toml").write_text(text[:at] + ("" if value is None else f"{key} = {value}\n") + text[end:])
    return tmp_path


def dropped(tmp_path, table, instead=""):
    """The kit file copied to tmp_path without one table, and with `instead` at its end."""
    text = KIT_FILE.read_text()
    start = text.index(f"\n[{table}]\n")
    end = text.find("\n[", start + 1)
    (tmp_path / "sky130.toml").write_text(text[:start] + (text[end:] if end > 0 else "\n") + instead)
    return tmp_path


@pytest.mark.parametrize("table, key, value, message", [
    ("switch", "finger_w", '"ten"', 'switch.finger_w is "ten", not a number'),
    ("rf_segment", "max_head_share", "true", "rf_segment.max_head_share is True, not a number"),
    ("bias_resistor", "w", "nan", "bias_resistor.w is nan, not a number"),
    ("gate_capacitor", "fingers", "2.5", "gate_capacitor.fingers is 2.5, not a whole number"),
    ("gate_capacitor", "w", "{ um = 10.0 }", "gate_capacitor.w is {'um': 10.0}, not a number"),
    ("isolation", "dnwell_grow", '"1.03"', 'isolation.dnwell_grow is "1.03", not a number'),
    ("rules.mos", "licon", '"x"', 'rules.mos.licon is "x", not a number'),
    ("rules.resistor", "slot", "[]", "rules.resistor.slot is [], not a number"),
    ("rules.metal", "met1", '{ width = "0.14" }', 'rules.metal.met1.width is "0.14", not a number'),
    ("rules.metal", "met2", "0.14", "rules.metal.met2 is 0.14, not a table"),
    ("rules.via", "mcon", "{ below = 3 }", "rules.via.mcon.below is 3, not a name"),
    ("rules.via", "via1", '"met1"', 'rules.via.via1 is "met1", not a table'),
    ("rules.tiler", "column_contacts", "1.0", "rules.tiler.column_contacts is 1.0, not a whole number"),
    ("layers", "met1", "[68]", "layers.met1 is [68], not a layer and datatype pair"),
    ("devices", "switch", "1", "devices.switch is 1, not a name"),
    ("switch", "bias", None, "switch.bias is missing"),
])
def test_value_of_the_wrong_type_names_its_key(tmp_path, table, key, value, message):
    with pytest.raises(kits.KitError) as error:
        kits.load("sky130", edited(tmp_path, table, key, value))
    assert str(error.value).endswith(f"sky130.toml: {message}")
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("table", ["gate_capacitor", "isolation", "rules.mos", "rules.tiler"])
def test_missing_table_names_its_key(tmp_path, table):
    with pytest.raises(kits.KitError, match=rf"sky130.toml: {table} is missing$"):
        kits.load("sky130", dropped(tmp_path, table))


def test_rule_table_that_is_a_number_names_its_key(tmp_path):
    with pytest.raises(kits.KitError, match=r"sky130.toml: rules.mos is 1, not a table$"):
        kits.load("sky130", dropped(tmp_path, "rules.mos", instead="\n[rules]\nmos = 1\n"))


def test_rule_missing_where_it_is_used_names_its_key(tmp_path):
    kit = kits.load("sky130", edited(tmp_path, "rules.mos", "licon_to_gate", None))
    with pytest.raises(kits.KitError, match=r"sky130.toml: rules.mos.licon_to_gate is missing$") as error:
        junction(kit, 10.0, 2)
    assert isinstance(error.value, KeyError)


def test_size_command_on_a_malformed_kit_exits_with_one_line(tmp_path):
    folder = edited(tmp_path, "rules.mos", "licon", '"x"')
    done = subprocess.run([sys.executable, "-m", "simstep", "size", "--step", "4", "--kit", "sky130",
                           "--kit-folder", str(folder)], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert done.stderr.strip().count("\n") == 0
    assert 'rules.mos.licon is "x", not a number' in done.stderr


# CROSS CORNERS

def test_sky130_cross_corners_pair_each_mos_corner_with_the_opposite_passives():
    corners = {corner["name"]: corner for corner in kits.load("sky130").cross_corners()}
    assert corners == {
        "ss_lowres": dict(name="ss_lowres", process="ss", vdd=1.62, temp=85, res="low", cap="low"),
        "ff_highres": dict(name="ff_highres", process="ff", vdd=1.98, temp=-40, res="high", cap="high"),
    }


def cross_edited(tmp_path, index, key, value):
    """The kit file copied to tmp_path with one key of its index-th cross corner set to value (None drops it)."""
    text = KIT_FILE.read_text()
    start = -1
    for _ in range(index + 1):
        start = text.index("\n[[cross_corner]]\n", start + 1)
    at = text.index(f"\n{key} = ", start) + 1
    end = text.index("\n", at) + 1
    (tmp_path / "sky130.toml").write_text(text[:at] + ("" if value is None else f"{key} = {value}\n") + text[end:])
    return tmp_path


@pytest.mark.parametrize("index, key, value, message", [
    (0, "res", None, "cross_corner[0].res is missing"),
    (1, "name", None, "cross_corner[1].name is missing"),
    (1, "temp", '"-40"', 'cross_corner[1].temp is "-40", not a number'),
    (0, "temp", "nan", "cross_corner[0].temp is nan, not a number"),
    (0, "vdd", "true", "cross_corner[0].vdd is True, not a positive number"),
    (1, "vdd", "0", "cross_corner[1].vdd is 0, not a positive number"),
    (0, "name", "3", "cross_corner[0].name is 3, not a name"),
    (1, "name", '"ff highres"', 'cross_corner[1].name is "ff highres", not a name'),
    (0, "process", '"sss"', 'cross_corner[0].process is "sss", not a process (tt, ss, ff, sf, fs)'),
    (1, "process", '"FF"', 'cross_corner[1].process is "FF", not a process (tt, ss, ff, sf, fs)'),
    (0, "res", '"typ"', 'cross_corner[0].res is "typ", not a passive corner (low, high)'),
    (1, "cap", '"hi"', 'cross_corner[1].cap is "hi", not a passive corner (low, high)'),
    (0, "cap", '["low"]', "cross_corner[0].cap is ['low'], not a passive corner (low, high)"),
    (1, "name", '"ss_lowres"', 'cross_corner[1].name "ss_lowres" is given twice'),
])
def test_cross_corner_of_the_wrong_type_names_its_key(tmp_path, index, key, value, message):
    with pytest.raises(kits.KitError) as error:
        kits.load("sky130", cross_edited(tmp_path, index, key, value))
    assert str(error.value).endswith(f"sky130.toml: {message}")
    assert "\n" not in str(error.value)


def test_cross_corner_with_an_unknown_key_is_refused(tmp_path):
    folder = cross_edited(tmp_path, 1, "temp", "-40\ntemperature = 125")
    with pytest.raises(kits.KitError, match=r"sky130.toml: cross_corner\[1\].temperature is not a key of a cross corner"):
        kits.load("sky130", folder)


@pytest.mark.parametrize("value, shown", [("1", "1"), ("[]", "[]"), ('["ss_lowres"]', "['ss_lowres']")])
def test_cross_corner_that_is_not_an_array_of_tables_is_refused(tmp_path, value, shown):
    text = KIT_FILE.read_text()
    (tmp_path / "sky130.toml").write_text(f"cross_corner = {value}\n" + text[:text.index("\n[[cross_corner]]\n")])
    with pytest.raises(kits.KitError) as error:
        kits.load("sky130", tmp_path)
    assert str(error.value).endswith(f"sky130.toml: cross_corner is {shown}, not an array of tables")


def test_kit_without_cross_corners_has_none_to_give(tmp_path):
    text = KIT_FILE.read_text()
    (tmp_path / "sky130.toml").write_text(text[:text.index("\n[[cross_corner]]\n")])
    kit = kits.load("sky130", tmp_path)
    with pytest.raises(kits.KitError, match="kit sky130 has no cross_corner"):
        kit.cross_corners()


@pytest.mark.parametrize("name", ["tt", "ss_hot", "ff_cold"])
def test_cross_corner_named_as_a_locked_corner_is_refused(tmp_path, name):
    kit = kits.load("sky130", cross_edited(tmp_path, 1, "name", f'"{name}"'))
    with pytest.raises(kits.KitError, match=f"cross corner {name} has the name of a locked corner"):
        kit.cross_corners()


