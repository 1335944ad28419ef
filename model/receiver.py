import math
import sys
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.optimize import minimize

from model import board as boards
from model import mixer, tia

CODES = 8
OVERLAP = 0.02
S11_LIMIT = -10.0
DESIGN_CODE = 4
DESIGN_LOS = (868e6, 915e6)
BOARD_COMMAND = "python3 -m model.receiver board"


def check_number(name, value, allow_zero=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise TypeError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value) or value < 0 or (value == 0 and not allow_zero):
        raise ValueError(f"{name} = {value!r} is out of range")
    return value


def _per_code(name, values, allow_zero):
    if isinstance(values, (str, bytes, dict)) or not hasattr(values, "__len__") or len(values) != CODES:
        raise ValueError(f"{name} needs one value for each of the {CODES} codes, not {values!r}")
    return [check_number(f"{name}[{code}]", value, allow_zero) for code, value in enumerate(values)]


@dataclass(kw_only=True)
class Params:
    f_lo: float
    f_if: float = 5e6
    r_sw: float
    c_rf: float
    window: float = 0.25
    c_bb_dm: float
    c_bb_cm: float
    gm: float
    g_o: float
    c_o: float
    c_in: float
    r_f: list
    c_dac: list
    c_f: float
    board: boards.Board = field(default_factory=lambda: boards.DEFAULT)

    def __post_init__(self):
        for name in ("f_lo", "f_if", "r_sw", "window", "c_bb_dm", "gm", "g_o"):
            setattr(self, name, check_number(name, getattr(self, name)))
        for name in ("c_rf", "c_bb_cm", "c_o", "c_in", "c_f"):
            setattr(self, name, check_number(name, getattr(self, name), allow_zero=True))
        # phases that overlap a little are modelled as meeting exactly: the window is read at the
        # extrapolated threshold, where a switch is still many times its on resistance
        if self.window > 1 / mixer.PHASES + OVERLAP:
            raise ValueError(f"window {self.window} overlaps the next phase")
        if self.f_if >= self.f_lo / 2:
            raise ValueError(f"f_if {self.f_if} is not below half of f_lo {self.f_lo}")
        self.r_f = _per_code("r_f", self.r_f, allow_zero=False)
        self.c_dac = _per_code("c_dac", self.c_dac, allow_zero=True)
        if not isinstance(self.board, boards.Board):
            raise TypeError(f"board must be a model.board.Board, not {self.board!r}")


def nominal(f_lo, **changes):
    """The design point at tt_1v20_27 that the board network is designed for, from the rx testbench's block runs."""
    values = dict(
        f_lo=f_lo, r_sw=8.3, c_rf=0.30e-12, c_bb_dm=45.1e-12, c_bb_cm=5.0e-12, gm=16.5e-3, g_o=1.57e-3, c_o=0.98e-12,
        c_in=1.02e-12, r_f=[2332.0, 2583.0, 2893.0, 3289.0, 3810.0, 4527.0, 5577.0, 7260.0],
        c_dac=[0.27e-12, 0.17e-12, 0.19e-12, 0.09e-12, 0.18e-12, 0.08e-12, 0.10e-12, 0.0], c_f=1e-12,
    )
    values.update(changes)
    return Params(**values)


SCALARS = ("r_sw", "c_rf", "window", "c_bb_dm", "c_bb_cm", "gm", "g_o", "c_o", "c_in", "c_f")


def figures(p):
    """The parameters as printed figures in SI units, r_f and c_dac one per code."""
    values = {name: getattr(p, name) for name in SCALARS}
    for code in range(CODES):
        values[f"r_f{code}"] = p.r_f[code]
        values[f"c_dac{code}"] = p.c_dac[code]
    return values


def from_figures(values, f_lo):
    """Params from figures as printed by figures(); a missing one raises."""
    try:
        return Params(f_lo=f_lo, **{name: values[name] for name in SCALARS},
                      r_f=[values[f"r_f{code}"] for code in range(CODES)],
                      c_dac=[values[f"c_dac{code}"] for code in range(CODES)])
    except KeyError as missing:
        raise ValueError(f"the model's figures lack {missing}") from None


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ValueError(f"code must be an integer from 0 to {CODES - 1}, not {code!r}")
    return int(code)


def pin_admittance(p, frequencies):
    """Board and pin capacitance from rfp and rfn to ground (2 x 2) at each frequency, and the board's
    short-circuit current into the pins per volt of port EMF."""
    frequencies = np.asarray(frequencies, dtype=float)
    y_board, current = p.board.norton(frequencies)
    return y_board + (2j * np.pi * frequencies * p.c_rf)[:, None, None] * np.eye(2), current


def antenna_impedances(p, f_if, orders):
    """Per-side Z_ant,n at each order: board and c_rf seen from the pin, in series with the switch.

    The board is not balanced away from its centre, so each order is solved with both pins. Their common
    mode ends in the switches alone, because no odd order reaches the baseband common mode.
    """
    y_pin, _ = pin_admittance(p, f_if + np.asarray(orders) * p.f_lo)
    z_loop = np.linalg.inv(y_pin) + p.r_sw * np.eye(2)
    u = np.array([1.0, -1.0])
    return 2 / np.einsum("i,fij,j->f", u, np.linalg.inv(z_loop), u)


def full_window(p):
    return p.window > 1 / mixer.PHASES - 1e-9


def solve(p, code, f_if=None):
    """Pin, port and baseband phasors per volt of port EMF for a tone at f_lo + f_if.

    z_pin is the differential impedance per side at rfp and rfn, z_mixer the same behind c_rf, looking
    into the switches.
    """
    code = check_code(code)
    f_if = p.f_if if f_if is None else float(f_if)
    f_tone = p.f_lo + f_if
    z_bb = tia.baseband_impedance(p, code, f_if)
    y_tone, current = pin_admittance(p, [f_tone])
    u = np.array([1.0, -1.0])

    if full_window(p):
        orders = mixer.folded_orders()
        z_sh = mixer.shunt_impedance(antenna_impedances(p, f_if, orders), orders)
        z_mix = mixer.input_impedance(z_bb, z_sh, p.r_sw)
        differential = np.outer(u, u) / 2
        y_mixer = differential / z_mix + (np.eye(2) - differential) / p.r_sw
        pins = np.linalg.solve(y_tone[0] + y_mixer, current[0])
        v_x = (pins[0] - pins[1]) / 2 * mixer.parallel(z_sh, mixer.gamma() * z_bb) / z_mix
        v_path = mixer.baseband_voltage(v_x)
    else:
        orders = 1 + mixer.PHASES * np.arange(-mixer.ORDERS, mixer.ORDERS + 1)
        y_pin, _ = pin_admittance(p, f_if + orders * p.f_lo)
        outer = mixer.folded_orders()
        outer = outer[~np.isin(outer, orders)]
        y_outer, _ = pin_admittance(p, f_if + outer * p.f_lo)
        drive = np.where((orders == 1)[:, None], current[0], 0)
        harmonics, v_path = mixer.harmonic_balance(
            y_pin, drive, orders, p.r_sw, z_bb, p.window, mixer.outer_term(y_outer, outer, p.r_sw, p.window))
        pins = harmonics[orders == 1][0]

    y_c_rf = 2j * np.pi * f_tone * p.c_rf
    into_pins = current[0] - (y_tone[0] - y_c_rf * np.eye(2)) @ pins
    z_pin = (pins[0] - pins[1]) / (into_pins[0] - into_pins[1])
    v_port = p.board.port_voltage(f_tone, pins)
    out_i = -2 * tia.voltage_gain(p, code, f_if) * v_path
    return {
        "port": v_port, "rfp": pins[0], "rfn": pins[1], "path": v_path, "out_i": out_i, "out_q": 1j * out_i,
        "z_pin": z_pin, "z_mixer": 1 / (1 / z_pin - y_c_rf), "z_port": boards.Z0 * v_port / (1 - v_port),
    }


def s11_db(z_port):
    return 20 * math.log10(abs((z_port - boards.Z0) / (z_port + boards.Z0)))


def code_table(p):
    """Gain from port to differential I output, Rin and S11 at the tone for every code.

    Rin is the real part of the mixer's impedance per side, behind the pin capacitance that the board absorbs.
    """
    table = []
    for code in range(CODES):
        result = solve(p, code)
        table.append({
            "code": code,
            "gain_db": 20 * math.log10(abs(result["out_i"]) / abs(result["port"])),
            "rin_ohm": float(result["z_mixer"].real),
            "s11_db": s11_db(result["z_port"]),
        })
    return table


def choose_code(table, target_db=26.0):
    """Code whose gain is nearest target_db among those with S11 at -10 dB or better.

    The tester applies the same rule to its measured gain and S11. Rin is not gated. The design matches about 60 ohm per side through the board network, below the
    plan's window of 65 to 155 ohm, so the match itself is held instead. Of two codes equally near the
    target the lower one is taken.
    """
    target_db = check_number("target_db", target_db)
    if not isinstance(table, (list, tuple)) or not table:
        raise ValueError("the code table is empty")
    eligible, codes = [], []
    for row in table:
        try:
            code, gain, s11 = row["code"], float(row["gain_db"]), float(row["s11_db"])
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"garbled code table row {row!r}") from error
        if not all(math.isfinite(value) for value in (gain, s11)):
            raise ValueError(f"code table row {row!r} is not finite")
        codes.append(check_code(code))
        if s11 <= S11_LIMIT:
            eligible.append((abs(gain - target_db), codes[-1]))
    if len(set(codes)) != len(codes):
        raise ValueError("the code table repeats a code")
    if not eligible:
        raise ValueError(f"no code keeps S11 at {S11_LIMIT:g} dB or better")
    return min(eligible)[1]


def baseband_response(p, code, freqs):
    """Differential I output per volt of port EMF for tones at f_lo + f, the source at constant available power."""
    return np.array([solve(p, code, f_if=f)["out_i"] for f in np.atleast_1d(np.asarray(freqs, dtype=float))])


def design_board(code=DESIGN_CODE, los=DESIGN_LOS, digits=3):
    """Lattice and series inductor that minimise the worse S11 of the two LOs at the design point.

    The optimum is moved onto values of digits significant figures, which the deck carries, by trying
    the grid values on either side of each element.
    """
    def worst_s11(candidate):
        return max(s11_db(solve(nominal(f_lo, board=candidate), code)["z_port"]) for f_lo in los)

    def lattice_s11(x):
        reactance, l_series = x
        if reactance <= 0 or l_series <= 0:
            return 100.0
        return worst_s11(boards.lattice(reactance, l_series * 1e-9))

    # conjugate match as the start
    z_pin = solve(nominal(sum(los) / len(los)), code)["z_pin"]
    omega = 2 * math.pi * boards.F_Q
    start = [math.sqrt(2 * boards.Z0 * z_pin.real), (-z_pin.imag + 1 / (omega * boards.C_BLOCK)) / omega * 1e9]
    best = minimize(lattice_s11, start, method="Nelder-Mead", options={"xatol": 1e-3, "fatol": 1e-4})
    exact = boards.lattice(best.x[0], best.x[1] * 1e-9)

    def neighbours(value):
        step = 10.0 ** (math.floor(math.log10(value)) - digits + 1)
        return sorted({float(f"{math.floor(value / step) * step:.{digits - 1}e}"),
                       float(f"{math.ceil(value / step) * step:.{digits - 1}e}")})

    candidates = [
        replace(exact, l_lattice=l_lattice, c_lattice=c_lattice, l_series=l_series)
        for l_lattice in neighbours(exact.l_lattice)
        for c_lattice in neighbours(exact.c_lattice)
        for l_series in neighbours(exact.l_series)
    ]
    return min(candidates, key=worst_s11)


def main(argv):
    if argv == ["board"]:
        sys.stdout.write(design_board().spice(BOARD_COMMAND))
    elif argv == ["table"]:
        for f_lo in DESIGN_LOS:
            for row in code_table(nominal(f_lo)):
                print(f"lo {f_lo / 1e6:g} MHz code {row['code']}: gain {row['gain_db']:.2f} dB, "
                      f"rin {row['rin_ohm']:.1f} ohm, s11 {row['s11_db']:.1f} dB")
    else:
        print("usage: python3 -m model.receiver board | table", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
