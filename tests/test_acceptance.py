import time

import pytest

from simstep import kit as kits
from simstep import netlist
from simstep.sizing import model, verify

KIT = kits.load("sky130")
DESIGN = netlist.load_design(KIT)
CELLS = sorted(DESIGN["cell"])
FREQUENCIES = (1e9, 1.5e9, 2e9, 2.5e9, 3e9)


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    return model.load_table(KIT, tmp_path_factory.mktemp("supplement"))


def test_design_holds_cells():
    assert CELLS, "the committed design holds no cell"


@pytest.mark.parametrize("name", CELLS)
def test_prediction_holds_to_ngspice_at_every_corner(table, name, tmp_path):
    start = time.monotonic()
    simulated = verify.simulate(KIT, DESIGN, name, frequencies=FREQUENCIES, folder=tmp_path)
    simulation = time.monotonic() - start
    predicted = model.predict(KIT, table, DESIGN["cell"][name], frequencies=FREQUENCIES, bias=DESIGN["bias"])
    comparison = verify.compare(predicted, simulated)

    assert set(comparison) == {corner["name"] for corner in KIT.corners()}
    lines = [f"{name} {corner} {state}: {error['db']:.4f} dB, {error['deg']:.3f} deg"
             for corner, states in comparison.items() for state, error in states.items()]
    print("\n".join(lines + [f"{name}: ngspice {simulation:.1f} s for {len(comparison)} corners"]))
    missed = verify.misses({name: comparison})
    assert not missed, "outside 0.05 dB or 0.5 deg:\n" + "\n".join(lines)
