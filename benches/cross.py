import sys
from pathlib import Path

from simstep import acbench, cross
from simstep import kit as kits


def main():
    try:
        netlist, folder = acbench.environment("SIGNOFF_NETLIST", "SIGNOFF_DIR")
        kit = kits.load("sky130")
        figures = cross.run(kit, Path(netlist).resolve(), folder,
                            report=lambda name, seconds: print(f"cross: {name} ran in {seconds:.1f} s", file=sys.stderr))
    except (acbench.BenchError, kits.KitError) as error:
        print(f"cross: {error}", file=sys.stderr)
        return 1
    except Exception as error:  # one line for signoff's log in place of a traceback
        print(f"cross: {type(error).__name__}: {error}".replace("\n", " "), file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
