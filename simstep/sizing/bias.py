import math

import numpy as np

from simstep.sizing import model

TT = "tt"
TONE = 2e9                  # Hz, the tone of the switching bench
SETTLE_DB = 0.1             # |S21| within this of its final value
TARGET_NS = 50.0            # predicted settling at tt, half the 100 ns limit
REACTANCE_RATIO = 10.0      # R_gate against the gate reactance of the sized node
REACTANCE_AT = 1e9          # Hz
WIRING = 0.2                # gate wiring and strap capacitance, fraction of the switch's own C_G
FIXED_OHM = 20000.0         # R_body, R_well and the correction pair's gate feed
REFERENCE_OHM = 20000.0     # R_gate of the first settling run
SPAN = 15                   # time constants of the slowest gate that a settling run covers
POINTS = 600
BISECTIONS = 30
WIDTHS = ("w_bypass", "w_pad", "w_shunt")
TRANSITIONS = {"ref_to_att": "att", "att_to_ref": "ref"}    # transition and the state it ends in


class BiasError(ValueError):
    pass


# GATE AND SWITCH

def gate_voltage(t, vdd, tau, rising):
    """Gate of a switch charged or discharged from a step of vdd through its R_gate."""
    if tau <= 0:
        raise BiasError(f"a gate time constant must be positive, not {tau}")
    if math.isinf(t):
        return vdd if rising else 0.0
    decay = math.exp(-t / tau)
    return vdd * (1 - decay) if rising else vdd * decay


def gate_capacitance(switch, width):
    """C_G of a switch with its wiring allowance, in F."""
    return switch.c_gate(width) * (1 + WIRING)


def largest_gate(cells, switch):
    """(cell name, width key, capacitance) of the switch gate with the largest capacitance; the first one met
    wins a tie."""
    best = None
    for name, cell in cells.items():
        for key in WIDTHS:
            if key in cell:
                capacitance = gate_capacitance(switch, cell[key])
                if best is None or capacitance > best[2]:
                    best = (name, key, capacitance)
    if best is None:
        raise BiasError("the design has no switch")
    return best


# SETTLING

def settling_time(transmission, tau, limit_db=SETTLE_DB):
    """Last time at which |transmission(t)| lies more than limit_db from |transmission(inf)|, with tau the
    slowest gate time constant; a response still outside the limit after SPAN time constants fails."""
    final = abs(transmission(math.inf))
    if not final > 0:
        raise BiasError("the final transmission is zero")

    def outside(t):
        value = abs(transmission(t))
        return value <= 0 or abs(20 * math.log10(value / final)) > limit_db

    times = np.linspace(0.0, SPAN * tau, POINTS + 1)
    flags = [outside(t) for t in times]
    if flags[-1]:
        raise BiasError(f"the response has not settled within {SPAN} time constants")
    if not any(flags):
        return 0.0
    last = max(k for k, flag in enumerate(flags) if flag)
    low, high = times[last], times[last + 1]
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        low, high = (middle, high) if outside(middle) else (low, middle)
    return high


class _Charging(model.SwitchModel):
    """The kit switch with its gate part-way through a transition: off below Vth, and above it a channel
    conductance that rises as v - Vth by the triode law.

    The law is anchored to the measured R_ON at vdd rather than to the fitted mu_n*Cox, which lies 5 to 8 %
    off there, so the settled switch is the same as in every other two-port."""

    time = 0.0
    r_gate = REFERENCE_OHM

    def twoport(self, w_um, on, frequencies, r_gate, r_body):
        tau = self.r_gate * gate_capacitance(self, w_um)
        v = gate_voltage(self.time, self.vdd, tau, rising=on)
        conducting = v > self.vth
        y = self.terminal_y("on" if conducting else "off", w_um, frequencies)
        d, g, s, b = range(4)
        if conducting:
            model.add_channel(y, w_um / self.r_on_w * (v - self.vth) / (self.vdd - self.vth))
        y[:, g, g] += 1 / r_gate
        y[:, b, b] += 1 / r_body
        return model.y_to_abcd(model.reduce(y, [d, s]))


def transmission(kit, table, cell, state, r_gate, bias=None, corner=TT, frequency=TONE):
    """S21(t) of a cell switching into `state`, every gate moving through r_gate at once."""

    def at(t):
        # cell_twoport builds its own switch model, so the charging one is put in its place for the call.
        original = model.SwitchModel
        charging = type("Charging", (_Charging,), {"time": t, "r_gate": r_gate})
        model.SwitchModel = charging
        try:
            network = model.cell_twoport(kit, table, cell, corner, state, [frequency], bias)
        finally:
            model.SwitchModel = original
        return complex(network.s[0, 1, 0])

    return at


def slowest(times):
    """(transition, time) of the longer settling."""
    if not times:
        raise BiasError("no transition to judge")
    return max(times.items(), key=lambda item: item[1])


def cell_settling(kit, table, cell, r_gate, bias=None, corner=TT):
    """{transition: seconds} of a cell, each gate charged or discharged through r_gate."""
    switch = model.SwitchModel(table, corner, kit)
    tau = r_gate * max(gate_capacitance(switch, cell[key]) for key in WIDTHS if key in cell)
    return {name: settling_time(transmission(kit, table, cell, state, r_gate, bias, corner), tau)
            for name, state in TRANSITIONS.items()}


# RESISTOR LENGTHS

def length_for(kit, table, ohm, corner=TT):
    """Bias resistor length on the grid whose resistance at the corner is nearest to ohm."""
    line = table["corner"][corner]["bias_resistor"]
    grid = kit["rules"]["resistor"]["grid"]
    l = (ohm - line["heads"]) / line["per_um"]
    least = kit["bias_resistor"]["min_l"]
    if l < least:
        raise BiasError(f"{ohm:.0f} ohm needs a bias resistor of {l:.3f} um, under the least {least:g} um")
    return round(round(l / grid) * grid, 6)


def ohm_of(table, l, corner=TT):
    line = table["corner"][corner]["bias_resistor"]
    return line["heads"] + line["per_um"] * l


def size(kit, table, cells, corner=TT):
    """The design's bias table: R_gate from the settling of the cell with the largest gate, and the fixed feeds."""
    switch = model.SwitchModel(table, corner, kit)
    name, key, capacitance = largest_gate(cells, switch)
    fixed_l = length_for(kit, table, FIXED_OHM, corner)
    bias = {"r_gate_l": fixed_l, "r_body_l": fixed_l, "r_well_l": fixed_l, "r_cap_l": fixed_l}

    # Settling scales with R_gate through every gate time constant, so one run gives the value for the target.
    reference = slowest(cell_settling(kit, table, cells[name], REFERENCE_OHM, bias, corner))[1]
    wanted = REFERENCE_OHM * TARGET_NS * 1e-9 / reference
    reactance = 1 / (2 * math.pi * REACTANCE_AT * capacitance)
    shortest = ohm_of(table, kit["bias_resistor"]["min_l"], corner)
    r_gate_l = length_for(kit, table, max(wanted, REACTANCE_RATIO * reactance, shortest), corner)
    bias["r_gate_l"] = r_gate_l
    r_gate = ohm_of(table, r_gate_l, corner)
    transition, settle = slowest(cell_settling(kit, table, cells[name], r_gate, bias, corner))

    fixed = ohm_of(table, fixed_l, corner)
    smallest = min((gate_capacitance(switch, cell[width]), f"{cell_name} {width}") for cell_name, cell in cells.items()
                   for width in WIDTHS if width in cell)
    return {**bias, "r_gate": r_gate, "r_body": fixed, "r_well": fixed, "r_cap": fixed, "settle_ns": settle * 1e9,
            "node": f"{name} {key}", "node_c_ff": capacitance * 1e15, "transition": transition,
            "reactance_ratio": r_gate / reactance,
            "least_ratio": (smallest[1], r_gate * 2 * math.pi * REACTANCE_AT * smallest[0])}
