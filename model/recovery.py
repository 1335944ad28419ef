import math

from scipy.optimize import brentq

from model.receiver import check_number

BAND_DB = 0.5
HORIZON = 100


def settled_fraction(t, taus):
    """Share of the final gain at t after en, each mechanism a single pole of its own time constant.

    The switch gate bias, the tia common mode and the DC blocks each hold the gain back by the share of
    their step still to go, so the gain is the product of their settled shares.
    """
    t = check_number("t", t, allow_zero=True)
    share = 1.0
    for tau in taus:
        share *= 1 - math.exp(-t / check_number("tau", tau))
    return share


def recovery_time(taus, band_db=BAND_DB):
    """Time after en from which the gain stays within band_db of its final value."""
    taus = list(taus)
    if not taus:
        raise ValueError("no time constants given")
    band_db = check_number("band_db", band_db)
    floor = 10 ** (-band_db / 20)
    slowest = max(check_number("tau", tau) for tau in taus)
    return brentq(lambda t: settled_fraction(t, taus) - floor, 0.0, HORIZON * slowest, xtol=1e-15, rtol=1e-9)
