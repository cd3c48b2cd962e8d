import copy
import time

import numpy as np
import pytest

from simstep import kit as kits
from simstep import netlist, spice
from simstep.sizing import block, model, order

KIT = kits.load("sky130")
DESIGN = netlist.load_design(KIT)
FREQUENCIES = (1e9, 2e9, 3e9)
CODES = np.arange(block.STATES)[:, None]


def base():
    """A block of exact 0.5 dB steps with a little phase, S11 at -20 dB and S22 at -25 dB."""
    phase = np.radians(-30.0 * np.arange(1, 4))[None, :] + np.radians(0.2) * CODES
    s21 = 10 ** (-(2.0 + 0.5 * CODES) / 20) * np.exp(1j * phase)
    s11 = np.full((block.STATES, 3), 0.1 + 0j)
    s22 = np.full((block.STATES, 3), -10 ** (-25 / 20) + 0j)
    return s21, s11, s22


def moved(parameter, state, where, db=0.0, deg=0.0):
    arrays = dict(zip(("s21", "s11", "s22"), (values.copy() for values in base())))
    arrays[parameter][state, where] *= 10 ** (db / 20) * np.exp(1j * np.radians(deg))
    return arrays["s21"], arrays["s11"], arrays["s22"]


def judged(predicted):
    return block.misses(block.compare(predicted, base()))


# TOLERANCE

@pytest.mark.parametrize("where", [0, 2])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("parameter, kind, error, missed", [
    ("s21", "db", 0.06, True), ("s21", "db", 0.04, False),
    ("s21", "deg", 0.6, True), ("s21", "deg", 0.4, False),
    ("s11", "db", 0.6, True), ("s11", "db", 0.4, False),
    ("s22", "db", 0.6, True), ("s22", "db", 0.4, False),
])
def test_state_past_its_tolerance_is_a_miss(parameter, kind, error, missed, where, sign):
    found = judged(moved(parameter, 5, where, **{kind: sign * error}))
    name = f"{parameter}_{kind}"
    assert bool(found) is missed
    if missed:
        assert (name, 5) in [entry[:2] for entry in found]
        assert next(value for what, state, value in found if (what, state) == (name, 5)) == pytest.approx(error)


@pytest.mark.parametrize("tool_db, missed", [(-29.4, True), (-29.6, False), (-45.0, False)])
def test_reflection_under_the_floor_counts_as_the_floor(tool_db, missed):
    s21, s11, s22 = base()
    deep = s11.copy()
    deep[7] = 10 ** (-40 / 20)
    tool = s11.copy()
    tool[7] = 10 ** (tool_db / 20)
    found = block.misses(block.compare((s21, tool, s22), (s21, deep, s22)))
    assert [entry[:2] for entry in found] == ([("s11_db", 7)] if missed else [])


@pytest.mark.parametrize("name", list(block.ACCEPT_FIGURES))
@pytest.mark.parametrize("past", [True, False])
def test_block_figure_past_its_tolerance_is_a_miss(name, past):
    accept = block.ACCEPT_FIGURES[name]
    step = 1 if name == "monotonic_states" else 0.01 * max(accept, 0.01)
    comparison = {"states": {what: [0.0] * block.STATES for what in block.ACCEPT_STATES},
                  "figures": {what: 0.0 for what in block.ACCEPT_FIGURES}}
    comparison["figures"][name] = accept + step if past else accept
    assert block.misses(comparison) == ([(name, None, accept + step)] if past else [])


def test_difference_that_is_not_a_number_is_a_miss():
    comparison = {"states": {what: [0.0] * block.STATES for what in block.ACCEPT_STATES},
                  "figures": {what: 0.0 for what in block.ACCEPT_FIGURES}}
    comparison["states"]["s21_deg"][3] = float("nan")
    comparison["figures"]["rms_phase_deg"] = float("nan")
    assert [entry[:2] for entry in block.misses(comparison)] == [("s21_deg", 3), ("rms_phase_deg", None)]


def test_swapped_reflections_and_a_doubled_s21_are_misses():
    s21, s11, s22 = base()
    assert judged((s21, s11, s22)) == []
    assert {what for what, *_ in judged((s21, s22, s11))} >= {"s11_db", "s22_db", "s11_max_db", "s22_max_db"}
    assert {what for what, *_ in judged((s21, 2 * s11, s22))} >= {"s11_db", "s11_max_db"}
    assert {what for what, *_ in judged((s21 / 2, s11, s22))} >= {"s21_db", "ref_il_db"}


# GARBLED INPUT

def test_comparison_of_other_shapes_fails():
    s21, s11, s22 = base()
    with pytest.raises(block.BlockError, match="states"):
        block.compare((s21[1:], s11[1:], s22[1:]), (s21[1:], s11[1:], s22[1:]))
    with pytest.raises(block.BlockError, match="states"):
        block.compare((s21, s11, s22[:, :2]), base())
    with pytest.raises(block.BlockError, match="S21, S11 and S22"):
        block.compare((s21, s11), base())


def test_comparison_of_a_value_that_is_not_a_number_or_no_s21_fails():
    s21, s11, s22 = base()
    broken = s11.copy()
    broken[4, 1] = np.nan
    with pytest.raises(block.BlockError, match="not finite"):
        block.compare((s21, broken, s22), base())
    dead = s21.copy()
    dead[31, 2] = 0
    with pytest.raises(block.BlockError, match="zero"):
        block.compare(base(), (dead, s11, s22))


def test_uneven_or_missing_frequencies_fail():
    with pytest.raises(block.BlockError, match="even steps"):
        block.grid_of((1e9, 2e9, 4e9))
    with pytest.raises(block.BlockError, match="even steps"):
        block.grid_of((3e9, 2e9, 1e9))
    with pytest.raises(ValueError, match="positive"):
        block.grid_of(())
    assert block.grid_of((2e9,)) == [2e9]


# NGSPICE OUTPUT

def write_states(folder, frequencies=FREQUENCIES, value="1.0e-01"):
    header = "frequency " + " ".join(f"{p}{part}" for p in block.PARAMETERS for part in ("re", "im"))
    for state in range(block.STATES):
        rows = [f"{f:.8e} " + " ".join([value] * 8) for f in frequencies]
        (folder / block.state_file(state)).write_text("\n".join([header, *rows]) + "\n")


def test_tables_give_every_state(tmp_path):
    write_states(tmp_path)
    found = block.read(tmp_path, FREQUENCIES)
    assert set(found) == set(block.PARAMETERS)
    assert found["s22"].shape == (block.STATES, 3) and found["s22"][31, 2] == pytest.approx(0.1 + 0.1j)


def test_missing_state_fails(tmp_path):
    write_states(tmp_path)
    (tmp_path / block.state_file(17)).unlink()
    with pytest.raises(spice.SpiceError, match="state17"):
        block.read(tmp_path, FREQUENCIES)


@pytest.mark.parametrize("value", ["nan", "0.1e", "1,0", "inf"])
def test_garbled_table_fails(tmp_path, value):
    write_states(tmp_path)
    path = tmp_path / block.state_file(9)
    path.write_text(path.read_text().replace("1.0e-01", value, 1))
    with pytest.raises(spice.SpiceError):
        block.read(tmp_path, FREQUENCIES)


def test_table_on_other_frequencies_fails(tmp_path):
    write_states(tmp_path, frequencies=(1e9, 2e9, 3e9, 4e9))
    with pytest.raises(spice.SpiceError, match="frequencies"):
        block.read(tmp_path, FREQUENCIES)


def test_reflection_above_one_fails(tmp_path):
    write_states(tmp_path, value="8.0e-01")
    with pytest.raises(spice.SpiceError, match="above 1"):
        block.read(tmp_path, FREQUENCIES)


# DECK

def test_controls_follow_the_bits_of_the_state():
    levels = block.controls(0b10110, 1.8)
    assert [net for net in ("c0", "c1", "c2", "c3", "c4") if levels[net] == 1.8] == ["c1", "c2", "c4"]
    assert all(levels[f"{net}b"] == 1.8 - levels[net] for net in ("c0", "c1", "c2", "c3", "c4"))


def test_deck_runs_every_state_in_one_process():
    corner = KIT.corners()[0]
    deck = block.deck(KIT, DESIGN, corner)
    assert deck.count(".control") == 1 and "alterparam" not in deck and "reset" not in deck
    assert deck.count("ac lin 21 1000000000 3000000000") == block.STATES
    assert deck.count("alter vc") == 10 * block.STATES
    assert deck.count("wrdata state") == block.STATES
    assert f".param vdd={corner['vdd']}" in deck
    ports = next(line for line in deck.splitlines() if line.startswith(".subckt att5 ")).split()[2:]
    for name, a, b in (("Xforward", "in1", "out1"), ("Xreverse", "in2", "out2")):
        assert next(line for line in deck.splitlines() if line.startswith(name)).split()[1:] == [
            a, b, *ports[2:-1], "0", "att5"]
    last = deck.split("wrdata state30.txt", 1)[1]
    assert all(f"alter vc{bit} dc = 1.8" in last and f"alter vc{bit}b dc = 0" in last for bit in range(5))


def test_netlist_and_cascade_on_other_bits_fail():
    design = copy.deepcopy(DESIGN)
    design["cell"]["step1db"]["step_db"], design["cell"]["step2db"]["step_db"] = 2.0, 1.0
    with pytest.raises(block.BlockError, match="step"):
        block.predict(KIT, None, design)


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="corner"):
        block.simulate(KIT, DESIGN, "typical")


def test_ngspice_error_fails(monkeypatch, tmp_path):
    broken = ".subckt att5 rfin rfout c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b vdd vss\nXbad rfin rfout nosuchmodel\n.ends att5\n"
    monkeypatch.setattr(block.blocks, "att5_netlist", lambda *arguments, **options: broken)
    with pytest.raises(spice.SpiceError):
        block.simulate(KIT, DESIGN, "tt", folder=tmp_path)


# BLOCK COMPARISON
# The tool's cascade of the committed design against ngspice on its schematic, tt, 21 points from 1 to 3 GHz.

@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    table = model.load_table(KIT, tmp_path_factory.mktemp("supplement"))
    folder = tmp_path_factory.mktemp("att5")
    start = time.monotonic()
    simulated = block.simulate(KIT, DESIGN, "tt", folder=folder)
    print(f"\nngspice {time.monotonic() - start:.1f} s for {block.STATES} states")
    return block.predict(KIT, table, DESIGN, "tt"), simulated, block.read(folder, order.FREQUENCIES)


def test_block_comparison_of_the_committed_design_at_tt(committed):
    predicted, simulated, _ = committed
    comparison = block.compare(predicted, simulated)
    lines = [f"{name}: tool {comparison['tool'][name]:.4f}, ngspice {comparison['ngspice'][name]:.4f}"
             for name in block.ACCEPT_FIGURES]
    lines += [f"{name}: at most {max(values):.4f} in state {int(np.argmax(values))}"
              for name, values in comparison["states"].items()]
    print("\n".join(lines))
    assert block.misses(comparison) == [], "\n".join(lines)


def test_block_comparison_catches_swapped_reflections_and_a_doubled_s21(committed):
    (s21, s11, s22), simulated, _ = committed
    for wrong in ((s21, s22, s11), (s21, 2 * s11, s22), (s21, s11, s22 / 2), (2 * s21, s11, s22)):
        assert block.misses(block.compare(wrong, simulated))


def test_block_simulation_drives_both_ports_alike(committed):
    found = committed[2]
    assert np.allclose(found["s12"], found["s21"], rtol=1e-3, atol=0)
