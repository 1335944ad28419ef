import numpy as np
import pytest
from scipy.optimize import brentq

from measure.response import bandwidth_3db, single_pole_fit

TONES = np.arange(1, 7) * 5e6
LIMIT = 8e6


def single_pole(f, h0, f_pole):
    return h0 / (1 + 1j * f / f_pole)


def test_seven_megahertz_pole_from_five_to_thirty():
    h = single_pole(TONES, 20.0, 7e6)
    h0, f_pole = single_pole_fit(TONES, h)
    assert h0 == pytest.approx(20.0, rel=1e-6)
    assert f_pole == pytest.approx(7e6, rel=1e-6)

    # referred to the 5 MHz tone instead of h0 the same data would read 9.9 MHz
    assert bandwidth_3db(TONES, h, h0) == pytest.approx(7e6, rel=0.01)
    assert bandwidth_3db(TONES, h, abs(h[0])) == pytest.approx(9.9e6, rel=0.02)


def test_narrow_response_does_not_pass_eight_megahertz():
    h = single_pole(TONES, 20.0, 3.7e6)
    h0, f_pole = single_pole_fit(TONES, h)
    assert f_pole == pytest.approx(3.7e6, rel=1e-6)
    assert f_pole < LIMIT
    with pytest.raises(ValueError, match="below the lowest tone"):
        bandwidth_3db(TONES, h, h0)


def test_fit_uses_points_above_minus_three_db_only():
    feedback_pole = 40e6
    h = single_pole(TONES, 11.0, 13e6) / (1 + 1j * TONES / feedback_pole)
    h0, f_pole = single_pole_fit(TONES, h)
    def shape(f):
        return abs(single_pole(f, 1.0, 13e6) / (1 + 1j * f / feedback_pole))

    corner = brentq(lambda f: shape(f) - 0.5**0.5, 1e6, 1e8)
    assert h0 == pytest.approx(11.0, rel=0.01)
    assert f_pole == pytest.approx(corner, rel=0.01)
    assert bandwidth_3db(TONES, h, h0) == pytest.approx(corner, rel=0.03)


def test_order_of_points_does_not_matter():
    h = single_pole(TONES, 5.0, 12e6)
    order = [3, 0, 5, 1, 4, 2]
    assert single_pole_fit(TONES[order], h[order]) == pytest.approx((5.0, 12e6), rel=1e-6)
    assert bandwidth_3db(TONES[::-1], h[::-1], 5.0) == bandwidth_3db(TONES, h, 5.0)


def test_bandwidth_interpolates_in_log_magnitude():
    f = np.array([10e6, 20e6])
    h = np.array([1.0, 0.5])
    expected = 10e6 + 10e6 * np.log(2**0.5) / np.log(2)
    assert bandwidth_3db(f, h, 1.0) == pytest.approx(expected, rel=1e-9)


def test_bandwidth_beyond_the_last_tone_fails():
    h = single_pole(TONES, 20.0, 60e6)
    with pytest.raises(ValueError, match="stays above"):
        bandwidth_3db(TONES, h, 20.0)


def test_rising_response_fails_the_fit():
    with pytest.raises(ValueError, match="single pole"):
        single_pole_fit(TONES, np.linspace(1.0, 2.0, TONES.size))


def test_nan_empty_and_garbled_fail():
    h = single_pole(TONES, 20.0, 7e6)
    with pytest.raises(ValueError):
        single_pole_fit([], [])
    with pytest.raises(ValueError, match="NaN"):
        single_pole_fit(TONES, np.where(TONES > 20e6, np.nan, h))
    with pytest.raises(ValueError):
        single_pole_fit(TONES, h[:-1])
    with pytest.raises(ValueError):
        single_pole_fit(TONES, ["a"] * TONES.size)
    with pytest.raises(ValueError):
        bandwidth_3db(TONES, h, np.nan)
    with pytest.raises(ValueError):
        bandwidth_3db(TONES, h, -20.0)
    with pytest.raises(ValueError):
        bandwidth_3db([], [], 20.0)
