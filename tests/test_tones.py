import numpy as np
import pytest

from measure.tones import fit

BASEBAND = [5e6 * k for k in range(1, 7)]
RF = 873e6
WINDOW = (150e-9, 350e-9)


def uneven_grid(stop, seed=11):
    rng = np.random.default_rng(seed)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(5e-12, 35e-12, int(stop / 5e-12)))))
    return t[t <= stop]


def signal(t, phasors, dc=0.0):
    tones = [(amplitude * np.exp(2j * np.pi * frequency * t)).real for frequency, amplitude in phasors.items()]
    return dc + sum(tones)


def test_baseband_and_rf_tones_on_uneven_grid():
    amplitudes = [10e-3, 7e-3, 4e-3, 2.5e-3, 1.5e-3, 1e-3, 3e-3]
    phases = [0.3, -1.2, 2.5, -2.9, 1.0, 0.0, -0.7]
    phasors = {f: a * np.exp(1j * p) for f, a, p in zip(BASEBAND + [RF], amplitudes, phases)}
    t = uneven_grid(370e-9)

    result = fit(t, signal(t, phasors, dc=0.55), BASEBAND + [RF], window=WINDOW)

    assert set(result) == set(phasors)
    for frequency, expected in phasors.items():
        assert abs(result[frequency] - expected) < 0.01 * abs(expected), frequency


def test_sine_is_a_cosine_lagging_by_a_quarter_turn():
    t = np.linspace(0.0, 400e-9, 4001)
    result = fit(t, 0.2 * np.sin(2 * np.pi * 5e6 * t), [5e6], window=(100e-9, 300e-9))
    assert result[5e6] == pytest.approx(-0.2j, abs=1e-6)


def test_phase_refers_to_time_zero_not_window_start():
    t = np.linspace(0.0, 400e-9, 4001)
    phasor = 0.1 * np.exp(0.4j)
    result = fit(t, signal(t, {7.5e6: phasor}), [7.5e6], window=(113e-9, 313e-9))
    assert result[7.5e6] == pytest.approx(phasor, abs=1e-6)


def test_window_outside_data_fails():
    t = np.linspace(0.0, 300e-9, 3001)
    with pytest.raises(ValueError, match="outside the record"):
        fit(t, np.cos(2 * np.pi * 5e6 * t), [5e6], window=WINDOW)
    with pytest.raises(ValueError, match="reversed"):
        fit(t, np.cos(2 * np.pi * 5e6 * t), [5e6], window=(200e-9, 100e-9))


def test_non_positive_frequency_fails():
    t = np.linspace(0.0, 400e-9, 4001)
    for bad in ([5e6, 0.0], [-5e6]):
        with pytest.raises(ValueError, match="positive"):
            fit(t, np.cos(2 * np.pi * 5e6 * t), bad, window=WINDOW)


def test_close_frequencies_fail():
    t = np.linspace(0.0, 400e-9, 4001)
    with pytest.raises(ValueError, match="cannot be separated"):
        fit(t, np.cos(2 * np.pi * 5e6 * t), [5e6, 5.5e6], window=WINDOW)
    with pytest.raises(ValueError, match="cannot be separated"):
        fit(t, np.cos(2 * np.pi * 5e6 * t), [0.5e6], window=WINDOW)


def test_coarse_time_step_fails():
    t = np.linspace(0.0, 400e-9, 801)
    with pytest.raises(ValueError, match="too coarse"):
        fit(t, np.cos(2 * np.pi * RF * t), [RF], window=WINDOW)


def test_nan_or_empty_input_fails():
    t = np.linspace(0.0, 400e-9, 4001)
    v = np.cos(2 * np.pi * 5e6 * t)
    v[2500] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        fit(t, v, [5e6], window=WINDOW)
    with pytest.raises(ValueError):
        fit([], [], [5e6])
    with pytest.raises(ValueError):
        fit(t, np.cos(2 * np.pi * 5e6 * t), [], window=WINDOW)
