import math

import numpy as np

from measure import rf
from measure.rf import iq_error
from model import receiver, tia

PHASES = 4
# 384 orders move image rejection by 0.15 dB and phase by 0.06 degrees at most, at many times the cost
ORDERS = 128
# baseband nodes ip, in, qp, qn that phase k joins to rfp and to rfn
WIRING = ((0, 1), (2, 3), (1, 0), (3, 2))


def check_windows(starts, widths):
    values = []
    for name, given in (("starts", starts), ("widths", widths)):
        if isinstance(given, (str, bytes, dict)) or not hasattr(given, "__len__") or len(given) != PHASES:
            raise ValueError(f"{name} needs one value for each of the {PHASES} phases, not {given!r}")
        for k, value in enumerate(given):
            if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
                raise ValueError(f"{name}[{k}] is not a number: {value!r}")
            if not math.isfinite(value):
                raise ValueError(f"{name}[{k}] = {value!r} is not finite")
        values.append(np.array(given, dtype=float))
    if not np.all((values[1] > 0) & (values[1] < 0.5)):
        raise ValueError(f"widths {list(values[1])} are not all between 0 and half a period")
    return values


def window_coefficients(starts, widths, orders):
    """S_k[n], the mean of exp(-j n w_LO t) over each window [a_k, a_k + w_k), shape (phases, orders)."""
    starts, widths = check_windows(starts, widths)
    n = np.asarray(orders, dtype=float)[None, :]
    a, w = starts[:, None], widths[:, None]
    safe = np.where(n == 0, 1.0, n)
    edges = (np.exp(-2j * np.pi * safe * a) - np.exp(-2j * np.pi * safe * (a + w))) / (2j * np.pi * safe)
    return np.where(n == 0, w + 0j, edges)


def harmonic_balance(y_pin, current, y_node, r_sw, starts, widths):
    """Pin voltages at orders -N..N and the voltages of ip, in, qp and qn, each phase with its own window.

    This is the charge balance of Design of Integrated Full-Duplex Wireless Transceivers, Section 4.2,
    as a linear periodically time-varying network: switch k carries s_k(t) (v_pin - v_node) / Rsw. The
    pins are solved at f_if + n f_lo and the nodes at f_if alone, their capacitors shorting every other
    order. y_pin is the 2 x 2 admittance from rfp and rfn to ground at each order, current the
    short-circuit current into the pins at each order and y_node each node's admittance to ground.
    """
    orders = (len(y_pin) - 1) // 2
    n = np.arange(-orders, orders + 1)
    s = window_coefficients(starts, widths, np.arange(-2 * orders, 2 * orders + 1))
    toeplitz = n[:, None] - n[None, :] + 2 * orders

    # pin rows by order, then the nodes, all scaled by Rsw
    count = len(n)
    pins = np.arange(2 * count).reshape(count, 2)
    nodes = 2 * count + np.arange(PHASES)
    matrix = np.zeros((2 * count + PHASES, 2 * count + PHASES), dtype=complex)
    for r in range(2):
        for q in range(2):
            matrix[pins[:, r], pins[:, q]] += r_sw * y_pin[:, r, q]
    matrix[nodes, nodes] += r_sw * y_node
    for k, wired in enumerate(WIRING):
        for r, node in enumerate(wired):
            matrix[np.ix_(pins[:, r], pins[:, r])] += s[k][toeplitz]
            matrix[pins[:, r], nodes[node]] -= s[k][n + 2 * orders]
            matrix[nodes[node], pins[:, r]] -= s[k][2 * orders - n]
            matrix[nodes[node], nodes[node]] += s[k][2 * orders]

    rhs = np.zeros(len(matrix), dtype=complex)
    rhs[pins.ravel()] = r_sw * np.asarray(current).ravel()
    solution = np.linalg.solve(matrix, rhs)
    return solution[pins], solution[nodes]


def solve_windows(p, code, starts, widths, f_if=None):
    """Pins, port, I and Q path voltages and outputs per volt of port EMF for a tone at f_lo + f_if,
    phase k conducting over [starts[k], starts[k] + widths[k]) in fractions of the LO period.

    A tone above the LO reaches phase k a quarter period later, a quarter turn further on, so Q leads I.
    """
    code = receiver.check_code(code)
    f_if = p.f_if if f_if is None else receiver.check_number("f_if", f_if)
    starts, widths = check_windows(starts, widths)

    # time origin where the window centres sit at k/4 on average, as in model.receiver.solve
    centres = starts + widths / 2 - np.arange(PHASES) / PHASES
    starts = starts - np.angle(np.sum(np.exp(2j * np.pi * centres))) / (2 * np.pi)

    n = np.arange(-ORDERS, ORDERS + 1)
    y_pin, current = receiver.pin_admittance(p, f_if + n * p.f_lo)
    drive = np.where((n == 1)[:, None], current, 0)

    # each node takes twice the pair's differential admittance to ground, exact for the differential
    # mode; the common mode that unequal windows leave on a pair sees c_bb_dm as grounded
    y_node = 2 / tia.baseband_impedance(p, code, f_if)
    harmonics, (v_ip, v_in, v_qp, v_qn) = harmonic_balance(y_pin, drive, y_node, p.r_sw, starts, widths)
    tone = harmonics[n == 1][0]

    # the tia inverts each half, as for out_i of model.receiver.solve
    gain = tia.voltage_gain(p, code, f_if)
    return {
        "port": p.board.port_voltage(p.f_lo + f_if, tone), "rfp": tone[0], "rfn": tone[1],
        "i_path": v_ip - v_in, "q_path": v_qp - v_qn, "out_i": -gain * (v_ip - v_in), "out_q": -gain * (v_qp - v_qn),
    }


def image_rejection_db(p, code, starts, widths):
    result = solve_windows(p, code, starts, widths)
    return rf.image_rejection_db(result["out_i"], result["out_q"])
