import importlib.util
import os
import sys
from pathlib import Path

from simstep import spice
from simstep.kit import ROOT

AC_DECK = ROOT / "benches" / "ac.sp"
AC_POST = ROOT / "benches" / "ac_post.py"
OUTPUTS = ("forward.txt", "reverse.txt")


class BenchError(Exception):
    pass


def ac_body(path=AC_DECK):
    """The ac bench's deck below its title line: ports, controls and the 32-state loop."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    if not lines or not lines[0].startswith("*") or ".control" not in lines or ".end" not in lines:
        raise BenchError(f"{path} is not the ac bench's deck (no title line, .control or .end)")
    return lines[1:]


def deck(title, header, netlist, extra=(), body=None):
    """An ac deck on `netlist` under the given model header lines; `extra` lines go before the ac bench's own."""
    if "\n" in title:
        raise BenchError("a deck title is one line")
    return "\n".join([f"* {title}", *header, f".include {netlist}", *extra, *(ac_body() if body is None else body)]) + "\n"


def _post():
    spec = importlib.util.spec_from_file_location("ac_post", AC_POST)
    if spec is None:
        raise BenchError(f"{AC_POST} cannot be loaded")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def measure(deck_text, folder):
    """Runs the deck in `folder` and returns the ac bench's figures as [(name, text)], read by its own post script."""
    folder = Path(folder)
    try:
        spice.run(deck_text, folder, outputs=OUTPUTS)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    post = _post()
    try:
        return post.figures(post.read_table(folder / "forward.txt", post.FORWARD),
                            post.read_table(folder / "reverse.txt", post.REVERSE))
    except post.BenchError as error:
        raise BenchError(f"ac_post: {error}") from None


def environment(*names):
    """The named SIGNOFF_* variables of a command bench; each must be set and not empty."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
    return [os.environ[name] for name in names]


def printed(bench, measure, known=()):
    """Runs a command bench's measurement and prints its figures as 'name = value'; any error is one line on
    stderr and exit status 1, with no figure printed."""
    try:
        figures = measure()
    except (BenchError, *known) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    except Exception as error:  # one line for signoff's log in place of a traceback
        print(f"{bench}: {type(error).__name__}: {error}".replace("\n", " "), file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0
