import math

import numpy as np
import pytest
from scipy.linalg import expm

from measure import rf
from model import quadrature, receiver

SPACING = np.arange(4) / 4


def params(**changes):
    return receiver.nominal(868e6, **changes)


def centred(widths, delays=(0.0, 0.0, 0.0, 0.0)):
    widths = np.asarray(widths, dtype=float)
    return SPACING - widths / 2 + np.asarray(delays), widths


def figures(i, q):
    return np.array([rf.image_rejection_db(i, q), *quadrature.iq_error(i, q)])


def errors(p, windows):
    result = quadrature.solve_windows(p, 4, *windows)
    return figures(result["out_i"], result["out_q"])


def first_harmonics(windows):
    """Image rejection and I/Q errors of an ideal four-phase mixer, I from phases 0 less 2 and Q from 1 less 3."""
    s = quadrature.window_coefficients(*windows, [1])[:, 0].conj()
    return figures(s[0] - s[2], s[1] - s[3])


def test_equal_windows_meet_the_receiver_model():
    p = params(window=0.245)
    reference = receiver.solve(p, 4)
    for offset in (0.0, 0.37):
        starts = offset + SPACING
        result = quadrature.solve_windows(p, 4, starts, [0.245] * 4)
        ratio = result["out_i"] / reference["out_i"]
        assert abs(20 * math.log10(abs(ratio))) < 0.05
        assert abs(math.degrees(np.angle(ratio))) < 1
        assert result["out_q"] == pytest.approx(1j * result["out_i"], rel=1e-9)
        assert result["port"] == pytest.approx(reference["port"], rel=0.01)
        assert quadrature.image_rejection_db(p, 4, starts, [0.245] * 4) > 80


def test_window_coefficients_of_the_closed_form():
    starts, widths, orders = [0.13, 0.38, 1.6, -0.2], [0.245, 0.26, 0.1, 0.49], [0, 1, -1, 5]
    a, w, n = np.array(starts)[:, None], np.array(widths)[:, None], np.array(orders)[None, :]
    closed = w * np.sinc(n * w) * np.exp(-1j * np.pi * n * (2 * a + w))
    np.testing.assert_allclose(quadrature.window_coefficients(starts, widths, orders), closed, atol=1e-12)
    quarter = quadrature.window_coefficients(SPACING, [0.25] * 4, [1])[0, 0]
    assert quarter == pytest.approx((1 - 1j) / (2 * math.pi), abs=1e-12)


def test_wide_in_phase_windows_raise_the_in_phase_gain():
    wide, narrow = centred([0.26, 0.24, 0.26, 0.24]), centred([0.24, 0.26, 0.24, 0.26])
    estimate, estimate_gain, _ = first_harmonics(wide)
    assert estimate == pytest.approx(30.05, abs=0.01)

    irr_wide, gain_wide, _ = errors(params(), wide)
    irr_narrow, gain_narrow, _ = errors(params(), narrow)
    assert gain_wide < 0 < gain_narrow
    assert irr_wide == pytest.approx(irr_narrow, abs=0.1)

    # the baseband is far above Rsw over the window, so each path holds the mean of its pin over its window
    # and the width nearly divides out; a current-mode baseband (gm of 1 kS) meets the first harmonics
    assert estimate + 15 < irr_wide < 60
    irr_current, gain_current, _ = errors(params(gm=1e3), wide)
    assert irr_current == pytest.approx(estimate, abs=0.05)
    assert gain_current == pytest.approx(estimate_gain, abs=0.01)


def test_a_late_quadrature_phase_leads():
    late, early = centred([0.25] * 4, [0, 0.01, 0, 0]), centred([0.25] * 4, [0, -0.01, 0, 0])
    assert first_harmonics(late)[2] == pytest.approx(1.8, abs=1e-9)

    # the late window overlaps phase 2, joining qp to in and qn to ip through two switches, and a path in
    # voltage mode, losing little charge, follows them; cut at phase 2's start the error is under half the delay
    irr_late, _, phase_late = errors(params(), late)
    irr_early, _, phase_early = errors(params(), early)
    assert phase_late == pytest.approx(5.9, abs=0.2)
    assert phase_early == pytest.approx(-phase_late, abs=0.1)
    assert irr_late == pytest.approx(irr_early, abs=0.1)
    assert 20 < irr_late < 26
    starts, widths = late
    assert 0 < errors(params(), (starts, widths - [0, 0.01, 0, 0]))[2] < 1.8


def test_garbled_windows_raise():
    p = params()
    for starts, widths in [(SPACING[:3], [0.25] * 3), (SPACING, [0.25] * 3), ([0, math.nan, 0.5, 0.75], [0.25] * 4),
                           (SPACING, [0.25, 0.25, 0.0, 0.25]), (SPACING, [0.25, 0.6, 0.25, 0.25]),
                           (SPACING, [0.25, math.inf, 0.25, 0.25]), (SPACING, ["0.25"] * 4), ("0123", [0.25] * 4)]:
        with pytest.raises(ValueError):
            quadrature.solve_windows(p, 4, starts, widths)
        with pytest.raises(ValueError):
            quadrature.window_coefficients(starts, widths, [1])


def switched_network(starts, widths, f_lo, divide, source, node, r_sw):
    """Node phasors at f_lo / divide from the periodic steady state of the switches in time.

    Between edges the network is linear and time invariant, so each stretch is a matrix exponential, the
    tone comes from two more states, and the integral against exp(-j w_if t) is a block exponential.
    """
    r_a, l_a, c_p = source
    r_n, c_n = node
    w_if = 2 * np.pi * f_lo / divide
    w_tone = 2 * np.pi * f_lo + w_if

    # states rfp, rfn, ip, in, qp, qn, source currents into rfp and rfn, tone
    base = np.zeros((10, 10))
    for r in range(2):
        base[6 + r, [r, 6 + r, 8]] = [-1 / l_a, -r_a / l_a, (0.5 - r) / l_a]
        base[r, 6 + r] = 1 / c_p
    base[range(2, 6), range(2, 6)] = -1 / (r_n * c_n)
    base[8, 9], base[9, 8] = -w_tone, w_tone

    edges = np.unique(np.concatenate([[0, 1], np.mod(starts, 1), np.mod(np.add(starts, widths), 1)]))
    period, weights = np.eye(10), np.zeros((10, 10), dtype=complex)
    for begin, end in zip(edges[:-1], edges[1:]):
        a = base.copy()
        for k, wired in enumerate(quadrature.WIRING):
            if (0.5 * (begin + end) - starts[k]) % 1 < widths[k]:
                for r, n in enumerate(wired):
                    a[r, [r, 2 + n]] += np.array([-1, 1]) / (r_sw * c_p)
                    a[2 + n, [2 + n, r]] += np.array([-1, 1]) / (r_sw * c_n)
        block = np.zeros((20, 20), dtype=complex)
        block[:10, :10] = a - 1j * w_if * np.eye(10)
        block[:10, 10:] = np.eye(10)
        block = expm(block * (end - begin) / f_lo)
        weights += np.exp(-1j * w_if * begin / f_lo) * block[:10, 10:] @ period
        period = expm(a * (end - begin) / f_lo) @ period

    whole = np.linalg.matrix_power(period, divide)
    tone = np.array([1.0, 0.0])
    state = np.concatenate([np.linalg.solve(np.eye(8) - whole[:8, :8], whole[:8, 8:] @ tone), tone])
    total = np.zeros(10, dtype=complex)
    for m in range(divide):
        total += np.exp(-1j * w_if * m / f_lo) * weights @ state
        state = period @ state
    return 2 * f_lo / divide * total[2:6]


def test_harmonic_balance_meets_the_switches_in_time():
    f_lo, divide, r_sw = 868e6, 256, 8.3
    source, node = (50.0, 12e-9, 0.3e-12), (500.0, 200e-12)
    widths = np.array([0.26, 0.25, 0.255, 0.245])
    starts = SPACING - widths / 2 + [0, 0.01, -0.005, 0]
    n = np.arange(-quadrature.ORDERS, quadrature.ORDERS + 1)
    f = f_lo / divide + n * f_lo
    z_source = source[0] + 2j * np.pi * f * source[1]
    y_pin = (1 / z_source + 2j * np.pi * f * source[2])[:, None, None] * np.eye(2)
    current = np.outer(n == 1, [0.5, -0.5]) / z_source[:, None]
    y_node = 1 / node[0] + 2j * np.pi * f_lo / divide * node[1]
    _, balance = quadrature.harmonic_balance(y_pin, current, y_node, r_sw, starts, widths)
    timed = switched_network(starts, widths, f_lo, divide, source, node, r_sw)
    assert np.abs(balance - timed).max() < 0.005 * abs(timed[0] - timed[1])
    paths = [(v[0] - v[1], v[2] - v[3]) for v in (balance, timed)]
    assert np.all(np.abs(figures(*paths[0]) - figures(*paths[1])) < [0.1, 0.03, 0.05])
