import math

import numpy as np

from . import rf, tones
from .settle import segment
from .waves import finite_array, finite_scalar, time_axis, waveform

BAND_DB = 0.5
SETTLED_DB = 0.1
SETTLED_SHARE = 0.01
TAIL_WINDOWS = 3
RESAMPLED = 20001
TREND_ORDER = 2
# the port tone must stand out of the floor beside it, which a baseband waveform given as the port
# never does
PORT_SNR = 3.0
PROBE_CYCLES = 2


def tone_and_floor(t, v, frequency, others, window, order=TREND_ORDER):
    """The phasor at frequency and the floor beside it, the larger of two empty probes 2 cycles of the
    window either side.

    The fit holds every listed tone, the probes and a polynomial of the given order, which takes out a
    drifting level such as the DC blocks' charging current through the port.
    """
    start, stop = window
    offset = PROBE_CYCLES / (stop - start)
    frequencies = finite_array([frequency, frequency - offset, frequency + offset, *others], "frequencies")
    inside = (t >= start) & (t <= stop)
    highest = frequencies.max()
    if np.count_nonzero(inside) < 2 or np.diff(t[inside]).max() > 1 / (tones.RAW_POINTS_PER_PERIOD * highest):
        raise ValueError(f"the record is too coarse or too short for {highest:.6g} Hz from {start:.6g} s")
    grid = np.linspace(start, stop, max(math.ceil(tones.POINTS_PER_PERIOD * highest * (stop - start)) + 1,
                                        np.count_nonzero(inside)))
    samples = np.interp(grid, t, v)
    scaled = (grid - (start + stop) / 2) / (stop - start)
    columns = [scaled ** power for power in range(order + 1)]
    for f in frequencies:
        columns += [np.cos(2 * np.pi * f * grid), -np.sin(2 * np.pi * f * grid)]
    matrix = np.column_stack(columns)
    solution, _, rank, singular = np.linalg.lstsq(matrix, samples, rcond=None)
    if rank < matrix.shape[1] or singular[0] > tones.MAX_CONDITION * singular[-1]:
        raise ValueError(f"the fit from {start:.6g} s is ill-conditioned")
    phasors = [complex(solution[order + 1 + 2 * k], solution[order + 2 + 2 * k]) for k in range(3)]
    return phasors[0], max(abs(phasors[1]), abs(phasors[2]))


def gain_track(t, port, output, f_rf, f_bb, start, stop, window, step, rf_others=()):
    """Gain in dB from the port tone at f_rf to the output tone at f_bb, in windows from start to stop.

    Each window lasts window seconds and the next starts step later. Returns the window centres and gains.
    rf_others are other tones at the port that its fit must take out, such as the 2xLO clock's feedthrough.
    A window whose port tone does not stand out of the floor beside it gives a gain of NaN.
    """
    t, port = waveform(t, port, "port")
    t, output = waveform(t, output, "output")
    f_rf = finite_scalar(f_rf, "f_rf")
    f_bb = finite_scalar(f_bb, "f_bb")
    start, stop = finite_scalar(start, "start"), finite_scalar(stop, "stop")
    window, step = finite_scalar(window, "window"), finite_scalar(step, "step")
    if window <= 0 or step <= 0:
        raise ValueError(f"window {window:.3g} s and step {step:.3g} s must be positive")
    if start < t[0] or stop > t[-1] or stop - start < window:
        raise ValueError(f"windows from {start:.6g} to {stop:.6g} s do not fit the record {t[0]:.6g} to {t[-1]:.6g} s")

    count = int(math.floor((stop - start - window) / step + 1e-9)) + 1
    centres, gains = [], []
    for k in range(count):
        span = (start + k * step, start + k * step + window)
        v_port, floor = tone_and_floor(t, port, f_rf, rf_others, span)
        v_out = tones.fit(t, output, [f_bb], span)[f_bb]
        centres.append((span[0] + span[1]) / 2)
        gains.append(rf.gain_db(v_out, v_port) if abs(v_port) >= PORT_SNR * floor else math.nan)
    return np.array(centres), np.array(gains)


def recovery_time(times, gains_db, t_en, tail, band=BAND_DB, settled=SETTLED_DB):
    """Time from t_en until the gain stays within band of its final value, and that final value.

    The final value is the mean over the windows of the last tail seconds, which must agree within
    settled of it; a record too short to show that fails. A gain of NaN, a window that could not be
    measured, counts as outside the band and must not fall in the tail. Between the last window outside
    the band and the next, the crossing is interpolated.
    """
    times = time_axis(times, "times")
    gains = np.asarray(gains_db, dtype=float)
    if gains.shape != times.shape or np.isinf(gains).any():
        raise ValueError(f"{gains.size} gains for {times.size} windows, or an infinite gain")
    t_en = finite_scalar(t_en, "t_en")
    tail = finite_scalar(tail, "tail")
    if t_en > times[0]:
        raise ValueError(f"the first window at {times[0]:.6g} s comes before en at {t_en:.6g} s")
    if not 0 < tail < times[-1] - times[0]:
        raise ValueError(f"a tail of {tail:.6g} s does not fit the track of {times[-1] - times[0]:.6g} s")

    # final gain
    last = times >= times[-1] - tail
    if np.count_nonzero(last) < TAIL_WINDOWS:
        raise ValueError(f"the tail holds {np.count_nonzero(last)} windows, at least {TAIL_WINDOWS} needed")
    if np.isnan(gains[last]).any():
        raise ValueError(f"the gain could not be measured in {np.count_nonzero(np.isnan(gains[last]))} windows of the tail")
    final = float(np.mean(gains[last]))
    spread = float(np.abs(gains[last] - final).max())
    if spread > settled:
        raise ValueError(f"gain not settled: the last {tail * 1e9:.0f} ns stray {spread:.3f} dB from {final:.3f} dB")

    # last exit from the band
    outside = np.flatnonzero(np.isnan(gains) | (np.abs(gains - final) > band))
    if outside.size == 0:
        return float(times[0] - t_en), final
    k = outside[-1]
    if np.isnan(gains[k]):
        return float(times[k + 1] - t_en), final
    edge = final + band if gains[k] > final else final - band
    share = (edge - gains[k]) / (gains[k + 1] - gains[k])
    return float(times[k] + share * (times[k + 1] - times[k]) - t_en), final


def time_constant(t, v, t0, tail, settled=SETTLED_SHARE):
    """The area between v and its final value from t0, over the step: the integral of the absolute error.

    A single pole gives its time constant, a delay adds to it, a chain of poles that does not overshoot
    gives their sum, and an overshoot adds its own area. The final value is the mean of the last tail
    seconds, which must stay within settled of the step.
    """
    t, v = waveform(t, v)
    t0 = finite_scalar(t0, "t0")
    tail = finite_scalar(tail, "tail")
    if tail <= 0:
        raise ValueError(f"tail must be positive, got {tail}")
    if not t[0] <= t0 < t[-1] - tail:
        raise ValueError(f"t0 = {t0:.6g} s and a tail of {tail:.6g} s do not fit the record to {t[-1]:.6g} s")

    tail_t, tail_v = segment(t, v, t[-1] - tail)
    final = float(np.trapezoid(tail_v, tail_t) / tail)
    initial = float(np.interp(t0, t, v))
    step = abs(final - initial)
    if step <= 1e-9 * max(abs(final), abs(initial), 1.0):
        raise ValueError(f"no step from t0: the record starts and ends at {final:.6g}")
    stray = float(np.abs(tail_v - final).max())
    if stray > settled * step:
        raise ValueError(f"not settled: the last {tail:.6g} s stray {stray:.4g} against a step of {step:.4g}")

    # the error changes sign between samples, so it is resampled finely before its magnitude is taken
    times, values = segment(t, v, t0)
    grid = np.union1d(times, np.linspace(times[0], times[-1], RESAMPLED))
    return float(np.trapezoid(np.abs(final - np.interp(grid, times, values)), grid) / step)


def slowest(constants):
    """The largest of several time constants and its index."""
    values = finite_array(constants, "constants")
    index = int(np.argmax(values))
    return float(values[index]), index


def check_discharged(t, voltages, at, limit):
    """Fails unless every waveform of {net: v} lies within limit of ground at time at."""
    t = finite_array(t, "t", minimum=2)
    at = finite_scalar(at, "at")
    if not t[0] <= at <= t[-1]:
        raise ValueError(f"{at:.6g} s lies outside the record {t[0]:.6g} to {t[-1]:.6g} s")
    if not voltages:
        raise ValueError("no waveforms given")
    charged = {}
    for net, v in voltages.items():
        _, v = waveform(t, v, net)
        level = float(np.interp(at, t, v))
        if abs(level) > limit:
            charged[net] = level
    if charged:
        listed = ", ".join(f"{net} at {level:.3f} V" for net, level in sorted(charged.items()))
        raise ValueError(f"not discharged at {at * 1e9:.1f} ns: {listed}")
