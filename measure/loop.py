import numpy as np

from .waves import finite_array


def tian_loop_gain(v_voltage, i_voltage, v_current, i_current):
    """Loop gain from the two runs of Tian's probe.

    The probe's voltage source runs from the loop's input side (+) to its output side, and its current
    source injects into the input side. The first run drives the voltage source alone, the second the
    current source alone; v is the input side's voltage and i the current through the voltage source.
    """
    v1, i1, v2, i2 = (np.asarray(value, dtype=complex) for value in (v_voltage, i_voltage, v_current, i_current))
    if not (v1.shape == i1.shape == v2.shape == i2.shape) or v1.size == 0:
        raise ValueError("the four probe vectors must have one equal, non-zero length")
    if not all(np.all(np.isfinite(value)) for value in (v1, i1, v2, i2)):
        raise ValueError("a probe vector holds NaN or infinity")
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def phase_margin(f, loop):
    """Phase margin in degrees at the last fall of |loop| through 1; 180 where |loop| never reaches 1."""
    f = finite_array(f, "f", minimum=2)
    loop = np.asarray(loop, dtype=complex)
    if loop.shape != f.shape or not np.all(np.isfinite(loop)):
        raise ValueError("the loop gain must be finite, one value per frequency")
    if np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must rise")
    magnitude = np.abs(loop)
    if magnitude.max() < 1:
        return 180.0
    if magnitude[-1] >= 1:
        raise ValueError(f"|loop gain| is still {magnitude[-1]:.3g} at {f[-1]:.3g} Hz; extend the sweep")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    # negative feedback starts at 0 degrees and positive feedback at -180, which leaves a negative margin
    start = 0.0 if loop[0].real > 0 else -180.0
    phase -= 360 * np.round((phase[0] - start) / 360)
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    k = falls[-1]
    x = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    crossing = phase[k] + x * (phase[k + 1] - phase[k])
    return 180.0 + crossing
