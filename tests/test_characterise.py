import ast
import copy
import subprocess
import sys

import numpy as np
import pytest

from simstep import characterisation, characterise, spice
from simstep import kit as kits
from simstep.kit import ROOT

KIT = kits.load("sky130")
TT = next(corner for corner in KIT.corners() if corner["name"] == "tt")


@pytest.fixture(scope="module")
def table():
    return characterisation.load_table(KIT)


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """The tt corner measured again, in one ngspice run, with its run folder."""
    folder = tmp_path_factory.mktemp("tt")
    return characterise.measure(KIT, TT, folder), folder


@pytest.fixture(scope="module")
def fresh(run):
    return run[0]


def kit_with_table(tmp_path, text):
    path = tmp_path / "characterisation.toml"
    if text is not None:
        path.write_text(text)
    return kits.Kit(KIT.name, dict(KIT.data, characterisation=str(path)), KIT.path)


def table_text():
    return characterisation.table_path(KIT).read_text()


# TRIODE LAW AT THE HELD-OUT POINT

# 0.15 / (200e-6 * (1.8 - 0.7 - 0.05 / 2)) = 697.674 ohm*um
WRITTEN = {"vdd": 1.8, "switch": {"mu_n_cox": 200e-6, "vth": 0.7}}
CONDITIONS = {"l": 0.15, "held_vds": 0.05}
LAW = 697.674


@pytest.mark.parametrize("corner_name", [corner["name"] for corner in KIT.corners()])
def test_triode_law_holds_at_the_held_out_point(table, corner_name):
    entry, setup = table["corner"][corner_name], table["setup"]
    switch = entry["switch"]
    law = setup["l"] / (switch["mu_n_cox"] * (entry["vdd"] - switch["vth"] - setup["held_vds"] / 2))
    assert characterise.check_fit(entry, setup) == pytest.approx(law / switch["r_held_w"] - 1)
    assert setup["held_vds"] != setup["vds"] and min(setup["fit_below_vdd"]) > 0


def test_held_out_law_by_hand():
    assert characterise.held_r_on_w(WRITTEN, CONDITIONS) == pytest.approx(LAW, abs=1e-3)


@pytest.mark.parametrize("ratio", [1.101, 0.899, 1.3, 0.7])
def test_held_out_r_on_past_the_limit_fails(ratio):
    entry = copy.deepcopy(WRITTEN)
    entry["switch"]["r_held_w"] = LAW / ratio
    with pytest.raises(characterisation.TableError, match="limit 10%") as error:
        characterise.check_fit(entry, CONDITIONS)
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("ratio", [1.099, 0.901])
def test_held_out_r_on_just_inside_the_limit_passes(ratio):
    entry = copy.deepcopy(WRITTEN)
    entry["switch"]["r_held_w"] = LAW / ratio
    assert characterise.check_fit(entry, CONDITIONS) == pytest.approx(ratio - 1, abs=1e-5)


@pytest.mark.parametrize("value", [float("nan"), "x", None])
def test_held_out_r_on_that_is_not_a_number_fails(value):
    entry = copy.deepcopy(WRITTEN)
    entry["switch"]["r_held_w"] = value
    with pytest.raises(characterisation.TableError, match="not a number"):
        characterise.check_fit(entry, CONDITIONS)


def test_committed_table_matches_a_fresh_run_at_tt(table, fresh):
    held = table["corner"]["tt"]
    for key in characterisation.SWITCH_KEYS:
        assert held["switch"][key] == pytest.approx(fresh["switch"][key], rel=1e-4), key
    assert held["gate_capacitor"]["c"] == pytest.approx(fresh["gate_capacitor"]["c"], rel=1e-4)
    for resistor in characterisation.RESISTORS:
        assert held[resistor]["ohm"] == pytest.approx(fresh[resistor]["ohm"], rel=1e-4)


# GARBLED RUN

def garbled_sweep(run, tmp_path, change):
    output = (run[1] / "deck.log").read_text()
    lines = (run[1] / characterise.SWEEP_FILE).read_text().split("\n")
    path = tmp_path / characterise.SWEEP_FILE
    if change is not None:
        path.write_text("\n".join(change(lines)))
    return output, path


@pytest.mark.parametrize("change, message", [
    (None, "cannot read the table"),
    (lambda lines: [lines[0].replace("id", "is"), *lines[1:]], "no column id"),
    (lambda lines: [lines[0], lines[1].replace(lines[1].split()[-1], "x"), *lines[2:]], "line 2 is not a row"),
    (lambda lines: lines[:100], "does not rise to 1.75 V"),
])
def test_garbled_or_missing_sweep_fails(run, tmp_path, change, message):
    output, path = garbled_sweep(run, tmp_path, change)
    assert characterise.reduce_run(KIT, TT, output, run[1] / characterise.SWEEP_FILE) == run[0]
    with pytest.raises(spice.SpiceError, match=message):
        characterise.reduce_run(KIT, TT, output, path)


@pytest.mark.parametrize("key", ["r_on", "r_held", "c_off", "c_g"])
@pytest.mark.parametrize("value", [0.0, -1e-15])
def test_on_resistance_or_capacitance_not_positive_fails(key, value):
    found = {"r_on": 7.558, "r_held": 7.847, "c_off": 3.5e-14, "c_g": 1.5e-13, key: value}
    with pytest.raises(spice.SpiceError, match="tt: .* came out .*, not positive"):
        characterise.check_positive("tt", found)


def test_missing_on_resistance_fails():
    with pytest.raises(spice.SpiceError, match="R_ON came out nan"):
        characterise.check_positive("tt", {"r_held": 7.847, "c_off": 3.5e-14, "c_g": 1.5e-13})


def test_least_positive_values_pass():
    characterise.check_positive("tt", {"r_on": 1e-12, "r_held": 1e-12, "c_off": 1e-30, "c_g": 1e-30})


# GATE CAPACITOR

@pytest.mark.parametrize("corner_name", [corner["name"] for corner in KIT.corners()])
def test_inverted_gate_capacitance_exceeds_that_at_zero(table, corner_name):
    capacitor = table["corner"][corner_name]["gate_capacitor"]
    assert capacitor["c_vdd"] > capacitor["c_zero"]
    assert capacitor["vg"][0] == 0 and capacitor["vg"][-1] == table["corner"][corner_name]["vdd"]
    assert (capacitor["c_zero"], capacitor["c_vdd"]) == (capacitor["c"][0], capacitor["c"][-1])


def test_fresh_gate_capacitance_rises_into_inversion(fresh):
    capacitor = fresh["gate_capacitor"]
    assert capacitor["c_vdd"] > 2 * capacitor["c_zero"]
    assert len(capacitor["vg"]) == 19


def test_gate_steps_end_at_vdd():
    assert characterise.gate_steps(1.8) == pytest.approx([0.1 * k for k in range(19)])
    assert characterise.gate_steps(1.62)[-3:] == pytest.approx([1.5, 1.6, 1.62])
    assert characterise.gate_steps(1.98)[-2:] == pytest.approx([1.9, 1.98])


# FITS ON KNOWN CURVES

def square_law(vth=0.5, theta=0.0, step=0.01, top=1.8):
    """(VGS, ID) of a device by the square law at VDS = 10 mV, its mobility falling as 1 / (1 + theta * overdrive)."""
    vgs = np.arange(0, top + 1e-9, step)
    overdrive = np.maximum(vgs - vth - 0.005, 0)
    return vgs, 200e-6 * 100.0 / 0.15 * overdrive / (1 + theta * overdrive) * 0.01


def test_triode_fit_of_a_square_law_device():
    mu_n_cox, vth = characterise.triode_fit(*square_law(), 0.01, 100.0, 0.15, 1.8)
    assert (mu_n_cox, vth) == (pytest.approx(200e-6, rel=1e-6), pytest.approx(0.5, abs=1e-6))


def test_triode_fit_with_mobility_roll_off_lies_inside_the_window():
    vgs, current = square_law(theta=0.3)
    mu_n_cox, vth = characterise.triode_fit(vgs, current, 0.01, 100.0, 0.15, 1.8)
    assert vth == pytest.approx(0.5, abs=0.011)
    effective = [200e-6 / (1 + 0.3 * (v - 0.505)) for v in (1.6, 1.75)]
    assert effective[1] < mu_n_cox < effective[0]


@pytest.mark.parametrize("sweep, message", [
    (square_law(top=1.5), "does not rise to 1.75 V"),
    ((np.arange(0, 1.8 + 1e-9, 0.01)[::-1], square_law()[1]), "does not rise"),
    ((square_law()[0], np.where(np.arange(181) == 170, np.nan, square_law()[1])), "not numbers"),
    ((square_law()[0][:-1], square_law()[1]), "another length"),
    (square_law(step=0.05), "fewer than 5 points from 1.6 to 1.75 V"),
    (square_law(vth=1.65, theta=0.3), "reaches into the window"),
])
def test_garbled_or_short_gate_sweep_fails(sweep, message):
    with pytest.raises(spice.SpiceError, match=message):
        characterise.triode_fit(*sweep, 0.01, 100.0, 0.15, 1.8)


def test_triode_fit_without_a_transconductance_peak_fails():
    vgs = np.arange(0, 1.8 + 1e-9, 0.01)
    with pytest.raises(spice.SpiceError, match="no transconductance peak"):
        characterise.triode_fit(vgs, vgs**2, 0.01, 100.0, 0.15, 1.8)


def test_line_fit_of_known_segments():
    heads, per_um, residual = characterise.line_fit([0.5, 1, 2, 4, 8], [70 + 50 * l for l in (0.5, 1, 2, 4, 8)])
    assert (heads, per_um) == (pytest.approx(70), pytest.approx(50))
    assert residual < 1e-9


# MISSING OR GARBLED TABLE

def test_missing_table_fails(tmp_path):
    with pytest.raises(characterisation.TableError, match="no characterisation table"):
        characterisation.load_table(kit_with_table(tmp_path, None))


@pytest.mark.parametrize("old, new, message", [
    ("[corner.tt.switch]", "[corner.tt.switch", "cannot read"),
    ("mu_n_cox = ", "mu_n_cox = \"x\"  # ", "tt.switch.mu_n_cox is not a number"),
    ("c_off = ", "c_off = -", "tt.switch.c_off is .*, not positive"),
    ("[corner.ff_cold", "[corner.ff", "no corner ff_cold"),
    ("vdd = 1.62", "vdd = 1.8", "ss_hot was measured at"),
    ("w = 100.0", "w = 50.0", "other devices or conditions"),
    ('kit = "sky130"', 'kit = "nokit"', "for kit nokit"),
    ("per_um = ", "per_u = ", "rf_segment has no per_um"),
])
def test_garbled_table_fails(tmp_path, old, new, message):
    text = table_text()
    assert old in text
    with pytest.raises(characterisation.TableError, match=message) as error:
        characterisation.load_table(kit_with_table(tmp_path, text.replace(old, new)))
    assert "\n" not in str(error.value)


def test_curve_of_unequal_lengths_fails(tmp_path):
    text = table_text().replace("vg = [0.0, ", "vg = [", 1)
    with pytest.raises(characterisation.TableError, match="tt.gate_capacitor has no C-V curve of equal lengths"):
        characterisation.load_table(kit_with_table(tmp_path, text))


def test_command_fails_on_an_unknown_kit(capsys):
    assert characterise.main(["--kit", "nokit"]) == 1
    assert capsys.readouterr().err.startswith("characterise: no kit named nokit")


# IMPORTS

def package_imports():
    """{module: simstep modules it imports anywhere in its text, those inside functions included}."""
    modules = {}
    for path in sorted((ROOT / "simstep").rglob("*.py")):
        parts = path.relative_to(ROOT).with_suffix("").parts
        modules[".".join(parts[:-1] if parts[-1] == "__init__" else parts)] = path
    graph = {}
    for name, path in modules.items():
        found = set()
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.Import):
                found |= {alias.name for alias in node.names}
            elif isinstance(node, ast.ImportFrom):
                assert node.level == 0, f"{name} imports relatively"
                found |= {node.module} | {f"{node.module}.{alias.name}" for alias in node.names}
        graph[name] = {module for module in found if module in modules and module != name}
    return graph


def cycle(graph):
    """One import cycle as a list of modules, or None."""
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for module in sorted(graph[name]):
            if state.get(module) == "open":
                return trail[trail.index(module):] + [module]
            if module not in state and (found := visit(module, trail + [module])):
                return found
        state[name] = "done"
        return None

    return next((found for name in sorted(graph) if name not in state and (found := visit(name, [name]))), None)


def test_cycle_finder_finds_a_planted_cycle():
    assert cycle({"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": set()}) == ["a", "b", "c", "a"]
    assert cycle({"a": {"b"}, "b": set()}) is None


def test_no_module_of_the_package_imports_round_a_cycle():
    graph = package_imports()
    assert {"simstep.characterise", "simstep.netlist", "simstep.characterisation"} <= set(graph)
    assert cycle(graph) is None, " -> ".join(cycle(graph))


@pytest.mark.parametrize("name", ["simstep.characterisation", "simstep.junction", "simstep.netlist", "simstep.characterise"])
def test_module_imports_alone_in_a_fresh_interpreter(name):
    done = subprocess.run([sys.executable, "-c", f"import {name}"], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr.strip().splitlines()[-1:]
