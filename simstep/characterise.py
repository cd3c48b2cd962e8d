import argparse
import math
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from simstep import kit as kits
from simstep import spice
from simstep.kit import ROOT

FINGERS = 10
VDS = 0.01                  # V across the on switch and the resistors
FREQUENCY = 2e9             # Hz, off and gate capacitance
SWEEP_STEP = 0.01           # V, gate sweep of the triode fit
CV_STEP = 0.1               # V, gate capacitor C-V
LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0)
FIT_LIMIT = 0.10            # relative, fitted against measured R_ON

RESISTORS = ("rf_segment", "bias_resistor")


class TableError(Exception):
    pass


def command(kit):
    return f"python -m simstep.characterise --kit {kit.name}"


def setup(kit):
    """The conditions every corner is measured under, as written at the head of the table."""
    switch = kit["switch"]
    capacitor = kit["gate_capacitor"]
    return {
        "switch": kit["devices"]["switch"],
        "w": switch["finger_w"] * FINGERS,
        "l": switch["l"],
        "nf": FINGERS,
        "bias": switch["bias"],
        "vds": VDS,
        "frequency": FREQUENCY,
        "gate_capacitor": kit["devices"]["gate_capacitor"],
        "capacitor_w": capacitor["w"],
        "capacitor_l": capacitor["l"],
        "capacitor_nf": capacitor["fingers"],
        "rf_segment": kit["devices"]["rf_resistor"],
        "bias_resistor": kit["devices"]["bias_resistor"],
        "lengths": list(LENGTHS),
    }


def gate_steps(vdd):
    steps = [round(k * CV_STEP, 6) for k in range(int(math.floor(vdd / CV_STEP + 1e-9)) + 1)]
    if abs(steps[-1] - vdd) > 1e-9:
        steps.append(vdd)
    return steps


# DECK

def junction_words(kit, w, nf):
    """Drain and source areas as the tiler draws them; without them the junction capacitance jumps with solver noise."""
    from simstep import netlist

    return " ".join(f"{key}={value:g}" for key, value in netlist.junction(kit, w / nf, nf).items())


def deck(kit, corner):
    conditions = setup(kit)
    switch = (f"{conditions['switch']} w={conditions['w']:g} l={conditions['l']:g} nf={conditions['nf']} "
              + junction_words(kit, conditions["w"], conditions["nf"]))
    capacitor = (f"{conditions['gate_capacitor']} w={conditions['capacitor_w']:g} "
                 f"l={conditions['capacitor_l']:g} nf={conditions['capacitor_nf']} "
                 + junction_words(kit, conditions["capacitor_w"], conditions["capacitor_nf"]))
    vdd = corner["vdd"]
    lines = [f"* kit characterisation, {kit.name} at {corner['name']}", *spice.model_header(kit, corner), ""]

    lines += [
        "* ON SWITCH",
        f"xon on_d on_g 0 0 {switch}",
        f"von_d on_d 0 dc {VDS}",
        "von_g on_g 0 dc {vdd}",
        "",
        "* OFF SWITCH, GATE AND BODY FED THROUGH THE BIAS RESISTANCE",
        f"xoff off_d off_g off_s off_b {switch}",
        "voff_d off_d 0 dc 0 ac 1",
        "voff_s off_s 0 dc 0",
        f"roff_g off_g 0 {conditions['bias']:g}",
        f"roff_b off_b 0 {conditions['bias']:g}",
        "",
        "* ON SWITCH GATE",
        f"xcg cg_c cg_g cg_c 0 {switch}",
        "vcg_c cg_c 0 dc 0",
        "vcg_g cg_g 0 dc {vdd} ac 1",
        "",
        "* GATE CAPACITOR C-V",
    ]
    steps = gate_steps(vdd)
    for k, vg in enumerate(steps):
        lines += [f"xcv{k} 0 cv{k}_g 0 0 {capacitor}", f"vcv{k} cv{k}_g 0 dc {vg:g} ac 1"]

    for resistor in RESISTORS:
        lines += ["", f"* {resistor.upper().replace('_', ' ')} LENGTHS"]
        for k, length in enumerate(LENGTHS):
            lines += [f"x{resistor}{k} {resistor}{k} 0 0 {conditions[resistor]} l={length:g}",
                      f"v{resistor}{k} {resistor}{k} 0 dc {VDS}"]

    # Frequency is a complex vector in an ac plot, so its real part is taken to print real numbers.
    control = [
        "op",
        f"let r_on = {VDS}/(-i(von_d))",
        "print r_on",
        *[f"let {r}{k} = {VDS}/(-i(v{r}{k}))" for r in RESISTORS for k in range(len(LENGTHS))],
        *[f"print {r}{k}" for r in RESISTORS for k in range(len(LENGTHS))],
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "let omega = 2*pi*real(frequency)",
        "let c_off = imag(i(voff_s))/omega",
        "let c_g = -imag(i(vcg_g))/omega",
        "print c_off",
        "print c_g",
        *[f"let cv{k} = -imag(i(vcv{k}))/omega" for k in range(len(steps))],
        *[f"print cv{k}" for k in range(len(steps))],
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc von_g 0 {vdd:g} {SWEEP_STEP:g}",
        "let id = -i(von_d)",
        "wrdata triode.txt id",
    ]
    return "\n".join(lines + ["", ".control", *control, ".endc", ".end", ""])


# MEASUREMENT

def measure(kit, corner, folder):
    """One ngspice run of a corner, reduced to its table entry."""
    conditions = setup(kit)
    folder = Path(folder)
    output = spice.run(deck(kit, corner), folder, outputs=("triode.txt",))
    steps = gate_steps(corner["vdd"])
    names = (["r_on", "c_off", "c_g"] + [f"cv{k}" for k in range(len(steps))]
             + [f"{r}{k}" for r in RESISTORS for k in range(len(LENGTHS))])
    found = spice.values(output, names)
    sweep = spice.table(folder / "triode.txt", ["v-sweep", "id"])

    w, l = conditions["w"], conditions["l"]
    mu_n_cox, vth = triode_fit(sweep["v-sweep"], sweep["id"], VDS, w, l, corner["vdd"])
    entry = {
        "process": corner["process"], "vdd": float(corner["vdd"]), "temp": float(corner["temp"]),
        "res": corner.get("res", "typ"), "cap": corner.get("cap", "typ"),
        "switch": {
            "r_on_w": found["r_on"] * w,
            "mu_n_cox": mu_n_cox,
            "vth": vth,
            "c_off": found["c_off"] * 1e15 / w,
            "c_g": found["c_g"] * 1e15 / w,
        },
        "gate_capacitor": {
            "vg": steps,
            "c": [found[f"cv{k}"] * 1e15 for k in range(len(steps))],
        },
    }
    entry["gate_capacitor"]["c_vdd"] = entry["gate_capacitor"]["c"][-1]
    entry["gate_capacitor"]["c_zero"] = entry["gate_capacitor"]["c"][0]
    for resistor in RESISTORS:
        ohms = [found[f"{resistor}{k}"] for k in range(len(LENGTHS))]
        heads, per_um, residual = line_fit(LENGTHS, ohms)
        entry[resistor] = {"heads": heads, "per_um": per_um, "residual": residual, "l": list(LENGTHS), "ohm": ohms}

    for value, what in ((found["c_off"], "C_OFF"), (found["c_g"], "C_G"), (found["r_on"], "R_ON")):
        if not value > 0:
            raise spice.SpiceError(f"{corner['name']}: {what} came out {value:g}, not positive")
    check_fit(entry, conditions)
    return entry


def triode_fit(vgs, current, vds, w, l, vdd):
    """(mu_n*Cox, Vth) of ID = mu_n*Cox*W/L*(VGS - Vth - VDS/2)*VDS.

    Vth is the extrapolation of the tangent at the greatest transconductance. The square law
    cannot follow the mobility roll-off above it, so mu_n*Cox is the effective value at VGS = vdd,
    where the switch conducts."""
    vgs = np.asarray(vgs, dtype=float)
    conductance = np.asarray(current, dtype=float) / vds
    if len(vgs) < 5 or np.any(np.diff(vgs) <= 0) or vgs[-1] < vdd - 1e-6:
        raise spice.SpiceError(f"the gate sweep does not rise to {vdd:g} V in steps")
    gm = np.gradient(conductance, vgs)
    peak = int(np.argmax(gm))
    if peak in (0, len(vgs) - 1) or gm[peak] <= 0:
        raise spice.SpiceError("the gate sweep has no transconductance peak inside it")
    vth = vgs[peak] - conductance[peak] / gm[peak] - vds / 2
    overdrive = vdd - vth - vds / 2
    if overdrive <= 0:
        raise spice.SpiceError(f"the fitted threshold {vth:.3f} V is above vdd")
    return float(np.interp(vdd, vgs, conductance) * l / (w * overdrive)), float(vth)


def line_fit(lengths, ohms):
    """(heads, per_um, worst relative residual) of R = heads + per_um * l."""
    per_um, heads = np.polyfit(lengths, ohms, 1)
    residual = max(abs(heads + per_um * length - ohm) / ohm for length, ohm in zip(lengths, ohms))
    return float(heads), float(per_um), float(residual)


def fitted_r_on(entry, conditions):
    """R_ON of the switch from the fitted triode numbers at VGS = vdd and VDS near 0."""
    switch = entry["switch"]
    return 1 / (switch["mu_n_cox"] * conditions["w"] / conditions["l"] * (entry["vdd"] - switch["vth"]))


def check_fit(entry, conditions, limit=FIT_LIMIT):
    measured = entry["switch"]["r_on_w"] / conditions["w"]
    fitted = fitted_r_on(entry, conditions)
    error = fitted / measured - 1
    if not abs(error) <= limit:
        raise TableError(f"the triode fit gives R_ON {fitted:.4g} ohm against {measured:.4g} measured "
                         f"({error:+.1%}, limit {limit:.0%})")
    return error


# TABLE

def _value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return repr(float(f"{value:.7g}"))
    return "[" + ", ".join(_value(item) for item in value) + "]"


UNITS = {
    "r_on_w": "ohm*um, VDS = 10 mV", "mu_n_cox": "A/V^2, effective at VGS = vdd", "vth": "V",
    "c_off": "fF/um, drain to source at 2 GHz", "c_g": "fF/um, on", "c": "fF",
    "c_vdd": "fF, inverted", "c_zero": "fF", "heads": "ohm", "per_um": "ohm/um", "residual": "of the line fit",
    "ohm": "ohm, VDS = 10 mV", "frequency": "Hz", "bias": "ohm, gate and body feed of the off switch",
}


def _lines(table, prefix=""):
    lines = []
    for key, value in table.items():
        if not isinstance(value, dict):
            unit = UNITS.get(key)
            lines.append(f"{key} = {_value(value)}" + (f"  # {unit}" if unit else ""))
    for key, value in table.items():
        if isinstance(value, dict):
            inner = _lines(value, f"{prefix}{key}.")
            lines += inner if inner[:1] == [""] else ["", f"[{prefix}{key}]", *inner]
    return lines


def write_table(kit, entries, path):
    table = {"kit": kit.name, "setup": setup(kit), "corner": entries}
    text = "\n".join([f"# Generated by `{command(kit)}`. Do not edit by hand.", *_lines(table)]) + "\n"
    Path(path).write_text(text)


def table_path(kit):
    return ROOT / kit["characterisation"]


SWITCH_KEYS = ("r_on_w", "mu_n_cox", "vth", "c_off", "c_g")
CAPACITOR_KEYS = ("c_vdd", "c_zero")
RESISTOR_KEYS = ("heads", "per_um")


def load_table(kit):
    """The kit's characterisation, checked against its locked corners and its devices."""
    path = table_path(kit)
    again = f"run `{command(kit)}`"
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TableError(f"{path}: no characterisation table; {again}") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: cannot read the characterisation table ({error}); {again}") from None

    def fail(what):
        raise TableError(f"{path}: {what}; {again}")

    def number(value, where, positive=True):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            fail(f"{where} is not a number")
        if positive and value <= 0:
            fail(f"{where} is {value}, not positive")
        return float(value)

    def numbers(section, keys, where, positive=True):
        if not isinstance(section, dict):
            fail(f"{where} is missing")
        for key in keys:
            if key not in section:
                fail(f"{where} has no {key}")
            number(section[key], f"{where}.{key}", positive)

    if table.get("kit") != kit.name:
        fail(f"the table is for kit {table.get('kit')}, not {kit.name}")
    if table.get("setup") != setup(kit):
        fail("the table was measured on other devices or conditions than the kit now gives")

    corners = table.get("corner")
    if not isinstance(corners, dict):
        fail("the table has no corners")
    for corner in kit.corners():
        name = corner["name"]
        entry = corners.get(name)
        if not isinstance(entry, dict):
            fail(f"the table has no corner {name}")
        locked = (corner["process"], float(corner["vdd"]), float(corner["temp"]), corner.get("res", "typ"), corner.get("cap", "typ"))
        held = tuple(entry.get(key) for key in ("process", "vdd", "temp", "res", "cap"))
        if held != locked:
            fail(f"corner {name} was measured at {held}, not at the locked {locked}")
        numbers(entry.get("switch"), SWITCH_KEYS, f"{name}.switch")
        numbers(entry.get("gate_capacitor"), CAPACITOR_KEYS, f"{name}.gate_capacitor")
        curve = entry["gate_capacitor"]
        if not isinstance(curve.get("vg"), list) or not isinstance(curve.get("c"), list) or len(curve["vg"]) != len(curve["c"]) or len(curve["c"]) < 2:
            fail(f"{name}.gate_capacitor has no C-V curve of equal lengths")
        for k, (vg, c) in enumerate(zip(curve["vg"], curve["c"])):
            number(vg, f"{name}.gate_capacitor.vg[{k}]", positive=False)
            number(c, f"{name}.gate_capacitor.c[{k}]")
        for resistor in RESISTORS:
            numbers(entry.get(resistor), ("per_um",), f"{name}.{resistor}")
            numbers(entry[resistor], ("heads",), f"{name}.{resistor}", positive=False)
            points = entry[resistor]
            if not isinstance(points.get("l"), list) or not isinstance(points.get("ohm"), list) or len(points["l"]) != len(points["ohm"]):
                fail(f"{name}.{resistor} has no points of equal lengths")
            for k, (length, ohm) in enumerate(zip(points["l"], points["ohm"])):
                number(length, f"{name}.{resistor}.l[{k}]")
                number(ohm, f"{name}.{resistor}.ohm[{k}]")
    return table


# COMMAND

def characterise(kit, folder):
    entries = {}
    for corner in kit.corners():
        entries[corner["name"]] = measure(kit, corner, Path(folder) / corner["name"])
    return entries


def summary(entries):
    lines = []
    for name, entry in entries.items():
        switch, capacitor = entry["switch"], entry["gate_capacitor"]
        lines.append(f"{name}: R_ON*W {switch['r_on_w']:.1f} ohm*um, mu_n*Cox {switch['mu_n_cox'] * 1e6:.1f} uA/V^2, "
                     f"Vth {switch['vth']:.3f} V, C_OFF {switch['c_off']:.3f} fF/um, C_G {switch['c_g']:.3f} fF/um, "
                     f"C {capacitor['c_vdd']:.1f} fF at vdd and {capacitor['c_zero']:.1f} fF at 0 V")
        for resistor in RESISTORS:
            line = entry[resistor]
            lines.append(f"{name}: {resistor} {line['heads']:.1f} ohm + {line['per_um']:.1f} ohm/um")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m simstep.characterise",
                                     description="Characterise a kit's switch, gate capacitor and resistors at its locked corners.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--folder", help="run folders (default build/characterise/KIT)")
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        kit = kits.load(arguments.kit)
        folder = Path(arguments.folder or ROOT / "build" / "characterise" / kit.name)
        entries = characterise(kit, folder)
        write_table(kit, entries, table_path(kit))
        load_table(kit)
    except (kits.KitError, spice.SpiceError, TableError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(summary(entries))
    print(f"wrote {table_path(kit).relative_to(ROOT)} in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
