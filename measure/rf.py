import cmath
import math
from collections.abc import Mapping

import numpy as np

from .waves import finite_scalar


def phasor(value, name):
    try:
        number = complex(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not (math.isfinite(number.real) and math.isfinite(number.imag)):
        raise ValueError(f"{name} is not finite: {number}")
    return number


def nonzero_phasor(value, name):
    number = phasor(value, name)
    if number == 0:
        raise ValueError(f"{name} is zero")
    return number


def gain_db(v_out, v_in):
    v_out = nonzero_phasor(v_out, "v_out")
    v_in = nonzero_phasor(v_in, "v_in")
    return 20.0 * math.log10(abs(v_out) / abs(v_in))


def zin(v, i):
    v = phasor(v, "v")
    i = nonzero_phasor(i, "i")
    return v / i


def s11_db(v_port, i_port, z0=50.0):
    v_port = nonzero_phasor(v_port, "v_port")
    i_port = nonzero_phasor(i_port, "i_port")
    z0 = finite_scalar(z0, "z0")
    if z0 <= 0:
        raise ValueError(f"z0 must be positive, got {z0}")

    # a negative input resistance almost always means the current was taken out of the port
    impedance = v_port / i_port
    if impedance.real < 0:
        raise ValueError(
            f"Zin = {impedance:.4g} ohm has a negative real part "
            "(is i_port the current into the port?)"
        )

    reflection = abs(v_port - z0 * i_port) / abs(v_port + z0 * i_port)
    if reflection == 0:
        return -math.inf
    return 20.0 * math.log10(reflection)


def image_rejection_db(i_phasor, q_phasor):
    i_phasor = phasor(i_phasor, "i_phasor")
    q_phasor = phasor(q_phasor, "q_phasor")
    wanted = abs(i_phasor - 1j * q_phasor)
    image = abs(i_phasor + 1j * q_phasor)
    if wanted == 0 and image == 0:
        raise ValueError("I and Q phasors are both zero")
    if image == 0:
        return math.inf
    if wanted == 0:
        return -math.inf
    return 20.0 * math.log10(wanted / image)


def worst_drop_db(drops):
    if isinstance(drops, Mapping):
        cases = list(drops.items())
    else:
        try:
            cases = list(enumerate(drops))
        except TypeError:
            raise ValueError(f"drops must be a mapping or a list, got {drops!r}") from None
    if not cases:
        raise ValueError("no blocker cases given")

    values = [(finite_scalar(value, f"drop of case {case!r}"), case) for case, value in cases]
    worst = int(np.argmax([value for value, _ in values]))
    return values[worst]


def iq_error(i_phasor, q_phasor):
    """Amplitude error 20 log |Q / I| in dB and phase error in degrees, Q ideally leading I by 90 degrees."""
    i_phasor = nonzero_phasor(i_phasor, "i_phasor")
    q_phasor = nonzero_phasor(q_phasor, "q_phasor")
    ratio = q_phasor / i_phasor
    phase = math.degrees(cmath.phase(ratio)) - 90.0
    return 20.0 * math.log10(abs(ratio)), (phase + 180.0) % 360.0 - 180.0
