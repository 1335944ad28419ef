import cmath
import math

import numpy as np

from .rf import image_rejection_db
from .waves import finite_scalar, waveform

PHASES = 4
MIN_WINDOWS = 2


def crossings(t, v, level):
    """Rising and falling times of v through level, linearly interpolated."""
    above = v > level
    change = np.flatnonzero(above[1:] != above[:-1])
    times = t[change] + (level - v[change]) * (t[change + 1] - t[change]) / (v[change + 1] - v[change])
    rising = above[change + 1]
    return times[rising], times[~rising]


def switch_window(t, v, level, t_lo, span):
    """Start (fraction of the period, 0 to 1) and width (fraction) of one gate's time above level."""
    start, stop = span
    rising, falling = crossings(t, v, level)
    rising = rising[(rising >= start) & (rising < stop)]
    widths, starts = [], []
    for edge in rising:
        later = falling[falling > edge]
        if later.size and later[0] <= stop:
            widths.append((later[0] - edge) / t_lo)
            starts.append(edge / t_lo)
    if len(widths) < MIN_WINDOWS:
        raise ValueError(f"only {len(widths)} whole windows above {level:.3f} V between {start:.4g} and {stop:.4g} s")
    mean_start = cmath.phase(np.mean(np.exp(2j * np.pi * np.asarray(starts)))) / (2 * np.pi)
    return mean_start % 1.0, float(np.mean(widths))


def conduction_windows(t, gates, level, t_lo, span):
    """Each phase's window above level over span, its start taken from phase 0's.

    A phase whose start lies more than an eighth of a period from k/4 means swapped or missing gates,
    and fails.
    """
    if len(gates) != PHASES:
        raise ValueError(f"{len(gates)} gate waveforms, {PHASES} needed")
    level = finite_scalar(level, "level")
    t_lo = finite_scalar(t_lo, "t_lo")
    if t_lo <= 0:
        raise ValueError(f"t_lo must be positive, got {t_lo}")
    found = []
    for phase, gate in enumerate(gates):
        times, v = waveform(t, gate, f"gate {phase}")
        found.append(switch_window(times, v, level, t_lo, span))
    starts = [(start - found[0][0]) % 1.0 for start, _ in found]
    for phase, start in enumerate(starts):
        offset = (start - phase / PHASES + 0.5) % 1.0 - 0.5
        if abs(offset) > 1 / (2 * PHASES):
            raise ValueError(f"phase {phase} starts {start:.3f} of a period after phase 0, not near {phase / PHASES:g}")
    return starts, [width for _, width in found]


def boundary_gaps(t, gates, level, t_lo, span):
    """Gap from each phase's falling crossing of level to the next phase's rising one, as fractions of the
    period, for the boundaries 0-1, 1-2, 2-3 and 3-0, and the smallest of the four.

    Each whole window of phase k in the span is paired with the rising edge of phase k+1 nearest its fall,
    so an overlap gives a negative gap. A fall whose half period either side leaves the record is skipped.
    """
    conduction_windows(t, gates, level, t_lo, span)
    start, stop = span
    edges = []
    for phase, gate in enumerate(gates):
        times, v = waveform(t, gate, f"gate {phase}")
        edges.append(crossings(times, v, level))
    first, last = times[0], times[-1]

    gaps = []
    for phase in range(PHASES):
        rising, falling = edges[phase]
        next_rising = edges[(phase + 1) % PHASES][0]
        found = []
        for edge in rising[(rising >= start) & (rising < stop)]:
            later = falling[falling > edge]
            if not later.size or later[0] > stop:
                continue
            fall = later[0]
            if fall - t_lo / 2 < first or fall + t_lo / 2 > last:
                continue
            nearest = next_rising[np.argmin(np.abs(next_rising - fall))] if next_rising.size else math.inf
            if abs(nearest - fall) >= t_lo / 2:
                raise ValueError(f"phase {(phase + 1) % PHASES} has no rising edge within half a period of phase {phase}'s fall at {fall:.4g} s")
            found.append((nearest - fall) / t_lo)
        if len(found) < MIN_WINDOWS:
            raise ValueError(f"only {len(found)} whole windows of phase {phase} with a following edge between {start:.4g} and {stop:.4g} s")
        gaps.append(float(np.mean(found)))
    return gaps, min(gaps)


def iq_width_difference(widths):
    """Mean I window (phases 0 and 2) less mean Q window (phases 1 and 3), as a fraction of the period."""
    if len(widths) != PHASES:
        raise ValueError(f"{len(widths)} widths, {PHASES} needed")
    w = [finite_scalar(width, f"width {phase}") for phase, width in enumerate(widths)]
    return (w[0] + w[2] - w[1] - w[3]) / 2


def first_harmonics(t, gates, level, t_lo, span):
    """First Fourier coefficient of each switch's conduction, taken as its gate overdrive above level.

    The triode conductance is close to linear in overdrive, so a weak phase counts for less as well as
    a short one. The span is cut to a whole number of periods.
    """
    if len(gates) != PHASES:
        raise ValueError(f"{len(gates)} gate waveforms, {PHASES} needed")
    level = finite_scalar(level, "level")
    start, stop = span
    periods = math.floor((stop - start) / t_lo + 1e-9)
    if periods < MIN_WINDOWS:
        raise ValueError(f"the span holds {periods} whole periods, at least {MIN_WINDOWS} needed")
    grid = np.linspace(stop - periods * t_lo, stop, periods * 512, endpoint=False)
    rotation = np.exp(-2j * np.pi * grid / t_lo)
    coefficients = []
    for phase, gate in enumerate(gates):
        times, v = waveform(t, gate, f"gate {phase}")
        if grid[0] < times[0] or stop > times[-1]:
            raise ValueError(f"gate {phase} does not cover the span")
        overdrive = np.maximum(np.interp(grid, times, v) - level, 0.0)
        coefficients.append(complex(np.mean(overdrive * rotation)))
    return coefficients


def ideal_mixer_image_rejection_db(coefficients):
    """Image rejection of an ideal four-phase mixer switched by these first harmonics, for a tone above the LO.

    Phase k joins rfp to ip, qp, in, qn in turn, so I takes phases 0 less 2 and Q phases 1 less 3, and a
    tone above the LO is converted by the conjugate coefficients.
    """
    if len(coefficients) != PHASES:
        raise ValueError(f"{len(coefficients)} coefficients, {PHASES} needed")
    s = [complex(value) for value in coefficients]
    return image_rejection_db((s[0] - s[2]).conjugate(), (s[1] - s[3]).conjugate())
