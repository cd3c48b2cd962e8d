import math
import re
import time
from pathlib import Path

from simstep import acbench, spice
from simstep.acbench import BenchError
from simstep.kit import PROCESSES

QUANTITIES = ("process", "res", "cap", "temp", "vdd")

# Model files that select a section, with the quantities their names give
SECTION_FILES = {
    "parameters_fet": (re.compile(r"/continuous/parameters_fet_(\w+)\.spice$"), ("process",)),
    "parameters_res": (re.compile(r"/continuous/parameters_res_(\w+)\.spice$"), ("res",)),
    "parameters_cap": (re.compile(r"/continuous/parameters_cap_(\w+)\.spice$"), ("cap",)),
    "corners": (re.compile(r"/corners/(\w+)\.spice$"), ("process",)),
    "specialized_cells": (re.compile(r"/corners/(\w+)/specialized_cells\.spice$"), ("process",)),
    "rescap": (re.compile(r"/rescap/res_([a-z]+)__cap_([a-z]+)\.spice$"), ("res", "cap")),
    "rescap_lin": (re.compile(r"/rescap/res_([a-z]+)__cap_([a-z]+)__lin\.spice$"), ("res", "cap")),
}
PASSIVE_NAMES = {"low": "low", "high": "high", "nom": "typ", "typical": "typ"}


def deck(kit, corner, netlist):
    """The ac bench's deck on `netlist` at one cross corner."""
    title = (f"att5 at cross corner {corner['name']}: {corner['process']} MOS, {corner['res']} resistors, "
             f"{corner['cap']} capacitors, {corner['temp']} C, {corner['vdd']} V")
    try:
        header = spice.model_header(kit, corner)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    return acbench.deck(title, header, netlist)


# READ-BACK

def sections(deck_text):
    """The MOS process, resistor and capacitor corners, temperature and supply that a deck selects.

    Every section file must be included exactly once and exist, and all files must agree on each corner.
    """
    found = {kind: [] for kind in SECTION_FILES}
    temps, supplies = [], []
    for number, line in enumerate(deck_text.split("\n"), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        directive = words[0].lower()

        if directive.startswith(".inc"):
            included = re.fullmatch(r"\.inc(?:lude)?\s+(['\"]?)(\S+)\1", line.strip(), re.IGNORECASE)
            if not included:
                raise BenchError(f"deck line {number}: cannot read the include line {line.strip()!r}")
            path = included[2]
            for kind, (pattern, _) in SECTION_FILES.items():
                if (match := pattern.search(path)):
                    if not Path(path).is_file():
                        raise BenchError(f"deck line {number}: {path} does not exist")
                    found[kind].append(match.groups())
        elif directive.startswith(".lib"):
            raise BenchError(f"deck line {number}: a .lib line selects a section that the read-back cannot follow")
        elif directive == ".temp":
            temps.append(_value(line, rf"\.temp\s+({spice.NUMBER})", number))
        elif directive == ".param" and re.search(r"\bvdd\s*=", line, re.IGNORECASE):
            supplies.append(_value(line, rf"\.param\s+vdd\s*=\s*({spice.NUMBER})", number))
        elif directive.startswith(".option") and re.search(r"\btemp\s*=", line, re.IGNORECASE):
            raise BenchError(f"deck line {number}: an .option line sets the temperature")

    readings = {quantity: [] for quantity in QUANTITIES}
    for kind, (_, quantities) in SECTION_FILES.items():
        if len(found[kind]) != 1:
            raise BenchError(f"the deck includes {len(found[kind])} {kind} files, not one")
        for quantity, value in zip(quantities, found[kind][0]):
            readings[quantity].append((kind, value if quantity == "process" else PASSIVE_NAMES.get(value, value)))
    for name, values in ((".temp", temps), (".param vdd", supplies)):
        if len(values) != 1:
            raise BenchError(f"the deck has {len(values)} {name} lines, not one")

    result = {"temp": temps[0], "vdd": supplies[0]}
    for quantity in ("process", "res", "cap"):
        values = {value for _, value in readings[quantity]}
        if len(values) != 1:
            told = ", ".join(f"{kind} {value}" for kind, value in readings[quantity])
            raise BenchError(f"the deck's files disagree on the {quantity} corner ({told})")
        value = values.pop()
        known = PROCESSES if quantity == "process" else (*spice.PASSIVE_CORNERS, "typ")
        if value not in known:
            raise BenchError(f"the deck selects {quantity} corner {value}, not one of {', '.join(known)}")
        result[quantity] = value
    return result


def _value(line, pattern, number):
    match = re.fullmatch(pattern, line.strip(), re.IGNORECASE)
    if not match or not math.isfinite(float(match[1])):
        raise BenchError(f"deck line {number}: cannot read {line.strip()!r}")
    return float(match[1])


def differences(deck_text, corner):
    """How the sections a deck selects differ from the corner's, as one phrase per quantity."""
    selected = sections(deck_text)
    meant = {quantity: corner[quantity] for quantity in QUANTITIES}
    return [f"{quantity} {selected[quantity]} in place of {meant[quantity]}" for quantity in QUANTITIES
            if (selected[quantity] != float(meant[quantity]) if quantity in ("temp", "vdd")
                else selected[quantity] != meant[quantity])]


# RUNS

def run(kit, netlist, folder, report=None):
    """The ac figures of `netlist` at every cross corner of the kit, one corner after the other, each in its own
    subfolder. Returns [(corner_figure, text)]; `report` is called with each corner's name and wall time."""
    figures = []
    for corner in kit.cross_corners():
        text = deck(kit, corner, netlist)
        wrong = differences(text, corner)
        if wrong:
            raise BenchError(f"the deck of cross corner {corner['name']} selects {'; '.join(wrong)}")
        start = time.monotonic()
        measured = acbench.measure(text, Path(folder) / corner["name"])
        if report:
            report(corner["name"], time.monotonic() - start)
        figures += [(f"{corner['name']}_{name}", value) for name, value in measured]
    return figures
