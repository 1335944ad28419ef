import math
from collections.abc import Mapping

import numpy as np

from .rf import nonzero_phasor
from .tones import fit
from .waves import finite_array, finite_scalar

SLOPE_TOLERANCE = 0.3
MIN_SPAN_DB = 10.0


def products(tones, order=3):
    """Every positive frequency m f1 + n f2 with |m| + |n| up to order, lowest first."""
    f1, f2 = (finite_scalar(tone, "tone") for tone in tones)
    found = set()
    for m in range(-order, order + 1):
        for n in range(-order, order + 1):
            frequency = m * f1 + n * f2
            if 0 < abs(m) + abs(n) <= order and frequency > 0:
                found.add(round(frequency, 3))
    return sorted(found)


def referred_dbm(product, reference, reference_dbm):
    """Available power of a tone at the product's frequency that would give the product's output, from the
    output of a reference tone of known available power at that frequency."""
    product = nonzero_phasor(product, "product")
    reference = nonzero_phasor(reference, "reference")
    return finite_scalar(reference_dbm, "reference_dbm") + 20.0 * math.log10(abs(product) / abs(reference))


def intercept_dbm(powers_dbm, products_dbm, order):
    """Intercept point and measured slope of a product of this order between two input powers.

    Powers are each tone's available power and products are referred to the input, all in dBm. The
    intercept is where a line of the order's own slope, fitted to both points, meets the line of slope 1;
    a line of the measured slope would move it by 20 dB per unit of slope at 80 dB below the tones.
    """
    if order not in (2, 3):
        raise ValueError(f"order must be 2 or 3, got {order!r}")
    powers = finite_array(powers_dbm, "powers_dbm", minimum=2)
    levels = finite_array(products_dbm, "products_dbm", minimum=2)
    if powers.size != 2 or levels.size != 2:
        raise ValueError(f"two powers and two products needed, got {powers.size} and {levels.size}")
    low, high = np.argsort(powers)
    span = powers[high] - powers[low]
    if span < MIN_SPAN_DB:
        raise ValueError(f"powers {powers.tolist()} dBm lie {span:.3g} dB apart, at least {MIN_SPAN_DB} dB needed")

    slope = (levels[high] - levels[low]) / span
    if abs(slope - order) > SLOPE_TOLERANCE:
        raise ValueError(f"the order-{order} product rises {slope:.3f} dB per dB between {powers[low]:g} and "
                         f"{powers[high]:g} dBm, outside {order} +- {SLOPE_TOLERANCE}")
    return float(np.mean((order * powers - levels) / (order - 1.0))), float(slope)


def two_tone_intercept(t, v, reference_window, reference_dbm, windows, product, fitted, order):
    """Intercept of one product from a record whose first window holds a reference tone at the product's
    output frequency and whose other windows hold the two tones at the powers that key them.

    windows maps each tone power in dBm to its window; fitted lists the output frequencies that each
    window's fit takes out, the product's among them.
    """
    if not isinstance(windows, Mapping) or len(windows) != 2:
        raise ValueError(f"windows must map two tone powers to their windows, got {windows!r}")
    product = finite_scalar(product, "product")
    fitted = sorted(set(finite_array(fitted, "fitted").tolist()) | {product})

    reference = fit(t, v, fitted, reference_window)[product]
    powers, levels = [], []
    for power, window in windows.items():
        powers.append(finite_scalar(power, "tone power"))
        levels.append(referred_dbm(fit(t, v, fitted, window)[product], reference, reference_dbm))
    intercept, slope = intercept_dbm(powers, levels, order)
    return {"intercept_dbm": intercept, "slope": slope, "reference": reference,
            "referred_dbm": dict(zip(powers, levels))}


def compression_dbm(powers_dbm, drops_db, limit=1.0):
    """Power at which the gain has first dropped by limit, interpolated linearly between steps, or None
    where no step reaches it."""
    powers = finite_array(powers_dbm, "powers_dbm", minimum=2)
    drops = finite_array(drops_db, "drops_db", minimum=2)
    if powers.size != drops.size:
        raise ValueError(f"{powers.size} powers but {drops.size} drops")
    if np.unique(powers).size != powers.size:
        raise ValueError(f"powers repeat: {powers.tolist()}")
    limit = finite_scalar(limit, "limit")

    order = np.argsort(powers)
    powers, drops = powers[order], drops[order]
    reached = np.nonzero(drops >= limit)[0]
    if reached.size == 0:
        return None
    k = int(reached[0])
    if k == 0:
        raise ValueError(f"the gain has dropped by {drops[0]:.3g} dB at the lowest step of {powers[0]:g} dBm")
    share = (limit - drops[k - 1]) / (drops[k] - drops[k - 1])
    return float(powers[k - 1] + share * (powers[k] - powers[k - 1]))
