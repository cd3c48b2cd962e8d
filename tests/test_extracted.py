import copy
import math
import time
import tomllib
from types import SimpleNamespace

import klayout.db as db
import pytest

from simstep import kit as kits
from simstep import netlist, spice
from simstep.layout import cell as tiler
from simstep.layout import draw
from simstep.sizing import design as designs
from simstep.sizing import extracted

KIT = kits.load("sky130")
DESIGN = netlist.load_design(KIT)
SHORTEST = netlist.shortest_segment(KIT, extracted.characterise.load_table(KIT))
HEAD = ".subckt step2db rfin rfout c cb vdd vss\n"


def line(slope, offset):
    return lambda x: offset + slope * x


# SECANT AND SNAPPING

@pytest.mark.parametrize("points", [[(4.0, 2.4), (4.2, 2.2)], [(4.2, 2.2), (4.0, 2.4)]])
def test_secant_falling_in_both_orders(points):
    assert extracted.secant(points, 2.0) == pytest.approx(4.4)


@pytest.mark.parametrize("points", [[(4.0, 1.8), (4.2, 1.9)], [(4.2, 1.9), (4.0, 1.8)]])
def test_secant_rising_in_both_orders(points):
    assert extracted.secant(points, 2.0) == pytest.approx(4.4)


@pytest.mark.parametrize("points", [[(4.0, 2.4)], [(4.0, 2.4), (4.0, 2.2)], [(4.0, 2.4), (4.2, 2.4)]])
def test_secant_without_slope(points):
    assert extracted.secant(points, 2.0) is None


def test_next_value_snaps_to_5_nm():
    # exact secant 4.4123 um
    assert extracted.next_value([(4.0, 2.4), (4.2, 2.2)], 1.98770, 0.005, 1.0, math.inf, 1.0) == pytest.approx(4.41)


def test_next_value_caps_the_move():
    assert extracted.next_value([(4.0, 2.4), (4.2, 2.2)], 0.0, 0.005, 1.0, math.inf, 1.0) == pytest.approx(5.2)


def test_next_value_never_below_the_heads_rule():
    assert extracted.next_value([(4.2, 2.2), (4.0, 2.4)], 3.0, 0.005, 3.9, math.inf, 1.0) == pytest.approx(3.9)
    assert extracted.next_value([(4.0, 2.4), (3.9, 2.5)], 3.0, 0.005, 3.9, math.inf, 1.0) is None


@pytest.mark.parametrize("points, expected", [([(60.0, 1.0), (70.0, 0.8)], 110.0), ([(70.0, 0.8), (60.0, 1.0)], 110.0)])
def test_next_value_in_whole_fingers(points, expected):
    # exact secant 110 um, capped at 30 um from the last trial and snapped to 5 um
    value = extracted.next_value(points, 0.0, 5.0, 5.0, math.inf, 30.0)
    assert value == pytest.approx(min(expected, points[-1][0] + 30.0))
    assert value / 5.0 == round(value / 5.0)


@pytest.mark.parametrize("points, expected", [([(1.0, 2.1), (2.0, 1.95)], (2.0, 1.95)),
                                              ([(2.0, 1.95), (1.0, 2.1)], (2.0, 1.95)),
                                              ([(1.0, 2.05), (2.0, 1.95)], (1.0, 2.05))])
def test_nearest_in_both_orders_and_on_a_tie(points, expected):
    assert extracted.nearest(points, 2.0) == expected


def test_nearest_of_nothing_fails():
    with pytest.raises(extracted.ExtractionError):
        extracted.nearest([], 2.0)


@pytest.mark.parametrize("slope", [-0.2, 0.2])
def test_search_reaches_the_target_either_way(slope):
    measure = line(slope, 2.0 - slope * 4.937)
    points = extracted.search(measure, 4.0, 0.08, 2.0, 0.005, 0.005, 3.0, math.inf, 1.0, 4)
    assert abs(points[-1][1] - 2.0) <= 0.005
    assert len(points) == 3


def test_search_out_of_reach_stops_at_the_bound():
    measure = line(-0.2, 2.8)         # 2.0 dB needs 4 um, under the 4.5 um bound
    points = extracted.search(measure, 5.0, 0.1, 2.0, 0.005, 0.005, 4.5, math.inf, 1.0, 4)
    assert min(x for x, _ in points) == pytest.approx(4.5)
    assert extracted.nearest(points, 2.0)[0] == pytest.approx(4.5)


def test_search_keeps_to_the_step_count():
    calls = []
    points = extracted.search(lambda x: calls.append(x) or 1.0 / x, 4.0, 0.08, 0.1, 1e-6, 0.005, 0.5, math.inf, 0.5, 2)
    assert len(points) == len(calls) == 3


# CHOICE OF THE FINAL TRIAL

def trial_of(step, phase, l=5.0):
    return extracted.Trial(l, 60.0, [step, step, step], phase)


@pytest.mark.parametrize("pair", [True, False])
@pytest.mark.parametrize("reverse", [False, True])
def test_choice_prefers_the_least_phase_among_trials_that_meet_the_step(pair, reverse):
    trials = [trial_of(4.0275, 1.4, 1.0), trial_of(4.024, -0.6, 2.0), trial_of(4.12, 0.1, 3.0)]
    trials = trials[::-1] if reverse else trials
    assert extracted.choose(trials, 4.026, pair).segment_l == (2.0 if pair else 1.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_choice_on_a_phase_tie_keeps_the_earlier_trial(reverse):
    trials = [trial_of(4.026, 0.5, 1.0), trial_of(4.026, -0.5, 2.0)]
    trials = trials[::-1] if reverse else trials
    assert extracted.choose(trials, 4.026, True) is trials[0]


def test_choice_just_outside_the_step_tolerance_keeps_the_nearest_step():
    trials = [trial_of(4.0311, 0.0, 1.0), trial_of(4.0209, 1.5, 2.0)]
    assert extracted.choose(trials, 4.026, True).segment_l == 2.0


def test_choice_of_nothing_fails():
    with pytest.raises(extracted.ExtractionError):
        extracted.choose([], 4.026, True)


# RE-CENTRING, ON A STAND-IN MEASUREMENT

def stand_in(step_of, phase_of=lambda w: 0.0):
    def measure(kit, design, name, folder):
        cell = design["cell"][name]
        w = float(cell.get("correction_w", 0.0))
        step = step_of(cell["segment_l"], w)
        return extracted.Trial(cell["segment_l"], w, [step + 0.05, step, step - 0.05], phase_of(w))
    return measure


def test_recentre_reaches_the_step():
    result = extracted.recentre_extracted(KIT, DESIGN, "step2db", "/tmp/unused",
                                          measure=stand_in(lambda l, w: 2.8 - 0.15 * l))
    assert result.reached and result.note == "reached"
    assert result.target_db == pytest.approx(2 * (1 + 0.1 / 15.5))
    assert abs(2.8 - 0.15 * result.cell["segment_l"] - result.target_db) <= extracted.TOLERANCE_DB
    assert result.cell["segment_l"] / 0.005 == pytest.approx(round(result.cell["segment_l"] / 0.005))
    assert result.phase_reached is None
    assert result.schematic == {"segment_l": DESIGN["cell"]["step2db"]["segment_l"], "correction_w": 0.0}


def test_recentre_out_of_reach_keeps_the_nearest_trial():
    # the step falls only to 2.2 dB at the shortest segment
    result = extracted.recentre_extracted(KIT, DESIGN, "step2db", "/tmp/unused",
                                          measure=stand_in(lambda l, w: 2.2 + 0.1 * (l - SHORTEST)))
    assert not result.reached
    assert result.note.startswith("out of reach")
    assert result.cell["segment_l"] == pytest.approx(SHORTEST)
    assert len(result.trials) <= 5


def test_recentre_moves_the_pair_in_whole_fingers():
    design = copy.deepcopy(DESIGN)
    cell = design["cell"]["step4db"]
    assert cell["correction"]
    result = extracted.recentre_extracted(KIT, design, "step4db", "/tmp/unused",
                                          measure=stand_in(lambda l, w: 4.2 - 0.05 * l + 0.001 * w,
                                                           lambda w: 1.0 - 0.012 * w))
    w = result.cell["correction_w"]
    assert w % 5.0 == 0 and w != cell["correction_w"]
    assert abs(1.0 - 0.012 * w) <= 0.05
    assert result.phase_reached
    assert result.reached


def test_recentre_of_an_unknown_cell_fails():
    with pytest.raises(extracted.ExtractionError):
        extracted.recentre_extracted(KIT, DESIGN, "step3db", "/tmp/unused", measure=stand_in(lambda l, w: 0.0))


# EXTRACTED NETLIST

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(extracted.ExtractionError, match="cannot read"):
        extracted.read_extracted(tmp_path / "step2db.spice", "step2db")


def test_netlist_without_the_subcircuit_fails(tmp_path):
    path = tmp_path / "step2db.spice"
    path.write_text(".subckt step1db rfin rfout c cb vdd vss\nR1 rfin rfout 50\n.ends step1db\n")
    with pytest.raises(extracted.ExtractionError, match="no subcircuit step2db"):
        extracted.read_extracted(path, "step2db")


def test_netlist_with_other_ports_fails(tmp_path):
    path = tmp_path / "step2db.spice"
    path.write_text(".subckt step2db rfout rfin c cb vdd vss\n.ends step2db\n")
    with pytest.raises(extracted.ExtractionError, match="ports"):
        extracted.read_extracted(path, "step2db")


def test_netlist_without_its_end_fails(tmp_path):
    path = tmp_path / "step2db.spice"
    path.write_text(HEAD + "X0 rfin rfout")
    with pytest.raises(extracted.ExtractionError, match=".ends"):
        extracted.read_extracted(path, "step2db")


def test_garbled_netlist_fails_in_ngspice(tmp_path):
    corner = KIT.corners()[0]
    text = HEAD + "X0 rfin rfout nosuchmodel w=1\n.ends step2db\n"
    with pytest.raises(spice.SpiceError):
        spice.run(extracted.deck(KIT, text, "step2db", corner), tmp_path, timeout=120)


def test_extraction_without_a_project_fails(tmp_path):
    with pytest.raises(extracted.ExtractionError, match="signoff extract failed"):
        extracted.extract(tmp_path, "step2db", timeout=120)


def printed(values):
    """The deck's printed S-parameters: the given S21, every other parameter 0.1."""
    every = {f"{label}{k}{parameter}{part}": 0.1 for label in ("ref", "att") for k in range(3)
             for parameter in ("s11", "s21", "s12", "s22") for part in ("re", "im")}
    every.update({name[:-2] + "s21" + name[-2:]: value for name, value in values.items()})
    return "\n".join(f"{name} = {value}" for name, value in every.items())


def test_figures_from_printed_s21():
    values = {}
    for k in range(3):
        values[f"ref{k}re"], values[f"ref{k}im"] = 0.9, 0.0
        values[f"att{k}re"], values[f"att{k}im"] = 0.0, 0.45
    step, phase = extracted.figures(printed(values))
    assert step == pytest.approx([20 * math.log10(2)] * 3)
    assert phase == pytest.approx([90.0] * 3)


def test_figures_with_a_missing_value_fail():
    values = {f"{label}{k}{part}": 0.5 for label in ("ref", "att") for k in range(3) for part in ("re", "im")}
    text = printed(values).replace("att2s21im = 0.5\n", "")
    assert "att2s21im" not in text
    with pytest.raises(spice.SpiceError):
        extracted.figures(text)


def test_figures_of_a_gain_fail():
    values = {f"{label}{k}{part}": 0.5 for label in ("ref", "att") for k in range(3) for part in ("re", "im")}
    values["ref1re"] = 1.2
    with pytest.raises(spice.SpiceError):
        extracted.figures(printed(values))


# DESIGN FILE

def sized_with(design):
    bias = dict(design["bias"])
    return SimpleNamespace(kit=KIT, design=design, bias=bias,
                           studies={name: {"reason": "kept", "results": {}} for name in design["cell"]},
                           prediction={name: {} for name in design["cell"]},
                           correction_from=designs.study.CORRECTION_FROM)


def result_of(name):
    trials = [extracted.Trial(3.88, 0.0, [2.3956, 2.3346, 2.2458], 3.204),
              extracted.Trial(5.435, 0.0, [2.0876, 2.0134, 1.9129], 2.969)]
    return extracted.Extracted(cell={}, target_db=2.0129, trials=trials, reached=True, note="reached",
                               schematic={"segment_l": 3.88})


def test_design_text_holds_the_trials_and_the_netlister_and_tiler_ignore_them(tmp_path):
    design = copy.deepcopy(DESIGN)
    for cell in design["cell"].values():
        for key in [key for key in cell if isinstance(cell[key], dict) and key not in ("series", "shunt", "arm",
                                                                                       "bridge")]:
            del cell[key]
    path = tmp_path / "att5.toml"
    extracted.write(sized_with(design), {"step2db": result_of("step2db")}, path)
    read = tomllib.loads(path.read_text())
    table = read["cell"]["step2db"]["extracted"]
    assert [trial["segment_l"] for trial in table["trials"]] == [3.88, 5.435]
    assert table["trials"][1]["step_db"] == [2.0876, 2.0134, 1.9129]
    assert "extracted" not in read["cell"]["step1db"]
    assert path.read_text().startswith("# Generated by `simstep size --all --kit sky130 --extracted`. Do not edit")

    loaded = netlist.load_design(KIT, path)
    assert netlist.cell_netlist(KIT, loaded, "step2db") == netlist.cell_netlist(KIT, design, "step2db")
    with_table, without = draw.new_layout(), draw.new_layout()
    tiler.draw_cell(with_table, KIT, loaded, "step2db")
    tiler.draw_cell(without, KIT, design, "step2db")
    assert db.LayoutDiff().compare(with_table, without)


def test_design_text_places_each_table_after_its_cell():
    design = copy.deepcopy(DESIGN)
    content = extracted.text(sized_with(design), {"step0p5db": result_of("step0p5db")})
    assert content.index("[cell.step0p5db.extracted]") < content.index("[cell.step1db]")


# ONE REAL RUN

def test_step2db_on_its_extracted_layout(tmp_path):
    start = time.monotonic()
    result = extracted.recentre_extracted(KIT, DESIGN, "step2db", tmp_path)
    seconds = time.monotonic() - start
    print(f"step2db: {len(result.trials)} trials in {seconds:.1f} s; "
          + ", ".join(f"{t.segment_l:.3f} um {t.step_db[1]:.4f} dB" for t in result.trials))
    assert seconds < 60
    assert result.reached, result.note
    assert result.trials[0].segment_l == DESIGN["cell"]["step2db"]["segment_l"]
    assert result.cell["segment_l"] >= SHORTEST


# COMMAND LINE

def test_extracted_without_all_fails_and_writes_nothing(tmp_path, capsys):
    from simstep import cli

    output = tmp_path / "att5.toml"
    code = cli.main(["size", "--step", "2", "--kit", "sky130", "--extracted", "--output", str(output),
                     "--folder", str(tmp_path / "runs")])
    assert code == 1 and not output.exists()
    assert len(capsys.readouterr().err.strip().splitlines()) == 1


def test_size_all_extracted_writes_the_trials(tmp_path, monkeypatch):
    from simstep import cli

    design = copy.deepcopy(DESIGN)
    for cell in design["cell"].values():
        for key in ("study", "prediction"):
            cell.pop(key, None)
    monkeypatch.setattr(designs, "size", lambda *arguments, **options: sized_with(design))
    monkeypatch.setattr(cli, "report", lambda sized: "")
    monkeypatch.setattr(designs, "shortfalls", lambda sized, rows, results: [])
    folders = []

    def recentre(kit, design, name, folder):
        folders.append(folder)
        result = result_of(name)
        result.cell = dict(design["cell"][name], segment_l=5.435)
        return result

    monkeypatch.setattr(extracted, "recentre_extracted", recentre)
    monkeypatch.setattr(extracted, "repredict", lambda kit, sized, results, folder: folders.append(sorted(results)))
    output = tmp_path / "att5.toml"
    assert cli.main(["size", "--all", "--kit", "sky130", "--extracted", "--output", str(output),
                     "--folder", str(tmp_path / "runs")]) == 0
    read = tomllib.loads(output.read_text())
    assert all(read["cell"][name]["extracted"]["trials"][1]["segment_l"] == 5.435 for name in read["cell"])
    assert all(read["cell"][name]["segment_l"] == 5.435 for name in read["cell"])
    assert folders == [tmp_path / "runs" / "extracted" / name for name in design["cell"]] + [sorted(design["cell"])]


def test_prediction_follows_the_recentred_cell(tmp_path):
    design = copy.deepcopy(DESIGN)
    sized = sized_with(design)
    sized.frequencies = (1e9, 2e9, 3e9)
    extracted.repredict(KIT, sized, {"step2db": None}, tmp_path)
    before = sized.prediction["step2db"]["tt"]["step_db"][1]
    design["cell"]["step2db"]["segment_l"] = 5.435
    extracted.repredict(KIT, sized, {"step2db": None}, tmp_path)
    after = sized.prediction["step2db"]["tt"]["step_db"][1]
    assert set(sized.prediction["step2db"]) == {"tt", "ss_hot", "ff_cold"}
    assert after < before - 0.2
    assert sized.prediction["step1db"] == {}
