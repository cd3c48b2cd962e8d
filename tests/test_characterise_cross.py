import pytest

from simstep import characterise, spice
from simstep import kit as kits

KIT = kits.load("sky130")
TT = next(corner for corner in KIT.corners() if corner["name"] == "tt")
EPSILON_OX = 3.9 * 8.854e-3      # fF/um, SiO2
TOXE_UM = 4.148e-3               # nfet_01v8 toxe at tt, as ngspice's showmod prints it
RAMP = 0.05                      # V, drain step of the off switch
RAMP_S = 100e-12


@pytest.fixture(scope="module")
def table():
    return characterise.load_table(KIT)


def test_inverted_gate_capacitor_matches_cox_by_hand(table):
    setup = table["setup"]
    by_hand = EPSILON_OX / TOXE_UM * setup["capacitor_w"] * setup["capacitor_l"]
    assert by_hand == pytest.approx(83.2, abs=0.1)
    assert table["corner"]["tt"]["gate_capacitor"]["c_vdd"] == pytest.approx(by_hand, rel=0.10)


def test_on_gate_capacitance_per_um_matches_cox_by_hand(table):
    by_hand = EPSILON_OX / TOXE_UM * table["setup"]["l"]
    assert table["corner"]["tt"]["switch"]["c_g"] == pytest.approx(by_hand, rel=0.35)


def off_switch_charge_deck(setup):
    switch = (f"{setup['switch']} w={setup['w']:g} l={setup['l']:g} nf={setup['nf']} "
              + characterise.junction_words(KIT, setup["w"], setup["nf"]))
    return "\n".join([
        "* off switch, drain ramp",
        *spice.model_header(KIT, TT),
        f"xoff d g s b {switch}",
        f"vd d 0 pwl(0 0 {RAMP_S:g} {RAMP:g} 1n {RAMP:g})",
        "vs s 0 dc 0",
        f"rg g 0 {setup['bias']:g}",
        f"rb b 0 {setup['bias']:g}",
        ".control",
        f"tran 0.5p {RAMP_S:g}",
        f"meas tran current find i(vs) at={RAMP_S / 2:g}",
        ".endc",
        ".end",
    ])


def test_off_capacitance_matches_a_transient_charge_run(table, tmp_path):
    setup = table["setup"]
    output = spice.run(off_switch_charge_deck(setup), tmp_path)
    current = spice.values(output, ["current"])["current"]
    transient = current / (RAMP / RAMP_S) * 1e15 / setup["w"]
    assert transient == pytest.approx(table["corner"]["tt"]["switch"]["c_off"], rel=0.10)
