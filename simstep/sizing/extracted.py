import copy
import math
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from simstep import characterise, netlist, spice
from simstep.sizing import design as designs
from simstep.sizing import verify

TT = "tt"
FREQUENCIES = (1e9, 2e9, 3e9)
STEP_AT = 1                 # 2 GHz, where the step is centred
PHASE_AT = 2                # 3 GHz, where the phase step is centred
STATES = ("ref", "att")
PORTS = ("rfin", "rfout", "c", "cb", "vdd", "vss")
RANGE_SPARE = 0.1 / 15.5    # share of each step kept for the 15.5 dB range
TOLERANCE_DB = 0.005
TOLERANCE_DEG = 0.1
FIRST_MOVE = 0.02           # share of the segment length moved by the first trial
LARGEST_MOVE = 0.25         # share of the last segment length one secant step may move
FIRST_FINGERS = 2           # gate capacitor fingers moved by the first correction trial
LARGEST_FINGERS = 6         # gate capacitor fingers one secant step may move
EXTRACT_TIMEOUT = 600       # s
PROJECT = "signoff/x.toml"


class ExtractionError(ValueError):
    pass


@dataclass
class Trial:
    segment_l: float
    correction_w: float
    step_db: list           # at 1, 2 and 3 GHz
    phase_step_deg: float   # at 3 GHz


@dataclass
class Extracted:
    cell: dict
    target_db: float
    trials: list = field(default_factory=list)
    reached: bool = False
    phase_reached: bool = None      # None for a cell without a correction pair
    note: str = ""
    schematic: dict = field(default_factory=dict)  # segment_l and correction_w before the extracted pass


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


def write_project(kit, design, name, folder):
    """Scratch sign-off project holding the cell's schematic and layout alone."""
    from simstep.layout import cell as tiler

    folder = Path(folder)
    views = folder / "views"
    views.mkdir(parents=True, exist_ok=True)
    (folder / "signoff").mkdir(exist_ok=True)
    (views / f"{name}.spice").write_text(netlist.cell_netlist(kit, design, name, header=False))
    tiler.write_gds(kit, design, name, views / f"{name}.gds")

    lines = ['kind = "analog"', f"kit = {_toml(kit.name)}"]
    for corner in kit.corners():
        lines += ["", "[[corner]]"] + [f"{key} = {_toml(value)}" for key, value in corner.items()]
    lines += ["", "[library]", 'schematic = "views/{cell}.spice"', 'layout = "views/{cell}.gds"',
              "", "[[cell]]", f"name = {_toml(name)}", f"ports = {_toml(' '.join(PORTS))}", 'parasitics = "rc"']
    (folder / PROJECT).write_text("\n".join(lines) + "\n")
    return folder


def extract(folder, name, timeout=EXTRACT_TIMEOUT):
    """Runs signoff extract in the scratch project and returns the extracted subcircuit's text."""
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
    if done.returncode != 0:
        said = (done.stdout + done.stderr).strip().splitlines()
        raise ExtractionError(f"signoff extract failed on {name} with exit {done.returncode}"
                              + (f": {said[-1][:200]}" if said else ""))
    return read_extracted(path, name)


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


# AC AT TT

def deck(kit, subcircuit, name, corner, frequencies=FREQUENCIES):
    """Both states of one extracted cell with 50 ohm ports, the deck of the schematic check."""
    return verify.two_port_deck(kit, subcircuit, name, corner, frequencies)


def figures(output, frequencies=FREQUENCIES):
    """Step in dB and phase step in degrees at each frequency from the printed S-parameters of both states."""
    found = verify.networks(output, frequencies)
    s21 = {label: found[label].s[:, 1, 0] for label in STATES}
    for label, values in s21.items():
        if np.any(values == 0):
            raise spice.SpiceError(f"state {label}: an S21 of zero from a passive cell")
    step = 20 * np.log10(np.abs(s21["ref"])) - 20 * np.log10(np.abs(s21["att"]))
    phase = np.degrees(np.angle(s21["att"] / s21["ref"]))
    return [float(x) for x in step], [float(x) for x in phase]


def measure(kit, design, name, folder):
    """Trial of one cell as drawn: extraction, then ngspice at tt."""
    folder = write_project(kit, design, name, folder)
    subcircuit = extract(folder, name)
    corner = next((corner for corner in kit.corners() if corner["name"] == TT), None)
    if corner is None:
        raise ExtractionError(f"kit {kit.name} has no locked corner {TT}")
    step, phase = figures(spice.run(deck(kit, subcircuit, name, corner), folder / "ac"))
    cell = design["cell"][name]
    return Trial(cell["segment_l"], float(cell.get("correction_w", 0.0)), step, phase[PHASE_AT])


# RE-CENTRING

def has_pair(cell):
    return bool(netlist.FORMS[cell["form"]].corrections) and cell.get("correction") is True


def choose(trials, target, pair):
    """Among the trials that meet the step, the one with the least phase step where the cell has a pair;
    otherwise the trial whose step lies nearest. The earlier trial wins a tie."""
    if not trials:
        raise ExtractionError("no trial to choose from")
    meeting = [trial for trial in trials if abs(trial.step_db[STEP_AT] - target) <= TOLERANCE_DB]
    if pair and meeting:
        return min(enumerate(meeting), key=lambda item: (abs(item[1].phase_step_deg), item[0]))[1]
    return min(enumerate(trials), key=lambda item: (abs(item[1].step_db[STEP_AT] - target), item[0]))[1]


def recentre_extracted(kit, design, name, folder, steps=4, measure=measure):
    """Segment length, and the correction pair where the cell has one, moved by secant steps on the extracted
    cell at tt until its step at 2 GHz meets the nominal step with the range spare and its phase step at 3 GHz
    is near 0."""
    folder = Path(folder)
    try:
        cell = design["cell"][name]
    except KeyError:
        raise ExtractionError(f"the design has no cell {name}") from None
    result = Extracted(cell=copy.deepcopy(cell), target_db=round(cell["step_db"] * (1 + RANGE_SPARE), 6))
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
            seen[key] = measure(kit, trial_design, name, folder / f"trial{len(result.trials) + 1}")
            result.trials.append(seen[key])
        return seen[key]

    def on_step(w, start):
        points = search(lambda l: trial(l, w).step_db[STEP_AT], start, max(grid, FIRST_MOVE * start),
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
        if abs(trial(l, w).step_db[STEP_AT] - result.target_db) > TOLERANCE_DB:
            l = on_step(w, l)

    final = choose(result.trials, result.target_db, has_pair(cell))
    result.cell["segment_l"] = final.segment_l
    if has_pair(cell):
        result.cell["correction_w"] = final.correction_w
        result.phase_reached = abs(final.phase_step_deg) <= TOLERANCE_DEG
    result.reached = abs(final.step_db[STEP_AT] - result.target_db) <= TOLERANCE_DB
    misses = []
    if not result.reached:
        misses.append(f"step {final.step_db[STEP_AT]:.3f} dB against {result.target_db:.3f} dB at 2 GHz")
    if result.phase_reached is False:
        misses.append(f"phase step {final.phase_step_deg:+.2f} deg at 3 GHz")
    result.note = (f"out of reach in {len(result.trials)} trials, nearest trial kept: " + "; ".join(misses)
                   if misses else "reached")
    return result


# DESIGN FILE

def repredict(kit, sized, results, folder):
    """The model's prediction tables of the re-centred cells, so that they describe the sizes written."""
    from simstep.sizing import model

    table = model.load_table(kit, Path(folder) / "supplement")
    for name in results:
        predicted = model.predict(kit, table, sized.design["cell"][name], corners=designs.CORNERS,
                                  frequencies=sized.frequencies, bias=sized.design["bias"])
        sized.prediction[name] = model.figures(predicted)


def table_text(name, result):
    """The [cell.NAME.extracted] table of one cell's re-centring."""
    def number(value):
        return repr(float(f"{value:.6g}"))

    lines = [f"[cell.{name}.extracted]", f"target_db = {number(result.target_db)}  # step at tt and 2 GHz",
             f"reached = {'true' if result.reached else 'false'}"]
    if result.phase_reached is not None:
        lines.append(f"phase_reached = {'true' if result.phase_reached else 'false'}")
    lines += [f"schematic_{key} = {number(value)}  # um, centred on the schematic"
              for key, value in result.schematic.items()]
    lines += [f"note = {_toml(result.note)}", "trials = ["]
    for trial in result.trials:
        lines.append(f"  {{ segment_l = {number(trial.segment_l)}, correction_w = {number(trial.correction_w)}, "
                     f"step_db = [{', '.join(number(round(x, 4)) for x in trial.step_db)}], "
                     f"phase_step_deg = {number(round(trial.phase_step_deg, 3))} }},")
    lines.append("]  # segment_l and correction_w in um, step at 1, 2 and 3 GHz, phase step at 3 GHz, all at tt")
    return "\n".join(lines)


def text(sized, results):
    """The design file with each re-centred cell's extracted table after the cell's own tables."""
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
        block = "\n" + table_text(name, results[name]) + "\n"
        following = [content.find(f"\n[cell.{other}]\n") for other in names[index + 1:]]
        following = [position for position in following if position >= 0]
        if following:
            at = min(following)
            content = content[:at] + block + content[at:]
        else:
            content = content.rstrip("\n") + "\n" + block
    return content


def write(sized, results, path):
    """Writes the design through a temporary file, read back before it takes the design's place."""
    path = Path(path)
    content = text(sized, results)
    tomllib.loads(content)
    path.parent.mkdir(parents=True, exist_ok=True)
    spare = path.with_name(path.name + ".new")
    spare.write_text(content)
    spare.replace(path)


def summary(name, result):
    """Lines of the report on one cell's extracted re-centring."""
    lines = [f"{name} on its extracted layout at tt, target {result.target_db:.3f} dB at 2 GHz: {result.note}",
             "  segment_l  correction_w  step 1/2/3 GHz (dB)      phase 3 GHz"]
    for trial in result.trials:
        lines.append(f"  {trial.segment_l:9.3f}  {trial.correction_w:12.1f}  "
                     + "/".join(f"{x:.3f}" for x in trial.step_db) + f"  {trial.phase_step_deg:+11.2f} deg")
    return "\n".join(lines)
