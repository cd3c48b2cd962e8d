import re

import pytest

from simstep import kit as kits
from simstep import netlist


@pytest.fixture(scope="module")
def kit():
    return kits.load("sky130")


def test_step8db_holds_every_device_of_the_topology(kit):
    text = netlist.cell_netlist(kit, netlist.load_design(kit), "step8db")
    names = re.findall(r"^X(\w+)", text, re.M)
    for switch in ("Sb", "Sa", "Ssh1", "Ssh2"):
        assert switch in names
        suffix = switch[1:] if switch.startswith("Ssh") else switch[1]
        for resistor in ("Rg", "Rb", "Rw"):
            assert f"{resistor}{suffix.replace('sh', 's')}" in names
    assert {"Cx1", "Cy1", "Cx2", "Cy2", "Rgc1", "Rgc2"} <= set(names)
    assert text.count("sky130_fd_pr__nfet_01v8 w=200.0 l=0.15 nf=20") == 2


def test_switch_bodies_and_wells_are_fed_through_resistors(kit):
    text = netlist.cell_netlist(kit, netlist.load_design(kit), "step8db")
    for body in ("bb", "ba", "bs1", "bs2"):
        assert re.search(rf"^XRb\w+ {body} vss vss sky130_fd_pr__res_xhigh_po_0p35", text, re.M)
    for well in ("wb", "wa", "ws1", "ws2"):
        assert re.search(rf"^XRw\w+ {well} vdd vss sky130_fd_pr__res_xhigh_po_0p35", text, re.M)


def test_cell_without_correction_pair(kit):
    text = netlist.cell_netlist(kit, netlist.load_design(kit), "step8db", correction=False)
    assert ".subckt step8db_nocorr " in text
    assert "XCx1" not in text and "XRgc1" not in text


def test_series_strings_chain_their_segments():
    segments = netlist.array("Rp1", "rfin", "p1", {"series": 3, "parallel": 2})
    assert [(s["a"], s["b"]) for s in segments[:3]] == [("rfin", "rp1_1_1"), ("rp1_1_1", "rp1_1_2"), ("rp1_1_2", "p1")]
    assert len(segments) == 6


def test_unknown_cell_fails(kit):
    with pytest.raises(netlist.DesignError):
        netlist.cell_netlist(kit, netlist.load_design(kit), "step9db")


def test_garbled_design_fails(kit, tmp_path):
    path = tmp_path / "att5_sky130.toml"
    path.write_text("kit = \"sky130\"\n[cell.step8db\n")
    with pytest.raises(netlist.DesignError):
        netlist.load_design(kit, path)


def test_design_of_another_kit_fails(kit, tmp_path):
    path = tmp_path / "att5_sky130.toml"
    path.write_text("kit = \"nokit\"\n")
    with pytest.raises(netlist.DesignError, match="nokit"):
        netlist.load_design(kit, path)
