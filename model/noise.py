import math

import numpy as np

from model import board as boards
from model import mixer, receiver, tia


def folding_factor(phases=mixer.PHASES):
    """Noise factor of an ideal N-phase mixer-first receiver with a resistive source at every harmonic.

    Design of Integrated Full-Duplex Wireless Transceivers, Section 4.2.2, eq. (4.14): the source at the
    orders N-1, N+1, 2N-1, ... adds the sum of 1/n^2 over them, so F = 1 / sinc^2(pi/N), pi^2/8 for four phases.
    """
    return 1 / float(mixer.sinc(math.pi / phases)) ** 2


def folding_term(z_ant, z_sh, r_sw):
    """Noise factor added by the source and switches at the folded orders, per side (Section 4.2.2).

    Re(Zsh) / Re(Zant) |(Zant + Rsw) / Zsh|^2, with Zant the source at the tone without the switch.
    """
    return (1 / z_sh).real * abs(z_ant + r_sw) ** 2 / z_ant.real


def source_impedance(p):
    """Differential impedance of board and port at the LO, which the on-phase bench puts across rfp and rfn."""
    return p.board.differential_impedance(p.f_lo)


def available_gain(p, frequency):
    """Available power gain of the board from the 50 ohm port to the differential pins."""
    z_source = p.board.source_impedance([frequency])[0]
    _, current = p.board.norton([frequency])
    u = np.array([1.0, -1.0])
    v_open = u @ z_source @ current[0]
    return boards.Z0 * abs(v_open) ** 2 / (u @ z_source @ u).real


def half_circuit_output(p, code, frequency, z_source, into_input, into_output):
    """Output of one tia half for currents into its input and output, its input loaded by z_source / 2."""
    omega = 2 * math.pi * frequency
    y_f = tia.feedback_admittance(p, code, frequency)
    y_o = tia.output_admittance(p, frequency)
    y_in = 2 / z_source + 1j * omega * (p.c_bb_cm + p.c_in + p.c_dac[code] + 2 * p.c_bb_dm)
    matrix = np.array([[y_in + y_f, -y_f], [p.gm - y_f, y_o + y_f]])
    return np.linalg.solve(matrix, np.array([into_input, into_output]))[1]


def power_density(name, values):
    """Sum of squares of ngspice output noise densities in V/sqrt(Hz), one number or a list of them."""
    if isinstance(values, (int, float, np.integer, np.floating)) and not isinstance(values, bool):
        values = [values]
    if isinstance(values, (str, bytes, dict)) or not hasattr(values, "__len__") or len(values) == 0:
        raise ValueError(f"{name} needs one or more noise densities, not {values!r}")
    return sum(receiver.check_number(f"{name}[{k}]", value, allow_zero=True) ** 2 for k, value in enumerate(values))


def nf_estimate_db(p, code, *, onoise_spectrum, onoise_port, onoise_switches, onoise_feedback):
    """Double-sideband noise figure of the four-phase receiver from a .noise run of its on-phase equivalent.

    The on-phase bench holds the phase-0 switch pair on with DC gate drive, puts source_impedance(p) across
    rfp and rfn with its reactance realised at f_if (an inductor of Im Z / (2 pi f_if) for the usual
    inductive board), and runs .noise with the differential I output (bbip - bbin) at f_if. The figures are the
    run's output densities in V/sqrt(Hz), as ngspice prints them:
      onoise_spectrum  the whole output noise,
      onoise_port      onoise of the resistor or resistors standing for board and port,
      onoise_switches  onoise of each of the two on switches,
      onoise_feedback  onoise of each feedback leg (rsil and its DAC switch) in both halves.
    The rest of onoise_spectrum is taken as the tia transistors', which drive current into the outputs.

    The port and switch noise keep their ratio, since both sit in series with the source in Figure 4.6.
    The harmonic folding comes from Zsh and the board at each order (Section 4.2.2). The baseband's own
    noise is carried over by the change in source impedance at the tia input, from Za + 2 Rsw when one
    pair is on to ((Zant + Rsw) || Zsh) / gamma when four phases share it, and is referred to the source
    noise of both sidebands. The board's loss is added by Friis from its available gain. Dead time
    between the windows is left out of the estimate.
    """
    code = receiver.check_code(code)
    total = receiver.check_number("onoise_spectrum", onoise_spectrum) ** 2
    port = power_density("onoise_port", onoise_port)
    switches = power_density("onoise_switches", onoise_switches)
    feedback = power_density("onoise_feedback", onoise_feedback)
    if port == 0:
        raise ValueError("onoise_port is zero, so there is no source noise to refer to")
    transistors = total - port - switches - feedback
    if transistors < -1e-6 * total:
        raise ValueError("the parts of the output noise add up to more than onoise_spectrum")
    transistors = max(transistors, 0.0)

    # four-phase model at the tone
    f_if, f_tone = p.f_if, p.f_lo + p.f_if
    z_board = p.board.differential_impedance(f_tone) / 2
    thevenin = 1 / (1 + 2j * math.pi * f_tone * p.c_rf * z_board)
    z_side = z_board * thevenin
    orders = mixer.folded_orders()
    z_sh = mixer.shunt_impedance(receiver.antenna_impedances(p, f_if, orders), orders)
    gamma = mixer.gamma()
    z_bb = tia.baseband_impedance(p, code, f_if)
    z_four = mixer.parallel(z_side + p.r_sw, z_sh) / gamma

    # source gain of each arrangement
    h = tia.voltage_gain(p, code, f_if)
    shunt = mixer.parallel(z_sh, gamma * z_bb)
    v_x = 0.5 * thevenin * shunt / (z_side + p.r_sw + shunt)
    gain_four = abs(2 * h * mixer.baseband_voltage(v_x))
    z_a_lo = source_impedance(p)
    z_on = z_a_lo + 2 * p.r_sw
    gain_on = abs(h * z_bb / (z_on + z_bb))
    source_ratio = gain_on ** 2 / (2 * gain_four ** 2)

    # baseband noise carried over
    def carried(into_input, into_output):
        return abs(half_circuit_output(p, code, f_if, z_four, into_input, into_output)
                   / half_circuit_output(p, code, f_if, z_on, into_input, into_output)) ** 2

    baseband = (transistors * carried(0, 1) + feedback * carried(1, -1)) / port * source_ratio
    # the pin capacitance divides the source noise but not the switches'
    f_receiver = 1 + switches / port / abs(thevenin) ** 2 + folding_term(z_side, z_sh, p.r_sw) + baseband
    gain_board = available_gain(p, f_tone)
    return 10 * math.log10(1 / gain_board + (f_receiver - 1) / gain_board)
