import dataclasses
import re

import pytest

from simstep import wells
from simstep.kit import ROOT
from simstep.layout import pockets

CASES = ROOT / "tests" / "cases" / "junction"
MOS = {"sky130_fd_pr__nfet_01v8"}
PW, PS = wells.PWELL_DIODE, wells.SUBSTRATE_DIODE


def junctions(table=CASES / "two_pockets.csv"):
    return wells.from_pockets(pockets.read(table))


def netlist_text():
    return (CASES / "two_pockets.spice").read_text()


def rewrite(text=None, found=None, ground="vss"):
    return wells.rewrite(netlist_text() if text is None else text, "att5", junctions() if found is None else found,
                         ground, MOS)


def diodes(text):
    """{element name: (anode, cathode, model, area, perimeter)} of the diode lines."""
    found = {}
    for line in text.splitlines():
        if line.startswith("Xd"):
            name, anode, cathode, model, area, perimeter = line.split()
            found[name] = (anode, cathode, model, float(area.split("=")[1]), float(perimeter.split("=")[1]))
    return found


def capacitors(text):
    return {line.split()[0]: (line.split()[1], line.split()[2], float(line.split()[3]))
            for line in text.splitlines() if line.startswith("C")}


# HAND ANSWERS
# Pocket ba: 90 um2 of p-well is 10.8 fF at 120 aF/um2 against Magic's 6 + 6 fF, so each piece takes half the drawn
# area and perimeter (45 um2, 20 um) and keeps 0.6 fF of wiring. Its outer junction, 140 um2 or 16.8 fF, against
# 9 + 9 fF: 70 um2 and 25 um a piece, 0.6 fF left on each.
# Pocket bb: 30 um2 (3.6 fF) against 3 + 1 fF, shared 3:1 (22.5 and 7.5 um2, 18 and 6 um), 0.3 and 0.1 fF left;
# its outer 40 um2 (4.8 fF) all on C8's 5 fF, 0.2 fF left.
HAND_DIODES = {
    "Xdpwell_C1": ("ba__p1", "wella__n1", PW, 45.0, 20.0),
    "Xdpwell_C2": ("ba", "wella__n2", PW, 45.0, 20.0),
    "Xdouter_C3": ("vss", "wella__n1", PS, 70.0, 25.0),
    "Xdouter_C4": ("vss__p1", "wella__n2", PS, 70.0, 25.0),
    "Xdpwell_C6": ("bb", "wellb__n1", PW, 22.5, 18.0),
    "Xdpwell_C7": ("bb__p1", "wellb__n2", PW, 7.5, 6.0),
    "Xdouter_C8": ("vss", "wellb__n1", PS, 40.0, 30.0),
}
HAND_CAPACITORS = {
    "C1": ("ba__p1", "wella__n1", 0.6e-15), "C2": ("ba", "wella__n2", 0.6e-15),
    "C3": ("vss", "wella__n1", 0.6e-15), "C4": ("vss__p1", "wella__n2", 0.6e-15),
    "C5": ("rfin", "wella__n1", 1e-15),
    "C6": ("bb", "wellb__n1", 0.3e-15), "C7": ("bb__p1", "wellb__n2", 0.1e-15), "C8": ("vss", "wellb__n1", 0.2e-15),
    "C9": ("bb", "c0", 2e-16), "C10": ("mid", "vss", 4e-15), "C11": ("ga", "wellb__n2", 5e-16),
}


def assert_same(found, expected):
    """Names and nodes exactly, figures to 1e-5."""
    assert found.keys() == expected.keys()
    for name, values in expected.items():
        words = [value for value in values if isinstance(value, str)]
        numbers = [value for value in values if not isinstance(value, str)]
        assert list(found[name][:len(words)]) == words, name
        assert list(found[name][len(words):]) == pytest.approx(numbers, rel=1e-5), name


def test_two_pockets_by_hand():
    text, removed, pairs, netlist = rewrite()
    assert_same(diodes(text), HAND_DIODES)
    assert_same(capacitors(text), HAND_CAPACITORS)
    assert {item.body: item.diodes for item in removed} == {"ba": 4, "bb": 3}
    assert pairs == {"ba": (netlist.net("ba"), netlist.net("wella")), "bb": (netlist.net("bb"), netlist.net("wellb"))}
    magic = {item.body: (item.magic_pwell, item.magic_outer, item.junction_pwell, item.junction_outer) for item in removed}
    assert magic["ba"] == pytest.approx((12e-15, 18e-15, 10.8e-15, 16.8e-15), rel=1e-9)
    assert magic["bb"] == pytest.approx((4e-15, 5e-15, 3.6e-15, 4.8e-15), rel=1e-9)


def test_devices_and_resistors_stay_as_written():
    text = rewrite()[0]
    kept = [line for line in netlist_text().splitlines() if line[:1] in ("X", "R", ".")]
    assert [line for line in text.splitlines() if line[:1] in ("R", ".") or re.match(r"X\d", line)] == kept
    assert text.splitlines()[-1] == ".ends att5"


# RENAMING

def renamed(text, names):
    return re.sub(r"\S+", lambda match: names.get(match.group(0), match.group(0)), text)


def test_every_node_renamed_gives_the_same_diodes():
    original = netlist_text()
    nodes = sorted({word for line in original.splitlines() if line and line[0] in "XRC"
                    for word in line.split()[1:] if "=" not in word and not word.startswith("sky130")
                    and not re.fullmatch(r"[-+0-9.e]+", word)} | {"vdd", "vss", "c0", "rfin", "rfout"})
    names = {node: f"net{index}" for index, node in enumerate(nodes)}
    found = [dataclasses.replace(junction, body=names[junction.body]) for junction in junctions()]
    text, removed, _, _ = rewrite(renamed(original, names), found, names["vss"])
    expected = {name: (names[anode], names[cathode], *rest) for name, (anode, cathode, *rest) in HAND_DIODES.items()}
    assert_same(diodes(text), expected)
    assert {item.body for item in removed} == {names["ba"], names["bb"]}


def test_wells_are_found_by_coupling_not_by_name():
    # wellb and a plain net swap names: the pocket's well is still the net that carries the junction
    text = netlist_text().replace("wellb", "tmp").replace("c0", "wellb").replace("tmp", "c0")
    found = diodes(rewrite(text)[0])
    assert found["Xdpwell_C6"][:2] == ("bb", "c0__n1")
    assert found["Xdouter_C8"][:2] == ("vss", "c0__n1")


# FAILURES

def test_pocket_missing_from_the_table_fails():
    with pytest.raises(wells.WellError, match="no drawn pocket has it"):
        rewrite(found=[junction for junction in junctions() if junction.body != "bb"])


def test_pocket_missing_from_the_netlist_fails():
    extra = wells.Junction("bc", 30.0, 24.0, 40.0, 30.0)
    with pytest.raises(wells.WellError, match="no net bc"):
        rewrite(found=junctions() + [extra])


def test_body_that_is_no_bulk_fails():
    extra = wells.Junction("mid", 30.0, 24.0, 40.0, 30.0)
    with pytest.raises(wells.WellError, match="bulk of no MOS"):
        rewrite(found=junctions() + [extra])


def with_area(body, **changes):
    return [dataclasses.replace(junction, **changes) if junction.body == body else junction for junction in junctions()]


# Magic wrote 12 fF between ba and its well: 100 um2 is exactly that at 120 aF/um2, 100.01 um2 more
@pytest.mark.parametrize("area, fails", [(100.0, False), (100.01, True), (66.7, False), (66.66, True)])
def test_removed_total_against_the_drawn_pwell(area, fails):
    if fails:
        with pytest.raises(wells.WellError, match="between body and well"):
            rewrite(found=with_area("ba", pwell_area=area))
    else:
        rewrite(found=with_area("ba", pwell_area=area))


# 18 fF between wella and ground: 150 um2 is exactly that, and 100 um2 is 1.5 drawn junctions
@pytest.mark.parametrize("area, fails", [(150.0, False), (150.01, True), (100.0, False), (99.99, True)])
def test_removed_total_against_the_drawn_outer_junction(area, fails):
    if fails:
        with pytest.raises(wells.WellError, match="between well and ground"):
            rewrite(found=with_area("ba", outer_area=area))
    else:
        rewrite(found=with_area("ba", outer_area=area))


# bb's 30 um2 make 1.8 fF the least coupling of a well; c0 gets it just below and just above
@pytest.mark.parametrize("coupling, fails", [(1.79e-15, False), (1.81e-15, True)])
def test_a_second_net_near_the_well_coupling(coupling, fails):
    text = netlist_text().replace("C9 bb c0 2e-16", f"C9 bb c0 {coupling}")
    if fails:
        with pytest.raises(wells.WellError, match="2 nets couple to its body"):
            rewrite(text)
    else:
        assert diodes(rewrite(text)[0])["Xdpwell_C6"][1] == "wellb__n1"


def test_pocket_without_a_well_fails():
    text = "\n".join(line for line in netlist_text().splitlines() if not line.startswith(("C6 ", "C7 ")))
    with pytest.raises(wells.WellError, match="0 nets couple to its body"):
        rewrite(text)


def test_two_pockets_on_one_well_fail():
    text = netlist_text().replace("C6 bb wellb__n1", "C6 bb wella__n1").replace("C7 wellb__n2 bb__p1", "C7 wella__n2 bb__p1")
    with pytest.raises(wells.WellError, match="well of both"):
        rewrite(text)


def test_ground_that_is_no_port_fails():
    with pytest.raises(wells.WellError, match="not a port"):
        rewrite(ground="vss__p1")


@pytest.mark.parametrize("old, new, match", [
    ("C3 vss wella__n1 9e-15", "C3 vss wella__n1 9f", "value '9f'"),
    ("C3 vss wella__n1 9e-15", "C3 vss wella__n1", "fields"),
    ("C3 vss wella__n1 9e-15", "C3 vss wella__n1 nan", "value nan"),
    ("C3 vss wella__n1 9e-15", "C3 vss wella__n1 -9e-15", "value -9e-15"),
    ("R5 vss vss__p1 1.5", "R5 vss vss__p1 one", "value 'one'"),
    ("C10 mid vss 4e-15", "D1 mid vss dmodel", "cannot read 'D1'"),
    (".ends att5", "", "no .ends"),
    (".subckt att5", ".subckt step8db", "subcircuit step8db"),
    ("X2 mid gb rfout bb__p1 sky130_fd_pr__nfet_01v8", "X2 mid gb rfout sky130_fd_pr__nfet_01v8", "3 nodes"),
    (".ends att5", ".ends att5\n.subckt att5 a b\n.ends att5", "second subcircuit"),
    (".ends att5", ".ends att5\nC99 a b 1e-15", "outside the subcircuit"),
])
def test_garbled_netlist_fails(old, new, match):
    text = netlist_text()
    assert old in text
    with pytest.raises(wells.WellError, match=match):
        rewrite(text.replace(old, new))


def test_empty_netlist_fails():
    with pytest.raises(wells.WellError, match="no subcircuit att5"):
        rewrite("* nothing here\n")
