import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from model.recovery import recovery_time, settled_fraction

ONE_POLE = math.log(1 / (1 - 10 ** (-0.5 / 20)))
INSTANT = 1e-15


def test_dc_blocks_alone_are_one_pole():
    assert recovery_time(INSTANT, INSTANT, 40e-9) == pytest.approx(40e-9 * ONE_POLE, rel=1e-6)


def test_bias_alone_is_the_product_of_two_poles():
    # (1 - exp(-x))^2 = 10^(-0.5/20) for two equal poles
    x = -math.log(1 - math.sqrt(10 ** (-0.5 / 20)))
    assert recovery_time(20e-9, 20e-9, INSTANT) == pytest.approx(20e-9 * x, rel=1e-6)


def test_closed_form_against_the_differential_equation():
    tau_gate, tau_cm, tau_blocks = 19e-9, 27e-9, 30e-9

    def slope(t, g):
        u = (1 - math.exp(-t / tau_gate)) * (1 - math.exp(-t / tau_cm))
        return (u - g) / tau_blocks

    times = np.linspace(0.0, 400e-9, 41)
    solved = solve_ivp(slope, (0.0, 400e-9), [0.0], t_eval=times, rtol=1e-10, atol=1e-14).y[0]
    closed = [settled_fraction(t, tau_gate, tau_cm, tau_blocks) for t in times]
    assert closed == pytest.approx(solved, abs=1e-7)


def test_a_pole_equal_to_the_blocks_is_continuous():
    equal = recovery_time(25e-9, 18e-9, 25e-9)
    assert recovery_time(25e-9 * (1 + 1e-7), 18e-9, 25e-9) == pytest.approx(equal, rel=1e-5)


def test_gate_and_common_mode_in_both_orders_and_each_slower_lengthens():
    both = recovery_time(19e-9, 27e-9, 30e-9)
    assert recovery_time(27e-9, 19e-9, 30e-9) == pytest.approx(both)
    assert recovery_time(19e-9, 27e-9, 60e-9) > both
    assert recovery_time(38e-9, 27e-9, 30e-9) > both
    assert recovery_time(19e-9, 27e-9, 30e-9, band_db=1.0) < both


def test_missing_or_garbled_time_constants():
    with pytest.raises(TypeError):
        recovery_time(20e-9, 30e-9)
    with pytest.raises(ValueError):
        recovery_time(20e-9, -1e-9, 30e-9)
    with pytest.raises(ValueError):
        recovery_time(20e-9, float("nan"), 30e-9)
    with pytest.raises(TypeError):
        recovery_time(20e-9, "30n", 30e-9)
