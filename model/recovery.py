import math

from scipy.optimize import brentq

from model.receiver import check_number

BAND_DB = 0.5
HORIZON = 100


def settled_fraction(t, taus):
    """Share of the final gain at t after en, G(t) / G = prod_k (1 - exp(-t / tau_k)).

    Each mechanism (the switch gate bias, the tia common mode, the DC blocks) is a single pole of its own
    time constant and holds the gain back by the share of its step still to go.
    """
    t = check_number("t", t, allow_zero=True)
    share = 1.0
    for tau in taus:
        share *= 1 - math.exp(-t / check_number("tau", tau))
    return share


def recovery_time(taus, band_db=BAND_DB):
    """Time after en from which the gain stays within band_db of its final value.

    The settled share rises monotonically, so this is the one root of 20 log10(G(t) / G) = -band_db.
    """
    taus = list(taus)
    if not taus:
        raise ValueError("no time constants given")
    band_db = check_number("band_db", band_db)
    floor = 10 ** (-band_db / 20)
    slowest = max(check_number("tau", tau) for tau in taus)
    return brentq(lambda t: settled_fraction(t, taus) - floor, 0.0, HORIZON * slowest, xtol=1e-15, rtol=1e-9)
