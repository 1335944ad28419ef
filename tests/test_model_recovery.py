import math

import pytest

from model.recovery import recovery_time, settled_fraction


def test_one_pole_known_answer():
    assert recovery_time([40e-9]) == pytest.approx(40e-9 * math.log(1 / (1 - 10 ** (-0.5 / 20))), rel=1e-6)


def test_settled_fraction_is_the_product():
    t = 50e-9
    expected = (1 - math.exp(-t / 20e-9)) * (1 - math.exp(-t / 30e-9))
    assert settled_fraction(t, [20e-9, 30e-9]) == pytest.approx(expected)
    assert settled_fraction(t, [30e-9, 20e-9]) == pytest.approx(expected)


def test_every_mechanism_lengthens_the_recovery():
    alone = recovery_time([30e-9])
    both = recovery_time([30e-9, 10e-9])
    assert both > alone
    assert recovery_time([10e-9, 30e-9]) == pytest.approx(both)
    assert recovery_time([30e-9, 10e-9], band_db=1.0) < both


def test_missing_or_garbled_time_constants():
    with pytest.raises(ValueError):
        recovery_time([])
    with pytest.raises(ValueError):
        recovery_time([20e-9, -1e-9])
    with pytest.raises(ValueError):
        recovery_time([20e-9, float("nan")])
    with pytest.raises(TypeError):
        recovery_time([20e-9, "30n"])
