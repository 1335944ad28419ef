import numpy as np


def feedback_admittance(p, code, frequency):
    return 1 / p.r_f[code] + 2j * np.pi * frequency * p.c_f


def output_admittance(p, frequency):
    return p.g_o + 2j * np.pi * frequency * p.c_o


def voltage_gain(p, code, frequency):
    """Output over input of one half (ip to bbin), inverting."""
    y_f = feedback_admittance(p, code, frequency)
    return (y_f - p.gm) / (output_admittance(p, frequency) + y_f)


def node_admittance(p, code, frequency):
    """Admittance from one tia input to ground, its own grounded capacitors included."""
    y_f = feedback_admittance(p, code, frequency)
    y_o = output_admittance(p, frequency)
    c_node = p.c_bb_cm + p.c_in + p.c_dac[code]
    return 2j * np.pi * frequency * c_node + y_f * (p.gm + y_o) / (y_o + y_f)


def baseband_impedance(p, code, frequency):
    """Differential impedance between ip and in (Zbb), with c_bb_dm across the pair."""
    return 2 / (node_admittance(p, code, frequency) + 4j * np.pi * frequency * p.c_bb_dm)
