import argparse
import contextlib
import math
import os
import shutil
import sys
import time
from pathlib import Path

from simstep import kit as kits
from simstep import netlist, spice
from simstep.characterisation import TableError
from simstep.kit import KITS, ROOT

STEPS = (0.5, 1.0, 2.0, 4.0, 8.0)
BAND = ("1e9", "3e9")               # Hz
BAND_LIMITS = (0.1e9, 20e9)         # Hz
MISSED = 3                          # exit status of a run whose own figures miss a row or target


class BuildError(ValueError):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"{self.prog}: {message}", file=sys.stderr)
        sys.exit(2)


# CHECKS

def check_step(text):
    try:
        step = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"the step must be a number of dB, not {text!r}") from None
    if not math.isfinite(step) or step <= 0:
        raise ValueError(f"the step must be above 0 dB, not {text}")
    return step


def check_band(texts):
    try:
        low, high = (float(text) for text in texts)
    except (TypeError, ValueError):
        raise ValueError(f"the band must be two frequencies in Hz, not {' '.join(map(str, texts))}") from None
    for edge in (low, high):
        if not (math.isfinite(edge) and BAND_LIMITS[0] <= edge <= BAND_LIMITS[1]):
            raise ValueError(f"the band edge {edge:g} Hz lies outside {BAND_LIMITS[0]:g} to {BAND_LIMITS[1]:g} Hz")
    if low >= high:
        raise ValueError(f"the band's low edge {low:g} Hz is not below its high edge {high:g} Hz")
    return low, high


def check_correction(text):
    try:
        step = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"--correction-from must be a number of dB, not {text!r}") from None
    if not math.isfinite(step) or step < 0:
        raise ValueError(f"--correction-from must be 0 dB or more, not {text}")
    return step


def known_kits(folder=KITS):
    return sorted(path.stem for path in Path(folder).glob("*.toml") if "_" not in path.stem)


# COMMANDS

def build(arguments):
    """Every view and GDS is written to a scratch folder beside the target and moved in only when all are built,
    so a failure leaves the previous build as it was."""
    kit = kits.load(arguments.kit)
    design = netlist.load_design(kit, arguments.design)
    from simstep.layout import block as tiled_block
    from simstep.layout import cell as tiler
    from simstep.netlist import block as netlisted_block

    target = Path(arguments.out) if arguments.out else ROOT / "build" / kit.name
    origin = f"`simstep build --kit {kit.name} --design {arguments.design}`" if arguments.design else None
    scratch = target.with_name(target.name + ".partial")
    views = scratch / "views"
    kept = f", so {target} is left as it was"
    shutil.rmtree(scratch, ignore_errors=True)
    try:
        with _failing(f"start the build in {scratch}{kept}"):
            views.mkdir(parents=True)
            cells = list(design["cell"].items())
        for name, cell in cells:
            # A cell with a correction pair is also drawn without it, for the phase study of the pair
            for correction in (True, False) if cell.get("correction") else (True,):
                drawn = name if correction else f"{name}_nocorr"
                with _failing(f"build {drawn}{kept}"):
                    (views / f"{drawn}.spice").write_text(netlist.cell_netlist(kit, design, name, correction, origin))
                    tiler.write_gds(kit, design, name, scratch / f"{drawn}.gds", correction)
                print(f"built {drawn}")
        if "order" in design:
            with _failing(f"build att5{kept}"):
                (views / "att5.spice").write_text(netlisted_block.att5_netlist(kit, design, origin))
                tiled_block.write_gds(kit, design, scratch / "att5.gds")
            print("built att5")
        with _failing(f"move the new views and GDS into {target}"):
            _install(scratch, target)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)


@contextlib.contextmanager
def _failing(doing):
    """Any error below becomes one line, because a malformed kit or design can fail anywhere in the tiler."""
    try:
        yield
    except Exception as error:
        said = str(error) if isinstance(error, (kits.KitError, ValueError)) else f"{type(error).__name__}: {error}"
        raise BuildError(f"cannot {doing}: {said}") from error


def _install(scratch, target):
    """Moves the new views folder and GDS into the target; its other contents stay."""
    target.mkdir(parents=True, exist_ok=True)
    built = {path.name for path in scratch.glob("*.gds")}
    for name in sorted(built):
        os.replace(scratch / name, target / name)
    for stale in target.glob("*.gds"):
        if stale.name not in built:
            stale.unlink()
    if (target / "views").exists():
        os.replace(target / "views", scratch / "views.old")
    os.replace(scratch / "views", target / "views")


def characterise(arguments):
    kits.load(arguments.kit)
    from simstep import characterise as study

    if study.main(["--kit", arguments.kit]):
        raise ValueError("the characterisation failed")


def size(arguments):
    if arguments.extracted and not arguments.all:
        raise ValueError("--extracted re-centres the cells of att5 and needs --all")
    steps = STEPS if arguments.all else (check_step(arguments.step),)
    band = check_band(arguments.band)
    correction_from = check_correction(arguments.correction_from)
    kit = kits.load(arguments.kit, arguments.kit_folder or KITS)
    from simstep.sizing import design

    rows = design.locked_rows(kit) if arguments.all else []
    start = time.monotonic()
    folder = Path(arguments.folder) if arguments.folder else ROOT / "build" / "size" / kit.name
    sized = design.size(kit, steps, band, spice=not arguments.no_spice, folder=folder, correction_from=correction_from)
    print(report(sized))
    results = {}
    if arguments.all and arguments.extracted:
        from simstep.sizing import extracted

        for name in sized.design["cell"]:
            results[name] = extracted.recentre_extracted(kit, sized.design, name, folder / "extracted" / name)
            sized.design["cell"][name] = results[name].cell
            print(extracted.summary(name, results[name]))
        extracted.repredict(kit, sized, results, folder)
    missed = design.shortfalls(sized, rows, results)
    if arguments.all:
        output = Path(arguments.output) if arguments.output else ROOT / "designs" / f"att5_{kit.name}.toml"
        if results:
            extracted.write(sized, results, output)
        else:
            design.write(sized, output)
        print(f"wrote {output}" + (" with the misses below" if missed else ""))
    print(f"sized in {time.monotonic() - start:.1f} s")
    if missed:
        print(f"\nMISSED ({len(missed)}): the sizing's own figures miss these locked rows and targets")
        print("\n".join(f"  {line}" for line in missed))
        return MISSED
    return 0


def predict(arguments):
    """The tool's cascade of a design's cells at every sign-off corner, and with --spice ngspice on its schematic."""
    kit = kits.load(arguments.kit)
    design = netlist.load_design(kit, arguments.design)
    from simstep.sizing import block, design as designs, model, optimise, order

    if "order" not in design:
        raise ValueError("the design has no cell order, so there is no block to predict")
    folder = Path(arguments.folder) if arguments.folder else ROOT / "build" / "predict" / kit.name
    table = model.load_table(kit, folder / "supplement")
    corners = optimise.CORNERS
    abcd = order.cell_abcd(kit, table, design, corners)
    figures = {corner: order.block_figures(*order.cascade(abcd, design["order"], corner)) for corner in corners}
    figures["worst"] = order.worst({corner: figures[corner] for corner in corners})
    names = list(block.ACCEPT_FIGURES)
    print(f"{arguments.design or f'designs/att5_{kit.name}.toml'}, order " + ", ".join(design["order"]))
    print("                 " + " ".join(f"{name:>16s}" for name in names))
    for source, row in figures.items():
        print(f"cascade {source:8s} " + " ".join(_cell(row[name]) for name in names))

    missed = []
    for corner in arguments.spice or ():
        compared = block.compare(block.predict(kit, table, design, corner),
                                 block.simulate(kit, design, corner, folder=folder / "block" / corner))
        print(f"ngspice {corner:8s} " + " ".join(_cell(compared["ngspice"][name]) for name in names))
        worst = {name: max(values) for name, values in compared["states"].items()}
        print(f"  largest difference per state at {corner}: S21 {worst['s21_db']:.4f} dB and {worst['s21_deg']:.3f} deg, "
              f"S11 {worst['s11_db']:.3f} dB, S22 {worst['s22_db']:.3f} dB")
        missed += [f"{corner} {what}" + ("" if state is None else f" state {state}") + f": {value:.4f} from ngspice"
                   for what, state, value in block.misses(compared)]

    missed += designs.row_misses(figures["worst"], designs.locked_rows(kit))
    if missed:
        print(f"MISSED ({len(missed)}):", *missed, sep="\n  ")
        return MISSED
    return 0


def _cell(value):
    return f"{value:16d}" if isinstance(value, int) else f"{value:16.4f}"


# REPORT

def _shape(key, shape):
    if shape["series"] == shape["parallel"] == 0:
        return f"no {key} array"
    return f"{key} {shape['series']} in series x {shape['parallel']} in parallel"


def report(sized):
    from simstep.sizing import design

    frequencies = sized.frequencies
    edges = (frequencies[0], frequencies[2])
    lines = []
    for name, cell in sized.design["cell"].items():
        entry = sized.studies[name]
        lines += [f"{name}: {entry['reason']}",
                  "  arrays: " + ", ".join(_shape(key, cell[key]) for key in ("series", "bridge", "arm", "shunt") if key in cell)
                  + f" of {cell['segment_l']:.3f} um segments",
                  "  switches: " + ", ".join(f"{key[2:]} {cell[key]:g} um" for key in ("w_bypass", "w_pad", "w_shunt")
                                             if key in cell)
                  + (f", correction pair {cell['correction_w']:g} um" if cell.get("correction") else "")]
        lines.append("  study:   form            step error  step range (dB)  ref loss  phase step   S11")
        for variant, result in entry["results"].items():
            worst = result.worst
            lines.append(f"           {variant:15s} {worst['step_error_db']:7.3f} dB  {worst['step_low_db']:6.3f} to "
                         f"{worst['step_high_db']:6.3f}  {worst['ref_il_db']:5.2f} dB  {worst['phase_step_deg']:6.2f} deg  "
                         f"{worst['s11_db']:6.1f} dB" + ("  chosen" if variant == entry["chosen"] else ""))
        simulated = sized.spice.get(name)
        lines.append("  corner   GHz   step dB  ref loss dB  phase deg  S11 dB"
                     + ("   ngspice: step  ref loss  phase   S11" if simulated else ""))
        for corner, figures in sized.prediction[name].items():
            for k, frequency in enumerate(frequencies):
                if frequency not in edges:
                    continue
                row = (f"  {corner:8s} {frequency / 1e9:4.2f}  {figures['step_db'][k]:7.3f}  {figures['ref_il_db'][k]:11.3f}  "
                       f"{figures['phase_step_deg'][k]:9.2f}  {figures['s11_db'][k]:6.1f}")
                if simulated:
                    other = simulated[corner]
                    row += (f"            {other['step_db'][k]:6.3f}  {other['ref_il_db'][k]:8.3f}  "
                            f"{other['phase_step_deg'][k]:5.2f}  {other['s11_db'][k]:5.1f}")
                lines.append(row)
        if name in sized.recentred:
            moved = sized.recentred[name]
            lines.append(f"  ngspice re-centring on the step at tt and {frequencies[1] / 1e9:g} GHz, target "
                         f"{moved.target_db:.3f} dB: " + ", ".join(f"{l:.3f} um {step:.3f} dB" for l, step in moved.trials)
                         + ("" if moved.reached else " (target not reached)"))
        if name in sized.comparison:
            worst_db = max(error["db"] for states in sized.comparison[name].values() for error in states.values())
            worst_deg = max(error["deg"] for states in sized.comparison[name].values() for error in states.values())
            lines.append(f"  prediction against ngspice: {worst_db:.3f} dB and {worst_deg:.2f} deg at worst")
        lines.append("")

    bias = sized.bias
    lines.append(f"R_gate {bias['r_gate'] / 1e3:.2f} kohm ({bias['r_gate_l']:.3f} um), sized on {bias['node']} "
                 f"({bias['node_c_ff']:.0f} fF with wiring): settling {bias['settle_ns']:.1f} ns at tt ({bias['transition']}), "
                 f"{bias['reactance_ratio']:.1f} times the gate reactance at 1 GHz")
    lines.append(f"  the smallest gate, {bias['least_ratio'][0]}, sees {bias['least_ratio'][1]:.1f} times its reactance at 1 GHz")
    lines.append(f"R_body, R_well, R_cap {bias['r_body'] / 1e3:.2f} kohm ({bias['r_body_l']:.3f} um)")

    lines += ["", "Corner table (step at tt, ss_hot, ff_cold at the band edges; spread against 0.1 dB + 2 % of the step):"]
    for source, figures in (("model", sized.prediction), ("ngspice", sized.spice)):
        if not figures:
            continue
        for name, row in design.corner_table(figures, frequencies, edges).items():
            steps = "  ".join(f"{corner} {row['steps'][corner][0]:.3f}/{row['steps'][corner][1]:.3f}" for corner in row["steps"])
            target = design.spread_target(sized.design["cell"][name]["step_db"])
            lines.append(f"  {source:8s} {name:10s} {steps}  spread {row['spread']:.3f} dB against {target:.3f}"
                         + ("" if row["spread"] < target else "  MISSED"))
        if len(sized.design["cell"]) > 1:
            total = design.state31(figures, frequencies, edges)
            sums = "  ".join(f"{corner} {values[0]:.3f}/{values[1]:.3f}" for corner, values in total["sums"].items())
            lines.append(f"  {source:8s} state 31   {sums}  spread {total['spread']:.3f} dB against {design.STATE31_TARGET}"
                         + ("" if total["spread"] < design.STATE31_TARGET else "  MISSED"))
            least = min(min(values) for values in total["sums"].values())
            lines.append(f"  {source:8s} state 31 sum at least {least:.3f} dB against the {design.RANGE_DB} dB range"
                         + ("" if least >= design.RANGE_DB else "  MISSED"))
    if sized.comparison:
        lines.append("")
        if sized.misses:
            for cell, corner, state, db, deg in sized.misses:
                lines.append(f"MISS {cell} {corner} {state}: prediction {db:.3f} dB and {deg:.2f} deg from ngspice")
        else:
            lines.append("prediction within 0.05 dB and 0.5 deg of ngspice in every cell, state and corner")
    if sized.block:
        lines += ["", "Cell order, rfin to rfout: " + ", ".join(sized.design["order"]),
                  "  block predicted at its worst corner (schematic, no layout): "
                  + ", ".join(f"{name} {value:.3f}" if isinstance(value, float) else f"{name} {value}"
                              for name, value in sized.block.items())]
    return "\n".join(lines)


def main(argv=None):
    from simstep.sizing import study

    parser = Parser(prog="simstep", description="Sizing tool and cell compiler for the att5 step attenuator.")
    commands = parser.add_subparsers(title="commands", dest="command", parser_class=Parser)
    kit_help = f"kit name, one of: {', '.join(known_kits()) or 'none'}"

    command = commands.add_parser("build", help="write the schematics and layouts of a design's cells under build/KIT")
    command.add_argument("--kit", required=True, help=kit_help)
    command.add_argument("--design", metavar="FILE", help="design to build (default designs/att5_KIT.toml)")
    command.add_argument("--out", metavar="FOLDER", help="folder of the views and GDS (default build/KIT)")
    command.set_defaults(action=build)

    command = commands.add_parser("characterise", help="characterise a kit's switch and resistors with ngspice")
    command.add_argument("--kit", required=True, help=kit_help)
    command.set_defaults(action=characterise)

    command = commands.add_parser("predict", help="print the tool's block figures of a design, at every corner and "
                                  "against ngspice on its schematic")
    command.add_argument("--kit", required=True, help=kit_help)
    command.add_argument("--design", metavar="FILE", help="design to predict (default designs/att5_KIT.toml)")
    command.add_argument("--spice", nargs="+", metavar="CORNER", help="corners at which to run ngspice on the schematic")
    command.add_argument("--folder", help=argparse.SUPPRESS)
    command.set_defaults(action=predict)

    command = commands.add_parser("size", help="size one step, or the five steps of att5 and write designs/att5_KIT.toml")
    which = command.add_mutually_exclusive_group(required=True)
    which.add_argument("--step", help="step in dB")
    which.add_argument("--all", action="store_true", help="size every step of att5 and write the design")
    command.add_argument("--band", nargs=2, default=list(BAND), metavar=("LOW", "HIGH"),
                         help=f"band edges in Hz (default {' '.join(BAND)})")
    command.add_argument("--kit", required=True, help=kit_help)
    command.add_argument("--no-spice", action="store_true", help="skip the ngspice re-centring pass")
    command.add_argument("--extracted", action="store_true",
                         help="with --all, re-centre each cell on its extracted layout at tt after the schematic pass")
    command.add_argument("--correction-from", default=f"{study.CORRECTION_FROM:g}", metavar="DB",
                         help="least step in dB whose forms are studied with the correction pair (default %(default)s)")
    command.add_argument("--output", help=argparse.SUPPRESS)
    command.add_argument("--folder", help=argparse.SUPPRESS)
    command.add_argument("--kit-folder", help=argparse.SUPPRESS)
    command.set_defaults(action=size)

    arguments = parser.parse_args(argv)
    if arguments.command is None:
        parser.print_help(sys.stderr)
        print(f"{parser.prog}: a command is required", file=sys.stderr)
        return 2
    try:
        return arguments.action(arguments) or 0
    except (kits.KitError, ValueError, spice.SpiceError, TableError) as error:
        print(f"simstep: {' '.join(str(error).split())}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
