import cmath
import functools
import math
import re
import shutil
import subprocess

import pytest

from simstep.kit import ROOT

ROOT32 = math.sqrt(32)
FIGURES = ["range_db", "monotonic_states", "rms_att_error_db", "rms_phase_deg", "ref_il_db", "s11_max_db", "s22_max_db"]


def db(value):
    return 20 * math.log10(abs(value))


def reflection(impedance):
    return db((impedance - 50) / (impedance + 50))


def parallel(first, second):
    return first * second / (first + second)


@functools.cache
def bench(case, corner="tt"):
    if shutil.which("signoff") is None:
        pytest.fail("the signoff command is not on PATH")
    done = subprocess.run(["signoff", "sim", f"tests/cases/ac/{case}.toml", "ac", "--corner", corner, "--schematic"],
                          capture_output=True, text=True, cwd=ROOT, timeout=600)
    line = next((line for line in done.stdout.split("\n") if line.startswith(f"ac {corner}:")), "")
    return done.returncode, dict((name, float(value)) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line)), done.stdout


# HAND ANSWERS
# Every stand-in but rising and falling: 1.5 dB reference loss, 40 ohm input, 60 ohm output.
FLAT = dict(range_db=15.5, monotonic_states=32, rms_att_error_db=0.0, rms_phase_deg=0.0, ref_il_db=1.5,
            s11_max_db=reflection(40), s22_max_db=reflection(60))  # S11 20 log(10/90) = -19.0849, S22 -20.8279

ALL_PASS_3G = lambda capacitance: math.degrees(2 * math.atan(2 * math.pi * 3e9 * 50 * capacitance))
LOW_PASS_3G = 2 * math.pi * 3e9 * 50 * 0.4e-12  # omega tau of the 50 ohm and 0.4 pF low-pass at 3 GHz, 0.376991

HAND = {
    "ladder": dict(FLAT, s22_max_db=reflection(75)),  # state 20's 75 ohm output: 20 log(25/125) = -13.9794
    # state 31 alone off by d: A(31) = 15.5 + d and RMS = |d| / sqrt(32)
    "error_past": dict(FLAT, range_db=15.5 + 1.70, rms_att_error_db=1.70 / ROOT32),  # 0.300520
    "error_inside": dict(FLAT, range_db=15.5 + 1.69, rms_att_error_db=1.69 / ROOT32),  # 0.298753
    "range_past": dict(FLAT, range_db=15.5 - 0.01, rms_att_error_db=0.01 / ROOT32),  # 0.001768
    "range_inside": dict(FLAT, range_db=15.5 + 0.01, rms_att_error_db=0.01 / ROOT32),
    # a reference loss of d in place of 1.5 dB in every state, so the relative figures are those of the ladder
    "ref_il_past": dict(FLAT, ref_il_db=4.01),
    "ref_il_inside": dict(FLAT, ref_il_db=3.99),
    # state 21 through the all-pass turns by 2 atan(omega R C), worst at 3 GHz, alone in the RMS
    "phase_past": dict(FLAT, rms_phase_deg=ALL_PASS_3G(0.159e-12) / ROOT32),  # 17.0452 / sqrt(32) = 3.013188
    "phase_inside": dict(FLAT, rms_phase_deg=ALL_PASS_3G(0.158e-12) / ROOT32),  # 16.9396 / sqrt(32) = 2.994513
    # state 13's input: (R - 50) / (R + 50)
    "s11_past": dict(FLAT, s11_max_db=db(46.3 / 146.3)),  # -9.993267
    "s11_inside": dict(FLAT, s11_max_db=db(46.2 / 146.2)),  # -10.006108
    # state 12 0.6 dB low: A(12) = 5.4 under A(11) = 5.5, RMS 0.6 / sqrt(32) = 0.106066
    "nonmonotonic": dict(FLAT, monotonic_states=31, rms_att_error_db=0.6 / ROOT32),
    # state 11 low-passed: A(11) = 5.5 + 10 log(1 + (omega tau)^2) = 6.0771 at 3 GHz, over A(12) = 6 from 2.8 GHz;
    # RMS error 0.5771 / sqrt(32) = 0.102022, RMS phase atan(0.376991) / sqrt(32) = 20.6561 / sqrt(32) = 3.651499
    "nonmonotonic_3g": dict(FLAT, monotonic_states=31, rms_att_error_db=10 * math.log10(1 + LOW_PASS_3G ** 2) / ROOT32,
                            rms_phase_deg=math.degrees(math.atan(LOW_PASS_3G)) / ROOT32),
}


def filtered(case, frequency):
    """Figures of the rising or falling stand-in at one frequency, from its elements.

    Bout carries (60 + 50)/100 = 1.1 and 2 V(wave) = the source, so S21 = 2.2 H Z / (Zout + Z) for an output
    60 ohm network Zout into a load Z; states 9 and 31 take the second filter, so RMS = |x| sqrt(2 / 32) = |x| / 4.
    """
    s = 2j * math.pi * frequency
    if case == "rising":
        common, state = 1 / (1 + s * 50 * 0.6e-12), 1 / (1 + s * 50 * 0.2e-12)
        load = parallel(50, 1 / (s * 0.5e-12))
        output = 2.2 * load / (60 + load)
        input_impedance, output_impedance = parallel(40, 1 / (s * 0.5e-12)), parallel(60, 1 / (s * 0.5e-12))
    else:
        common, state = s * 50 * 6.4e-12 / (1 + s * 50 * 6.4e-12), s * 50 * 12.8e-12 / (1 + s * 50 * 12.8e-12)
        output = 2.2 * 50 / (60 + 1 / (s * 10e-12) + 50)
        input_impedance, output_impedance = 40 + 1 / (s * 10e-12), 60 + 1 / (s * 10e-12)
    return dict(range_db=15.5 - db(state), rms_att_error_db=-db(state) / 4,
                rms_phase_deg=abs(math.degrees(cmath.phase(state))) / 4, ref_il_db=1.5 - db(common * output),
                s11_max_db=reflection(input_impedance), s22_max_db=reflection(output_impedance))


@pytest.mark.parametrize("case", sorted(HAND))
def test_bench_figures_match_the_hand_answers(case):
    code, figures, output = bench(case)
    assert code == 0, output
    assert sorted(figures) == sorted(FIGURES)
    for name in FIGURES:
        assert figures[name] == pytest.approx(HAND[case][name], rel=1e-4, abs=1e-5), name


def test_limits_lie_between_the_past_and_inside_cases():
    assert HAND["error_inside"]["rms_att_error_db"] < 0.3 < HAND["error_past"]["rms_att_error_db"]
    assert HAND["phase_inside"]["rms_phase_deg"] < 3 < HAND["phase_past"]["rms_phase_deg"]
    assert HAND["range_past"]["range_db"] < 15.5 < HAND["range_inside"]["range_db"]
    assert HAND["ref_il_inside"]["ref_il_db"] < 4 < HAND["ref_il_past"]["ref_il_db"]
    assert HAND["s11_inside"]["s11_max_db"] < -10 < HAND["s11_past"]["s11_max_db"]
    assert bench("error_past")[1]["rms_att_error_db"] > 0.3 > bench("error_inside")[1]["rms_att_error_db"]
    assert bench("phase_past")[1]["rms_phase_deg"] > 3 > bench("phase_inside")[1]["rms_phase_deg"]
    assert bench("s11_past")[1]["s11_max_db"] > -10 > bench("s11_inside")[1]["s11_max_db"]
    assert bench("range_past")[1]["range_db"] < 15.5 < bench("range_inside")[1]["range_db"]
    assert bench("ref_il_past")[1]["ref_il_db"] > 4 > bench("ref_il_inside")[1]["ref_il_db"]


@pytest.mark.parametrize("case, worst, other", [("rising", 3e9, 1e9), ("falling", 1e9, 3e9)])
def test_worst_over_frequency_from_either_end(case, worst, other):
    code, figures, output = bench(case)
    assert code == 0, output
    at_worst, at_other = filtered(case, worst), filtered(case, other)
    for name in ("rms_att_error_db", "rms_phase_deg", "ref_il_db", "s11_max_db", "s22_max_db"):
        assert at_worst[name] > at_other[name] + 1e-3, name
        assert figures[name] == pytest.approx(at_worst[name], rel=1e-4, abs=1e-5), name
    assert at_other["range_db"] < at_worst["range_db"] - 1e-3
    assert figures["range_db"] == pytest.approx(at_other["range_db"], rel=1e-4, abs=1e-5)
    assert figures["monotonic_states"] == 32


@pytest.mark.parametrize("corner", ["ss_hot", "ff_cold"])
def test_control_levels_follow_the_corner_supply(corner):
    code, figures, output = bench("ladder", corner)
    assert code == 0, output
    for name in FIGURES:
        assert figures[name] == pytest.approx(HAND["ladder"][name], rel=1e-4, abs=1e-5), name


def test_run_that_stops_in_one_state_prints_no_figure():
    code, figures, output = bench("no_state_20")
    assert code != 0 and not figures
    assert "out of range for sqrt" in output


def test_dead_reference_state_prints_no_figure():
    code, figures, output = bench("dead_reference")
    assert code != 0 and not figures
    assert "S21 of state 0 at 1 GHz is zero" in output
