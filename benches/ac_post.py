import cmath
import math
import os
import sys
from pathlib import Path

STATES = 32
STEP_DB = 0.5
FREQUENCIES = [1e9 + 1e8 * index for index in range(21)]
FORWARD = ("frequency", "state", "s_2_1", "s_2_1", "s_1_1", "s_1_1")
REVERSE = ("frequency", "state", "s_2_2", "s_2_2")


class BenchError(Exception):
    pass


def read_table(path, header):
    """Complex columns of a wrdata file by (state, frequency index); every state and frequency exactly once."""
    if not path.is_file():
        raise BenchError(f"{path.name} is missing")
    rows = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = tuple(line.split())
        if not words or words == header:
            continue
        where = f"{path.name} line {number}"
        if len(words) != len(header):
            raise BenchError(f"{where}: {len(words)} columns where {len(header)} were written")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{where}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{where}: not finite: {line.strip()}")

        frequency, state = values[0], values[1]
        index = round((frequency - FREQUENCIES[0]) / (FREQUENCIES[1] - FREQUENCIES[0]))
        if not 0 <= index < len(FREQUENCIES) or abs(frequency - FREQUENCIES[index]) > 1e-6 * FREQUENCIES[index]:
            raise BenchError(f"{where}: {frequency:g} Hz is off the 1 to 3 GHz grid")
        if state != round(state) or not 0 <= state < STATES:
            raise BenchError(f"{where}: {state:g} is not a state")
        key = (round(state), index)
        if key in rows:
            raise BenchError(f"{where}: state {key[0]} at {frequency / 1e9:g} GHz written twice")
        rows[key] = [complex(values[column], values[column + 1]) for column in range(2, len(values), 2)]

    missing = [(state, index) for state in range(STATES) for index in range(len(FREQUENCIES)) if (state, index) not in rows]
    if missing:
        state, index = missing[0]
        raise BenchError(f"{path.name}: state {state} at {FREQUENCIES[index] / 1e9:g} GHz is missing"
                         f" ({len(missing)} points in all)")
    return rows


def db(value, what):
    if value == 0:
        raise BenchError(f"{what} is zero")
    return 20 * math.log10(abs(value))


def figures(forward, reverse):
    points = range(len(FREQUENCIES))
    s21 = [[forward[state, index][0] for index in points] for state in range(STATES)]
    s11 = [abs(forward[key][1]) for key in forward]
    s22 = [abs(reverse[key][0]) for key in reverse]

    # ATTENUATION AND PHASE RELATIVE TO STATE 0
    gain = [[db(s21[state][index], f"S21 of state {state} at {FREQUENCIES[index] / 1e9:g} GHz") for index in points]
            for state in range(STATES)]
    attenuation = [[gain[0][index] - gain[state][index] for index in points] for state in range(STATES)]
    phase = [[math.degrees(cmath.phase(s21[state][index] / s21[0][index])) for index in points] for state in range(STATES)]

    monotonic = 1 + sum(all(attenuation[state][index] > attenuation[state - 1][index] for index in points)
                        for state in range(1, STATES))
    rms_error = [math.sqrt(sum((attenuation[state][index] - STEP_DB * state) ** 2 for state in range(STATES)) / STATES)
                 for index in points]
    rms_phase = [math.sqrt(sum(phase[state][index] ** 2 for state in range(STATES)) / STATES) for index in points]

    return [("range_db", f"{min(attenuation[STATES - 1]):.6f}"),
            ("monotonic_states", f"{monotonic}"),
            ("rms_att_error_db", f"{max(rms_error):.6f}"),
            ("rms_phase_deg", f"{max(rms_phase):.6f}"),
            ("ref_il_db", f"{-min(gain[0]):.6f}"),
            ("s11_max_db", f"{db(max(s11), 'S11 in every state'):.6f}"),
            ("s22_max_db", f"{db(max(s22), 'S22 in every state'):.6f}")]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ac_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        results = figures(read_table(Path(folder) / "forward.txt", FORWARD),
                          read_table(Path(folder) / "reverse.txt", REVERSE))
    except (BenchError, OSError) as error:
        print(f"ac_post: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
