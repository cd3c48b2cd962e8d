import copy

import numpy as np
import pytest

from simstep import characterise, spice
from simstep import kit as kits

KIT = kits.load("sky130")
TT = next(corner for corner in KIT.corners() if corner["name"] == "tt")


@pytest.fixture(scope="module")
def table():
    return characterise.load_table(KIT)


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """The tt corner measured again, in one ngspice run."""
    return characterise.measure(KIT, TT, tmp_path_factory.mktemp("tt"))


def kit_with_table(tmp_path, text):
    path = tmp_path / "characterisation.toml"
    if text is not None:
        path.write_text(text)
    return kits.Kit(KIT.name, dict(KIT.data, characterisation=str(path)), KIT.path)


def table_text():
    return characterise.table_path(KIT).read_text()


# FITTED AGAINST MEASURED

def test_fitted_r_on_reproduces_the_measured_one_at_tt(table):
    switch, setup = table["corner"]["tt"]["switch"], table["setup"]
    measured = switch["r_on_w"] / setup["w"]
    fitted = 1 / (switch["mu_n_cox"] * setup["w"] / setup["l"] * (table["corner"]["tt"]["vdd"] - switch["vth"]))
    assert fitted == pytest.approx(measured, rel=0.10)
    assert characterise.check_fit(table["corner"]["tt"], setup) == pytest.approx(fitted / measured - 1)


@pytest.mark.parametrize("ratio", [1.2, 1 / 1.2, 1.105, 0.895])
def test_measured_r_on_off_the_fit_fails(table, ratio):
    entry = copy.deepcopy(table["corner"]["tt"])
    entry["switch"]["r_on_w"] = characterise.fitted_r_on(entry, table["setup"]) * table["setup"]["w"] / ratio
    with pytest.raises(characterise.TableError, match="limit 10%"):
        characterise.check_fit(entry, table["setup"])


@pytest.mark.parametrize("ratio", [1.095, 0.905])
def test_measured_r_on_just_inside_the_fit_passes(table, ratio):
    entry = copy.deepcopy(table["corner"]["tt"])
    entry["switch"]["r_on_w"] = characterise.fitted_r_on(entry, table["setup"]) * table["setup"]["w"] / ratio
    assert characterise.check_fit(entry, table["setup"]) == pytest.approx(ratio - 1)


def test_committed_table_matches_a_fresh_run_at_tt(table, fresh):
    held = table["corner"]["tt"]
    for key in characterise.SWITCH_KEYS:
        assert held["switch"][key] == pytest.approx(fresh["switch"][key], rel=1e-4), key
    assert held["gate_capacitor"]["c"] == pytest.approx(fresh["gate_capacitor"]["c"], rel=1e-4)
    for resistor in characterise.RESISTORS:
        assert held[resistor]["ohm"] == pytest.approx(fresh[resistor]["ohm"], rel=1e-4)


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

def test_triode_fit_of_a_square_law_device():
    vgs = np.arange(0, 1.8 + 1e-9, 0.01)
    k, vth, vds, w, l, theta = 200e-6, 0.5, 0.01, 100.0, 0.15, 0.3
    overdrive = np.maximum(vgs - vth - vds / 2, 0)
    current = k * w / l * overdrive / (1 + theta * overdrive) * vds
    mu_n_cox, fitted_vth = characterise.triode_fit(vgs, current, vds, w, l, 1.8)
    assert fitted_vth == pytest.approx(vth, abs=0.011)
    assert 1 / (mu_n_cox * w / l * (1.8 - fitted_vth)) == pytest.approx(vds / current[-1], rel=0.01)


def test_triode_fit_of_a_sweep_short_of_vdd_fails():
    vgs = np.arange(0, 1.5, 0.01)
    with pytest.raises(spice.SpiceError, match="does not rise to 1.8 V"):
        characterise.triode_fit(vgs, vgs**2, 0.01, 100.0, 0.15, 1.8)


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
    with pytest.raises(characterise.TableError, match="no characterisation table"):
        characterise.load_table(kit_with_table(tmp_path, None))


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
    with pytest.raises(characterise.TableError, match=message) as error:
        characterise.load_table(kit_with_table(tmp_path, text.replace(old, new)))
    assert "\n" not in str(error.value)


def test_curve_of_unequal_lengths_fails(tmp_path):
    text = table_text().replace("vg = [0.0, ", "vg = [", 1)
    with pytest.raises(characterise.TableError, match="tt.gate_capacitor has no C-V curve of equal lengths"):
        characterise.load_table(kit_with_table(tmp_path, text))


def test_command_fails_on_an_unknown_kit(capsys):
    assert characterise.main(["--kit", "nokit"]) == 1
    assert capsys.readouterr().err.startswith("characterise: no kit named nokit")
