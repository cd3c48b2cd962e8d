import math

import numpy as np
import pytest

from simstep import pads
from simstep.sizing import order

FREQUENCIES = 3


def pi_abcd(step_db, series_extra=0.0):
    values = pads.pi_pad(step_db)
    z, y = values["rs"] + series_extra, 1 / values["rp"]
    matrix = np.array([[1 + z * y, z], [2 * y + z * y * y, 1 + z * y]], dtype=complex)
    return np.repeat(matrix[None], FREQUENCIES, axis=0)


def through(ohm=0.01):
    return np.repeat(np.array([[1, ohm], [0, 1]], dtype=complex)[None], FREQUENCIES, axis=0)


def identity():
    return np.repeat(np.eye(2, dtype=complex)[None], FREQUENCIES, axis=0)


def l_section(series_ohm, shunt_ohm):
    """Series resistor at port 1, then a shunt resistor at port 2."""
    y = 1 / shunt_ohm
    return np.repeat(np.array([[1 + series_ohm * y, series_ohm], [y, 1]], dtype=complex)[None], FREQUENCIES, axis=0)


def mirrored(abcd):
    """The same reciprocal two-port turned round, port 2 first."""
    return abcd[:, ::-1, ::-1].transpose(0, 2, 1)


def ideal(steps=None):
    steps = steps or {name: 0.5 * 2 ** bit for name, bit in order.BITS.items()}
    return {name: {"tt": {"ref": through(), "att": pi_abcd(steps[name])}} for name in order.BITS}


def test_ideal_ladder_by_hand():
    figures = order.block_figures(*order.cascade(ideal(), list(order.BITS), "tt"))
    loss = 20 * math.log10(1 + 5 * 0.01 / 100)
    assert figures["range_db"] == pytest.approx(15.5 - loss, abs=1e-6)
    assert figures["monotonic_states"] == 32
    assert figures["rms_att_error_db"] == pytest.approx(0.0, abs=5e-3)
    assert figures["rms_phase_deg"] == pytest.approx(0.0, abs=1e-9)
    assert figures["ref_il_db"] == pytest.approx(loss, abs=1e-9)
    assert figures["s11_max_db"] < -60 and figures["s22_max_db"] < -60


def test_one_cell_off_by_0p3_db_by_hand():
    steps = {name: 0.5 * 2 ** bit for name, bit in order.BITS.items()}
    steps["step4db"] = 4.3
    figures = order.block_figures(*order.cascade(ideal(steps), list(order.BITS), "tt"))
    assert figures["rms_att_error_db"] == pytest.approx(math.sqrt(16 * 0.3 ** 2 / 32), abs=2e-3)


def test_a_step_that_falls_is_not_monotonic():
    steps = {name: 0.5 * 2 ** bit for name, bit in order.BITS.items()}
    steps["step8db"] = 7.0
    figures = order.block_figures(*order.cascade(ideal(steps), list(order.BITS), "tt"))
    assert figures["monotonic_states"] == 31


@pytest.mark.parametrize("worse", ["tt", "ss_hot"])
def test_worst_corner_in_either_order(worse):
    good = {"range_db": 15.6, "monotonic_states": 32, "rms_att_error_db": 0.1, "s11_max_db": -15.0}
    bad = {"range_db": 15.4, "monotonic_states": 31, "rms_att_error_db": 0.2, "s11_max_db": -11.0}
    by_corner = {"tt": bad if worse == "tt" else good, "ss_hot": bad if worse == "ss_hot" else good}
    assert order.worst(by_corner) == bad


def test_worst_of_no_corner_fails():
    with pytest.raises(order.OrderError):
        order.worst({})


@pytest.mark.parametrize("first", ["meets", "misses"])
def test_score_puts_the_order_that_meets_the_reflection_target_first(first):
    meets = {"s11_max_db": -12.5, "s22_max_db": -13.0, "rms_att_error_db": 0.25, "rms_phase_deg": 2.0}
    misses = {"s11_max_db": -11.9, "s22_max_db": -20.0, "rms_att_error_db": 0.05, "rms_phase_deg": 0.5}
    pair = [meets, misses] if first == "meets" else [misses, meets]
    assert min(pair, key=order.score) is meets


# ASYMMETRIC CELLS
# A is 50 ohm series then 50 ohm shunt, B is 25 ohm series then 100 ohm shunt. Worked by hand between 50 ohm
# ports: A alone has S21 = 0.4, S11 = 0.2, S22 = -0.2; B alone 8/13, 1/13, -1/13; A then B 8/33, 7/33, -5/33;
# B then A 8/33, 5/33, -7/33.

def asymmetric():
    cells = {name: {"tt": {"ref": identity(), "att": identity()}} for name in order.BITS}
    cells["step0p5db"]["tt"]["att"] = l_section(50.0, 50.0)
    cells["step1db"]["tt"]["att"] = l_section(25.0, 100.0)
    return cells


def test_asymmetric_cells_alone_by_hand():
    s21, s11, s22 = order.cascade(asymmetric(), list(order.BITS), "tt")
    assert np.allclose(s21[1], 0.4) and np.allclose(s11[1], 0.2) and np.allclose(s22[1], -0.2)
    assert np.allclose(s21[2], 8 / 13) and np.allclose(s11[2], 1 / 13) and np.allclose(s22[2], -1 / 13)
    assert np.allclose(s21[0], 1) and np.allclose(s11[0], 0) and np.allclose(s22[0], 0)


@pytest.mark.parametrize("cells, s11, s22", [
    (["step0p5db", "step2db", "step4db", "step8db", "step1db"], 7 / 33, -5 / 33),
    (["step1db", "step2db", "step4db", "step8db", "step0p5db"], 5 / 33, -7 / 33),
])
def test_asymmetric_cascade_in_either_order_by_hand(cells, s11, s22):
    found = order.cascade(asymmetric(), cells, "tt")
    assert np.allclose(found[0][3], 8 / 33, rtol=1e-12, atol=0)
    assert np.allclose(found[1][3], s11, rtol=1e-12, atol=0)
    assert np.allclose(found[2][3], s22, rtol=1e-12, atol=0)


# ORDER CHOICE
# Four cells are matched pi pads with a reference loss of their own; the fifth, the mismatched one, is a 150 ohm
# series then 66.7 ohm shunt L-section, matched at one port (S21 = 1/4, S11 = 9/16 at the other, by hand), with
# a matched pad for its step. The matched pads in front of the mismatch take twice their loss off its
# reflection, which is greatest in state 0. Behind all four (3.8 dB) it is -5.00 - 7.6 = -12.60 dB and meets
# the reflection target; behind any three it is at least -5.00 - 6.0 = -11.0 dB and misses. So the one best
# place for it is at the far end from its mismatched port.

REFERENCE_LOSS = {"step0p5db": 1.1, "step1db": 0.8, "step2db": 1.0, "step4db": 0.9, "step8db": 1.1}


def one_mismatch(name, facing):
    """Matched pads, and cell `name` an L-section mismatched at port `facing` (1 or 2)."""
    cells = {}
    for other, bit in order.BITS.items():
        step = 0.5 * 2 ** bit
        cells[other] = {"tt": {"ref": pi_abcd(REFERENCE_LOSS[other]), "att": pi_abcd(REFERENCE_LOSS[other] + step)}}
    section = l_section(150.0, 200.0 / 3)
    step = pi_abcd(0.5 * 2 ** order.BITS[name])
    if facing == 1:
        cells[name] = {"tt": {"ref": section, "att": section @ step}}
    else:
        cells[name] = {"tt": {"ref": mirrored(section), "att": step @ mirrored(section)}}
    return cells


def test_l_section_by_hand():
    s21, s11, s22 = order.cascade(one_mismatch("step0p5db", 1), ["step0p5db"], "tt")
    assert np.allclose(s21[0], 0.25) and np.allclose(s11[0], 9 / 16) and np.allclose(s22[0], 0, atol=1e-12)
    s21, s11, s22 = order.cascade(one_mismatch("step0p5db", 2), ["step0p5db"], "tt")
    assert np.allclose(s21[0], 0.25) and np.allclose(s22[0], 9 / 16) and np.allclose(s11[0], 0, atol=1e-12)


@pytest.mark.parametrize("name", ["step0p5db", "step8db"])
@pytest.mark.parametrize("facing", [1, 2])
def test_choose_puts_the_mismatch_behind_every_pad(name, facing):
    best, figures, judged = order.choose(one_mismatch(name, facing), ["tt"])
    assert len(judged) == 120 and figures == judged[tuple(best)]
    assert best.index(name) == (4 if facing == 1 else 0)

    reflection = 20 * math.log10(9 / 16) - 2 * sum(loss for other, loss in REFERENCE_LOSS.items() if other != name)
    hidden, shown = ("s11_max_db", "s22_max_db") if facing == 1 else ("s22_max_db", "s11_max_db")
    assert figures[hidden] == pytest.approx(reflection, abs=1e-9)
    assert figures[shown] < -200
    assert figures["rms_att_error_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["range_db"] == pytest.approx(15.5, abs=1e-9)
    assert sum(order.score(other)[0] is False for other in judged.values()) == 24


@pytest.mark.parametrize("side", ["s11_max_db", "s22_max_db"])
@pytest.mark.parametrize("first", ["inside", "past"])
def test_reflection_just_past_the_target_loses_to_worse_rms_error(side, first):
    inside = {"s11_max_db": -30.0, "s22_max_db": -30.0, "rms_att_error_db": 0.30, "rms_phase_deg": 4.0}
    past = {"s11_max_db": -30.0, "s22_max_db": -30.0, "rms_att_error_db": 0.10, "rms_phase_deg": 1.0}
    inside[side], past[side] = order.REFLECTION_TARGET - 0.01, order.REFLECTION_TARGET + 0.01
    pair = [inside, past] if first == "inside" else [past, inside]
    assert min(pair, key=order.score) is inside


@pytest.mark.parametrize("first", ["at", "below"])
def test_reflection_at_the_target_meets_it(first):
    at = {"s11_max_db": order.REFLECTION_TARGET, "s22_max_db": -30.0, "rms_att_error_db": 0.10, "rms_phase_deg": 1.0}
    below = {"s11_max_db": -30.0, "s22_max_db": -30.0, "rms_att_error_db": 0.20, "rms_phase_deg": 1.0}
    pair = [at, below] if first == "at" else [below, at]
    assert min(pair, key=order.score) is at


LEAST = ("range_db", "monotonic_states")
FIGURES = {"range_db": (15.6, 15.4), "monotonic_states": (32, 31), "rms_att_error_db": (0.1, 0.2),
           "rms_phase_deg": (3.0, 4.0), "ref_il_db": (2.0, 2.5), "s11_max_db": (-15.0, -14.0),
           "s22_max_db": (-15.0, -14.0)}


@pytest.mark.parametrize("name", list(FIGURES))
@pytest.mark.parametrize("worse_first", [True, False])
def test_worst_of_each_figure_in_either_order(name, worse_first):
    good = {figure: values[0] for figure, values in FIGURES.items()}
    bad = dict(good, **{name: FIGURES[name][1]})
    by_corner = {"tt": bad, "ss_hot": good} if worse_first else {"tt": good, "ss_hot": bad}
    assert order.worst(by_corner) == bad
    assert (name in LEAST) is (FIGURES[name][1] < FIGURES[name][0])


def test_design_without_a_cell_fails():
    with pytest.raises(order.OrderError, match="step8db"):
        order.cell_abcd(None, None, {"cell": {name: {} for name in order.BITS if name != "step8db"}, "bias": {}},
                        ["tt"])
