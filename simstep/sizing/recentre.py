import copy
from dataclasses import dataclass, field
from pathlib import Path

from simstep.sizing import model, optimise, verify

TT = "tt"
SECANT_STEPS = 4
TOLERANCE_DB = 0.005        # step at tt and the band centre against its target
FIRST_MOVE = 0.2            # um, the segment length's first trial move
LARGEST_MOVE = 1.0          # um, largest move of one secant step


@dataclass
class Recentred:
    cell: dict
    target_db: float
    trials: list = field(default_factory=list)     # (segment_l, ngspice step at tt and the band centre)
    figures: dict = None                            # ngspice figures at every corner and frequency
    simulated: dict = None                          # {corner: {state: Network}} from ngspice
    reached: bool = False


def centre(band):
    return (band[0] + band[1]) / 2


def secant(trials, target):
    """Next segment length from the last two (length, step) trials; None when they give no slope."""
    (l0, s0), (l1, s1) = trials[-2:]
    if s1 == s0 or l1 == l0:
        return None
    return l1 - (s1 - target) * (l1 - l0) / (s1 - s0)


def nearest(trials, target):
    """The trial whose step lies nearest to the target; the earlier one wins a tie."""
    if not trials:
        raise optimise.SizingError("no trial to choose from")
    return min(enumerate(trials), key=lambda item: (abs(item[1][1] - target), item[0]))[1]


def recentre(kit, table, design, name, target_db, band, folder):
    """Segment length of one cell moved by secant steps until ngspice's step at tt and the band centre meets
    the target, then ngspice at every corner on the band edges and centre."""
    folder = Path(folder)
    grid = kit["rules"]["resistor"]["grid"]
    low, high = optimise.segment_bounds(kit, table)
    frequency = centre(band)
    result = Recentred(cell=copy.deepcopy(design["cell"][name]), target_db=target_db)

    def trial(l):
        trial_design = copy.deepcopy(design)
        trial_design["cell"][name]["segment_l"] = l
        simulated = verify.simulate(kit, trial_design, name, corners=[TT], frequencies=(frequency,),
                                    folder=folder / "trials")
        step = model.figures(simulated)[TT]["step_db"][0]
        result.trials.append((l, step))
        return step

    l = result.cell["segment_l"]
    step = trial(l)
    if abs(step - target_db) > TOLERANCE_DB:
        sign = 1 if (step < target_db) == _rising(kit, table, result.cell, frequency) else -1
        trial(_clamp(l + sign * FIRST_MOVE, l, low, high, grid))
        for _ in range(SECANT_STEPS - 1):
            if abs(result.trials[-1][1] - target_db) <= TOLERANCE_DB:
                break
            wanted = secant(result.trials, target_db)
            if wanted is None:
                break
            l_next = _clamp(wanted, result.trials[-1][0], low, high, grid)
            if any(abs(l_next - seen) < grid / 2 for seen, _ in result.trials):
                break
            trial(l_next)

    best_l, best_step = nearest(result.trials, target_db)
    result.cell["segment_l"] = best_l
    result.reached = abs(best_step - target_db) <= TOLERANCE_DB
    final = copy.deepcopy(design)
    final["cell"][name] = result.cell
    result.simulated = verify.simulate(kit, final, name, frequencies=(band[0], frequency, band[1]), folder=folder / "final")
    result.figures = model.figures(result.simulated)
    return result


def _rising(kit, table, cell, frequency):
    """Whether the model's step at tt rises with the segment length near this cell."""
    steps = []
    for l in (cell["segment_l"], cell["segment_l"] + FIRST_MOVE):
        trial = dict(cell, segment_l=round(l, 6))
        steps.append(model.figures(model.predict(kit, table, trial, corners=[TT], frequencies=(frequency,)))[TT]["step_db"][0])
    return steps[1] >= steps[0]


def _clamp(wanted, last, low, high, grid):
    moved = min(max(wanted, last - LARGEST_MOVE), last + LARGEST_MOVE)
    return round(round(min(max(moved, low), high) / grid) * grid, 6)
