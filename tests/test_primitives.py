import numpy as np
import pytest

from simstep import kit as kits
from simstep.sizing import primitives
from simstep.sizing.primitives import STORED, DrawnError
from simstep.sizing.twoport import abcd_to_y, cascade, y_to_abcd

KIT = kits.load("sky130")
CORNERS = [corner["name"] for corner in primitives.corners(KIT)]
BETWEEN = (1e9, 1.5e9, 2e9, 2.5e9, 3e9)     # Hz
FEED_L = 2.74                               # um
LINES = {name: (-200.0 - k, 7000.0 + 100 * k) for k, name in enumerate(CORNERS)}

# sizes of the hand-made table
HAND_SIZES = {"switch": (1, 2), "pair": (1, 2), "segment": (4.0, 8.0), "array": ((6.0, 1, 2), (16.0, 1, 2))}


def pi(l, frequencies):
    """A resistor body with a shunt capacitor at each end, all linear in length: R in ohm, C in F."""
    r = 150.0 + 350.0 * l
    c_a, c_b = 2e-15 + 0.4e-15 * l, 1.5e-15 + 0.4e-15 * l
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    y = np.zeros((len(omega), 2, 2), dtype=complex)
    y[:, 0, 1] = y[:, 1, 0] = -1 / r
    y[:, 0, 0] = 1 / r + 1j * omega * c_a
    y[:, 1, 1] = 1 / r + 1j * omega * c_b
    return y


def strings(l, series, parallel, frequencies):
    return abcd_to_y(cascade(*[y_to_abcd(pi(l, frequencies))] * series)) * parallel


def extra(l, frequencies):
    """Strap and stack admittance at each end of an array, linear in length."""
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    y = np.zeros((len(omega), 2, 2), dtype=complex)
    y[:, 0, 0] = 2e-6 + 1j * omega * (30e-15 + 1e-15 * l)
    y[:, 1, 1] = 3e-6 + 1j * omega * (25e-15 + 1e-15 * l)
    return y


def segment_entry(lengths=(4.0, 8.0)):
    return {"frequency": np.array(STORED),
            "segment": {"sizes": list(lengths), "passive": np.array([pi(l, STORED) for l in lengths])}}


def array_entry(series=2, parallel=3, strap=extra):
    entry = segment_entry((4.0, 20.0))
    lengths = primitives.ARRAY_LENGTHS
    entry["array"] = {"sizes": [(l, float(series), float(parallel)) for l in lengths],
                      "passive": np.array([strings(l, series, parallel, STORED) + strap(l, STORED) for l in lengths])}
    return entry


# TABLE FILE

def hand_y(ports, seed):
    """Admittances in whole uS, unequal in every entry, at every frequency of BETWEEN."""
    count = len(ports)
    base = np.arange(1, count * count + 1).reshape(count, count)
    return np.array([(seed + base * (k + 1) + 1j * (seed + 2 * base + 3 * k)) * 1e-6 for k in range(len(BETWEEN))])


def hand_entries():
    entries = {}
    for c, corner in enumerate(CORNERS):
        entries[corner] = {}
        for k, kind in enumerate(primitives.KINDS):
            entries[corner][kind] = {
                size: {state: hand_y(primitives.PORTS[kind], 1000 * c + 100 * k + 10 * n + s)
                       for s, state in enumerate(primitives.STATES[kind])}
                for n, size in enumerate(HAND_SIZES[kind])}
    return entries


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    path = tmp_path_factory.mktemp("drawn") / "sky130_drawn.csv"
    primitives.write_table(KIT, hand_entries(), BETWEEN, LINES, FEED_L, ["tt segment_6 passive: 0 dB 0 deg"], path)
    return path


def garbled(tmp_path, written, edit):
    lines = written.read_text().split("\n")
    path = tmp_path / "garbled.csv"
    path.write_text("\n".join(edit(lines)))
    return path


def without(test):
    return lambda lines: [line for line in lines if not test(line)]


def replaced(old, new):
    def edit(lines):
        assert any(old in line for line in lines)
        return [line.replace(old, new, 1) if old in line else line for line in lines]
    return edit


def test_the_hand_table_round_trips(written):
    table = primitives.load(KIT, written)
    entries = hand_entries()
    assert list(table) == CORNERS
    for corner in CORNERS:
        entry = table[corner]
        assert entry["feed_l"] == FEED_L
        assert entry["bias_resistor"] == LINES[corner]
        assert list(entry["frequency"]) == list(STORED)
        for kind in primitives.KINDS:
            assert [tuple(size) if kind == "array" else size for size in entry[kind]["sizes"]] == list(HAND_SIZES[kind])
            for state in primitives.STATES[kind]:
                expected = [entries[corner][kind][size][state][[0, 2, 4]] for size in HAND_SIZES[kind]]
                np.testing.assert_allclose(entry[kind][state], expected, rtol=1e-12, atol=0)


def test_only_the_stored_frequencies_are_written(written):
    rows = [line for line in written.read_text().splitlines() if not line.startswith("#")][1:]
    assert {row.split(",")[4] for row in rows} == {"1", "2", "3"}
    assert len(rows) == len(CORNERS) * 3 * sum(len(HAND_SIZES[kind]) * len(primitives.STATES[kind])
                                               for kind in primitives.KINDS)


def test_a_table_without_a_stored_frequency_is_not_written(tmp_path):
    entries = {corner: {kind: {size: {state: y[[0, 2]] for state, y in states.items()}
                               for size, states in by_size.items()} for kind, by_size in kinds.items()}
               for corner, kinds in hand_entries().items()}
    with pytest.raises(DrawnError, match="no admittances at 3e"):
        primitives.write_table(KIT, entries, (1e9, 2e9), LINES, FEED_L, [], tmp_path / "table.csv")


GARBLED = {
    "first line": (replaced("--kit sky130`", "--kit nokit`"), "not written by"),
    "no file line": (lambda lines: lines[1:], "not written by"),
    "too few numbers": (lambda lines: [line.rsplit(",", 1)[0] if line.startswith("tt,switch,1,on,2,") else line
                                       for line in lines], "17 numbers where a switch has 18"),
    "a row cut short": (lambda lines: [",".join(line.split(",")[:6]) if line.startswith("tt,pair,1,inverted,1,")
                                       else line for line in lines], "cannot read the row"),
    "not a number": (replaced("ss_hot,segment,4,passive,2,", "ss_hot,segment,4,passive,2,abc,"),
                     "'abc' is not a number"),
    "not finite": (replaced("ss_hot,segment,4,passive,2,", "ss_hot,segment,4,passive,2,nan,"), "'nan' is not finite"),
    "unknown kind": (replaced("tt,pair,", "tt,capacitor,"), "unknown primitive or state capacitor"),
    "unknown state": (replaced("tt,switch,1,off,", "tt,switch,1,inverted,"), "unknown primitive or state switch"),
    "garbled array size": (replaced("tt,array,6x1x2,", "tt,array,6x2,"), "length x series x parallel"),
    "a corner missing": (without(lambda line: line.startswith("ff_cold,")), "no rows at ff_cold"),
    "a kind missing": (without(lambda line: line.startswith("tt,array,")), "tt lacks a state of the array"),
    "a state missing": (without(lambda line: line.startswith("tt,switch,") and ",off," in line),
                        "tt lacks a state of the switch"),
    "a size missing at one state": (without(lambda line: line.startswith("ss_hot,switch,2,off,")), "different sizes"),
    "a frequency missing": (without(lambda line: line.startswith("ff_highres,segment,8,passive,2,")),
                            "not on the table's frequencies"),
    "a fourth frequency": (lambda lines: lines + [next(line for line in lines if line.startswith("tt,segment,8,"))
                                                  .replace(",passive,1,", ",passive,1.5,")],
                           "not on the table's frequencies"),
    "a frequency moved": (replaced("tt,pair,2,inverted,3,", "tt,pair,2,inverted,3.01,"), "not on the table's"),
    "a duplicated row": (lambda lines: lines + [next(line for line in lines if line.startswith("tt,segment,8,"))],
                         "a second row"),
    "no feed_l line": (without(lambda line: line.startswith("# feed_l,")), "no feed length"),
    "garbled feed_l": (replaced("# feed_l,2.74", "# feed_l,"), "'' is not a number"),
    "no bias_resistor line": (without(lambda line: line.startswith("# bias_resistor,ss_lowres,")),
                              "no bias resistor line at ss_lowres"),
    "short bias_resistor line": (lambda lines: [line.rsplit(",", 1)[0] if line.startswith("# bias_resistor,tt,")
                                                else line for line in lines], "cannot read"),
    "no rows": (without(lambda line: line and not line.startswith("#")), "no feed length or no rows"),
    "no head line": (without(lambda line: line.startswith("corner,kind,")), "cannot read the row"),
    "a second feed_l line": (lambda lines: lines[:1] + ["# feed_l,3.1"] + lines[1:], "a second feed_l line"),
    "a second bias_resistor line": (lambda lines: lines[:1] + ["# bias_resistor,tt,1,2"] + lines[1:],
                                    "a second bias_resistor line at tt"),
    "a corner the kit lacks": (lambda lines: lines + [line.replace("ff_cold,", "ff_nokit,", 1) for line in lines
                                                      if line.startswith("ff_cold,")]
                               + ["# bias_resistor,ff_nokit,1,2"], "rows at ff_nokit, which kit sky130 does not"),
}


@pytest.mark.parametrize("name", list(GARBLED))
def test_a_garbled_table_is_refused(tmp_path, written, name):
    edit, message = GARBLED[name]
    with pytest.raises(DrawnError, match=message):
        primitives.load(KIT, garbled(tmp_path, written, edit))


def test_a_missing_table_is_refused(tmp_path):
    with pytest.raises(DrawnError, match="cannot read the drawn table"):
        primitives.load(KIT, tmp_path / "none.csv")


def test_a_row_before_the_head_is_refused_after_the_file_line(tmp_path, written):
    def edit(lines):
        row = next(line for line in lines if line.startswith("tt,pair,1,"))
        return [lines[0], row] + lines[1:]
    with pytest.raises(DrawnError, match=":2: cannot read the row"):
        primitives.load(KIT, garbled(tmp_path, written, edit))


# FREQUENCY

def test_a_quadratic_is_reproduced_between_the_stored_frequencies():
    a = np.array([[3.0, -1.0], [0.5, 2.0]])
    b = np.array([[1.0, 4.0], [-2.0, 0.25]])
    c = np.array([[0.5, -3.0], [1.5, 1.0]])

    def quadratic(f):
        g = f / 1e9
        return a + b * g + c * g ** 2

    found = primitives._in_frequency(STORED, np.array([quadratic(f) for f in STORED]), (1e9, 1.5e9, 2.5e9, 3e9))
    np.testing.assert_allclose(found, [quadratic(f) for f in (1e9, 1.5e9, 2.5e9, 3e9)], rtol=1e-12, atol=1e-12)


@pytest.mark.parametrize("frequency", [0.99e9, 3.01e9])
def test_a_frequency_past_the_stored_ones_is_refused(frequency):
    with pytest.raises(DrawnError, match="runs from 1e"):
        primitives._in_frequency(STORED, np.ones((3, 2, 2)), (2e9, frequency))


# SEGMENTS

@pytest.mark.parametrize("length", [4.0, 5.0, 6.0, 8.0])
def test_a_segment_is_linear_in_length(length):
    found = primitives.admittance(segment_entry(), "segment", "passive", length, BETWEEN)
    np.testing.assert_allclose(found, pi(length, BETWEEN), rtol=1e-12, atol=0)


@pytest.mark.parametrize("length", [3.99, 8.01])
def test_a_segment_past_the_table_is_refused(length):
    with pytest.raises(DrawnError, match="outside the drawn table's 4 to 8"):
        primitives.admittance(segment_entry(), "segment", "passive", length, BETWEEN)


def test_another_primitive_is_taken_at_a_stored_size_alone():
    entry = {"frequency": np.array(STORED), "switch": {"sizes": [1.0, 2.0], "on": np.ones((2, 3, 3, 3)) * 1e-3}}
    np.testing.assert_allclose(primitives.admittance(entry, "switch", "on", 2, BETWEEN), np.ones((5, 3, 3)) * 1e-3,
                               rtol=1e-12)
    for fingers in (1.5, 3):
        with pytest.raises(DrawnError, match="no switch_"):
            primitives.admittance(entry, "switch", "on", fingers, BETWEEN)


# ARRAYS

def constant(l, frequencies):
    return extra(10.0, frequencies)


@pytest.mark.parametrize("length", [6.0, 10.0, 16.0, 18.0])
def test_an_array_is_its_strings_and_the_same_extra(length):
    found = primitives.array_admittance(array_entry(strap=constant), length, 2, 3, STORED)
    np.testing.assert_allclose(found, strings(length, 2, 3, STORED) + constant(length, STORED), rtol=1e-12, atol=0)


@pytest.mark.parametrize("length", [5.0, 10.0, 19.0])
def test_what_the_strings_leave_out_is_linear_in_length(length):
    found = primitives.array_admittance(array_entry(), length, 2, 3, STORED)
    np.testing.assert_allclose(found, strings(length, 2, 3, STORED) + extra(length, STORED), rtol=1e-12, atol=0)


def test_a_single_string_array_is_exact_between_the_stored_frequencies():
    found = primitives.array_admittance(array_entry(series=1, parallel=5), 12.0, 1, 5, BETWEEN)
    np.testing.assert_allclose(found, strings(12.0, 1, 5, BETWEEN) + extra(12.0, BETWEEN), rtol=1e-12, atol=0)


@pytest.mark.parametrize("shape", [(3, 3), (2, 4), (1, 3)])
def test_an_array_shape_not_in_the_table_is_refused(shape):
    with pytest.raises(DrawnError, match="no array_6_"):
        primitives.array_admittance(array_entry(), 10.0, *shape, STORED)


@pytest.mark.parametrize("length", [3.99, 20.01])
def test_an_array_past_the_segments_is_refused(length):
    with pytest.raises(DrawnError, match="outside the drawn table's 4 to 20"):
        primitives.array_admittance(array_entry(), length, 2, 3, STORED)
