import numpy as np

from .waves import finite_scalar, waveform

TAIL_SHARE = 0.1


def segment(t, v, start):
    later = t > start
    value = np.interp(start, t, v)
    return np.concatenate(([start], t[later])), np.concatenate(([value], v[later]))


def settling_time(t, v, t0, band, final=None, tail=None):
    t, v = waveform(t, v)
    t0 = finite_scalar(t0, "t0")
    if not t[0] <= t0 <= t[-1]:
        raise ValueError(f"t0 = {t0:.6g} s lies outside the record {t[0]:.6g} to {t[-1]:.6g} s")
    band = finite_scalar(band, "band")
    if band <= 0:
        raise ValueError(f"band must be positive, got {band}")
    duration = t[-1] - t[0]
    tail = TAIL_SHARE * duration if tail is None else finite_scalar(tail, "tail")
    if not 0 < tail <= duration:
        raise ValueError(f"tail of {tail:.6g} s does not fit the {duration:.6g} s record")

    # final value from the tail
    tail_t, tail_v = segment(t, v, t[-1] - tail)
    if final is None:
        final = np.sum(np.diff(tail_t) * (tail_v[1:] + tail_v[:-1])) / (2.0 * tail)
    final = finite_scalar(final, "final")
    deviation = np.abs(tail_v - final).max()
    if deviation > band:
        raise ValueError(
            f"not settled: the last {tail:.6g} s stray {deviation:.4g} from {final:.6g}, "
            f"beyond the band of {band:.4g}"
        )

    # last exit from the band
    times, values = segment(t, v, t0)
    outside = np.flatnonzero(np.abs(values - final) > band)
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    edge = final + band if values[k] > final else final - band
    share = (edge - values[k]) / (values[k + 1] - values[k])
    return float(times[k] + share * (times[k + 1] - times[k]) - t0)
