import copy
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from simstep import cli, netlist
from simstep import kit as kits
from simstep.kit import KITS, ROOT
from simstep.layout import block as tiled_block
from simstep.layout import cell as tiler
from simstep.layout import pockets
from simstep.sizing import design, extracted, model, optimise, order, study

KIT = kits.load("sky130")
COMMITTED = netlist.load_design(KIT)
STATES = ("ref", "att")


# USAGE

def test_no_arguments_print_the_usage_and_the_commands(capsys):
    assert cli.main([]) == 2
    said = capsys.readouterr().err
    assert said.startswith("usage: simstep")
    for command in ("build", "characterise", "size"):
        assert f"\n    {command} " in said
    assert said.rstrip().endswith("simstep: a command is required")


def test_no_arguments_from_the_command_line():
    done = subprocess.run([sys.executable, "-m", "simstep"], capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert done.returncode == 2
    assert done.stderr.startswith("usage: simstep") and "characterise" in done.stderr


@pytest.mark.parametrize("command", ["build", "characterise", "size"])
def test_kit_help_lists_the_known_kits(command, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main([command, "--help"])
    assert stop.value.code == 0
    assert "kit name, one of: sky130" in " ".join(capsys.readouterr().out.split())


def test_known_kits_leave_out_the_characterisation_tables(tmp_path):
    for name in ("sky130", "nokit", "sky130_characterisation"):
        (tmp_path / f"{name}.toml").write_text("")
    assert cli.known_kits(tmp_path) == ["nokit", "sky130"]
    assert cli.known_kits(KITS) == ["sky130"]


@pytest.mark.parametrize("command", ["build", "characterise"])
def test_unknown_kit_names_the_known_kits(command, capsys):
    assert cli.main([command, "--kit", "nokit"]) == 1
    said = capsys.readouterr().err
    assert said.count("\n") == 1 and "no kit named nokit (known: sky130)" in said


def test_band_and_correction_help_show_their_defaults(capsys):
    with pytest.raises(SystemExit):
        cli.main(["size", "--help"])
    said = " ".join(capsys.readouterr().out.split())
    assert "band edges in Hz (default 1e9 3e9)" in said
    assert f"(default {study.CORRECTION_FROM:g})" in said


# SIZING, EXIT STATUS

def figures(step_db):
    return {"step_db": [step_db] * 3, "ref_il_db": [0.4, 0.5, 0.6], "phase_step_deg": [0.1, 0.2, 0.3],
            "s11_db": [-25.0, -22.0, -20.0]}


BLOCK = {"range_db": 15.6, "monotonic_states": 32, "rms_att_error_db": 0.1, "rms_phase_deg": 1.0, "ref_il_db": 3.0,
         "s11_max_db": -15.0, "s22_max_db": -15.0}
BIAS = {"r_gate_l": 6.395, "r_body_l": 2.74, "r_well_l": 2.74, "r_cap_l": 2.74, "r_gate": 46956.2, "r_body": 19997.1,
        "r_well": 19997.1, "r_cap": 19997.1, "settle_ns": 49.96, "node": "step8db gb", "node_c_ff": 210.0,
        "transition": "0 to 31", "reactance_ratio": 8.0, "least_ratio": ("step0p5db", 40.0)}


def good_figures(names):
    return {name: {corner: figures(COMMITTED["cell"][name]["step_db"] * 1.005) for corner in design.CORNERS}
            for name in names}


def good_sized(names=tuple(order.BITS)):
    """A sizing of the committed cells whose figures meet every row and target, steps 0.5 % above nominal."""
    cells = {name: {key: COMMITTED["cell"][name][key]
                    for key in netlist.COMMON_KEYS + netlist.FORMS[COMMITTED["cell"][name]["form"]].keys}
             for name in names}
    prediction = good_figures(cells)
    studies = {}
    for name, cell in cells.items():
        result = optimise.Sized(cell["form"], cell, prediction[name], optimise.worst(prediction[name], cell["step_db"]),
                                0.1, 10)
        studies[name] = {"results": {cell["form"]: result}, "chosen": cell["form"], "reason": "the only form studied."}
    content = {"kit": "sky130", "z0": 50.0, "band": [1e9, 3e9], "bias": {key: BIAS[key] for key in design.BIAS_KEYS},
               "cell": cells}
    sized = design.Sized(KIT, (1e9, 3e9), content, studies, dict(BIAS), prediction=prediction,
                         spice=copy.deepcopy(prediction))
    if len(cells) > 1:
        content["order"] = list(cells)
        sized.block = dict(BLOCK)
    return sized


def run_size(monkeypatch, tmp_path, sized, *options):
    def size(*arguments, **settings):
        sized.correction_from = settings["correction_from"]
        return sized

    monkeypatch.setattr(design, "size", size)
    output = tmp_path / "att5_sky130.toml"
    which = ["--step", "8"] if len(sized.design["cell"]) == 1 else ["--all"]
    code = cli.main(["size", *which, "--kit", "sky130", *options, "--output", str(output),
                     "--folder", str(tmp_path / "runs")])
    return code, output


def missed_lines(printed):
    _, _, tail = printed.partition("\nMISSED (")
    return [line for line in tail.split("\n")[1:] if line]


def test_a_sizing_that_meets_everything_exits_0(monkeypatch, tmp_path, capsys):
    code, output = run_size(monkeypatch, tmp_path, good_sized())
    printed = capsys.readouterr().out
    assert code == 0 and output.exists()
    assert "MISSED" not in printed and f"wrote {output}\n" in printed


def step_set(source, name, corner, step):
    def change(sized):
        getattr(sized, source)[name][corner]["step_db"] = [step] * 3
    return change


def every_step(source, scale, shift=0.0):
    def change(sized):
        for name, corners in getattr(sized, source).items():
            nominal = sized.design["cell"][name]["step_db"]
            corners["tt"]["step_db"] = [nominal * scale] * 3
            corners["ff_cold"]["step_db"] = [nominal * scale] * 3
            corners["ss_hot"]["step_db"] = [nominal * scale + shift] * 3
    return change


def block_set(**values):
    return lambda sized: sized.block.update(values)


# Each case lies just past its limit or target; the good sizing lies inside every one
MISSES = {
    "range": (block_set(range_db=15.499), "locked row range: block predicted 15.499 dB at its worst corner "
                                          "(drawn primitives), limit at least 15.5"),
    "states": (block_set(monotonic_states=31), "locked row states: block predicted 31 states"),
    "rms attenuation error": (block_set(rms_att_error_db=0.301), "locked row rms_att_error: block predicted 0.301"),
    "rms phase": (block_set(rms_phase_deg=3.001), "locked row rms_phase: block predicted 3.001 deg"),
    "reference loss": (block_set(ref_il_db=4.001), "locked row ref_il: block predicted 4.001 dB"),
    "s11": (block_set(s11_max_db=-9.999), "locked row s11: block predicted -9.999 dB"),
    "reflection at rfout": (block_set(s22_max_db=-11.999), "cell order: reflection -15.00 dB at rfin and -12.00 dB"),
    "model spread": (step_set("prediction", "step1db", "ss_hot", 1.005 + 0.121),
                     "step1db (model): step spread 0.121 dB over the corners and band edges, target under 0.120"),
    "extracted spread": (step_set("spice", "step8db", "ff_cold", 8.04 + 0.261),
                         "step8db (extracted): step spread 0.261 dB"),
    "state 31 spread": (every_step("prediction", 1.005, 0.085), "state 31 (model): spread 0.425 dB"),
    "state 31 range": (every_step("spice", 0.998), "state 31 (extracted): sum of the steps 15.469 dB at least"),
}


@pytest.mark.parametrize("case", MISSES)
def test_a_miss_still_writes_the_design_and_exits_3(case, monkeypatch, tmp_path, capsys):
    sized = good_sized()
    change, expected = MISSES[case]
    change(sized)
    code, output = run_size(monkeypatch, tmp_path, sized)
    printed = capsys.readouterr().out
    assert code == cli.MISSED == 3
    assert output.exists() and f"wrote {output} with the misses below\n" in printed
    lines = missed_lines(printed)
    assert any(line.startswith(f"  {expected}") for line in lines), printed
    # s11 past -10 dB lies past the order's -12 dB target too
    assert len(lines) == (2 if case == "s11" else 1), lines


def test_figures_on_their_limits_pass(monkeypatch, tmp_path, capsys):
    sized = good_sized()
    sized.block.update(range_db=15.5, monotonic_states=32, rms_att_error_db=0.3, rms_phase_deg=3.0, ref_il_db=4.0,
                       s11_max_db=-12.0, s22_max_db=-12.0)
    step_set("prediction", "step1db", "ss_hot", 1.005 + 0.119)(sized)
    every_step("spice", 1.0, 0.079)(sized)
    code, _ = run_size(monkeypatch, tmp_path, sized)
    assert code == 0, missed_lines(capsys.readouterr().out)


def test_a_figure_that_is_not_a_number_misses(monkeypatch, tmp_path, capsys):
    sized = good_sized()
    sized.block.update(s22_max_db=math.nan)
    assert run_size(monkeypatch, tmp_path, sized)[0] == 3
    assert missed_lines(capsys.readouterr().out)[0].startswith("  cell order: reflection")


def test_no_block_prediction_is_a_miss(monkeypatch, tmp_path, capsys):
    sized = good_sized()
    sized.block = {}
    assert run_size(monkeypatch, tmp_path, sized)[0] == 3
    assert "no block prediction to hold against the locked rows" in capsys.readouterr().out


def test_one_cell_exits_3_on_a_miss_and_writes_nothing(monkeypatch, tmp_path, capsys):
    code, output = run_size(monkeypatch, tmp_path, good_sized(("step8db",)))
    assert code == 0 and not output.exists()
    sized = good_sized(("step8db",))
    step_set("prediction", "step8db", "ss_hot", 8.04 + 0.261)(sized)
    code, output = run_size(monkeypatch, tmp_path, sized)
    assert code == 3 and not output.exists()
    assert missed_lines(capsys.readouterr().out) == [
        "  step8db (model): step spread 0.261 dB over the corners and band edges, target under 0.260 dB"]


def extracted_result(reached, phase_reached):
    def recentre_extracted(kit, content, name, folder):
        trial = extracted.Trial(content["cell"][name]["segment_l"], 0.0, 2.02, 0.05, 0.5)
        misses = [] if reached else ["step mid-range 2.020 dB against 2.013 dB"]
        if phase_reached is False:
            misses.append("phase step mid-range +0.50 deg")
        return extracted.Extracted(cell=dict(content["cell"][name]), target_db=2.013, trials=[trial], reached=reached,
                                   phase_reached=phase_reached, note="; ".join(misses) if misses else "reached",
                                   corners=("tt",), final=trial)
    return recentre_extracted


def extracted_figures(results, frequencies):
    assert frequencies == (1e9, 2e9, 3e9)
    return good_figures(results)


def exact_agreement(predict, results):
    exact = {state: {"db": (0.0, "tt", 1e9), "deg": (0.0, "tt", 1e9)} for state in STATES}
    return extracted.Agreement({name: exact for name in results},
                               {"db": (0.0, "tt", 1e9, "ref"), "deg": (0.0, "tt", 1e9, "ref")})


@pytest.mark.parametrize("reached, phase_reached, code", [(True, None, 0), (True, True, 0), (False, None, 3),
                                                          (True, False, 3)])
def test_extracted_targets(reached, phase_reached, code, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(extracted, "recentre_extracted", extracted_result(reached, phase_reached))
    monkeypatch.setattr(extracted, "predictor", lambda kit, bias, table: None)
    monkeypatch.setattr(extracted, "repredict", lambda sized, results, predict: None)
    monkeypatch.setattr(extracted, "simulated_figures", extracted_figures)
    monkeypatch.setattr(extracted, "agree", exact_agreement)
    found, output = run_size(monkeypatch, tmp_path, good_sized(), "--extracted")
    printed = capsys.readouterr().out
    assert found == code and output.exists()
    assert "[cell.step2db.extracted]" in output.read_text()
    if code:
        lines = missed_lines(printed)
        assert len(lines) == 5 and lines[0].startswith("  step0p5db on its extracted layout: ")


# LOCKED ROWS

def test_locked_rows_of_the_kit():
    rows = design.locked_rows(KIT)
    assert [(row["name"], row["figure"], row.get("min"), row.get("max")) for row in rows] == [
        ("range", "range_db", 15.5, None), ("states", "monotonic_states", 32, None),
        ("rms_att_error", "rms_att_error_db", None, 0.3), ("rms_phase", "rms_phase_deg", None, 3),
        ("ref_il", "ref_il_db", None, 4), ("s11", "s11_max_db", None, -10)]


LIMITS = (ROOT / KIT["limits"]).read_text()
BAD_LIMITS = {
    "missing": None,
    "garbled": LIMITS[:300] + "\n[[spec]\nname = ",
    "no ac rows": LIMITS.replace('figure = "ac.', 'figure = "dc.'),
    "bound not a number": LIMITS.replace("min = 15.5\n", 'min = "x"\n', 1),
    "row without a bound": LIMITS.replace("max = 0.3\n", "\n", 1),
}


@pytest.mark.parametrize("case", BAD_LIMITS)
def test_bad_limits_fail_before_sizing(case, monkeypatch, tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    if BAD_LIMITS[case] is not None:
        limits.write_text(BAD_LIMITS[case])
    kit_text = (KITS / "sky130.toml").read_text()
    assert kit_text.count(f'limits = "{KIT["limits"]}"') == 1
    (tmp_path / "sky130.toml").write_text(kit_text.replace(f'limits = "{KIT["limits"]}"', f'limits = "{limits}"'))
    monkeypatch.setattr(design, "size", lambda *arguments, **settings: pytest.fail("sized with bad limits"))
    output = tmp_path / "att5.toml"
    code = cli.main(["size", "--all", "--kit", "sky130", "--kit-folder", str(tmp_path), "--output", str(output)])
    said = capsys.readouterr().err
    assert code == 1 and not output.exists()
    assert said.count("\n") == 1 and str(limits) in said


# CORRECTION PAIR

@pytest.mark.parametrize("options, correction", [([], False), (["--correction-from", "0.5"], True),
                                                 (["--correction-from", "0.51"], False)])
def test_correction_from_reaches_the_optimiser(options, correction, monkeypatch, tmp_path, capsys):
    calls = []

    def stop(kit, table, variant, step_db, band, correction=False, bias=None):
        calls.append((step_db, correction))
        raise optimise.SizingError("stopped after the first form")

    monkeypatch.setattr(optimise, "optimise", stop)
    monkeypatch.setattr(study, "cores", lambda: 1)
    monkeypatch.setattr(model, "load_table", lambda kit, folder: {})
    code = cli.main(["size", "--step", "0.5", "--kit", "sky130", *options, "--folder", str(tmp_path)])
    assert code == 1 and "stopped after the first form" in capsys.readouterr().err
    assert calls == [(0.5, correction)]


@pytest.mark.parametrize("text", ["x", "nan", "-0.5", "inf"])
def test_bad_correction_from_fails(text, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(design, "size", lambda *arguments, **settings: pytest.fail("sized"))
    assert cli.main(["size", "--step", "1", "--kit", "sky130", "--correction-from", text]) == 1
    assert capsys.readouterr().err.count("\n") == 1


def test_design_header_names_the_correction_option():
    sized = good_sized()
    assert design.text(sized).startswith("# Generated by `simstep size --all --kit sky130`. Do not edit by hand.\n")
    sized.correction_from = 0.5
    assert design.text(sized).startswith(
        "# Generated by `simstep size --all --kit sky130 --correction-from 0.5`. Do not edit by hand.\n")


def test_extracted_design_header_names_both_options(monkeypatch, tmp_path):
    monkeypatch.setattr(extracted, "recentre_extracted", extracted_result(True, None))
    monkeypatch.setattr(extracted, "predictor", lambda kit, bias, table: None)
    monkeypatch.setattr(extracted, "repredict", lambda sized, results, predict: None)
    monkeypatch.setattr(extracted, "simulated_figures", extracted_figures)
    monkeypatch.setattr(extracted, "agree", exact_agreement)
    code, output = run_size(monkeypatch, tmp_path, good_sized(), "--extracted", "--correction-from", "0.5")
    assert code == 0
    assert output.read_text().startswith(
        "# Generated by `simstep size --all --kit sky130 --correction-from 0.5 --extracted`. Do not edit by hand.\n")


def test_committed_design_reads_back_into_the_same_text():
    """The writers with the committed run's options give the committed design byte for byte from its figures."""
    path = ROOT / "designs" / "att5_sky130.toml"
    text = path.read_text()
    read = tomllib.loads(text)
    cells, studies, prediction, results, errors = {}, {}, {}, {}, {}
    for name, cell in read["cell"].items():
        cells[name] = {key: cell[key] for key in netlist.COMMON_KEYS + netlist.FORMS[cell["form"]].keys}
        studies[name] = {"reason": cell["chosen"], "chosen": cell["form"],
                         "results": {variant: optimise.Sized(variant, {}, {}, worst, 0.0, 0)
                                     for variant, worst in cell["study"].items()}}
        prediction[name] = {corner: {key: [values[0], math.nan, values[1]] for key, values in table.items()}
                            for corner, table in cell["prediction"].items()}
        if "extracted" in cell:
            table = cell["extracted"]
            trials = [extracted.Trial(trial["segment_l"], trial["correction_w"], trial["step_db"],
                                      trial["step_spread_db"], trial["phase_step_deg"]) for trial in table["trials"]]
            results[name] = extracted.Extracted(
                cell={}, target_db=table["target_db"], trials=trials, reached=table["reached"],
                phase_reached=table.get("phase_reached"), note=table["note"],
                schematic={key[len("schematic_"):]: value for key, value in table.items()
                           if key.startswith("schematic_")},
                corners=tuple(table["corners"]), frequencies=extracted.band_points(read["band"]))
            error = cell["extracted_error"]
            errors[name] = {state: {"db": (error["db"], "tt", 1e9), "deg": (error["deg"], "tt", 1e9)} for state in STATES}
    content = {"kit": read["kit"], "z0": read["z0"], "band": read["band"], "order": read["order"],
               "bias": {key: read["bias"][key] for key in design.BIAS_KEYS}, "cell": cells}
    sized = design.Sized(KIT, tuple(read["band"]), content, studies, read["bias"], prediction=prediction)
    option = re.search(r"--correction-from (\S+?)[ `]", text.split("\n")[0])
    if option:
        sized.correction_from = float(option.group(1))
    if results:
        mean = read["extracted_error_mean"]
        agreement = extracted.Agreement(errors, {"db": (mean["db"], "tt", 1e9, "ref"),
                                                 "deg": (mean["deg"], "tt", 1e9, "ref")})
        assert extracted.text(sized, results, agreement) == text
    else:
        assert design.text(sized) == text


# BUILD

def fake_tilers(monkeypatch, fail_at=None):
    drawn = []

    def cell_gds(kit, design, name, path, correction=True, table=None, origin_line=None):
        drawn.append(name)
        if len(drawn) == fail_at:
            raise RuntimeError("the tiler stopped here")
        Path(path).write_bytes(f"new {name} {correction}".encode())
        pockets.write(table, [STAND_IN], origin_line)

    def block_gds(kit, design, path, table=None, origin_line=None):
        Path(path).write_bytes(b"new att5")
        pockets.write(table, [STAND_IN], origin_line)

    monkeypatch.setattr(tiler, "write_gds", cell_gds)
    monkeypatch.setattr(tiled_block, "write_gds", block_gds)
    return drawn


STAND_IN = pockets.Pocket("bb", (0.0, 0.0, 10.0, 6.0), 31.2836, 23.76, 60.0, 73.44, 35.2)


def previous_build(folder):
    (folder / "views").mkdir(parents=True)
    (folder / "signoff").mkdir()
    for name in ("step0p5db", "step1db", "step2db", "gone"):
        (folder / "views" / f"{name}.spice").write_text(f"old {name}\n")
        (folder / f"{name}.gds").write_bytes(f"old {name}".encode())
    (folder / "signoff" / "report.json").write_text("{}\n")


def snapshot(folder):
    return {path.relative_to(folder): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def test_build_into_a_folder_keeps_its_other_contents(monkeypatch, tmp_path, capsys):
    out = tmp_path / "sky130"
    previous_build(out)
    fake_tilers(monkeypatch)
    assert cli.main(["build", "--kit", "sky130", "--out", str(out)]) == 0
    built = ["step0p5db", "step1db", "step2db", "step4db", "step4db_nocorr", "step8db", "att5"]
    assert sorted(path.stem for path in out.glob("*.gds")) == sorted(built)
    assert sorted(path.name for path in (out / "views").glob("*")) == sorted(
        [f"{name}.spice" for name in built] + [f"{name}.pockets.csv" for name in built])
    assert (out / "views" / "step8db.spice").read_text() == netlist.cell_netlist(KIT, COMMITTED, "step8db")
    assert (out / "step4db_nocorr.gds").read_bytes() == b"new step4db False"
    assert (out / "signoff" / "report.json").read_text() == "{}\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["sky130"]
    assert capsys.readouterr().out.split("\n")[:-1] == [f"built {name}" for name in built]


def test_build_that_fails_halfway_leaves_the_previous_build(monkeypatch, tmp_path, capsys):
    out = tmp_path / "sky130"
    previous_build(out)
    before = snapshot(out)
    drawn = fake_tilers(monkeypatch, fail_at=3)
    assert cli.main(["build", "--kit", "sky130", "--out", str(out)]) == 1
    assert drawn == ["step0p5db", "step1db", "step2db"]
    said = capsys.readouterr().err
    assert said == (f"simstep: cannot build step2db, so {out} is left as it was: "
                    "RuntimeError: the tiler stopped here\n")
    assert snapshot(out) == before
    assert sorted(path.name for path in tmp_path.iterdir()) == ["sky130"]


def test_build_with_a_malformed_rule_table_gives_one_line(monkeypatch, tmp_path, capsys):
    data = copy.deepcopy(KIT.data)
    data["rules"]["mos"]["licon"] = "x"
    monkeypatch.setattr(kits, "load", lambda name, folder=KITS: kits.Kit("sky130", data, KIT.path))
    fake_tilers(monkeypatch)
    out = tmp_path / "sky130"
    previous_build(out)
    before = snapshot(out)
    assert cli.main(["build", "--kit", "sky130", "--out", str(out)]) == 1
    said = capsys.readouterr().err
    assert said.count("\n") == 1 and said.startswith("simstep: cannot build step0p5db, so ")
    assert snapshot(out) == before


def test_build_of_a_recorded_design(monkeypatch, tmp_path):
    text = (ROOT / "designs" / "att5_sky130.toml").read_text()
    head, cell, tail = text.partition("[cell.step8db]\n")
    before = netlist.cell_netlist(KIT, COMMITTED, "step8db")
    length = COMMITTED["cell"]["step8db"]["segment_l"]
    tail = tail.replace(f"segment_l = {length!r}", f"segment_l = {round(length + 0.5, 6)!r}", 1)
    attempt = tmp_path / "attempt.toml"
    attempt.write_text(head + cell + tail)
    fake_tilers(monkeypatch)
    out = tmp_path / "attempt"
    assert cli.main(["build", "--kit", "sky130", "--design", str(attempt), "--out", str(out)]) == 0
    built = (out / "views" / "step8db.spice").read_text()
    origin = f"`simstep build --kit sky130 --design {attempt}`"
    assert built.splitlines()[0] == f"* Generated by {origin}. Do not edit by hand."
    assert built == netlist.cell_netlist(KIT, netlist.load_design(KIT, attempt), "step8db", origin=origin)
    assert built.split("\n", 1)[1] != before.split("\n", 1)[1]


def test_build_heads_each_pocket_table_as_its_spice_view(monkeypatch, tmp_path):
    fake_tilers(monkeypatch)
    design = ROOT / "designs" / "att5_sky130.toml"
    for options, origin in (([], "`simstep build --kit sky130` from designs/att5_sky130.toml"),
                            (["--design", str(design)], f"`simstep build --kit sky130 --design {design}`")):
        out = tmp_path / f"build{len(options)}"
        assert cli.main(["build", "--kit", "sky130", *options, "--out", str(out)]) == 0
        tables = sorted((out / "views").glob("*.pockets.csv"))
        assert len(tables) == 7
        for path in tables:
            lines = path.read_text().splitlines()
            spice = (out / "views" / path.name.replace(".pockets.csv", ".spice")).read_text().splitlines()[0]
            assert lines[0] == f"# Generated by {origin}. Do not edit by hand."
            assert lines[0][1:] == spice[1:]
            assert pockets.read(path) == [STAND_IN]


def test_a_cell_without_pockets_fails_the_build(monkeypatch, tmp_path, capsys):
    out = tmp_path / "sky130"
    previous_build(out)
    before = snapshot(out)
    fake_tilers(monkeypatch)

    def bare(kit, design, name, path, correction=True, table=None, origin_line=None):
        Path(path).write_bytes(b"new")
        pockets.write(table, [], origin_line)

    monkeypatch.setattr(tiler, "write_gds", bare)
    assert cli.main(["build", "--kit", "sky130", "--out", str(out)]) == 1
    said = capsys.readouterr().err
    assert said == (f"simstep: cannot build step0p5db, so {out} is left as it was: a pocket table needs at least one "
                    "pocket\n")
    assert snapshot(out) == before


def test_build_of_a_missing_design_fails(tmp_path, capsys):
    assert cli.main(["build", "--kit", "sky130", "--design", str(tmp_path / "none.toml"),
                     "--out", str(tmp_path / "out")]) == 1
    assert capsys.readouterr().err.count("\n") == 1
    assert not list(tmp_path.iterdir())


# PREDICT

def held_figures(**changes):
    figures = {"range_db": 15.6, "monotonic_states": 32, "rms_att_error_db": 0.2, "rms_phase_deg": 2.0,
               "ref_il_db": 3.0, "s11_max_db": -12.0, "s22_max_db": -12.0}
    return {**figures, **changes}


def fake_cascade(monkeypatch, by_corner):
    monkeypatch.setattr(model, "load_table", lambda kit, folder=None: {})
    monkeypatch.setattr(order, "cell_abcd", lambda kit, table, design, corners, frequencies=None: {})
    monkeypatch.setattr(order, "cascade", lambda abcd, chosen, corner: (corner,))
    monkeypatch.setattr(order, "block_figures", lambda corner: by_corner[corner])


def test_predict_that_holds_every_row_exits_0(monkeypatch, capsys):
    fake_cascade(monkeypatch, {corner: held_figures() for corner in optimise.CORNERS})
    assert cli.main(["predict", "--kit", "sky130"]) == 0
    said = capsys.readouterr().out
    assert "cascade worst" in said and "MISSED" not in said


@pytest.mark.parametrize("figure, value, row", [("range_db", 15.49, "range"), ("monotonic_states", 31, "states"),
                                                 ("rms_att_error_db", 0.301, "rms_att_error"),
                                                 ("rms_phase_deg", 3.01, "rms_phase"), ("ref_il_db", 4.01, "ref_il"),
                                                 ("s11_max_db", -9.99, "s11")])
@pytest.mark.parametrize("bad", ["ss_hot", "ff_cold"])
def test_predict_just_past_a_row_at_either_corner_exits_3(monkeypatch, capsys, figure, value, row, bad):
    by_corner = {corner: held_figures() for corner in optimise.CORNERS}
    by_corner[bad] = held_figures(**{figure: value})
    fake_cascade(monkeypatch, by_corner)
    assert cli.main(["predict", "--kit", "sky130"]) == cli.MISSED
    said = capsys.readouterr().out
    assert "MISSED (1):" in said and f"\n  locked row {row}: block predicted " in said


def test_predict_of_a_design_without_an_order_fails(tmp_path, capsys):
    text = (ROOT / "designs" / "att5_sky130.toml").read_text()
    path = tmp_path / "unordered.toml"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("order = ")) + "\n")
    assert cli.main(["predict", "--kit", "sky130", "--design", str(path)]) == 1
    assert "no cell order" in capsys.readouterr().err


def test_a_skipped_form_is_written_and_printed_with_its_reason(monkeypatch, tmp_path, capsys):
    sized = good_sized()
    reason = "no array shape of the switched_path form has a segment within its bounds for 0.5 dB"
    sized.studies["step0p5db"]["skipped"] = {"switched_path": reason}
    code, output = run_size(monkeypatch, tmp_path, sized)
    assert code == 0
    assert f"switched_path   not sized: {reason}" in capsys.readouterr().out
    assert tomllib.loads(output.read_text())["cell"]["step0p5db"]["study"]["switched_path"] == {"skipped": reason}
