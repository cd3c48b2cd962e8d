import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from simstep import pads
from simstep.sizing import model

CORNERS = ("tt", "ss_hot", "ff_cold")     # the locked corners; the drawn table adds the cross corners
TT = "tt"
HOT = "ss_hot"
Z0 = 50.0

RANGE_DB = 15.5             # the block's range
RANGE_SPARE = 0.1           # dB of range held at the worst corner, shared among the steps
SHUNT_SHARE = 0.03          # shunt R_ON against the shunt array at tt
SERIES_MAX = 4              # segments in series in one string
PARALLEL_MAX = 16           # strings in parallel
RATIO_BIN = 0.03            # log of the step-setting ratio, one candidate shape per bin
RATIO_WINDOW = 0.24         # log, either side of the closed-form ratio
FALLBACK = 3                # shapes kept when none lies within the window
SEGMENT_COST = 0.005        # log ratio error worth one segment less
SEED = 1
GENERATIONS = 30
POPULATION = 10             # members per variable
LEAST_MEMBERS = 60
SEGMENT_MAX = 20.0          # um
WIDTH = (10.0, 400.0)       # um, switch
CORRECTION = (5.0, 100.0)   # um, each gate capacitor of the pair
SHUNT_WIDEN = 4.0           # shunt switch at most this many times its least width
START_WIDTH = 200.0         # um, bypass switch at the start
START_PAIR = {4.0: 15e-15, 8.0: 43e-15}     # F across each shunt array at the start
POLISH_MAXFEV = 120

# Cost weights against 1 dB of worst-corner step error
LOSS_WEIGHT = 0.2           # per dB of reference loss
BLOCK_LOSS_WEIGHT = 0.3     # per dB of reference loss at ss_hot and the upper band edge, the cell's part of the block's
PHASE_WEIGHT = 0.05         # per degree of phase step
S11_WEIGHT = 0.1            # per dB of S11 above S11_LIMIT
S11_LIMIT = -15.0           # dB
RANGE_WEIGHT = 10.0         # per dB the worst corner falls short of the range share
RULE_WEIGHT = 10.0          # per unit of shunt R_ON share past its limit
SPREAD_WEIGHT = 2.0         # per dB of spread past its target
SPREAD_BASE = 0.1           # dB
SPREAD_SHARE = 0.02         # of the step

# Array that sets the impedance level, and array whose ratio to it sets the step
ANCHORS = {"pi": ("shunt", "series"), "pi_no_series": ("shunt", None), "t": ("shunt", "series"),
           "bridged_t": ("arm", "bridge"), "switched_path": ("shunt", "series")}

VARIANTS = {
    "pi": ("pi", ("series", "shunt")),
    "pi_no_series": ("pi", ("shunt",)),
    "t": ("t", ("series", "shunt")),
    "bridged_t": ("bridged_t", ("bridge", "arm", "shunt")),
    "switched_path": ("switched_path", ("series", "shunt")),
}


class SizingError(ValueError):
    pass


class NoShape(SizingError):
    pass


@dataclass
class Sized:
    variant: str
    cell: dict
    figures: dict           # {corner: model.figures entry} at the band edges
    worst: dict
    cost: float
    evaluations: int


# FIGURES

def worst(figures, step_db):
    """Worst-corner figures over every corner and frequency of a figures table."""
    steps = [value for entry in figures.values() for value in entry["step_db"]]
    if not steps:
        raise SizingError("no figures to judge")
    return {
        "step_error_db": max(abs(value - step_db) for value in steps),
        "step_low_db": min(steps),
        "step_high_db": max(steps),
        "step_spread_db": max(steps) - min(steps),
        "ref_il_db": max(value for entry in figures.values() for value in entry["ref_il_db"]),
        "phase_step_deg": max(abs(value) for entry in figures.values() for value in entry["phase_step_deg"]),
        "s11_db": max(value for entry in figures.values() for value in entry["s11_db"]),
    }


def block_loss(figures):
    """The cell's reference loss at ss_hot and the upper band edge, where the block loses most; 0 without ss_hot."""
    return figures[HOT]["ref_il_db"][-1] if HOT in figures else 0.0


def cost(figures, step_db, share=0.0):
    """Worst-corner step error traded against reference loss, the cell's part of the block's loss at ss_hot and
    the upper band edge, phase step and S11, with the range share, the step's spread and the shunt switch's R_ON
    share as penalties. The cells are sized one at a time, so the block's loss enters as the sum of its cells'."""
    found = worst(figures, step_db)
    shortfall = max(0.0, range_share(step_db) - found["step_low_db"])
    return (found["step_error_db"] + LOSS_WEIGHT * found["ref_il_db"] + BLOCK_LOSS_WEIGHT * block_loss(figures)
            + PHASE_WEIGHT * found["phase_step_deg"]
            + S11_WEIGHT * max(0.0, found["s11_db"] - S11_LIMIT) + RANGE_WEIGHT * shortfall
            + SPREAD_WEIGHT * max(0.0, found["step_spread_db"] - spread_target(step_db))
            + RULE_WEIGHT * max(0.0, share / SHUNT_SHARE - 1))


def range_share(step_db):
    """Least step at the worst corner and frequency, so that the steps add to the range with its spare."""
    return step_db * (1 + RANGE_SPARE / RANGE_DB)


def spread_target(step_db):
    """Largest spread of a step over the corners and band edges."""
    return SPREAD_BASE + SPREAD_SHARE * step_db


# RULES

def segment_bounds(kit, table):
    grid = kit["rules"]["resistor"]["grid"]
    share = kit["rf_segment"]["max_head_share"]
    line = table["corner"][TT]["rf_segment"]
    least = max(line["heads"] * (1 - share) / (share * line["per_um"]), kit["rf_segment"]["min_l"])
    return round(math.ceil(least / grid - 1e-6) * grid, 6), SEGMENT_MAX


def segment_ohm(table, l, corner=TT):
    line = table["corner"][corner]["rf_segment"]
    return line["heads"] + line["per_um"] * l


def segment_for(table, ohm):
    line = table["corner"][TT]["rf_segment"]
    return (ohm - line["heads"]) / line["per_um"]


def shape_ohm(table, l, shape):
    return segment_ohm(table, l) * shape["series"] / shape["parallel"]


def shunt_share(kit, table, cell):
    """Shunt switch R_ON against the shunt array at tt; 0 for a form without shunt switches."""
    if "w_shunt" not in cell:
        return 0.0
    switch = model.SwitchModel(table, TT, kit)
    return switch.r_on(cell["w_shunt"]) / shape_ohm(table, cell["segment_l"], cell["shunt"])


def least_shunt_width(kit, table, l, shape):
    """Narrowest shunt switch whose R_ON is at most SHUNT_SHARE of the shunt array at tt."""
    switch = model.SwitchModel(table, TT, kit)
    return switch.r_on(1.0) / (SHUNT_SHARE * shape_ohm(table, l, shape))


def snap(value, grid, lowest):
    return round(max(lowest, round(value / grid) * grid), 6)


def snap_up(value, grid):
    return round(math.ceil(value / grid - 1e-9) * grid, 6)


# ARRAY SHAPES

def series_loss_db(ohm):
    return 20 * math.log10(1 + ohm / (2 * Z0))


def targets(kit, table, variant, step_db):
    """Ideal value of each array of a form at tt, less the switch R_ON that sits in the same branch.

    The pad is taken for the step plus the loss of the on bypass switch, because the step is counted
    from the reference state, which carries that loss."""
    r_on = model.SwitchModel(table, TT, kit).r_on(START_WIDTH)
    pad_db = step_db + series_loss_db(r_on)
    if variant == "switched_path":
        pad_db = step_db + series_loss_db(r_on) - series_loss_db(2 * r_on)
    pi, tee, bridged = pads.pi_pad(pad_db, Z0), pads.t_pad(pad_db, Z0), pads.bridged_t_pad(pad_db, Z0)
    least = 0.1
    if variant in ("pi", "pi_no_series"):
        found = {"series": max(least, pi["rs"] - r_on), "shunt": pi["rp"] / (1 + SHUNT_SHARE)}
    elif variant == "t":
        found = {"series": max(least, tee["r1"] - r_on / 2), "shunt": tee["r2"] / (1 + SHUNT_SHARE)}
    elif variant == "bridged_t":
        found = {"bridge": bridged["rb"], "arm": Z0, "shunt": bridged["rsh"] / (1 + SHUNT_SHARE)}
    else:
        found = {"series": pi["rs"], "shunt": pi["rp"]}
    return {name: found[name] for name in VARIANTS[variant][1]}


def all_shapes():
    return [{"series": series, "parallel": parallel} for series in range(1, SERIES_MAX + 1)
            for parallel in range(1, PARALLEL_MAX + 1)]


def nearest_shape(ratio):
    """Shape whose series/parallel is nearest to ratio in log, a segment more costing SEGMENT_COST."""
    def score(shape):
        count = shape["series"] * shape["parallel"]
        return abs(math.log(shape["series"] / shape["parallel"] / ratio)) + SEGMENT_COST * count, count
    return min(all_shapes(), key=score)


def shapes(kit, table, variant, step_db):
    """Candidate array shapes of a form: for each bin of the step-setting ratio within RATIO_WINDOW of its
    closed-form value, the set with the fewest segments; the nearest sets if no bin is filled."""
    wanted = targets(kit, table, variant, step_db)
    anchor, key = ANCHORS[variant]
    low, high = (segment_ohm(table, l) for l in segment_bounds(kit, table))
    filled, spare = {}, []
    for anchor_shape in all_shapes():
        ohm = wanted[anchor] * anchor_shape["parallel"] / anchor_shape["series"]
        if not low <= ohm <= high:
            continue
        chosen = {anchor: anchor_shape}
        for name in wanted:
            if name not in (anchor, key):
                chosen[name] = nearest_shape(wanted[name] / ohm)
        for key_shape in (all_shapes() if key else [None]):
            found = dict(chosen)
            error = 0.0
            if key:
                found[key] = key_shape
                error = math.log(ohm * key_shape["series"] / key_shape["parallel"] / wanted[key])
            count = sum(shape["series"] * shape["parallel"] for shape in found.values())
            order = tuple((found[name]["series"], found[name]["parallel"]) for name in wanted)
            entry = ((count, abs(error), order), {name: found[name] for name in wanted}, ohm)
            spare.append(((abs(error), count, order), entry[1], ohm))
            if abs(error) > RATIO_WINDOW:
                continue
            place = round(error / RATIO_BIN)
            if place not in filled or entry[0] < filled[place][0]:
                filled[place] = entry
    if filled:
        return [(found, ohm) for _, (_, found, ohm) in sorted(filled.items(), key=lambda item: (abs(item[0]), item[0]))]
    return [(found, ohm) for _, found, ohm in sorted(spare, key=lambda item: item[0])[:FALLBACK]]


# CELL FROM VARIABLES

class Space:
    """Continuous variables of one form and shape, each scaled to 0..1 for the optimiser."""

    def __init__(self, kit, table, variant, step_db, arrays, correction):
        self.kit, self.table, self.variant, self.step_db = kit, table, variant, step_db
        self.form, _ = VARIANTS[variant]
        self.arrays = arrays
        self.correction = correction and self.form != "switched_path"
        self.segment = segment_bounds(kit, table)
        self.names = ["segment_l", "w_bypass"]
        if variant == "pi_no_series":
            self.names.append("w_pad")
        if self.form != "switched_path":
            self.names.append("shunt_widen")
        if self.correction:
            self.names.append("correction_w")
        self.bounds = {"segment_l": self.segment, "w_bypass": WIDTH, "w_pad": WIDTH, "shunt_widen": (1.0, SHUNT_WIDEN),
                       "correction_w": CORRECTION}

    def to_unit(self, values):
        return np.array([_unit(values[name], *self.bounds[name]) for name in self.names])

    def from_unit(self, unit):
        return {name: _scale(float(u), *self.bounds[name]) for name, u in zip(self.names, unit)}

    def cell(self, values):
        """The drawable cell nearest to a point: whole fingers, the segment on its grid, the shunt switch
        rounded up so that its R_ON stays within its share."""
        finger = self.kit["switch"]["finger_w"]
        capacitor_finger = self.kit["gate_capacitor"]["finger_w"]
        l = snap(values["segment_l"], self.kit["rules"]["resistor"]["grid"], self.segment[0])
        cell = {"form": self.form, "step_db": self.step_db, "segment_l": l}
        if self.variant == "pi_no_series":
            cell["series"] = {"series": 0, "parallel": 0}
        cell.update({name: dict(shape) for name, shape in self.arrays.items()})
        cell["w_bypass"] = snap(values["w_bypass"], finger, finger)
        cell["w_pad"] = snap(values["w_pad"], finger, finger) if "w_pad" in values else cell["w_bypass"]
        if self.form != "switched_path":
            least = snap_up(least_shunt_width(self.kit, self.table, l, self.arrays["shunt"]), finger)
            wanted = max(least, snap(values.get("w_shunt", least * values.get("shunt_widen", 1.0)), finger, finger))
            cell["w_shunt"] = min(wanted, WIDTH[1])
            cell["correction"] = self.correction
            cell["correction_w"] = snap(values["correction_w"], capacitor_finger, capacitor_finger) if self.correction else 0.0
        return cell

    def start(self, segment_ohm_wanted):
        switch = model.SwitchModel(self.table, TT, self.kit)
        values = {"segment_l": min(max(segment_for(self.table, segment_ohm_wanted), self.segment[0]), self.segment[1]),
                  "w_bypass": START_WIDTH, "shunt_widen": 1.0}
        if self.variant == "pi_no_series":
            series = pads.pi_pad(self.step_db + series_loss_db(switch.r_on(START_WIDTH)), Z0)["rs"] + switch.r_on(START_WIDTH)
            values["w_pad"] = min(max(switch.r_on(1.0) / series, WIDTH[0]), WIDTH[1])
        if self.correction:
            pair = START_PAIR.get(self.step_db, START_PAIR[8.0] * self.step_db / 8.0)
            width = 2 * pair / switch.c_vdd * self.kit["gate_capacitor"]["w"]
            values["correction_w"] = min(max(width, CORRECTION[0]), CORRECTION[1])
        return values


def _unit(value, low, high):
    return (value - low) / (high - low)


def _scale(unit, low, high):
    return low + min(max(unit, 0.0), 1.0) * (high - low)


# OPTIMISER

def evaluate(kit, table, cell, frequencies, bias=None, corners=None, ground=False):
    """Figures of a cell at the given corners, by default every corner of the table. The search runs on an ideal
    ground, because drawing every candidate for its return would take seconds each; the sized design is predicted
    with its drawn return afterwards."""
    return model.figures(model.predict(kit, table, cell, corners=corners, frequencies=frequencies, bias=bias,
                                       ground=ground))


def optimise(kit, table, variant, step_db, band, correction=False, bias=None):
    """Best drawable cell of one form for one step.

    Differential evolution runs over the continuous variables and the index of the candidate array
    shapes together, from the closed-form start and a fixed seed, for a fixed number of generations;
    the best cell is then polished on the drawable grid."""
    if variant not in VARIANTS:
        raise SizingError(f"unknown form {variant!r} (known: {', '.join(VARIANTS)})")
    candidates = shapes(kit, table, variant, step_db)
    if not candidates:
        raise NoShape(f"no array shape of the {variant} form has a segment within its bounds for {step_db:g} dB")
    spaces = [Space(kit, table, variant, step_db, arrays, correction) for arrays, _ in candidates]
    judge = Judge(kit, table, step_db, tuple(band), bias)
    size = len(spaces[0].names)

    def unpack(x):
        space = spaces[int(round(x[size]))] if len(spaces) > 1 else spaces[0]
        return space, space.cell(space.from_unit(x[:size]))

    # Every point is evaluated as the drawable cell nearest to it, so the widths move in whole fingers.
    start = spaces[0].to_unit(spaces[0].start(candidates[0][1]))
    bounds = [(0.0, 1.0)] * size
    integrality = [False] * size
    if len(spaces) > 1:
        start, bounds, integrality = np.append(start, 0.0), bounds + [(0, len(spaces) - 1)], integrality + [True]
    population = max(POPULATION, math.ceil(LEAST_MEMBERS / len(bounds)))
    result = optimize.differential_evolution(lambda x: judge(unpack(x)[1])[0], bounds, x0=start, seed=SEED,
                                             maxiter=GENERATIONS, popsize=population, tol=1e-6, polish=False,
                                             init="latinhypercube", integrality=integrality, updating="immediate")
    space, cell = unpack(result.x)
    return polish(kit, judge, space, cell)


def refine(kit, table, sized, band, bias):
    """A sized cell polished again with the design's own bias resistors in its feeds."""
    arrays = {name: dict(sized.cell[name]) for name in VARIANTS[sized.variant][1]}
    space = Space(kit, table, sized.variant, sized.cell["step_db"], arrays, bool(sized.cell.get("correction")))
    judge = Judge(kit, table, sized.cell["step_db"], tuple(band), bias)
    return polish(kit, judge, space, sized.cell)


class Judge:
    """Cost of a drawable cell, remembered so that a cell met twice is evaluated once."""

    def __init__(self, kit, table, step_db, frequencies, bias):
        self.kit, self.table, self.step_db, self.frequencies, self.bias = kit, table, step_db, frequencies, bias
        self.seen = {}

    @property
    def count(self):
        return len(self.seen)

    def __call__(self, cell):
        key = repr(sorted(cell.items()))
        if key not in self.seen:
            figures = evaluate(self.kit, self.table, cell, self.frequencies, self.bias)
            share = shunt_share(self.kit, self.table, cell)
            self.seen[key] = (cost(figures, self.step_db, share), cell, figures)
        return self.seen[key]


def polish(kit, judge, space, cell):
    """Compass search on the drawable grid from a cell: each variable is tried a step either way, the steps
    shrinking down to one finger and one grid step when no move helps, within POLISH_MAXFEV new cells."""
    switch, capacitor = kit["switch"]["finger_w"], kit["gate_capacitor"]["finger_w"]
    grid = kit["rules"]["resistor"]["grid"]
    ladders = {"segment_l": [64 * grid, 16 * grid, 4 * grid, grid], "w_bypass": [4 * switch, 2 * switch, switch],
               "w_pad": [4 * switch, 2 * switch, switch], "w_shunt": [4 * switch, 2 * switch, switch],
               "correction_w": [2 * capacitor, capacitor]}
    names = ["segment_l", "w_bypass"]
    if space.variant == "pi_no_series":
        names.append("w_pad")
    if "w_shunt" in cell:
        names.append("w_shunt")
    if cell.get("correction"):
        names.append("correction_w")

    best = judge(cell)
    budget = judge.count + POLISH_MAXFEV
    for rung in range(max(len(ladder) for ladder in ladders.values())):
        moved = True
        while moved and judge.count < budget:
            moved = False
            for name in names:
                step = ladders[name][min(rung, len(ladders[name]) - 1)]
                for sign in (1, -1):
                    if judge.count >= budget:
                        break
                    values = {key: best[1][key] for key in names}
                    values[name] = round(values[name] + sign * step, 6)
                    if not _inside(values[name], name, space):
                        continue
                    found = judge(space.cell(values))
                    if found[0] < best[0] - 1e-12:
                        best, moved = found, True
                        break
    return Sized(space.variant, best[1], best[2], worst(best[2], space.step_db), best[0], judge.count)


def _inside(value, name, space):
    low, high = {"segment_l": space.segment, "correction_w": CORRECTION}.get(name, WIDTH)
    return low - 1e-9 <= value <= high + 1e-9
