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


def test_choose_takes_the_least_rms_error_among_orders():
    steps = {name: 0.5 * 2 ** bit for name, bit in order.BITS.items()}
    cells = ideal(steps)
    best, figures, judged = order.choose(cells, ["tt"])
    assert len(judged) == 120
    assert figures == judged[tuple(best)]
    assert all(order.score(figures) <= order.score(other) for other in judged.values())


def test_design_without_a_cell_fails():
    with pytest.raises(order.OrderError, match="step8db"):
        order.cell_abcd(None, None, {"cell": {name: {} for name in order.BITS if name != "step8db"}, "bias": {}},
                        ["tt"])
