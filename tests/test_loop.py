import numpy as np
import pytest

from measure import loop


def probe_runs(a, r_out, r_load):
    """Tian's probe between an amplifier of gain -a, output resistance r_out, and its load r_load."""
    v1 = 1 / (1 + a + r_out / r_load)
    i1 = -v1 / r_load
    v2 = 1 / (1 / r_load + (1 + a) / r_out)
    i2 = v2 * (1 + a) / r_out
    return v1, i1, v2, i2


def test_tian_unilateral_loop():
    gain = loop.tian_loop_gain(*probe_runs(100.0, 1e3, 1e3))
    assert gain.real == pytest.approx(50.0, rel=1e-6)
    assert loop.tian_loop_gain(*probe_runs(100.0, 3e3, 1e3)).real == pytest.approx(25.0, rel=1e-6)


def test_tian_matches_ngspice_numbers():
    # printed by ngspice for the same amplifier, a = 100 with 1 kohm on both sides
    gain = loop.tian_loop_gain(0.0098039215686, -9.803922569e-06, 9.8039215686, 0.99019607843)
    assert gain.real == pytest.approx(50.0, rel=1e-6)


def test_tian_swapped_probe_runs_differ():
    v1, i1, v2, i2 = probe_runs(100.0, 1e3, 1e3)
    assert loop.tian_loop_gain(v2, i2, v1, i1).real != pytest.approx(50.0, rel=0.1)


def two_pole(f, dc, p1, p2):
    s = 1j * f
    return dc / ((1 + s / p1) * (1 + s / p2))


def crossing(dc, p1, p2):
    low, high = p1, 1e12
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(middle, dc, p1, p2)) > 1 else (low, middle)
    return low


@pytest.mark.parametrize("p2", [1e7, 1e8])
def test_phase_margin_two_pole(p2):
    f = np.logspace(3, 11, 2001)
    margin = loop.phase_margin(f, two_pole(f, 1000.0, 1e4, p2))
    fc = crossing(1000.0, 1e4, p2)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(fc / 1e4) + np.arctan(fc / p2)), abs=0.2)


def test_phase_margin_of_a_known_point():
    f = np.logspace(3, 11, 2001)
    assert 50 < loop.phase_margin(f, two_pole(f, 1000.0, 1e4, 1e7)) < 54
    assert 83 < loop.phase_margin(f, two_pole(f, 1000.0, 1e4, 1e8)) < 85


def test_positive_feedback_gives_negative_margin():
    f = np.logspace(3, 11, 2001)
    assert loop.phase_margin(f, -two_pole(f, 1000.0, 1e4, 1e8)) < 0


def test_small_loop_reports_full_margin():
    f = np.logspace(3, 9, 100)
    assert loop.phase_margin(f, two_pole(f, 0.5, 1e6, 1e8)) == 180.0


def test_sweep_too_short_fails():
    f = np.logspace(3, 6, 50)
    with pytest.raises(ValueError, match="extend"):
        loop.phase_margin(f, two_pole(f, 1000.0, 1e4, 1e8))


@pytest.mark.parametrize("bad", [[], [np.nan, 1.0]])
def test_garbled_probe_fails(bad):
    with pytest.raises(ValueError):
        loop.tian_loop_gain(bad, bad, bad, bad)


def test_garbled_sweep_fails():
    with pytest.raises(ValueError):
        loop.phase_margin([1e3], [2.0])
    with pytest.raises(ValueError):
        loop.phase_margin([1e6, 1e3], [2.0, 0.5])
