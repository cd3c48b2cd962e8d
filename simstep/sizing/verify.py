import math
from pathlib import Path

import numpy as np
import skrf

from simstep import netlist, spice
from simstep.kit import ROOT

ACCEPT_DB = 0.05            # |S21| error, prediction against ngspice
ACCEPT_DEG = 0.5            # S21 phase error
Z0 = 50.0
STATES = ("ref", "att")
PARAMETERS = ((0, 0, "s11"), (1, 0, "s21"), (0, 1, "s12"), (1, 1, "s22"))


def corners_of(kit, corners=None):
    locked = {corner["name"]: corner for corner in kit.corners()}
    names = list(locked) if corners is None else list(corners)
    unknown = [name for name in names if name not in locked]
    if unknown:
        raise ValueError(f"kit {kit.name} has no locked corner {', '.join(unknown)}")
    return [locked[name] for name in names]


def frequencies_of(frequencies):
    values = [float(f) for f in frequencies]
    if not values or any(not math.isfinite(f) or f <= 0 for f in values):
        raise ValueError(f"frequencies must be positive numbers, not {list(frequencies)!r}")
    return values


# DECK

def deck(kit, design, name, corner, frequencies):
    """Both states of one cell's schematic at one corner, driven from each port in turn with 50 ohm ports."""
    return two_port_deck(kit, netlist.cell_netlist(kit, design, name, header=False), name, corner, frequencies)


def two_port_deck(kit, subcircuit, name, corner, frequencies):
    """Both states of a cell's subcircuit (schematic or extracted) at one corner, driven from each port in turn."""
    frequencies = frequencies_of(frequencies)
    lines = [f"* {name} S-parameters, {kit.name} at {corner['name']}", *spice.model_header(kit, corner), "",
             subcircuit.rstrip(), "",
             ".param attenuate=0",
             "Vdd vdd 0 {vdd}",
             "Vc c 0 {vdd*attenuate}",
             "Vcb cb 0 {vdd*(1-attenuate)}",
             "",
             "* DRIVEN AT RFIN",
             "Vsrc1 src1 0 dc 0 ac 1",
             f"Rsrc1 src1 in1 {Z0:g}",
             f"Rload1 out1 0 {Z0:g}",
             f"Xforward in1 out1 c cb vdd 0 {name}",
             "",
             "* DRIVEN AT RFOUT",
             "Vsrc2 src2 0 dc 0 ac 1",
             f"Rsrc2 src2 out2 {Z0:g}",
             f"Rload2 in2 0 {Z0:g}",
             f"Xreverse in2 out2 c cb vdd 0 {name}",
             ""]

    # Each frequency is its own one-point sweep: plots ac1, ac2, ... hold the reference state's frequencies,
    # then the attenuation state's.
    control = []
    for state in range(len(STATES)):
        if state:
            control += [f"alterparam attenuate={state}", "reset"]
        control += [f"ac lin 1 {f:.12g} {f:.12g}" for f in frequencies]
    waves = {"s11": "2*{p}.v(in1)-1", "s21": "2*{p}.v(out1)", "s12": "2*{p}.v(in2)", "s22": "2*{p}.v(out2)-1"}
    for state, label in enumerate(STATES):
        for k in range(len(frequencies)):
            plot = f"ac{state * len(frequencies) + k + 1}"
            for _, _, parameter in PARAMETERS:
                wave = waves[parameter].format(p=plot)
                vector = f"{label}{k}{parameter}"
                control += [f"let {vector}re = real({wave})", f"let {vector}im = imag({wave})",
                            f"print {vector}re {vector}im"]
    return "\n".join(lines + [".control", *control, ".endc", ".end", ""])


def names(frequencies):
    return [f"{label}{k}{parameter}{part}" for label in STATES for k in range(len(frequencies))
            for _, _, parameter in PARAMETERS for part in ("re", "im")]


def networks(output, frequencies):
    """{state: Network} from the printed real and imaginary parts of every S-parameter."""
    frequencies = frequencies_of(frequencies)
    found = spice.values(output, names(frequencies))
    result = {}
    for label in STATES:
        s = np.zeros((len(frequencies), 2, 2), dtype=complex)
        for k in range(len(frequencies)):
            for row, column, parameter in PARAMETERS:
                vector = f"{label}{k}{parameter}"
                s[k, row, column] = complex(found[f"{vector}re"], found[f"{vector}im"])
        if np.any(np.abs(s) > 1 + 1e-6):
            raise spice.SpiceError(f"state {label}: an S-parameter above 1 in magnitude from a passive cell")
        result[label] = skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="hz"), s=s, z0=Z0, name=label)
    return result


# SIMULATION

def simulate(kit, design, name, corners=None, frequencies=(1e9, 2e9, 3e9), folder=None):
    """{corner: {state: Network}} from ngspice AC on the cell's schematic netlist, one process per corner."""
    folder = Path(folder or ROOT / "build" / "verify" / kit.name / name)
    result = {}
    for corner in corners_of(kit, corners):
        output = spice.run(deck(kit, design, name, corner, frequencies), folder / corner["name"])
        result[corner["name"]] = networks(output, frequencies)
    return result


# COMPARISON

def errors(predicted, simulated):
    """(largest |S21| error in dB, largest S21 phase error in degrees) of two networks over their frequencies."""
    if not np.allclose(predicted.f, simulated.f, rtol=1e-9, atol=0):
        raise ValueError("the predicted and simulated networks are on different frequencies")
    a, b = predicted.s[:, 1, 0], simulated.s[:, 1, 0]
    if np.any(a == 0) or np.any(b == 0) or not np.all(np.isfinite(a)) or not np.all(np.isfinite(b)):
        raise ValueError("an S21 that is zero or not finite cannot be compared")
    db = np.abs(20 * np.log10(np.abs(a)) - 20 * np.log10(np.abs(b)))
    degrees = np.abs(np.degrees(np.angle(a / b)))
    return float(db.max()), float(degrees.max())


def compare(predicted, simulated):
    """{corner: {state: {"db": error, "deg": error}}} over every corner and state of the simulation."""
    table = {}
    for corner, states in simulated.items():
        if corner not in predicted:
            raise ValueError(f"the prediction has no corner {corner}")
        table[corner] = {}
        for state in STATES:
            if state not in states or state not in predicted[corner]:
                raise ValueError(f"corner {corner} has no state {state} on both sides")
            db, deg = errors(predicted[corner][state], states[state])
            table[corner][state] = {"db": db, "deg": deg}
    return table


def misses(comparisons):
    """(cell, corner, state, dB error, degree error) outside the tolerance, from {cell: compare(...)}."""
    found = []
    for cell, table in comparisons.items():
        for corner, states in table.items():
            for state, error in states.items():
                if not (error["db"] <= ACCEPT_DB and error["deg"] <= ACCEPT_DEG):
                    found.append((cell, corner, state, error["db"], error["deg"]))
    return found
