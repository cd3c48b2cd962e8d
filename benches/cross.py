import sys
from pathlib import Path

from simstep import acbench, cross
from simstep import kit as kits


def measure():
    netlist, folder = acbench.environment("SIGNOFF_NETLIST", "SIGNOFF_DIR")
    kit = kits.load("sky130")
    return cross.run(kit, Path(netlist).resolve(), folder,
                     report=lambda name, seconds: print(f"cross: {name} ran in {seconds:.1f} s", file=sys.stderr))


def main():
    return acbench.printed("cross", measure, (kits.KitError,))


if __name__ == "__main__":
    sys.exit(main())
