import math

import numpy as np

from .waves import finite_array, finite_scalar, resample, waveform

POINTS_PER_PERIOD = 8

# linear interpolation across a raw step of 1/16 period already loses about 1.3% of the
# amplitude, so coarser data is refused rather than fitted
RAW_POINTS_PER_PERIOD = 16

MIN_SPACING = 0.2
MAX_CONDITION = 1e4


def fit(t, v, freqs, window=None):
    t, v = waveform(t, v)
    frequencies = finite_array(np.atleast_1d(freqs), "freqs")
    if np.any(frequencies <= 0):
        raise ValueError(f"frequencies must be positive: {frequencies.tolist()}")

    # window
    if window is None:
        window = (t[0], t[-1])
    try:
        start, stop = window
    except (TypeError, ValueError):
        raise ValueError(f"window must be a pair (t0, t1), got {window!r}") from None
    start = finite_scalar(start, "window start")
    stop = finite_scalar(stop, "window end")
    if stop <= start:
        raise ValueError(f"window ({start:.6g}, {stop:.6g}) s is empty or reversed")
    if start < t[0] or stop > t[-1]:
        raise ValueError(
            f"window ({start:.6g}, {stop:.6g}) s lies outside the record {t[0]:.6g} to {t[-1]:.6g} s"
        )
    span = stop - start

    # separability
    ordered = np.concatenate(([0.0], np.sort(frequencies)))
    gaps = np.diff(ordered)
    closest = int(np.argmin(gaps))
    if gaps[closest] < MIN_SPACING / span:
        raise ValueError(
            f"terms at {ordered[closest]:.6g} and {ordered[closest + 1]:.6g} Hz are closer than "
            f"{MIN_SPACING}/(t1 - t0) = {MIN_SPACING / span:.6g} Hz and cannot be separated"
        )

    # raw step
    highest = frequencies.max()
    first = max(int(np.searchsorted(t, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(t, stop, side="left")), t.size - 1)
    largest_step = np.diff(t[first:last + 1]).max()
    if largest_step > 1.0 / (RAW_POINTS_PER_PERIOD * highest):
        raise ValueError(
            f"time step of {largest_step:.3g} s in the window is too coarse for {highest:.6g} Hz "
            f"(at most {1.0 / (RAW_POINTS_PER_PERIOD * highest):.3g} s)"
        )

    # uniform grid
    count = max(math.ceil(POINTS_PER_PERIOD * highest * span) + 1, last - first + 1, 2 * frequencies.size + 2)
    grid = np.linspace(start, stop, count)
    samples = resample(t, v, grid)

    # least squares
    columns = [np.ones_like(grid)]
    for frequency in frequencies:
        phase = 2.0 * np.pi * frequency * grid
        columns += [np.cos(phase), -np.sin(phase)]
    matrix = np.column_stack(columns)
    solution, _, rank, singular = np.linalg.lstsq(matrix, samples, rcond=None)
    condition = singular[0] / singular[-1] if singular[-1] > 0 else math.inf
    if rank < matrix.shape[1] or condition > MAX_CONDITION:
        raise ValueError(f"tone fit is ill-conditioned (condition number {condition:.3g})")

    return {float(f): complex(solution[1 + 2 * k], solution[2 + 2 * k]) for k, f in enumerate(frequencies)}
