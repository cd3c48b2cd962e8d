import copy
import math
import time
import tomllib
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import numpy as np
import pytest
import skrf

from simstep import kit as kits
from simstep import netlist, spice, wells
from simstep.kit import ROOT
from simstep.layout import cell as tiler
from simstep.layout import draw, pockets
from simstep.sizing import design as designs
from simstep.sizing import extracted, model

KIT = kits.load("sky130")
DESIGN = netlist.load_design(KIT)
SHORTEST = netlist.shortest_segment(KIT, extracted.characterise.load_table(KIT))
HEAD = ".subckt step2db rfin rfout c cb vdd vss\n"
FIVE = ("tt", "ss_hot", "ff_cold", "ss_lowres", "ff_highres")


def line(slope, offset):
    return lambda x: offset + slope * x


def network(s21, frequencies=extracted.FREQUENCIES):
    s = np.zeros((len(frequencies), 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = s21
    return skrf.Network(frequency=skrf.Frequency.from_f(list(frequencies), unit="hz"), s=s, z0=50.0)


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


# CORNERS AND FREQUENCIES

def test_corners_default_to_the_locked_then_the_cross_corners():
    assert [corner["name"] for corner in extracted.corners_of(KIT)] == list(FIVE)
    assert [corner["name"] for corner in extracted.corners_of(KIT, ["ff_highres", "tt"])] == ["ff_highres", "tt"]
    assert extracted.corners_of(KIT, ["ss_lowres"])[0]["res"] == "low"


@pytest.mark.parametrize("names", [[], ["tt", "tt"], ["tt", "nokit_corner"]])
def test_unknown_repeated_or_no_corners_fail(names):
    with pytest.raises(extracted.ExtractionError):
        extracted.corners_of(KIT, names)


def test_five_points_across_the_band():
    assert extracted.band_points(DESIGN["band"]) == pytest.approx(extracted.FREQUENCIES)
    assert extracted.band_points([1e9, 3e9]) == extracted.FREQUENCIES


# JUDGING A TRIAL

def corner_of(steps, phases, ref=0.9, middle=5.0):
    """{state: Network} whose step and phase step at the band edges are given; the points between hold `middle`,
    which the judgement must pass over."""
    step = [steps[0], middle, middle, middle, steps[1]]
    phase = [phases[0], middle, middle, middle, phases[1]]
    att = [ref * 10 ** (-s / 20) * np.exp(1j * np.radians(p)) for s, p in zip(step, phase)]
    return {"ref": network([ref] * 5), "att": network(att)}


@pytest.mark.parametrize("reverse", [False, True])
def test_judgement_takes_the_mid_range_over_corners_and_edges(reverse):
    simulated = {"tt": corner_of((2.0, 2.1), (0.2, -0.1)), "ss_hot": corner_of((1.9, 2.3), (0.5, 0.3))}
    if reverse:
        simulated = dict(reversed(list(simulated.items())))
    step, spread, phase = extracted.judge(simulated, (1e9, 3e9))
    assert step == pytest.approx(2.1)
    assert spread == pytest.approx(0.4)
    assert phase == pytest.approx(0.2)


def test_judgement_without_a_state_fails():
    simulated = {"tt": corner_of((2.0, 2.1), (0.2, -0.1))}
    del simulated["tt"]["att"]
    with pytest.raises(extracted.ExtractionError, match="no att state"):
        extracted.judge(simulated, (1e9, 3e9))


def test_judgement_off_the_band_edge_fails():
    with pytest.raises(extracted.ExtractionError, match="no point at 3.5 GHz"):
        extracted.judge({"tt": corner_of((2.0, 2.1), (0.2, -0.1))}, (1e9, 3.5e9))


def test_judgement_of_nothing_fails():
    with pytest.raises(extracted.ExtractionError):
        extracted.judge({}, (1e9, 3e9))


@pytest.mark.parametrize("value", [0.0, np.nan])
def test_judgement_of_a_zero_or_missing_s21_fails(value):
    simulated = {"tt": corner_of((2.0, 2.1), (0.2, -0.1))}
    simulated["tt"]["ref"].s[0, 1, 0] = value
    with pytest.raises(extracted.ExtractionError, match="zero or not finite"):
        extracted.judge(simulated, (1e9, 3e9))


# CHOICE OF THE FINAL TRIAL

def trial_of(step, phase, l=5.0):
    return extracted.Trial(l, 60.0, step, 0.05, phase)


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

def stand_in(step_of, phase_of=lambda w: 0.0, asked=None):
    def measure(kit, design, name, folder, corners, frequencies):
        if asked is not None:
            asked.append((tuple(corners), tuple(frequencies)))
        cell = design["cell"][name]
        w = float(cell.get("correction_w", 0.0))
        return extracted.Trial(cell["segment_l"], w, step_of(cell["segment_l"], w), 0.1, phase_of(w))
    return measure


def test_recentre_reaches_the_step_at_every_corner_over_the_band():
    asked = []
    result = extracted.recentre_extracted(KIT, DESIGN, "step2db", "/tmp/unused",
                                          measure=stand_in(lambda l, w: 2.8 - 0.15 * l, asked=asked))
    assert result.reached and result.note == "reached"
    assert result.target_db == pytest.approx(2 * (1 + 0.1 / 15.5))
    assert abs(2.8 - 0.15 * result.cell["segment_l"] - result.target_db) <= extracted.TOLERANCE_DB
    assert result.cell["segment_l"] / 0.005 == pytest.approx(round(result.cell["segment_l"] / 0.005))
    assert result.phase_reached is None
    assert result.schematic == {"segment_l": DESIGN["cell"]["step2db"]["segment_l"], "correction_w": 0.0}
    assert set(asked) == {(FIVE, extracted.FREQUENCIES)}
    assert result.final.segment_l == result.cell["segment_l"] and result.final in result.trials


def test_recentre_at_the_corners_asked_for():
    asked = []
    extracted.recentre_extracted(KIT, DESIGN, "step2db", "/tmp/unused", corners=["tt"],
                                 measure=stand_in(lambda l, w: 2.8 - 0.15 * l, asked=asked))
    assert set(asked) == {(("tt",), extracted.FREQUENCIES)}


def test_recentre_out_of_reach_keeps_the_nearest_trial():
    # the step falls only to 2.2 dB at the shortest segment
    result = extracted.recentre_extracted(KIT, DESIGN, "step2db", "/tmp/unused",
                                          measure=stand_in(lambda l, w: 2.2 + 0.1 * (l - SHORTEST)))
    assert not result.reached
    assert result.note.startswith("out of reach") and "step mid-range 2.200 dB" in result.note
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
        extracted.recentre_extracted(KIT, DESIGN, "step3db", "/tmp/unused",
                                     measure=stand_in(lambda l, w: 0.0))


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
        extracted.simulate(KIT, text, "step2db", corner, extracted.FREQUENCIES, [], tmp_path)


def test_extraction_without_a_project_fails(tmp_path):
    with pytest.raises(extracted.ExtractionError, match="signoff extract failed"):
        extracted.extract(tmp_path, "step2db", timeout=120)


# POCKET JUNCTIONS

TWO_POCKETS = ROOT / "tests" / "cases" / "junction" / "two_pockets.spice"
MOS = {KIT["devices"]["switch"], KIT["devices"]["gate_capacitor"]}


def two_pockets(text=None):
    text = text or TWO_POCKETS.read_text()
    junctions = wells.from_pockets(pockets.read(TWO_POCKETS.with_suffix(".csv")))
    _, _, pairs, parsed = wells.rewrite(text, "att5", junctions, "vss", MOS)
    return pairs, parsed


def test_nodesets_hold_the_wells_at_the_supply_and_the_bodies_at_ground_in_both_copies():
    sets = wells.nodesets(*two_pockets(), 1.62, extracted.INSTANCES)
    for instance in ("xforward", "xreverse"):
        assert {line for line in sets if f"({instance}." in line} == (
            {f".nodeset v({instance}.{node})=0" for node in ("ba", "ba__p1", "bb", "bb__p1")}
            | {f".nodeset v({instance}.{node})=1.62" for node in ("wella", "wella__n1", "wella__n2", "wellb",
                                                                  "wellb__n1", "wellb__n2")})
    assert len(sets) == 20


def test_nodesets_leave_out_a_port_on_a_well():
    text = TWO_POCKETS.read_text().replace("R8 wellb wellb__n2 200", "R8 wellb wellb__n2 200\nR9 wellb vdd 1")
    pairs, parsed = two_pockets(text)
    assert parsed.net("vdd") == pairs["bb"][1]
    sets = wells.nodesets(pairs, parsed, 1.8, extracted.INSTANCES)
    assert ".nodeset v(xforward.wellb)=1.8" in sets
    assert not any(".vdd)" in line for line in sets)


def test_a_lost_nodeset_fails(tmp_path, monkeypatch):
    def run(deck, folder, *arguments, **options):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "deck.log").write_text("Warning : Nodeset on non-existent node - xforward.ba, ignored\n")
        return ""

    monkeypatch.setattr(extracted.spice, "run", run)
    with pytest.raises(extracted.ExtractionError, match="non-existent node"):
        extracted.simulate(KIT, HEAD + ".ends\n", "step2db", KIT.corners()[0], extracted.FREQUENCIES,
                           [".nodeset v(xforward.ba)=0"], tmp_path)


def test_a_deck_without_the_two_copies_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(extracted.verify, "two_port_deck",
                        lambda *arguments: "* deck\nXdut in out c cb vdd 0 step2db\n.end\n")
    monkeypatch.setattr(extracted.spice, "run", lambda *arguments, **options: pytest.fail("ngspice ran"))
    with pytest.raises(extracted.ExtractionError, match="no instance xforward"):
        extracted.simulate(KIT, HEAD + ".ends\n", "step2db", KIT.corners()[0], extracted.FREQUENCIES, [], tmp_path)


def damage(harm):
    """A stand-in for signoff extract: the scratch project is harmed, then a netlist without pockets is returned."""
    def extract(folder, name, timeout=None):
        harm(Path(folder) / "views" / f"{name}.pockets.csv")
        return f".subckt {name} rfin rfout c cb vdd vss\nR1 rfin rfout 50\n.ends {name}\n"
    return extract


def move_first_pocket(table):
    lines = table.read_text().splitlines()
    fields = lines[2].split(",")
    fields[1], fields[3] = (f"{float(value) + 1.0:.6f}" for value in (fields[1], fields[3]))
    lines[2] = ",".join(fields)
    table.write_text("\n".join(lines) + "\n")


def change_first_area(table):
    lines = table.read_text().splitlines()
    fields = lines[2].split(",")
    fields[5] = f"{float(fields[5]) * 1.01:.6f}"
    lines[2] = ",".join(fields)
    table.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("harm, said", [(lambda table: table.unlink(), "cannot read the pocket table"),
                                        (lambda table: table.write_text("# empty\n"), "no header row"),
                                        (move_first_pocket, "deep n-wells at the box"),
                                        (change_first_area, "in the table and"),
                                        (lambda table: None, "no net")])
def test_measure_fails_on_a_pocket_table_that_does_not_fit(harm, said, tmp_path, monkeypatch):
    monkeypatch.setattr(extracted, "extract", damage(harm))
    monkeypatch.setattr(extracted.spice, "run", lambda *arguments, **options: pytest.fail("ngspice ran"))
    with pytest.raises(extracted.ExtractionError, match=said):
        extracted.measure(KIT, DESIGN, "step8db", tmp_path, ["tt"])


def test_the_scratch_project_holds_the_pocket_table_of_its_layout(tmp_path):
    extracted.write_project(KIT, DESIGN, "step8db", tmp_path)
    table = tmp_path / "views" / "step8db.pockets.csv"
    assert table.read_text().startswith("# Drawn by simstep for the extracted re-centring of step8db.\n")
    drawn = pockets.read(table)
    pockets.check(drawn, tmp_path / "views" / "step8db.gds", "step8db", KIT)
    assert len(drawn) == 3


# ONE REAL RUN

def test_step8db_as_drawn_at_tt(tmp_path):
    start = time.monotonic()
    trial = extracted.measure(KIT, DESIGN, "step8db", tmp_path, ["tt"])
    seconds = time.monotonic() - start
    print(f"step8db at tt: {seconds:.1f} s, step {trial.step_db:.4f} dB, spread {trial.step_spread_db:.4f} dB, "
          f"phase step {trial.phase_step_deg:+.3f} deg")
    assert list(trial.simulated) == ["tt"] and set(trial.simulated["tt"]) == {"ref", "att"}
    assert list(trial.simulated["tt"]["ref"].f) == list(extracted.FREQUENCIES)
    assert abs(trial.step_db - 8.0) < 0.5
    assert trial.segment_l == DESIGN["cell"]["step8db"]["segment_l"]
    deck = (tmp_path / "ac" / "tt" / "deck.sp").read_text()
    assert deck.count(".nodeset v(xforward.") == deck.count(".nodeset v(xreverse.") > 0
    assert "sky130_fd_pr__model__parasitic__diode_pw2dn" in deck
    assert "non-existent" not in (tmp_path / "ac" / "tt" / "deck.log").read_text().lower()


def test_step2db_on_its_extracted_layout(tmp_path):
    start = time.monotonic()
    result = extracted.recentre_extracted(KIT, DESIGN, "step2db", tmp_path)
    seconds = time.monotonic() - start
    print(f"step2db: {len(result.trials)} trials in {seconds:.1f} s; "
          + ", ".join(f"{t.segment_l:.3f} um {t.step_db:.4f} dB" for t in result.trials))
    assert result.reached, result.note
    assert result.trials[0].segment_l == DESIGN["cell"]["step2db"]["segment_l"]
    assert result.cell["segment_l"] >= SHORTEST
    assert set(result.final.simulated) == set(FIVE)


# DESIGN FILE

def sized_with(design):
    bias = dict(design["bias"])
    return SimpleNamespace(kit=KIT, design=design, bias=bias,
                           studies={name: {"reason": "kept", "results": {}} for name in design["cell"]},
                           prediction={name: {} for name in design["cell"]}, spice={},
                           frequencies=(1e9, 2e9, 3e9), correction_from=designs.study.CORRECTION_FROM,
                           table="the drawn table")


def result_of(name):
    trials = [extracted.Trial(3.88, 0.0, 2.3346, 0.0912, 3.204), extracted.Trial(5.435, 0.0, 2.0134, 0.1008, 2.969)]
    return extracted.Extracted(cell={}, target_db=2.0129, trials=trials, reached=True, note="reached",
                               schematic={"segment_l": 3.88}, corners=FIVE, final=trials[1])


def agreement_of(names, db=0.0421, deg=0.37):
    cells = {name: {"ref": {"db": (db, "tt", 1e9), "deg": (deg / 2, "tt", 1e9)},
                    "att": {"db": (db / 2, "ss_hot", 3e9), "deg": (deg, "ff_cold", 2e9)}} for name in names}
    return extracted.Agreement(cells, {"db": (-0.0123, "ss_hot", 3e9, "att"), "deg": (0.21, "tt", 1e9, "ref")})


def bare(design):
    for cell in design["cell"].values():
        for key in [key for key in cell if isinstance(cell[key], dict) and key not in ("series", "shunt", "arm",
                                                                                       "bridge")]:
            del cell[key]
    return design


def test_design_text_holds_the_trials_and_errors_and_the_netlister_and_tiler_ignore_them(tmp_path):
    design = bare(copy.deepcopy(DESIGN))
    path = tmp_path / "att5.toml"
    extracted.write(sized_with(design), {"step2db": result_of("step2db")}, agreement_of(["step2db"]), path)
    read = tomllib.loads(path.read_text())
    table = read["cell"]["step2db"]["extracted"]
    assert [trial["segment_l"] for trial in table["trials"]] == [3.88, 5.435]
    assert table["trials"][1] == {"segment_l": 5.435, "correction_w": 0.0, "step_db": 2.0134, "step_spread_db": 0.1008,
                                  "phase_step_deg": 2.969}
    assert table["corners"] == list(FIVE)
    assert read["cell"]["step2db"]["extracted_error"] == {"db": 0.0421, "deg": 0.37}
    assert read["extracted_error_mean"] == {"db": -0.0123, "deg": 0.21}
    assert "extracted" not in read["cell"]["step1db"] and "extracted_error" not in read["cell"]["step1db"]
    assert path.read_text().startswith("# Generated by `simstep size --all --kit sky130 --extracted`. Do not edit")

    loaded = netlist.load_design(KIT, path)
    assert netlist.cell_netlist(KIT, loaded, "step2db") == netlist.cell_netlist(KIT, design, "step2db")
    with_table, without = draw.new_layout(), draw.new_layout()
    tiler.draw_cell(with_table, KIT, loaded, "step2db")
    tiler.draw_cell(without, KIT, design, "step2db")
    assert db.LayoutDiff().compare(with_table, without)


def test_design_text_places_each_table_after_its_cell_and_the_mean_at_the_end():
    design = copy.deepcopy(DESIGN)
    names = ["step0p5db", "step8db"]
    content = extracted.text(sized_with(design), {name: result_of(name) for name in names}, agreement_of(names))
    assert (content.index("[cell.step0p5db.extracted]") < content.index("[cell.step0p5db.extracted_error]")
            < content.index("[cell.step1db]"))
    assert content.index("[cell.step8db.extracted_error]") < content.index("[extracted_error_mean]")
    assert content.count("[extracted_error_mean]") == 1
    assert content.rstrip().endswith("deg = 0.21")


def test_design_text_without_a_cell_s_error_fails():
    design = copy.deepcopy(DESIGN)
    with pytest.raises(extracted.ExtractionError, match="no model comparison of step8db"):
        extracted.text(sized_with(design), {name: result_of(name) for name in ("step2db", "step8db")},
                       agreement_of(["step2db"]))


# COMMAND LINE

def test_extracted_without_all_fails_and_writes_nothing(tmp_path, capsys):
    from simstep import cli

    output = tmp_path / "att5.toml"
    code = cli.main(["size", "--step", "2", "--kit", "sky130", "--extracted", "--output", str(output),
                     "--folder", str(tmp_path / "runs")])
    assert code == 1 and not output.exists()
    assert len(capsys.readouterr().err.strip().splitlines()) == 1


def size_all(monkeypatch, tmp_path, agreement):
    from simstep import cli

    design = copy.deepcopy(DESIGN)
    for cell in design["cell"].values():
        for key in ("study", "prediction"):
            cell.pop(key, None)
    monkeypatch.setattr(designs, "size", lambda *arguments, **options: sized_with(design))
    calls = []
    monkeypatch.setattr(cli, "report", lambda sized: calls.append(("report", sized.spice)) or "")
    monkeypatch.setattr(designs, "shortfalls",
                        lambda sized, rows, results, agreement: agreement.misses() if agreement else ["none"])
    def recentre(kit, design, name, folder):
        calls.append(folder)
        result = result_of(name)
        result.cell = dict(design["cell"][name], segment_l=5.435)
        return result

    def predictor(kit, bias, table):
        calls.append(("predictor", table))
        return "the model"

    def simulated_figures(results, frequencies):
        calls.append(("simulated", sorted(results), frequencies))
        return "the extracted figures"

    def agree(predict, results):
        calls.append(("agree", predict, sorted(results)))
        return agreement

    monkeypatch.setattr(extracted, "recentre_extracted", recentre)
    monkeypatch.setattr(extracted, "predictor", predictor)
    monkeypatch.setattr(extracted, "repredict",
                        lambda sized, results, predict: calls.append(("repredict", predict, sorted(results))))
    monkeypatch.setattr(extracted, "simulated_figures", simulated_figures)
    monkeypatch.setattr(extracted, "agree", agree)
    output = tmp_path / "att5.toml"
    code = cli.main(["size", "--all", "--kit", "sky130", "--extracted", "--output", str(output),
                     "--folder", str(tmp_path / "runs")])
    return code, output, calls, design


def test_size_all_extracted_writes_the_trials_and_errors(tmp_path, monkeypatch):
    code, output, calls, design = size_all(monkeypatch, tmp_path, agreement_of(DESIGN["cell"]))
    assert code == 0
    read = tomllib.loads(output.read_text())
    assert all(read["cell"][name]["extracted"]["trials"][1]["segment_l"] == 5.435 for name in read["cell"])
    assert all(read["cell"][name]["segment_l"] == 5.435 for name in read["cell"])
    assert all(read["cell"][name]["extracted_error"] == {"db": 0.0421, "deg": 0.37} for name in read["cell"])
    assert read["extracted_error_mean"]["db"] == -0.0123
    names = sorted(design["cell"])
    assert calls == [tmp_path / "runs" / "extracted" / name for name in design["cell"]] + [
        ("predictor", "the drawn table"), ("repredict", "the model", names),
        ("simulated", names, (1e9, 2e9, 3e9)), ("agree", "the model", names), ("report", "the extracted figures")]


def test_size_all_extracted_past_the_tolerance_exits_3_and_writes_the_design(tmp_path, monkeypatch, capsys):
    code, output, _, _ = size_all(monkeypatch, tmp_path, agreement_of(DESIGN["cell"], db=0.1001))
    printed = capsys.readouterr().out
    assert code == 3 and output.exists()
    assert tomllib.loads(output.read_text())["cell"]["step8db"]["extracted_error"]["db"] == 0.1001
    assert "MISSED (5)" in printed and "step8db on its extracted layout, ref state: model 0.100 dB" in printed


def test_prediction_follows_the_recentred_cell(tmp_path):
    design = copy.deepcopy(DESIGN)
    sized = sized_with(design)
    predict = extracted.predictor(KIT, design["bias"], model.load_drawn(KIT))
    extracted.repredict(sized, {"step2db": None}, predict)
    before = sized.prediction["step2db"]["tt"]["step_db"][1]
    design["cell"]["step2db"]["segment_l"] = 5.435
    extracted.repredict(sized, {"step2db": None}, predict)
    after = sized.prediction["step2db"]["tt"]["step_db"][1]
    assert set(sized.prediction["step2db"]) == {"tt", "ss_hot", "ff_cold"}
    assert after < before - 0.2
    assert sized.prediction["step1db"] == {}


def test_prediction_keeps_the_corners_it_was_made_at(tmp_path):
    design = copy.deepcopy(DESIGN)
    sized = sized_with(design)
    sized.prediction["step2db"] = {corner: {} for corner in FIVE}
    extracted.repredict(sized, {"step2db": None}, extracted.predictor(KIT, design["bias"], model.load_drawn(KIT)))
    assert list(sized.prediction["step2db"]) == list(FIVE)
    assert all(len(figures["step_db"]) == 3 for figures in sized.prediction["step2db"].values())
