import cmath
import math

import pytest

from measure.rf import gain_db, image_rejection_db, s11_db, worst_drop_db, zin


def test_gain_of_twenty_times_in_both_directions():
    assert gain_db(0.2 * cmath.exp(1.1j), 0.01j) == pytest.approx(26.0206, abs=1e-3)
    assert gain_db(0.01j, 0.2) == pytest.approx(-26.0206, abs=1e-3)


def test_gain_refuses_zero_and_nan():
    with pytest.raises(ValueError):
        gain_db(0.1, 0.0)
    with pytest.raises(ValueError):
        gain_db(complex(math.nan, 0.0), 0.1)
    with pytest.raises(ValueError):
        gain_db(None, 0.1)


def test_zin_of_a_lagging_current():
    assert zin(1.0, 0.01 * cmath.exp(-0.5j)) == pytest.approx(100 * cmath.exp(0.5j))
    with pytest.raises(ValueError):
        zin(1.0, 0.0)


def test_s11_of_matched_and_mismatched_loads():
    current = 0.004 * cmath.exp(0.3j)
    assert s11_db(50.0 * current, current) < -60
    assert s11_db(100.0 * current, current) == pytest.approx(-9.542, abs=1e-3)
    assert s11_db(25.0 * current, current) == pytest.approx(-9.542, abs=1e-3)
    assert s11_db((50 + 50j) * current, current) == pytest.approx(-6.990, abs=1e-3)
    assert s11_db(100.0 * current, current, z0=100.0) < -60


def test_s11_refuses_current_out_of_the_port():
    current = 0.004 * cmath.exp(0.3j)
    with pytest.raises(ValueError, match="current into the port"):
        s11_db(100.0 * current, -current)


def test_s11_refuses_nan_and_zero():
    with pytest.raises(ValueError):
        s11_db(complex(0.1, math.nan), 0.002)
    with pytest.raises(ValueError):
        s11_db(0.1, 0.0)


def test_image_rejection_above_and_below_the_lo():
    i_out = 0.03 * cmath.exp(0.7j)
    gain, error = 0.9, math.radians(2.0)
    q_leading = 1j * gain * cmath.exp(1j * error) * i_out
    expected = 10 * math.log10(
        (1 + 2 * gain * math.cos(error) + gain**2) / (1 - 2 * gain * math.cos(error) + gain**2)
    )
    assert expected == pytest.approx(25.1, abs=0.1)
    assert image_rejection_db(i_out, q_leading) == pytest.approx(expected, abs=1e-6)

    # a tone below the lo swaps the sidebands
    q_lagging = -1j * gain * cmath.exp(1j * error) * i_out
    assert image_rejection_db(i_out, q_lagging) == pytest.approx(-expected, abs=1e-6)


def test_image_rejection_of_ideal_quadrature():
    assert image_rejection_db(0.01, 0.01j) > 100
    assert image_rejection_db(0.01, -0.01j) < -100
    with pytest.raises(ValueError):
        image_rejection_db(0.0, 0.0)
    with pytest.raises(ValueError):
        image_rejection_db(math.nan, 0.01j)


def test_worst_drop_picks_the_largest_in_either_order():
    assert worst_drop_db({"blocker_above": 0.4, "blocker_below": 1.3}) == (1.3, "blocker_below")
    assert worst_drop_db({"blocker_above": 1.3, "blocker_below": 0.4}) == (1.3, "blocker_above")
    assert worst_drop_db([0.2, -0.1, 0.9]) == (0.9, 2)
    assert worst_drop_db([0.9, -0.1, 0.2]) == (0.9, 0)


def test_worst_drop_refuses_empty_and_garbled():
    with pytest.raises(ValueError):
        worst_drop_db({})
    with pytest.raises(ValueError):
        worst_drop_db([0.5, math.nan])
    with pytest.raises(ValueError):
        worst_drop_db({"tt": "n/a"})
    with pytest.raises(ValueError):
        worst_drop_db(None)
