import importlib.util

import pytest

from simstep import ground
from simstep import kit as kits
from simstep.kit import ROOT

CASES = ROOT / "tests" / "cases" / "ground"
KIT = kits.load("sky130")


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("cell_study", ROOT / "benches" / "cell_study.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def text(name):
    return (CASES / f"{name}.spice").read_text()


# stepb: vss__s0 holds only the ten segments' bodies, so it is the substrate; vss__f0 holds a segment's end and the
# bias resistor's body and end, so it is metal, and so are the other foot pieces and vss__m
def test_the_substrate_is_the_pieces_with_only_resistor_bodies(study):
    flat = ground.read(KIT, text("stepb"), "stepb")
    assert study.substrate_pieces(flat) == {"vss__s0"}


@pytest.mark.parametrize("which, moved, kept", [
    ("substrate", {"vss__s0"}, {"vss__f0", "vss__f1", "vss__m"}),
    ("metal", {"vss__f0", "vss__f1", "vss__m", "vss__f2", "vss__f3"}, {"vss__s0"}),
    ("all", {"vss__f0", "vss__s0", "vss__m"}, set()),
])
def test_joining_moves_only_the_chosen_pieces_onto_the_port(study, which, moved, kept):
    found = study.joined(KIT, text("stepb"), text("stepb"), "stepb", which)
    words = {word for line in found.splitlines() if line[:1] in "XRC" for word in line.split()[1:]}
    assert not moved & words
    assert kept <= words
    assert "vss" in words


def test_a_resistor_between_two_joined_pieces_is_dropped(study):
    found = study.joined(KIT, text("stepb"), text("stepb"), "stepb", "all")
    assert not [line for line in found.splitlines() if line.startswith("R") and line.split()[1:3] == ["vss", "vss"]]
    assert "R11 " not in found and "R8 " not in found


def test_a_netlist_without_its_vss_port_fails(study):
    garbled = text("stepb").replace(" vdd vss", " vdd gnd", 1)
    with pytest.raises(ground.GroundError, match="vss is not a port"):
        study.joined(KIT, garbled, garbled, "stepb")
