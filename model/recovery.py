import math

from scipy.optimize import brentq

from model.receiver import check_number

BAND_DB = 0.5
HORIZON = 100


def bias_share(t, tau_gate, tau_cm):
    """u(t) = (1 - exp(-t / tau_gate)) (1 - exp(-t / tau_cm)), the switch gate bias and the tia common
    mode settling together from en."""
    return (1 - math.exp(-t / tau_gate)) * (1 - math.exp(-t / tau_cm))


def lagged_exponential(t, tau, tau_blocks):
    """exp(-t / tau) through a single pole tau_blocks, from 0 at t = 0.

    Near tau = tau_blocks the difference of exponentials cancels, so it is taken through expm1 there.
    """
    k = (tau - tau_blocks) / (tau * tau_blocks)
    if abs(k * t) >= 1:
        return tau / (tau - tau_blocks) * (math.exp(-t / tau) - math.exp(-t / tau_blocks))
    growth = t if k == 0 else math.expm1(k * t) / k
    return math.exp(-t / tau_blocks) * growth / tau_blocks


def settled_fraction(t, tau_gate, tau_cm, tau_blocks):
    """Share of the final gain at t after en, G(t) / G, from tau_blocks dG/dt = u(t) - G and G(0) = 0.

    The DC blocks recharge through switches that the gate bias turns on, from tias whose common mode
    is settling, so their single pole follows u(t). Expanding u(t) into exponentials gives G in closed
    form, the exponent of the product term being 1 / tau_gate + 1 / tau_cm.
    """
    t = check_number("t", t, allow_zero=True)
    tau_gate, tau_cm, tau_blocks = (check_number(name, value) for name, value in
                                    (("tau_gate", tau_gate), ("tau_cm", tau_cm), ("tau_blocks", tau_blocks)))
    tau_both = tau_gate * tau_cm / (tau_gate + tau_cm)
    return (1 - math.exp(-t / tau_blocks) - lagged_exponential(t, tau_gate, tau_blocks)
            - lagged_exponential(t, tau_cm, tau_blocks) + lagged_exponential(t, tau_both, tau_blocks))


def recovery_time(tau_gate, tau_cm, tau_blocks, band_db=BAND_DB):
    """Time after en from which the gain stays within band_db of its final value.

    G(t) rises monotonically, so this is the one root of 20 log10(G(t) / G) = -band_db.
    """
    band_db = check_number("band_db", band_db)
    floor = 10 ** (-band_db / 20)
    horizon = HORIZON * max(check_number("tau", tau) for tau in (tau_gate, tau_cm, tau_blocks))
    return brentq(lambda t: settled_fraction(t, tau_gate, tau_cm, tau_blocks) - floor, 0.0, horizon,
                  xtol=1e-15, rtol=1e-9)
