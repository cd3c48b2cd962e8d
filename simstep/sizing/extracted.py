import contextlib
import copy
import math
import re
import subprocess
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from simstep import characterise, netlist, spice, wells
from simstep.layout import pockets
from simstep.sizing import design as designs
from simstep.sizing import primitives, verify

FREQUENCIES = (1e9, 1.5e9, 2e9, 2.5e9, 3e9)
STATES = ("ref", "att")
PORTS = ("rfin", "rfout", "c", "cb", "vdd", "vss")
GROUND = "vss"
INSTANCES = ("xforward", "xreverse")        # the cell's two copies in the two-port deck
RANGE_SPARE = 0.1 / 15.5    # share of each step kept for the 15.5 dB range
TOLERANCE_DB = 0.005
TOLERANCE_DEG = 0.1
FIRST_MOVE = 0.02           # share of the segment length moved by the first trial
LARGEST_MOVE = 0.25         # share of the last segment length one secant step may move
FIRST_FINGERS = 2           # gate capacitor fingers moved by the first correction trial
LARGEST_FINGERS = 6         # gate capacitor fingers one secant step may move
EXTRACT_TIMEOUT = 600       # s
PROJECT = "signoff/x.toml"
CORNER_WORKERS = 5          # ngspice runs of one trial at once, one thread each
KLAYOUT = threading.Lock()   # taken by each use of klayout in a measurement

# Model against ngspice on the extracted cell, at the locked corners over the band
MODEL_CORNERS = designs.CORNERS
EXTRACTED_DB = 0.1          # |S21|, per cell and state, worst corner and frequency
EXTRACTED_DEG = 1.0
GOAL_DB = 0.05              # reported, not held
GOAL_DEG = 0.5
MEAN_DB = 0.03              # signed mean over the cells, largest corner, frequency and state
MEAN_DEG = 0.3


class ExtractionError(ValueError):
    pass


@dataclass
class Trial:
    segment_l: float
    correction_w: float
    step_db: float              # mid-range over the corners at both band edges
    step_spread_db: float       # highest less lowest over the same points
    phase_step_deg: float       # mid-range over the same points
    simulated: dict = field(default_factory=dict, repr=False)   # {corner: {state: Network}}


@dataclass
class Extracted:
    cell: dict
    target_db: float
    trials: list = field(default_factory=list)
    reached: bool = False
    phase_reached: bool = None      # None for a cell without a correction pair
    note: str = ""
    schematic: dict = field(default_factory=dict)  # segment_l and correction_w before the extracted pass
    corners: tuple = ()
    frequencies: tuple = FREQUENCIES
    final: Trial = None             # the trial whose sizes were kept


# SECANT

def secant(points, target):
    """Next x from the last two (x, y) points; None when they give no slope."""
    if len(points) < 2:
        return None
    (x0, y0), (x1, y1) = points[-2:]
    if x0 == x1 or y0 == y1:
        return None
    return x1 - (y1 - target) * (x1 - x0) / (y1 - y0)


def snap(value, grid, low, high=math.inf):
    """Value clamped to [low, high] and put on the grid; low and high lie on it."""
    return round(round(min(max(value, low), high) / grid) * grid, 6)


def next_value(points, target, grid, low, high, largest):
    """Next snapped trial of a secant search, or None when the search can go no further."""
    wanted = secant(points, target)
    if wanted is None:
        return None
    last = points[-1][0]
    value = snap(min(max(wanted, last - largest), last + largest), grid, low, high)
    if any(abs(value - x) < grid / 2 for x, _ in points):
        return None
    return value


def nearest(points, target):
    """The point whose y lies nearest to the target; the earlier one wins a tie."""
    if not points:
        raise ExtractionError("no trial to choose from")
    return min(enumerate(points), key=lambda item: (abs(item[1][1] - target), item[0]))[1]


def search(measure, start, first, target, tolerance, grid, low, high, largest, steps):
    """(x, y) points of a secant search from start; measure(x) gives y, and at most `steps` moves are made."""
    points = [(start, measure(start))]
    if abs(points[0][1] - target) <= tolerance or steps < 1:
        return points
    probe = snap(start + first, grid, low, high)
    if abs(probe - start) < grid / 2:
        probe = snap(start - first, grid, low, high)
    if abs(probe - start) < grid / 2:
        return points
    points.append((probe, measure(probe)))
    for _ in range(steps - 1):
        if abs(points[-1][1] - target) <= tolerance:
            break
        x = next_value(points, target, grid, low, high, largest)
        if x is None:
            break
        points.append((x, measure(x)))
    return points


# EXTRACTION

def _toml(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    return repr(value)


def write_project(kit, design, name, folder, origin_line=None):
    """Scratch sign-off project holding the cell's schematic and layout alone, with the layout's pocket table."""
    from simstep.layout import cell as tiler

    folder = Path(folder)
    views = folder / "views"
    views.mkdir(parents=True, exist_ok=True)
    (folder / "signoff").mkdir(exist_ok=True)
    (views / f"{name}.spice").write_text(netlist.cell_netlist(kit, design, name, header=False))
    tiler.write_gds(kit, design, name, views / f"{name}.gds", table=pocket_table(folder, name),
                    origin_line=origin_line or f"# Drawn by simstep for the extracted re-centring of {name}.")

    (folder / PROJECT).write_text(project(kit, name, PORTS))
    return folder


def project(kit, name, ports):
    """A scratch sign-off configuration: the kit's locked corners and one cell, extracted with parasitics rc."""
    lines = ['kind = "analog"', f"kit = {_toml(kit.name)}"]
    for corner in kit.corners():
        lines += ["", "[[corner]]"] + [f"{key} = {_toml(value)}" for key, value in corner.items()]
    lines += ["", "[library]", 'schematic = "views/{cell}.spice"', 'layout = "views/{cell}.gds"',
              "", "[[cell]]", f"name = {_toml(name)}", f"ports = {_toml(' '.join(ports))}", 'parasitics = "rc"']
    return "\n".join(lines) + "\n"


def pocket_table(folder, name):
    return Path(folder) / "views" / f"{name}.pockets.csv"


def extract(folder, name, timeout=EXTRACT_TIMEOUT):
    """Runs signoff extract in the scratch project and returns the extracted subcircuit's text."""
    return read_extracted(run_extract(folder, name, timeout), name)


def run_extract(folder, name, timeout=EXTRACT_TIMEOUT):
    """Runs signoff extract, LVS included, in a scratch project and returns the path of the extracted netlist."""
    folder = Path(folder)
    path = folder / "build" / "extracted" / f"{name}.spice"
    path.unlink(missing_ok=True)
    try:
        done = subprocess.run(["signoff", "extract", PROJECT, name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except FileNotFoundError:
        raise ExtractionError("signoff is not installed or not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise ExtractionError(f"signoff extract ran past {timeout} s on {name}") from None
    (folder / "extract.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not path.is_file():
        said = (done.stdout + done.stderr).strip().splitlines()
        raise ExtractionError(f"signoff extract failed on {name} with exit {done.returncode}"
                              + (f": {said[-1][:200]}" if said else ""))
    return path


def read_extracted(path, name):
    """Text of an extracted netlist that holds subcircuit `name` with the cell's ports in order."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractionError(f"{path}: cannot read the extracted netlist: {error}") from None
    heads = re.findall(rf"(?im)^\.subckt[ \t]+{re.escape(name)}[ \t]+(.*)$", text)
    if len(heads) != 1:
        raise ExtractionError(f"{path}: {'no' if not heads else 'more than one'} subcircuit {name}")
    if heads[0].split() != list(PORTS):
        raise ExtractionError(f"{path}: subcircuit {name} has ports {heads[0].strip()}, not {' '.join(PORTS)}")
    if not re.search(rf"(?im)^\.ends\b", text):
        raise ExtractionError(f"{path}: subcircuit {name} has no .ends")
    return text


# POCKET JUNCTIONS

def junctions(kit, folder, name, text):
    """The extracted netlist with the kit's pocket diodes in place of Magic's junction capacitors, built as the
    junction bench builds it: (text, {body: (body net, well net)}, parsed netlist)."""
    folder = Path(folder)
    try:
        drawn = pockets.read(pocket_table(folder, name))
        pockets.check(drawn, folder / "views" / f"{name}.gds", name, kit)
        rewritten, _, pairs, parsed = wells.rewrite(text, name, wells.from_pockets(drawn), GROUND,
                                                    wells.kit_models(kit))
    except (pockets.PocketError, wells.WellError) as error:
        raise ExtractionError(f"{name}: {error}") from None
    return rewritten, pairs, parsed


# AC AT EVERY CORNER

def corners_of(kit, names=None):
    """Corners by name from the locked and cross corners; without names every locked corner, then every cross
    corner."""
    if names is None:
        return primitives.corners(kit)
    locked = {corner["name"]: corner for corner in kit.corners()}
    names = list(names)
    if not names:
        raise ExtractionError("no corner to simulate")
    if len(set(names)) < len(names):
        raise ExtractionError(f"a corner is named twice in {', '.join(names)}")
    cross = {corner["name"]: corner for corner in kit.cross_corners()} if set(names) - set(locked) else {}
    unknown = [name for name in names if name not in locked and name not in cross]
    if unknown:
        raise ExtractionError(f"kit {kit.name} has no locked or cross corner {', '.join(unknown)}")
    return [locked.get(name) or cross[name] for name in names]


def band_points(band, points=len(FREQUENCIES)):
    """Evenly spaced frequencies across the band, both edges included."""
    low, high = (float(edge) for edge in band)
    return tuple(low + (high - low) * k / (points - 1) for k in range(points))


def simulate(kit, subcircuit, name, corner, frequencies, hints, folder):
    """{state: Network} of one extracted cell at one corner, with the nodeset hints at the top level."""
    deck = verify.two_port_deck(kit, subcircuit.rstrip() + "\n" + "\n".join(hints), name, corner, frequencies)
    for instance in INSTANCES:
        if not re.search(rf"(?im)^{instance}\s", deck):
            raise ExtractionError(f"the two-port deck has no instance {instance} for the nodesets to reach")
    output = spice.run(deck, folder)

    # ngspice only warns on a nodeset at a node it lacks, so the hint would be lost without a word
    log = (Path(folder) / "deck.log").read_text()
    lost = re.search(r"(?im)^.*nodeset on non-existent node.*$", log)
    if lost:
        raise ExtractionError(f"{name} at {corner['name']}: {lost[0].strip()}")
    return verify.networks(output, frequencies)


def judge(simulated, edges):
    """(step mid-range, step spread, phase step mid-range) over every corner at both edges, from {corner: {state:
    Network}}; the step in dB and the phase step, attenuation state less reference, in degrees."""
    if not simulated:
        raise ExtractionError("no corner to judge a trial on")
    steps, phases = [], []
    for corner, states in simulated.items():
        s21 = {}
        for state in STATES:
            network = states.get(state)
            if network is None:
                raise ExtractionError(f"corner {corner} has no {state} state")
            picks = []
            for edge in edges:
                found = np.flatnonzero(np.isclose(network.f, edge, rtol=1e-9, atol=0))
                if len(found) != 1:
                    raise ExtractionError(f"corner {corner}, {state} state: no point at {edge / 1e9:g} GHz")
                picks.append(found[0])
            s21[state] = network.s[picks, 1, 0]
            if not np.all(np.isfinite(s21[state])) or np.any(s21[state] == 0):
                raise ExtractionError(f"corner {corner}, {state} state: an S21 that is zero or not finite")
        steps += list(20 * np.log10(np.abs(s21["ref"])) - 20 * np.log10(np.abs(s21["att"])))
        phases += list(np.degrees(np.angle(s21["att"] / s21["ref"])))
    return ((max(steps) + min(steps)) / 2, max(steps) - min(steps), (max(phases) + min(phases)) / 2)


def measure(kit, design, name, folder, corners=None, frequencies=FREQUENCIES, pool=None, origin_line=None):
    """Trial of one cell as drawn: extraction, the kit's pocket diodes, then ngspice at each corner, in the given
    pool of threads or in one of its own; judged at the lowest and highest frequency."""
    chosen = corners_of(kit, corners)
    frequencies = tuple(verify.frequencies_of(frequencies))

    # The cells of a design are measured from parallel threads, and klayout's Python module is only mostly safe for
    # that, so the drawing and the pocket check take turns while the extractions overlap
    with KLAYOUT:
        folder = write_project(kit, design, name, folder, origin_line)
    subcircuit = extract(folder, name)
    with KLAYOUT:
        text, pairs, parsed = junctions(kit, folder, name, subcircuit)
    with (ThreadPoolExecutor(max_workers=min(len(chosen), CORNER_WORKERS)) if pool is None
          else contextlib.nullcontext(pool)) as pool:
        runs = [pool.submit(simulate, kit, text, name, corner, frequencies,
                            wells.nodesets(pairs, parsed, corner["vdd"], INSTANCES), folder / "ac" / corner["name"])
                for corner in chosen]
        simulated = {corner["name"]: run.result() for corner, run in zip(chosen, runs)}
    step, spread, phase = judge(simulated, (min(frequencies), max(frequencies)))
    cell = design["cell"][name]
    return Trial(cell["segment_l"], float(cell.get("correction_w", 0.0)), step, spread, phase, simulated)


# RE-CENTRING

def has_pair(cell):
    return bool(netlist.FORMS[cell["form"]].corrections) and cell.get("correction") is True


def choose(trials, target, pair):
    """Among the trials that meet the step, the one with the least phase step where the cell has a pair;
    otherwise the trial whose step lies nearest. The earlier trial wins a tie."""
    if not trials:
        raise ExtractionError("no trial to choose from")
    meeting = [trial for trial in trials if abs(trial.step_db - target) <= TOLERANCE_DB]
    if pair and meeting:
        return min(enumerate(meeting), key=lambda item: (abs(item[1].phase_step_deg), item[0]))[1]
    return min(enumerate(trials), key=lambda item: (abs(item[1].step_db - target), item[0]))[1]


def recentre_extracted(kit, design, name, folder, steps=4, measure=measure, corners=None):
    """Segment length, and the correction pair where the cell has one, moved by secant steps on the extracted
    cell until the mid-range of its step over the corners at both band edges meets the nominal step with the
    range spare, and the mid-range of its phase step over the same points is near 0."""
    folder = Path(folder)
    try:
        cell = design["cell"][name]
    except KeyError:
        raise ExtractionError(f"the design has no cell {name}") from None
    result = Extracted(cell=copy.deepcopy(cell), target_db=round(cell["step_db"] * (1 + RANGE_SPARE), 6),
                       corners=tuple(corner["name"] for corner in corners_of(kit, corners)),
                       frequencies=band_points(design["band"]))
    result.schematic = {key: float(cell[key]) for key in ("segment_l", "correction_w") if key in cell}
    grid = kit["rules"]["resistor"]["grid"]
    finger = kit["gate_capacitor"]["finger_w"]
    shortest = netlist.shortest_segment(kit, characterise.load_table(kit))
    seen = {}

    def trial(l, w):
        key = (round(l, 6), round(w, 6))
        if key not in seen:
            trial_design = copy.deepcopy(design)
            trial_design["cell"][name]["segment_l"] = key[0]
            if has_pair(cell):
                trial_design["cell"][name]["correction_w"] = key[1]
            seen[key] = measure(kit, trial_design, name, folder / f"trial{len(result.trials) + 1}", result.corners,
                                result.frequencies)
            result.trials.append(seen[key])
        return seen[key]

    def on_step(w, start):
        points = search(lambda l: trial(l, w).step_db, start, max(grid, FIRST_MOVE * start),
                        result.target_db, TOLERANCE_DB, grid, shortest, math.inf, max(grid, LARGEST_MOVE * start),
                        steps)
        return nearest(points, result.target_db)[0]

    def on_phase(l, start):
        points = search(lambda w: trial(l, w).phase_step_deg, start, FIRST_FINGERS * finger, 0.0, TOLERANCE_DEG,
                        finger, finger, math.inf, LARGEST_FINGERS * finger, steps)
        return nearest(points, 0.0)[0]

    # Step on the segment length, then the phase on the pair, then the step once more where the pair moved it
    w = float(cell.get("correction_w", 0.0))
    l = on_step(w, cell["segment_l"])
    if has_pair(cell):
        w = on_phase(l, w)
        if abs(trial(l, w).step_db - result.target_db) > TOLERANCE_DB:
            l = on_step(w, l)

    final = result.final = choose(result.trials, result.target_db, has_pair(cell))
    result.cell["segment_l"] = final.segment_l
    if has_pair(cell):
        result.cell["correction_w"] = final.correction_w
        result.phase_reached = abs(final.phase_step_deg) <= TOLERANCE_DEG
    result.reached = abs(final.step_db - result.target_db) <= TOLERANCE_DB
    misses = []
    if not result.reached:
        misses.append(f"step mid-range {final.step_db:.3f} dB against {result.target_db:.3f} dB")
    if result.phase_reached is False:
        misses.append(f"phase step mid-range {final.phase_step_deg:+.2f} deg")
    result.note = (f"out of reach in {len(result.trials)} trials, nearest trial kept: " + "; ".join(misses)
                   if misses else "reached")
    return result


# MODEL AGAINST THE EXTRACTED CELLS

@dataclass
class Agreement:
    cells: dict     # {cell: {state: {"db": (|dB|, corner, Hz), "deg": (|deg|, corner, Hz)}}}, worst of each
    mean: dict      # {"db": (signed dB, corner, Hz, state), "deg": (signed deg, corner, Hz, state)}

    def worst(self, name):
        """(dB, degrees) of one cell, the worse of its states."""
        states = self.cells[name].values()
        return max(error["db"][0] for error in states), max(error["deg"][0] for error in states)

    def misses(self):
        """Lines naming each cell and state past the tolerance and each part of the mean past its limit; a figure
        that is not a number misses."""
        lines = []
        for name, states in self.cells.items():
            for state, error in states.items():
                db, deg = error["db"][0], error["deg"][0]
                if not (db <= EXTRACTED_DB and deg <= EXTRACTED_DEG):
                    lines.append(f"{name} on its extracted layout, {state} state: model {db:.3f} dB and {deg:.2f} deg "
                                 f"from ngspice at worst, tolerance {EXTRACTED_DB} dB and {EXTRACTED_DEG} deg")
        for key, unit, limit in (("db", "dB", MEAN_DB), ("deg", "deg", MEAN_DEG)):
            value, corner, frequency, state = self.mean[key]
            if not abs(value) <= limit:
                lines.append(f"model against the extracted cells: mean over the cells {value:+.3f} {unit} at {corner}, "
                             f"{frequency / 1e9:g} GHz, {state} state, limit {limit} {unit} either way")
        return lines


def predictor(kit, bias, table):
    """The model's prediction of a cell on the drawn table (model.load_drawn) as predict(cell, corners, frequencies)
    -> {corner: {state: Network}}; corners None means every corner of the table."""
    from simstep.sizing import model

    return lambda cell, corners, frequencies: model.predict(kit, table, cell, corners=corners,
                                                            frequencies=frequencies, bias=bias)


def differences(predicted, simulated, corners, frequencies):
    """{(corner, frequency, state): (dB, degrees)} of the predicted less the simulated S21, at every corner, frequency
    and state asked for; both sides must hold exactly these frequencies."""
    frequencies = verify.frequencies_of(frequencies)
    found = {}
    for corner in corners:
        s21 = []
        for side, networks in (("prediction", predicted), ("simulation", simulated)):
            states = networks.get(corner)
            if states is None:
                raise ExtractionError(f"the {side} has no corner {corner}")
            for state in STATES:
                if state not in states:
                    raise ExtractionError(f"the {side} has no {state} state at {corner}")
                network = states[state]
                if len(network.f) != len(frequencies) or not np.allclose(network.f, frequencies, rtol=1e-9, atol=0):
                    shown = ", ".join(f"{f / 1e9:g}" for f in network.f)
                    raise ExtractionError(f"the {side} at {corner}, {state} state, is at {shown} GHz, not "
                                          + ", ".join(f"{f / 1e9:g}" for f in frequencies))
                values = network.s[:, 1, 0]
                if not np.all(np.isfinite(values)) or np.any(values == 0):
                    raise ExtractionError(f"the {side} at {corner}, {state} state, has an S21 that is zero or not "
                                          f"finite")
            s21.append({state: states[state].s[:, 1, 0] for state in STATES})
        for state in STATES:
            ours, theirs = s21[0][state], s21[1][state]
            db = 20 * np.log10(np.abs(ours)) - 20 * np.log10(np.abs(theirs))
            degrees = np.degrees(np.angle(ours / theirs))
            for k, frequency in enumerate(frequencies):
                found[corner, frequency, state] = (float(db[k]), float(degrees[k]))
    return found


def cell_error(found):
    """{state: {"db": (|dB|, corner, Hz), "deg": (|deg|, corner, Hz)}}, the worst of each over corners and
    frequencies; the earlier point wins a tie."""
    table = {}
    for state in STATES:
        points = [(key, value) for key, value in found.items() if key[2] == state]
        if not points:
            raise ExtractionError(f"no difference to take the worst of in the {state} state")
        table[state] = {}
        for k, unit in enumerate(("db", "deg")):
            (corner, frequency, _), value = max(points, key=lambda point: abs(point[1][k]))
            table[state][unit] = (abs(value[k]), corner, frequency)
    return table


def mean_error(found):
    """{"db": (signed dB, corner, Hz, state), "deg": (...)}: at each corner, frequency and state, the mean over the
    cells of {cell: differences(...)}; the one of largest magnitude, with its sign. The earlier point wins a tie."""
    if not found:
        raise ExtractionError("no cell to take the mean over")
    names = list(found)
    points = list(found[names[0]])
    for name in names[1:]:
        if set(found[name]) != set(points):
            raise ExtractionError(f"{name} is compared at other corners, frequencies or states than {names[0]}")
    means = {point: [float(np.mean([found[name][point][k] for name in names])) for k in range(2)] for point in points}
    result = {}
    for k, unit in enumerate(("db", "deg")):
        point = max(points, key=lambda point: abs(means[point][k]))
        result[unit] = (means[point][k], *point)
    return result


def agree(predict, results, corners=MODEL_CORNERS):
    """The model's prediction of each re-centred cell against the networks of its final extracted trial."""
    found = {}
    for name, result in results.items():
        if result.final is None:
            raise ExtractionError(f"{name} has no final extracted trial")
        predicted = predict(result.cell, corners, result.frequencies)
        found[name] = differences(predicted, result.final.simulated, corners, result.frequencies)
    return Agreement({name: cell_error(values) for name, values in found.items()}, mean_error(found))


# MODEL AGAINST A BUILT DESIGN

def design_points(design):
    """(cell names, frequencies over the band) of a design read from its file."""
    cells = design.get("cell")
    if not isinstance(cells, dict) or not cells or not all(isinstance(cell, dict) for cell in cells.values()):
        raise ExtractionError("the design has no cell tables")
    band = design.get("band")
    try:
        low, high = (float(edge) for edge in band)
    except (TypeError, ValueError):
        raise ExtractionError(f"the design's band is not two frequencies in Hz: {band!r}") from None
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise ExtractionError(f"the design's band is not two rising frequencies in Hz: {band!r}")
    if not isinstance(design.get("bias"), dict):
        raise ExtractionError("the design has no bias table")
    return list(cells), band_points((low, high))


def hold_design(kit, design, folder, corners=MODEL_CORNERS, measure=measure, predict=None):
    """The model against ngspice on each cell of a built design, drawn and extracted alone, at the corners over the
    band: (Agreement, {cell: Trial}). Without predict, the model on the drawn table with the design's bias."""
    names, frequencies = design_points(design)
    corners = tuple(corner["name"] for corner in corners_of(kit, corners))
    if predict is None:
        from simstep.sizing import model

        predict = predictor(kit, design["bias"], model.load_drawn(kit))
    predicted = {name: predict(design["cell"][name], corners, frequencies) for name in names}

    # One thread per cell, and the cells' ngspice runs share one pool so that no more than CORNER_WORKERS run at once
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=CORNER_WORKERS) as runs, ThreadPoolExecutor(max_workers=len(names)) as cells:
        measured = {name: cells.submit(measure, kit, design, name, folder / name, corners, frequencies, pool=runs,
                                       origin_line=f"# Drawn by simstep to hold the model to the extracted {name}.")
                    for name in names}
        failures = [(name, future.exception()) for name, future in measured.items()]

    # Any error of a cell's drawing, extraction or simulation becomes one line, the first cell's in the design's order
    for name, error in failures:
        if error is not None:
            known = isinstance(error, (ValueError, spice.SpiceError))
            said = str(error) if known else f"{type(error).__name__}: {error}"
            raise ExtractionError(f"cannot measure {name} on its extracted layout: {said}")
    trials = {name: future.result() for name, future in measured.items()}

    found = {}
    for name in names:
        try:
            found[name] = differences(predicted[name], trials[name].simulated, corners, frequencies)
        except ExtractionError as error:
            raise ExtractionError(f"{name}: {error}") from None
    return Agreement({name: cell_error(values) for name, values in found.items()}, mean_error(found)), trials


# DESIGN FILE

def repredict(sized, results, predict):
    """The model's prediction tables of the re-centred cells, so that they describe the sizes written."""
    from simstep.sizing import model

    for name in results:
        corners = list(sized.prediction.get(name) or designs.CORNERS)
        predicted = predict(sized.design["cell"][name], corners, sized.frequencies)
        sized.prediction[name] = model.figures(predicted)


def simulated_figures(results, frequencies):
    """{cell: {corner: figures}} of each cell's kept trial at the given frequencies, which its simulation must hold."""
    from simstep.sizing import model

    found = {}
    for name, result in results.items():
        if result.final is None or not result.final.simulated:
            raise ExtractionError(f"{name}: no simulated trial was kept")
        picked = {}
        for corner, states in result.final.simulated.items():
            picked[corner] = {}
            for state, network in states.items():
                picks = [np.flatnonzero(np.isclose(network.f, f, rtol=1e-9, atol=0)) for f in frequencies]
                if any(len(pick) != 1 for pick in picks):
                    raise ExtractionError(f"{name} at {corner}: the simulation does not hold "
                                          + ", ".join(f"{f / 1e9:g}" for f in frequencies) + " GHz")
                picked[corner][state] = model.to_network(network.a[[pick[0] for pick in picks]], frequencies)
        found[name] = model.figures(picked)
    return found


def _number(value):
    return repr(float(f"{value:.6g}"))


def _points(result):
    corners = ", ".join(result.corners)
    return f"{corners} at {result.frequencies[0] / 1e9:g} and {result.frequencies[-1] / 1e9:g} GHz"


def table_text(name, result):
    """The [cell.NAME.extracted] table of one cell's re-centring."""
    lines = [f"[cell.{name}.extracted]", f"target_db = {_number(result.target_db)}  # step mid-range",
             "corners = [" + ", ".join(_toml(corner) for corner in result.corners) + "]",
             f"reached = {'true' if result.reached else 'false'}"]
    if result.phase_reached is not None:
        lines.append(f"phase_reached = {'true' if result.phase_reached else 'false'}")
    lines += [f"schematic_{key} = {_number(value)}  # um, centred on the schematic"
              for key, value in result.schematic.items()]
    lines += [f"note = {_toml(result.note)}", "trials = ["]
    for trial in result.trials:
        lines.append(f"  {{ segment_l = {_number(trial.segment_l)}, correction_w = {_number(trial.correction_w)}, "
                     f"step_db = {_number(round(trial.step_db, 4))}, "
                     f"step_spread_db = {_number(round(trial.step_spread_db, 4))}, "
                     f"phase_step_deg = {_number(round(trial.phase_step_deg, 3))} }},")
    lines.append(f"]  # segment_l and correction_w in um; mid-ranges and spread over {_points(result)}, extracted "
                 f"with the kit's pocket diodes")
    return "\n".join(lines)


def error_text(name, agreement):
    """The [cell.NAME.extracted_error] table: the model against ngspice on the extracted cell."""
    if name not in agreement.cells:
        raise ExtractionError(f"no model comparison of {name} on its extracted layout")
    db, deg = agreement.worst(name)
    corners = ", ".join(MODEL_CORNERS[:-1]) + f" and {MODEL_CORNERS[-1]}"
    return "\n".join([f"[cell.{name}.extracted_error]",
                      f"db = {_number(db)}  # worst |S21| difference, model against the extracted cell, both states at "
                      f"{corners} over the band",
                      f"deg = {_number(deg)}  # worst S21 phase difference, same points"])


def mean_text(agreement):
    """The [extracted_error_mean] table: the signed mean over the cells of the largest magnitude."""
    return "\n".join(["[extracted_error_mean]",
                      f"db = {_number(agreement.mean['db'][0])}  # model less the extracted cells, their mean at its largest",
                      f"deg = {_number(agreement.mean['deg'][0])}"])


def text(sized, results, agreement):
    """The design file with each re-centred cell's extracted tables after the cell's own tables, and the mean of
    the model's difference from the extracted cells at the end."""
    content = designs.text(sized)
    generated = f"# Generated by `{designs.command(sized.kit, sized.correction_from)}`."
    if not content.startswith(generated):
        raise ExtractionError("the design text does not begin with its generating command")
    content = (f"# Generated by `{designs.command(sized.kit, sized.correction_from)} --extracted`."
               + content[len(generated):])
    names = list(sized.design["cell"])
    for index, name in enumerate(names):
        if name not in results:
            continue
        block = "\n" + table_text(name, results[name]) + "\n\n" + error_text(name, agreement) + "\n"
        following = [content.find(f"\n[cell.{other}]\n") for other in names[index + 1:]]
        following = [position for position in following if position >= 0]
        if following:
            at = min(following)
            content = content[:at] + block + content[at:]
        else:
            content = content.rstrip("\n") + "\n" + block
    if results:
        content = content.rstrip("\n") + "\n\n" + mean_text(agreement) + "\n"
    return content


def write(sized, results, agreement, path):
    """Writes the design through a temporary file, read back before it takes the design's place."""
    path = Path(path)
    content = text(sized, results, agreement)
    tomllib.loads(content)
    path.parent.mkdir(parents=True, exist_ok=True)
    spare = path.with_name(path.name + ".new")
    spare.write_text(content)
    spare.replace(path)


# REPORT

def summary(name, result):
    """Lines of the report on one cell's extracted re-centring."""
    lines = [f"{name} on its extracted layout, mid-ranges over {_points(result)}, target {result.target_db:.3f} dB: "
             f"{result.note}",
             "  segment_l  correction_w  step (dB)  spread (dB)  phase step"]
    for trial in result.trials:
        lines.append(f"  {trial.segment_l:9.3f}  {trial.correction_w:12.1f}  {trial.step_db:9.3f}  "
                     f"{trial.step_spread_db:11.3f}  {trial.phase_step_deg:+6.2f} deg"
                     + ("  kept" if trial is result.final else ""))
    return "\n".join(lines)


def agreement_summary(agreement):
    """Lines of the report on the model against the extracted cells."""
    lines = [f"Model against ngspice on the extracted cells ({', '.join(MODEL_CORNERS)}), worst |S21| and phase "
             f"differences, tolerance {EXTRACTED_DB} dB and {EXTRACTED_DEG} deg, goal {GOAL_DB} dB and {GOAL_DEG} deg:"]
    for name, states in agreement.cells.items():
        parts = [f"{state} {error['db'][0]:.3f} dB ({error['db'][1]}, {error['db'][2] / 1e9:g} GHz) "
                 f"{error['deg'][0]:.2f} deg ({error['deg'][1]}, {error['deg'][2] / 1e9:g} GHz)"
                 for state, error in states.items()]
        db, deg = agreement.worst(name)
        mark = ("" if db <= GOAL_DB and deg <= GOAL_DEG else "  past the goal" if db <= EXTRACTED_DB
                and deg <= EXTRACTED_DEG else "  MISSED")
        lines.append(f"  {name:10s} " + "; ".join(parts) + mark)
    for key, unit, limit in (("db", "dB", MEAN_DB), ("deg", "deg", MEAN_DEG)):
        value, corner, frequency, state = agreement.mean[key]
        lines.append(f"  mean over the cells {value:+.4f} {unit} at {corner}, {frequency / 1e9:g} GHz, {state} state, "
                     f"limit {limit} {unit}" + ("" if abs(value) <= limit else "  MISSED"))
    return "\n".join(lines)
