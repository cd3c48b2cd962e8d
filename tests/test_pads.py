import pytest

from simstep import pads


def test_pi_pad_3db_by_hand():
    values = pads.pi_pad(3)
    assert values["rs"] == pytest.approx(17.6, abs=0.05)
    assert values["rp"] == pytest.approx(292.4, abs=0.05)


def test_t_pad_3db_by_hand():
    values = pads.t_pad(3)
    assert values["r1"] == pytest.approx(8.55, abs=0.005)
    assert values["r2"] == pytest.approx(141.9, abs=0.05)


def test_pi_pad_8db_by_hand():
    values = pads.pi_pad(8)
    assert values["rs"] == pytest.approx(52.8, abs=0.05)
    assert values["rp"] == pytest.approx(116.1, abs=0.1)


def test_bridged_t_pad_8db_by_hand():
    values = pads.bridged_t_pad(8)
    assert values["rb"] == pytest.approx(75.6, abs=0.05)
    assert values["rsh"] == pytest.approx(33.1, abs=0.05)


@pytest.mark.parametrize("step", [1, 3, 8])
def test_pi_pad_gives_its_step_between_ports(step):
    assert pads.pad_loss_db(**pads.pi_pad(step)) == pytest.approx(step, abs=1e-9)


def test_pad_loss_tells_series_from_shunt():
    values = pads.pi_pad(8)
    more_series = pads.pad_loss_db(values["rs"] * 1.1, values["rp"])
    more_shunt = pads.pad_loss_db(values["rs"], values["rp"] * 1.1)
    assert more_series > 8 > more_shunt


@pytest.mark.parametrize("step", [0, -1, float("nan")])
def test_pad_refuses_a_step_that_is_not_positive(step):
    with pytest.raises(ValueError):
        pads.pi_pad(step)
