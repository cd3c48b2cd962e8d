import pytest

from simstep import drawn, netlist, spice
from simstep import kit as kits
from simstep.sizing import model, verify

KIT = kits.load("sky130")
DESIGN = netlist.load_design(KIT)
FREQUENCIES = (1e9, 2e9, 3e9)
LIMIT_DB = 0.01             # the model against ngspice on the same primitives, |S21|
LIMIT_DEG = 0.1


@pytest.fixture(scope="module")
def table():
    return model.load_drawn(KIT)


# The model joins the table's primitives at the cell's nodes; ngspice joins the extracted primitives themselves. They
# differ only by the table's interpolation in length and frequency, and step4db's arrays of 4.93 um lie outside the
# table's array lengths, so its rest is extrapolated.
@pytest.mark.parametrize("name", ["step4db", "step8db"])
def test_the_model_matches_ngspice_on_a_cell_of_extracted_primitives(name, table, tmp_path):
    text = drawn.cell_of_primitives(KIT, DESIGN, name, tmp_path)
    corner = next(corner for corner in KIT.corners() if corner["name"] == "ss_hot")
    simulated = verify.networks(spice.run(verify.two_port_deck(KIT, text, f"{name}_primitives", corner, FREQUENCIES),
                                          tmp_path / "ac"), FREQUENCIES)
    predicted = model.predict(KIT, table, DESIGN["cell"][name], corners=["ss_hot"], frequencies=FREQUENCIES,
                              bias=DESIGN["bias"], ground=False)["ss_hot"]
    for state in ("ref", "att"):
        db, deg = verify.errors(predicted[state], simulated[state])
        assert db <= LIMIT_DB and deg <= LIMIT_DEG, (state, db, deg)


def test_a_wrong_primitive_is_told_apart(table, tmp_path):
    """The same comparison with the bypass switch of step8db one finger narrower in the netlist misses."""
    design = {**DESIGN, "cell": {**DESIGN["cell"], "step8db": {**DESIGN["cell"]["step8db"]}}}
    design["cell"]["step8db"]["w_bypass"] -= KIT["switch"]["finger_w"]
    text = drawn.cell_of_primitives(KIT, design, "step8db", tmp_path)
    corner = next(corner for corner in KIT.corners() if corner["name"] == "ss_hot")
    simulated = verify.networks(spice.run(verify.two_port_deck(KIT, text, "step8db_primitives", corner, FREQUENCIES),
                                          tmp_path / "ac"), FREQUENCIES)
    predicted = model.predict(KIT, table, DESIGN["cell"]["step8db"], corners=["ss_hot"], frequencies=FREQUENCIES,
                              bias=DESIGN["bias"], ground=False)["ss_hot"]
    worst = max(verify.errors(predicted[state], simulated[state])[0] for state in ("ref", "att"))
    assert worst > 2 * LIMIT_DB
