import functools
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from simstep import cli, netlist
from simstep import kit as kits
from simstep.kit import ROOT
from simstep.sizing import extracted, model

from test_extracted_agreement import networks

KIT = kits.load("sky130")
COMMITTED = netlist.load_design(KIT)
CELLS = tuple(COMMITTED["cell"])
BY_STEP = {cell["step_db"]: name for name, cell in COMMITTED["cell"].items()}
CORNERS = ("tt", "ss_hot", "ff_cold")
FREQUENCIES = (1e9, 1.5e9, 2e9, 2.5e9, 3e9)
MISS_DB = ("{cell} on its extracted layout, {state} state: model {db:.3f} dB and {deg:.2f} deg from ngspice at worst, "
           "tolerance 0.1 dB and 1.0 deg")


class Bench:
    """A stand-in measurement that returns the fixed networks for every cell, and a stand-in prediction that adds
    each cell's errors to them; every call is recorded."""

    def __init__(self, errors=None, simulated=None, failing=None):
        self.errors = errors or {}
        self.simulated = simulated or {}
        self.failing = failing or {}
        self.calls = []
        self.lock = threading.Lock()

    def measure(self, kit, design, name, folder, corners, frequencies, pool=None, origin_line=None):
        with self.lock:
            self.calls.append((name, folder, tuple(corners), tuple(frequencies)))
        if name in self.failing:
            raise self.failing[name]
        simulated = self.simulated[name] if name in self.simulated else networks((), tuple(frequencies), corners)
        cell = design["cell"][name]
        return extracted.Trial(cell["segment_l"], float(cell.get("correction_w", 0.0)), cell["step_db"], 0.0, 0.0,
                               simulated)

    def predict(self, cell, corners, frequencies):
        return networks(self.errors.get(BY_STEP[cell["step_db"]], {}), tuple(frequencies), corners)


def run(monkeypatch, tmp_path, bench, *options):
    monkeypatch.setattr(extracted, "hold_design", functools.partial(extracted.hold_design, measure=bench.measure,
                                                                    predict=bench.predict))
    return cli.main(["predict", "--kit", "sky130", "--extracted", "--folder", str(tmp_path), *options])


def missed(said):
    """(n, lines) of the heading MISSED (n): and the lines under it."""
    head, _, tail = said.partition("MISSED (")
    if not tail:
        return 0, []
    count, _, rest = tail.partition("):\n")
    return int(count), [line[2:] for line in rest.splitlines() if line.startswith("  ")]


# EXIT STATUS

def test_every_cell_inside_exits_0(monkeypatch, tmp_path, capsys):
    bench = Bench({"step2db": {("ss_hot", 2.5e9, "att"): (0.04, 0.4)}, "step8db": {("tt", 1e9, "ref"): (-0.06, -0.6)}})
    assert run(monkeypatch, tmp_path, bench) == 0
    said = capsys.readouterr().out
    assert "MISSED" not in said
    rows = {tuple(line.split()[:2]): line for line in said.splitlines() if line.startswith("  step")}
    assert len(rows) == 2 * len(CELLS)
    assert rows["step2db", "att"].split()[2:9] == ["0.040", "ss_hot", "2.5", "0.40", "ss_hot", "2.5", "0.05"]
    assert rows["step8db", "ref"].split()[2:8] == ["0.060", "tt", "1", "0.60", "tt", "1"]
    assert rows["step8db", "ref"].endswith("  past the goal")
    assert rows["step1db", "ref"].split()[2:] == ["0.000", "tt", "1", "0.00", "tt", "1", "0.05", "0.5", "0.1", "1.0"]
    assert "  mean over the cells -0.0120 dB at tt, 1 GHz, ref state, limit 0.03 dB either way\n" in said
    assert "  mean over the cells -0.1200 deg at tt, 1 GHz, ref state, limit 0.3 deg either way\n" in said
    assert "measured in " in said


def test_every_cell_is_measured_alone_at_the_model_corners_over_the_band(monkeypatch, tmp_path):
    bench = Bench()
    assert run(monkeypatch, tmp_path, bench) == 0
    assert sorted(bench.calls) == sorted((name, tmp_path / "extracted" / name, CORNERS, FREQUENCIES)
                                         for name in CELLS)


def test_the_design_band_sets_the_points(monkeypatch, tmp_path, capsys):
    text = (ROOT / "designs" / "att5_sky130.toml").read_text().replace("band = [1e9, 3e9]", "band = [2e9, 4e9]")
    path = tmp_path / "att5_wide.toml"
    path.write_text(text)
    bench = Bench()
    bench.predict = lambda cell, corners, frequencies: networks(frequencies=tuple(frequencies), corners=corners)
    assert run(monkeypatch, tmp_path, bench, "--design", str(path)) == 0
    assert {call[3] for call in bench.calls} == {(2e9, 2.5e9, 3e9, 3.5e9, 4e9)}
    assert f"{path}, the model on the drawn primitives" in capsys.readouterr().out


@pytest.mark.parametrize("db, deg, code", [(0.0999, 0.0, 0), (0.1001, 0.0, cli.MISSED), (-0.1001, 0.0, cli.MISSED),
                                           (0.0, 0.999, 0), (0.0, 1.001, cli.MISSED), (0.0, -1.001, cli.MISSED)])
def test_one_cell_on_either_side_of_the_tolerance(db, deg, code, monkeypatch, tmp_path, capsys):
    bench = Bench({"step4db": {("ss_hot", 2.5e9, "att"): (db, deg)}})
    assert run(monkeypatch, tmp_path, bench) == code
    said = capsys.readouterr().out
    row = next(line for line in said.splitlines() if line.startswith("  step4db    att"))
    if code:
        assert missed(said) == (1, [MISS_DB.format(cell="step4db", state="att", db=abs(db), deg=abs(deg))])
        assert row.endswith("  MISSED")
    else:
        assert missed(said) == (0, [])
        assert row.endswith("  past the goal")


@pytest.mark.parametrize("db, deg, unit", [(0.0299, 0.0, None), (0.0301, 0.0, "dB"), (-0.0301, 0.0, "dB"),
                                           (0.0, 0.299, None), (0.0, 0.301, "deg"), (0.0, -0.301, "deg")])
def test_the_mean_just_past_its_limit_while_every_cell_is_inside(db, deg, unit, monkeypatch, tmp_path, capsys):
    bench = Bench({name: {("ff_cold", 1e9, "ref"): (db, deg)} for name in CELLS})
    assert run(monkeypatch, tmp_path, bench) == (cli.MISSED if unit else 0)
    said = capsys.readouterr().out
    assert not [line for line in said.splitlines() if line.startswith("  step") and line.endswith("MISSED")]
    if unit:
        value, limit = (db, 0.03) if unit == "dB" else (deg, 0.3)
        assert missed(said) == (1, [f"model against the extracted cells: mean over the cells {value:+.3f} {unit} at "
                                    f"ff_cold, 1 GHz, ref state, limit {limit} {unit} either way"])
    else:
        assert missed(said) == (0, [])


def test_every_miss_is_listed(monkeypatch, tmp_path, capsys):
    bench = Bench({"step1db": {("tt", 3e9, "ref"): (0.2, 0.0)}, "step8db": {("ff_cold", 2e9, "att"): (0.0, 1.5)}})
    assert run(monkeypatch, tmp_path, bench) == cli.MISSED
    count, lines = missed(capsys.readouterr().out)
    assert count == len(lines) == 3
    assert lines[:2] == [MISS_DB.format(cell="step1db", state="ref", db=0.2, deg=0.0),
                         MISS_DB.format(cell="step8db", state="att", db=0.0, deg=1.5)]
    assert lines[2].startswith("model against the extracted cells: mean over the cells +0.040 dB at tt, 3 GHz")


# THE WORST IN EITHER ORDER

@pytest.mark.parametrize("reverse", [False, True])
def test_the_worse_cell_is_named_whichever_comes_first(reverse, monkeypatch, tmp_path, capsys):
    first, second = ("step0p5db", "step8db")[::-1] if reverse else ("step0p5db", "step8db")
    bench = Bench({first: {("tt", 1e9, "att"): (0.11, 1.1)}, second: {("ss_hot", 3e9, "ref"): (-0.14, -1.4)}})
    assert run(monkeypatch, tmp_path, bench) == cli.MISSED
    said = capsys.readouterr().out
    assert (f"  worst over the cells 0.140 dB ({second}, ref state, ss_hot, 3 GHz) and 1.40 deg ({second}, ref state, "
            f"ss_hot, 3 GHz)\n") in said
    assert missed(said)[0] == 2


@pytest.mark.parametrize("reverse", [False, True])
def test_the_worse_point_of_a_cell_is_named_whichever_comes_first(reverse, monkeypatch, tmp_path, capsys):
    points = [("tt", 1e9, "att"), ("ff_cold", 3e9, "att")]
    if reverse:
        points = points[::-1]
    bench = Bench({"step2db": {points[0]: (0.06, -0.3), points[1]: (-0.08, 0.7)}})
    assert run(monkeypatch, tmp_path, bench) == 0
    row = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("  step2db    att"))
    corner, frequency = points[1][0], f"{points[1][1] / 1e9:g}"
    assert row.split()[2:8] == ["0.080", corner, frequency, "0.70", corner, frequency]


def test_equal_cells_name_the_earlier(monkeypatch, tmp_path, capsys):
    bench = Bench({name: {("tt", 2e9, "ref"): (0.05, 0.5)} for name in ("step1db", "step4db")})
    assert run(monkeypatch, tmp_path, bench) == 0
    assert "  worst over the cells 0.050 dB (step1db, ref state, tt, 2 GHz)" in capsys.readouterr().out


# NGSPICE RUNS AT ONCE

def test_the_cells_share_one_pool_of_ngspice_runs(tmp_path):
    active, peak, done, pools = [0], [0], [], []
    lock = threading.Lock()

    def run_one():
        with lock:
            active[0] += 1
            peak[0] = max(peak[0], active[0])
        time.sleep(0.02)
        with lock:
            active[0] -= 1
            done.append(threading.get_ident())

    def measure(kit, design, name, folder, corners, frequencies, pool=None, origin_line=None):
        pools.append(pool)
        for run in [pool.submit(run_one) for _ in corners]:
            run.result()
        return extracted.Trial(1.0, 0.0, 1.0, 0.0, 0.0, networks(corners=corners))

    agreement, trials = extracted.hold_design(KIT, COMMITTED, tmp_path, measure=measure,
                                              predict=lambda cell, corners, frequencies: networks(corners=corners))
    assert len(pools) == len(CELLS) and all(pool is pools[0] for pool in pools)
    assert isinstance(pools[0], ThreadPoolExecutor)
    assert len(done) == len(CELLS) * len(CORNERS)
    assert peak[0] <= extracted.CORNER_WORKERS
    assert list(trials) == list(agreement.cells) == list(CELLS)


def test_the_model_is_the_drawn_table_with_the_design_bias(monkeypatch, tmp_path):
    seen = []
    monkeypatch.setattr(model, "load_drawn", lambda kit: "drawn table")
    monkeypatch.setattr(extracted, "predictor", lambda kit, bias, table: seen.append((bias, table)) or (
        lambda cell, corners, frequencies: networks(corners=corners)))
    extracted.hold_design(KIT, COMMITTED, tmp_path, measure=Bench().measure)
    assert seen == [(COMMITTED["bias"], "drawn table")]


# REFUSALS AND BAD INPUT

def test_extracted_with_spice_is_refused(monkeypatch, tmp_path, capsys):
    bench = Bench()
    assert run(monkeypatch, tmp_path, bench, "--spice", "tt") == 1
    said = capsys.readouterr()
    assert said.err == "simstep: --extracted holds the model to the extracted cells and takes no --spice\n"
    assert bench.calls == [] and said.out == ""


def garble(text, case):
    if case == "truncated":
        return text[:text.index("[cell.step1db]") + 9]
    if case == "no band":
        return text.replace("band = [1e9, 3e9]\n", "")
    if case == "one band edge":
        return text.replace("band = [1e9, 3e9]", "band = [1e9]")
    if case == "falling band":
        return text.replace("band = [1e9, 3e9]", "band = [3e9, 1e9]")
    if case == "band of words":
        return text.replace("band = [1e9, 3e9]", 'band = ["low", "high"]')
    if case == "no bias":
        return text.replace("[bias]\n", "[unused]\n")
    if case == "no cells":
        return text[:text.index("[cell.step0p5db]")]
    return text.replace('kit = "sky130"', 'kit = "nokit"')


@pytest.mark.parametrize("case, reason", [
    ("truncated", "cannot read the design"), ("no band", "band is not two frequencies in Hz: None"),
    ("one band edge", "band is not two frequencies"), ("falling band", "band is not two rising frequencies"),
    ("band of words", "band is not two frequencies"), ("no bias", "the design has no bias table"),
    ("no cells", "the design has no cell tables"), ("other kit", "the design is for kit nokit, not sky130"),
])
def test_a_garbled_design_fails_in_one_line(case, reason, monkeypatch, tmp_path, capsys):
    path = tmp_path / "att5_garbled.toml"
    path.write_text(garble((ROOT / "designs" / "att5_sky130.toml").read_text(), case))
    bench = Bench()
    assert run(monkeypatch, tmp_path, bench, "--design", str(path)) == 1
    said = capsys.readouterr()
    assert said.err.startswith("simstep: ") and said.err.count("\n") == 1 and reason in said.err
    assert bench.calls == [] and "MISSED" not in said.out


def test_a_missing_design_fails_in_one_line(monkeypatch, tmp_path, capsys):
    bench = Bench()
    assert run(monkeypatch, tmp_path, bench, "--design", str(tmp_path / "none.toml")) == 1
    said = capsys.readouterr().err
    assert said.startswith("simstep: ") and said.count("\n") == 1 and "none.toml: cannot read the design" in said
    assert bench.calls == []


def test_a_missing_kit_fails_in_one_line(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(extracted, "hold_design", functools.partial(extracted.hold_design, measure=Bench().measure))
    assert cli.main(["predict", "--kit", "nokit", "--extracted", "--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().err.count("\n") == 1


@pytest.mark.parametrize("error, said", [
    (extracted.ExtractionError("signoff is not installed or not on the PATH"),
     "simstep: cannot measure step2db on its extracted layout: signoff is not installed or not on the PATH\n"),
    (RuntimeError("drawn badly"), "simstep: cannot measure step2db on its extracted layout: RuntimeError: drawn badly\n"),
])
def test_a_cell_that_cannot_be_measured_fails_in_one_line(error, said, monkeypatch, tmp_path, capsys):
    assert run(monkeypatch, tmp_path, Bench(failing={"step2db": error})) == 1
    assert capsys.readouterr().err == said


@pytest.mark.parametrize("reverse", [False, True])
def test_of_two_cells_that_fail_the_first_in_the_design_is_named(reverse, monkeypatch, tmp_path, capsys):
    # The later cell in time waits for the other's failure, only to set the order in which they fail
    earlier, later = ("step8db", "step1db") if reverse else ("step1db", "step8db")
    failed = threading.Event()
    bench = Bench()
    plain = bench.measure

    def measure(kit, design, name, folder, corners, frequencies, pool=None, origin_line=None):
        if name == earlier:
            failed.set()
            raise ValueError(f"{name} failed")
        if name == later:
            failed.wait(30)
            raise ValueError(f"{name} failed")
        return plain(kit, design, name, folder, corners, frequencies)

    bench.measure = measure
    assert run(monkeypatch, tmp_path, bench) == 1
    assert capsys.readouterr().err == "simstep: cannot measure step1db on its extracted layout: step1db failed\n"


@pytest.mark.parametrize("simulated, said", [
    (networks(corners=("tt", "ss_hot")), "step4db: the simulation has no corner ff_cold"),
    (networks(frequencies=(1e9, 2e9, 3e9)), "step4db: the simulation at tt, ref state, is at 1, 2, 3 GHz"),
    ({}, "step4db: the simulation has no corner tt"),
])
def test_a_simulation_that_misses_points_fails(simulated, said, monkeypatch, tmp_path, capsys):
    assert run(monkeypatch, tmp_path, Bench(simulated={"step4db": simulated})) == 1
    err = capsys.readouterr().err
    assert err.startswith(f"simstep: {said}") and err.count("\n") == 1


@pytest.mark.parametrize("value", [np.nan, np.inf, 0.0])
def test_an_s21_that_is_not_a_number_fails(value, monkeypatch, tmp_path, capsys):
    simulated = networks()
    simulated["ss_hot"]["att"].s[3, 1, 0] = value
    assert run(monkeypatch, tmp_path, Bench(simulated={"step8db": simulated})) == 1
    assert "step8db: the simulation at ss_hot, att state, has an S21 that is zero or not finite" in capsys.readouterr().err


def test_predict_without_extracted_measures_nothing(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(extracted, "hold_design", lambda *arguments, **options: pytest.fail("measured"))
    monkeypatch.setattr(model, "load_table", lambda kit, folder=None: {})
    from simstep.sizing import order

    monkeypatch.setattr(order, "cell_abcd", lambda kit, table, design, corners, frequencies=None: {})
    monkeypatch.setattr(order, "cascade", lambda abcd, chosen, corner: (corner,))
    monkeypatch.setattr(order, "block_figures", lambda corner: {
        "range_db": 15.6, "monotonic_states": 32, "rms_att_error_db": 0.2, "rms_phase_deg": 2.0, "ref_il_db": 3.0,
        "s11_max_db": -12.0, "s22_max_db": -12.0})
    assert cli.main(["predict", "--kit", "sky130", "--folder", str(tmp_path)]) == 0
    assert "cascade worst" in capsys.readouterr().out
