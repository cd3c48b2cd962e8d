import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np

from simstep import kit as kits
from simstep import spice
from simstep.characterisation import (FIT_BELOW_VDD, FREQUENCY, HELD_VDS, LENGTHS, RESISTORS, VDS, TableError, command,
                                      load_table, setup, table_path)
from simstep.junction import junction
from simstep.kit import ROOT

SWEEP_STEP = 0.01           # V, gate sweep of the triode fit
CV_STEP = 0.1               # V, gate capacitor C-V
FIT_LIMIT = 0.10            # relative, triode law against the held-out R_ON
LEAST_FIT_POINTS = 5
SWEEP_FILE = "triode.txt"


def gate_steps(vdd):
    steps = [round(k * CV_STEP, 6) for k in range(int(math.floor(vdd / CV_STEP + 1e-9)) + 1)]
    if abs(steps[-1] - vdd) > 1e-9:
        steps.append(vdd)
    return steps


# DECK

def junction_words(kit, w, nf):
    """Drain and source areas as the tiler draws them; without them the junction capacitance jumps with solver noise."""
    return " ".join(f"{key}={value:g}" for key, value in junction(kit, w / nf, nf).items())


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
        "* ON SWITCH, SMALL SIGNAL AT VDS = 0",
        f"xon on_d on_g 0 0 {switch}",
        "von_d on_d 0 dc 0 ac 1",
        "von_g on_g 0 dc {vdd}",
        "",
        "* ON SWITCH, TRIODE SWEEP",
        f"xsweep sweep_d sweep_g 0 0 {switch}",
        f"vsweep_d sweep_d 0 dc {VDS}",
        "vsweep_g sweep_g 0 dc {vdd}",
        "",
        "* ON SWITCH AT THE HELD-OUT DRAIN BIAS",
        f"xheld held_d held_g 0 0 {switch}",
        f"vheld_d held_d 0 dc {HELD_VDS}",
        "vheld_g held_g 0 dc {vdd}",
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
        f"let r_held = {HELD_VDS}/(-i(vheld_d))",
        "print r_held",
        *[f"let {r}{k} = {VDS}/(-i(v{r}{k}))" for r in RESISTORS for k in range(len(LENGTHS))],
        *[f"print {r}{k}" for r in RESISTORS for k in range(len(LENGTHS))],
        "ac lin 1 1 1",
        "let r_on = 1/real(-i(von_d))",
        "print r_on",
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
        f"dc vsweep_g 0 {vdd:g} {SWEEP_STEP:g}",
        "let id = -i(vsweep_d)",
        f"wrdata {SWEEP_FILE} id",
    ]
    return "\n".join(lines + ["", ".control", *control, ".endc", ".end", ""])


# MEASUREMENT

def measure(kit, corner, folder):
    """One ngspice run of a corner, reduced to its table entry."""
    folder = Path(folder)
    output = spice.run(deck(kit, corner), folder, outputs=(SWEEP_FILE,))
    return reduce_run(kit, corner, output, folder / SWEEP_FILE)


def reduce_run(kit, corner, output, sweep_path):
    """The table entry of a corner from what ngspice printed and the triode sweep it wrote."""
    conditions = setup(kit)
    steps = gate_steps(corner["vdd"])
    names = (["r_on", "r_held", "c_off", "c_g"] + [f"cv{k}" for k in range(len(steps))]
             + [f"{r}{k}" for r in RESISTORS for k in range(len(LENGTHS))])
    found = spice.values(output, names)
    check_positive(corner["name"], found)
    sweep = spice.table(sweep_path, ["v-sweep", "id"])

    w, l = conditions["w"], conditions["l"]
    mu_n_cox, vth = triode_fit(sweep["v-sweep"], sweep["id"], VDS, w, l, corner["vdd"])
    res, cap = spice.passives(corner)
    entry = {
        "process": corner["process"], "vdd": float(corner["vdd"]), "temp": float(corner["temp"]),
        "res": res, "cap": cap,
        "switch": {
            "r_on_w": found["r_on"] * w,
            "r_held_w": found["r_held"] * w,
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
    check_fit(entry, conditions)
    return entry


def check_positive(corner_name, found):
    """Refuses a corner whose on resistances or capacitances came out zero, negative or not at all."""
    for key, what in (("c_off", "C_OFF"), ("c_g", "C_G"), ("r_on", "R_ON"), ("r_held", f"R_ON at {HELD_VDS:g} V")):
        value = found.get(key, math.nan)
        if not value > 0:
            raise spice.SpiceError(f"{corner_name}: {what} came out {value:g}, not positive")


def triode_fit(vgs, current, vds, w, l, vdd, below=FIT_BELOW_VDD):
    """(mu_n*Cox, Vth) of ID = mu_n*Cox*W/L*(VGS - Vth - VDS/2)*VDS on the sweep short of vdd.

    Vth is the extrapolation of the tangent at the greatest transconductance, and mu_n*Cox the least-squares
    slope with that Vth over the window `below` vdd. Vth is not fitted in the window as well, because the
    mobility roll-off there puts the line's intercept below 0 V at tt and ff_cold."""
    vgs = np.asarray(vgs, dtype=float)
    conductance = np.asarray(current, dtype=float) / vds
    if vgs.shape != conductance.shape or not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(conductance))):
        raise spice.SpiceError("the gate sweep holds a column of another length or values that are not numbers")
    top = vdd - below[1]
    if len(vgs) < 5 or np.any(np.diff(vgs) <= 0) or vgs[-1] < top - 1e-6:
        raise spice.SpiceError(f"the gate sweep does not rise to {top:g} V in steps")
    fitted = vgs <= top + 1e-6
    vgs, conductance = vgs[fitted], conductance[fitted]

    gm = np.gradient(conductance, vgs)
    peak = int(np.argmax(gm))
    if peak in (0, len(vgs) - 1) or gm[peak] <= 0:
        raise spice.SpiceError("the gate sweep has no transconductance peak inside it")
    vth = vgs[peak] - conductance[peak] / gm[peak] - vds / 2

    window = vgs >= vdd - below[0] - 1e-6
    if window.sum() < LEAST_FIT_POINTS:
        raise spice.SpiceError(f"the gate sweep has fewer than {LEAST_FIT_POINTS} points from {vdd - below[0]:g} to {top:g} V")
    overdrive = vgs[window] - vth - vds / 2
    if not np.all(overdrive > 0):
        raise spice.SpiceError(f"the fitted threshold {vth:.3f} V reaches into the window from {vdd - below[0]:g} V")
    slope = float(np.sum(conductance[window] * overdrive) / np.sum(overdrive**2))
    return slope * l / w, float(vth)


def line_fit(lengths, ohms):
    """(heads, per_um, worst relative residual) of R = heads + per_um * l."""
    per_um, heads = np.polyfit(lengths, ohms, 1)
    residual = max(abs(heads + per_um * length - ohm) / ohm for length, ohm in zip(lengths, ohms))
    return float(heads), float(per_um), float(residual)


def cross_check(what, value, reference, limit):
    """Relative error of a figure against an independent reference, refused past the limit."""
    for number in (value, reference):
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
            raise TableError(f"{what}: {number!r} is not a number")
    if reference == 0:
        raise TableError(f"{what}: the reference is zero")
    error = value / reference - 1
    if not abs(error) <= limit:
        raise TableError(f"{what} is {value:.4g} against {reference:.4g} ({error:+.1%}, limit {limit:.0%})")
    return error


def held_r_on_w(entry, conditions):
    """R_ON*W at VGS = vdd and the held-out VDS by the fitted triode law."""
    switch = entry["switch"]

    # The held-out figure is VDS/ID, so it is held to the large-signal form with VDS/2, not to the slope's VDS.
    return conditions["l"] / (switch["mu_n_cox"] * (entry["vdd"] - switch["vth"] - conditions["held_vds"] / 2))


def check_fit(entry, conditions, limit=FIT_LIMIT):
    """Relative error of the triode law at the point held out of the fit, VGS = vdd and the second VDS."""
    return cross_check(f"the triode law's R_ON*W at VGS = vdd and VDS = {conditions['held_vds'] * 1e3:g} mV",
                       held_r_on_w(entry, conditions), entry["switch"]["r_held_w"], limit)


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
    "r_on_w": "ohm*um, small-signal at VDS = 0", "r_held_w": "ohm*um, VDS = 50 mV, held out of the fit",
    "mu_n_cox": "A/V^2, fitted below vdd", "vth": "V", "vds": "V, triode sweep and resistors",
    "held_vds": "V, on switch held out of the fit", "fit_below_vdd": "V, gate window of the mu_n*Cox fit",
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


# COMMAND

def characterise(kit, folder):
    entries = {}
    for corner in kit.corners():
        entries[corner["name"]] = measure(kit, corner, Path(folder) / corner["name"])
    return entries


def summary(kit, entries):
    conditions = setup(kit)
    lines = []
    for name, entry in entries.items():
        switch, capacitor = entry["switch"], entry["gate_capacitor"]
        lines.append(f"{name}: R_ON*W {switch['r_on_w']:.1f} ohm*um, mu_n*Cox {switch['mu_n_cox'] * 1e6:.1f} uA/V^2, "
                     f"Vth {switch['vth']:.3f} V, C_OFF {switch['c_off']:.3f} fF/um, C_G {switch['c_g']:.3f} fF/um, "
                     f"C {capacitor['c_vdd']:.1f} fF at vdd and {capacitor['c_zero']:.1f} fF at 0 V")
        lines.append(f"{name}: triode law at VGS = vdd, VDS = {HELD_VDS * 1e3:g} mV {held_r_on_w(entry, conditions):.1f} "
                     f"ohm*um against {switch['r_held_w']:.1f} measured ({check_fit(entry, conditions):+.2%})")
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
    print(summary(kit, entries))
    print(f"wrote {table_path(kit).relative_to(ROOT)} in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
