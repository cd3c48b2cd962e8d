import math
import re
from dataclasses import dataclass

GROUPS = ("Rs", "Rp1", "Rp2", "R1a", "R1b", "R2", "Rb", "Ra1", "Ra2", "Rsh")     # every array prefix of every form
LENGTH_TOLERANCE = 1e-6     # um, far below the 5 nm grid


@dataclass(frozen=True)
class Segment:
    name: str
    a: str
    b: str
    sub: str
    l: float


@dataclass(frozen=True)
class Array:
    """'parallel' strings of 'series' segments between start and end."""
    name: str
    segments: tuple
    series: int
    parallel: int
    start: str
    end: str

    @property
    def pairs(self):
        return [(segment.name, segment.l) for segment in self.segments]


# MODEL

def segment_ohm(table, corner_name, l):
    try:
        line = table["corner"][corner_name]["rf_segment"]
        heads, per_um = line["heads"], line["per_um"]
    except (KeyError, TypeError):
        raise ValueError(f"the characterisation table has no rf_segment line at corner {corner_name}") from None
    for name, value in (("heads", heads), ("per_um", per_um)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"the characterisation table's {corner_name}.rf_segment.{name} is not a number: {value!r}")
    if not l > 0:
        raise ValueError(f"a segment length must be positive, not {l}")
    return heads + per_um * l


def array_ohm(table, corner_name, l, series, parallel):
    """Resistance of 'parallel' strings of 'series' unit segments, each of body length l."""
    for name, count in (("series", series), ("parallel", parallel)):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"{name} must be a whole number of segments, not {count!r}")
    return segment_ohm(table, corner_name, l) * series / parallel


# CHECK

def check_array(segments):
    """The common body length of (name, l) pairs; refuses an array of mixed lengths."""
    segments = list(segments)
    if not segments:
        raise ValueError("the array has no segments")
    groups = []
    for name, l in segments:
        group = next((group for group in groups if abs(group[0] - l) <= LENGTH_TOLERANCE), None)
        if group:
            group[1].append(name)
        else:
            groups.append((l, [name]))
    if len(groups) == 1:
        return segments[0][1]

    groups.sort(key=lambda group: -len(group[1]))
    if len(groups[0][1]) == len(groups[1][1]):
        described = ", ".join(f"{name} {l:g} um" for name, l in segments)
        raise ValueError(f"the array mixes segment lengths with no majority: {described}")
    common = groups[0][0]
    odd = [f"{name} ({l:g} um)" for name, l in segments if abs(l - common) > LENGTH_TOLERANCE]
    raise ValueError(f"segment{'s' if len(odd) > 1 else ''} {', '.join(odd)} differ from the array's {common:g} um")


# NETLIST

def read_arrays(text, device, groups=GROUPS):
    """{group: Array} of the unit-segment lines 'X<GROUP>_<STRING>_<K> a b sub DEVICE l=...' in a subcircuit text."""
    pattern = re.compile(rf"x({'|'.join(map(re.escape, groups))})_(\d+)_(\d+)", re.IGNORECASE)
    cased = {group.lower(): group for group in groups}
    found = {}
    for number, line in _cards(text):
        words = line.split()
        if not words or words[0][0] not in "xX" or device.lower() not in (word.lower() for word in words):
            continue
        where = f"line {number} ({words[0]})"
        position = [word.lower() for word in words].index(device.lower())
        nodes, parameters = words[1:position], _parameters(words[position + 1:], where)
        if len(nodes) != 3:
            raise ValueError(f"{where}: a segment has three terminals, not {len(nodes)}")
        if set(parameters) != {"l"}:
            raise ValueError(f"{where}: a unit segment takes l alone, not {', '.join(sorted(parameters)) or 'nothing'}")
        name = pattern.fullmatch(words[0])
        if not name:
            raise ValueError(f"{where}: a {device} outside the arrays {', '.join(groups)}")
        group = cased[name[1].lower()]
        place = (int(name[2]), int(name[3]))
        if place in found.setdefault(group, {}):
            raise ValueError(f"{where}: segment {words[0][1:]} appears twice")
        found[group][place] = Segment(words[0][1:], *nodes, parameters["l"])
    return {group: _array(group, places) for group, places in found.items()}


def _cards(text):
    cards = []
    for number, line in enumerate(text.split("\n"), start=1):
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and cards:
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:])
        elif line.strip() and not line.lstrip().startswith("*"):
            cards.append((number, line))
    return cards


def _parameters(words, where):
    parameters = {}
    for item in re.sub(r"\s*=\s*", "=", " ".join(words)).split():
        key, _, value = item.partition("=")
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{where}: cannot read the parameter {item}") from None
        if not key or not math.isfinite(number) or number <= 0:
            raise ValueError(f"{where}: {item} is not a positive length in um")
        parameters[key.lower()] = number
    return parameters


def _array(group, places):
    series = max(k for _, k in places)
    parallel = max(string for string, _ in places)
    for string in range(1, parallel + 1):
        for k in range(1, series + 1):
            if (string, k) not in places:
                raise ValueError(f"array {group}: segment {group}_{string}_{k} is missing from a {parallel} by {series} array")

    first = places[(1, 1)]
    start, end = first.a, places[(1, series)].b
    for string in range(1, parallel + 1):
        chain = [places[(string, k)] for k in range(1, series + 1)]
        if chain[0].a != start or chain[-1].b != end:
            raise ValueError(f"array {group}: string {string} does not run from {start} to {end}")
        for before, after in zip(chain, chain[1:]):
            if before.b != after.a:
                raise ValueError(f"array {group}: {after.name} does not continue from {before.name}")
    segments = tuple(places[(string, k)] for string in range(1, parallel + 1) for k in range(1, series + 1))
    return Array(group, segments, series, parallel, start, end)
