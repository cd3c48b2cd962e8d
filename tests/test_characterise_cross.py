import pytest

from simstep import characterisation, characterise, spice
from simstep import kit as kits

KIT = kits.load("sky130")
TT = next(corner for corner in KIT.corners() if corner["name"] == "tt")
EPSILON_OX = 3.9 * 8.854e-3      # fF/um, SiO2
TOXE_UM = 4.148e-3               # nfet_01v8 toxe at tt, as ngspice's showmod prints it
RAMP = 0.05                      # V, drain step of the off switch
RAMP_S = 100e-12
INVERTED_LIMIT = 0.10            # inverted gate capacitor against Cox*W*L
ON_GATE_LIMIT = 0.35             # on switch gate per um against Cox*L, overlap and fringe left out
TRANSIENT_LIMIT = 0.10           # C_OFF against the charge of a drain ramp


@pytest.fixture(scope="module")
def table():
    return characterisation.load_table(KIT)


def test_inverted_gate_capacitor_matches_cox_by_hand(table):
    setup = table["setup"]
    by_hand = EPSILON_OX / TOXE_UM * setup["capacitor_w"] * setup["capacitor_l"]
    assert by_hand == pytest.approx(83.2, abs=0.1)
    characterise.cross_check("inverted gate capacitance", table["corner"]["tt"]["gate_capacitor"]["c_vdd"], by_hand,
                             INVERTED_LIMIT)


def test_on_gate_capacitance_per_um_matches_cox_by_hand(table):
    by_hand = EPSILON_OX / TOXE_UM * table["setup"]["l"]
    characterise.cross_check("on gate capacitance per um", table["corner"]["tt"]["switch"]["c_g"], by_hand, ON_GATE_LIMIT)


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
    characterise.cross_check("C_OFF of the charge run", transient, table["corner"]["tt"]["switch"]["c_off"], TRANSIENT_LIMIT)


# LIMITS ON WRITTEN NUMBERS

LIMITS = [INVERTED_LIMIT, ON_GATE_LIMIT, TRANSIENT_LIMIT]


@pytest.mark.parametrize("limit", LIMITS)
@pytest.mark.parametrize("sign", [1, -1])
def test_figure_just_past_its_limit_fails(limit, sign):
    with pytest.raises(characterisation.TableError, match=f"limit {limit:.0%}") as error:
        characterise.cross_check("C", 83.2 * (1 + sign * (limit + 0.001)), 83.2, limit)
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("limit", LIMITS)
@pytest.mark.parametrize("sign", [1, -1])
def test_figure_just_inside_its_limit_passes(limit, sign):
    value = 83.2 * (1 + sign * (limit - 0.001))
    assert characterise.cross_check("C", value, 83.2, limit) == pytest.approx(sign * (limit - 0.001))


@pytest.mark.parametrize("value, reference", [(float("nan"), 83.2), (83.2, float("inf")), ("83.2", 83.2), (83.2, 0.0)])
def test_figure_or_reference_that_is_not_a_number_fails(value, reference):
    with pytest.raises(characterisation.TableError, match="C: "):
        characterise.cross_check("C", value, reference, INVERTED_LIMIT)
