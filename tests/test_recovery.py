import math

import numpy as np
import pytest

from measure.recovery import check_discharged, gain_track, recovery_time, slowest, time_constant, tone_and_floor

EN = 20e-9
TAU = 100e-9
STOP = 1.2e-6
F_RF = 100e6
F_BB = 5e6
PORT = 1e-3
GAIN = 20.0
WINDOW = 50e-9
STEP = 10e-9


def record(tau=TAU):
    """A port tone and an output tone whose amplitude rises as 1 - exp(-t / tau) from EN."""
    t = np.arange(0.0, STOP, 0.25e-9)
    envelope = 1 - np.exp(-np.clip(t - EN, 0.0, None) / tau)
    port = PORT * np.cos(2 * np.pi * F_RF * t + 0.3)
    output = GAIN * PORT * envelope * np.cos(2 * np.pi * F_BB * t - 1.1) + 0.02
    return t, port, output


def track(t, port, output):
    return gain_track(t, port, output, F_RF, F_BB, EN, t[-1], WINDOW, STEP)


# the 50 ns windows smear the envelope, which moves the crossing by about 5% at 60 ns
@pytest.mark.parametrize("tau", [60e-9, TAU])
def test_exponential_envelope(tau):
    times, gains = track(*record(tau))
    recovery, final = recovery_time(times, gains, EN, 300e-9)
    assert final == pytest.approx(20 * math.log10(GAIN), abs=0.01)
    assert recovery == pytest.approx(tau * math.log(1 / (1 - 10 ** (-0.5 / 20))), rel=0.06)


def test_gain_within_band_from_the_first_window():
    t, port, output = record()
    times, gains = track(t, port, np.full_like(t, 0.02) + GAIN * PORT * np.cos(2 * np.pi * F_BB * t))
    recovery, _ = recovery_time(times, gains, EN, 300e-9)
    assert recovery == pytest.approx(WINDOW / 2)


def test_falling_gain_counts_the_same():
    times, gains = track(*record())
    rising, _ = recovery_time(times, gains, EN, 300e-9)
    falling, _ = recovery_time(times, 2 * gains[-1] - gains, EN, 300e-9)
    assert falling == pytest.approx(rising)


def test_record_too_short_to_show_the_final_gain():
    t, port, output = record(400e-9)
    times, gains = track(t, port, output)
    with pytest.raises(ValueError, match="not settled"):
        recovery_time(times, gains, EN, 300e-9)


def test_swapped_port_and_output():
    t, port, output = record()
    times, gains = track(t, output, port)
    assert np.isnan(gains).all()
    with pytest.raises(ValueError, match="could not be measured"):
        recovery_time(times, gains, EN, 300e-9)


def test_unmeasured_windows_count_as_outside_the_band():
    times, gains = track(*record(20e-9))
    clean, _ = recovery_time(times, gains, EN, 300e-9)
    gains[:12] = np.nan
    late, _ = recovery_time(times, gains, EN, 300e-9)
    assert clean < late == pytest.approx(times[12] - EN)


def test_swapped_times_and_gains():
    times, gains = track(*record())
    with pytest.raises(ValueError):
        recovery_time(gains, times, EN, 300e-9)


def test_en_after_the_first_window():
    times, gains = track(*record())
    with pytest.raises(ValueError, match="before en"):
        recovery_time(times, gains, times[0] + 1e-9, 300e-9)


def test_missing_or_garbled_input():
    t, port, output = record()
    with pytest.raises(ValueError):
        track(t, port, output[:-5])
    with pytest.raises(ValueError):
        track(t, port, np.where(t > 500e-9, np.nan, output))
    with pytest.raises(ValueError):
        gain_track(t, port, output, F_RF, F_BB, EN, 2 * STOP, WINDOW, STEP)
    with pytest.raises(ValueError):
        recovery_time([], [], EN, 300e-9)
    times, gains = track(t, port, output)
    with pytest.raises(ValueError):
        recovery_time(times, gains[:-1], EN, 300e-9)
    with pytest.raises(ValueError):
        recovery_time(times, np.where(times > 500e-9, np.inf, gains), EN, 300e-9)


def exponential_step(t, t0, start, final, tau):
    return final + (start - final) * np.exp(-np.clip(t - t0, 0.0, None) / tau)


def test_time_constant_of_one_pole_rising_and_falling():
    t = np.linspace(0.0, 400e-9, 20001)
    assert time_constant(t, exponential_step(t, 10e-9, 0.0, 0.7, 20e-9), 10e-9, 50e-9) == pytest.approx(20e-9, rel=1e-3)
    assert time_constant(t, exponential_step(t, 10e-9, 1.2, 0.5, 20e-9), 10e-9, 50e-9) == pytest.approx(20e-9, rel=1e-3)


def test_time_constant_of_two_poles_is_their_sum():
    t = np.linspace(0.0, 600e-9, 60001)
    tau_a, tau_b = 8e-9, 30e-9
    after = np.clip(t - 10e-9, 0.0, None)
    v = 0.6 * (1 - (tau_b * np.exp(-after / tau_b) - tau_a * np.exp(-after / tau_a)) / (tau_b - tau_a))
    assert time_constant(t, v, 10e-9, 50e-9) == pytest.approx(tau_a + tau_b, rel=1e-3)


def test_time_constant_counts_an_overshoot():
    t = np.linspace(0.0, 200e-9, 2001)
    v = np.where(t < 10e-9, 0.0, np.where(t < 40e-9, 1.0, 0.5))
    assert time_constant(t, v, 10e-9, 50e-9) == pytest.approx(30e-9, rel=0.01)


def test_time_constant_refuses_an_unsettled_or_flat_record():
    t = np.linspace(0.0, 100e-9, 5001)
    with pytest.raises(ValueError, match="not settled"):
        time_constant(t, exponential_step(t, 10e-9, 0.0, 0.7, 20e-9), 10e-9, 20e-9)
    with pytest.raises(ValueError, match="no step"):
        time_constant(t, np.full_like(t, 0.4), 10e-9, 20e-9)
    with pytest.raises(ValueError):
        time_constant(t, np.full(t.size - 1, 0.4), 10e-9, 20e-9)
    with pytest.raises(ValueError):
        time_constant(t, exponential_step(t, 10e-9, 0.0, 0.7, 2e-9), 90e-9, 20e-9)


def test_slowest_in_both_orders():
    assert slowest([7e-9, 9e-9]) == (9e-9, 1)
    assert slowest([9e-9, 7e-9]) == (9e-9, 0)
    with pytest.raises(ValueError):
        slowest([])
    with pytest.raises(ValueError):
        slowest([7e-9, float("nan")])


def test_discharged_at_en():
    t = np.linspace(0.0, 100e-9, 101)
    flat = np.full(t.size, 0.01)
    rising = np.clip(t - 30e-9, 0.0, None) * 1e7
    check_discharged(t, {"a": flat, "b": rising}, EN, 0.05)
    with pytest.raises(ValueError, match="b at 0.300 V"):
        check_discharged(t, {"a": flat, "b": rising}, 60e-9, 0.05)
    with pytest.raises(ValueError, match="b at"):
        check_discharged(t, {"b": rising, "a": flat}, 60e-9, 0.05)
    with pytest.raises(ValueError):
        check_discharged(t, {}, EN, 0.05)
    with pytest.raises(ValueError):
        check_discharged(t, {"a": flat[:-1]}, EN, 0.05)
    with pytest.raises(ValueError):
        check_discharged(t, {"a": flat}, 200e-9, 0.05)


def test_port_tone_under_a_drifting_level():
    t = np.arange(0.0, 200e-9, 0.25e-9)
    drift = 0.012 * np.exp(-t / 40e-9)
    port = drift + PORT * np.cos(2 * np.pi * F_RF * t + 0.3) + 2 * PORT * np.cos(2 * np.pi * 2.3 * F_RF * t)
    tone, floor = tone_and_floor(t, port, F_RF, (2.3 * F_RF,), (50e-9, 100e-9))
    assert abs(tone) == pytest.approx(PORT, rel=0.01)
    assert np.angle(tone) == pytest.approx(0.3, abs=0.01)
    assert floor < 0.01 * PORT
    with pytest.raises(ValueError, match="too coarse"):
        tone_and_floor(t[::4], port[::4], F_RF, (2.3 * F_RF,), (50e-9, 100e-9))
