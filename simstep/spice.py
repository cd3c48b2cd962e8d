import math
import re
import subprocess
from pathlib import Path

from simstep.kit import PASSIVES as PASSIVE_CORNERS

SPICE_INIT = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"]

PASSIVE_KEYS = ("res", "cap")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

ERROR = re.compile(
    r"^\s*(?:error|fatal)\b(?!\s*=)"
    r"|simulation\(s\) aborted|interrupted due to error|timestep too small|singular matrix|gmin stepping failed"
    r"|no such (?:command|vector)|vector .* is not available|unable to open|could not find|not found|unknown (?:model|subckt|parameter)"
    r"|undefined parameter|too (?:few|many) parameters|is not a valid .* line|cannot open|failed!",
    re.IGNORECASE,
)


class SpiceError(Exception):
    pass


# MODELS

def model_header(kit, corner, mismatch=False):
    """Lines that load the kit's models at a locked corner, then its temperature and supply."""
    library = Path(kit.model_library)
    if not library.is_file():
        raise SpiceError(f"kit {kit.name}: no model library at {library}")
    section = corner["process"] + ("_mm" if mismatch else "")
    lines = list(_section(library, section))

    # The kit pairs its passive corners with typical transistors only, so they are swapped in by name.
    res, cap = passives(corner)
    if (res, cap) != ("typ", "typ"):
        text = "\n".join(lines)
        if "res_nom" not in text or "res_typical__cap_typical" not in text:
            raise SpiceError(f"{library}: section {section} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
        lines = text.split("\n")

    return lines + [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]


def passives(corner):
    """Resistor and capacitor corners; only a tt corner may leave out both, which means typical."""
    name = corner.get("name", "without a name")
    given = [key for key in PASSIVE_KEYS if key in corner]
    if not given and corner.get("process") == "tt":
        return "typ", "typ"
    for key in PASSIVE_KEYS:
        if key not in corner:
            raise SpiceError(f"corner {name} gives no {key} (only a tt corner may leave out both, for typical)")
        if corner[key] not in PASSIVE_CORNERS:
            raise SpiceError(f"corner {name}: {key} = {corner[key]!r} is not one of {', '.join(PASSIVE_CORNERS)}")
    return corner["res"], corner["cap"]


def _section(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpiceError(f"{path}: {error.strerror}") from None
    found = re.search(rf"^\.lib[ \t]+{re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise SpiceError(f"{path}: no section {name}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if not words or line.lstrip().startswith("*"):
            continue
        if words[0].lower() == ".lib":
            yield from _section(Path(path).parent / words[1], words[2])
        elif words[0].lower() == ".include":
            yield f".include {Path(path).parent / words[1]}"
        else:
            yield line.rstrip()


# RUNS

def run(deck_text, folder, outputs=(), timeout=900):
    """Run a deck in batch mode in its own folder and return what ngspice printed on stdout."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    deck = folder / "deck.sp"
    deck.write_text(deck_text if deck_text.endswith("\n") else deck_text + "\n")
    for name in outputs:
        (folder / name).unlink(missing_ok=True)

    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed or not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {timeout} s on {deck}") from None
    (folder / "deck.log").write_text(done.stdout + done.stderr)

    found = errors(done.stdout) + errors(done.stderr)
    if found:
        raise SpiceError(f"ngspice failed on {deck}: {found[0]}" + (f" (and {len(found) - 1} more)" if len(found) > 1 else ""))
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with code {done.returncode} on {deck}")
    for name in outputs:
        path = folder / name
        if not path.is_file() or path.stat().st_size == 0:
            raise SpiceError(f"ngspice wrote no {name} for {deck}")
    return done.stdout


def errors(text):
    return [line.strip()[:200] for line in text.split("\n") if ERROR.search(line)]


# RESULTS

def values(text, names):
    """{name: number} from lines 'name = number'; every name must appear with one real number."""
    found = {}
    for name in names:
        lines = re.findall(rf"(?im)^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S*)(.*)$", text)
        if not lines:
            raise SpiceError(f"ngspice printed no value of {name}")
        number, rest = lines[-1]
        if rest.strip() or not re.fullmatch(NUMBER, number) or not math.isfinite(float(number)):
            raise SpiceError(f"cannot read {name} = {(number + rest).strip()!r}")
        found[name] = float(number)
    return found


def table(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, as {name: [numbers]}."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceError(f"{path}: cannot read the table: {error}") from None
    if len(lines) < 2:
        raise SpiceError(f"{path}: the table has no rows")
    header = [word.lower() for word in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise SpiceError(f"{path}: the table has no column {', '.join(missing)}")

    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header) or not all(re.fullmatch(NUMBER, word) for word in row):
            raise SpiceError(f"{path}: line {number} is not a row of {len(header)} numbers")
        for name in names:
            columns[name].append(float(row[header.index(name.lower())]))
    return columns
