import os

import pytest

from simstep.sizing import optimise, study


def sized(variant, error, loss, phase):
    worst = {"step_error_db": error, "ref_il_db": loss, "phase_step_deg": phase}
    return optimise.Sized(variant, {"form": variant}, {}, worst, 0.0, 0)


def results(*entries):
    return {entry[0]: sized(*entry) for entry in entries}


@pytest.mark.parametrize("order", [0, 1])
def test_least_step_error_wins_in_either_order(order):
    entries = [("pi", 0.08, 0.4, 0.2), ("switched_path", 0.03, 0.9, 2.0)]
    chosen, reason = study.choose(results(*(entries if order == 0 else entries[::-1])))
    assert chosen == "switched_path"
    assert reason.startswith("switched path: least worst-corner step error, 0.030 dB against 0.080 dB for the pi")


@pytest.mark.parametrize("order", [0, 1])
def test_reference_loss_breaks_a_tie_on_step_error_in_either_order(order):
    entries = [("pi", 0.050, 0.70, 0.1), ("bridged_t", 0.055, 0.45, 1.5), ("t", 0.30, 0.2, 0.0)]
    chosen, reason = study.choose(results(*(entries if order == 0 else entries[::-1])))
    assert chosen == "bridged_t"
    assert "least reference loss" in reason


@pytest.mark.parametrize("order", [0, 1])
def test_phase_step_breaks_a_tie_on_error_and_loss_in_either_order(order):
    entries = [("pi", 0.050, 0.500, 0.9), ("bridged_t", 0.052, 0.505, 0.3)]
    chosen, reason = study.choose(results(*(entries if order == 0 else entries[::-1])))
    assert chosen == "bridged_t"
    assert "least phase step" in reason


def test_step_error_just_past_the_tie_is_no_tie():
    chosen, _ = study.choose(results(("pi", 0.050, 0.9, 0.0), ("t", 0.0601, 0.1, 0.0)))
    assert chosen == "pi"
    chosen, _ = study.choose(results(("pi", 0.050, 0.9, 0.0), ("t", 0.0599, 0.1, 0.0)))
    assert chosen == "t"


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("other, chosen", [(0.061, "pi"), (0.059, "t")])
def test_step_tie_just_past_and_just_inside_in_either_order(order, other, chosen):
    entries = [("pi", 0.050, 0.9, 0.0), ("t", other, 0.1, 0.0)]
    assert study.choose(results(*(entries if order == 0 else entries[::-1])))[0] == chosen


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("other, chosen, said", [(0.511, "pi", "least reference loss"),
                                                 (0.509, "bridged_t", "least phase step")])
def test_loss_tie_just_past_and_just_inside_in_either_order(order, other, chosen, said):
    entries = [("pi", 0.050, 0.500, 0.9), ("bridged_t", 0.050, other, 0.3)]
    found, reason = study.choose(results(*(entries if order == 0 else entries[::-1])))
    assert found == chosen and said in reason


def test_choice_from_no_form_fails():
    with pytest.raises(optimise.SizingError):
        study.choose({})


@pytest.mark.parametrize("step, name", [(0.5, "step0p5db"), (1.0, "step1db"), (2, "step2db"), (8.0, "step8db")])
def test_cell_names(step, name):
    assert study.cell_name(step) == name


def test_every_form_is_studied_and_the_correction_pair_used_from_4db(monkeypatch):
    calls = []

    def fake(kit, table, variant, step_db, band, correction=False, bias=None):
        calls.append((variant, step_db, correction))
        return sized(variant, abs(step_db - 4) / 10 + (0.0 if variant == "t" else 0.1), 0.5, 0.1)

    monkeypatch.setattr(optimise, "optimise", fake)
    found = study.study(None, None, (0.5, 1.0, 2.0, 4.0, 8.0), (1e9, 3e9), workers=1)
    assert sorted(found) == [0.5, 1.0, 2.0, 4.0, 8.0]
    for step, entry in found.items():
        assert list(entry["results"]) == list(optimise.VARIANTS)
        assert entry["chosen"] == "t"
    assert {(step, correction) for _, step, correction in calls} == {
        (0.5, False), (1.0, False), (2.0, False), (4.0, True), (8.0, True)}


def test_correction_pair_from_a_lower_step(monkeypatch):
    calls = []

    def fake(kit, table, variant, step_db, band, correction=False, bias=None):
        calls.append((step_db, correction))
        return sized(variant, 0.01, 0.5, 0.1)

    monkeypatch.setattr(optimise, "optimise", fake)
    study.study(None, None, (0.5, 1.0, 8.0), (1e9, 3e9), workers=1, correction_from=1.0)
    assert set(calls) == {(0.5, False), (1.0, True), (8.0, True)}


# WORKERS

class Pool:
    asked = []

    def __init__(self, max_workers):
        self.asked.append(max_workers)

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False

    def map(self, function, jobs):
        return map(function, jobs)


@pytest.mark.parametrize("allowed, workers", [({0, 1}, 2), ({3}, 1), (set(range(8)), 5)])
def test_workers_follow_the_cores_the_process_may_use(allowed, workers, monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: allowed, raising=False)
    monkeypatch.setattr(os, "cpu_count", lambda: 64)
    monkeypatch.setattr(optimise, "optimise", lambda kit, table, variant, step_db, band, correction=False, bias=None:
                        sized(variant, 0.01, 0.5, 0.1))
    monkeypatch.setattr(study, "ProcessPoolExecutor", Pool)
    Pool.asked = []
    found = study.study(None, None, (0.5, 8.0), (1e9, 3e9))
    assert Pool.asked == ([workers] if workers > 1 else [])
    assert sorted(found) == [0.5, 8.0]


def test_workers_without_an_affinity_follow_the_core_count(monkeypatch):
    monkeypatch.delattr(os, "sched_getaffinity", raising=False)
    monkeypatch.setattr(os, "cpu_count", lambda: 3)
    assert study.cores() == 3
    monkeypatch.setattr(os, "cpu_count", lambda: None)
    assert study.cores() == 1


# FORMS THAT CANNOT BE SIZED

def fake_optimise(unsized):
    def optimise_one(kit, table, variant, step_db, band, correction=False, bias=None):
        if variant in unsized:
            raise optimise.NoShape(f"no array shape of the {variant} form has a segment within its bounds")
        return sized(variant, 0.05 if variant == "pi" else 0.2, 0.5, 0.5)
    return optimise_one


def test_a_form_without_an_array_shape_is_skipped_with_its_reason(monkeypatch):
    monkeypatch.setattr(optimise, "optimise", fake_optimise({"switched_path"}))
    found = study.study(None, None, [0.5], (1e9, 3e9), workers=1)[0.5]
    assert "switched_path" not in found["results"] and found["chosen"] == "pi"
    assert found["skipped"] == {"switched_path": "no array shape of the switched_path form has a segment within its "
                                                 "bounds"}


def test_a_step_that_no_form_can_size_is_an_error(monkeypatch):
    monkeypatch.setattr(optimise, "optimise", fake_optimise(set(optimise.VARIANTS)))
    with pytest.raises(optimise.SizingError, match="no form can be sized for 0.5 dB"):
        study.study(None, None, [0.5], (1e9, 3e9), workers=1)


def test_another_sizing_error_is_not_taken_for_a_skipped_form(monkeypatch):
    def broken(*arguments, **settings):
        raise optimise.SizingError("unknown form")
    monkeypatch.setattr(optimise, "optimise", broken)
    with pytest.raises(optimise.SizingError, match="unknown form"):
        study.study(None, None, [0.5], (1e9, 3e9), workers=1)
