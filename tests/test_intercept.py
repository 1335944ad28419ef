import math

import numpy as np
import pytest
from scipy.signal import lfilter

from measure.intercept import compression_dbm, intercept_dbm, products, referred_dbm, two_tone_intercept

STEP = 50e-12
SETTLE = 150e-9
R_SOURCE = 50.0


def amplitude(dbm):
    """Peak EMF of a 50 ohm source of this available power."""
    return 2 * math.sqrt(2 * R_SOURCE * 1e-3 * 10 ** (dbm / 10))


def dbm(peak):
    return 10 * math.log10(peak**2 / (8 * R_SOURCE * 1e-3))


def record(tones, references, powers, window, a1, a2, a3, a5=0.0, pole=12e6):
    """A reference window of small tones at the product frequencies, then the two tones at each power,
    through a memoryless polynomial and a one-pole low-pass, so that each output frequency has its own gain."""
    first = 100e-9 + window
    segment = SETTLE + window
    t = np.arange(0.0, first + len(powers) * segment + STEP / 2, STEP)
    x = np.zeros_like(t)
    for k, frequency in enumerate(references):
        x += np.where(t < first, amplitude(-60.0) * np.cos(2 * np.pi * frequency * t + k), 0.0)
    windows = {}
    for k, power in enumerate(powers):
        start = first + k * segment
        inside = (t >= start) & (t < start + segment)
        for phase, frequency in enumerate(tones):
            x += np.where(inside, amplitude(power) * np.cos(2 * np.pi * frequency * t + 0.3 * phase), 0.0)
        windows[power] = (start + SETTLE, start + segment)
    y = a1 * x + a2 * x**2 + a3 * x**3 + a5 * x**5

    # bilinear one-pole low-pass
    k = math.tan(math.pi * pole * STEP)
    b = [k / (1 + k), k / (1 + k)]
    a = [1.0, (k - 1) / (1 + k)]
    return t, lfilter(b, a, y), (100e-9, first), windows


def iip3_dbm(a1, a3):
    return dbm(math.sqrt(4 / 3 * abs(a1 / a3)))


def iip2_dbm(a1, a2):
    return dbm(abs(a1 / a2))


def test_products_of_the_out_of_band_tones():
    found = products((50e6, 95e6))
    assert found[0] == 5e6
    assert {45e6, 100e6, 140e6, 145e6}.issubset(found)
    assert products((5e6, 55e6), order=2) == [5e6, 10e6, 50e6, 55e6, 60e6, 110e6]


def test_out_of_band_cubic_gives_its_intercept():
    a1, a3 = 10.0, -12.0
    t, v, reference, windows = record((50e6, 95e6), (5e6,), (-30.0, -20.0), 200e-9, a1, 0.0, a3)
    found = two_tone_intercept(t, v, reference, -60.0, windows, 5e6, products((50e6, 95e6)), 3)
    assert iip3_dbm(a1, a3) == pytest.approx(4.44, abs=0.01)
    assert found["intercept_dbm"] == pytest.approx(iip3_dbm(a1, a3), abs=0.05)
    assert found["slope"] == pytest.approx(3.0, abs=0.01)


def test_in_band_products_are_each_referred_through_their_own_gain():
    # the low-pass takes 1.7 dB more from the 10 MHz product than from the 2.5 MHz one, so a reference
    # taken at the wrong product moves the intercept by 0.8 dB; the step's own transient, 98 dB down
    # after 150 ns, leaves 0.05 dB
    a1, a3 = 10.0, 400.0
    tones = (5e6, 7.5e6)
    t, v, reference, windows = record(tones, (2.5e6, 10e6), (-45.0, -35.0), 400e-9, a1, 0.0, a3)
    for product in (2.5e6, 10e6):
        found = two_tone_intercept(t, v, reference, -60.0, windows, product, products(tones), 3)
        assert found["intercept_dbm"] == pytest.approx(iip3_dbm(a1, a3), abs=0.1)
    below = two_tone_intercept(t, v, reference, -60.0, windows, 2.5e6, products(tones), 3)
    assert below["referred_dbm"][-35.0] - below["referred_dbm"][-45.0] == pytest.approx(30.0, abs=0.1)


def test_quadratic_gives_its_second_order_intercept():
    a1, a2 = 10.0, 0.05
    tones = (50e6, 55e6)
    t, v, reference, windows = record(tones, (5e6,), (-30.0, -20.0), 200e-9, a1, a2, 0.0)
    found = two_tone_intercept(t, v, reference, -60.0, windows, 5e6, products(tones, order=2), 2)
    assert iip2_dbm(a1, a2) == pytest.approx(50.0, abs=0.01)
    assert found["intercept_dbm"] == pytest.approx(iip2_dbm(a1, a2), abs=0.05)
    assert found["slope"] == pytest.approx(2.0, abs=0.01)


def test_intercept_from_powers_in_either_order():
    assert intercept_dbm([-30.0, -20.0], [-110.0, -80.0], 3) == pytest.approx((10.0, 3.0))
    assert intercept_dbm([-20.0, -30.0], [-80.0, -110.0], 3) == pytest.approx((10.0, 3.0))
    assert intercept_dbm([-20.0, -30.0], [-80.0, -100.0], 2) == pytest.approx((40.0, 2.0))


def test_intercept_from_a_line_of_the_order_slope_through_both_points():
    intercept, slope = intercept_dbm([-30.0, -20.0], [-110.0, -82.0], 3)
    assert slope == pytest.approx(2.8)
    assert intercept == pytest.approx(10.5)


def test_slope_outside_its_region_fails():
    with pytest.raises(ValueError, match="outside 3"):
        intercept_dbm([-30.0, -20.0], [-110.0, -85.0], 3)
    with pytest.raises(ValueError, match="outside 2"):
        intercept_dbm([-30.0, -20.0], [-100.0, -70.0], 2)


def test_fifth_order_term_fails_on_its_slope():
    # the fifth-order term's share of the product grows 20 dB over the 10 dB step
    t, v, reference, windows = record((50e6, 95e6), (5e6,), (-10.0, 0.0), 200e-9, 10.0, 0.0, -12.0, a5=20.0)
    with pytest.raises(ValueError, match="outside 3"):
        two_tone_intercept(t, v, reference, -60.0, windows, 5e6, products((50e6, 95e6)), 3)


def test_powers_too_close_or_unequal_in_number_fail():
    with pytest.raises(ValueError, match="at least 10"):
        intercept_dbm([-30.0, -25.0], [-110.0, -95.0], 3)
    with pytest.raises(ValueError):
        intercept_dbm([-30.0, -20.0, -10.0], [-110.0, -80.0, -50.0], 3)
    with pytest.raises(ValueError):
        intercept_dbm([-30.0, -20.0], [-110.0, -80.0], 4)


def test_missing_or_garbled_record_fails():
    t, v, reference, windows = record((50e6, 95e6), (5e6,), (-30.0, -20.0), 200e-9, 10.0, 0.0, -12.0)
    fitted = products((50e6, 95e6))
    garbled = v.copy()
    garbled[len(v) // 2] = math.nan
    with pytest.raises(ValueError):
        two_tone_intercept(t, garbled, reference, -60.0, windows, 5e6, fitted, 3)
    with pytest.raises(ValueError):
        two_tone_intercept(t[: len(t) // 2], v[: len(t) // 2], reference, -60.0, windows, 5e6, fitted, 3)
    with pytest.raises(ValueError):
        two_tone_intercept(t, v, reference, -60.0, {-30.0: windows[-30.0]}, 5e6, fitted, 3)
    with pytest.raises(ValueError):
        two_tone_intercept(t, np.zeros_like(v), reference, -60.0, windows, 5e6, fitted, 3)


def test_referred_power_follows_the_reference():
    assert referred_dbm(0.001, 0.01, -60.0) == pytest.approx(-80.0)
    assert referred_dbm(0.01j, 0.001, -60.0) == pytest.approx(-40.0)
    with pytest.raises(ValueError):
        referred_dbm(0.0, 0.01, -60.0)


def test_compression_point_between_steps_in_either_order():
    powers = [-20.0, -15.0, -10.0, -5.0]
    drops = [0.05, 0.3, 0.8, 1.6]
    assert compression_dbm(powers, drops) == pytest.approx(-8.75)
    assert compression_dbm(powers[::-1], drops[::-1]) == pytest.approx(-8.75)


def test_compression_point_takes_the_first_crossing():
    assert compression_dbm([-20.0, -15.0, -10.0, -5.0], [-0.1, 1.2, 0.9, 2.0]) == pytest.approx(-20.0 + 5 * 1.1 / 1.3)


def test_compression_point_beyond_the_steps_or_below_them():
    assert compression_dbm([-20.0, -15.0, -10.0], [0.1, 0.2, 0.5]) is None
    with pytest.raises(ValueError, match="lowest step"):
        compression_dbm([-20.0, -15.0], [1.5, 3.0])


def test_compression_point_refuses_garbled_steps():
    with pytest.raises(ValueError):
        compression_dbm([-20.0, -15.0], [0.1])
    with pytest.raises(ValueError):
        compression_dbm([-20.0, -20.0], [0.1, 2.0])
    with pytest.raises(ValueError):
        compression_dbm([-20.0, -15.0], [0.1, math.nan])


def test_every_case_product_is_its_named_combination_on_the_window_grid():
    from benches import linearity

    combinations = {"im3": lambda f1, f2: 2 * f1 - f2, "im3_below": lambda f1, f2: 2 * f1 - f2,
                    "im3_above": lambda f1, f2: 2 * f2 - f1, "im2": lambda f1, f2: f2 - f1}
    for case in linearity.TWO_TONE.values():
        f1, f2 = case["tones"]
        grid = 1 / case["window"]
        for name, (product, order) in case["products"].items():
            assert product == pytest.approx(combinations[name](f1, f2))
            assert order == (2 if name == "im2" else 3)
            for frequency in (f1, f2, product):
                assert frequency / grid == pytest.approx(round(frequency / grid))
        low, high = case["powers"]
        assert high - low >= 10
