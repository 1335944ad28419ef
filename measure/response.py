import math

import numpy as np
from scipy.optimize import least_squares

from .waves import finite_array, finite_scalar

HALF_POWER = 1.0 / math.sqrt(2.0)


def magnitudes(values, name):
    try:
        array = np.asarray(values)
        if np.iscomplexobj(array):
            array = np.abs(array)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a list of numbers ({error})") from None
    return np.abs(finite_array(array, name))


def sorted_response(f, h, minimum):
    f = finite_array(f, "f", minimum=minimum)
    magnitude = magnitudes(h, "h")
    if magnitude.size != f.size:
        raise ValueError(f"h has {magnitude.size} points but f has {f.size}")
    if np.any(f <= 0):
        raise ValueError("frequencies must be positive")
    order = np.argsort(f)
    f, magnitude = f[order], magnitude[order]
    if np.any(np.diff(f) == 0):
        raise ValueError("frequencies repeat")
    if np.any(magnitude == 0):
        raise ValueError("response is zero at some frequency")
    return f, magnitude


def pole_model(f, h0, f_pole):
    return h0 / np.sqrt(1.0 + (f / f_pole) ** 2)


def fit_pole(f, magnitude):
    # start from the linear form 1/|h|^2 = 1/h0^2 + f^2/(h0 f_pole)^2
    design = np.column_stack((np.ones_like(f), f ** 2))
    (a, b), *_ = np.linalg.lstsq(design, magnitude ** -2.0, rcond=None)
    if a <= 0 or b <= 0:
        raise ValueError(
            f"response {magnitude.tolist()} at {f.tolist()} Hz does not fall like a single pole"
        )
    h0_start, pole_start = 1.0 / math.sqrt(a), math.sqrt(a / b)

    # refine on magnitude
    def residual(x):
        return pole_model(f, h0_start * x[0], pole_start * math.exp(x[1])) - magnitude

    result = least_squares(residual, [1.0, 0.0])
    if not result.success or result.x[0] <= 0:
        raise ValueError(f"single-pole fit failed: {result.message}")
    return h0_start * result.x[0], pole_start * math.exp(result.x[1])


def selection(magnitude, h0):
    below = np.flatnonzero(magnitude < HALF_POWER * h0)
    return max(int(below[0]) if below.size else magnitude.size, 2)


def single_pole_fit(f, h):
    f, magnitude = sorted_response(f, h, minimum=2)

    # keep the points above -3 dB of the fitted h0, never fewer than the lowest two
    fits = {}
    visited = []
    count = f.size
    while count not in fits:
        fits[count] = fit_pole(f[:count], magnitude[:count])
        visited.append(count)
        count = selection(magnitude, fits[count][0])
    if visited[-1] == count:
        return fits[count]

    # the selection cycles, so take the smallest set in the cycle
    return fits[min(visited[visited.index(count):])]


def bandwidth_3db(f, h, h0):
    f, magnitude = sorted_response(f, h, minimum=2)
    h0 = finite_scalar(abs(h0) if isinstance(h0, complex) else h0, "h0")
    if h0 <= 0:
        raise ValueError(f"h0 must be positive, got {h0}")
    level = HALF_POWER * h0

    if magnitude[0] < level:
        raise ValueError(
            f"response at {f[0]:.6g} Hz is already below h0/sqrt(2); "
            "the -3 dB point lies below the lowest tone"
        )
    below = np.flatnonzero(magnitude < level)
    if below.size == 0:
        raise ValueError(f"response stays above h0/sqrt(2) up to {f[-1]:.6g} Hz")

    # interpolate log magnitude across the first fall below the level
    k = int(below[0])
    upper, lower = math.log(magnitude[k - 1]), math.log(magnitude[k])
    share = (upper - math.log(level)) / (upper - lower)
    return float(f[k - 1] + share * (f[k] - f[k - 1]))
