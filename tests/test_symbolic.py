import math

import pytest

from simstep import pads
from simstep.sizing import symbolic

EXACT = 1e-9
STEPS = (0.5, 1.0, 2.0, 3.0, 4.0, 8.0, 15.5)


@pytest.mark.parametrize("form", sorted(symbolic.NETWORKS))
@pytest.mark.parametrize("step", STEPS)
def test_closed_form_pads_are_the_symbolic_matched_pads(form, step):
    misses = symbolic.check(form, step)
    assert max(misses.values()) < EXACT, misses


def test_symbolic_pi_and_t_at_3db_by_hand():
    values = {**symbolic.evaluate("pi", 3.0), **symbolic.evaluate("t", 3.0)}
    assert values["rs"] == pytest.approx(17.6, abs=0.05) and values["rp"] == pytest.approx(292.4, abs=0.05)
    assert values["r1"] == pytest.approx(8.55, abs=0.005) and values["r2"] == pytest.approx(141.9, abs=0.05)


@pytest.mark.parametrize("scale", [1.01, 0.99])
@pytest.mark.parametrize("form, name", [("pi", "rs"), ("pi", "rp"), ("t", "r1"), ("t", "r2")])
def test_a_value_one_percent_off_is_caught(form, name, scale):
    values = dict(symbolic.NETWORKS[form][0](8.0))
    values[name] *= scale
    misses = symbolic.check(form, 8.0, values=values)
    assert misses["values"] == pytest.approx(0.01, rel=1e-6)
    assert max(misses["impedance"], misses["ratio"]) > 1e-3


def test_symbolic_ratio_is_the_pad_loss_between_ports():
    values = pads.pi_pad(6.0)
    impedance, ratio, symbols = symbolic.equations("pi")
    at = {symbols["Rs"]: values["rs"], symbols["Rp"]: values["rp"], symbols["Z0"]: 50.0}
    assert -20 * math.log10(float(ratio.subs(at))) == pytest.approx(pads.pad_loss_db(values["rs"], values["rp"]), abs=1e-9)


def test_unknown_form_and_wrong_keys_fail():
    with pytest.raises(ValueError, match="form"):
        symbolic.check("tee", 3.0)
    with pytest.raises(ValueError, match="takes"):
        symbolic.check("pi", 3.0, values={"r1": 8.55, "r2": 141.9})
