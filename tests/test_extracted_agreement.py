import math
from types import SimpleNamespace

import numpy as np
import pytest
import skrf

from simstep.sizing import design as designs
from simstep.sizing import extracted

CORNERS = ("tt", "ss_hot", "ff_cold")
FREQUENCIES = extracted.FREQUENCIES
CELLS = ("step0p5db", "step1db", "step2db", "step4db", "step8db")
BASE = {"ref": 0.95 * np.exp(-0.2j), "att": 0.4 * np.exp(-0.25j)}


def networks(errors=(), frequencies=FREQUENCIES, corners=CORNERS):
    """{corner: {state: Network}} of a fixed S21, with {(corner, frequency, state): (dB, deg)} added where given."""
    errors = dict(errors)
    found = {}
    for corner in corners:
        found[corner] = {}
        for state, value in BASE.items():
            s = np.zeros((len(frequencies), 2, 2), dtype=complex)
            for k, frequency in enumerate(frequencies):
                db, deg = errors.get((corner, frequency, state), (0.0, 0.0))
                s[k, 1, 0] = s[k, 0, 1] = value * 10 ** (db / 20) * np.exp(1j * math.radians(deg))
            found[corner][state] = skrf.Network(frequency=skrf.Frequency.from_f(list(frequencies), unit="hz"), s=s,
                                                z0=50.0)
    return found


def run(errors_by_cell, order=None):
    """The agreement of stand-in cells whose prediction differs from the extracted trial by the given errors."""
    names = order or list(errors_by_cell)
    results = {name: SimpleNamespace(cell={"name": name}, frequencies=FREQUENCIES,
                                     final=SimpleNamespace(simulated=networks()))
               for name in names}
    predict = lambda cell, corners, frequencies: networks(errors_by_cell.get(cell["name"], {}), frequencies, corners)
    return extracted.agree(predict, results)


def one_cell(errors):
    """Errors in step8db alone, the other four cells exact, so the mean is a fifth of them."""
    return {name: (errors if name == "step8db" else {}) for name in CELLS}


def every_cell(errors):
    return {name: errors for name in CELLS}


# LIMITS

@pytest.mark.parametrize("db, deg, missed", [(0.0999, 0.0, False), (0.1001, 0.0, True), (-0.1001, 0.0, True),
                                             (0.0, 0.999, False), (0.0, 1.001, True), (0.0, -1.001, True)])
def test_cell_tolerance(db, deg, missed):
    agreement = run(one_cell({("ss_hot", 2.5e9, "att"): (db, deg)}))
    lines = agreement.misses()
    assert bool(lines) is missed, lines
    if missed:
        assert lines == [f"step8db on its extracted layout, att state: model {abs(db):.3f} dB and {abs(deg):.2f} deg "
                         f"from ngspice at worst, tolerance 0.1 dB and 1.0 deg"]
    assert agreement.worst("step8db") == pytest.approx((abs(db), abs(deg)))
    assert agreement.worst("step1db") == (0.0, 0.0)


@pytest.mark.parametrize("db, deg, missed", [(0.0299, 0.0, None), (0.0301, 0.0, "dB"), (-0.0301, 0.0, "dB"),
                                             (0.0, 0.299, None), (0.0, 0.301, "deg"), (0.0, -0.301, "deg")])
def test_mean_limit(db, deg, missed):
    agreement = run(every_cell({("ff_cold", 1e9, "ref"): (db, deg)}))
    lines = agreement.misses()
    if missed is None:
        assert lines == []
    else:
        value = db if missed == "dB" else deg
        assert lines == [f"model against the extracted cells: mean over the cells {value:+.3f} {missed} at ff_cold, "
                         f"1 GHz, ref state, limit {0.03 if missed == 'dB' else 0.3} {missed} either way"]
    assert agreement.mean["db"][0] == pytest.approx(db, abs=1e-12)
    assert agreement.mean["deg"][0] == pytest.approx(deg, abs=1e-12)


def test_limits_and_goals():
    assert (extracted.EXTRACTED_DB, extracted.EXTRACTED_DEG) == (0.1, 1.0)
    assert (extracted.GOAL_DB, extracted.GOAL_DEG) == (0.05, 0.5)
    assert (extracted.MEAN_DB, extracted.MEAN_DEG) == (0.03, 0.3)
    assert extracted.MODEL_CORNERS == CORNERS


@pytest.mark.parametrize("db, said", [(0.049, ""), (0.051, "  past the goal"), (0.101, "  MISSED")])
def test_goal_is_reported_and_not_held(db, said):
    agreement = run(one_cell({("tt", 2e9, "ref"): (db, 0.0)}))
    line = next(line for line in extracted.agreement_summary(agreement).splitlines() if "step8db" in line)
    assert line.endswith(f"0.00 deg (tt, 1 GHz){said}")
    assert bool(agreement.misses()) is (db > 0.1)


# THE WORST IN EITHER ORDER

SWAPS = {
    "cell": (("step1db", "tt", 1e9, "ref"), ("step8db", "tt", 1e9, "ref")),
    "state": (("step8db", "tt", 1e9, "ref"), ("step8db", "tt", 1e9, "att")),
    "corner": (("step8db", "tt", 1e9, "ref"), ("step8db", "ff_cold", 1e9, "ref")),
    "frequency": (("step8db", "tt", 1e9, "ref"), ("step8db", "tt", 3e9, "ref")),
}


def placed(first, second, small, large):
    errors = {}
    for (cell, corner, frequency, state), value in ((first, small), (second, large)):
        errors.setdefault(cell, {})[corner, frequency, state] = value
    return {name: errors.get(name, {}) for name in CELLS}


@pytest.mark.parametrize("swap", SWAPS)
@pytest.mark.parametrize("reverse", [False, True])
def test_the_same_worst_comes_out_in_either_order(swap, reverse):
    first, second = SWAPS[swap]
    if reverse:
        first, second = second, first
    agreement = run(placed(first, second, (0.07, -0.7), (-0.09, 0.9)))
    cell, corner, frequency, state = second
    assert agreement.cells[cell][state]["db"] == pytest.approx((0.09, corner, frequency))
    assert agreement.cells[cell][state]["deg"] == pytest.approx((0.9, corner, frequency))
    assert agreement.worst(cell) == pytest.approx((0.09, 0.9))
    if first[0] != cell:
        assert agreement.worst(first[0]) == pytest.approx((0.07, 0.7))
    else:
        assert agreement.worst(cell) == pytest.approx((0.09, 0.9))
    if swap == "cell":
        assert agreement.mean["db"] == pytest.approx(((0.07 - 0.09) / 5, "tt", 1e9, "ref"))
        assert agreement.mean["deg"] == pytest.approx(((0.9 - 0.7) / 5, "tt", 1e9, "ref"))


@pytest.mark.parametrize("reverse", [False, True])
def test_cell_order_does_not_move_the_mean(reverse):
    errors = {"step0p5db": {("tt", 1e9, "ref"): (0.02, 0.1)}, "step8db": {("ss_hot", 3e9, "att"): (-0.06, 0.4)}}
    order = list(CELLS)[::-1] if reverse else list(CELLS)
    agreement = run({name: errors.get(name, {}) for name in CELLS}, order)
    assert list(agreement.cells) == order
    assert agreement.mean["db"] == pytest.approx((-0.012, "ss_hot", 3e9, "att"))
    assert agreement.mean["deg"] == pytest.approx((0.08, "ss_hot", 3e9, "att"))


# SIGNED MEAN

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("reverse", [False, True])
def test_mean_keeps_the_sign_of_the_largest_magnitude(sign, reverse):
    # at tt and 1 GHz the cells' mean is 0.025 of one sign, at ff_cold and 3 GHz 0.02 of the other
    points = [("tt", 1e9, "ref"), ("ff_cold", 3e9, "att")]
    if reverse:
        points = points[::-1]
    errors = {}
    for k, name in enumerate(CELLS):
        errors[name] = {("tt", 1e9, "ref"): (sign * (0.05 if k < 3 else -0.0125), sign * (0.5 if k < 3 else -0.125)),
                        ("ff_cold", 3e9, "att"): (-sign * 0.02, -sign * 0.2)}
    agreement = run(errors)
    assert agreement.mean["db"] == pytest.approx((sign * 0.025, "tt", 1e9, "ref"))
    assert agreement.mean["deg"] == pytest.approx((sign * 0.25, "tt", 1e9, "ref"))
    assert agreement.misses() == []


def test_mean_of_cells_that_cancel_is_zero_while_each_cell_is_off():
    errors = {name: {("tt", 2e9, "ref"): ((-1) ** k * 0.08, 0.0)} for k, name in enumerate(CELLS[:4])}
    agreement = run({name: errors.get(name, {}) for name in CELLS})
    assert agreement.mean["db"][0] == pytest.approx(0.0, abs=1e-12)
    assert all(agreement.worst(name)[0] == pytest.approx(0.08) for name in CELLS[:4])


# GARBLED INPUT

def test_equal_networks_differ_by_nothing():
    found = extracted.differences(networks(), networks(), CORNERS, FREQUENCIES)
    assert len(found) == len(CORNERS) * len(FREQUENCIES) * 2
    assert all(value == (0.0, 0.0) for value in found.values())


@pytest.mark.parametrize("side", ["prediction", "simulation"])
def test_a_missing_corner_fails(side):
    short = networks(corners=("tt", "ss_hot"))
    pair = (short, networks()) if side == "prediction" else (networks(), short)
    with pytest.raises(extracted.ExtractionError, match=f"the {side} has no corner ff_cold"):
        extracted.differences(*pair, CORNERS, FREQUENCIES)


@pytest.mark.parametrize("side", ["prediction", "simulation"])
def test_a_missing_state_fails(side):
    short = networks()
    del short["ss_hot"]["att"]
    pair = (short, networks()) if side == "prediction" else (networks(), short)
    with pytest.raises(extracted.ExtractionError, match=f"the {side} has no att state at ss_hot"):
        extracted.differences(*pair, CORNERS, FREQUENCIES)


@pytest.mark.parametrize("frequencies", [(1e9, 1.5e9, 2e9, 2.5e9), (1e9, 1.5e9, 2e9, 2.5e9, 3.1e9),
                                         (1e9, 1.5e9, 2e9, 2.5e9, 3e9, 3.5e9)])
@pytest.mark.parametrize("side", ["prediction", "simulation"])
def test_other_frequencies_fail(frequencies, side):
    other = networks(frequencies=frequencies)
    pair = (other, networks()) if side == "prediction" else (networks(), other)
    with pytest.raises(extracted.ExtractionError, match=f"the {side} at tt, ref state, is at"):
        extracted.differences(*pair, CORNERS, FREQUENCIES)


@pytest.mark.parametrize("value", [np.nan, np.inf, 0.0])
@pytest.mark.parametrize("side", ["prediction", "simulation"])
def test_a_non_finite_or_zero_s21_fails(value, side):
    bad = networks()
    bad["ff_cold"]["att"].s[2, 1, 0] = value
    pair = (bad, networks()) if side == "prediction" else (networks(), bad)
    with pytest.raises(extracted.ExtractionError, match="zero or not finite"):
        extracted.differences(*pair, CORNERS, FREQUENCIES)


def test_cells_compared_at_other_points_fail():
    found = {"step1db": extracted.differences(networks(), networks(), CORNERS, FREQUENCIES),
             "step2db": extracted.differences(networks(corners=("tt",)), networks(corners=("tt",)), ("tt",),
                                              FREQUENCIES)}
    with pytest.raises(extracted.ExtractionError, match="step2db is compared at other"):
        extracted.mean_error(found)


def test_no_cell_fails():
    with pytest.raises(extracted.ExtractionError):
        extracted.agree(lambda *arguments: {}, {})


def test_a_cell_without_a_final_trial_fails():
    results = {"step8db": SimpleNamespace(cell={}, frequencies=FREQUENCIES, final=None)}
    with pytest.raises(extracted.ExtractionError, match="step8db has no final extracted trial"):
        extracted.agree(lambda *arguments: networks(), results)


def test_a_prediction_without_the_locked_corners_fails():
    results = {"step8db": SimpleNamespace(cell={}, frequencies=FREQUENCIES, final=SimpleNamespace(
        simulated=networks(corners=("tt", "ss_lowres"))))}
    with pytest.raises(extracted.ExtractionError, match="the simulation has no corner ss_hot"):
        extracted.agree(lambda cell, corners, frequencies: networks(), results)


# SHORTFALLS

def sized():
    return SimpleNamespace(frequencies=(1e9, 2e9, 3e9), prediction={}, spice={}, design={"cell": {}}, block={})


def test_misses_of_the_tolerance_are_shortfalls():
    agreement = run(one_cell({("tt", 1e9, "att"): (0.2, 0.0)}))
    results = {name: SimpleNamespace(reached=True, phase_reached=None) for name in CELLS}
    assert designs.shortfalls(sized(), (), results, agreement) == agreement.misses() != []


def test_an_extracted_pass_without_the_comparison_is_a_shortfall():
    results = {"step8db": SimpleNamespace(reached=True, phase_reached=None)}
    assert designs.shortfalls(sized(), (), results) == ["no comparison of the model with the extracted cells"]
    assert designs.shortfalls(sized(), (), {}) == []
