import cmath
import functools
import math
import re
import shutil
import subprocess
import tomllib

import pytest

from simstep.kit import ROOT

CASES = ROOT / "tests/cases/cell_bench"
Z0 = 50.0


def pi_s(series, shunt, frequency, capacitance=0.0):
    """S21 and S11 of a symmetric pi (series R with C across it, equal shunt R) between 50 ohm ports."""
    z = 1 / (1 / series + 2j * math.pi * frequency * capacitance)
    y = 1 / shunt
    a, b, c = 1 + z * y, z, 2 * y + z * y * y
    total = 2 * a + b / Z0 + c * Z0
    return 2 / total, (b / Z0 - c * Z0) / total


def phase_step(states, frequency):
    ref, att = states
    return math.degrees(cmath.phase(pi_s(*att, frequency)[0] / pi_s(*ref, frequency)[0]))


def expected(cells, frequency):
    (ref, att), pair, bare = cells
    s21r, s11r = pi_s(*ref, frequency)
    s21a, s11a = pi_s(*att, frequency)
    db = lambda x: 20 * math.log10(abs(x))
    return {"step": db(s21r) - db(s21a), "ref_il": -db(s21r), "phase_step": math.degrees(cmath.phase(s21a / s21r)),
            "pair_phase": phase_step(pair, frequency), "pair_phase_nocorr": phase_step(bare, frequency),
            "s11": max(db(s11r), db(s11a))}


# (series, shunt, capacitance) of the reference and attenuation states of step8db, step4db and step4db_nocorr,
# as in the case files
OPEN = 1e12
CASE_CELLS = {
    "ref_worse": (((10, OPEN, 1e-18), (52.84448, 116.1425, 1e-13)),
                  ((0.001, OPEN, 1e-18), (52.84448, 116.1425, 2e-13)),
                  ((0.001, OPEN, 0.0), (52.84448, 116.1425, 0.0))),
    "att_worse": (((0.001, OPEN, 1e-18), (52.84448, 80, 1e-13)),
                  ((0.001, OPEN, 0.0), (52.84448, 80, 3e-13)),
                  ((0.001, OPEN, 0.0), (52.84448, 80, 0.0))),
}


@functools.cache
def bench(case):
    if shutil.which("signoff") is None:
        pytest.fail("the signoff command is not on PATH")
    done = subprocess.run(["signoff", "sim", f"tests/cases/cell_bench/{case}.toml", "cell", "--corner", "tt", "--schematic"],
                          capture_output=True, text=True, cwd=ROOT, timeout=300)
    line = next((line for line in done.stdout.split("\n") if line.startswith("cell tt:")), "")
    return done.returncode, dict((name, float(value)) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line)), done.stdout


@pytest.mark.parametrize("case", sorted(CASE_CELLS))
def test_bench_figures_match_the_two_port_by_hand(case):
    code, figures, output = bench(case)
    assert code == 0, output
    for label, frequency in (("1g", 1e9), ("2g", 2e9), ("3g", 3e9)):
        hand = expected(CASE_CELLS[case], frequency)
        for name in ("step", "ref_il", "phase_step", "s11"):
            assert figures[f"{name}_{label}"] == pytest.approx(hand[name], rel=2e-4, abs=2e-4), f"{name}_{label}"
    hand = expected(CASE_CELLS[case], 3e9)
    assert figures["pair_phase_3g"] == pytest.approx(hand["pair_phase"], abs=2e-4)
    assert figures["pair_phase_nocorr_3g"] == pytest.approx(hand["pair_phase_nocorr"], abs=2e-4)
    assert abs(hand["pair_phase"] - hand["pair_phase_nocorr"]) > 0.1


def test_worse_reflection_is_taken_from_either_state():
    by_state = {}
    for case in CASE_CELLS:
        (ref, att), _, _ = CASE_CELLS[case]
        s11r, s11a = (20 * math.log10(abs(pi_s(*state, 3e9)[1])) for state in (ref, att))
        by_state[case] = (s11r, s11a)
        assert bench(case)[1]["s11_3g"] == pytest.approx(max(s11r, s11a), abs=2e-3)
    assert by_state["ref_worse"][0] > by_state["ref_worse"][1]
    assert by_state["att_worse"][1] > by_state["att_worse"][0]


def test_bench_without_its_second_cell_prints_no_figure():
    code, figures, output = bench("no_bare_cell")
    assert code != 0 and not figures
    assert "no .subckt step4db_nocorr" in output


# STAND-INS JUST PAST THE STRETCH ROWS
# Behavioural cells: S21 = 10^(-dB/20) times an all-pass (1 - j omega 50 C) / (1 + j omega 50 C) where a capacitance
# is given, and a resistive input. (reference, attenuation) of each, as in the case files.
PAST = {
    "past_high": dict(loss=0.51, step=8.14, lag=(1.876e-12, 1.8e-12), pair=(None, 19e-15), bare=(19e-15, None),
                      inputs=(60, 84.07)),
    "past_low": dict(loss=0.51, step=7.86, lag=(1.8e-12, 1.876e-12), pair=(19e-15, None), bare=(None, 19e-15),
                     inputs=(29.74, 60)),
}
LABELS = {"1g": 1e9, "2g": 2e9, "3g": 3e9}


def all_pass(frequency, capacitance):
    if capacitance is None:
        return 1
    turn = 2j * math.pi * frequency * 50 * capacitance
    return (1 - turn) / (1 + turn)


def turn_of(states, frequency):
    reference, attenuation = states
    return math.degrees(cmath.phase(all_pass(frequency, attenuation) / all_pass(frequency, reference)))


def past_hand(case):
    cell = PAST[case]
    s11 = max(20 * math.log10(abs((r - Z0) / (r + Z0))) for r in cell["inputs"])
    hand = {"pair_phase_3g": turn_of(cell["pair"], 3e9), "pair_phase_nocorr_3g": turn_of(cell["bare"], 3e9)}
    for label, frequency in LABELS.items():
        hand.update({f"step_{label}": cell["step"], f"ref_il_{label}": cell["loss"],
                     f"phase_step_{label}": turn_of(cell["lag"], frequency), f"s11_{label}": s11})
    return hand


@pytest.mark.parametrize("case", sorted(PAST))
def test_stand_ins_past_the_limits_print_their_hand_answers(case):
    # phase step 2 atan(omega 50 C_ref) - 2 atan(omega 50 C_att): +-2.0519, 2.3450, 2.0520 deg at 1, 2, 3 GHz;
    # pair 2 atan(omega 50 * 19f) = 2.0518 deg at 3 GHz; S11 of 84.07 and 29.74 ohm -11.8992 and -11.9007 dB
    code, figures, output = bench(case)
    assert code == 0, output
    hand = past_hand(case)
    assert sorted(figures) == sorted(hand)
    for name, value in hand.items():
        assert figures[name] == pytest.approx(value, rel=2e-4, abs=2e-4), name


# Within 0.11 of each limit (S11 at -11.9 dB), but the all-pass pair of step8db peaks at 2 GHz, so its phase step
# there lies 0.345 deg past the limit.
JUST_PAST = {"phase_step_2g": 0.35}


def test_every_stretch_row_of_the_cell_bench_has_a_stand_in_just_past_it():
    rows = [row for row in tomllib.loads((ROOT / "signoff/att5_sky130.toml").read_text())["spec"]
            if row["figure"].startswith("cell.")]
    assert len(rows) == 14
    for row in rows:
        name = row["figure"].removeprefix("cell.")
        assert row.get("stretch") is True, row["name"]
        for bound, side in (("min", -1), ("max", 1)):
            if bound not in row:
                continue
            for source in ("hand", "printed"):
                values = [past_hand(case)[name] if source == "hand" else bench(case)[1][name] for case in PAST]
                past = [side * (value - row[bound]) for value in values if side * (value - row[bound]) > 0]
                assert past and min(past) <= JUST_PAST.get(name, 0.11), (row["name"], bound, source, values)
