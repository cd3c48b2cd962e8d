import numpy as np
import pytest
import skrf

from simstep import kit as kits
from simstep import netlist, spice
from simstep.sizing import verify

FREQUENCIES = (1e9, 2e9, 3e9)
BASE = np.array([0.9, 0.85, 0.8]) * np.exp(-1j * np.radians([10.0, 20.0, 30.0]))


@pytest.fixture(scope="module")
def kit():
    return kits.load("sky130")


def network(s21, s11=0.1):
    s = np.zeros((len(s21), 2, 2), dtype=complex)
    s[:, 0, 0] = s[:, 1, 1] = s11
    s[:, 1, 0] = s[:, 0, 1] = s21
    return skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCIES, unit="hz"), s=s, z0=50.0)


def offset(db=(0.0, 0.0, 0.0), deg=(0.0, 0.0, 0.0)):
    return BASE * 10 ** (np.asarray(db) / 20) * np.exp(1j * np.radians(deg))


def judged(predicted_ref):
    """Misses of a cell whose predicted reference state is given and whose other figures agree."""
    predicted = {"tt": {"ref": network(predicted_ref), "att": network(BASE)}}
    simulated = {"tt": {"ref": network(BASE), "att": network(BASE)}}
    return verify.misses({"step8db": verify.compare(predicted, simulated)})


# TOLERANCE

@pytest.mark.parametrize("where", [0, 2])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("error, missed", [(0.06, True), (0.04, False)])
def test_s21_error_past_005_db_is_a_miss(where, sign, error, missed):
    db = [0.01 * sign] * 3
    db[where] = error * sign
    found = judged(offset(db=db))
    assert bool(found) is missed
    if missed:
        assert found[0][:3] == ("step8db", "tt", "ref") and found[0][3] == pytest.approx(error)


@pytest.mark.parametrize("where", [0, 2])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("error, missed", [(0.6, True), (0.4, False)])
def test_phase_error_past_half_a_degree_is_a_miss(where, sign, error, missed):
    deg = [0.1 * sign] * 3
    deg[where] = error * sign
    found = judged(offset(deg=deg))
    assert bool(found) is missed
    if missed:
        assert found[0][4] == pytest.approx(error)


def test_every_corner_and_state_is_listed():
    predicted = {corner: {"ref": network(offset(db=[0.07] * 3)), "att": network(offset(deg=[-0.7] * 3))}
                 for corner in ("tt", "ss_hot")}
    simulated = {corner: {"ref": network(BASE), "att": network(BASE)} for corner in ("tt", "ss_hot")}
    found = verify.misses({"step8db": verify.compare(predicted, simulated)})
    assert [entry[:3] for entry in found] == [("step8db", corner, state) for corner in ("tt", "ss_hot")
                                              for state in ("ref", "att")]


def test_comparison_without_a_corner_or_state_fails():
    simulated = {"tt": {"ref": network(BASE), "att": network(BASE)}}
    with pytest.raises(ValueError, match="corner"):
        verify.compare({"ss_hot": simulated["tt"]}, simulated)
    with pytest.raises(ValueError, match="state"):
        verify.compare({"tt": {"ref": network(BASE)}}, simulated)


def test_networks_on_other_frequencies_fail():
    other = network(BASE)
    other.frequency = skrf.Frequency.from_f([1e9, 2e9, 4e9], unit="hz")
    with pytest.raises(ValueError, match="frequencies"):
        verify.errors(other, network(BASE))


def test_prediction_that_is_not_a_number_fails():
    with pytest.raises(ValueError, match="not finite"):
        judged(np.array([np.nan, 0.85, 0.8], dtype=complex))


def test_error_that_is_not_a_number_is_a_miss():
    table = {"step8db": {"tt": {"ref": {"db": float("nan"), "deg": 0.0}, "att": {"db": 0.0, "deg": 0.0}}}}
    assert verify.misses(table) == [("step8db", "tt", "ref", table["step8db"]["tt"]["ref"]["db"], 0.0)]


# NGSPICE OUTPUT

def printed(values=None):
    values = values or {}
    return "\n".join(f"{name} = {values.get(name, '1.000000e-01')}" for name in verify.names(FREQUENCIES)) + "\n"


def test_printed_output_gives_both_states():
    found = verify.networks(printed({"att1s21re": "2.500000e-01", "att1s21im": "-5.000000e-02"}), FREQUENCIES)
    assert set(found) == {"ref", "att"}
    assert found["att"].s[1, 1, 0] == pytest.approx(0.25 - 0.05j)
    assert found["ref"].s[0, 0, 1] == pytest.approx(0.1 + 0.1j)


def test_missing_vector_fails():
    text = "\n".join(line for line in printed().split("\n") if not line.startswith("ref2s22im"))
    with pytest.raises(spice.SpiceError, match="ref2s22im"):
        verify.networks(text, FREQUENCIES)


@pytest.mark.parametrize("value", ["nan", "1.0e-01,2.0e-01", "0.1e", "inf"])
def test_garbled_value_fails(value):
    with pytest.raises(spice.SpiceError):
        verify.networks(printed({"att0s21re": value}), FREQUENCIES)


def test_reflection_above_one_fails():
    with pytest.raises(spice.SpiceError, match="above 1"):
        verify.networks(printed({"ref0s11re": "1.200000e+00"}), FREQUENCIES)


def test_deck_runs_both_states_in_one_process(kit):
    design = netlist.load_design(kit)
    corner = kit.corners()[1]
    deck = verify.deck(kit, design, "step8db", corner, FREQUENCIES)
    assert deck.count(".control") == 1 and deck.count("alterparam attenuate=1") == 1 and deck.count("reset") == 1
    assert deck.count("ac lin 1 ") == 2 * len(FREQUENCIES)
    assert f".param vdd={corner['vdd']}" in deck and ".subckt step8db " in deck


def test_unknown_corner_fails(kit):
    with pytest.raises(ValueError, match="corner"):
        verify.simulate(kit, netlist.load_design(kit), "step8db", corners=["typical"])


def test_ngspice_error_fails(kit, monkeypatch, tmp_path):
    broken = ".subckt step8db rfin rfout c cb vdd vss\nXbad rfin rfout nosuchmodel\n.ends step8db\n"
    monkeypatch.setattr(verify.netlist, "cell_netlist", lambda *arguments, **options: broken)
    with pytest.raises(spice.SpiceError):
        verify.simulate(kit, netlist.load_design(kit), "step8db", corners=["tt"], folder=tmp_path)


def test_simulation_of_the_committed_cell_is_passive(kit, tmp_path):
    found = verify.simulate(kit, netlist.load_design(kit), "step8db", corners=["tt"], folder=tmp_path)
    ref, att = found["tt"]["ref"], found["tt"]["att"]
    assert ref.f.tolist() == list(FREQUENCIES)
    assert np.all(np.abs(att.s[:, 1, 0]) < np.abs(ref.s[:, 1, 0]))
    assert np.allclose(ref.s[:, 1, 0], ref.s[:, 0, 1], rtol=1e-3)
