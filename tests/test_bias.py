import math

import pytest

from simstep import characterise
from simstep import kit as kits
from simstep.sizing import bias, model

KIT = kits.load("sky130")
CELL = {"form": "pi", "step_db": 8.0, "segment_l": 5.6, "series": {"series": 1, "parallel": 7},
        "shunt": {"series": 1, "parallel": 4}, "w_bypass": 200.0, "w_pad": 200.0, "w_shunt": 280.0,
        "correction": True, "correction_w": 55.0}


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    return model.load_table(KIT, tmp_path_factory.mktemp("supplement"))


# GATE

def test_gate_voltage_after_one_time_constant():
    assert bias.gate_voltage(6e-9, 1.8, 6e-9, rising=True) == pytest.approx(1.8 * (1 - math.exp(-1)))
    assert bias.gate_voltage(6e-9, 1.8, 6e-9, rising=False) == pytest.approx(1.8 * math.exp(-1))
    assert bias.gate_voltage(math.inf, 1.8, 6e-9, rising=True) == 1.8
    with pytest.raises(bias.BiasError):
        bias.gate_voltage(1e-9, 1.8, 0.0, rising=True)


# SETTLING AGAINST A HAND CALCULATION

VDD, VTH, K, Z0 = 1.8, 0.7, 0.24, 50.0     # K = mu_n*Cox*W/L in S/V


def series_switch(tau):
    """S21 of one switch in series between 50 ohm ports, its gate charged through one RC."""
    def at(t):
        v = bias.gate_voltage(t, VDD, tau, rising=True)
        return 0.0 if v <= VTH else 2 * Z0 / (2 * Z0 + 1 / (K * (v - VTH)))
    return at


def hand_settling(tau):
    # |S21| = 2 Z0 / (2 Z0 + R) rises to its final value, so it is within 0.1 dB once R has fallen to
    # (2 Z0 + R_final) * 10^(0.1/20) - 2 Z0, which the triode law turns into a gate voltage.
    final = 1 / (K * (VDD - VTH))
    limit = (2 * Z0 + final) * 10 ** (0.1 / 20) - 2 * Z0
    v = VTH + 1 / (K * limit)
    return -tau * math.log(1 - v / VDD)


@pytest.mark.parametrize("tau", [6e-9, 12e-9])
def test_settling_of_one_rc_matches_the_hand_calculation(tau):
    assert hand_settling(6e-9) == pytest.approx(11.49e-9, rel=1e-3)
    assert bias.settling_time(series_switch(tau), tau) == pytest.approx(hand_settling(tau), rel=0.01)


def test_response_that_never_settles_fails():
    with pytest.raises(bias.BiasError, match="not settled"):
        bias.settling_time(lambda t: 1.0 if math.isinf(t) else 0.5, 6e-9)


def test_response_settled_from_the_start_takes_no_time():
    assert bias.settling_time(lambda t: 0.9, 6e-9) == 0.0


# WORST NODE AND TRANSITION

class Gates:
    def c_gate(self, width):
        return 1.5e-15 * width


@pytest.mark.parametrize("order", [0, 1])
def test_largest_gate_in_either_order(order):
    cells = [("step4db", {"w_bypass": 200.0, "w_pad": 200.0, "w_shunt": 150.0}),
             ("step8db", {"w_bypass": 200.0, "w_pad": 200.0, "w_shunt": 280.0})]
    name, key, capacitance = bias.largest_gate(dict(cells if order == 0 else cells[::-1]), Gates())
    assert (name, key) == ("step8db", "w_shunt")
    assert capacitance == pytest.approx(1.5e-15 * 280 * (1 + bias.WIRING))


def test_largest_gate_tie_goes_to_the_first_met():
    cells = {"step1db": {"w_bypass": 200.0, "w_pad": 200.0}, "step2db": {"w_bypass": 200.0, "w_pad": 60.0}}
    assert bias.largest_gate(cells, Gates())[:2] == ("step1db", "w_bypass")


def test_design_without_switch_fails():
    with pytest.raises(bias.BiasError):
        bias.largest_gate({"step1db": {"segment_l": 5.0}}, Gates())


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_transition_in_either_order(order):
    times = [("ref_to_att", 31e-9), ("att_to_ref", 47e-9)]
    assert bias.slowest(dict(times if order == 0 else times[::-1])) == ("att_to_ref", 47e-9)


# RESISTOR LENGTHS

def test_bias_resistor_length_on_the_grid():
    table = characterise.load_table(KIT)
    l = bias.length_for(KIT, table, 20000.0)
    assert l / 0.005 == pytest.approx(round(l / 0.005), abs=1e-6)
    assert bias.ohm_of(table, l) == pytest.approx(20000.0, abs=0.0025 * 7376 + 1)


def test_bias_resistor_under_its_least_length_fails():
    with pytest.raises(bias.BiasError, match="under the least"):
        bias.length_for(KIT, characterise.load_table(KIT), 2000.0)


# CELL

def test_r_gate_gives_about_half_the_limit_and_ten_reactances(table):
    found = bias.size(KIT, table, {"step8db": CELL})
    assert found["node"] == "step8db w_shunt"
    assert found["settle_ns"] == pytest.approx(bias.TARGET_NS, rel=0.05)
    assert found["reactance_ratio"] >= bias.REACTANCE_RATIO
    assert found["r_body"] == pytest.approx(20000.0, abs=20.0)


def test_tenfold_r_gate_settles_tenfold_slower(table):
    normal = bias.slowest(bias.cell_settling(KIT, table, CELL, 20e3))[1]
    slow = bias.slowest(bias.cell_settling(KIT, table, CELL, 200e3))[1]
    assert slow / normal == pytest.approx(10.0, rel=0.05)


def test_r_gate_is_held_at_its_reactance_ratio_when_settling_allows_less(table, monkeypatch):
    monkeypatch.setattr(bias, "REACTANCE_RATIO", 300.0)
    found = bias.size(KIT, table, {"step8db": CELL})
    assert found["reactance_ratio"] == pytest.approx(300.0, rel=0.01)
    assert found["settle_ns"] > bias.TARGET_NS * 1.1
