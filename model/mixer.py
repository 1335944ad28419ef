import numpy as np

PHASES = 4
ORDERS = 64
OUTER_ORDERS = 4096


def sinc(x):
    return np.sinc(np.asarray(x) / np.pi)


def switching_coefficient(order, window=0.25):
    """Fourier coefficient S_n of one phase's switching function, its window centred on the phase.

    This is the charge-balance integral of Design of Integrated Full-Duplex Wireless Transceivers,
    Section 4.2.1, eq. (4.2), taken over a conduction window of window * T_LO rather than T_LO / N.
    """
    return window * sinc(np.asarray(order) * np.pi * window)


def gamma(window=0.25, phases=PHASES):
    """First-harmonic conversion factor of eq. (4.8), (1/N) sinc^2(pi/N) for a full window."""
    return phases * switching_coefficient(1, window) ** 2


def folded_orders(count=OUTER_ORDERS, phases=PHASES):
    """LO harmonics that fold onto the baseband, N-1, N+1, 2N-1, ... as signed orders n = 1 + kN.

    A negative order is the term at n f_LO + f_IF below zero frequency, which the thesis writes as the
    conjugate of the term at |n| f_LO - f_IF.
    """
    k = np.arange(1, count + 1)
    return np.concatenate([1 - phases * k[::-1], 1 + phases * k])


def folding_weights(orders, window=0.25):
    return (switching_coefficient(orders, window) / switching_coefficient(1, window)) ** 2


def shunt_admittance(z_ant, orders, window=0.25, phases=PHASES):
    """1 / Zsh of eq. (4.9), the sum over folded orders of (S_n / S_1)^2 / Z_ant,n.

    Z_ant,n is the source at each order in series with the switch, per side. The orders past the last one
    are closed with the outermost impedances, using the Parseval sum over n = 1 mod N of S_n^2 = window / N.
    """
    z_ant = np.asarray(z_ant, dtype=complex)
    weights = folding_weights(orders, window)
    rest = window / phases / switching_coefficient(1, window) ** 2 - 1 - weights.sum()
    z_edge = 2 / (1 / z_ant[0] + 1 / z_ant[-1])
    return np.sum(weights / z_ant) + rest / z_edge


def shunt_impedance(z_ant, orders, window=0.25, phases=PHASES):
    return 1 / shunt_admittance(z_ant, orders, window, phases)


def parallel(a, b):
    return a * b / (a + b)


def input_impedance(z_bb, z_sh, r_sw, window=0.25, phases=PHASES):
    """Per-side mixer impedance at the tone: Rsw in series with Zsh and gamma Zbb in shunt (Figure 4.6)."""
    return r_sw + parallel(z_sh, gamma(window, phases) * z_bb)


def baseband_voltage(v_x, window=0.25, phases=PHASES):
    """Path voltage from the voltage across the shunt branches of Figure 4.6.

    v_x is the fundamental of the staircase of path voltages, sinc(pi/N) times the path voltage for a full
    window (eqs. 4.4 and 4.5).
    """
    return v_x / (phases * switching_coefficient(1, window))


def charge_balance_voltage(amplitude, r_b, r_a, window=0.25):
    """Path voltage of eq. (4.4) for a resistive source Ra' = r_a and baseband r_b.

    For a window of 1/N this is A R_B sinc(pi/N) / (R_B + N Ra'). A shorter window leaves the source open
    between windows.
    """
    return amplitude * sinc(np.pi * window) * r_b / (r_b + r_a / window)


def outer_term(y_pin, orders, r_sw, window=0.25):
    """What the orders outside the harmonic balance add to it, each order taken on its own.

    Each pin sees the mean of sigma there, so an order n returns 4 S_n^2 u (Rsw Y_n + N window)^-1 u to the
    path equation. Past the outermost order the pins are taken as shorted by their capacitance.
    """
    u = np.array([1.0, -1.0])
    loop = np.linalg.inv(r_sw * np.asarray(y_pin) + PHASES * window * np.eye(2))
    return PHASES * np.sum(switching_coefficient(orders, window) ** 2 * np.einsum("i,fij,j->f", u, loop, u))


def harmonic_balance(y_pin, current, orders, r_sw, z_bb, window=0.25, outer=0.0):
    """Pin voltages at each order and the path voltage, with dead time between the windows.

    Figure 4.6 holds while one switch is always on. With dead time each pin floats on its own capacitance
    between windows, so the charge balance of Section 4.2.1 is solved order by order instead: each pin
    sees sigma(t) / Rsw to the staircase of path voltages, sigma being the sum of the four switching
    functions. A shift of T_LO / N maps each path onto the next, so only the orders 1 + kN appear and the
    I and Q paths carry V, jV, -V and -jV.

    y_pin is the 2 x 2 admittance from rfp and rfn to ground at each order, current the short-circuit
    current into the pins at each order, z_bb the differential baseband impedance at f_IF, and outer the
    outer_term of the orders left out.
    """
    orders = np.asarray(orders)
    count = len(orders)
    coefficient = switching_coefficient(orders, window)
    sigma = PHASES * switching_coefficient(orders[:, None] - orders[None, :], window)
    u = np.array([1.0, -1.0])

    # pins by order, then the path
    size = 2 * count + 1
    matrix = np.zeros((size, size), dtype=complex)
    pins = np.arange(2 * count).reshape(count, 2)
    for r in range(2):
        matrix[np.ix_(pins[:, r], pins[:, r])] += sigma
        for s in range(2):
            matrix[pins[:, r], pins[:, s]] += r_sw * y_pin[:, r, s]
        matrix[pins[:, r], -1] = -PHASES * coefficient * u[r]
        matrix[-1, pins[:, r]] = coefficient * u[r]
    matrix[-1, -1] = outer - 2 * window - 2 * r_sw / z_bb

    rhs = np.zeros(size, dtype=complex)
    rhs[pins.ravel()] = r_sw * np.asarray(current).ravel()
    solution = np.linalg.solve(matrix, rhs)
    return solution[pins], solution[-1]
