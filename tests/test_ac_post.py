import cmath
import math
import os
import subprocess
import sys

import pytest

from simstep.kit import ROOT

POST = ROOT / "benches/ac_post.py"
FREQUENCIES = [1e9 + 1e8 * index for index in range(21)]
ROOT32 = math.sqrt(32)
FORWARD_HEADER = " frequency         state             s_2_1             s_2_1             s_1_1             s_1_1            "
REVERSE_HEADER = " frequency         state             s_2_2             s_2_2            "


def ladder(state, frequency):
    return 10 ** (-(1.5 + 0.5 * state) / 20)


def write_run(folder, s21=ladder, s11=lambda state, frequency: 0.1, s22=lambda state, frequency: 0.2,
              states=range(32), frequencies=FREQUENCIES):
    """forward.txt and reverse.txt laid out as the deck's wrdata writes them, one block with a header per state."""
    forward, reverse = [], []
    for state in states:
        forward.append(FORWARD_HEADER)
        reverse.append(REVERSE_HEADER)
        for frequency in frequencies:
            a, b = complex(s21(state, frequency)), complex(s11(state, frequency))
            c = complex(s22(state, frequency))
            forward.append(f" {frequency:.10e}  {state:.10e}  {a.real:.10e}  {a.imag:.10e}  {b.real:.10e}  {b.imag:.10e} ")
            reverse.append(f" {frequency:.10e}  {state:.10e}  {c.real:.10e}  {c.imag:.10e} ")
    (folder / "forward.txt").write_text("\n".join(forward) + "\n")
    (folder / "reverse.txt").write_text("\n".join(reverse) + "\n")


def post(folder):
    # -I -S keeps site-packages out, so the script is run as on a python3 without numpy
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, "-I", "-S", str(POST)], capture_output=True, text=True,
                          cwd=ROOT, env=environment, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def figures_of(folder, **run):
    write_run(folder, **run)
    code, figures, error = post(folder)
    assert code == 0, error
    assert sorted(figures) == sorted(["range_db", "monotonic_states", "rms_att_error_db", "rms_phase_deg", "ref_il_db",
                                      "s11_max_db", "s22_max_db"])
    return figures


# EXACT LADDER

def test_exact_ladder(tmp_path):
    figures = figures_of(tmp_path)
    assert figures["range_db"] == pytest.approx(15.5, abs=1e-6)
    assert figures["monotonic_states"] == 32
    assert figures["rms_att_error_db"] == pytest.approx(0, abs=1e-6)
    assert figures["rms_phase_deg"] == pytest.approx(0, abs=1e-6)
    assert figures["ref_il_db"] == pytest.approx(1.5, abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(-20, abs=1e-6)
    assert figures["s22_max_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-6)  # -13.9794


def test_states_in_any_order_give_the_same_figures(tmp_path):
    assert figures_of(tmp_path, states=range(31, -1, -1)) == figures_of(tmp_path)


# RANGE AND REFERENCE LOSS

@pytest.mark.parametrize("offset, range_db", [(-0.01, 15.49), (0.01, 15.51)])
def test_last_state_puts_the_range_either_side_of_the_limit(tmp_path, offset, range_db):
    # state 31 alone off by d: A(31) = 15.5 + d and RMS = |d| / sqrt(32) = 0.001768
    figures = figures_of(tmp_path, s21=lambda n, frequency: ladder(n, frequency) * 10 ** (-offset / 20 if n == 31 else 0))
    assert figures["range_db"] == pytest.approx(range_db, abs=1e-6)
    assert figures["rms_att_error_db"] == pytest.approx(0.01 / ROOT32, abs=1e-6)
    assert figures["monotonic_states"] == 32


@pytest.mark.parametrize("loss", [4.01, 3.99])
def test_common_loss_puts_the_reference_loss_either_side_of_the_limit(tmp_path, loss):
    # every state loses the same, so the relative figures stay those of the exact ladder
    figures = figures_of(tmp_path, s21=lambda n, frequency: 10 ** (-(loss + 0.5 * n) / 20))
    assert figures["ref_il_db"] == pytest.approx(loss, abs=1e-6)
    assert figures["range_db"] == pytest.approx(15.5, abs=1e-6)
    assert figures["rms_att_error_db"] == pytest.approx(0, abs=1e-6)


# RMS ATTENUATION ERROR

@pytest.mark.parametrize("offset, rms", [(1.70, 0.300520), (1.69, 0.298753)])
def test_one_state_off_puts_the_rms_error_either_side_of_the_limit(tmp_path, offset, rms):
    # state 31 alone off by d: RMS = d / sqrt(32); 1.70 / 5.656854 = 0.300520, 1.69 / 5.656854 = 0.298753
    figures = figures_of(tmp_path, s21=lambda n, frequency: ladder(n, frequency) * 10 ** (-offset / 20 if n == 31 else 0))
    assert figures["rms_att_error_db"] == pytest.approx(offset / ROOT32, abs=1e-6)
    assert figures["rms_att_error_db"] == pytest.approx(rms, abs=1e-6)
    assert figures["range_db"] == pytest.approx(15.5 + offset, abs=1e-6)
    assert figures["monotonic_states"] == 32


# RMS PHASE

@pytest.mark.parametrize("phase, rms", [(17.0, 3.005204), (16.9, 2.987526)])
def test_one_state_turned_puts_the_rms_phase_either_side_of_the_limit(tmp_path, phase, rms):
    # state 5 alone turned by p: RMS = p / sqrt(32); 17.0 / 5.656854 = 3.005204, 16.9 / 5.656854 = 2.987526
    turn = cmath.exp(1j * math.radians(phase))
    figures = figures_of(tmp_path, s21=lambda n, frequency: ladder(n, frequency) * (turn if n == 5 else 1))
    assert figures["rms_phase_deg"] == pytest.approx(phase / ROOT32, abs=1e-6)
    assert figures["rms_phase_deg"] == pytest.approx(rms, abs=1e-6)
    assert figures["rms_att_error_db"] == pytest.approx(0, abs=1e-6)


def test_phase_difference_is_wrapped(tmp_path):
    # state 0 at +179 deg and the rest at -179 deg are 2 deg apart, not 358: RMS = sqrt(31 * 2^2 / 32) = 1.968502
    figures = figures_of(tmp_path, s21=lambda n, frequency: ladder(n, frequency)
                         * cmath.exp(1j * math.radians(179 if n == 0 else -179)))
    assert figures["rms_phase_deg"] == pytest.approx(math.sqrt(31 * 4 / 32), abs=1e-6)
    assert figures["rms_phase_deg"] == pytest.approx(1.968502, abs=1e-6)


# REFLECTION

@pytest.mark.parametrize("worst", [-9.99, -10.01])
def test_reflection_of_one_state_at_one_frequency_is_the_figure(tmp_path, worst):
    s11 = lambda n, frequency: 10 ** (worst / 20) if (n, frequency) == (13, FREQUENCIES[10]) else 0.1
    s22 = lambda n, frequency: 10 ** (worst / 20) if (n, frequency) == (22, FREQUENCIES[4]) else 0.2
    figures = figures_of(tmp_path, s11=s11, s22=s22)
    assert figures["s11_max_db"] == pytest.approx(worst, abs=1e-6)
    assert figures["s22_max_db"] == pytest.approx(worst, abs=1e-6)


def test_s11_and_s22_are_not_swapped(tmp_path):
    figures = figures_of(tmp_path, s11=lambda n, frequency: 0.05, s22=lambda n, frequency: 0.5)
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(0.05), abs=1e-6)  # -26.0206
    assert figures["s22_max_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-6)  # -6.0206


# MONOTONIC STATES

def test_equal_step_is_not_monotonic(tmp_path):
    # state 12 as loud as state 11: A(12) does not exceed A(11), and A(13) still exceeds A(12)
    figures = figures_of(tmp_path, s21=lambda n, frequency: ladder(11 if n == 12 else n, frequency))
    assert figures["monotonic_states"] == 31


def test_step_that_falls_at_one_frequency_is_not_monotonic(tmp_path):
    # state 12 0.6 dB low at 2 GHz only: A(12) = 5.4 < A(11) = 5.5 there
    figures = figures_of(tmp_path, s21=lambda n, frequency: ladder(n, frequency)
                         * (10 ** (0.6 / 20) if (n, frequency) == (12, FREQUENCIES[10]) else 1))
    assert figures["monotonic_states"] == 31


def test_states_after_a_failed_step_still_count(tmp_path):
    # states 3 and 20 each 0.6 dB low fail their own steps only: 32 - 2 = 30
    figures = figures_of(tmp_path, s21=lambda n, frequency: ladder(n, frequency) * (10 ** (0.6 / 20) if n in (3, 20) else 1))
    assert figures["monotonic_states"] == 30


# WORST OVER FREQUENCY, BOTH ORDERS

def tilted(rising):
    """Each figure's cause grows linearly from 1 to 3 GHz, or shrinks, by the same amounts."""
    def weight(frequency):
        share = (frequency - 1e9) / 2e9
        return share if rising else 1 - share

    def s21(n, frequency):
        loss = 1.5 + 1.0 * weight(frequency)  # every state, so it cancels in A(n)
        error = 1.2 * weight(frequency) if n == 31 else 0.0
        phase = 12.0 * weight(frequency) if n == 3 else 0.0
        return 10 ** (-(loss + 0.5 * n + error) / 20) * cmath.exp(1j * math.radians(phase))

    return dict(s21=s21, s11=lambda n, frequency: 0.1 + 0.2 * weight(frequency) if n == 7 else 0.1,
                s22=lambda n, frequency: 0.1 + 0.3 * weight(frequency) if n == 8 else 0.1)


@pytest.mark.parametrize("rising", [True, False])
def test_worst_over_frequency_is_taken_at_either_end(tmp_path, rising):
    # at the worst end: 1.2 dB in state 31 gives RMS 1.2 / sqrt(32) = 0.212132, 12 deg in state 3 gives
    # 12 / sqrt(32) = 2.121320, loss 2.5 dB, |S11| 0.3 and |S22| 0.4;
    # A(31) is least at the other end, where its error is 0: 15.5
    figures = figures_of(tmp_path, **tilted(rising))
    assert figures["rms_att_error_db"] == pytest.approx(1.2 / ROOT32, abs=1e-6)
    assert figures["rms_phase_deg"] == pytest.approx(12 / ROOT32, abs=1e-6)
    assert figures["ref_il_db"] == pytest.approx(2.5, abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-6)
    assert figures["s22_max_db"] == pytest.approx(20 * math.log10(0.4), abs=1e-6)
    assert figures["range_db"] == pytest.approx(15.5, abs=1e-6)
    assert figures["monotonic_states"] == 32


@pytest.mark.parametrize("rising", [True, False])
def test_least_range_is_taken_at_either_end(tmp_path, rising):
    # A(31) = 15.5 + 1.0 at the one end and 15.5 + 0.2 at the other
    def s21(n, frequency):
        share = (frequency - 1e9) / 2e9
        extra = 0.2 + 0.8 * (share if rising else 1 - share) if n == 31 else 0.0
        return ladder(n, frequency) * 10 ** (-extra / 20)

    assert figures_of(tmp_path, s21=s21)["range_db"] == pytest.approx(15.7, abs=1e-6)


# MISSING OR GARBLED OUTPUT

def assert_fails(folder, message):
    code, figures, error = post(folder)
    assert code != 0
    assert figures == {}
    assert message in error


@pytest.mark.parametrize("name", ["forward.txt", "reverse.txt"])
def test_missing_file_fails(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    assert_fails(tmp_path, f"{name} is missing")


def test_missing_state_fails(tmp_path):
    write_run(tmp_path, states=[state for state in range(32) if state != 20])
    assert_fails(tmp_path, "state 20 at 1 GHz is missing")


def test_missing_frequency_fails(tmp_path):
    write_run(tmp_path, frequencies=FREQUENCIES[:-1])
    assert_fails(tmp_path, "state 0 at 3 GHz is missing")


def test_empty_files_fail(tmp_path):
    (tmp_path / "forward.txt").write_text("")
    (tmp_path / "reverse.txt").write_text("")
    assert_fails(tmp_path, "state 0 at 1 GHz is missing")


def test_state_written_twice_fails(tmp_path):
    write_run(tmp_path, states=list(range(32)) + [5])
    assert_fails(tmp_path, "state 5 at 1 GHz written twice")


def test_frequency_off_the_grid_fails(tmp_path):
    write_run(tmp_path, frequencies=FREQUENCIES[:5] + [1.55e9] + FREQUENCIES[6:])
    assert_fails(tmp_path, "off the 1 to 3 GHz grid")


def test_state_that_is_not_a_code_fails(tmp_path):
    write_run(tmp_path, states=list(range(31)) + [31.5])
    assert_fails(tmp_path, "31.5 is not a state")


def replace_once(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("garbled, message", [("5.0000000000e-01x", "not a number"), ("nan", "not finite"),
                                              ("inf", "not finite"), ("-nan", "not finite"), ("1e999", "not finite")])
def test_garbled_number_fails(tmp_path, garbled, message):
    write_run(tmp_path, s11=lambda n, frequency: 0.5)
    replace_once(tmp_path / "forward.txt", "5.0000000000e-01", garbled)
    assert_fails(tmp_path, message)


def test_row_with_a_column_missing_fails(tmp_path):
    write_run(tmp_path, s22=lambda n, frequency: 0.5)
    replace_once(tmp_path / "reverse.txt", "5.0000000000e-01  0.0000000000e+00", "5.0000000000e-01")
    assert_fails(tmp_path, "3 columns where 4 were written")


def test_stray_text_fails(tmp_path):
    write_run(tmp_path)
    with open(tmp_path / "forward.txt", "a") as file:
        file.write("Error: no such vector s_2_1\n")
    assert_fails(tmp_path, "columns where 6 were written")


def test_zero_transmission_fails(tmp_path):
    write_run(tmp_path, s21=lambda n, frequency: 0 if n == 0 else ladder(n, frequency))
    assert_fails(tmp_path, "S21 of state 0 at 1 GHz is zero")


def test_run_folder_not_set_fails(tmp_path):
    write_run(tmp_path)
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-I", "-S", str(POST)], capture_output=True, text=True, cwd=tmp_path,
                          env=environment, timeout=60)
    assert done.returncode != 0 and done.stdout == ""
