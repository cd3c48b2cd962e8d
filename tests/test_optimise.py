import math

import pytest

from simstep import kit as kits
from simstep import netlist
from simstep.sizing import model, optimise

KIT = kits.load("sky130")


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    return model.load_table(KIT, tmp_path_factory.mktemp("supplement"))


def figures(tt, ss_hot, ff_cold=None):
    """Figures of three corners; each argument is (step, ref loss, phase, s11) at both band edges."""
    ff_cold = ff_cold or (8.0, 0.3, 0.2, -20.0)
    return {corner: {"step_db": [values[0]] * 2, "ref_il_db": [values[1]] * 2, "phase_step_deg": [values[2]] * 2,
                     "s11_db": [values[3]] * 2}
            for corner, values in (("tt", tt), ("ss_hot", ss_hot), ("ff_cold", ff_cold))}


# WORST CORNER

@pytest.mark.parametrize("order", ["tt worse", "ss_hot worse"])
def test_worst_takes_each_figure_from_its_worst_corner(order):
    bad, good = (8.3, 0.9, -1.5, -12.0), (8.1, 0.5, 0.4, -18.0)
    found = optimise.worst(figures(*((bad, good) if order == "tt worse" else (good, bad))), 8.0)
    assert found["step_error_db"] == pytest.approx(0.3)
    assert found["ref_il_db"] == pytest.approx(0.9)
    assert found["phase_step_deg"] == pytest.approx(1.5)
    assert found["s11_db"] == pytest.approx(-12.0)
    assert found["step_spread_db"] == pytest.approx(0.3)


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_step_error_counts_a_step_below_as_much_as_one_above(order):
    low, high = (7.8, 0.5, 0.0, -20.0), (8.1, 0.5, 0.0, -20.0)
    found = optimise.worst(figures(*((low, high) if order == "low first" else (high, low))), 8.0)
    assert found["step_error_db"] == pytest.approx(0.2)
    assert found["step_low_db"] == pytest.approx(7.8)


def test_worst_of_no_figures_fails():
    with pytest.raises(optimise.SizingError):
        optimise.worst({}, 8.0)


# COST

def test_range_share_just_past_its_limit_is_penalised():
    share = optimise.range_share(8.0)
    assert share == pytest.approx(8.0 * 15.6 / 15.5)
    inside = figures((share + 0.001, 0.5, 0.0, -20.0), (share + 0.001, 0.5, 0.0, -20.0), (share + 0.001, 0.5, 0.0, -20.0))
    past = figures((share - 0.001, 0.5, 0.0, -20.0), (share + 0.001, 0.5, 0.0, -20.0), (share + 0.001, 0.5, 0.0, -20.0))
    base = (optimise.LOSS_WEIGHT + optimise.BLOCK_LOSS_WEIGHT) * 0.5
    assert optimise.cost(inside, 8.0) == pytest.approx(share + 0.001 - 8.0 + base)
    assert optimise.cost(past, 8.0) == pytest.approx(share + 0.001 - 8.0 + base + optimise.RANGE_WEIGHT * 0.001)


def test_range_share_holds_the_spare_in_proportion_to_the_step():
    assert optimise.range_share(0.5) - 0.5 == pytest.approx(0.1 * 0.5 / 15.5)
    assert sum(optimise.range_share(step) for step in (0.5, 1, 2, 4, 8)) == pytest.approx(15.6)


def flat_at_share(s11=-20.0):
    share = optimise.range_share(8.0)
    return figures((share, 0.0, 0.0, s11), (share, 0.0, 0.0, -20.0), (share, 0.0, 0.0, -20.0)), share - 8.0


def test_shunt_share_just_past_three_percent_is_penalised():
    flat, error = flat_at_share()
    assert optimise.cost(flat, 8.0, share=0.0299) == pytest.approx(error)
    assert optimise.cost(flat, 8.0, share=0.0303) == pytest.approx(error + optimise.RULE_WEIGHT * 0.01)


def test_s11_above_its_limit_is_penalised():
    matched, error = flat_at_share(-15.5)
    poor, _ = flat_at_share(-14.0)
    assert optimise.cost(matched, 8.0) == pytest.approx(error)
    assert optimise.cost(poor, 8.0) == pytest.approx(error + optimise.S11_WEIGHT * 1.0)


def test_spread_just_past_its_target_is_penalised():
    low = optimise.range_share(8.0)
    inside = figures((low, 0.0, 0.0, -20.0), (low + 0.259, 0.0, 0.0, -20.0), (low, 0.0, 0.0, -20.0))
    past = figures((low, 0.0, 0.0, -20.0), (low + 0.261, 0.0, 0.0, -20.0), (low, 0.0, 0.0, -20.0))
    assert optimise.cost(inside, 8.0) == pytest.approx(low + 0.259 - 8.0)
    assert optimise.cost(past, 8.0) == pytest.approx(low + 0.261 - 8.0 + optimise.SPREAD_WEIGHT * 0.001)


@pytest.mark.parametrize("edges", [(0.4, 0.7), (0.7, 0.4)])
def test_block_loss_adds_its_weight_times_the_ss_hot_loss_at_the_upper_edge(edges):
    share = optimise.range_share(8.0)
    found = figures((share, 0.9, 0.0, -20.0), (share, 0.0, 0.0, -20.0), (share, 0.2, 0.0, -20.0))
    found["ss_hot"]["ref_il_db"] = list(edges)
    without = share - 8.0 + optimise.LOSS_WEIGHT * 0.9
    assert optimise.block_loss(found) == edges[-1]
    assert optimise.cost(found, 8.0) == pytest.approx(without + optimise.BLOCK_LOSS_WEIGHT * edges[-1])
    del found["ss_hot"]
    assert optimise.block_loss(found) == 0.0
    assert optimise.cost(found, 8.0) == pytest.approx(without)


# RULES AND GRIDS

def test_shortest_segment_keeps_the_heads_within_a_quarter_at_tt(table):
    low, _ = optimise.segment_bounds(KIT, table)
    line = table["corner"]["tt"]["rf_segment"]
    share = lambda l: line["heads"] / (line["heads"] + line["per_um"] * l)
    assert share(low) <= 0.25 < share(low - KIT["rules"]["resistor"]["grid"])


@pytest.mark.parametrize("variant", list(optimise.VARIANTS))
def test_every_cell_is_drawable_and_keeps_the_rules(table, variant):
    arrays, wanted = optimise.shapes(KIT, table, variant, 4.0)[0]
    space = optimise.Space(KIT, table, variant, 4.0, arrays, correction=True)
    for unit in (0.0, 0.37, 1.0):
        cell = space.cell(space.from_unit([unit] * len(space.names)))
        netlist.check_cell(KIT, table, cell)
        assert cell["segment_l"] >= optimise.segment_bounds(KIT, table)[0]
        assert cell["segment_l"] / 0.005 == pytest.approx(round(cell["segment_l"] / 0.005), abs=1e-6)
        for key in ("w_bypass", "w_pad", "w_shunt"):
            if key in cell:
                assert cell[key] / 10 == pytest.approx(round(cell[key] / 10), abs=1e-9)
        if variant != "pi_no_series":
            assert cell["w_pad"] == cell["w_bypass"]
        if "w_shunt" in cell and cell["w_shunt"] < optimise.WIDTH[1]:
            assert optimise.shunt_share(KIT, table, cell) <= optimise.SHUNT_SHARE
        if cell.get("correction"):
            assert cell["correction_w"] / 5 == pytest.approx(round(cell["correction_w"] / 5), abs=1e-9)


def test_pad_switch_of_the_pi_without_series_array_is_free(table):
    arrays, _ = optimise.shapes(KIT, table, "pi_no_series", 1.0)[0]
    space = optimise.Space(KIT, table, "pi_no_series", 1.0, arrays, correction=False)
    cell = space.cell({"segment_l": 10.0, "w_bypass": 200.0, "w_pad": 70.0, "shunt_widen": 1.0})
    assert (cell["w_bypass"], cell["w_pad"]) == (200.0, 70.0)
    assert cell["series"] == {"series": 0, "parallel": 0}


def test_nearest_shape_by_hand():
    assert optimise.nearest_shape(1 / 3) == {"series": 1, "parallel": 3}
    assert optimise.nearest_shape(2.0) == {"series": 2, "parallel": 1}


def test_candidate_shapes_put_the_segment_inside_its_bounds(table):
    low, high = (optimise.segment_ohm(table, l) for l in optimise.segment_bounds(KIT, table))
    candidates = optimise.shapes(KIT, table, "pi", 8.0)
    assert 1 < len(candidates) <= 2 * round(optimise.RATIO_WINDOW / optimise.RATIO_BIN) + 1
    for arrays, ohm in candidates:
        assert low <= ohm <= high
        assert set(arrays) == {"series", "shunt"}


def test_unknown_form_fails(table):
    with pytest.raises(optimise.SizingError, match="unknown form"):
        optimise.optimise(KIT, table, "lattice", 8.0, (1e9, 3e9))


# OPTIMISER

def test_optimiser_is_deterministic_and_bounded(table, monkeypatch):
    monkeypatch.setattr(optimise, "GENERATIONS", 3)
    monkeypatch.setattr(optimise, "LEAST_MEMBERS", 12)
    monkeypatch.setattr(optimise, "POPULATION", 3)
    monkeypatch.setattr(optimise, "POLISH_MAXFEV", 10)
    first = optimise.optimise(KIT, table, "switched_path", 8.0, (1e9, 3e9))
    second = optimise.optimise(KIT, table, "switched_path", 8.0, (1e9, 3e9))
    assert first.cell == second.cell and first.cost == second.cost
    members = max(3, math.ceil(12 / 3)) * 3
    assert first.evaluations <= members * (3 + 1) + 10
