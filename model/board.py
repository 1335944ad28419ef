import math
from dataclasses import dataclass

import numpy as np

Z0 = 50.0
F_Q = 890e6
# small enough that the wake recharges it through Rf in about 0.3 us, large enough to stay a few ohms at the LO
C_BLOCK = 33e-12
NODES = ("port", "p1", "n1", "p2", "n2", "rfp", "rfn")


@dataclass(frozen=True)
class Board:
    """Lattice balun with a series inductor on each output and a DC block into each rf pin.

    The lattice has its inductors from port to p1 and from ground to n1, and its capacitors from port to n1
    and from ground to p1. Losses are series resistors set by the quality factors at F_Q.
    """

    l_lattice: float
    c_lattice: float
    l_series: float
    c_block: float
    q_inductor: float = 30.0
    q_capacitor: float = 100.0

    def __post_init__(self):
        for name in ("l_lattice", "c_lattice", "l_series", "c_block", "q_inductor", "q_capacitor"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"board {name} must be a positive number, not {value!r}")
        if self.c_block > 100e-12 * (1 + 1e-9):
            raise ValueError(f"dc block of {self.c_block * 1e12:g} pF is above 100 pF and would slow the wake")

    def r_inductor(self, inductance):
        return 2 * math.pi * F_Q * inductance / self.q_inductor

    def r_capacitor(self, capacitance):
        return 1 / (2 * math.pi * F_Q * capacitance * self.q_capacitor)

    def branches(self, frequencies):
        """(node, node, impedance at each frequency) for every element; node None is ground."""
        jw = 2j * np.pi * np.asarray(frequencies, dtype=float)

        def inductor(inductance):
            return jw * inductance + self.r_inductor(inductance)

        def capacitor(capacitance):
            return 1 / (jw * capacitance) + self.r_capacitor(capacitance)

        return [
            ("port", "p1", inductor(self.l_lattice)),
            (None, "n1", inductor(self.l_lattice)),
            ("port", "n1", capacitor(self.c_lattice)),
            (None, "p1", capacitor(self.c_lattice)),
            ("p1", "p2", inductor(self.l_series)),
            ("n1", "n2", inductor(self.l_series)),
            ("p2", "rfp", capacitor(self.c_block)),
            ("n2", "rfn", capacitor(self.c_block)),
        ]

    def admittance(self, frequencies):
        """Nodal admittance matrices over NODES, shape (frequencies, 7, 7), with the port's 50 ohm included."""
        frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        index = {node: k for k, node in enumerate(NODES)}
        y = np.zeros((len(frequencies), len(NODES), len(NODES)), dtype=complex)
        for a, b, impedance in self.branches(frequencies):
            g = 1 / impedance
            for node in (a, b):
                if node is not None:
                    y[:, index[node], index[node]] += g
            if a is not None and b is not None:
                y[:, index[a], index[b]] -= g
                y[:, index[b], index[a]] -= g
        y[:, 0, 0] += 1 / Z0
        return y

    def norton(self, frequencies):
        """Admittance from rfp and rfn into the board (2 x 2), the port ended in 50 ohm, and the current that
        the board drives into the shorted pins per volt of port EMF."""
        y = self.admittance(frequencies)
        drive = np.zeros((len(y), 5, 1), dtype=complex)
        drive[:, 0, 0] = 1 / Z0
        inner = np.linalg.solve(y[:, :5, :5], np.concatenate([y[:, :5, 5:], drive], axis=2))
        reduced = y[:, 5:, 5:] - y[:, 5:, :5] @ inner[:, :, :2]
        current = -(y[:, 5:, :5] @ inner[:, :, 2:])[:, :, 0]
        return reduced, current

    def source_impedance(self, frequencies):
        """2 x 2 impedance matrix from rfp and rfn back into the board, the port ended in 50 ohm."""
        return np.linalg.inv(self.norton(frequencies)[0])

    def differential_impedance(self, frequency):
        """Impedance between rfp and rfn into the board, the port ended in 50 ohm."""
        z = self.source_impedance([frequency])[0]
        return z[0, 0] - z[0, 1] - z[1, 0] + z[1, 1]

    def port_voltage(self, frequency, v_pins):
        """Port voltage per volt of EMF with the pins held at v_pins."""
        y = self.admittance([frequency])[0]
        drive = np.zeros(5, dtype=complex)
        drive[0] = 1 / Z0
        return np.linalg.solve(y[:5, :5], drive - y[:5, 5:] @ np.asarray(v_pins, dtype=complex))[0]

    def spice(self, command):
        """The board as a SPICE subcircuit, ports port rfp rfn."""
        def value(number):
            return f"{number:.6g}"

        rows = [
            ("l", "lp", "port", "ap", self.l_lattice), ("r", "lp", "ap", "p1", self.r_inductor(self.l_lattice)),
            ("l", "ln", "0", "an", self.l_lattice), ("r", "ln", "an", "n1", self.r_inductor(self.l_lattice)),
            ("c", "cp", "port", "bp", self.c_lattice), ("r", "cp", "bp", "n1", self.r_capacitor(self.c_lattice)),
            ("c", "cn", "0", "bn", self.c_lattice), ("r", "cn", "bn", "p1", self.r_capacitor(self.c_lattice)),
            ("l", "sp", "p1", "sp", self.l_series), ("r", "sp", "sp", "p2", self.r_inductor(self.l_series)),
            ("l", "sn", "n1", "sn", self.l_series), ("r", "sn", "sn", "n2", self.r_inductor(self.l_series)),
            ("c", "bp", "p2", "dp", self.c_block), ("r", "bp", "dp", "rfp", self.r_capacitor(self.c_block)),
            ("c", "bn", "n2", "dn", self.c_block), ("r", "bn", "dn", "rfn", self.r_capacitor(self.c_block)),
        ]
        lines = [
            "* temrix board network, a lattice balun with series inductors and dc blocks",
            f"* designed by {command}",
            f"* inductor q {self.q_inductor:g} and capacitor q {self.q_capacitor:g} at {F_Q / 1e6:g} MHz"
            " as series resistors",
            ".subckt board port rfp rfn",
        ]
        lines += [f"{kind}{name} {a} {b} {value(number)}" for kind, name, a, b, number in rows]
        lines.append(".ends board")
        return "\n".join(lines) + "\n"


def lattice(reactance, l_series, c_block=C_BLOCK, frequency=F_Q, **quality):
    """A board whose lattice arms have this reactance at frequency."""
    omega = 2 * math.pi * frequency
    return Board(l_lattice=reactance / omega, c_lattice=1 / (omega * reactance), l_series=l_series, c_block=c_block,
                 **quality)


DEFAULT = Board(l_lattice=13.6e-9, c_lattice=2.35e-12, l_series=12.1e-9, c_block=C_BLOCK)
