import math

import numpy as np
import pytest

from measure.settle import settling_time

TAU = 100e-9
EN = 200e-9
BAND = 0.02


def uneven_grid(stop=3e-6, seed=5):
    rng = np.random.default_rng(seed)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.2e-9, 1.8e-9, int(stop / 0.2e-9)))))
    return t[t <= stop]


def exponential(t, start, final):
    after = np.clip(t - EN, 0.0, None)
    return final + (start - final) * np.exp(-after / TAU)


def test_rising_and_falling_wake():
    t = uneven_grid()
    expected = TAU * math.log(0.6 / BAND)
    rising = settling_time(t, exponential(t, 0.0, 0.6), EN, BAND)
    falling = settling_time(t, exponential(t, 1.2, 0.6), EN, BAND)
    assert rising == pytest.approx(expected, rel=1e-3)
    assert falling == pytest.approx(expected, rel=1e-3)


def test_counts_to_the_last_exit_not_the_first_entry():
    t = uneven_grid()
    v = exponential(t, 0.0, 0.6)
    v[(t > 1.0e-6) & (t < 1.2e-6)] += 0.05
    late = settling_time(t, v, EN, BAND)
    assert 1.0e-6 - EN < late <= 1.2e-6 - EN


def test_ringing_counts_every_swing():
    t = uneven_grid()
    after = np.clip(t - EN, 0.0, None)
    v = 0.6 + 0.3 * np.exp(-after / TAU) * np.cos(2 * np.pi * 10e6 * after)
    settled = settling_time(t, v, EN, BAND)
    assert TAU * math.log(0.3 / BAND) - 50e-9 < settled <= TAU * math.log(0.3 / BAND)


def test_never_leaves_the_band():
    t = uneven_grid()
    v = 0.6 + 0.01 * np.sin(2 * np.pi * 3e6 * t)
    assert settling_time(t, v, EN, BAND) == 0.0


def test_explicit_final_value():
    t = uneven_grid()
    v = exponential(t, 0.0, 0.6)
    assert settling_time(t, v, EN, BAND, final=0.6) == pytest.approx(TAU * math.log(0.6 / BAND), rel=1e-3)
    with pytest.raises(ValueError, match="not settled"):
        settling_time(t, v, EN, BAND, final=0.65)


def test_still_moving_in_the_tail_fails():
    t = uneven_grid()
    with pytest.raises(ValueError, match="not settled"):
        settling_time(t, 0.6 * t / t[-1], EN, BAND)
    slow = exponential(t, 0.0, 0.6)
    with pytest.raises(ValueError, match="not settled"):
        settling_time(t[t < 300e-9], slow[t < 300e-9], EN, BAND)


def test_t0_outside_the_record_fails():
    t = uneven_grid()
    v = exponential(t, 0.0, 0.6)
    with pytest.raises(ValueError, match="outside the record"):
        settling_time(t, v, -1e-9, BAND)
    with pytest.raises(ValueError, match="outside the record"):
        settling_time(t, v, 4e-6, BAND)


def test_nan_and_empty_fail():
    t = uneven_grid()
    v = exponential(t, 0.0, 0.6)
    with pytest.raises(ValueError, match="points but t has"):
        settling_time(t, v[:-1], EN, BAND)
    v[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        settling_time(t, v, EN, BAND)
    with pytest.raises(ValueError):
        settling_time([], [], 0.0, BAND)
