from pathlib import Path

import numpy as np

from simstep import spice
from simstep.kit import ROOT
from simstep.netlist import block as blocks
from simstep.sizing import order, verify

Z0 = 50.0
STATES = order.STATES
PARAMETERS = ("s21", "s11", "s12", "s22")
WAVES = {"s11": "2*v(in1)-1", "s21": "2*v(out1)", "s12": "2*v(in2)", "s22": "2*v(out2)-1"}

# TOLERANCE
# The cascade of the cell models against ngspice on the block's schematic, per state over the frequencies.
# S21 is held as tightly as each cell is, not to the sum of five cells' errors. On the committed design at tt,
# 32 states at 21 points from 1 to 3 GHz, the block comparison test found at most 0.003 dB and 0.07 deg in S21,
# 0.06 dB in S11 and S22, and 0.04 dB in any block figure.
ACCEPT_DB = 0.05            # |S21|
ACCEPT_DEG = 0.5            # S21 phase
ACCEPT_REFLECTION_DB = 0.5  # |S11| and |S22|, each side clamped to REFLECTION_FLOOR
REFLECTION_FLOOR = -30.0    # dB, where 0.5 dB is 0.002 in |S|
ACCEPT_FIGURES = {
    "range_db": 0.05,
    "monotonic_states": 0,
    "rms_att_error_db": 0.05,
    "rms_phase_deg": 0.5,
    "ref_il_db": 0.05,
    "s11_max_db": 0.5,
    "s22_max_db": 0.5,
}
ACCEPT_STATES = {"s21_db": ACCEPT_DB, "s21_deg": ACCEPT_DEG, "s11_db": ACCEPT_REFLECTION_DB,
                 "s22_db": ACCEPT_REFLECTION_DB}


class BlockError(ValueError):
    pass


def grid_of(frequencies):
    """The frequencies, which must rise in even steps so that one ac sweep per state covers them."""
    values = verify.frequencies_of(frequencies)
    steps = np.diff(values)
    if np.any(steps <= 0) or (len(steps) and np.ptp(steps) > 1e-9 * values[-1]):
        raise BlockError(f"the frequencies {values} do not rise in even steps")
    return values


def controls(state, vdd):
    """{control net: volts} of one state; bit k of the state sets c<k> high and c<k>b low."""
    levels = {}
    for bit in range(blocks.BITS):
        high = state >> bit & 1
        levels[f"c{bit}"] = vdd if high else 0.0
        levels[f"c{bit}b"] = 0.0 if high else vdd
    return levels


def state_file(state):
    return f"state{state}.txt"


# DECK

def deck(kit, design, corner, frequencies=order.FREQUENCIES):
    """Every state of the block's schematic at one corner, driven from each port in turn with 50 ohm ports."""
    frequencies = grid_of(frequencies)
    nets = " ".join(net for net in blocks.PORTS if net in controls(0, 0.0))
    lines = [f"* att5 S-parameters in all {STATES} states, {kit.name} at {corner['name']}",
             *spice.model_header(kit, corner), "",
             blocks.att5_netlist(kit, design, origin="simstep.sizing.block, for its ngspice comparison").rstrip(), "",
             "Vdd vdd 0 {vdd}",
             *(f"V{net} {net} 0 dc {level:g}" for net, level in controls(0, corner["vdd"]).items()),
             "",
             "* DRIVEN AT RFIN",
             "Vsrc1 src1 0 dc 0 ac 1",
             f"Rsrc1 src1 in1 {Z0:g}",
             f"Rload1 out1 0 {Z0:g}",
             f"Xforward in1 out1 {nets} vdd 0 att5",
             "",
             "* DRIVEN AT RFOUT",
             "Vsrc2 src2 0 dc 0 ac 1",
             f"Rsrc2 src2 out2 {Z0:g}",
             f"Rload2 in2 0 {Z0:g}",
             f"Xreverse in2 out2 {nets} vdd 0 att5",
             ""]

    # The controls are altered in place, so the netlist is parsed once for every state.
    control = ["set wr_singlescale", "set wr_vecnames"]
    vectors = " ".join(f"{parameter}{part}" for parameter in PARAMETERS for part in ("re", "im"))
    for state in range(STATES):
        control += [f"alter v{net} dc = {level:g}" for net, level in controls(state, corner["vdd"]).items()]
        control.append(f"ac lin {len(frequencies)} {frequencies[0]:.12g} {frequencies[-1]:.12g}")
        for parameter in PARAMETERS:
            control += [f"let {parameter}re = real({WAVES[parameter]})", f"let {parameter}im = imag({WAVES[parameter]})"]
        control += [f"wrdata {state_file(state)} {vectors}", "destroy"]
    return "\n".join(lines + [".control", *control, ".endc", ".end", ""])


def read(folder, frequencies):
    """{parameter: complex array (state, frequency)} from the table ngspice wrote for each state."""
    frequencies = grid_of(frequencies)
    columns = ["frequency"] + [f"{parameter}{part}" for parameter in PARAMETERS for part in ("re", "im")]
    found = {parameter: np.zeros((STATES, len(frequencies)), dtype=complex) for parameter in PARAMETERS}
    for state in range(STATES):
        path = Path(folder) / state_file(state)
        table = spice.table(path, columns)
        if len(table["frequency"]) != len(frequencies) or not np.allclose(table["frequency"], frequencies,
                                                                           rtol=1e-6, atol=0):
            raise spice.SpiceError(f"{path}: the frequencies {table['frequency']} are not {frequencies}")
        for parameter in PARAMETERS:
            found[parameter][state] = np.array(table[f"{parameter}re"]) + 1j * np.array(table[f"{parameter}im"])
            if np.any(np.abs(found[parameter][state]) > 1 + 1e-6):
                raise spice.SpiceError(f"{path}: {parameter} above 1 in magnitude from a passive block")
    return found


# SIMULATION AND CASCADE

def simulate(kit, design, corner_name="tt", frequencies=order.FREQUENCIES, folder=None):
    """(S21, S11, S22) arrays (state, frequency) from ngspice AC on the block's schematic, in one process."""
    corner = verify.corners_of(kit, [corner_name])[0]
    folder = Path(folder or ROOT / "build" / "verify" / kit.name / "att5" / corner_name)
    spice.run(deck(kit, design, corner, frequencies), folder, outputs=[state_file(state) for state in range(STATES)])
    found = read(folder, frequencies)
    return found["s21"], found["s11"], found["s22"]


def predict(kit, table, design, corner_name="tt", frequencies=order.FREQUENCIES):
    """(S21, S11, S22) arrays (state, frequency) of the tool's cascade of the cell models in the design's order."""
    for name, bit, *_ in blocks.chain(design):
        if order.BITS.get(name) != bit:
            raise BlockError(f"cell {name} is bit {bit} of the netlist but bit {order.BITS.get(name)} of the cascade")
    abcd = order.cell_abcd(kit, table, design, [corner_name], frequencies=tuple(grid_of(frequencies)))
    return order.cascade(abcd, design["order"], corner_name)


# COMPARISON

def db(values):
    return 20 * np.log10(np.maximum(np.abs(values), order.FLOOR))


def compare(predicted, simulated):
    """Largest difference per state of |S21|, S21 phase, |S11| and |S22|, and the difference of each block figure,
    of two (S21, S11, S22) triples."""
    if len(predicted) != 3 or len(simulated) != 3:
        raise BlockError("a block is given as S21, S11 and S22")
    arrays = [np.asarray(values) for values in (*predicted, *simulated)]
    shapes = {values.shape for values in arrays}
    shape = arrays[0].shape
    if len(shapes) != 1 or len(shape) != 2 or shape[0] != STATES or shape[1] == 0:
        raise BlockError(f"the S arrays are not all (state, frequency) arrays of {STATES} states: {sorted(shapes)}")
    if not all(np.all(np.isfinite(values)) for values in arrays):
        raise BlockError("an S-parameter that is not finite cannot be compared")
    (a21, a11, a22), (b21, b11, b22) = arrays[:3], arrays[3:]
    if np.any(a21 == 0) or np.any(b21 == 0):
        raise BlockError("an S21 of zero cannot be compared")

    def reflection(a, b):
        return np.abs(np.maximum(db(a), REFLECTION_FLOOR) - np.maximum(db(b), REFLECTION_FLOOR)).max(axis=1)

    states = {
        "s21_db": np.abs(db(a21) - db(b21)).max(axis=1),
        "s21_deg": np.abs(np.degrees(np.angle(a21 / b21))).max(axis=1),
        "s11_db": reflection(a11, b11),
        "s22_db": reflection(a22, b22),
    }
    tool, ngspice = order.block_figures(a21, a11, a22), order.block_figures(b21, b11, b22)
    return {"states": {name: [float(x) for x in values] for name, values in states.items()},
            "figures": {name: abs(tool[name] - ngspice[name]) for name in ACCEPT_FIGURES},
            "tool": tool, "ngspice": ngspice}


def misses(comparison):
    """(what, state or None for a block figure, difference) outside the tolerance; not a number is a miss."""
    found = []
    for name, accept in ACCEPT_STATES.items():
        found += [(name, state, value) for state, value in enumerate(comparison["states"][name])
                  if not value <= accept]
    found += [(name, None, comparison["figures"][name]) for name, accept in ACCEPT_FIGURES.items()
              if not comparison["figures"][name] <= accept]
    return found
